* ============================================================================
* offset_integrator.spice : switched-R differential integrator network
* ============================================================================
.subckt offset_integrator senp senn vm vp out ref acq acqb rst rstb vdda vss

* acquisition resistors first, 10.2 k a side as two 5.1 k halves with 1 pF
* to VSS between them: the switches' capacitance sits behind them, off the
* pins, and at 622 MHz the midpoint shunts what would reach vm past the
* OTA's bandwidth and come back through ctl (the 1 dB step at release)
xrap1   senp  mp    vss  rppd w=0.5u l=9.75u
xrap2   mp    ap    vss  rppd w=0.5u l=9.75u
xran1   senn  mn    vss  rppd w=0.5u l=9.75u
xran2   mn    an    vss  rppd w=0.5u l=9.75u
xcmp    mp    vss   cap_cmim w=25.8u l=25.8u
xcmn    mn    vss   cap_cmim w=25.8u l=25.8u

* sense switches, open while INT_RST is high, so that nothing flows from the
* pins into ref and the OTA in power-down and SETTLE; ~0.5 k on
xssnp   ap    rstb  sp    vss  sg13_hv_nmos w=20u l=0.6u ng=2
xsspp   ap    rst   sp    vdda sg13_hv_pmos w=40u l=0.6u ng=4
xssnn   an    rstb  sn    vss  sg13_hv_nmos w=20u l=0.6u ng=2
xsspn   an    rst   sn    vdda sg13_hv_pmos w=40u l=0.6u ng=4

* hold resistors, 596 k a side in eight 74.5 k sections. RC is 105 ns in
* acquisition and 6 us in hold with the 10 pF below.
xrbp1   sp    bp1   vss  rppd w=0.5u l=144.8u
xrbp2   bp1   bp2   vss  rppd w=0.5u l=144.8u
xrbp3   bp2   bp3   vss  rppd w=0.5u l=144.8u
xrbp4   bp3   bp4   vss  rppd w=0.5u l=144.8u
xrbp5   bp4   bp5   vss  rppd w=0.5u l=144.8u
xrbp6   bp5   bp6   vss  rppd w=0.5u l=144.8u
xrbp7   bp6   bp7   vss  rppd w=0.5u l=144.8u
xrbp8   bp7   vm    vss  rppd w=0.5u l=144.8u
xrbn1   sn    bn1   vss  rppd w=0.5u l=144.8u
xrbn2   bn1   bn2   vss  rppd w=0.5u l=144.8u
xrbn3   bn2   bn3   vss  rppd w=0.5u l=144.8u
xrbn4   bn3   bn4   vss  rppd w=0.5u l=144.8u
xrbn5   bn4   bn5   vss  rppd w=0.5u l=144.8u
xrbn6   bn5   bn6   vss  rppd w=0.5u l=144.8u
xrbn7   bn6   bn7   vss  rppd w=0.5u l=144.8u
xrbn8   bn7   vp    vss  rppd w=0.5u l=144.8u

* acquisition switches across the hold resistors; L = 0.6u, the gates swing
* the full supply
xsanp   sp    acq   vm    vss  sg13_hv_nmos w=10u l=0.6u ng=2
xsapp   sp    acqb  vm    vdda sg13_hv_pmos w=20u l=0.6u ng=2
xsann   sn    acq   vp    vss  sg13_hv_nmos w=10u l=0.6u ng=2
xsapn   sn    acqb  vp    vdda sg13_hv_pmos w=20u l=0.6u ng=2

* feedback capacitor, 10 pF; bottom plate on out
xcm1    vm    out   cap_cmim w=57.7u l=57.7u
xcm2    vm    out   cap_cmim w=57.7u l=57.7u

* vp's capacitor, 10 pF to ref, matching the feedback capacitor so the
* pins' common-mode moves reach out equally through both sides
xcp1    vp    ref   cap_cmim w=57.7u l=57.7u
xcp2    vp    ref   cap_cmim w=57.7u l=57.7u

* reset: C shorted, vp on ref, so out follows ref
xsrnm   vm    rst   out   vss  sg13_hv_nmos w=2u l=0.6u ng=1
xsrpm   vm    rstb  out   vdda sg13_hv_pmos w=4u l=0.6u ng=1
xsrnp   vp    rst   ref   vss  sg13_hv_nmos w=2u l=0.6u ng=1
xsrpp   vp    rstb  ref   vdda sg13_hv_pmos w=4u l=0.6u ng=1

* bottom-plate and wire estimates
cw_out  out   vss  60f
cw_ref  ref   vss  5f
cw_vm   vm    vss  5f
cw_vp   vp    vss  5f
cw_ap   ap    vss  3f
cw_mp   mp    vss  3f
cw_sp   sp    vss  5f
cw_sn   sn    vss  5f
cw_an   an    vss  3f
cw_mn   mn    vss  3f
.ends offset_integrator
