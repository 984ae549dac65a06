* BEGAL reacquisition: wake at VC_MIN, VC raised to VC_MAX, REACQ pulse
* ============================================================================
* reacquire.sp : offset after raising VC, before and after REACQ
* ============================================================================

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
* REACQ pulse at 800 ns, after VC has risen
vreacq reacq  0  pwl(0 0 800.3n 0 800.35n {vddl} 820.3n {vddl} 820.35n 0)
vagcen agc_en  0  0

* EN rises at 20.3 ns, off the clock grid
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* 1.244 Gb/s 1010 preamble, 14 mVppd differential (~300 mVppd out at VC_MAX),
* with a 10 mV differential input offset, 50 ps edges
.param tbit = {1/1.244e9}
vsp    srcp  0  pulse({1.4 + 0.005 - 0.0035} {1.4 + 0.005 + 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})
vsn    srcn  0  pulse({1.4 - 0.005 + 0.0035} {1.4 - 0.005 - 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})

* one copy, woken at VC_MIN; VC rises to VC_MAX at 600 ns
iref   0 iref 100u
rref   iref 0 1meg
vvc    vcs 0 pwl(0 {vc_min} 600n {vc_min} 610n {vc_max})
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
save v(outp) v(outn) v(ready)
* the transient at reltol 1e-3 (the header's 1e-4 before it), steps up to
* 1 ns where the error allows: doc/failures.md, CI time, gives its figures
* against 1e-4 and 40 ps steps
option reltol=1e-3
tran 20p 1.6u 0 1n
let vpins = v(outp) - v(outn)
meas tran pins_before avg vpins from=700n to=800n
meas tran pins_after avg vpins from=1.5u to=1.6u
meas tran t_ready_low when v(ready)=0.5 fall=1 td=800n
meas tran t_ready_high when v(ready)=0.5 rise=1 td=820n
let offset_before_mv = 1000*abs(pins_before)
let offset_after_mv = 1000*abs(pins_after)
let reacq_ns = 1e9*(t_ready_high - 800.3e-9)
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "reacq_ns = $&reacq_ns"
.endc
.end
