// =============================================================================
// tb_reset.sv  sequencer reset test for unknown outputs
// =============================================================================

`timescale 1ps / 1ps

module tb_reset;

    localparam time PERIOD = 10_000;
    localparam int  LIMIT  = 40;

    logic clk = 1'bx;
    logic rst_n;
    logic ret;
    logic vdd_ok;
    logic ret_ack;
    logic ready, wl_en, clamp, s1, s2, s3, s4, st;

    sawram_seq dut (
        .clk, .rst_n, .ret, .vdd_ok, .ret_ack,
        .ready, .wl_en, .clamp, .s1, .s2, .s3, .s4, .st
    );

    // Every input but rst_n is unknown at time zero, and the clock starts
    // a quarter period late, while reset is held.
    initial begin
        rst_n   = 1'b0;
        ret     = 1'bx;
        vdd_ok  = 1'bx;
        ret_ack = 1'bx;
        #(PERIOD / 4);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Unknown outputs, half a cycle apart
    // -------------------------------------------------------------------------
    int samples = 0;
    int unknown = 0;

    task automatic check(input string name, input logic value);
        if ($isunknown(value)) begin
            unknown++;
            $display("seq_reset: unknown %0.3f ns %s = %b", $realtime / 1000.0, name, value);
        end
    endtask

    task automatic sample();
        samples++;
        check("ready", ready);
        check("wl_en", wl_en);
        check("clamp", clamp);
        check("s1", s1);
        check("s2", s2);
        check("s3", s3);
        check("s4", s4);
        check("st", st);
    endtask

    initial begin
        #1;
        sample();
    end

    always @(clk) begin
        #1;
        sample();
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic next_cycle();
        @(negedge clk);
        #2;
    endtask

    task automatic release_reset(input logic level, input logic domain, input logic retained);
        @(posedge clk);
        #2;
        rst_n   = 1'b1;
        ret     = level;
        vdd_ok  = domain;
        ret_ack = retained;
    endtask

    task automatic wait_for(input logic [7:0] mask, input logic [7:0] value);
        int count = 0;
        while (({ready, wl_en, clamp, s1, s2, s3, s4, st} & mask) !== value && count < LIMIT) begin
            next_cycle();
            count++;
        end
    endtask

    localparam logic [7:0] READY_MASK     = 8'b1000_0000;
    localparam logic [7:0] RETENTION_MASK = 8'b0001_1111;
    localparam logic [7:0] RETENTION      = 8'b0000_1011;

    initial begin
        repeat (5) next_cycle();

        // start-up reset, then one entry and wake
        release_reset(1'b0, 1'b1, 1'b0);
        wait_for(READY_MASK, READY_MASK);
        ret = 1'b1;
        wait_for(RETENTION_MASK, RETENTION);
        repeat (3) next_cycle();
        ret = 1'b0;
        wait_for(READY_MASK, READY_MASK);

        // reset in retention, mid-cycle, with the inputs unknown and ret then
        // held high
        ret = 1'b1;
        wait_for(RETENTION_MASK, RETENTION);
        #(PERIOD / 3);
        rst_n   = 1'b0;
        ret     = 1'bx;
        vdd_ok  = 1'bx;
        ret_ack = 1'bx;
        repeat (3) next_cycle();
        release_reset(1'b1, 1'b1, 1'b0);
        wait_for(READY_MASK, READY_MASK);
        wait_for(RETENTION_MASK, RETENTION);

        // domain reset in retention, released with vdd_ok low and RET_ACK high
        repeat (3) next_cycle();
        vdd_ok  = 1'b0;
        ret_ack = 1'b1;
        #(PERIOD / 3);
        rst_n = 1'b0;
        ret   = 1'bx;
        repeat (3) next_cycle();
        release_reset(1'b0, 1'b0, 1'b1);
        wait_for(RETENTION_MASK, RETENTION);
        repeat (3) next_cycle();
        vdd_ok = 1'b1;
        wait_for(READY_MASK, READY_MASK);
        repeat (3) next_cycle();

        $display("seq_reset: samples %0d unknown_outputs %0d", samples, unknown);
        $finish(0);
    end

endmodule
