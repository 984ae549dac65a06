* ============================================================================
* offset_block.sp : offset loop block bench around a linear chain
* ============================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

.include ../ip/offset_ota.spice
.include ../ip/offset_integrator.spice
.include ../ip/offset_gm.spice

* ---------------------------------------------------------------------------
* timing (s) and levels
* ---------------------------------------------------------------------------
.param t_acq   = 200n
.param t_zero  = 1000n
.param t_sa    = 1300n
.param t_hold  = 1600n
.param t_sh    = 2200n
.param t_pd    = 6500n
.param tr      = 200p
.param vos_in  = 10m
.param vsmall  = 1m
* the chain's DC gain to the pins at VC_MAX: 16 (fast_hot), 25 (typical) and
* 35 (slow_cold) in the first cut of the chain
.param gain    = 25
* pins' common mode: 1.4 V at 3.0 V to 2.2 V at 3.6 V
.param vcm_pin = {1.4 + (vdd - 3.0)*4/3}

* ---------------------------------------------------------------------------
* supplies; the IP's VDDA is metered apart from the bench's
* ---------------------------------------------------------------------------
vdda    vdda  0     {vdd}
vmeter  vdda  vddip 0

* bias lines from a 100 uA bench current into unit diodes; at t_pd the
* currents stop and the lines are pulled to their off rails
ibp     vbp   0     pwl(0 100u {t_pd} 100u {t_pd+tr} 0)
rbp     vbp   0     1meg
xdp     vbp   vbp   vdda vdda sg13_hv_pmos w=50u l=1u ng=4
ibn     vdda  vbn   pwl(0 100u {t_pd} 100u {t_pd+tr} 0)
rbn     vdda  vbn   1meg
xdn     vbn   vbn   0    0    sg13_hv_nmos w=20u l=1u ng=2
vpdp    pdp   0     pwl(0 {vdd} {t_pd} {vdd} {t_pd+tr} 0)
vpdn    pdn   0     pwl(0 0 {t_pd} 0 {t_pd+tr} {vdd})
xpdp    vbp   pdp   vdda vdda sg13_hv_pmos w=4u l=0.6u
xpdn    vbn   pdn   0    0    sg13_hv_nmos w=4u l=0.6u

* reference: VDDA/2 from a 2 x 77 k rppd divider with 0.6 pF, as vref is made
xrref1  vdda  ref   0    rppd w=0.5u l=150u
xrref2  ref   0     0    rppd w=0.5u l=150u
xcref   ref   0     cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* controls, 3.3 V levels with 200 ps edges through 500 ohm:
* reset to t_acq, acquisition to t_hold, then hold
* ---------------------------------------------------------------------------
vrst    rst0  0     pwl(0 {vdd} {t_acq} {vdd} {t_acq+tr} 0)
vrstb   rstb0 0     pwl(0 0 {t_acq} 0 {t_acq+tr} {vdd})
vacq    acq0  0     pwl(0 0 {t_acq} 0 {t_acq+tr} {vdd} {t_hold} {vdd} {t_hold+tr} 0)
vacqb   acqb0 0     pwl(0 {vdd} {t_acq} {vdd} {t_acq+tr} 0 {t_hold} 0 {t_hold+tr} {vdd})
rrst    rst0  rst   500
rrstb   rstb0 rstb  500
racq    acq0  acq   500
racqb   acqb0 acqb  500

* ---------------------------------------------------------------------------
* input: 100 ohm differential source at 1.4 V. Offset vos_in from the start,
* back to zero in acquisition, then a small step in acquisition and another
* in hold
* ---------------------------------------------------------------------------
.param o1 = {vos_in/2}
.param o2 = {vsmall/2}
.param o3 = {vsmall}
vcm     cm    0     1.4
vinp    sp    cm    pwl(0 {o1} {t_zero} {o1} {t_zero+tr} 0 {t_sa} 0 {t_sa+tr} {o2} {t_sh} {o2} {t_sh+tr} {o3})
vinn    cm    sn    pwl(0 {o1} {t_zero} {o1} {t_zero+tr} 0 {t_sa} 0 {t_sa+tr} {o2} {t_sh} {o2} {t_sh+tr} {o3})
rsp     sp    pinp  50
rsn     sn    pinn  50

* stage-1 input as a load on the gates
cg1p    gp    0     0.6p
cg1n    gn    0     0.6p

* ---------------------------------------------------------------------------
* the chain, as a linear gain from the gate difference to the pins at the
* pins' common mode, with a 1 GHz pole. Controlled sources stand in for the
* chain only here, outside the IP.
* ---------------------------------------------------------------------------
echp    chp   0     value={vcm_pin + gain/2*(v(gp)-v(gn))}
echn    chn   0     value={vcm_pin - gain/2*(v(gp)-v(gn))}
rchp    chp   chpf  100
rchn    chn   chnf  100
cchp    chpf  0     1.59p
cchn    chnf  0     1.59p
echbp   chbp  0     chpf 0 1
echbn   chbn  0     chnf 0 1
rop     chbp  outp  100
ron     chbn  outn  100

* pin load: AC-coupled 1 k || 100 fF a side
ccp     outp  lp    100p
ccn     outn  ln    100p
rlp     lp    0     1k
rln     ln    0     1k
clp     lp    0     100f
cln     ln    0     100f

* ---------------------------------------------------------------------------
* the offset loop
* ---------------------------------------------------------------------------
xota    vp    vm    ctl  vbp  vddip 0 offset_ota
xint    outp  outn  vm   vp   ctl  ref acq acqb rst rstb vddip 0 offset_integrator
xgm     pinp  pinn  gp   gn   ctl  ref vbn vbp vddip 0 offset_gm

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(gp) v(gn) v(ctl) v(ref) v(sp) v(sn) i(vmeter)
tran 0.5n 7.9u 0 1n

* times, gain and step repeat the .param block
let t_acq = 200n
let t_sa = 1300n
let t_sh = 2200n
let jump = 25*1m

* a measure that fails leaves its 9e9, which the check at the end catches
let out_rst = 9e9
let cm_rst = 9e9
let diff0 = 9e9
let diff_acq = 9e9
let t_in = 9e9
let ctl_300 = 9e9
let ctl_acq = 9e9
let corr_acq = 9e9
let diff_pre = 9e9
let t_a = 9e9
let diff_end = 9e9
let diff_hold = 9e9
let t_h = 9e9
let ctl_max = 9e9
let ctl_min = 9e9
let i_on = 9e9
let i_off = 9e9
let diff = v(outp) - v(outn)
let corr = v(gp) - v(gn) - (v(sp) - v(sn))
let cm_gate = (v(gp) + v(gn))/2 - 1.4
let ctl_ref = v(ctl) - v(ref)

* reset: integrator output at ref, gate common mode with ctl at ref
meas tran out_rst find ctl_ref at=195n
meas tran cm_rst find cm_gate at=195n
meas tran diff0 find diff at=195n

* acquisition of vos_in: last exit from 1 mV of the settled value
meas tran diff_acq find diff at=995n
let err = abs(diff - diff_acq)
meas tran t_in when err=1m fall=last from=200n to=995n
meas tran ctl_300 find ctl_ref at=300n
meas tran ctl_acq find ctl_ref at=995n
meas tran corr_acq find corr at=995n

* time constants: the pins' jump (gain times step) decayed to 1/e
meas tran diff_pre find diff at=1295n
let d_a = diff_pre + jump*exp(-1)
meas tran t_a when diff=d_a fall=last from=1300n to=1595n

* release to hold at t_hold, then the hold time constant from a small step
meas tran diff_end find diff at=1595n
meas tran diff_hold find diff at=2195n
let d_h = diff_hold + jump*exp(-1)
meas tran t_h when diff=d_h fall=last from=2200n to=6500n

* integrator excursion after reset
meas tran ctl_max max ctl_ref from=200n to=6500n
meas tran ctl_min min ctl_ref from=200n to=6500n

* currents of the IP: enabled, then 1.3 us after the bias lines went to
* their off rails (the capacitors' discharge has died down by then)
meas tran i_on avg i(vmeter) from=6300n to=6400n
meas tran i_off avg i(vmeter) from=7800n to=7900n

let out_rst_mv = 1000*out_rst
let gate_cm_mv = 1000*cm_rst
let t_acq_ns = 1e9*(t_in - t_acq)
let tau_acq_ns = 1e9*(t_a - t_sa)
let f_acq_mhz = 1e3/(2*pi*tau_acq_ns)
let offset_acq_mv = 1000*diff_acq
let ctl_acq_mv = 1000*ctl_acq
let release_step_mv = 1000*(diff_hold - diff_end)
let tau_hold_us = 1e6*(t_h - t_sh)
let f_hold_khz = 1e3/(2*pi*tau_hold_us)
let ctl_span_mv = 1000*max(abs(ctl_max), abs(ctl_min))
let i_on_ua = 1e6*i_on
let i_pd_na = abs(1e9*i_off)
* polarity: ctl runs against the pins' difference, and the gate correction
* has the sign of ctl - ref
let pol_int = ((diff0*(ctl_300 - out_rst)) lt 0)
let pol_gm = ((corr_acq*ctl_acq) gt 0)
let polarity_ok = pol_int*pol_gm

* no figures if any measure failed
let figures = vector(13)
let figures[0] = out_rst_mv
let figures[1] = gate_cm_mv
let figures[2] = t_acq_ns
let figures[3] = offset_acq_mv
let figures[4] = ctl_acq_mv
let figures[5] = tau_acq_ns
let figures[6] = release_step_mv
let figures[7] = tau_hold_us
let figures[8] = ctl_span_mv
let figures[9] = i_on_ua
let figures[10] = i_pd_na
let figures[11] = diff0
let figures[12] = corr_acq
if vecmax(abs(figures)) > 1e7
  echo "offset_block: a measure failed; no figures"
  quit 1
end

echo "out_rst_mv = $&out_rst_mv"
echo "gate_cm_mv = $&gate_cm_mv"
echo "t_acq_ns = $&t_acq_ns"
echo "offset_acq_mv = $&offset_acq_mv"
echo "ctl_acq_mv = $&ctl_acq_mv"
echo "tau_acq_ns = $&tau_acq_ns"
echo "f_acq_mhz = $&f_acq_mhz"
echo "release_step_mv = $&release_step_mv"
echo "tau_hold_us = $&tau_hold_us"
echo "f_hold_khz = $&f_hold_khz"
echo "ctl_span_mv = $&ctl_span_mv"
echo "i_on_ua = $&i_on_ua"
echo "i_pd_na = $&i_pd_na"
echo "polarity_ok = $&polarity_ok"
.endc
.end
