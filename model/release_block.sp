* BEGAL model bench: offset integrator and OTA at the end of acquisition
* ============================================================================
* release_block.sp : ctl's kick when ACQ falls, 150 ns
* ============================================================================
* The integrator network around the OTA, acquiring with its sense inputs at
* the pins' CM that stage2_block.sp found (pin_cm). The bench closes the
* loop at DC: the sense inputs' difference is ctl - ref, so that ctl settles
* near ref as in the chain. ACQ falls at 50 ns through a kit buffer on VDDL
* and the logic shifter, as the sequencer drives it; ctl - ref goes to
* release.txt. The acquisition switches' charge and the shifter's skew
* between acq and acqb give ctl a kick that the OTA takes back. Run by
* model/model_bench.py in the sign-off run folder.

.include header.spice
.include cells.spice
.include params.inc
.include stdcell.inc

vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0     0
vpdb   pdb   0     {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* pins at their CM, their difference ctl - ref, each through 50 ohm
vcm    cm    0     {pin_cm}
esp    fp    cm    ctl vref  0.5
esn    cm    fn    ctl vref  0.5
rsp    fp    senp  50
rsn    fn    senn  50

* ACQ falls at 50 ns, 50 ps edge, through a kit buffer and the shifter
vacq   acq_s 0     pwl(0 {vddl} 50n {vddl} 50.05n 0)
xbacq  acq   acq_s vddl 0 sg13g2_buf_1
xlsacq acq   acqh  acqb  vddl vdda 0  logic_shifter
vrst   rst   0     0
vrstb  rstb  0     {vdd}

xint   senp senn vm vp ctl vref acqh acqb rst rstb vdda 0  offset_integrator
xota   vp vm ctl vbp vdda 0                               offset_ota

.control
shell rm -f release.txt
save v(ctl) v(vref) v(acq)
tran 10p 150n 0 10p
let kick = v(ctl) - v(vref)
let level = v(acq)
linearize kick level
wrdata release.txt kick level
.endc
.end
