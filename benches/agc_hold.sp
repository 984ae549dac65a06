* BEGAL AGC hold: droop of vci over the longest burst, from its leakage
* ============================================================================
* agc_hold.sp : net device current into vci in HOLD, AGC mode
* ============================================================================
* vci is forced at three points of the window and the source's current read
* at the operating point. The simulator's rshunt draws current through the
* source, from vci and from every internal node tied to it through a small
* resistance (gate and plate resistors, 11 of them), about 17 pA at 1e12,
* which no device makes. The bench reads the current at rshunt = 1e15 and
* 2e15 and extrapolates to none, so the shunt is excluded. C_vci comes from
* the same source at 1 kHz.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.include ../ip/begal.spice

* supplies
vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

* HOLD in AGC mode: PD_N = 1, INT_RST = 0, ACQ = 0, AGC_MODE = 1, AGC_START = 0
vpdn   pd_n_s      0  {vddl}
vrst   int_rst_s   0  0
vacq   acq_s       0  0
vagcm  agc_mode_s  0  {vddl}
vagcs  agc_start_s 0  0
xbpd   pd_n      pd_n_s      vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s   vddl 0 sg13g2_buf_1
xbacq  acq       acq_s       vddl 0 sg13g2_buf_1
xbagm  agc_mode  agc_mode_s  vddl 0 sg13g2_buf_1
xbags  agc_start agc_start_s vddl 0 sg13g2_buf_1

* quiet 100 ohm differential source at 1.4 V CM
vsp    srcp  0  1.4
vsn    srcn  0  1.4
rsp    srcp  inp  50
rsn    srcn  inn  50

* reference, VC pin at VC_MIN through 1 k (switched off in AGC mode), load
iref   0     iref  100u
rref   iref  0     1meg
vvc    vcs   0     {vc_min}
rvc    vcs   vc    1k
ccp    outp  loadp 100p
ccn    outn  loadn 100p
rlp    loadp 0     1k
rln    loadn 0     1k
clp    loadp 0     100f
cln    loadn 0     100f
xdut   inp inn outp outn vc iref pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

* vci forced
vforce xdut.vci 0 dc 1.4 ac 1

.control
* hold capacitance at mid-window
op
ac lin 1 1k 1k
let c_vci = abs(imag(i(vforce)))/(2*pi*1e3)
let c_vci_pf = 1e12*c_vci
echo "c_vci_pf = $&c_vci_pf"
set c_hold = "$&c_vci"

* device current into vci at each point, the shunt extrapolated out
option rshunt=1e15
alter vforce dc = 1.17
option rshunt=1e15
op
let n_ok = 1
if abs(v(xdut.xagc.n1) - v(vdda)) > 0.05
  let n_ok = 0
end
if abs(v(xdut.xagc.n3) - v(vdda)) > 0.05
  let n_ok = 0
end
if abs(v(xdut.modeh) - v(vdda)) > 0.05
  let n_ok = 0
end
set ok1 = "$&n_ok"
set ia = "$&i(vforce)"
option rshunt=2e15
op
let i_dev = 2*i(vforce) - $ia
let i_fa = 1e15*i_dev
let guard_mv = 1000*(v(xdut.xagc.g) - v(xdut.vci))
let droop = 1000*abs(i_dev)*125e-6/$c_hold
echo "at 1.17 V: device current $&i_fa fA, guard offset $&guard_mv mV, droop $&droop mV"
set d1 = "$&droop"

alter vforce dc = 1.4
option rshunt=1e15
op
let n_ok = 1
if abs(v(xdut.xagc.n1) - v(vdda)) > 0.05
  let n_ok = 0
end
if abs(v(xdut.xagc.n3) - v(vdda)) > 0.05
  let n_ok = 0
end
if abs(v(xdut.modeh) - v(vdda)) > 0.05
  let n_ok = 0
end
set ok2 = "$&n_ok"
set ia = "$&i(vforce)"
option rshunt=2e15
op
let i_dev = 2*i(vforce) - $ia
let i_fa = 1e15*i_dev
let guard_mv = 1000*(v(xdut.xagc.g) - v(xdut.vci))
let droop = 1000*abs(i_dev)*125e-6/$c_hold
echo "at 1.4 V: device current $&i_fa fA, guard offset $&guard_mv mV, droop $&droop mV"
set d2 = "$&droop"

alter vforce dc = 1.62
option rshunt=1e15
op
let n_ok = 1
if abs(v(xdut.xagc.n1) - v(vdda)) > 0.05
  let n_ok = 0
end
if abs(v(xdut.xagc.n3) - v(vdda)) > 0.05
  let n_ok = 0
end
if abs(v(xdut.modeh) - v(vdda)) > 0.05
  let n_ok = 0
end
set ok3 = "$&n_ok"
set ia = "$&i(vforce)"
option rshunt=2e15
op
let i_dev = 2*i(vforce) - $ia
let i_fa = 1e15*i_dev
let guard_mv = 1000*(v(xdut.xagc.g) - v(xdut.vci))
let droop = 1000*abs(i_dev)*125e-6/$c_hold
echo "at 1.62 V: device current $&i_fa fA, guard offset $&guard_mv mV, droop $&droop mV"
set d3 = "$&droop"

* the worst point; no figure if a switch gate was off its rail (the
* operating point fell into a wrong state)
let worst = $d1
if $d2 > worst
  let worst = $d2
end
if $d3 > worst
  let worst = $d3
end
let gates_ok = $ok1 * $ok2 * $ok3
if gates_ok > 0
  echo "droop_mv = $&worst"
else
  echo "agc_hold: switch gates off their rails, no figure"
end
.endc
.end
