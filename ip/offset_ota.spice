* ============================================================================
* offset_ota.spice : two-stage Miller OTA for the offset integrator
* ============================================================================
.subckt offset_ota inp inn out vb vdda vss

* tail, 40 uA (2 uA/um); with vb at VDDA it and xm7 are off, and so is
* every branch
xm0     t    vb   vdda vdda sg13_hv_pmos w=20u l=1u ng=2

* input pair: 48 um2 a side for 0.9 mV pair sigma; well on the common
* source so the input range reaches VDDA - 1.1 V at ss, -20 C
xm1     d    inn  t    t    sg13_hv_pmos w=48u l=1u ng=4
xm2     x    inp  t    t    sg13_hv_pmos w=48u l=1u ng=4

* mirror load: W/L a quarter of xm6 so that x sits at xm6's gate voltage
* (systematic offset < 0.1 mV); 29 um2 keeps its share of sigma at 1.2 mV
xm3     d    d    vss  vss  sg13_hv_nmos w=12u l=2.4u ng=1
xm4     x    d    vss  vss  sg13_hv_nmos w=12u l=2.4u ng=1

* second stage, 80 uA (2 uA/um); gm 0.55 mS puts the output pole
* above 2.5x the loop crossover with the integrator's load
xm6     out  x    vss  vss  sg13_hv_nmos w=20u l=1u ng=2
xm7     out  vb   vdda vdda sg13_hv_pmos w=40u l=1u ng=4

* Miller compensation, 1.0 pF; 4 k (about 2/gm6) puts the zero in the
* left half-plane
xrz     x    z    vss  rppd w=0.5u l=7.5u
xcc     z    out  cap_cmim w=25.8u l=25.8u

* wire estimates
cw_x    x    vss  3f
cw_d    d    vss  3f
cw_t    t    vss  3f
cw_out  out  vss  5f
.ends offset_ota
