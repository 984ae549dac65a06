* ============================================================================
* bias.spice : mirror lines from IREF, reference, power-down switches
* ============================================================================
* vbn: hv NMOS, L = 1u, 5 uA per um of W.  vbp: hv PMOS, L = 1u, 2 uA per um.
* vbt: hv NMOS, L = 1u, 1.6 uA per um, for the gain stages' tails.
* vref: VDDA/2 for the offset loop.

.subckt bias iref vbn vbp vbt vref pd pdb vdda vss

* NMOS line: IREF (100 uA) into a 20u x 1u diode; ~1 k into the line's
* ~5 pF of mirror gates filters the diode's noise at ~30 MHz
xmdn  iref  iref vss   vss   sg13_hv_nmos w=20u l=1u  ng=2
xrln  iref  vbn  vss         rppd w=1u l=4u

* PMOS line: 100 uA mirrored into a 50u x 1u diode
xmn1  vbp   vbn  vss   vss   sg13_hv_nmos w=20u l=1u  ng=2
xmdp  vbp   vbp  vdda  vdda  sg13_hv_pmos w=50u l=1u  ng=5

* tail line: 32 uA into a 20u x 1u diode, 1.6 uA/um. At a third of vbn's
* density the stages' tails run at ~0.15 V of Vdsat, so they stay in
* saturation at VC_MIN, slow_cold, where the cascode sources sit lowest
xmpt  vbt   vbp  vdda  vdda  sg13_hv_pmos w=16u l=1u  ng=2
xmdt  vbt   vbt  vss   vss   sg13_hv_nmos w=20u l=1u  ng=2

* reference: 2 x 2.4 k divider, 1.2 k seen from vref, switched off in
* power-down. The offset integrator's 10 pF returns to vref, and it must
* stay stiff at the loop's MHz crossing: 10 k there left 16 deg of margin.
xmsw  vtop  pd   vdda  vdda  sg13_hv_pmos w=40u l=0.6u ng=4
xrrt  vtop  vref vss         rppd w=2u l=18.5u
xrrb  vref  vss  vss         rppd w=2u l=18.5u
xcref vref  vss  cap_cmim w=40u l=40u

* power-down: NMOS lines and IREF to VSS, PMOS line to VDDA; L = 0.6u
* because pd and pdb swing the full supply
xmpdn iref  pd   vss   vss   sg13_hv_nmos w=4u  l=0.6u ng=1
xmpdv vbn   pd   vss   vss   sg13_hv_nmos w=4u  l=0.6u ng=1
xmpdt vbt   pd   vss   vss   sg13_hv_nmos w=4u  l=0.6u ng=1
xmpdp vbp   pdb  vdda  vdda  sg13_hv_pmos w=4u  l=0.6u ng=1

* wire estimates: the lines run to every block
cw_vbn   vbn   vss  50f
cw_vbp   vbp   vss  30f
cw_vbt   vbt   vss  30f
cw_vref  vref  vss  20f

.ends bias
