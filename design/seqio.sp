* ============================================================================
* seqio.sp  mode sequencer in co-simulation, with its bridges
* ============================================================================
* Both input thresholds are placed at vdd/2. Between two thresholds adc_bridge
* drives X, and Icarus takes 0-X-1 as two edges, so a clock edge would step the
* sequencer twice.

.subckt seqio CLK RST_N RET VDD_OK RET_ACK READY WLON CLAMP S1 S2 S3 S4 ST VDD VSS

* inputs
AIN    [%vd(CLK VSS) %vd(RST_N VSS) %vd(RET VSS) %vd(VDD_OK VSS) %vd(RET_ACK VSS)]
+      [clk_d rst_n_d ret_d vdd_ok_d ret_ack_d] seqio_in
.model seqio_in adc_bridge in_low={vdd*0.5} in_high={vdd*0.5}
+ rise_delay=1p fall_delay=1p

* sequencer
ASEQ   [clk_d rst_n_d ret_d vdd_ok_d ret_ack_d]
+      [ready_d wlon_d clamp_d s1_d s2_d s3_d s4_d st_d] seqio_rtl
.model seqio_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sawram_seq.vvp"]
+ delay=10p

* outputs
AOUT   [ready_d wlon_d clamp_d s1_d s2_d s3_d s4_d st_d]
+      [%vd(ready_a VSS) %vd(wlon_a VSS) %vd(clamp_a VSS) %vd(s1_a VSS)
+       %vd(s2_a VSS) %vd(s3_a VSS) %vd(s4_a VSS) %vd(st_a VSS)] seqio_out
.model seqio_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd*0.5}
+ input_load=1f t_rise=100p t_fall=100p

* kit buffers
XBREADY  READY  ready_a  VDD  VSS  sg13g2_buf_1
XBWLON   WLON   wlon_a   VDD  VSS  sg13g2_buf_1
XBCLAMP  CLAMP  clamp_a  VDD  VSS  sg13g2_buf_1
XBS1     S1     s1_a     VDD  VSS  sg13g2_buf_1
XBS2     S2     s2_a     VDD  VSS  sg13g2_buf_1
XBS3     S3     s3_a     VDD  VSS  sg13g2_buf_1
XBS4     S4     s4_a     VDD  VSS  sg13g2_buf_1
XBST     ST     st_a     VDD  VSS  sg13g2_buf_1

.ends seqio
