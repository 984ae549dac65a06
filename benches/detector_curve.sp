* BEGAL AGC detector: error against the pins' amplitude, 622 MHz sine
* ============================================================================
* detector_curve.sp : detector error at four amplitudes, for the loop budget
* ============================================================================
* The detector alone on the bias cell, its inputs driven through 50 ohm (about
* the output buffer's impedance) with a 622 MHz sine, the 1010 preamble's
* fundamental. err = err_p - err_n, averaged over the last 100 ns of 400 ns.
* Figures: err_zero_mv (no signal, the error's full scale below target),
* err_target_mv (400 mVppd differential), slope_mv_np (per neper of
* amplitude, from 280 to 560 mVppd, around the target).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3
.include ../ip/bias.spice
.include ../ip/detector.spice

* supply, reference, controls: enabled, INT_RST low
vdda   vdda  0  {vdd}
iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0  0
vpdb   pdb   0  {vdd}
vrst   rst   0  0
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* pins: 1.2 V CM, differential peak amp, through 50 ohm
.param amp = 0.2
vsp    srcp  0  dc 1.2 sin(1.2 {amp/2} 622e6)
vsn    srcn  0  dc 1.2 sin(1.2 {-amp/2} 622e6)
rsp    srcp  pinp 50
rsn    srcn  pinn 50
xdet   pinp pinn errp errn vbn vbp rst vdda 0  detector

* the error OTA's input pair as the detector's load (100u/2u a side)
xlp    dl    errp  tl    0   sg13_hv_nmos w=100u l=2u ng=10
xln    dl    errn  tl    0   sg13_hv_nmos w=100u l=2u ng=10
vdl    dl    0     2.2
itl    tl    0     30u

.control
set err_list = ( )
foreach a 0.001 0.14 0.2 0.28
  alterparam amp = $a
  reset
  tran 20p 400n 0 40p
  let err_diff = v(errp) - v(errn)
  let e_mv = -1
  meas tran e_mv avg err_diff from=300n to=400n
  let e_mv = 1000*e_mv
  echo "amplitude $a V: err $&e_mv mV"
  set err_list = ( $err_list $&e_mv )
end
let err_zero_mv = $err_list[1]
let err_low = $err_list[2]
let err_target_mv = $err_list[3]
let err_high = $err_list[4]
let slope_mv_np = (err_low - err_high)/ln(2)
echo "err_zero_mv = $&err_zero_mv"
echo "err_target_mv = $&err_target_mv"
echo "slope_mv_np = $&slope_mv_np"
.endc
.end
