* BEGAL mode change: VC inside the IP while AGC_EN toggles in HOLD
* ============================================================================
* mode_change.sp : vci's move between an AGC_EN edge and the next ACQ
* ============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.param acq_cycles = 8
.include ../ip/begal.spice

* supplies
vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

.include seq_cosim.inc

* 125 MHz clock, 50 ps edges, 50 ohm source; RST_N released at 10 ns
vclk   clk_s  0  pulse(0 {vddl} 0 50p 50p 3.95n 8n)
rclk   clk_s  clk  50
vrstn  rst_n  0  pwl(0 0 10n 0 10.05n {vddl})
vreacq reacq  0  0

* EN at 20.3 ns wakes in manual mode (ACQ 168 to 232 ns). AGC_EN rises in
* HOLD at 300.3 ns and falls in HOLD, after the AGC's ACQ, at 600.3 ns.
.param t_up = 300.3n
.param t_down = 600.3n
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})
vagcen agc_en 0  pwl(0 0 {t_up} 0 {t_up + 50p} {vddl} {t_down} {vddl} {t_down + 50p} 0)

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* 1.244 Gb/s 1010 preamble, 100 mVppd differential, 50 ps edges
.param tbit = {1/1.244e9}
vsp    srcp  0  pulse(1.425 1.375 0 50p 50p {tbit - 50p} {2*tbit})
vsn    srcn  0  pulse(1.375 1.425 0 50p 50p {tbit - 50p} {2*tbit})
rsp    srcp  inp  50
rsn    srcn  inn  50

* reference, VC pin at VC_MIN through 1 k, load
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

.control
save v(xdut.vci) v(acq) v(agc_mode) v(vddl)
tran 50p 700n 0 100p

* each ACQ's start: 2nd (AGC_EN up) and 4th (AGC_EN down) rise of ACQ;
* the wake-up's ACQ is the 1st, the AGC's own the 3rd only if a mode
* change restarted it, so the rises are found after each edge
let half = v(vddl)[0]/2
let t_acq_up = -1
let t_acq_down = -1
meas tran t_acq_up when v(acq)=$&half rise=1 td=300.3n
meas tran t_acq_down when v(acq)=$&half rise=1 td=600.3n

let vc_up0 = -1
let vc_up_max = -1
let vc_up_min = -1
let vc_down0 = -1
let vc_down_max = -1
let vc_down_min = -1
meas tran vc_up0 find v(xdut.vci) at=300.3n
meas tran vc_up_max max v(xdut.vci) from=300.3n to=$&t_acq_up
meas tran vc_up_min min v(xdut.vci) from=300.3n to=$&t_acq_up
meas tran vc_down0 find v(xdut.vci) at=600.3n
meas tran vc_down_max max v(xdut.vci) from=600.3n to=$&t_acq_down
meas tran vc_down_min min v(xdut.vci) from=600.3n to=$&t_acq_down

* the mode must have changed at each ACQ, or no figure is printed
let t_mode_up = t_acq_up + 20n
let t_mode_down = t_acq_down + 20n
let mode_up = -1
let mode_down = -1
meas tran mode_up find v(agc_mode) at=$&t_mode_up
meas tran mode_down find v(agc_mode) at=$&t_mode_down

let up_mv = 1000*abs(vc_up_max - vc_up0)
if abs(vc_up_min - vc_up0) > abs(vc_up_max - vc_up0)
  let up_mv = 1000*abs(vc_up_min - vc_up0)
end
let down_mv = 1000*abs(vc_down_max - vc_down0)
if abs(vc_down_min - vc_down0) > abs(vc_down_max - vc_down0)
  let down_mv = 1000*abs(vc_down_min - vc_down0)
end
let vc_step_mv = up_mv
if down_mv > up_mv
  let vc_step_mv = down_mv
end
let wait_up_ns = 1e9*(t_acq_up - 300.3e-9)
let wait_down_ns = 1e9*(t_acq_down - 600.3e-9)
echo "vc_before_up_v = $&vc_up0"
echo "vc_before_down_v = $&vc_down0"
echo "wait_up_ns = $&wait_up_ns"
echo "wait_down_ns = $&wait_down_ns"
echo "vc_up_mv = $&up_mv"
echo "vc_down_mv = $&down_mv"
if mode_up > half
  if mode_down < half
    echo "vc_step_mv = $&vc_step_mv"
  else
    echo "mode_change: AGC_MODE still high after AGC_EN fell"
  end
else
  echo "mode_change: AGC_MODE still low after AGC_EN rose"
end
.endc
.end
