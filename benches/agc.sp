* BEGAL AGC mode: two chains of bursts, each burst acquired by REACQ
* ============================================================================
* agc.sp : AGC settling, level, target and release over two burst chains
* ============================================================================
* Chain a: 32, 320, 32 mVppd; chain b: 100, 1000, 100 mVppd; a 1.244 Gb/s
* 1010 preamble with a 20 mV differential input offset throughout. AGC_EN is
* high from the start, so the wake-up's ACQ acquires the first burst; each
* later burst starts with a REACQ pulse as its amplitude steps. ACQ_CYCLES
* 64: both loops must settle inside ACQ, where measure/agc.py judges them.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.param acq_cycles = 64
.include ../ip/begal.spice

* supplies
vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

.include seq_cosim.inc

* 125 MHz clock, 50 ps edges, 50 ohm source; RST_N released at 10 ns
vclk   clk_s  0  pulse(0 {vddl} 0 50p 50p 3.95n 8n)
rclk   clk_s  clk  50
vrstn  rst_n  0  pwl(0 0 10n 0 10.05n {vddl})

* EN at 20.3 ns, off the clock grid: ACQ runs 168 to 680 ns. Bursts 2
* and 3 start with REACQ at 840.3 and 1530.3 ns (ACQ 864 to 1376 and
* 1552 to 2064 ns), 150 ns after the previous ACQ ends
.param t2 = 840.3n
.param t3 = 1530.3n
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})
vagcen agc_en 0  {vddl}
vreacq reacq  0  pwl(0 0 {t2} 0 {t2 + 50p} {vddl} {t2 + 30n} {vddl} {t2 + 30.05n} 0
+                    {t3} 0 {t3 + 50p} {vddl} {t3 + 30n} {vddl} {t3 + 30.05n} 0)

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* 1010 preamble, +-1 V square with 50 ps edges, scaled per chain by its
* burst envelope (peak-to-peak differential, stepping in 50 ps at t2 and t3)
.param tbit = {1/1.244e9}
.param vos_in = 20m
vsq    sq     0  pulse(-1 1 0 50p 50p {tbit - 50p} {2*tbit})
venv_a env_a  0  pwl(0 32m  {t2} 32m  {t2 + 50p} 320m  {t3} 320m  {t3 + 50p} 32m)
venv_b env_b  0  pwl(0 100m {t2} 100m {t2 + 50p} 1000m {t3} 1000m {t3 + 50p} 100m)

* chain a
bsp_a  srcp_a 0  v = 1.4 + vos_in/2 + v(env_a)*v(sq)/4
bsn_a  srcn_a 0  v = 1.4 - vos_in/2 - v(env_a)*v(sq)/4
rsp_a  srcp_a inp_a 50
rsn_a  srcn_a inn_a 50
iref_a 0 iref_a 100u
rref_a iref_a 0 1meg
vvc_a  vcs_a  0  {vc_min}
rvc_a  vcs_a  vc_a 1k
ccp_a  outp_a loadp_a 100p
ccn_a  outn_a loadn_a 100p
rlp_a  loadp_a 0 1k
rln_a  loadn_a 0 1k
clp_a  loadp_a 0 100f
cln_a  loadn_a 0 100f
xdut_a inp_a inn_a outp_a outn_a vc_a iref_a pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

* chain b
bsp_b  srcp_b 0  v = 1.4 + vos_in/2 + v(env_b)*v(sq)/4
bsn_b  srcn_b 0  v = 1.4 - vos_in/2 - v(env_b)*v(sq)/4
rsp_b  srcp_b inp_b 50
rsn_b  srcn_b inn_b 50
iref_b 0 iref_b 100u
rref_b iref_b 0 1meg
vvc_b  vcs_b  0  {vc_min}
rvc_b  vcs_b  vc_b 1k
ccp_b  outp_b loadp_b 100p
ccn_b  outn_b loadn_b 100p
rlp_b  loadp_b 0 1k
rln_b  loadn_b 0 1k
clp_b  loadp_b 0 100f
cln_b  loadn_b 0 100f
xdut_b inp_b inn_b outp_b outn_b vc_b iref_b pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

.control
shell rm -f agc_a.txt agc_b.txt
save v(loadp_a) v(loadn_a) v(outp_a) v(outn_a) v(loadp_b) v(loadn_b) v(outp_b) v(outn_b)
+    v(acq) v(reacq) v(xdut_a.vci) v(xdut_b.vci) v(xdut_a.xagc.vst) v(xdut_b.xagc.vst)
tran 20p 2.22u 0 40p

* VC inside each copy at the end of each ACQ, for the record
let vc_a_1 = -1
let vc_a_2 = -1
let vc_a_3 = -1
let vc_b_1 = -1
let vc_b_2 = -1
let vc_b_3 = -1
meas tran vc_a_1 find v(xdut_a.vci) at=676n
meas tran vc_a_2 find v(xdut_a.vci) at=1372n
meas tran vc_a_3 find v(xdut_a.vci) at=2060n
meas tran vc_b_1 find v(xdut_b.vci) at=676n
meas tran vc_b_2 find v(xdut_b.vci) at=1372n
meas tran vc_b_3 find v(xdut_b.vci) at=2060n

* VC 100 ns after each release: its move against the ACQ-end value
* separates the loop's hold step from the chain's own gain step (R38)
let vc_a_1r = -1
let vc_a_2r = -1
let vc_a_3r = -1
let vc_b_1r = -1
let vc_b_2r = -1
let vc_b_3r = -1
meas tran vc_a_1r find v(xdut_a.vci) at=780n
meas tran vc_a_2r find v(xdut_a.vci) at=1476n
meas tran vc_a_3r find v(xdut_a.vci) at=2164n
meas tran vc_b_1r find v(xdut_b.vci) at=780n
meas tran vc_b_2r find v(xdut_b.vci) at=1476n
meas tran vc_b_3r find v(xdut_b.vci) at=2164n
let vc_release_mv = 1000*abs(vc_a_1r - vc_a_1)
if 1000*abs(vc_a_2r - vc_a_2) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_a_2r - vc_a_2)
end
if 1000*abs(vc_a_3r - vc_a_3) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_a_3r - vc_a_3)
end
if 1000*abs(vc_b_1r - vc_b_1) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_b_1r - vc_b_1)
end
if 1000*abs(vc_b_2r - vc_b_2) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_b_2r - vc_b_2)
end
if 1000*abs(vc_b_3r - vc_b_3) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_b_3r - vc_b_3)
end
echo "vc_release_mv = $&vc_release_mv"

* how close AGC_START's one clock takes VC to the start value: VC and vst
* at the end of each burst's first clock of ACQ (ACQ rises at 168, 864 and
* 1552 ns)
let start_gap_mv = 0
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut_a.vci) at=176n
meas tran vst_k find v(xdut_a.xagc.vst) at=176n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut_b.vci) at=176n
meas tran vst_k find v(xdut_b.xagc.vst) at=176n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut_a.vci) at=872n
meas tran vst_k find v(xdut_a.xagc.vst) at=872n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut_b.vci) at=872n
meas tran vst_k find v(xdut_b.xagc.vst) at=872n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut_a.vci) at=1560n
meas tran vst_k find v(xdut_a.xagc.vst) at=1560n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut_b.vci) at=1560n
meas tran vst_k find v(xdut_b.xagc.vst) at=1560n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
echo "start_gap_mv = $&start_gap_mv"

* traces on a 20 ps grid: the solver's own steps can fall closer together
* than wrdata prints, and the measure wants a strictly rising time
let vacq = v(acq)
let vreq = v(reacq)
let vload_a = v(loadp_a) - v(loadn_a)
let vpins_a = v(outp_a) - v(outn_a)
let vload_b = v(loadp_b) - v(loadn_b)
let vpins_b = v(outp_b) - v(outn_b)
linearize vload_a vpins_a vload_b vpins_b vacq vreq
wrdata agc_a.txt vload_a vpins_a vacq vreq
wrdata agc_b.txt vload_b vpins_b vacq vreq
.endc
.end
