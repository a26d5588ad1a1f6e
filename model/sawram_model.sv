// =============================================================================
// sawram_model.sv  real-number model of the SAWRAM macro
// =============================================================================

`timescale 1ps / 1ps

// Defaults are the typical corner's, from the model bench at tt: the array,
// switch and CTRL terms from 2a8cd34 (the switches' idle VDDL and VSSH terms
// from 859b303), the standby terms from the tt run of the model notes,
// section 6.
module sawram_model #(
    // supplies (V)
    parameter real VDDA_V            = 1.2,
    parameter real VDDL_V            = 0.65,
    parameter real VSSH_V            = 0.35,

    // timing (ns)
    parameter real T_ACCESS_NS       = 1.729,
    parameter real T_VFB_ENTRY_NS    = 8.306,
    parameter real T_RAIL_WAKE_NS    = 3.237,
    // A bound of this model, not a block figure: the sequencer leaves the
    // rails floating for one 10 ns step at most.
    parameter real T_FLOAT_NS        = 15.0,

    // one cell, current drawn from each rail by stored value (A)
    parameter real CELL_IDLE_VDDV_0  = 2.02e-11,
    parameter real CELL_IDLE_VDDV_1  = 2.02e-11,
    parameter real CELL_IDLE_VNW_0   = 4.774e-14,
    parameter real CELL_IDLE_VNW_1   = 4.774e-14,
    parameter real CELL_IDLE_BIT_0   = 6.472e-12,
    parameter real CELL_IDLE_BIT_1   = 6.472e-12,
    parameter real CELL_RET_VDDV_0   = 1.138e-13,
    parameter real CELL_RET_VDDV_1   = 1.138e-13,
    parameter real CELL_RET_VSSV_0   = -5.979e-13,
    parameter real CELL_RET_VSSV_1   = -5.979e-13,
    parameter real CELL_RET_VFB_0    = 4.898e-13,
    parameter real CELL_RET_VFB_1    = 4.898e-13,
    parameter real CELL_RET_VNW_0    = 1.252e-14,
    parameter real CELL_RET_VNW_1    = 1.252e-14,
    parameter real CELL_RET_BIT_0    = 4.82e-15,
    parameter real CELL_RET_BIT_1    = 4.82e-15,

    // switches PS1 to PS4, current drawn from each port (A)
    parameter real SWITCH_IDLE_VDDA  = 4.507e-14,
    parameter real SWITCH_IDLE_VDDV  = 8.736e-11,
    parameter real SWITCH_IDLE_VDD   = 2.728e-10,
    parameter real SWITCH_IDLE_VDDL  = -8.626e-11,
    parameter real SWITCH_IDLE_VSSH  = 2.663e-11,
    parameter real SWITCH_RET_VDDA   = 2.155e-12,
    parameter real SWITCH_RET_VDDV   = 6.662e-13,
    parameter real SWITCH_RET_VSSV   = -1.104e-12,
    parameter real SWITCH_RET_VDDL   = 2.731e-12,
    parameter real SWITCH_RET_VSSH   = -3.658e-12,
    parameter real SWITCH_RET_VDD    = 3.285e-10,

    // CTRL driver, current drawn from each port (A)
    parameter real CTRL_IDLE_VDDL    = 3.95e-11,
    parameter real CTRL_IDLE_VNW     = 5.041e-13,
    parameter real CTRL_IDLE_VDD     = 4.536e-11,
    parameter real CTRL_RET_VDDL     = 5.495e-12,
    parameter real CTRL_RET_VNW      = 9.016e-14,
    parameter real CTRL_RET_VDD      = 3.751e-11,

    // one column's precharge and clamps, outside the array (A)
    parameter real COLUMN_IDLE_VDD   = 1.833e-11,
    parameter real COLUMN_RET_VDD    = 3.756e-11,
    parameter real COLUMN_RET_VSSH   = -3.923e-11,

    // the domain's periphery on VDD and the bitline paths on VSSH, with CE
    // low and the clock stopped; OFF is retention with VDD at 0 V (A)
    parameter real DOMAIN_IDLE_VDD   = 3.444e-8,
    parameter real DOMAIN_IDLE_VSSH  = 1.896e-13,
    parameter real DOMAIN_RET_VDD    = 3.350e-8,
    parameter real DOMAIN_RET_VSSH   = -3.588e-10,
    parameter real DOMAIN_OFF_VSSH   = 3.337e-10,
    // the sequencer's gates, clock stopped, in any mode with VDD up
    parameter real SEQUENCER_VDD     = 3.282e-8,

    // always-on island, switch and CTRL gate drivers, precharge wells (A)
    parameter real ISLAND_IDLE_VDDAO = 5.044e-10,
    parameter real ISLAND_RET_VDDAO  = 3.017e-10,
    parameter real ISLAND_OFF_VDDAO  = 2.228e-10,

    // switches, CTRL driver and clamps with the array as load (pJ)
    parameter real E_ENTRY_PJ        = 0.3994,
    parameter real E_WAKE_PJ         = 1.984,
    // VDD's return from 0 V into the periphery
    parameter real E_RECHARGE_PJ     = 1.271
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q,

    // sequencer outputs
    input  logic        ready,
    input  logic        wl_en,
    input  logic        clamp,
    input  logic        s1,
    input  logic        s2,
    input  logic        s3,
    input  logic        s4,
    input  logic        st,

    // high while VDD is up and settled
    input  logic        vdd_ok = 1'b1,

    // power view
    output real         array_nw,
    output real         periphery_nw,
    output real         domain_nw,
    output real         island_nw,
    output real         standby_nw,
    output real         vdd_nw,
    output real         vdda_nw,
    output real         vddao_nw,
    output real         vddl_nw,
    output real         vssh_nw,
    output real         energy_pj,
    output logic        retained,
    output logic        lost
);

    localparam int WORDS = 16;
    localparam int BITS  = 16;
    localparam int CELLS = WORDS * BITS;

    // ------------------------------------------------------------------------
    // contents
    // ------------------------------------------------------------------------
    logic [BITS-1:0] memory [WORDS];
    logic [WORDS-1:0] written;
    int               changes;

    initial begin
        written   = '0;
        changes   = 0;
        lost      = 1'b0;
        energy_pj = 0.0;
        q         = 'x;
    end

    // ------------------------------------------------------------------------
    // rails and feedback bias
    // ------------------------------------------------------------------------
    logic full, low, shorted, floating;
    realtime st_rise, full_since, float_since;

    assign full     = s1 && s3 && !s2 && !s4;
    assign low      = s2 && s4 && !s1 && !s3;
    assign shorted  = (s1 && s2) || (s3 && s4);
    assign floating = !s1 && !s2 && !s3 && !s4;
    assign retained = low;

    initial begin
        st_rise     = 0;
        full_since  = 0;
        float_since = 0;
    end

    always @(posedge st) st_rise = $realtime;
    always @(posedge full) full_since = $realtime;
    always @(posedge floating) float_since = $realtime;

    // V_FB is at VDDL once the CTRL driver has settled
    function automatic logic vfb_high();
        return st && ($realtime - st_rise >= T_VFB_ENTRY_NS * 1000.0);
    endfunction

    function automatic logic rails_settled();
        return full && ($realtime - full_since >= T_RAIL_WAKE_NS * 1000.0);
    endfunction

    // A loss with nothing stored is no loss, as at power-up.
    task automatic lose(input string why);
        if (written != '0) begin
            $display("%t sawram_model: contents lost, %s", $realtime, why);
            lost    = 1'b1;
            written = '0;
            changes = changes + 1;
        end
    endtask

    // The cell has no margin at the retention voltage as a normal inverter, so
    // the rails may leave the full supply only in Schmitt-trigger mode.
    always @(negedge full)
        if (!vfb_high()) lose("rails left the full supply before V_FB reached VDDL");

    always @(negedge st)
        if (!rails_settled()) lose("V_FB left VDDL before the rails settled at the full supply");

    always @(posedge shorted) lose("a header or footer pair conducted together");

    always @(negedge floating)
        if ($realtime - float_since > T_FLOAT_NS * 1000.0)
            lose("the virtual rails floated too long");

    always @(posedge low or negedge clamp)
        if (low && !clamp) lose("bitlines unclamped in retention");

    always @(vdd_ok or low)
        if (vdd_ok !== 1'b1 && !low) lose("VDD off with the array not retained");

    // ------------------------------------------------------------------------
    // access, from the gated clock
    // ------------------------------------------------------------------------
    function automatic logic accessible();
        return vdd_ok === 1'b1 && ready && wl_en && !clamp && !st && rails_settled();
    endfunction

    // Q is driven from the domain
    always @(negedge vdd_ok) q <= 'x;

    always @(posedge clk)
        if (ce === 1'b1) begin
            if (!accessible()) begin
                if (we !== 1'b1)
                    q <= #(T_ACCESS_NS * 1000.0) 'x;
            end else if (we === 1'b1) begin
                memory[a]  = d;
                written[a] = 1'b1;
                changes    = changes + 1;
            end else if (we === 1'b0 && written[a])
                q <= #(T_ACCESS_NS * 1000.0) memory[a];
            else
                q <= #(T_ACCESS_NS * 1000.0) 'x;
        end

    // ------------------------------------------------------------------------
    // leakage and standby power
    // ------------------------------------------------------------------------
    // Cells of an unwritten word are counted half in each state.
    function automatic real ones();
        real count;
        count = 0.0;
        for (int word = 0; word < WORDS; word++)
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                if (!written[word])
                    count += 0.5;
                else if (memory[word][bit_index])
                    count += 1.0;
        return count;
    endfunction

    function automatic real delivered(input real current);
        return (current > 0.0) ? current : 0.0;
    endfunction

    function automatic real cells(input real zero, input real one, input real count_one);
        return (CELLS - count_one) * zero + count_one * one;
    endfunction

    // Idle counts VDDA into the array and PS2's leakage from VDDV, the CTRL
    // driver on VDDL, and the bitlines at VDD. PS2 and PS4 leakage into the
    // retention rails is left out.
    function automatic real idle_power(input real count_one);
        real vdda, vddl, bit_lines;
        vdda      = cells(CELL_IDLE_VDDV_0, CELL_IDLE_VDDV_1, count_one)
                  + cells(CELL_IDLE_VNW_0, CELL_IDLE_VNW_1, count_one)
                  + SWITCH_IDLE_VDDA + SWITCH_IDLE_VDDV + CTRL_IDLE_VNW;
        vddl      = CTRL_IDLE_VDDL;
        bit_lines = cells(CELL_IDLE_BIT_0, CELL_IDLE_BIT_1, count_one);
        return VDDA_V * delivered(vdda) + VDDL_V * delivered(vddl) + VDDA_V * delivered(bit_lines);
    endfunction

    // In retention PS2 carries what the cells draw from VDDV less PS1's
    // leakage, and the CTRL driver carries the cells' V_FB current. The cells
    // push current into VSSV, so VSSH delivers only where PS3 draws more.
    function automatic real retention_power(input real count_one);
        real vdda, vddl, vssh, bit_lines;
        vdda      = cells(CELL_RET_VNW_0, CELL_RET_VNW_1, count_one)
                  + SWITCH_RET_VDDA + CTRL_RET_VNW;
        vddl      = cells(CELL_RET_VDDV_0, CELL_RET_VDDV_1, count_one) + SWITCH_RET_VDDV + SWITCH_RET_VDDL
                  + cells(CELL_RET_VFB_0, CELL_RET_VFB_1, count_one) + CTRL_RET_VDDL;
        vssh      = cells(CELL_RET_VSSV_0, CELL_RET_VSSV_1, count_one) + SWITCH_RET_VSSV + SWITCH_RET_VSSH;
        bit_lines = cells(CELL_RET_BIT_0, CELL_RET_BIT_1, count_one);
        return VDDA_V * delivered(vdda) + VDDL_V * delivered(vddl)
             + VSSH_V * delivered(vssh) + VSSH_V * delivered(bit_lines);
    endfunction

    // ------------------------------------------------------------------------
    // standby, net current into the macro at each supply pin (A)
    // ------------------------------------------------------------------------
    // Every block's draw on a pin is added with its sign before the pin is
    // counted, so a supply that feeds one block and takes current from
    // another is counted once, as its net.
    function automatic real vdd_current(input real count_one);
        if (vdd_ok !== 1'b1)
            return 0.0;
        else if (low)
            return DOMAIN_RET_VDD + SEQUENCER_VDD;
        else
            return cells(CELL_IDLE_BIT_0, CELL_IDLE_BIT_1, count_one) + DOMAIN_IDLE_VDD + SEQUENCER_VDD;
    endfunction

    function automatic real vdda_current(input real count_one);
        if (low)
            return cells(CELL_RET_VNW_0, CELL_RET_VNW_1, count_one) + SWITCH_RET_VDDA + CTRL_RET_VNW;
        else
            return cells(CELL_IDLE_VDDV_0, CELL_IDLE_VDDV_1, count_one)
                 + cells(CELL_IDLE_VNW_0, CELL_IDLE_VNW_1, count_one)
                 + SWITCH_IDLE_VDDA + SWITCH_IDLE_VDDV + CTRL_IDLE_VNW;
    endfunction

    // In idle PS2 leaks from VDDV into VDDL, which can outweigh the CTRL
    // driver's draw and leave VDDL taking current in.
    function automatic real vddl_current(input real count_one);
        if (low)
            return cells(CELL_RET_VDDV_0, CELL_RET_VDDV_1, count_one) + SWITCH_RET_VDDV + SWITCH_RET_VDDL
                 + cells(CELL_RET_VFB_0, CELL_RET_VFB_1, count_one) + CTRL_RET_VDDL;
        else
            return CTRL_IDLE_VDDL + SWITCH_IDLE_VDDL;
    endfunction

    // In retention VSSH feeds the bitlines through the clamps and takes the
    // cells' current from VSSV through PS4.
    function automatic real vssh_current(input real count_one);
        real array_rails;
        if (!low)
            return SWITCH_IDLE_VSSH + DOMAIN_IDLE_VSSH;
        array_rails = cells(CELL_RET_VSSV_0, CELL_RET_VSSV_1, count_one) + SWITCH_RET_VSSV + SWITCH_RET_VSSH
                    + cells(CELL_RET_BIT_0, CELL_RET_BIT_1, count_one);
        return array_rails + ((vdd_ok === 1'b1) ? DOMAIN_RET_VSSH : DOMAIN_OFF_VSSH);
    endfunction

    // A domain off with the array not retained is not characterised, so the
    // island is given its idle figure there.
    function automatic real vddao_current();
        if (low && vdd_ok !== 1'b1)
            return ISLAND_OFF_VDDAO;
        else if (low)
            return ISLAND_RET_VDDAO;
        else
            return ISLAND_IDLE_VDDAO;
    endfunction

    // the domain's own terms, each counted while it delivers
    function automatic real domain_power();
        if (vdd_ok !== 1'b1)
            return low ? VSSH_V * delivered(DOMAIN_OFF_VSSH) : 0.0;
        else if (low)
            return VDDA_V * delivered(DOMAIN_RET_VDD + SEQUENCER_VDD) + VSSH_V * delivered(DOMAIN_RET_VSSH);
        else
            return VDDA_V * delivered(DOMAIN_IDLE_VDD + SEQUENCER_VDD) + VSSH_V * delivered(DOMAIN_IDLE_VSSH);
    endfunction

    // periphery_nw is the block runs' view with VDD up: the switch and CTRL
    // drivers on VDDAO and VDD together, and the columns without the write
    // drivers. It overlaps domain_nw and island_nw and is not in standby_nw,
    // which is taken from the pins and is not the sum of the parts.
    always @(low or changes or vdd_ok) begin
        if (low) begin
            array_nw     = 1e9 * retention_power(ones());
            periphery_nw = 1e9 * (VDDA_V * (SWITCH_RET_VDD + CTRL_RET_VDD + BITS * COLUMN_RET_VDD)
                                  + VSSH_V * delivered(BITS * COLUMN_RET_VSSH));
        end else begin
            array_nw     = 1e9 * idle_power(ones());
            periphery_nw = 1e9 * VDDA_V * (SWITCH_IDLE_VDD + CTRL_IDLE_VDD + BITS * COLUMN_IDLE_VDD);
        end
        if (vdd_ok !== 1'b1)
            periphery_nw = 0.0;
        domain_nw = 1e9 * domain_power();
        island_nw = 1e9 * VDDA_V * delivered(vddao_current());

        vdd_nw     = 1e9 * VDDA_V * vdd_current(ones());
        vdda_nw    = 1e9 * VDDA_V * vdda_current(ones());
        vddao_nw   = 1e9 * VDDA_V * vddao_current();
        vddl_nw    = 1e9 * VDDL_V * vddl_current(ones());
        vssh_nw    = 1e9 * VSSH_V * vssh_current(ones());
        standby_nw = delivered(vdd_nw) + delivered(vdda_nw) + delivered(vddao_nw)
                   + delivered(vddl_nw) + delivered(vssh_nw);
    end

    // ------------------------------------------------------------------------
    // entry, wake and recharge energy
    // ------------------------------------------------------------------------
    always @(posedge low) energy_pj = energy_pj + E_ENTRY_PJ;
    always @(posedge full) if ($realtime > 0) energy_pj = energy_pj + E_WAKE_PJ;

    // VDD is taken to have fallen to 0 V whenever vdd_ok was low
    always @(posedge vdd_ok) if ($realtime > 0) energy_pj = energy_pj + E_RECHARGE_PJ;

endmodule
