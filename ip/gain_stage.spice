* ============================================================================
* gain_stage.spice : triode-input telescopic cascode gain stage
* ============================================================================
* The pair works in triode under a cascode whose gate is the control voltage,
* so the pair's Vds, and with it gm and the gain, follows VC near-exponentially.
* Non-inverting from inp to outp.

.subckt gain_stage inp inn outp outn vc vbn vdda vss

* tail: 400u on the 1.6 uA/um tail line = 640 uA, Vdsat ~0.15 V; L = 1u
* keeps the tail's output resistance, which widens the dB-linear range
xmt   tail  vbn  vss   vss  sg13_hv_nmos w=400u l=1u    ng=25

* triode pair: 28/0.45 runs at about twice the overdrive of a 200u pair, so
* the 0.4 Vppd that reaches the gates at mid-range gain leaves both devices
* in triode (HD3 -46 dBc here at typical against -28 at 200u); the curve
* stretches over a wider VC window at the same dB range, and the input
* capacitance falls sevenfold
xm1p  srcp  inp  tail  vss  sg13_hv_nmos w=28u  l=0.45u ng=4
xm1n  srcn  inn  tail  vss  sg13_hv_nmos w=28u  l=0.45u ng=4

* cascodes, gate = VC: 40u is the narrowest that keeps ~20 dB of range;
* its drain junction sets much of the output pole
xm3p  outn  vc   srcp  vss  sg13_hv_nmos w=40u  l=0.45u ng=4
xm3n  outp  vc   srcn  vss  sg13_hv_nmos w=40u  l=0.45u ng=4

* loads: ~1.15 k rppd (2u x 8.9u), 0.37 V drop a side; at slow_cold this
* leaves the servo's sinks ~55 mV of spare drop
xrlp  vdda  outn vss   rppd w=2u l=8.9u
xrln  vdda  outp vss   rppd w=2u l=8.9u

.ends gain_stage
