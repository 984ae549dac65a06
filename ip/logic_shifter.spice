* ============================================================================
* logic_shifter.spice : 1.2 V to 3.3 V level shifter, buffered
* ============================================================================
* in (0/VDDL) -> out (0/VDDA, high when in high), outb its complement.
* No static path in either state: leakage only.
* Pull-downs sized at VDDL 1.08 V, VDDA 3.6 V, -20 C, mos_sf (slow N, fast P).
* Nodes: x pulled down by in (low when in high), y pulled down by inb.

.subckt logic_shifter in out outb vddl vdda vss

* lv input inverter on VDDL: inb for the second pull-down
xmli   inb in vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives ~25 fF (xmn2 gate)
xmpi   inb in vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1

* hv latch on VDDA
* pull-downs: gates see VDDL only (minimum L); 3.8x the fully-on load at the
* crossing (276 uA against 72 uA at Vds 1.8 V), flip down to VDDL ~0.8 V
xmn1   x   in   vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2
xmn2   y   inb  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2
* cross-coupled loads: gates see VDDA (L = 0.6u); minimum W keeps them weak
* and their gate charge small (less kick on x and y)
xmp1   x   y    vdda vdda sg13_hv_pmos w=0.3u l=0.6u  ng=1
xmp2   y   x    vdda vdda sg13_hv_pmos w=0.3u l=0.6u  ng=1

* out = buffered y: small inverter, then 2 pF driver (L = 0.6u: gates see VDDA)
xmo1n  yb  y    vss  vss  sg13_hv_nmos w=1.0u l=0.6u ng=1   $ drives ~0.1 pF (driver gates)
xmo1p  yb  y    vdda vdda sg13_hv_pmos w=2.5u l=0.6u ng=1
xmo2n  out yb   vss  vss  sg13_hv_nmos w=8u   l=0.6u ng=2   $ 2 pF: 10-90% in 2.0 ns (fall) and 2.8 ns (rise), slow_cold
xmo2p  out yb   vdda vdda sg13_hv_pmos w=20u  l=0.6u ng=4

* outb = buffered x, same sizes
xmb1n  xb  x    vss  vss  sg13_hv_nmos w=1.0u l=0.6u ng=1
xmb1p  xb  x    vdda vdda sg13_hv_pmos w=2.5u l=0.6u ng=1
xmb2n  outb xb  vss  vss  sg13_hv_nmos w=8u   l=0.6u ng=2
xmb2p  outb xb  vdda vdda sg13_hv_pmos w=20u  l=0.6u ng=4

* wire estimates
cw_inb  inb  vss 2f    $ wire estimate
cw_x    x    vss 3f    $ wire estimate
cw_y    y    vss 3f    $ wire estimate
cw_xb   xb   vss 2f    $ wire estimate
cw_yb   yb   vss 2f    $ wire estimate
cw_out  out  vss 10f   $ wire estimate, long net to switch gates
cw_outb outb vss 10f   $ wire estimate, long net to switch gates

.ends logic_shifter
