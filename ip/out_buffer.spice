* ============================================================================
* out_buffer.spice : NMOS source-follower output buffer
* ============================================================================

.subckt out_buffer inp inn outp outn vbn vdda vss

* followers: 1.25 mA a side into the 1 k AC-coupled load; 50u keeps
* stage 2's output pole up (100u gained 0.5 dB and lost 50 MHz)
xmfp  vdda  inp  outp  vss  sg13_hv_nmos w=50u  l=0.45u ng=5
xmfn  vdda  inn  outn  vss  sg13_hv_nmos w=50u  l=0.45u ng=5

* sinks: 250 x the mirror unit = 1.25 mA a side
xmsp  outp  vbn  vss   vss  sg13_hv_nmos w=250u l=1u    ng=25
xmsn  outn  vbn  vss   vss  sg13_hv_nmos w=250u l=1u    ng=25

* wire estimates: the route to the pins
cw_outp  outp  vss  30f
cw_outn  outn  vss  30f

.ends out_buffer
