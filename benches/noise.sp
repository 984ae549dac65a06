* BEGAL input-referred noise at 100 MHz, VC_MAX, in hold
* ============================================================================
* noise.sp : input-referred noise at 100 MHz, VC_MAX
* ============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.include ../ip/begal.spice
.include harness.inc
.include hold.inc

* one differential source, CM 1.4 V; the 50 ohm source resistors are noiseless
vcm    srcn  0     1.4
vin    srcp  srcn  dc 0 ac 1
rsp    srcp  inp   50 noisy=0
rsn    srcn  inn   50 noisy=0

.control
noise v(loadp, loadn) vin dec 10 100e6 100e6
setplot noise1
let vn_in_nv = 1e9*inoise_spectrum 
let vn_out_nv = 1e9*onoise_spectrum 
echo "vn_out_nv = $&vn_out_nv"
echo "vn_in_nv = $&vn_in_nv"
.endc
.end
