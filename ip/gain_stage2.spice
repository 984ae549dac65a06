* ============================================================================
* gain_stage2.spice : second gain stage, a wider and stronger gain_stage
* ============================================================================
* Stage 1's cell at 2.2 x its tail current with a wider pair and cascode.
* Its distortion goes with its output swing over I_tail x R_L, and its loads
* go to VDDA, clear of stage 1's headroom line: 0.65 V of drop a side on a
* 0.9 k load keeps I_tail x R_L high and the output pole above 2 GHz.
* Non-inverting from inp to outp.

.subckt gain_stage2 inp inn outp outn vc vbn vdda vss

* tail: 900u on the 1.6 uA/um tail line = 1.44 mA
xmt   tail  vbn  vss   vss  sg13_hv_nmos w=900u l=1u    ng=90

* triode pair: 220/0.45 keeps stage 2's curve in step with stage 1's,
* so the chain's slope stays near 100 dB/V at every corner
xm1p  srcp  inp  tail  vss  sg13_hv_nmos w=220u l=0.45u ng=22
xm1n  srcn  inn  tail  vss  sg13_hv_nmos w=220u l=0.45u ng=22

* cascodes, gate = VC, at stage 1's current density
xm3p  outn  vc   srcp  vss  sg13_hv_nmos w=90u  l=0.45u ng=9
xm3n  outp  vc   srcn  vss  sg13_hv_nmos w=90u  l=0.45u ng=9

* loads: 0.9 k rppd (3u x 10.4u), 0.65 V drop a side
xrlp  vdda  outn vss   rppd w=3u l=10.4u
xrln  vdda  outp vss   rppd w=3u l=10.4u

* wire estimates
cw_outp  outp  vss  15f
cw_outn  outn  vss  15f
cw_srcp  srcp  vss  5f
cw_srcn  srcn  vss  5f
cw_tail  tail  vss  10f

.ends gain_stage2
