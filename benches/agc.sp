* BEGAL AGC mode: one chain of bursts, each burst acquired by REACQ
* ============================================================================
* agc.sp : AGC settling, level, target and release over a chain of bursts
* ============================================================================
* A chain of three bursts, env_lo, env_hi, env_lo mVppd (chain a: 32, 320,
* 32; model/model_agc_bench.py runs chain b, 100, 1000, 100, from this deck
* with the .param line below changed, side by side with chain a), a
* 1.244 Gb/s 1010 preamble with a 20 mV differential input offset
* throughout. AGC_EN is high from the start, so the wake-up's ACQ acquires
* the first burst; each later burst starts with a REACQ pulse as its
* amplitude steps. ACQ_CYCLES 64: both loops must settle inside ACQ, where
* measure/agc.py judges them.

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

* 1010 preamble, +-1 V square with 50 ps edges, scaled by the chain's
* burst envelope (peak-to-peak differential, stepping in 50 ps at t2 and t3)
.param tbit = {1/1.244e9}
.param vos_in = 20m
.param env_lo = 32m env_hi = 320m
vsq    sq     0  pulse(-1 1 0 50p 50p {tbit - 50p} {2*tbit})
venv   env    0  pwl(0 {env_lo} {t2} {env_lo} {t2 + 50p} {env_hi} {t3} {env_hi} {t3 + 50p} {env_lo})

bsp    srcp   0  v = 1.4 + vos_in/2 + v(env)*v(sq)/4
bsn    srcn   0  v = 1.4 - vos_in/2 - v(env)*v(sq)/4
rsp    srcp   inp 50
rsn    srcn   inn 50
iref   0 iref 100u
rref   iref 0 1meg
vvc    vcs    0  {vc_min}
rvc    vcs    vc 1k
ccp    outp   loadp 100p
ccn    outn   loadn 100p
rlp    loadp  0 1k
rln    loadn  0 1k
clp    loadp  0 100f
cln    loadn  0 100f
xdut   inp inn outp outn vc iref pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

.control
shell rm -f agc.txt
save v(loadp) v(loadn) v(outp) v(outn) v(acq) v(reacq) v(xdut.vci) v(xdut.xagc.vst)
* the transient at reltol 1e-3 (the header's 1e-4 before it), steps up to
* 1 ns where the error allows: doc/failures.md, CI time, gives its figures
* against 1e-4 and 40 ps steps
option reltol=1e-3
tran 20p 2.22u 0 1n

* VC inside the copy at the end of each ACQ, and 100 ns after each release:
* its move against the ACQ-end value separates the loop's hold step from
* the chain's own gain step (R38)
let vc_release_mv = 0
let vc_end = -1
let vc_rel = -1
meas tran vc_end find v(xdut.vci) at=676n
meas tran vc_rel find v(xdut.vci) at=780n
echo "vc_end_1_v = $&vc_end"
if 1000*abs(vc_rel - vc_end) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_rel - vc_end)
end
let vc_end = -1
let vc_rel = -1
meas tran vc_end find v(xdut.vci) at=1372n
meas tran vc_rel find v(xdut.vci) at=1476n
echo "vc_end_2_v = $&vc_end"
if 1000*abs(vc_rel - vc_end) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_rel - vc_end)
end
let vc_end = -1
let vc_rel = -1
meas tran vc_end find v(xdut.vci) at=2060n
meas tran vc_rel find v(xdut.vci) at=2164n
echo "vc_end_3_v = $&vc_end"
if 1000*abs(vc_rel - vc_end) > vc_release_mv
  let vc_release_mv = 1000*abs(vc_rel - vc_end)
end
echo "vc_release_mv = $&vc_release_mv"

* how close AGC_START's one clock takes VC to the start value: VC and vst
* at the end of each burst's first clock of ACQ (ACQ rises at 168, 864 and
* 1552 ns)
let start_gap_mv = 0
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut.vci) at=176n
meas tran vst_k find v(xdut.xagc.vst) at=176n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut.vci) at=872n
meas tran vst_k find v(xdut.xagc.vst) at=872n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
let vc_k = -1
let vst_k = -1
meas tran vc_k find v(xdut.vci) at=1560n
meas tran vst_k find v(xdut.xagc.vst) at=1560n
if 1000*abs(vc_k - vst_k) > start_gap_mv
  let start_gap_mv = 1000*abs(vc_k - vst_k)
end
echo "start_gap_mv = $&start_gap_mv"

* traces on a 20 ps grid: the solver's own steps can fall closer together
* than wrdata prints, and the measure wants a strictly rising time
let vacq = v(acq)
let vreq = v(reacq)
let vload = v(loadp) - v(loadn)
let vpins = v(outp) - v(outn)
linearize vload vpins vacq vreq
wrdata agc.txt vload vpins vacq vreq
.endc
.end
