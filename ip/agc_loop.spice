* ============================================================================
* agc_loop.spice : AGC integrator, hold node vci and its T-switches
* ============================================================================
* The error OTA integrates err_p - err_n onto vci, the stages' VC inside the
* IP, while ACQ is high in AGC mode. Every switch on vci is a PMOS whose
* well and far side sit on g, the guard follower's copy of vci, so in hold
* none of them sees more than the follower's offset.

.subckt agc_loop err_p err_n vci vc_pin modeh modeb starth acqh pd vbn vbp vdda vss

* switch control on VDDA; L = 0.6u, the gates swing the full supply
* n1 low (a1 high): loop on vci, AGC mode and ACQ
xl1pa n1    modeh vdda  vdda  sg13_hv_pmos w=1u   l=0.6u  ng=1
xl1pb n1    acqh  vdda  vdda  sg13_hv_pmos w=1u   l=0.6u  ng=1
xl1na n1    modeh x1    vss   sg13_hv_nmos w=1u   l=0.6u  ng=1
xl1nb x1    acqh  vss   vss   sg13_hv_nmos w=1u   l=0.6u  ng=1
xl1ip a1    n1    vdda  vdda  sg13_hv_pmos w=2u   l=0.6u  ng=1
xl1in a1    n1    vss   vss   sg13_hv_nmos w=1u   l=0.6u  ng=1

* n3 low (a3 high): start value on vci, AGC mode and AGC_START
xl3pa n3    modeh vdda  vdda  sg13_hv_pmos w=1u   l=0.6u  ng=1
xl3pb n3    starth vdda vdda  sg13_hv_pmos w=1u   l=0.6u  ng=1
xl3na n3    modeh x3    vss   sg13_hv_nmos w=1u   l=0.6u  ng=1
xl3nb x3    starth vss  vss   sg13_hv_nmos w=1u   l=0.6u  ng=1
xl3ip a3    n3    vdda  vdda  sg13_hv_pmos w=2u   l=0.6u  ng=1
xl3in a3    n3    vss   vss   sg13_hv_nmos w=1u   l=0.6u  ng=1

* error OTA: symmetrical, B = 1, +-30 uA into io
* err_p above err_n (amplitude under target) pushes io up
xet   et    vbn   vss   vss   sg13_hv_nmos w=6u   l=1u    ng=1
* pair: 100/2 for 0.7 mV pair sigma, weak inversion at 15 uA, gm ~0.4 mS
xe1   da    err_p et    vss   sg13_hv_nmos w=100u l=2u    ng=10
xe2   db    err_n et    vss   sg13_hv_nmos w=100u l=2u    ng=10
* loads and mirrors: L = 2u, 4u for mismatch; with the pair's drain
* capacitance the path lags about 40 deg beyond an integrator at 14 MHz
xe3   da    da    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1
xe4   db    db    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1
xe5   io    da    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1
xe6   dn    db    vdda  vdda  sg13_hv_pmos w=8u   l=2u    ng=1
xe7   dn    dn    vss   vss   sg13_hv_nmos w=8u   l=4u    ng=1
xe8   io    dn    vss   vss   sg13_hv_nmos w=8u   l=4u    ng=1

* hold node
* 5.4 pF plus ~0.36 pF of cascode gates: 10 mV in 125 us allows 0.46 nA,
* far above the switches' fA, so the size is set by the loop's crossing:
* the path lags about 4 deg per MHz beyond its integrator (the detector's
* 39 MHz pole, the pair's drain poles); 1.5 pF (11 to 15 MHz at the
* steepest settled slopes) left 27 to 41 deg, 4.0 pF 59.6 deg at slow_cold,
* and 5.4 pF keeps 66.8 deg, though it settles too slowly at the flattest
xch   vci   vss   cap_cmim w=60u l=60u

* loop to vci: TG on the io side (io runs to the rails in hold); on the vci
* side 2u/0.6u, small for its leakage and its charge at the end of ACQ
xs1an io    a1    m1    vss   sg13_hv_nmos w=4u   l=0.6u  ng=1
xs1ap io    n1    m1    vdda  sg13_hv_pmos w=8u   l=0.6u  ng=1
xs1b  m1    n1    vci   g     sg13_hv_pmos w=2u   l=0.6u  ng=1
xs1c  m1    a1    g     g     sg13_hv_pmos w=2u   l=0.6u  ng=1
* half-size dummy on a1 takes back xs1b's channel and overlap charge
xs1d  vci   a1    vci   g     sg13_hv_pmos w=1u   l=0.6u  ng=1

* pin to vci, manual mode: 8u on vci for a few k at VC_MIN, slow_cold
xs2an vc_pin modeb m2   vss   sg13_hv_nmos w=8u   l=0.6u  ng=1
xs2ap vc_pin modeh m2   vdda  sg13_hv_pmos w=16u  l=0.6u  ng=2
xs2b  m2    modeh vci   g     sg13_hv_pmos w=8u   l=0.6u  ng=1
xs2c  m2    modeb g     g     sg13_hv_pmos w=2u   l=0.6u  ng=1

* start value: the width sits on the vst side; 12u/0.6u on vci
xs3an vst   a3    m3    vss   sg13_hv_nmos w=10u  l=0.6u  ng=2
xs3ap vst   n3    m3    vdda  sg13_hv_pmos w=20u  l=0.6u  ng=2
xs3b  m3    n3    vci   g     sg13_hv_pmos w=12u  l=0.6u  ng=2
xs3c  m3    a3    g     g     sg13_hv_pmos w=2u   l=0.6u  ng=1

* guard follower: g = vci
* two-stage, NMOS input (vci 1.12 V leaves the tail 0.3 V at slow_cold);
* the second stage runs at the mirror's current density, so gx sits at
* gd's voltage and the systematic offset stays under 1 mV. Its PMOS output
* sources fast, as the start pulse lifts vci.
xgt   gt    vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=1
xg1   gd    g     gt    vss   sg13_hv_nmos w=40u  l=2u    ng=4
xg2   gx    vci   gt    vss   sg13_hv_nmos w=40u  l=2u    ng=4
xg3   gd    gd    vdda  vdda  sg13_hv_pmos w=4u   l=2u    ng=1
xg4   gx    gd    vdda  vdda  sg13_hv_pmos w=4u   l=2u    ng=1
* 60 uA: g carries the wells and middle nodes of every switch on vci; at
* 20 uA its pole sat at the crossing (29 deg at fast_hot, 74 deg now)
xg5   g     gx    vdda  vdda  sg13_hv_pmos w=48u  l=2u    ng=6
xg6   g     vbn   vss   vss   sg13_hv_nmos w=12u  l=1u    ng=1
* 1.0 pF: the tail's 10 uA slews g at 10 mV/ns as it wakes from VDDA
xgrz  gx    gz    vss   rppd w=0.5u l=14u
xgcc  gz    g     cap_cmim w=25.8u l=25.8u

* start value vst ~1.42 V, mid-window
* From above the loop is fast (the error grows with the amplitude), from
* below slow (at most 30 to 37 mV of error), and a start at full gain kicks
* the offset loop with the input offset; so the start sits mid-window.
* A VDDA divider and IREF x rppd, half each: the first rises with VDDA and
* the second falls with rppd, and fast_hot raises one and lowers the other
xssw  vtop  pd    vdda  vdda  sg13_hv_pmos w=4u   l=0.6u  ng=1
xsr1  vtop  sr    vss   rppd w=0.5u l=635u
xsr2  sr    vss   vss   rppd w=0.5u l=168u
xssi  sr    vbp   vdda  vdda  sg13_hv_pmos w=5u   l=1u    ng=1
xscs  sr    vss   cap_cmim w=10u l=10u

* follower: two-stage as the guard's, its pair degenerated; its PMOS
* output lifts vci toward vst within the clock, and its 120 uA sink pulls
* 0.12 V off vci's 5.8 pF in 6 ns
* 40 uA tail, 5 k in each source: the pair's gm stays near its 10 uA value
* while the tail slews the 2 pF at 20 mV/ns as vst wakes
xvt   vt    vbn   vss   vss   sg13_hv_nmos w=16u  l=2u    ng=2
xv1   vd    vst   vs1   vss   sg13_hv_nmos w=40u  l=2u    ng=4
xv2   vx    sr    vs2   vss   sg13_hv_nmos w=40u  l=2u    ng=4
xvd1  vs1   vt    vss   rppd w=0.5u l=9u
xvd2  vs2   vt    vss   rppd w=0.5u l=9u
xv3   vd    vd    vdda  vdda  sg13_hv_pmos w=16u  l=2u    ng=2
xv4   vx    vd    vdda  vdda  sg13_hv_pmos w=16u  l=2u    ng=2
* 120 uA: with AGC_START high vst drives vci's 5.8 pF through the switch's
* on-resistance, and that load sets the follower's second pole
xv5   vst   vx    vdda  vdda  sg13_hv_pmos w=96u  l=2u    ng=12
xv6   vst   vbn   vss   vss   sg13_hv_nmos w=24u  l=1u    ng=2
* 2.0 pF: crossing 6 to 7 MHz on vci, 71 deg at fast_hot; unloaded
* (AGC_START low) 7 to 9 MHz, 99 deg and 11 dB of gain margin
xvrz  vx    vz    vss   rppd w=0.5u l=14u
xvcc  vz    vst   cap_cmim w=36.6u l=36.6u

* wire estimates
cw_io   io    vss  10f
cw_m1   m1    vss  3f
cw_m2   m2    vss  3f
cw_m3   m3    vss  3f
cw_g    g     vss  30f
cw_vci  vci   vss  40f
cw_vst  vst   vss  10f
cw_n1   n1    vss  5f
cw_a1   a1    vss  5f
cw_n3   n3    vss  5f
cw_a3   a3    vss  5f

.ends agc_loop
