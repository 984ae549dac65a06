* BEGAL burst: whole IP and sequencer, PRBS7 burst after the preamble
* ============================================================================
* burst.sp : eye of a 40 mVppd 1.244 Gb/s PRBS7 burst at VC_MAX
* ============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.include ../ip/begal.spice
.include harness.inc
.include seq_cosim.inc

* 125 MHz clock, 50 ps edges, 50 ohm source; RST_N released at 10 ns
vclk   clk_s  0  pulse(0 {vddl} 0 50p 50p 3.95n 8n)
rclk   clk_s  clk  50
vrstn  rst_n  0  pwl(0 0 10n 0 10.05n {vddl})
vreacq reacq  0  0
vagcen agc_en  0  0

* EN rises at 20.3 ns, off the clock grid
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* 1010 preamble through wake-up, then PRBS7; 40 mVppd, 100 ohm, 50 ps edges
.include burst_pattern.inc
rsp    srcp  inp  50
rsn    srcn  inn  50

.control
shell rm -f burst.txt
save v(loadp) v(loadn) v(srcp) v(srcn)
* the transient at reltol 1e-3 (the header's 1e-4 before it), steps up to
* 1 ns where the error allows: doc/failures.md, CI time, gives its figures
* against 1e-4 and 40 ps steps
option reltol=1e-3
tran 20p 1.3u 0 1n
let vin = v(srcp) - v(srcn)
let vout = v(loadp) - v(loadn)
wrdata burst.txt vin vout
.endc
.end
