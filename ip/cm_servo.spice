* ============================================================================
* cm_servo.spice : level-shifter CM servo with sinks at stage-1 outputs
* ============================================================================
* Holds the level shifter's output CM on stage 1's gate CM, so stage 2's
* gain curve stays aligned with stage 1's. The sinks add to stage 1's load
* drop as VDDA rises; they carry ~0.15 mA a side at 3.0 V, ~1 mA at 3.6 V.

.subckt cm_servo gp gn lsp lsn s1p s1n vbn pd pdb vdda vss

* CM senses, ~21 k rppd each (no DC flows: they end on gates)
xrgp  gp    gcm  vss  rppd w=0.5u l=40u
xrgn  gn    gcm  vss  rppd w=0.5u l=40u
xrlp  lsp   lcm  vss  rppd w=0.5u l=40u
xrln  lsn   lcm  vss  rppd w=0.5u l=40u

* local PMOS tail line: 20 uA of vbn into a PMOS diode, so the error amp can
* take a PMOS pair whose NMOS mirror sits near the sinks' gate voltage; the
* mirror's Vds then match and the systematic offset stays under 1 mV
xmtl  tl    vbn  vss   vss   sg13_hv_nmos w=4u  l=1u  ng=1
xmtd  tl    tl   vdda  vdda  sg13_hv_pmos w=10u l=1u  ng=1
xmt   tail  tl   vdda  vdda  sg13_hv_pmos w=20u l=1u  ng=2

* error amp: PMOS pair at the 1.4 V CM, NMOS mirror; 20u x 2u for
* sigma(Vth) ~0.7 mV a device, so the CM error stays inside +-5 mV
xma   da    lcm  tail  vdda  sg13_hv_pmos w=20u l=2u  ng=2
xmb   sg    gcm  tail  vdda  sg13_hv_pmos w=20u l=2u  ng=2
xmna  da    da   vss   vss   sg13_hv_nmos w=10u l=2u  ng=1
xmnb  sg    da   vss   vss   sg13_hv_nmos w=10u l=2u  ng=1

* dominant pole: 2 pF on the sink gate puts the loop's unity gain near
* 80 MHz, under the poles of the sense resistors and stage-1 outputs
xcc   sg    vss  cap_cmim w=36.5u l=36.5u

* sinks: 30/0.6 carry up to ~1 mA at 3.6 V; L = 0.6u because sg can
* reach the full supply
xmsp  s1p   sg   vss   vss   sg13_hv_nmos w=30u l=0.6u ng=3
xmsn  s1n   sg   vss   vss   sg13_hv_nmos w=30u l=0.6u ng=3

* power-down: sg would float up with the pair's leakage and turn the
* sinks on, a path VDDA - R_L - sink - VSS; the local PMOS line goes to VDDA
xmpd  sg    pd   vss   vss   sg13_hv_nmos w=2u  l=0.6u ng=1
xmpt  tl    pdb  vdda  vdda  sg13_hv_pmos w=2u  l=0.6u ng=1

* wire estimates
cw_gcm  gcm  vss  5f
cw_lcm  lcm  vss  5f
cw_sg   sg   vss  10f

.ends cm_servo
