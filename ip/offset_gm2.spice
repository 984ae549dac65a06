* ============================================================================
* offset_gm2.spice : offset correction steered into stage 2's outputs
* ============================================================================
* The offset loop's second injection, from the same ctl as offset_gm. At low
* and mid-range gain the VGA stages attenuate what offset_gm puts in at the
* gates, so offsets of stage 2 and of the fixed-gain stage are corrected
* here. ctl pulls outn, ref pulls outp, so V(outp) - V(outn) follows
* ctl - ref, as at the gates.

.subckt offset_gm2 outp outn ctl ref vbn vdda vss

* tail, 160 uA (5 uA/um): +-144 mV across stage 2's 0.9 k loads at full
* steering. Its share sets the offset loop's acquisition crossing at low
* gain, where offset_gm's path is attenuated: about 2 MHz (74 to 86 ns) at
* VC 1.25 V
xmt     s    vbn   vss  vss  sg13_hv_nmos w=32u l=1u ng=2

* steering pair, 16u for gm at 80 uA a side; L = 0.6u because ctl
* can reach VDDA. The tail's 80 uA a side adds 72 mV to stage 2's drop,
* equally on both sides.
xmpa    outp ref   s    vss  sg13_hv_nmos w=16u l=0.6u ng=2
xmpb    outn ctl   s    vss  sg13_hv_nmos w=16u l=0.6u ng=2

* wire estimates
cw_s    s    vss  2f
cw_ctl  ctl  vss  10f
.ends offset_gm2
