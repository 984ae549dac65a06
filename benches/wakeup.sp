* BEGAL wake-up: EN to settled amplitude and offset, at VC_MAX and VC_MIN
* ============================================================================
* wakeup.sp : wake-up time with the sequencer, 1010 preamble, input offset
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
vreacq reacq  0  0
vagcen agc_en  0  0

* EN rises at 20.3 ns, off the clock grid
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* 1.244 Gb/s 1010 preamble, 14 mVppd differential (~300 mVppd out at VC_MAX),
* with a differential input offset vos_in, 50 ps edges
.param tbit = {1/1.244e9}
.param vos_in = 10m
vsp    srcp  0  pulse({1.4 + vos_in/2 - 0.0035} {1.4 + vos_in/2 + 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})
vsn    srcn  0  pulse({1.4 - vos_in/2 + 0.0035} {1.4 - vos_in/2 - 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})

* two copies, one at each end of the window, woken by one sequencer: the
* co-simulated sequencer runs once in a session, so both share one transient

* copy at VC_MAX
iref_max  0 iref_max 100u
rref_max  iref_max 0 1meg
vvc_max   vcs_max 0 {vc_max}
rvc_max   vcs_max vc_max 1k
rsp_max   srcp inp_max 50
rsn_max   srcn inn_max 50
ccp_max   outp_max loadp_max 100p
ccn_max   outn_max loadn_max 100p
rlp_max   loadp_max 0 1k
rln_max   loadn_max 0 1k
clp_max   loadp_max 0 100f
cln_max   loadn_max 0 100f
xdut_max  inp_max inn_max outp_max outn_max vc_max iref_max pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

* copy at VC_MIN
iref_min  0 iref_min 100u
rref_min  iref_min 0 1meg
vvc_min   vcs_min 0 {vc_min}
rvc_min   vcs_min vc_min 1k
rsp_min   srcp inp_min 50
rsn_min   srcn inn_min 50
ccp_min   outp_min loadp_min 100p
ccn_min   outn_min loadn_min 100p
rlp_min   loadp_min 0 1k
rln_min   loadn_min 0 1k
clp_min   loadp_min 0 100f
cln_min   loadn_min 0 100f
xdut_min  inp_min inn_min outp_min outn_min vc_min iref_min pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

.control
shell rm -f wake_max.txt wake_min.txt
save v(loadp_max) v(loadn_max) v(outp_max) v(outn_max) v(loadp_min) v(loadn_min) v(outp_min) v(outn_min) v(en) v(acq) v(xdut_max.ctl) v(xdut_max.vref) v(xdut_min.ctl) v(xdut_min.vref)
* the transient at reltol 1e-3 (the header's 1e-4 before it), steps up to
* 1 ns where the error allows: doc/failures.md, CI time, gives its figures
* against 1e-4 and 40 ps steps
option reltol=1e-3
tran 20p 2.2u 0 1n
let ven = v(en)
let vacq = v(acq)
let vload = v(loadp_max) - v(loadn_max)
let vpins = v(outp_max) - v(outn_max)
let vcm = (v(loadp_max) + v(loadn_max))/2
wrdata wake_max.txt vload vpins ven vcm vacq
let vload = v(loadp_min) - v(loadn_min)
let vpins = v(outp_min) - v(outn_min)
let vcm = (v(loadp_min) + v(loadn_min))/2
wrdata wake_min.txt vload vpins ven vcm vacq
let excursion_max = v(xdut_max.ctl) - v(xdut_max.vref)
let excursion_min = v(xdut_min.ctl) - v(xdut_min.vref)
meas tran ctl_high_max max excursion_max from=200n to=2.2u
meas tran ctl_low_max min excursion_max from=200n to=2.2u
meas tran ctl_high_min max excursion_min from=200n to=2.2u
meas tran ctl_low_min min excursion_min from=200n to=2.2u
.endc
.end
