* BEGAL bandwidth at VC_MAX in acquisition
* ============================================================================
* bandwidth_acq.sp : frequency response at VC_MAX with ACQ high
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

* the one change from bandwidth.sp: the offset loop in acquisition, so that
* its wide crossing puts a high-pass of a few MHz under the 20 MHz reference
vpdn   pd_n_s    0  {vddl}
vrst   int_rst_s 0  0
vacq   acq_s     0  {vddl}
xbpd   pd_n      pd_n_s    vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s vddl 0 sg13g2_buf_1
xbacq  acq       acq_s     vddl 0 sg13g2_buf_1
vagcm  agc_mode_s  0  0
vagcs  agc_start_s 0  0
xbagm  agc_mode  agc_mode_s  vddl 0 sg13g2_buf_1
xbags  agc_start agc_start_s vddl 0 sg13g2_buf_1

* 100 ohm differential source at 1.4 V CM, 1 V differential for AC
vsp    srcp  0  dc 1.4 ac 0.5
vsn    srcn  0  dc 1.4 ac -0.5
rsp    srcp  inp  50
rsn    srcn  inn  50

.control
ac dec 50 1e6 5e9
let gdb = db(v(loadp) - v(loadn))
wrdata bandwidth.txt gdb
* the response's peak and where it is, against the 20 MHz reference
meas ac peak_db max gdb
meas ac f_peak max_at gdb
let f_peak_mhz = f_peak/1e6
echo "f_peak_mhz = $&f_peak_mhz"
.endc
.end
