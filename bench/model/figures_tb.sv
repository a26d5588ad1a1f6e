// =============================================================================
// figures_tb.sv  model figures with the mode sequencer
// =============================================================================

`timescale 1ps / 1ps

module figures_tb;

    // the block runs' parameters, written by the model bench
    `include "model_params.svh"

    localparam real PERIOD_PS = 10000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ret = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] q;
    logic        vdd_ok = 1'b1;
    logic        ret_ack = 1'b0;
    logic        ready, wl_en, clamp, s1, s2, s3, s4, st;
    logic        isolated;
    logic [6:0]  applied;
    real         array_nw, periphery_nw, domain_nw, island_nw, standby_nw, energy_pj;
    real         vdd_nw, vdda_nw, vddao_nw, vddl_nw, vssh_nw;
    logic        retained, lost;

    sawram_seq sequencer (
        .clk, .rst_n, .ret, .vdd_ok, .ret_ack,
        .ready, .wl_en, .clamp, .s1, .s2, .s3, .s4, .st
    );

    sawram_model #(`SAWRAM_MODEL_PARAMETERS) macro (
        .clk, .ce, .we, .a, .d, .q,
        .ready, .wl_en(applied[6]), .clamp(applied[5]), .s1(applied[4]), .s2(applied[3]),
        .s3(applied[2]), .s4(applied[1]), .st(applied[0]), .vdd_ok,
        .array_nw, .periphery_nw, .domain_nw, .island_nw, .standby_nw,
        .vdd_nw, .vdda_nw, .vddao_nw, .vddl_nw, .vssh_nw, .energy_pj, .retained, .lost
    );

    // always-on island: isolation to the retention values, and RET_ACK
    assign isolated = ret_ack === 1'b1 && vdd_ok === 1'b0;
    assign applied  = isolated ? 7'b0_1_0_1_0_1_1 : {wl_en, clamp, s1, s2, s3, s4, st};

    always @(applied or vdd_ok)
        if (applied[3] === 1'b1 && applied[1] === 1'b1)
            ret_ack = 1'b1;
        else if (vdd_ok === 1'b1 && applied[3] === 1'b0 && applied[1] === 1'b0)
            ret_ack = 1'b0;

    // first rising edge at 10 ns, as in the transistor benches
    initial begin
        #(PERIOD_PS);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2);
            clk = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    // inputs change 1 ns after the rising edge
    task automatic cycle(input logic enable, input logic write, input int address, input logic [15:0] data);
        @(posedge clk);
        #1000;
        ce = enable;
        we = write;
        a  = address[3:0];
        d  = data;
    endtask

    function automatic logic [15:0] checkerboard(input int address);
        return (address % 2) ? 16'hAAAA : 16'h5555;
    endfunction

    real idle_nw, retention_nw, periphery_idle_nw, periphery_retention_nw;
    real energy_start_pj, energy_entry_pj, energy_wake_pj, wake_ns, request_ps;
    real standby_idle_nw, standby_retention_nw, domain_idle_nw, island_idle_nw, island_retention_nw;
    real energy_off_pj, recharge_pj;
    real idle_pins_nw [5], retention_pins_nw [5];
    string pin_names [5] = '{"vdd", "vdda", "vddao", "vddl", "vssh"};
    int  errors;

    task automatic read_back();
        for (int address = 0; address < 16; address++) begin
            cycle(1'b1, 1'b0, address, '0);
            @(posedge clk);
            #(PERIOD_PS - 1000.0);
            if (q !== checkerboard(address))
                errors++;
        end
        cycle(1'b0, 1'b0, 0, '0);
    endtask

    initial begin
        errors = 0;
        #25000 rst_n = 1'b1;
        wait (ready === 1'b1);

        // checkerboard in every word
        for (int address = 0; address < 16; address++)
            cycle(1'b1, 1'b1, address, checkerboard(address));
        cycle(1'b0, 1'b0, 0, '0);
        repeat (4) @(posedge clk);
        idle_nw           = array_nw;
        periphery_idle_nw = periphery_nw;
        standby_idle_nw   = standby_nw;
        domain_idle_nw    = domain_nw;
        island_idle_nw    = island_nw;
        idle_pins_nw      = '{vdd_nw, vdda_nw, vddao_nw, vddl_nw, vssh_nw};

        // entry, taken on the next rising edge; the wake that followed reset
        // release is already in energy_pj
        energy_start_pj = energy_pj;
        @(posedge clk);
        #1000 ret = 1'b1;
        wait (retained === 1'b1);
        repeat (4) @(posedge clk);
        retention_nw           = array_nw;
        periphery_retention_nw = periphery_nw;
        energy_entry_pj        = energy_pj - energy_start_pj;

        // wake: the request is the rising edge that samples ret low, and the
        // read waits at the inputs for the first rising edge with ready high
        #1000 ret = 1'b0;
        @(posedge clk);
        request_ps = $realtime;
        #1000;
        ce = 1'b1;
        we = 1'b0;
        a  = 4'd15;
        wait (ready === 1'b1);
        @(posedge clk);
        #1000 ce = 1'b0;
        wait (q === checkerboard(15));
        wake_ns        = ($realtime - request_ps) / 1000.0;
        energy_wake_pj = energy_pj - energy_start_pj - energy_entry_pj;

        // every word after wake
        read_back();

        // retention again, with VDD off and the domain held in reset
        @(posedge clk);
        #1000 ret = 1'b1;
        wait (retained === 1'b1 && ret_ack === 1'b1);
        repeat (2) @(posedge clk);
        #1000 vdd_ok = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        standby_retention_nw = standby_nw;
        island_retention_nw  = island_nw;
        retention_pins_nw    = '{vdd_nw, vdda_nw, vddao_nw, vddl_nw, vssh_nw};

        // VDD back: the sequencer leaves reset in retention, then VDD_OK
        // rises and the wake request follows
        energy_off_pj = energy_pj;
        #2000 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #2000 vdd_ok = 1'b1;
        repeat (4) @(posedge clk);
        recharge_pj = energy_pj - energy_off_pj;
        #1000 ret = 1'b0;
        wait (ready === 1'b1);
        repeat (2) @(posedge clk);
        read_back();
        if (lost)
            errors++;

        $display("model_idle_nw = %0.6g", idle_nw);
        $display("model_retention_nw = %0.6g", retention_nw);
        $display("model_periphery_idle_nw = %0.6g", periphery_idle_nw);
        $display("model_periphery_retention_nw = %0.6g", periphery_retention_nw);
        $display("model_entry_pj = %0.6g", energy_entry_pj);
        $display("model_wake_pj = %0.6g", energy_wake_pj);
        $display("model_wake_ns = %0.6g", wake_ns);
        $display("model_standby_idle_nw = %0.6g", standby_idle_nw);
        $display("model_standby_retention_nw = %0.6g", standby_retention_nw);
        $display("model_domain_idle_nw = %0.6g", domain_idle_nw);
        $display("model_island_idle_nw = %0.6g", island_idle_nw);
        $display("model_island_retention_nw = %0.6g", island_retention_nw);
        $display("model_recharge_pj = %0.6g", recharge_pj);
        foreach (pin_names[pin]) begin
            $display("model_standby_idle_%s_nw = %0.6g", pin_names[pin], idle_pins_nw[pin]);
            $display("model_standby_retention_%s_nw = %0.6g", pin_names[pin], retention_pins_nw[pin]);
        end
        $display("model_read_errors = %0d", errors);
        $finish;
    end

    // a run that hangs is a failed run
    initial begin
        #4000000;
        $display("model_timeout = 1");
        $fatal(1, "figures_tb: no result after 4 us");
    end

endmodule
