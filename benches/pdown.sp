* BEGAL power-down current, enabled then disabled
* ============================================================================
* pdown.sp : supply current after power-down, IREF excluded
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

* quiet 100 ohm differential source at 1.4 V CM
vsp    srcp  0  1.4
vsn    srcn  0  1.4
rsp    srcp  inp  50
rsn    srcn  inn  50
* enabled, then PD_N falls at 300 ns; INT_RST rises with it as in OFF
vpdn   pd_n_s    0  pwl(0 {vddl} 300n {vddl} 300.05n 0)
vrst   int_rst_s 0  pwl(0 0 300n 0 300.05n {vddl})
vacq   acq_s     0  0
xbpd   pd_n      pd_n_s    vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s vddl 0 sg13g2_buf_1
xbacq  acq       acq_s     vddl 0 sg13g2_buf_1
* manual VC: AGC_MODE and AGC_START low
vagcm  agc_mode_s  0  0
vagcs  agc_start_s 0  0
xbagm  agc_mode  agc_mode_s  vddl 0 sg13g2_buf_1
xbags  agc_start agc_start_s vddl 0 sg13g2_buf_1

.control
* the pins are open in power-down; the followers' sources float up towards
* VDDA - Vth in subthreshold, and the current is read late, from 28 us, so
* that no such tail is counted
tran 2n 30u 0 50n
meas tran ia_on avg i(vdda) from=200n to=300n
meas tran ia avg i(vdda) from=28u to=30u
meas tran il avg i(vddl) from=28u to=30u
let i_pd_ua = -1e6*(ia + il)
let i_on_ma = -1e3*ia_on
echo "i_on_ma = $&i_on_ma"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
