* BEGAL supply power, enabled in hold at VC_MAX
* ============================================================================
* power.sp : supply power, enabled, VC_MAX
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

* quiet 100 ohm differential source at 1.4 V CM
vsp    srcp  0  1.4
vsn    srcn  0  1.4
rsp    srcp  inp  50
rsn    srcn  inn  50

.control
tran 1n 1u
meas tran ia avg i(vdda) from=600n to=1u
meas tran il avg i(vddl) from=600n to=1u
let p_on_mw = -1000*(ia*v(vdda)[0] + il*v(vddl)[0])
let ia_ma = -1000*ia
echo "ia_ma = $&ia_ma"
echo "p_on_mw = $&p_on_mw"
.endc
.end
