* BEGAL wake-up in AGC mode: EN to settled amplitude and offset
* ============================================================================
* wakeup_agc.sp : wake-up time in AGC mode, 1010 preamble, 20 mV input offset
* ============================================================================
* As wakeup.sp, with AGC_EN high before EN, so the sequencer's first ACQ
* acquires gain and offset together from the AGC's start value. 32 mVppd is
* the lowest input of the AGC bench: the highest settled gain, where the
* input offset reaches the pins largest.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.include ../ip/begal.spice
* supplies
vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

.include seq_cosim.inc

* 125 MHz clock, 50 ps edges, 50 ohm source; RST_N released at 10 ns
vclk   clk_s  0  pulse(0 {vddl} 0 50p 50p 3.95n 8n)
rclk   clk_s  clk  50
vrstn  rst_n  0  pwl(0 0 10n 0 10.05n {vddl})
vreacq reacq  0  0
vagcen agc_en  0  {vddl}

* EN rises at 20.3 ns, off the clock grid
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* 1.244 Gb/s 1010 preamble, 32 mVppd differential, 20 mV differential input
* offset, 50 ps edges
.param tbit = {1/1.244e9}
.param vos_in = 20m
vsp    srcp  0  pulse({1.4 + vos_in/2 - 0.008} {1.4 + vos_in/2 + 0.008} 0 50p 50p {tbit - 50p} {2*tbit})
vsn    srcn  0  pulse({1.4 - vos_in/2 + 0.008} {1.4 - vos_in/2 - 0.008} 0 50p 50p {tbit - 50p} {2*tbit})

* one copy; the VC pin is isolated in AGC mode and sits at VC_MIN
iref   0 iref 100u
rref   iref 0 1meg
vvc    vcs 0 {vc_min}
rvc    vcs vc 1k
rsp    srcp inp 50
rsn    srcn inn 50
ccp    outp loadp 100p
ccn    outn loadn 100p
rlp    loadp 0 1k
rln    loadn 0 1k
clp    loadp 0 100f
cln    loadn 0 100f
xdut   inp inn outp outn vc iref pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

.control
shell rm -f wake_agc.txt
save v(loadp) v(loadn) v(outp) v(outn) v(en) v(acq) v(xdut.vci)
* the transient at reltol 1e-3 (the header's 1e-4 before it), steps up to
* 1 ns where the error allows: doc/failures.md, CI time, gives its figures
* against 1e-4 and 40 ps steps
option reltol=1e-3
tran 20p 2.2u 0 1n
let ven = v(en)
let vacq = v(acq)
let vload = v(loadp) - v(loadn)
let vpins = v(outp) - v(outn)
let vcm = (v(loadp) + v(loadn))/2
wrdata wake_agc.txt vload vpins ven vcm vacq
let vc_settled = 0
meas tran vc_settled find v(xdut.vci) at=2.1u
.endc
.end
