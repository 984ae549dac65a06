* BEGAL AGC loop: output range of the integrator on vci
* ============================================================================
* agc_range.sp : vci at full error of each sign, loop on, operating point
* ============================================================================
* agc_loop on the bias cell, AGC mode and ACQ high, AGC_START low; err_p - err_n
* held at +-60 mV (about twice the detector's full scale below the target)
* around 1.8 V. vci settles where the OTA or its switch runs out of room.
* Figures: vc_high_v and vc_low_v.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3
.include begal_params.sp
.include ../ip/bias.spice
.include ../ip/agc_loop.spice

* supply, reference, bias enabled
vdda   vdda  0  {vdd}
iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0  0
vpdb   pdb   0  {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* controls at the shifters' levels: AGC mode, ACQ, no start
vmode  modeh  0  {vdd}
vmodeb modeb  0  0
vstart starth 0  0
vacq   acqh   0  {vdd}

* error, VC pin at VC_MIN through 1 k (off in AGC mode)
.param verr = 0.06
verp   err_p 0  {1.8 + verr/2}
vern   err_n 0  {1.8 - verr/2}
vvc    vcs   0  {vc_min}
rvc    vcs   vc_pin 1k
xagc   err_p err_n vci vc_pin modeh modeb starth acqh pd vbn vbp vdda 0  agc_loop

* the stages' cascode gates as a capacitance
ccg    vci   0  0.36p

.control
let vc_high_v = -1
let vc_low_v = -1
op
let vc_high_v = v(vci)
set vhigh = "$&vc_high_v"
alterparam verr = -0.06
reset
op
let vc_low_v = v(vci)
echo "vc_high_v = $vhigh"
echo "vc_low_v = $&vc_low_v"
.endc
.end
