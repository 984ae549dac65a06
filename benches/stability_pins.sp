* BEGAL AGC loop: the pins' common mode for the detector's part
* ============================================================================
* stability_pins.sp : operating point of the top mid-window, in ACQ
* ============================================================================
* Part 3's first step in the stability bench (benches/stability.py), in its
* own folder with the run's header, cells and params.inc: one copy of the
* top (stability_one.inc) in manual mode and ACQ at VC mid-window, as the
* chain's sweep has it; prints pins_cm, the pins' common mode [V], at which
* stability_detector.sp drives the detector.

.include header.spice
.include cells.spice
.include params.inc
.include stdcell.inc
.include benches/begal_loops.inc
.include benches/stability_one.inc

.csparam vmid = {(vc_min + vc_max)/2}
.csparam vhigh = {vddl}

.control
set high = $&vhigh
alter vagcm dc = 0
alter vacq dc = $high
alter vvc dc = $&vmid
op
let pins_cm = (v(outp) + v(outn))/2
echo "pins_cm = $&pins_cm"
.endc
.end
