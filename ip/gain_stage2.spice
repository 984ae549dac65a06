* ============================================================================
* gain_stage2.spice : second gain stage, 1.5x scaled copy of gain_stage
* ============================================================================
* Every width and the tail current are 1.5 x stage 1 at the same current
* density, so the gain-against-VC curve has stage 1's shape; the load is
* 1.33 k, so k*R_L = 2 k and the curve sits ~5 dB higher than stage 1's (1.15 k). Loads go to VDDA,
* clear of stage 1's headroom line, so the 0.65 V drop costs nothing there.
* Non-inverting from inp to outp.

.subckt gain_stage2 inp inn outp outn vc vbn vdda vss

* tail: 195 x the mirror unit = 975 uA
xmt   tail  vbn  vss   vss  sg13_hv_nmos w=195u l=1u    ng=15

* triode pair, 1.5 x 200/0.45
xm1p  srcp  inp  tail  vss  sg13_hv_nmos w=300u l=0.45u ng=30
xm1n  srcn  inn  tail  vss  sg13_hv_nmos w=300u l=0.45u ng=30

* cascodes, gate = VC, 1.5 x 40u
xm3p  outn  vc   srcp  vss  sg13_hv_nmos w=60u  l=0.45u ng=6
xm3n  outp  vc   srcn  vss  sg13_hv_nmos w=60u  l=0.45u ng=6

* loads: 1.33 k rppd (3u x 15.4u)
xrlp  vdda  outn vss   rppd w=3u l=15.4u
xrln  vdda  outp vss   rppd w=3u l=15.4u

* wire estimates
cw_outp  outp  vss  15f
cw_outn  outn  vss  15f
cw_srcp  srcp  vss  5f
cw_srcn  srcn  vss  5f
cw_tail  tail  vss  10f

.ends gain_stage2
