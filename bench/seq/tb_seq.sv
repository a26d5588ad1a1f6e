// =============================================================================
// tb_seq.sv  self-checking sequencer testbench around the macro model
// =============================================================================

`timescale 1ps / 1ps

module tb_seq;

    // The wait is the documented one, and the sequencer keeps its own default,
    // so a changed default fails here as it does in blk_seq.
    localparam int  WAIT_CYCLES   = 8;
    localparam time PERIOD        = 10_000;
    localparam time READ_STROBE   = 3_000;    // after the model's 1.9 ns access
    localparam int  CASE_CYCLES   = 6_000;
    localparam int  RANDOM_STEPS  = 1_500;
    localparam int  OBSERVE       = WAIT_CYCLES + 30;
    localparam int  ENTRY_EDGES   = WAIT_CYCLES + 5;
    localparam int  WAKE_EDGES    = 5;
    localparam int  RELEASE_EDGES = 7;
    localparam int  RETURN_EDGES  = 3;
    localparam int  DOMAIN_WAIT   = 6;

    // output vector bits
    localparam int READY = 7;
    localparam int WL_EN = 6;
    localparam int CLAMP = 5;
    localparam int S1    = 4;
    localparam int S2    = 3;
    localparam int S3    = 2;
    localparam int S4    = 1;
    localparam int ST    = 0;

    localparam logic [7:0] RESET_OUTPUTS     = 8'b0_0_1_0_0_0_0_1;
    localparam logic [7:0] RETENTION_OUTPUTS = 8'b0_0_1_0_1_0_1_1;

    // state indices, in the order of the sequencer's enum
    localparam int RESET   = 0;
    localparam int ACTIVE  = 1;
    localparam int GATE    = 2;
    localparam int ISOLATE = 3;
    localparam int SCHMITT = 4;
    localparam int CUT     = 5;
    localparam int RETAIN  = 6;
    localparam int RELEASE = 7;
    localparam int RESTORE = 8;
    localparam int SETTLE  = 9;
    localparam int NORMAL  = 10;

    string state_names [11] = '{"RESET", "ACTIVE", "GATE", "ISOLATE", "SCHMITT", "CUT",
                                "RETAIN", "RELEASE", "RESTORE", "SETTLE", "NORMAL"};

    // -------------------------------------------------------------------------
    // Design and model
    // -------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n;
    logic        ret;
    logic        vdd_ok  = 1'b1;
    logic        ret_ack = 1'b0;
    logic        ready, wl_en, clamp, s1, s2, s3, s4, st;
    logic        ce, we;
    logic [3:0]  a;
    logic [15:0] d, q;
    real         array_nw, periphery_nw, energy_pj;
    logic        retained, lost;
    logic        clock_enable = 1'b0;
    logic        gated_clk;
    logic [7:0]  outputs;
    logic        isolated;
    logic [7:0]  applied;

    always #(PERIOD / 2) clk = ~clk;

    sawram_seq dut (
        .clk, .rst_n, .ret, .vdd_ok, .ret_ack,
        .ready, .wl_en, .clamp, .s1, .s2, .s3, .s4, .st
    );

    sawram_model model (
        .clk(gated_clk), .ce, .we, .a, .d, .q,
        .ready(applied[READY]), .wl_en(applied[WL_EN]), .clamp(applied[CLAMP]),
        .s1(applied[S1]), .s2(applied[S2]), .s3(applied[S3]), .s4(applied[S4]), .st(applied[ST]),
        .array_nw, .periphery_nw, .energy_pj, .retained, .lost
    );

    // latch-based clock gate, transparent while clk is low
    always @(clk or ready)
        if (!clk) clock_enable = ready;

    assign gated_clk = clk & clock_enable;
    assign outputs   = {ready, wl_en, clamp, s1, s2, s3, s4, st};

    // -------------------------------------------------------------------------
    // Always-on island
    // -------------------------------------------------------------------------
    // isolation gates, ready passed on
    assign isolated = ret_ack === 1'b1 && vdd_ok === 1'b0;
    assign applied  = isolated ? {ready, RETENTION_OUTPUTS[WL_EN:0]} : outputs;

    // RET_ACK latch on the switch gates, whose power-up value the case sets
    always @(applied or vdd_ok)
        if (applied[S2] === 1'b1 && applied[S4] === 1'b1)
            ret_ack = 1'b1;
        else if (vdd_ok === 1'b1 && applied[S2] === 1'b0 && applied[S4] === 1'b0)
            ret_ack = 1'b0;

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------
    string case_name = "";
    int    failures  = 0;
    int    cycles    = 0;
    bit    aborted   = 1'b0;

    function automatic void fail(input string check, input string message);
        failures++;
        $display("seq_tb: FAIL %0.3f ns %s %s: %s", $realtime / 1000.0, case_name, check, message);
    endfunction

    function automatic string show(input logic [7:0] value);
        return $sformatf("ready %b wl_en %b clamp %b s1 %b s2 %b s3 %b s4 %b st %b",
                         value[READY], value[WL_EN], value[CLAMP], value[S1],
                         value[S2], value[S3], value[S4], value[ST]);
    endfunction

    function automatic logic header_on(input logic [7:0] value);
        return value[S1] | value[S3];
    endfunction

    function automatic logic footer_on(input logic [7:0] value);
        return value[S2] | value[S4];
    endfunction

    function automatic logic rails_full(input logic [7:0] value);
        return value[S1] & value[S3] & !value[S2] & !value[S4];
    endfunction

    // -------------------------------------------------------------------------
    // Output edges
    // -------------------------------------------------------------------------
    realtime fall_time  = -1.0;
    realtime reset_time = -1.0;

    always @(negedge clk) fall_time = $realtime;
    always @(negedge rst_n) reset_time = $realtime;

    always @(outputs)
        if ($realtime > 0 && $realtime != fall_time && $realtime != reset_time)
            fail("edge", $sformatf("outputs changed off the falling edge to %s", show(outputs)));

    // A move of RET_ACK at a vdd_ok edge means that the island let go of
    // switches that the sequencer did not hold in retention.
    always @(ret_ack)
        if ($realtime > 0 && $realtime != fall_time && $realtime != reset_time)
            fail("ret_ack", $sformatf("RET_ACK moved to %b off the falling edge and reset, vdd_ok %b",
                                      ret_ack, vdd_ok));

    // -------------------------------------------------------------------------
    // Switches at the model
    // -------------------------------------------------------------------------
    logic [7:0] applied_before = RESET_OUTPUTS;
    logic [6:0] held;
    bit         holding        = 1'b0;

    // Checked 1 ps after each change, once the two sides of the island agree.
    always @(applied) begin
        #1;
        if ((applied[S1] & applied[S2]) | (applied[S3] & applied[S4]))
            fail("island", $sformatf("header and footer on together at the array, %s", show(applied)));
        if (applied[S1] != applied[S3] || applied[S2] != applied[S4])
            fail("island", $sformatf("switch pair split at the array, %s", show(applied)));
        if ((header_on(applied) && footer_on(applied_before)) || (footer_on(applied) && header_on(applied_before)))
            fail("island", $sformatf("no all-off step at the array, %s", show(applied)));
        if (holding && applied[WL_EN:0] !== held)
            fail("hold", $sformatf("a switch moved in a retained domain reset, %s", show(applied)));
        applied_before = applied;
    end

    task automatic start_hold();
        held    = applied[WL_EN:0];
        holding = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Order checks on every falling edge
    // -------------------------------------------------------------------------
    logic [7:0] previous      = RESET_OUTPUTS;
    logic [7:0] current;
    bit         sampled       = 1'b0;
    realtime    st_since, full_since;
    int         entry_edges   = -1;
    int         wake_edges    = -1;
    int         release_edges = -1;
    int         return_edges  = -1;
    int         raise_edges   = -1;
    int         drop_edges    = -1;
    bit         release_held  = 1'b0;
    bit         acknowledged  = 1'b0;
    logic [1:0] vdd_ok_seen   = 2'b00;
    bit         vdd_ok_before = 1'b0;
    string      events        = "";

    // vector checks, also run at reset assertion
    function automatic void check_vector(input logic [7:0] value);
        if ($isunknown(value))
            fail("reset", $sformatf("unknown output, %s", show(value)));
        if ((value[S1] & value[S2]) | (value[S3] & value[S4]))
            fail("bbm", $sformatf("header and footer on together, %s", show(value)));
        if (value[S1] != value[S3] || value[S2] != value[S4])
            fail("bbm", $sformatf("switch pair split, %s", show(value)));
        if (value[READY] && (value[ST] || !rails_full(value) || !value[WL_EN] || value[CLAMP]))
            fail("ready", $sformatf("ready high outside access, %s", show(value)));
        if (value[CLAMP] && (value[WL_EN] || value[READY]))
            fail("clamp", $sformatf("bitlines clamped with the wordlines enabled, %s", show(value)));
        if (!rails_full(value) && !value[CLAMP])
            fail("clamp", $sformatf("bitlines unclamped off the full supply, %s", show(value)));
        if (!rails_full(value) && !value[ST])
            fail("wait", $sformatf("V_FB at 0 off the full supply, %s", show(value)));
    endfunction

    function automatic void check_step(input logic [7:0] earlier, input logic [7:0] later);
        realtime st_held   = earlier[ST] ? $realtime - st_since : 0.0;
        realtime full_held = rails_full(earlier) ? $realtime - full_since : 0.0;

        if (earlier[ST] != later[ST] && (earlier[READY] | earlier[WL_EN] | later[READY] | later[WL_EN]))
            fail("order", $sformatf("st moved with ready or wl_en high, %s", show(later)));
        if (earlier[WL_EN] && !later[WL_EN] && earlier[READY])
            fail("order", "wl_en fell with ready");

        if (header_on(earlier) && !header_on(later) && !(later[ST] && st_held >= (WAIT_CYCLES + 1) * PERIOD))
            fail("wait", $sformatf("PS1/PS3 opened with st high for %0.1f ns", st_held / 1000.0));
        if (earlier[ST] && !later[ST] && !(rails_full(later) && full_held >= 2 * PERIOD))
            fail("wait", $sformatf("st fell with the rails full for %0.1f ns", full_held / 1000.0));

        if ((header_on(later) && footer_on(earlier)) || (footer_on(later) && header_on(earlier)))
            fail("bbm", "no all-off step between the header and footer pairs");
    endfunction

    // One falling edge of a counted step, given the count so far: the event
    // must come on edge expected. A count of -1 is idle; the new count is
    // returned.
    function automatic int count_step(input int edges, input bit seen, input int expected,
                                      input string signal, input string verb,
                                      input string after, input string since,
                                      input string check = "timing");
        if (edges < 0) return edges;
        edges++;
        if (seen) begin
            if (edges != expected)
                fail(check, $sformatf("%s %s %0d falling edges after %s, not %0d",
                                      signal, verb, edges, after, expected));
            return -1;
        end
        if (edges > expected) begin
            fail(check, $sformatf("no %s within %0d falling edges of %s", signal, expected, since));
            return -1;
        end
        return edges;
    endfunction

    // The sequencer may start a wake only on a vdd_ok that its synchroniser
    // has passed on. PS1/PS3 close one falling edge after that start.
    function automatic void check_domain(input logic [7:0] earlier, input logic [7:0] later);
        if (!vdd_ok_seen[1] && footer_on(earlier) && !footer_on(later))
            fail("vdd_ok", $sformatf("PS2/PS4 opened with vdd_ok low, %s", show(later)));
        if (!vdd_ok_before && header_on(later) && !header_on(earlier))
            fail("vdd_ok", $sformatf("PS1/PS3 closed a step after vdd_ok low, %s", show(later)));
    endfunction

    // st and full supply timestamps, events and step counts
    function automatic void track(input logic [7:0] earlier, input logic [7:0] later);
        bit s2_rose    = later[S2] && !earlier[S2];
        bit ready_rose = later[READY] && !earlier[READY];
        bit ack_rose   = ret_ack && !acknowledged;
        bit ack_fell   = !ret_ack && acknowledged;

        if (later[ST] && !earlier[ST]) st_since = $realtime;
        if (rails_full(later) && !rails_full(earlier)) full_since = $realtime;

        if (s2_rose) events = {events, "R"};
        if (ready_rose) events = {events, "A"};

        entry_edges = count_step(entry_edges, s2_rose, ENTRY_EDGES,
                                 "PS2/PS4", "closed", "ret", "ret");
        wake_edges = count_step(wake_edges, ready_rose, WAKE_EDGES,
                                "ready", "rose", "ret fell", "ret falling");
        release_edges = count_step(release_edges, ready_rose, RELEASE_EDGES,
                                   "ready", "rose", "reset release", "reset release");
        return_edges = count_step(return_edges, s2_rose, RETURN_EDGES,
                                  "PS2/PS4", "closed", "a release with RET_ACK high",
                                  "a release with RET_ACK high", "ret_ack");
        raise_edges = count_step(raise_edges, ack_rose, ENTRY_EDGES,
                                 "RET_ACK", "rose", "ret", "ret", "ret_ack");
        drop_edges = count_step(drop_edges, ack_fell, 1,
                                "RET_ACK", "fell", "the wake started", "the wake start", "ret_ack");
        acknowledged = ret_ack;
    endfunction

    always @(negedge clk) begin
        #1;
        current = outputs;
        cycles++;
        check_vector(current);
        if (!rst_n) begin
            if (current !== RESET_OUTPUTS)
                fail("reset", $sformatf("outputs in reset, %s", show(current)));
        end else if (sampled) begin
            check_step(previous, current);
            check_domain(previous, current);
        end
        track(previous, current);
        previous      = current;
        vdd_ok_before = vdd_ok_seen[1];
        sampled       = 1'b1;
    end

    // the switches open and V_FB moves at once, outside the order
    always @(negedge rst_n) begin
        #1;
        current = outputs;
        if (current !== RESET_OUTPUTS)
            fail("reset", $sformatf("outputs at reset assertion, %s", show(current)));
        check_vector(current);
        entry_edges   = -1;
        wake_edges    = -1;
        release_edges = -1;
        return_edges  = -1;
        raise_edges   = -1;
        drop_edges    = -1;
        release_held  = 1'b0;
        vdd_ok_seen   = 2'b00;
        vdd_ok_before = 1'b0;
        acknowledged  = ret_ack;
        if (current[ST] && !previous[ST]) st_since = $realtime;
        previous = current;
    end

    // With vdd_ok low and RET_ACK low, the count starts when vdd_ok rises.
    always @(posedge rst_n)
        if ($realtime > 0) begin
            if (ret_ack === 1'b1)
                return_edges = 0;
            else if (vdd_ok === 1'b1)
                release_edges = 0;
            else
                release_held = 1'b1;
        end

    // ret sampled in ACTIVE (the only state with ready) or in RETAIN (with
    // PS2), with vdd_ok as the sequencer's synchroniser passes it on
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            vdd_ok_seen = {vdd_ok_seen[0], vdd_ok};
            if (ready && ret === 1'b1 && entry_edges < 0) begin
                entry_edges = 0;
                raise_edges = 0;
            end
            if (s2 && ret === 1'b0 && vdd_ok_seen[1] && wake_edges < 0) begin
                wake_edges = 0;
                drop_edges = 0;
            end
        end

    // -------------------------------------------------------------------------
    // Lost contents
    // -------------------------------------------------------------------------
    bit setup_done   = 1'b0;
    bit lost_allowed = 1'b0;

    always @(negedge rst_n)
        if (setup_done && !isolated) lost_allowed = 1'b1;

    always @(posedge lost)
        if (!lost_allowed) fail("lost", "the model lost its contents in a legal sequence");

    // -------------------------------------------------------------------------
    // Accesses through the gated clock
    // -------------------------------------------------------------------------
    logic [15:0] shadow [16];
    logic [15:0] valid = '0;
    logic [15:0] stale = '0;
    int          reads      = 0;
    int          kept_words = 0;
    int          lost_words = 0;
    int          last_read  = -1;

    // A reset may or may not keep the contents, so words written before it
    // are read once for the record and not judged. Under the island's
    // isolation the array is retained, and its words stay judged.
    always @(negedge rst_n)
        if (!isolated) begin
            stale = stale | valid;
            valid = '0;
        end

    always @(posedge gated_clk)
        if (ce === 1'b1 && we === 1'b1) begin
            shadow[a] = d;
            valid[a]  = 1'b1;
            stale[a]  = 1'b0;
        end else if (ce === 1'b1 && we === 1'b0)
            check_read(a);

    task automatic check_read(input logic [3:0] address);
        logic [15:0] expected = shadow[address];
        bit          judged   = valid[address];
        bit          counted  = stale[address];

        #(READ_STROBE);
        reads++;
        last_read = address;
        if (judged) begin
            if (q !== expected)
                fail("data", $sformatf("word %0d read %h, expected %h", address, q, expected));
        end else if (counted) begin
            stale[address] = 1'b0;
            if (q === expected) kept_words++;
            else lost_words++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    int seed = 1;

    // inputs move 2 ps after the falling edge, in the precharge phase
    task automatic next_cycle();
        @(negedge clk);
        #2;
    endtask

    task automatic cycles_of(input int count);
        repeat (count) next_cycle();
    endtask

    function automatic bit in_retention();
        return s2 && s4 && st && !s1 && !s3;
    endfunction

    // Bounded waits for ready or for retention; a wait that runs out fails
    // the case and stops it.
    task automatic wait_until(input bit retention, input int limit);
        int count = 0;
        if (aborted) return;
        while (retention ? !in_retention() : ready !== 1'b1) begin
            if (count == limit) begin
                fail("serve", $sformatf("no %s within %0d cycles", retention ? "retention" : "ready", limit));
                aborted = 1'b1;
                return;
            end
            next_cycle();
            count++;
        end
    endtask

    task automatic wait_ready(input int limit);
        wait_until(1'b0, limit);
    endtask

    task automatic wait_retention(input int limit);
        wait_until(1'b1, limit);
    endtask

    task automatic idle_read(input int address);
        ce = 1'b1;
        we = 1'b0;
        a  = address;
    endtask

    // The state is read inside the sequencer only to confirm that the
    // stimulus landed where the case says.
    task automatic expect_state(input int index);
        if (dut.state !== index)
            fail("coverage", $sformatf("stimulus met %s, not %s", dut.state.name(), state_names[index]));
    endtask

    // ret changes here and is sampled on the next rising edge in the given state
    task automatic change_ret(input logic level, input int index);
        ret = level;
        @(posedge clk);
        #1;
        expect_state(index);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #2;
        rst_n = 1'b1;
    endtask

    // The island hands the switches over at either edge of vdd_ok, so the
    // sequencer must already drive the retention values while RET_ACK is high.
    function automatic void check_handover();
        if (ret_ack === 1'b1 && outputs[WL_EN:0] !== RETENTION_OUTPUTS[WL_EN:0])
            fail("isolation", $sformatf("vdd_ok moved with the island forcing retention over %s",
                                        show(outputs)));
    endfunction

    task automatic lower_vdd_ok();
        check_handover();
        vdd_ok = 1'b0;
    endtask

    // vdd_ok rises 2 ps after a rising edge, as rst_n does
    task automatic raise_vdd_ok();
        @(posedge clk);
        #2;
        check_handover();
        vdd_ok = 1'b1;
        if (release_held) begin
            release_held  = 1'b0;
            release_edges = 0;
        end
    endtask

    task automatic write_all();
        for (int address = 0; address < 16; address++) begin
            ce = 1'b1;
            we = 1'b1;
            a  = address;
            d  = $random(seed);
            next_cycle();
        end
        idle_read(15);
    endtask

    // every input low, vdd_ok aside, through three cycles of reset
    task automatic from_reset(input logic domain_up);
        rst_n  = 1'b0;
        ret    = 1'b0;
        vdd_ok = domain_up;
        ce     = 1'b0;
        we     = 1'b0;
        a      = '0;
        d      = '0;
        cycles_of(3);
        release_reset();
    endtask

    task automatic setup();
        from_reset(1'b1);
        wait_ready(WAKE_EDGES + 5);
        next_cycle();
        write_all();
        setup_done = 1'b1;
    endtask

    task automatic read_back();
        int reads_at_start = reads;
        ret = 1'b0;
        wait_ready(2 * ENTRY_EDGES + 2 * WAKE_EDGES);
        for (int address = 15; address >= 0; address--) begin
            idle_read(address);
            next_cycle();
        end
        idle_read(15);
        cycles_of(2);
        if (!aborted && reads - reads_at_start < 16)
            fail("data", $sformatf("%0d of 16 read-back accesses taken", reads - reads_at_start));
    endtask

    function automatic void expect_events(input string expected);
        string seen   = events;
        string wanted = expected;
        if (seen == "") seen = "none";
        if (wanted == "") wanted = "none";
        if (events != expected)
            fail("serve", $sformatf("mode events %s, expected %s (R retention, A ready)", seen, wanted));
    endfunction

    // The power controller's order around a domain reset: vdd_ok low, rst_n
    // low 1 ns later, released after 3 cycles, vdd_ok high after DOMAIN_WAIT.
    task automatic domain_reset();
        lower_vdd_ok();
        #1000;
        rst_n = 1'b0;
        cycles_of(3);
        release_reset();
        cycles_of(DOMAIN_WAIT);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // falling edges from ret sampled to the state, on entry and on wake
    function automatic int entry_offset(input int index);
        case (index)
            GATE:    return 1;
            ISOLATE: return 2;
            SCHMITT: return 3 + WAIT_CYCLES / 2;
            default: return WAIT_CYCLES + 4;
        endcase
    endfunction

    // Leaves the sequencer at the stimulus point, from which the next rising
    // edge is taken in the given state, with ret at the level it has there.
    task automatic go_to(input int index);
        case (index)
            ACTIVE: ;
            GATE, ISOLATE, SCHMITT, CUT: begin
                change_ret(1'b1, ACTIVE);
                cycles_of(entry_offset(index));
            end
            RETAIN: begin
                ret = 1'b1;
                wait_retention(2 * ENTRY_EDGES);
                cycles_of(3);
            end
            default: begin
                ret = 1'b1;
                wait_retention(2 * ENTRY_EDGES);
                cycles_of(3);
                change_ret(1'b0, RETAIN);
                cycles_of(index - RETAIN);
            end
        endcase
    endtask

    // ret pulse of one cycle or ret held, arriving in the given state
    task automatic ret_case(input int index, input bit pulse);
        logic  level;
        string expected;

        setup();
        if (index == RESET) begin
            rst_n = 1'b0;
            next_cycle();
            change_ret(1'b1, RESET);
            if (pulse) begin
                next_cycle();
                change_ret(1'b0, RESET);
            end
            cycles_of(2);
            events = "";
            release_reset();
        end else begin
            go_to(index);
            level = (index >= GATE && index <= RETAIN) ? 1'b0 : 1'b1;
            events = "";
            change_ret(level, index);
            if (pulse) begin
                next_cycle();
                ret = !level;
            end
        end
        cycles_of(OBSERVE);

        case (index)
            RESET:                       expected = pulse ? "A"  : "AR";
            ACTIVE:                      expected = pulse ? "RA" : "R";
            GATE, ISOLATE, SCHMITT, CUT: expected = pulse ? "R"  : "RA";
            RETAIN:                      expected = pulse ? "AR" : "A";
            default:                     expected = pulse ? "A"  : "AR";
        endcase
        if (!aborted) expect_events(expected);
        read_back();
    endtask

    // reset asserted in the middle of the low phase of the given state
    task automatic reset_case(input int index);
        setup();
        go_to(index);
        #(PERIOD / 2 - 2000);
        expect_state(index);
        rst_n = 1'b0;
        cycles_of(3);
        events = "";
        release_reset();
        cycles_of(OBSERVE);
        if (!aborted) expect_events(ret ? "AR" : "A");
        read_back();
    endtask

    // domain reset in the middle of the low phase of the given state
    task automatic domain_reset_case(input int index);
        bit retention = index == RETAIN;

        setup();
        go_to(index);
        #(PERIOD / 2 - 3000);
        expect_state(index);
        if (retention) start_hold();
        events = "";
        domain_reset();
        expect_state(retention ? RETAIN : RESET);
        if (!aborted) expect_events(retention ? "R" : "");
        raise_vdd_ok();
        cycles_of(OBSERVE);
        if (!aborted) expect_events(retention ? "R" : ret ? "AR" : "A");
        holding = 1'b0;
        read_back();
    endtask

    // The island powers up with RET_ACK at the given value, and the domain's
    // reset is released with vdd_ok low. The words written next must survive
    // a domain reset in retention.
    task automatic power_up_case(input logic acknowledge);
        ret_ack = acknowledge;
        from_reset(1'b0);
        cycles_of(DOMAIN_WAIT);
        expect_state(acknowledge ? RETAIN : RESET);
        if (!aborted) expect_events(acknowledge ? "R" : "");
        events = "";
        raise_vdd_ok();
        wait_ready(RELEASE_EDGES + 2);
        if (!aborted) expect_events("A");
        next_cycle();
        write_all();
        setup_done = 1'b1;

        ret = 1'b1;
        wait_retention(2 * ENTRY_EDGES);
        cycles_of(3);
        start_hold();
        domain_reset();
        raise_vdd_ok();
        cycles_of(3);
        holding = 1'b0;
        read_back();
    endtask

    // ret falls with vdd_ok low, 3 cycles after it; withdrawn, it rises again
    // before vdd_ok does
    task automatic wake_case(input bit withdrawn);
        setup();
        ret = 1'b1;
        wait_retention(2 * ENTRY_EDGES);
        cycles_of(3);
        lower_vdd_ok();
        cycles_of(3);
        events = "";
        change_ret(1'b0, RETAIN);
        cycles_of(DOMAIN_WAIT);
        if (withdrawn) change_ret(1'b1, RETAIN);
        cycles_of(DOMAIN_WAIT);
        expect_state(RETAIN);
        if (!aborted) expect_events("");
        raise_vdd_ok();
        cycles_of(OBSERVE);
        if (!aborted) expect_events(withdrawn ? "" : "A");
        read_back();
    endtask

    // R2: the access taken on the edge that samples ret completes
    task automatic edge_case(input bit write);
        logic [15:0] word = 16'h5A3C;
        int          reads_at_start;

        setup();
        if (write) begin
            ce = 1'b1;
            we = 1'b1;
            a  = 4'd15;
            d  = word;
        end else
            idle_read(7);
        reads_at_start = reads;
        change_ret(1'b1, ACTIVE);
        next_cycle();
        if (write && shadow[15] !== word)
            fail("data", "write on the ret edge not taken");
        if (!write && reads != reads_at_start + 1)
            fail("data", "read on the ret edge not taken");
        idle_read(write ? 15 : 7);
        wait_retention(2 * ENTRY_EDGES);
        cycles_of(20);

        reads_at_start = reads;
        ret    = 1'b0;
        wait_ready(2 * WAKE_EDGES);
        @(posedge clk);
        #(READ_STROBE + 1);
        if (!aborted && (reads != reads_at_start + 1 || last_read != (write ? 15 : 7)))
            fail("data", "first read after wake not taken on the first edge with ready");
        read_back();
    endtask

    task automatic long_case();
        setup();
        ret = 1'b1;
        wait_retention(2 * ENTRY_EDGES);
        cycles_of(200);
        read_back();
    endtask

    // one cycle of seeded ret levels and accesses
    task automatic random_inputs(inout int hold);
        if (hold == 0) begin
            ret  = !ret;
            hold = 1 + {$random(seed)} % (WAIT_CYCLES + 12);
        end
        hold--;

        ce = ({$random(seed)} % 4) != 0;
        we = {$random(seed)} % 2;
        a  = $random(seed);
        d  = $random(seed);
    endtask

    // seeded ret levels of 1 to WAIT_CYCLES + 12 cycles, with random accesses
    task automatic random_case(input int start_seed, input bit resets);
        int hold = 0;

        setup();
        seed = start_seed;
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            random_inputs(hold);

            if (resets && {$random(seed)} % 150 == 0) begin
                #({$random(seed)} % (PERIOD - 10));
                rst_n = 1'b0;
                cycles_of(1 + {$random(seed)} % 3);
                release_reset();
            end
            next_cycle();
        end
        read_back();
    endtask

    // random_1 with the domain switched off in retention, with or without a
    // domain reset, and with domain resets at random times. ret stays high for
    // 3 cycles after vdd_ok falls, the synchroniser's delay and a margin.
    task automatic random_domain_case(input int start_seed);
        int hold = 0;
        int off  = 0;

        setup();
        seed = start_seed;
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            random_inputs(hold);

            if (off > 0) begin
                off--;
                if (off == 0) raise_vdd_ok();
            end else if (ret_ack === 1'b1 && ret && {$random(seed)} % 4 == 0) begin
                if (hold < 3) hold = 3;
                lower_vdd_ok();
                if ({$random(seed)} % 2) begin
                    #1000;
                    rst_n = 1'b0;
                    cycles_of(1 + {$random(seed)} % 3);
                    release_reset();
                end
                off = 2 + {$random(seed)} % 20;
            end else if ({$random(seed)} % 150 == 0) begin
                #({$random(seed)} % (PERIOD - 1010));
                lower_vdd_ok();
                #1000;
                rst_n = 1'b0;
                cycles_of(1 + {$random(seed)} % 3);
                release_reset();
                off = 1 + {$random(seed)} % 5;
            end
            next_cycle();
        end
        if (off > 0) raise_vdd_ok();
        read_back();
    endtask

    // -------------------------------------------------------------------------
    // Run one case
    // -------------------------------------------------------------------------
    function automatic int state_of(input string name);
        for (int index = 0; index < 11; index++)
            if (name == state_names[index]) return index;
        return -1;
    endfunction

    initial begin
        string  state_name, kind;
        int     index, split;
        bit     known;

        if (!$value$plusargs("case=%s", case_name)) begin
            $display("seq_tb: error no +case given");
            $finish(0);
        end

        split = -1;
        for (int position = 0; position < case_name.len(); position++)
            if (case_name[position] == "_") split = position;
        state_name = "";
        kind       = "";
        if (split > 0) begin
            state_name = case_name.substr(0, split - 1);
            kind       = case_name.substr(split + 1, case_name.len() - 1);
        end
        index      = state_of(state_name);
        known      = 1'b1;

        if (index >= 0 && kind == "pulse")                    ret_case(index, 1'b1);
        else if (index >= 0 && kind == "hold")                ret_case(index, 1'b0);
        else if (state_name == "reset" && state_of(kind) > 0) reset_case(state_of(kind));
        else if (state_name == "domain_reset" && state_of(kind) > 0)
            domain_reset_case(state_of(kind));
        else if (case_name == "power_up_ack_low")             power_up_case(1'b0);
        else if (case_name == "power_up_ack_high")            power_up_case(1'b1);
        else if (case_name == "wake_waits")                   wake_case(1'b0);
        else if (case_name == "wake_withdrawn")               wake_case(1'b1);
        else if (case_name == "write_on_ret_edge")            edge_case(1'b1);
        else if (case_name == "read_on_ret_edge")             edge_case(1'b0);
        else if (case_name == "long_retention")               long_case();
        else if (case_name == "random_1")                     random_case(11, 1'b0);
        else if (case_name == "random_2")                     random_case(23, 1'b0);
        else if (case_name == "random_reset")                 random_case(37, 1'b1);
        else if (case_name == "random_domain")                random_domain_case(41);
        else known = 1'b0;

        if (kept_words + lost_words > 0)
            $display("seq_tb: info %s: model kept %0d of %0d words read after reset",
                     case_name, kept_words, kept_words + lost_words);
        if (!known)
            $display("seq_tb: error unknown case %s", case_name);
        else
            $display("seq_tb: case %s cycles %0d failures %0d", case_name, cycles, failures);
        $finish(0);
    end

    // a hang is a failure
    initial begin
        #(CASE_CYCLES * PERIOD);
        fail("serve", $sformatf("case still running after %0d cycles", CASE_CYCLES));
        $display("seq_tb: case %s cycles %0d failures %0d", case_name, cycles, failures);
        $finish(0);
    end

endmodule
