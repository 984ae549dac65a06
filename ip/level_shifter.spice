* ============================================================================
* level_shifter.spice : NMOS source followers between the gain stages
* ============================================================================
* Sets stage 2's input common mode; cm_servo moves stage 1's output CM so
* that these outputs sit at stage 1's gate CM.

.subckt level_shifter inp inn outp outn vbn vdda vss

* followers: 0.8 mA a side, since their output resistance into stage 2's
* 300u pair was the chain's lowest pole at 0.4 mA; 120/0.45 keeps Vgs at
* Vsb 1.4 V near 1.14 V at slow_cold (headroom line: Vgs <= 1.20 V)
xmfp  vdda  inp  outp  vss  sg13_hv_nmos w=120u l=0.45u ng=12
xmfn  vdda  inn  outn  vss  sg13_hv_nmos w=120u l=0.45u ng=12

* sinks: 160 x the mirror unit = 800 uA a side
xmsp  outp  vbn  vss   vss  sg13_hv_nmos w=160u l=1u    ng=16
xmsn  outn  vbn  vss   vss  sg13_hv_nmos w=160u l=1u    ng=16

* wire estimates
cw_outp  outp  vss  10f
cw_outn  outn  vss  10f

.ends level_shifter
