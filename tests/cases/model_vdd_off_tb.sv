// =============================================================================
// model_vdd_off_tb.sv  model contents and power with VDD off
// =============================================================================

`timescale 1ps / 1ps

module model_vdd_off_tb;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = 4'd3;
    logic [15:0] d = 16'h1234;
    logic [15:0] q;
    logic        wl_en = 1'b1;
    logic        clamp = 1'b0;
    logic        s1 = 1'b1;
    logic        s2 = 1'b0;
    logic        s3 = 1'b1;
    logic        s4 = 1'b0;
    logic        st = 1'b0;
    logic        vdd_ok = 1'b1;
    real         array_nw, periphery_nw, domain_nw, island_nw, standby_nw, energy_pj;
    logic        retained, lost;

    sawram_model #(
        .VSSH_V(0.35), .VDDA_V(1.2), .DOMAIN_OFF_VSSH(4e-10), .ISLAND_OFF_VDDAO(2.5e-10),
        .E_ENTRY_PJ(0.4), .E_WAKE_PJ(2.0), .E_RECHARGE_PJ(1.0)
    ) macro (
        .clk, .ce, .we, .a, .d, .q,
        .ready(1'b1), .wl_en, .clamp, .s1, .s2, .s3, .s4, .st, .vdd_ok,
        .array_nw, .periphery_nw, .domain_nw, .island_nw, .standby_nw, .energy_pj, .retained, .lost
    );

    always #5000 clk = ~clk;

    task automatic access(input logic write);
        @(negedge clk);
        ce = 1'b1;
        we = write;
        @(negedge clk);
        ce = 1'b0;
    endtask

    initial begin
        #20000;

        // word 3 written and read, then retention with VDD off
        access(1'b1);
        access(1'b0);
        $display("read_before = %0d", q === 16'h1234);
        clamp = 1'b1;
        st    = 1'b1;
        #20000 {s1, s3} = 2'b00;
        #10000 {s2, s4} = 2'b11;
        #10000 vdd_ok = 1'b0;
        #1;
        $display("q_unknown_off = %0d", q === 16'hxxxx);
        $display("domain_off_nw = %0.6g", domain_nw);
        $display("island_off_nw = %0.6g", island_nw);
        $display("periphery_off_nw = %0.6g", periphery_nw);
        #20000 vdd_ok = 1'b1;

        // wake, and the word is still there
        #10000 {s2, s4} = 2'b00;
        #10000 {s1, s3} = 2'b11;
        #20000 st = 1'b0;
        clamp = 1'b0;
        access(1'b0);
        $display("read_retained = %0d", q === 16'h1234);
        $display("lost_retained = %0d", lost);
        $display("energy_pj = %0.6g", energy_pj);

        // VDD off with the rails at the full supply
        vdd_ok = 1'b0;
        #20000 vdd_ok = 1'b1;
        access(1'b0);
        $display("lost_unretained = %0d", lost);
        $display("energy_after_pj = %0.6g", energy_pj);
        $display("q_unknown_after = %0d", q === 16'hxxxx);
        $finish;
    end

endmodule
