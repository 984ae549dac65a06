* ============================================================================
* detector.spice : AGC amplitude detector, min-selector against a replica
* ============================================================================
* err_p - err_n falls as the pins' amplitude rises and crosses zero at the
* target: the main min-selector's mean drops with the amplitude, the replica's
* gates sit at a fixed I_t x R_t apart. Both pairs work in weak inversion,
* where the min is sharpest for the ~90 mV peaks a side at the target.

.subckt detector inp inn err_p err_n vbn vbp rst vdda vss

* gate bias vg ~1.0 V, so that rect and repl sit inside the error OTA's
* range. A follower drives it: when the pins fall at wake-up, the couplings'
* charge must be restored within SETTLE, far beyond a mirror's 10 uA.
xmbp  vb    vbp   vdda  vdda  sg13_hv_pmos w=5u   l=1u    ng=1
xmb1  vb    vb    vm    vss   sg13_hv_nmos w=2u   l=3u    ng=1
xmb2  vm    vm    vss   vss   sg13_hv_nmos w=10u  l=1u    ng=1
xmbf  vdda  vb    vg    vss   sg13_hv_nmos w=10u  l=1u    ng=1
xmbs  vg    vbn   vss   vss   sg13_hv_nmos w=2u   l=1u    ng=1

* coupling: 2 pF a side, bottom plate (MINUS) on the gate side; 40 k to vg
* and 20 k to cmg put the corner at 6 MHz, so the pins carry no DC load
* and a differential offset at the pins does not read as amplitude
xcca  inp   ga    cap_cmim w=36.5u l=36.5u
xccb  inn   gb    cap_cmim w=36.5u l=36.5u
xrba  vg    ga    vss   rppd w=0.5u l=77u
xrbb  vg    gb    vss   rppd w=0.5u l=77u

* gates' common mode, cmg: the replica's gates ride on it, so a CM move at
* the pins (the chain settling after wake-up) moves rect and repl together
xrca  ga    cmg   vss   rppd w=0.5u l=38.5u
xrcb  cmg   gb    vss   rppd w=0.5u l=38.5u

* gates held on vg while INT_RST is high, so the pins' move at wake-up
* leaves no charge on the couplings
xsra  ga    rst   vg    vss   sg13_hv_nmos w=2u   l=0.6u  ng=1
xsrb  gb    rst   vg    vss   sg13_hv_nmos w=2u   l=0.6u  ng=1

* main min-selector: 20 uA tail; 160/0.5 in weak inversion, wells on the
* common source so that rect follows the lower gate with unit gain
xmt   rect  vbp   vdda  vdda  sg13_hv_pmos w=10u  l=1u    ng=1
xm1a  vss   ga    rect  rect  sg13_hv_pmos w=160u l=0.5u  ng=16
xm1b  vss   gb    rect  rect  sg13_hv_pmos w=160u l=0.5u  ng=16

* target: ra = cmg + I_t R_t/2, rb = cmg - I_t R_t/2, I_t = 5 uA. The
* replica follows rb, so the sink sets the target; 6u/6u keeps its mismatch
* at 0.8% (0.07 dB). Source and sink differ by ~1%, 50 nA into cmg, and
* 10 k from cmg to the gates turns that into 0.5 mV. R_t/2 sets 400 mVppd
* at the load on the 1010 at typical.
xmts  ra    vbp   vdda  vdda  sg13_hv_pmos w=5u   l=2u    ng=1
xmtk  rb    vbn   vss   vss   sg13_hv_nmos w=6u   l=6u    ng=1
xrta  ra    cmg   vss   rppd w=1u l=40u
xrtb  cmg   rb    vss   rppd w=1u l=40u

* replica min-selector, as the main one
xmr   repl  vbp   vdda  vdda  sg13_hv_pmos w=10u  l=1u    ng=1
xm2a  vss   ra    repl  repl  sg13_hv_pmos w=160u l=0.5u  ng=16
xm2b  vss   rb    repl  repl  sg13_hv_pmos w=160u l=0.5u  ng=16

* filters to the error OTA: with its gates, about 100 MHz; the full-wave
* ripple at 1.24 GHz is 20 dB down
xrfp  rect  err_p vss   rppd w=1u l=4u
xrfn  repl  err_n vss   rppd w=1u l=4u
xcfp  err_p vss   cap_cmim w=12u l=12u
xcfn  err_n vss   cap_cmim w=12u l=12u

* wire and well estimates
cw_ga    ga    vss  15f
cw_gb    gb    vss  15f
cw_rect  rect  vss  40f
cw_repl  repl  vss  40f
cw_vg    vg    vss  10f
cw_cmg   cmg   vss  5f
cw_ra    ra    vss  5f
cw_rb    rb    vss  5f

.ends detector
