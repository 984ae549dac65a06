* ============================================================================
* seq_cosim.inc : begal_seq in benches through d_cosim and bridges
* ============================================================================
* Needs: .param vddl, .param acq_cycles (begal_params.sp), kit stdcell spice,
* and $ROOT/build/cosim/begal_seq.vvp (make cosim).
* Digital vector order follows the module's port list: inputs CLK RST_N EN
* REACQ AGC_EN ACQ_CYCLES[7:0] (bit 7 first), outputs PD_N INT_RST ACQ READY
* AGC_MODE AGC_START.

.subckt seq_cosim clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl vss

* ACQ_CYCLES bits from the one param acq_cycles (0..255)
.param seq_b7 = {floor(acq_cycles/128) - 2*floor(acq_cycles/256)}
.param seq_b6 = {floor(acq_cycles/64)  - 2*floor(acq_cycles/128)}
.param seq_b5 = {floor(acq_cycles/32)  - 2*floor(acq_cycles/64)}
.param seq_b4 = {floor(acq_cycles/16)  - 2*floor(acq_cycles/32)}
.param seq_b3 = {floor(acq_cycles/8)   - 2*floor(acq_cycles/16)}
.param seq_b2 = {floor(acq_cycles/4)   - 2*floor(acq_cycles/8)}
.param seq_b1 = {floor(acq_cycles/2)   - 2*floor(acq_cycles/4)}
.param seq_b0 = {floor(acq_cycles/1)   - 2*floor(acq_cycles/2)}

* static pins: levels at 0 or vddl, bridged like the other inputs
vcy7 cy7 vss {seq_b7*vddl}
vcy6 cy6 vss {seq_b6*vddl}
vcy5 cy5 vss {seq_b5*vddl}
vcy4 cy4 vss {seq_b4*vddl}
vcy3 cy3 vss {seq_b3*vddl}
vcy2 cy2 vss {seq_b2*vddl}
vcy1 cy1 vss {seq_b1*vddl}
vcy0 cy0 vss {seq_b0*vddl}

* input bridges: threshold vddl/2, 20 ps
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(reacq vss) %vd(agc_en vss)
+    %vd(cy7 vss) %vd(cy6 vss) %vd(cy5 vss) %vd(cy4 vss)
+    %vd(cy3 vss) %vd(cy2 vss) %vd(cy1 vss) %vd(cy0 vss)]
+   [d_clk d_rst_n d_en d_reacq d_agc_en d_cy7 d_cy6 d_cy5 d_cy4 d_cy3 d_cy2 d_cy1 d_cy0]
+   seq_adc
.model seq_adc adc_bridge in_low={vddl/2} in_high={vddl/2}
+   rise_delay=20p fall_delay=20p

* the sequencer RTL in Icarus; 50 ps clock-to-output
aseq [d_clk d_rst_n d_en d_reacq d_agc_en d_cy7 d_cy6 d_cy5 d_cy4 d_cy3 d_cy2 d_cy1 d_cy0]
+    [d_pd_n d_int_rst d_acq d_ready d_agc_mode d_agc_start] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/begal_seq.vvp"]
+   delay=50p

* output bridges: 0 / vddl, 50 ps edges
aout [d_pd_n d_int_rst d_acq d_ready d_agc_mode d_agc_start]
+    [%vd(pd_n_d vss) %vd(int_rst_d vss) %vd(acq_d vss) %vd(ready_d vss)
+     %vd(agc_mode_d vss) %vd(agc_start_d vss)] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+   t_rise=50p t_fall=50p

* kit buffers on VDDL drive the pins
xbpd  pd_n    pd_n_d    vddl vss sg13g2_buf_1
xbrst int_rst int_rst_d vddl vss sg13g2_buf_1
xbacq acq     acq_d     vddl vss sg13g2_buf_1
xbrdy ready   ready_d   vddl vss sg13g2_buf_1
xbagm agc_mode  agc_mode_d  vddl vss sg13g2_buf_1
xbags agc_start agc_start_d vddl vss sg13g2_buf_1

.ends seq_cosim
