* ============================================================================
* ota_loop.sp : offset OTA loop gain inside its integrator
* ============================================================================
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

.include ../ip/offset_ota.spice
.include ../ip/offset_integrator.spice
.include ../ip/offset_gm.spice

* pin common mode follows the supply, 1.4 V at 3.0 V to 2.2 V at 3.6 V
.param vcm_pin = {1.4 + (vdd - 3.0)*4/3}

* ---------------------------------------------------------------------------
* supplies and bench bias
* ---------------------------------------------------------------------------
vdda    vdda  0     {vdd}
ibp     vbp   0     100u
rbp     vbp   0     1meg
xdp     vbp   vbp   vdda vdda sg13_hv_pmos w=50u l=1u ng=4
ibn     vdda  vbn   100u
rbn     vdda  vbn   1meg
xdn     vbn   vbn   0    0    sg13_hv_nmos w=20u l=1u ng=2
vrefs   refs  0     {vdd/2}
rref    refs  ref   1k

* mode levels through 1 k: acquisition, then hold, then reset (control block)
.param acq_on = 1
.param rst_on = 0
vacq    acqs  0     {vdd*acq_on}
vacqb   acqbs 0     {vdd*(1 - acq_on)}
racq    acqs  acq   1k
racqb   acqbs acqb  1k
vrst    rsts  0     {vdd*rst_on}
vrstb   rstbs 0     {vdd*(1 - rst_on)}
rrst    rsts  rst   1k
rrstb   rstbs rstb  1k

* ---------------------------------------------------------------------------
* pins: buffer-like 100 ohm sources. A bench-only servo sets senp so that the
* OTA output sits at ref at DC (the outer loop is open here); its 1 F pole at
* 0.16 nHz keeps it out of the AC run.
* ---------------------------------------------------------------------------
eservo  svo   0     out  ref  1
rservo  svo   svf   1g
cservo  svf   0     1
vcmp    cmp   0     {vcm_pin}
esenp   sp0   cmp   svf  0    1
rsenp   sp0   senp  100
vsenn   sn0   0     {vcm_pin}
rsenn   sn0   senn  100

* ---------------------------------------------------------------------------
* the loop: OTA output a, probe, integrator output and gm cell input out
* ---------------------------------------------------------------------------
xota    vp    vm    a    vbp  vdda 0 offset_ota
xint    senp  senn  vm   vp   out  ref acq acqb rst rstb vdda 0 offset_integrator
vcmg    cmg   0     1.4
rgp     cmg   pinp  50
rgn     cmg   pinn  50
xgm     pinp  pinn  gp   gn   out  ref vbn vbp vdda 0 offset_gm

* loop-gain probe at the OTA output: series source from a to out and shunt
* current into out, combined by double injection in the control block
vprobe  out   a     dc 0 ac 0
iprobe  0     out   dc 0 ac 0

.control
set num_threads=1
* a mode whose measure fails keeps 0, which fails the margin
let pm_modes = vector(3)*0
let ugf_modes = vector(3)*0
let mode = 0
while mode < 3
  if mode = 1
    alterparam acq_on = 0
    reset
  end
  if mode = 2
    alterparam rst_on = 1
    reset
  end
  op
  let vacq_dc = v(acq)
  let vrst_dc = v(rst)
  echo "mode $&mode: acq $&vacq_dc V, rst $&vrst_dc V"

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 10g
  set vrun = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 10g

  * Middlebrook's double injection gives the loop gain t
  let tv = -{$vrun}.v(a)/{$vrun}.v(out)
  let ti = i(vprobe)/(1 - i(vprobe))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = 0
  let ph_ugf = 0
  meas ac ugf when tdb=0 cross=last
  meas ac ph_ugf find tph when tdb=0 cross=last
  let pm_modes[mode] = 180 + ph_ugf
  let ugf_modes[mode] = ugf/1e6
  let mode = mode + 1
end
let pm_acq = pm_modes[0]
let pm_hold = pm_modes[1]
let pm_rst = pm_modes[2]
let ugf_acq = ugf_modes[0]
let ugf_hold = ugf_modes[1]
let ugf_rst = ugf_modes[2]
* the least margin, and the crossover of the mode that has it
let pm_deg = vecmin(pm_modes)
let ugf_mhz = ugf_acq
if pm_hold < pm_acq
  let ugf_mhz = ugf_hold
end
if pm_rst < vecmin(pm_modes[0,1])
  let ugf_mhz = ugf_rst
end
* no figures if a mode has no crossover
if vecmin(ugf_modes) <= 0
  echo "ota_loop: a mode has no crossover; no figures"
  quit 1
end
echo "pm_acq_deg = $&pm_acq"
echo "pm_hold_deg = $&pm_hold"
echo "pm_rst_deg = $&pm_rst"
echo "ugf_acq_mhz = $&ugf_acq"
echo "ugf_hold_mhz = $&ugf_hold"
echo "ugf_rst_mhz = $&ugf_rst"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
