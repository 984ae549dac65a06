* BEGAL model bench: AGC detector at the pins' common mode
* ============================================================================
* detector_block.sp : detector error against amplitude, couplings, filter
* ============================================================================
* The detector's inputs at the pins' CM that stage2_block.sp found (pin_cm),
* each through 50 ohm; its error outputs load the AGC loop's error OTA, the
* loop in manual mode. A sine at f_pre steps through the amplitudes of
* detector_steps.inc (peak-to-peak differential, written by
* model/model_bench.py); the amplitude and the error go to detector.txt,
* whose plateaus give the error curve and whose steps give the filter's lag.
* An AC run gives the couplings' high-pass (the gates' difference per volt
* at the pins). Run by model/model_bench.py in the sign-off run folder.

.include header.spice
.include cells.spice
.include params.inc

vdda   vdda  0  {vdd}

iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0     0
vpdb   pdb   0     {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* amplitude (Vppd) steps from detector_steps.inc (vamp), the stop time in
* us on node stop; a sine of that amplitude at f_pre, AC on each side
.include detector_steps.inc
ramp   amp   0     1meg
rstop  stop  0     1meg
bsp    srcp  cm    v = v(amp)/4*sin(2*pi*f_pre*time)
bsn    srcn  cm    v = -v(amp)/4*sin(2*pi*f_pre*time)
vap    srcp  ap    dc 0 ac 0.5
van    srcn  an    dc 0 ac -0.5
vcm    cm    0     {pin_cm}
rsp    ap    inp   50
rsn    an    inn   50

* controls: enabled, gates released, loop in manual mode on vc
vrst   rst   0     0
vmode  modeh 0     0
vmodeb modeb 0     {vdd}
vstart starth 0    0
vacq   acqh  0     0
vvc    vc    0     {vc_max}

xdet   inp inn errp errn vbn vbp rst vdda 0                           detector
xagc   errp errn vci vc modeh modeb starth acqh pd vbn vbp vdda 0     agc_loop

.control
shell rm -f detector.txt detector_hp.txt
op
let err_cm = (v(errp) + v(errn))/2
print err_cm
let stop = v(stop)*1e-6
set stop = $&stop
ac dec 50 1e5 1e10
let r_hp = real(db((v(xdet.ga) - v(xdet.gb))/(v(inp) - v(inn))))
wrdata detector_hp.txt r_hp
destroy

save v(amp) v(errp) v(errn)
tran 20p $stop 0 20p
let error = v(errp) - v(errn)
let amplitude = v(amp)
linearize amplitude error
wrdata detector.txt amplitude error
.endc
.end
