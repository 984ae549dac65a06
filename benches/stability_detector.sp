* BEGAL AGC loop: the detector alone, amplitude steps around the target
* ============================================================================
* stability_detector.sp : the detector's balance, slope and envelope pole
* ============================================================================
* Part 3 of the stability bench (benches/stability.py), run in its own
* folder with the run's header, cells and params.inc: the detector alone on
* its own bias, a 622 MHz sine through 50 ohm (about the output buffer's
* impedance) at the pins' CM (pins_cm, from stability_pins.sp), the error
* OTA's pair as load through an agc_loop in manual mode. The amplitude
* steps from 400 mVppd through 0.8, 0.9, 1.1, 1.25 and 1.1 of it, 40 ns a
* level; the error err_p - err_n and the amplitude go to agc_detector.txt
* (time, err, time, amp) for measure/agc_margin.py.

.include header.spice
.include cells.spice
.include params.inc

.param fpre = 622e6
.param a_ref = 0.4
.param t_lvl = 40n
.csparam tdet = {6*t_lvl}

vdda    vdda    0  {vdd}
iref_d  0 iref_d 100u
rref_d  iref_d 0 1meg
vpd_d   pd_d    0  0
vpdb_d  pdb_d   0  {vdd}
vrst_d  rst_d   0  0
xbias_d iref_d vbn_d vbp_d vbt_d vref_d pd_d pdb_d vdda 0  bias
vdcm    dcm     0  {pins_cm}
* amplitude steps as tanh edges (25 ps): a PWL's breakpoints stalled the
* transient at its third step when the two copies of the top ran with it
bamp    damp    0  v = a_ref*(1.0 + (0.8 - 1.0)*(1 + tanh((time - 1*t_lvl)/25p))/2
+                                + (0.9 - 0.8)*(1 + tanh((time - 2*t_lvl)/25p))/2
+                                + (1.1 - 0.9)*(1 + tanh((time - 3*t_lvl)/25p))/2
+                                + (1.25 - 1.1)*(1 + tanh((time - 4*t_lvl)/25p))/2
+                                + (1.1 - 1.25)*(1 + tanh((time - 5*t_lvl)/25p))/2)
bdp     dsrcp   0  v = v(dcm) + v(damp)*sin(2*pi*fpre*time)/4
bdn     dsrcn   0  v = v(dcm) - v(damp)*sin(2*pi*fpre*time)/4
rdp     dsrcp   dinp  50
rdn     dsrcn   dinn  50
xdet_d  dinp dinn derrp derrn vbn_d vbp_d rst_d vdda 0  detector
vmh_d   modeh_d 0  0
vmb_d   modeb_d 0  {vdd}
vst_d   start_d 0  0
vacq_d  acq_d   0  0
vpin_d  pin_d   0  {vc_min}
xagc_d  derrp derrn vci_d pin_d modeh_d modeb_d start_d acq_d pd_d vbn_d vbp_d vdda 0  agc_loop

.control
shell rm -f agc_detector.txt
set tdet = $&tdet
save v(derrp) v(derrn) v(damp)
tran 10p $tdet 0 20p
linearize v(derrp) v(derrn) v(damp)
let derr = v(derrp) - v(derrn)
let damp_v = v(damp)
wrdata agc_detector.txt derr damp_v
.endc
.end
