* BEGAL AGC loop: the integrator onto the hold node at a settled VC, one copy
* ============================================================================
* stability_integrator.sp : H = vci / v_inj in AGC mode and ACQ
* ============================================================================
* Part 4 of the stability bench (benches/stability.py), one run an input,
* each in its own folder with the run's header, cells and params.inc:
* agc_vc, that input's settled VC (measure/agc_margin.py settle). One copy
* of the top (stability_one.inc) in AGC mode and ACQ, broken between the
* detector's outputs and agc_loop's inputs. An operating point first reads
* the detector's no-signal error e0 (printed as err0); the injection's DC
* then cancels it, so the error OTA stays linear, and vci's DC is held at
* agc_vc from the VC source through lvci. The differential injection's AC
* gives H over 10 kHz to 10 GHz into agc_h.txt (f, Re H, f, Im H).

.include header.spice
.include cells.spice
.include params.inc
.include stdcell.inc
.include benches/begal_loops.inc
.include benches/stability_one.inc

.csparam vset = {agc_vc}
.csparam vhigh = {vddl}

.control
shell rm -f agc_h.txt
set high = $&vhigh
alter vagcm dc = $high
alter vacq dc = $high
alter vvc dc = $&vset
op
let e0 = v(errp) - v(errn)
echo "err0 = $&e0"
let e0_p = -e0/2
let e0_n = e0/2
alter vep dc = $&e0_p
alter ven dc = $&e0_n
alter vep ac = 0.5
alter ven ac = 0.5
save v(vci) v(agp) v(agn) v(errp) v(errn)
ac dec 20 1e4 10e9
let h = v(vci)/(v(agp) - v(agn) - v(errp) + v(errn))
let hre = real(h)
let him = imag(h)
wrdata agc_h.txt hre him
.endc
.end
