* BEGAL AGC loop: the chain's gain at 622 MHz against VC, one copy
* ============================================================================
* stability_chain.sp : gain of the top at the preamble's fundamental
* ============================================================================
* Part 2 of the stability bench (benches/stability.py), run in its own
* folder with the run's header, cells and params.inc; one copy of the top
* (stability_one.inc), copy a of the loops' part, whose gain is all that
* this part reads. Manual mode and ACQ; VC from VC_MIN - 50 mV to 1.8 V in
* 20 mV steps, one AC point at 622 MHz (the 1010 preamble's fundamental)
* each: the pins' difference over the source's 1 V differential into
* agc_gain.txt (VC, Re G, VC, Im G) for measure/agc_margin.py.

.include header.spice
.include cells.spice
.include params.inc
.include stdcell.inc
.include benches/begal_loops.inc
.include benches/stability_one.inc

* the preamble's fundamental and the window's low end, read by the control section
.param fpre = 622e6
.csparam fpre = {fpre}
.csparam vcmin = {vc_min}
.csparam vhigh = {vddl}

.control
shell rm -f agc_gain.txt
set fpre = $&fpre
set high = $&vhigh
set vc_list = ( )
let k = 0
while k < floor((1.8 - (vcmin - 0.05))/0.02 + 1.5)
  let vset = vcmin - 0.05 + 0.02*k
  set vc_list = ( $vc_list $&vset )
  let k = k + 1
end
alter vagcm dc = 0
alter vacq dc = $high
alter vsp ac = 0.5
alter vsn ac = 0.5
save v(outp) v(outn)
foreach vset $vc_list
  alter vvc dc = $vset
  ac lin 1 $fpre $fpre
  let g = v(outp) - v(outn)
  let gre = real(g)
  let gim = imag(g)
  echo "$vset $&gre $vset $&gim" >> agc_gain.txt
  destroy
end
.endc
.end
