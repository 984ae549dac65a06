* BEGAL stage 1 alone at VC_MAX, loaded as the chain loads it
* ============================================================================
* stage1_alone.sp : stage-1 gain and -3 dB bandwidth at VC_MAX
* ============================================================================
* The stage as the chain sees it: 100 ohm differential source at 1.4 V CM,
* the CM servo's sinks and senses on its outputs, gates and the level
* shifter, which drives stage 2; all biased from the bias block at
* IREF = 100 uA. stage_gain_db = v(outp,outn) / source emf at 20 MHz,
* in dB; stage_bw_mhz is the first -3 dB crossing above it.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3
.include begal_params.sp
.include ../ip/bias.spice
.include ../ip/gain_stage.spice
.include ../ip/level_shifter.spice
.include ../ip/cm_servo.spice
.include ../ip/gain_stage2.spice

vdda   vdda  0  {vdd}

* reference current from its own source; bias enabled (pd low)
iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0     0
vpdb   pdb   0     {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* control voltage through 1 k
vvc    vcs   0     {vc_max}
rvc    vcs   vc    1k

* 100 ohm differential source at 1.4 V CM, 1 V differential for AC
vsp    srcp  0  dc 1.4 ac 0.5
vsn    srcn  0  dc 1.4 ac -0.5
rsp    srcp  inp  50
rsn    srcn  inn  50

xdut   inp inn outp outn vc vbt vdda 0  gain_stage
xls    outp outn lsp lsn vbn vdda 0     level_shifter
xcms   inp inn lsp lsn outp outn vbn pd pdb vdda 0  cm_servo
xs2    lsp lsn s2p s2n vc vbt vdda 0    gain_stage2

.control
ac dec 50 1e6 20e9
let gdb = db(v(outp) - v(outn))
let stage_gain_db = -1
let stage_bw = -1
meas ac stage_gain_db find gdb at=20e6
let edge = stage_gain_db - 3
meas ac stage_bw when gdb=edge fall=1
let stage_bw_mhz = stage_bw/1e6
print stage_gain_db
print stage_bw_mhz
.endc
.end
