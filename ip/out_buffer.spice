* ============================================================================
* out_buffer.spice : NMOS source-follower output buffer
* ============================================================================
* en low (power-down and SETTLE) opens the pin switches, so the 100 pF
* couplings keep the enabled pins' charge through a sleep. The followers
* and sinks run whenever the bias does, so at the end of SETTLE their
* sources sit where the pins were left, and closing the switches moves no
* charge. senp and senn are the followers' sources, for the offset loop:
* the same DC as the pins, and its sense current at the start of ACQ then
* goes into the followers rather than into the load.

.subckt out_buffer inp inn outp outn senp senn vbn en vdda vss

* followers: 1.25 mA a side into the 1 k AC-coupled load; 50u keeps
* stage 2's output pole up (100u gained 0.5 dB and lost 50 MHz)
xmfp  vdda  inp  senp  vss  sg13_hv_nmos w=50u  l=0.45u ng=5
xmfn  vdda  inn  senn  vss  sg13_hv_nmos w=50u  l=0.45u ng=5

* sinks: 250 x the mirror unit = 1.25 mA a side
xmsp  senp  vbn  vss   vss  sg13_hv_nmos w=250u l=1u    ng=25
xmsn  senn  vbn  vss   vss  sg13_hv_nmos w=250u l=1u    ng=25

* pin switches: 32 to 50 ohm over the corners against the 1 k load; L = 0.6u,
* the gate sees VDDA
xmxp  senp  sw   outp  vss  sg13_hv_nmos w=80u  l=0.6u  ng=8
xmxn  senn  sw   outn  vss  sg13_hv_nmos w=80u  l=0.6u  ng=8

* switch driver: slow on, fast off. The pins are held only by the 1 k
* load, so the gates' overlap and channel charge must come slowly: 50 k
* rppd into 0.5 pF and the gates, ~40 ns, puts the switches' turn-on after
* the offset loop's kick at the start of ACQ. Off takes ~1 ns through xmon,
* ahead of post_amp's outputs rising as the bias collapses.
xmin  enb   en   vss   vss  sg13_hv_nmos w=1u   l=0.6u  ng=1
xmip  enb   en   vdda  vdda sg13_hv_pmos w=2u   l=0.6u  ng=1
xmon  sw    enb  vss   vss  sg13_hv_nmos w=4u   l=0.6u  ng=1
xmop  swr   enb  vdda  vdda sg13_hv_pmos w=2u   l=0.6u  ng=1
xrsw  swr   sw   vss        rppd w=0.5u l=96u
xcsw  sw    vss  cap_cmim w=18.3u l=18.3u

* wire estimates: the route to the pins, the senses, the switch gates
cw_outp  outp  vss  30f
cw_outn  outn  vss  30f
cw_senp  senp  vss  15f
cw_senn  senn  vss  15f
cw_sw    sw    vss  10f

.ends out_buffer
