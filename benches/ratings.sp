* BEGAL operating point: CM alignment, servo sinks, worst device voltages
* ============================================================================
* ratings.sp : CM alignment, servo sinks, worst |VGS| and |VDS|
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

* enabled in hold, then power-down at 300 ns (INT_RST rises with PD_N low)
vpdn   pd_n_s    0  pwl(0 {vddl} 300n {vddl} 300.05n 0)
vrst   int_rst_s 0  pwl(0 0 300n 0 300.05n {vddl})
vacq   acq_s     0  0
xbpd   pd_n      pd_n_s    vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s vddl 0 sg13g2_buf_1
xbacq  acq       acq_s     vddl 0 sg13g2_buf_1
vagcm  agc_mode_s  0  0
vagcs  agc_start_s 0  0
xbagm  agc_mode  agc_mode_s  vddl 0 sg13g2_buf_1
xbags  agc_start agc_start_s vddl 0 sg13g2_buf_1

.control
shell rm -f on.txt off.txt
op
let gate_cm_v = (v(xdut.gp) + v(xdut.gn))/2
let ls_cm_err_mv = 1000*((v(xdut.lsp) + v(xdut.lsn))/2 - gate_cm_v)
let pins_cm_v = (v(outp) + v(outn))/2
let s1_cm_v = (v(xdut.s1p) + v(xdut.s1n))/2
let sink_p_ua = 1e6*@n.xdut.xcms.xmsp.nsg13_hv_nmos[ids]
let sink_n_ua = 1e6*@n.xdut.xcms.xmsn.nsg13_hv_nmos[ids]
let gate_cm_err_mv = 1000*(gate_cm_v - 1.4)
echo "gate_cm_v = $&gate_cm_v"
echo "gate_cm_err_mv = $&gate_cm_err_mv"
echo "ls_cm_err_mv = $&ls_cm_err_mv"
echo "s1_cm_v = $&s1_cm_v"
echo "pins_cm_v = $&pins_cm_v"
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
show n : vgs vds > on.txt
tran 1n 1u
show n : vgs vds > off.txt
.endc
.end
