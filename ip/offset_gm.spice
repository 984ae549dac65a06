* ============================================================================
* offset_gm.spice : input resistors and offset-correction transconductor
* ============================================================================
.subckt offset_gm pinp pinn gp gn ctl ref vbn vbp vdda vss

* input resistors, 100 ohm, in the signal path
xrinp   pinp gp    vss  rppd w=2u l=0.5u
xrinn   pinn gn    vss  rppd w=2u l=0.5u

* tail, 150 uA (5 uA/um)
xmt     s    vbn   vss  vss  sg13_hv_nmos w=30u l=1u ng=2

* steering pair: ctl pulls gn, ref pulls gp, so V(gp) - V(gn) follows
* ctl - ref. 10u/0.6u: 0.07 to 0.09 V/V at the gates with the 50 ohm source,
* full steering (+-22 mV) at ctl - ref = +-0.3 V. L = 0.6u because ctl can
* reach VDDA.
xmpa    gp   ref   s    vss  sg13_hv_nmos w=10u l=0.6u ng=2
xmpb    gn   ctl   s    vss  sg13_hv_nmos w=10u l=0.6u ng=2

* current returns, 68 uA a side by the 2 uA/um line, which lands on the
* tail's 75 uA: the line's mirror runs at 2.3 V of Vds and the tail at
* 0.6 V, and 37.5u left the gate CM 1.1 mV high at every corner
xmrp    cp   vbp   vdda vdda sg13_hv_pmos w=34u l=1u ng=4
xmrn    cn   vbp   vdda vdda sg13_hv_pmos w=34u l=1u ng=4

* cascodes keep the returns' drain capacitance off the gates (17 fF a side
* in all). Gate on ref: 30u gives Vsg ~1.1 V, leaving the returns 0.3 V of
* Vsd at 3.0 V, ss, -20 C.
xmcp    gp   ref   cp   vdda sg13_hv_pmos w=30u l=0.6u ng=2
xmcn    gn   ref   cn   vdda sg13_hv_pmos w=30u l=0.6u ng=2

* wire estimates
cw_gp   gp   vss  3f
cw_gn   gn   vss  3f
cw_s    s    vss  2f
cw_ctl  ctl  vss  5f
.ends offset_gm
