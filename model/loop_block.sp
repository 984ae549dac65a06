* BEGAL model bench: offset integrator and OTA
* ============================================================================
* loop_block.sp : integrator time constants and output range
* ============================================================================
* The integrator network around the OTA, its sense inputs at the pins' CM
* that stage2_block.sp found (pin_cm). Acquisition and hold time constants
* from the unity-gain frequency of ctl against the pins' difference; the
* range from the OTA's rails with the loop open at DC; ctl against the pins
* at the preamble's fundamental (f_pre) in each mode, the feedthrough that
* the gm cells return to the signal path. Run by model/model_bench.py in the
* sign-off run folder.

.include header.spice
.include cells.spice
.include params.inc

vdda   vdda  0  {vdd}

iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0     0
vpdb   pdb   0     {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* pins, 1 V differential for AC; vdiff sets a DC difference
vsp    senp  mid   dc 0  ac 0.5
vsn    senn  cm    dc 0  ac -0.5
vcm    cm    0     {pin_cm}
vdiff  mid   cm    dc 0
* vdiff moves senp alone: a DC difference for the range

* controls: acquisition, integrator released
vacq   acq   0     {vdd}
vacqb  acqb  0     0
vrst   rst   0     0
vrstb  rstb  0     {vdd}

* the preamble's fundamental in GHz, read back in the control section
vfpre  fpre  0  {f_pre/1e9}
rfpre  fpre  0  1meg

xint   senp senn vm vp ctl vref acq acqb rst rstb vdda 0  offset_integrator
xota   vp vm ctl vbp vdda 0                               offset_ota

.control
shell rm -f loop_acq.txt loop_hold.txt
op
let supply = v(vdda)
set supply = $&supply
let fpre = v(fpre)*1e9
set fpre = $&fpre
ac dec 20 1e3 1e9
let r_ctl = real(db((v(ctl) - v(vref))/(v(senp) - v(senn))))
wrdata loop_acq.txt r_ctl
destroy
ac lin 1 $fpre $fpre
let feed = (v(ctl) - v(vref))/(v(senp) - v(senn))
let f_acq_re = real(feed)
let f_acq_im = imag(feed)
print f_acq_re f_acq_im
destroy
alter vacq dc = 0
alter vacqb dc = $supply
ac dec 20 1e3 1e9
let r_ctl = real(db((v(ctl) - v(vref))/(v(senp) - v(senn))))
wrdata loop_hold.txt r_ctl
destroy
ac lin 1 $fpre $fpre
let feed = (v(ctl) - v(vref))/(v(senp) - v(senn))
let f_hold_re = real(feed)
let f_hold_im = imag(feed)
print f_hold_re f_hold_im
destroy

alter vdiff dc = 0.01
op
let ctl_low = v(ctl) - v(vref)
print ctl_low
alter vdiff dc = -0.01
op
let ctl_high = v(ctl) - v(vref)
print ctl_high
.endc
.end
