* BEGAL offset after a VC step in HOLD, manual mode, no input offset
* ============================================================================
* vc_step_hold.sp : pins' offset after VC_MIN to VC_MAX in HOLD, no REACQ
* ============================================================================
* Woken and held at VC_MIN with a quiet input, VC steps to VC_MAX at 600 ns
* and no REACQ follows. With mismatch samples the pins show what the
* correction, split between the gates and stage 2's outputs at VC_MIN,
* leaves at VC_MAX.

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
vagcen agc_en  0  0

* EN rises at 20.3 ns, off the clock grid
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* quiet 100 ohm differential source at 1.4 V CM
vsp    srcp  0  1.4
vsn    srcn  0  1.4

* one copy, woken at VC_MIN; VC rises to VC_MAX at 600 ns, in HOLD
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
save v(outp) v(outn)
tran 50p 1.62u 0 100p
let vpins = v(outp) - v(outn)
let pins_before = 0
let pins_100n = 0
let pins_1u = 0
meas tran pins_before avg vpins from=500n to=600n
meas tran pins_100n avg vpins from=705n to=715n
meas tran pins_1u avg vpins from=1.6u to=1.62u
let offset_before_mv = 1000*pins_before
let offset_100ns_mv = 1000*pins_100n
let offset_1us_mv = 1000*pins_1u
echo "offset_before_mv = $&offset_before_mv"
echo "offset_100ns_mv = $&offset_100ns_mv"
echo "offset_1us_mv = $&offset_1us_mv"
.endc
.end
