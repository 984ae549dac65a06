* ============================================================================
* post_amp.spice : fixed-gain degenerated pair after stage 2
* ============================================================================
* About +11 dB of linear gain between stage 2 and the output buffer, so
* that both VGA stages swing less at mid-range gain. Rs sets the gain at
* low frequency with gm; Cs across it returns the degeneration above about
* 500 MHz and lifts the chain's -3 dB point. Non-inverting from inp to outp.

.subckt post_amp inp inn outp outn vbn vdda vss

* tails, one a side so Rs carries only signal: 100 x 5 uA/um = 500 uA
xmtp  sp    vbn  vss   vss  sg13_hv_nmos w=100u l=1u    ng=10
xmtn  sn    vbn  vss   vss  sg13_hv_nmos w=100u l=1u    ng=10

* pair: 24/0.45 runs near 0.3 V of overdrive at stage 2's output CM
xm1p  outn  inp  sp    vss  sg13_hv_nmos w=24u  l=0.45u ng=3
xm1n  outp  inn  sn    vss  sg13_hv_nmos w=24u  l=0.45u ng=3

* degeneration: ~210 ohm rppd (4u x 3u), 1.35 pF cmim across it; the
* zero at ~560 MHz sits under the chain's poles
xrs   sp    sn   vss   rppd w=4u l=3u
xcs   sp    sn   cap_cmim w=30u l=30u

* loads: ~1.85 k rppd (2u x 14u), 0.92 V drop a side; the output CM near
* 2.0 V at slow_cold keeps the buffer's sinks and the pins' CM where the
* first circuit had them
xrlp  vdda  outn vss   rppd w=2u l=14u
xrln  vdda  outp vss   rppd w=2u l=14u

* wire estimates
cw_outp  outp  vss  15f
cw_outn  outn  vss  15f
cw_sp    sp    vss  5f
cw_sn    sn    vss  5f

.ends post_amp
