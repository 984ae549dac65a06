* BEGAL loop stability: Tian's loop-gain probe in two copies of the top
* ============================================================================
* stability.sp : phase margins of the offset loop and the CM servo
* ============================================================================
* Copy a takes the probe's voltage injection and copy b its current
* injection, so one AC run gives both halves of Tian's formula. A loop is
* broken at the node x between its driver and its load, with the probe
* written vprobe x drv and the current injected into x.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.include ../ip/begal.spice
.include begal_loops.inc

vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}
vvc    vcs   0  {vc_max}

* static controls through kit buffers: hold, or acquisition when vacq is up
vpdn   pd_n_s    0  {vddl}
vrst   int_rst_s 0  0
vacq   acq_s     0  0
xbpd   pd_n      pd_n_s    vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s vddl 0 sg13g2_buf_1
xbacq  acq       acq_s     vddl 0 sg13g2_buf_1

vwmin  wmin  0  {vc_min}
vwmax  wmax  0  {vc_max}
rwmin  wmin  0  1meg
rwmax  wmax  0  1meg

* copy a
iref_a  0 iref_a 100u
rref_a  iref_a 0 1meg
rvc_a   vcs vc_a 1k
vsp_a   srcp_a 0 1.4
vsn_a   srcn_a 0 1.4
rsp_a   srcp_a inp_a 50
rsn_a   srcn_a inn_a 50
ccp_a   outp_a loadp_a 100p
ccn_a   outn_a loadn_a 100p
rlp_a   loadp_a 0 1k
rln_a   loadn_a 0 1k
clp_a   loadp_a 0 100f
cln_a   loadn_a 0 100f
xa  inp_a inn_a outp_a outn_a vc_a iref_a pd_n int_rst acq vdda vddl 0
+    ctl_a ctl_drv_a lsp_a lsn_a lsx_p_a lsx_n_a  begal_loops
vol_a   ctl_a   ctl_drv_a dc 0 ac 0
iol_a   0 ctl_a   dc 0 ac 0
vcp_a   lsx_p_a lsp_a dc 0 ac 0
vcn_a   lsx_n_a lsn_a dc 0 ac 0
icp_a   0 lsx_p_a dc 0 ac 0
icn_a   0 lsx_n_a dc 0 ac 0

* copy b
iref_b  0 iref_b 100u
rref_b  iref_b 0 1meg
rvc_b   vcs vc_b 1k
vsp_b   srcp_b 0 1.4
vsn_b   srcn_b 0 1.4
rsp_b   srcp_b inp_b 50
rsn_b   srcn_b inn_b 50
ccp_b   outp_b loadp_b 100p
ccn_b   outn_b loadn_b 100p
rlp_b   loadp_b 0 1k
rln_b   loadn_b 0 1k
clp_b   loadp_b 0 100f
cln_b   loadn_b 0 100f
xb  inp_b inn_b outp_b outn_b vc_b iref_b pd_n int_rst acq vdda vddl 0
+    ctl_b ctl_drv_b lsp_b lsn_b lsx_p_b lsx_n_b  begal_loops
vol_b   ctl_b   ctl_drv_b dc 0 ac 0
iol_b   0 ctl_b   dc 0 ac 0
vcp_b   lsx_p_b lsp_b dc 0 ac 0
vcn_b   lsx_n_b lsn_b dc 0 ac 0
icp_b   0 lsx_p_b dc 0 ac 0
icn_b   0 lsx_n_b dc 0 ac 0

.control
op
let vlow = v(wmin)
let vhigh = v(wmax)
let vhi = v(vddl)
set vcmin = $&vlow
set vcmax = $&vhigh
set high = $&vhi
set worst = 360

* offset loop, broken at the OTA's output, at each VC in acquisition and hold
alter vol_a ac = 1
alter iol_b ac = 1
alter vacq dc = $high
alter vvc dc = $vcmax
ac dec 20 100 10e9
let t = -1/(1-1/(2*(i(vol_a)*v(ctl_b) - v(ctl_a)*i(vol_b)) + v(ctl_a) + i(vol_b)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 cross=last
meas ac phase find tph when tdb=0 cross=last
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
let ugf_mhz = ugf/1e6
echo "pm_acq_max = $&margin"
echo "ugf_mhz_acq_max = $&ugf_mhz"
if margin < $worst
  set worst = $&margin
end

alter vacq dc = $high
alter vvc dc = $vcmin
ac dec 20 100 10e9
let t = -1/(1-1/(2*(i(vol_a)*v(ctl_b) - v(ctl_a)*i(vol_b)) + v(ctl_a) + i(vol_b)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 cross=last
meas ac phase find tph when tdb=0 cross=last
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
let ugf_mhz = ugf/1e6
echo "pm_acq_min = $&margin"
echo "ugf_mhz_acq_min = $&ugf_mhz"
if margin < $worst
  set worst = $&margin
end

alter vacq dc = 0
alter vvc dc = $vcmax
ac dec 20 100 10e9
let t = -1/(1-1/(2*(i(vol_a)*v(ctl_b) - v(ctl_a)*i(vol_b)) + v(ctl_a) + i(vol_b)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 cross=last
meas ac phase find tph when tdb=0 cross=last
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
let ugf_mhz = ugf/1e6
echo "pm_hold_max = $&margin"
echo "ugf_mhz_hold_max = $&ugf_mhz"
if margin < $worst
  set worst = $&margin
end

alter vacq dc = 0
alter vvc dc = $vcmin
ac dec 20 100 10e9
let t = -1/(1-1/(2*(i(vol_a)*v(ctl_b) - v(ctl_a)*i(vol_b)) + v(ctl_a) + i(vol_b)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 cross=last
meas ac phase find tph when tdb=0 cross=last
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
let ugf_mhz = ugf/1e6
echo "pm_hold_min = $&margin"
echo "ugf_mhz_hold_min = $&ugf_mhz"
if margin < $worst
  set worst = $&margin
end

alter vol_a ac = 0
alter iol_b ac = 0

* CM servo, broken at its level-shifter inputs, injected on both sides
alter vacq dc = 0
alter vvc dc = $vcmax
alter vcp_a ac = 1
alter vcn_a ac = 1
alter icp_b ac = 1
alter icn_b ac = 1
ac dec 20 100 10e9
let t = -1/(1-1/(2*(i(vcp_a)*v(lsx_p_b) - v(lsx_p_a)*i(vcp_b)) + v(lsx_p_a) + i(vcp_b)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 cross=last
meas ac phase find tph when tdb=0 cross=last
meas ac dc_gain_db find tdb at=100
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
let ugf_mhz = ugf/1e6
echo "pm_servo = $&margin"
echo "ugf_servo_mhz = $&ugf_mhz"
if margin < $worst
  set worst = $&margin
end
echo "pm_min_deg = $worst"
.endc
.end
