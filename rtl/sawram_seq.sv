// =============================================================================
// sawram_seq.sv  retention mode sequencer
// =============================================================================

`timescale 1ps / 1ps

module sawram_seq #(
    parameter int WAIT_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic ret,
    input  logic vdd_ok,
    input  logic ret_ack,
    output logic ready,
    output logic wl_en,
    output logic clamp,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic s4,
    output logic st
);

    localparam int COUNT_BITS = (WAIT_CYCLES > 0) ? $clog2(WAIT_CYCLES + 1) : 1;

    typedef enum logic [3:0] {
        RESET,
        ACTIVE,
        GATE,
        ISOLATE,
        SCHMITT,
        CUT,
        RETAIN,
        RELEASE,
        RESTORE,
        SETTLE,
        NORMAL
    } state_t;

    // ready wl_en clamp s1 s2 s3 s4 st
    function automatic logic [7:0] drive(state_t step);
        case (step)
            ACTIVE:           return 8'b1_1_0_1_0_1_0_0;
            GATE:             return 8'b0_1_0_1_0_1_0_0;
            ISOLATE:          return 8'b0_0_1_1_0_1_0_0;
            SCHMITT:          return 8'b0_0_1_1_0_1_0_1;
            RETAIN:           return 8'b0_0_1_0_1_0_1_1;
            RESTORE, SETTLE:  return 8'b0_0_1_1_0_1_0_1;
            NORMAL:           return 8'b0_0_0_1_0_1_0_0;
            default:          return 8'b0_0_1_0_0_0_0_1;
        endcase
    endfunction

    state_t                state, next;
    logic [COUNT_BITS-1:0] count, next_count;
    logic                  ret_sampled;
    logic [1:0]            release_sync;
    logic                  released;
    logic [1:0]            vdd_ok_sync, ret_ack_sync;
    logic                  domain_up, retained;

    // ret sampling
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ret_sampled <= 1'b0;
        else
            ret_sampled <= ret;

    // reset release
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign released = release_sync[1];

    // always-on inputs
    // vdd_ok and ret_ack come from the island on VDDAO, asynchronous to clk.
    // Two rising edges pass between the first and third falling edges after
    // the reset release, so both second stages hold their inputs by the time
    // RESET first reads them.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            vdd_ok_sync  <= 2'b00;
            ret_ack_sync <= 2'b00;
        end else begin
            vdd_ok_sync  <= {vdd_ok_sync[0], vdd_ok};
            ret_ack_sync <= {ret_ack_sync[0], ret_ack};
        end

    assign domain_up = vdd_ok_sync[1];
    assign retained  = ret_ack_sync[1];

    // next state
    always_comb begin
        next       = state;
        next_count = '0;
        case (state)
            RESET:
                if (released && retained)
                    next = RETAIN;
                else if (released && domain_up)
                    next = RELEASE;
            ACTIVE:   if (ret_sampled) next = GATE;
            GATE:     next = ISOLATE;
            ISOLATE:  next = SCHMITT;
            SCHMITT:
                if (count == COUNT_BITS'(WAIT_CYCLES))
                    next = CUT;
                else
                    next_count = count + 1'b1;
            CUT:      next = RETAIN;
            RETAIN:   if (!ret_sampled && domain_up) next = RELEASE;
            RELEASE:  next = RESTORE;
            RESTORE:  next = SETTLE;
            SETTLE:   next = NORMAL;
            NORMAL:   next = ACTIVE;
            default:  next = RESET;
        endcase
    end

    // state and outputs, on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= RESET;
            count <= '0;
            {ready, wl_en, clamp, s1, s2, s3, s4, st} <= drive(RESET);
        end else begin
            state <= next;
            count <= next_count;
            {ready, wl_en, clamp, s1, s2, s3, s4, st} <= drive(next);
        end

endmodule
