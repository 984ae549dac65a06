* BEGAL sleep and wake: the load's common mode at a second wake-up
* ============================================================================
* sleep_wake.sp : load CM after a 10 us power-down, pins' drift asleep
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

* the sequencer's timing at 125 MHz: SETTLE 16 clocks, ACQ 30, then HOLD
.param tclk   = 8n
.param tedge  = 50p
.param tsleep = 1.5u
.param twake  = 11.5u
.param tacq   = {16*tclk}
.param thold  = {46*tclk}

* awake from the start, asleep from tsleep to twake (PD_N low, INT_RST high
* as in OFF), then SETTLE, ACQ and HOLD again
vpdn   pd_n_s    0  pwl(0 {vddl} {tsleep} {vddl} {tsleep+tedge} 0
+                       {twake} 0 {twake+tedge} {vddl})
vrst   int_rst_s 0  pwl(0 {vddl} {tacq} {vddl} {tacq+tedge} 0
+                       {tsleep} 0 {tsleep+tedge} {vddl}
+                       {twake+tacq} {vddl} {twake+tacq+tedge} 0)
vacq   acq_s     0  pwl(0 0 {tacq} 0 {tacq+tedge} {vddl} {thold} {vddl} {thold+tedge} 0
+                       {twake+tacq} 0 {twake+tacq+tedge} {vddl}
+                       {twake+thold} {vddl} {twake+thold+tedge} 0)
xbpd   pd_n      pd_n_s    vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s vddl 0 sg13g2_buf_1
xbacq  acq       acq_s     vddl 0 sg13g2_buf_1

* manual VC: AGC_MODE and AGC_START low
vagcm  agc_mode_s  0  0
vagcs  agc_start_s 0  0
xbagm  agc_mode  agc_mode_s  vddl 0 sg13g2_buf_1
xbags  agc_start agc_start_s vddl 0 sg13g2_buf_1

.control
save v(outp) v(outn) v(loadp) v(loadn)
tran 1n 12.5u 0 20n
let pins_cm = (v(outp) + v(outn))/2
let load_cm = (v(loadp) + v(loadn))/2

* the sleep's last 5 us: the pins' mean slope between 100 ns windows
* centred 4.9 us apart. meas keeps only 7 digits, too few for a drift of
* pA into 100 pF, so the windows are averaged from the vectors.
let pins_early = 1e9
let pins_late  = 1e9
let early = (time ge 6.5u) * (time le 6.6u)
let late  = (time ge 11.4u) * (time le 11.5u)
let pins_early = mean(pins_cm*early)/mean(early)
let pins_late  = mean(pins_cm*late)/mean(late)

* sleep entry and second wake-up: the load's CM, largest each way
let sleep_high = 1e9
let sleep_low  = 1e9
let load_high  = 1e9
let load_low   = 1e9
meas tran sleep_high max load_cm from=1.5u to=2.5u
meas tran sleep_low  min load_cm from=1.5u to=2.5u
meas tran load_high  max load_cm from=11.5u to=12.5u
meas tran load_low   min load_cm from=11.5u to=12.5u

if pins_early > 1e8 or pins_late > 1e8 or sleep_high > 1e8 or sleep_low > 1e8 or load_high > 1e8 or load_low > 1e8
  echo "sleep_wake: a measure failed"
  quit 1
end
let pins_drift_mv_per_us = 1000*(pins_late - pins_early)/4.9
let sleep_cm_mv = 1000*abs(sleep_high)
if abs(sleep_low) > abs(sleep_high)
  let sleep_cm_mv = 1000*abs(sleep_low)
end
let load_cm_mv = 1000*abs(load_high)
if abs(load_low) > abs(load_high)
  let load_cm_mv = 1000*abs(load_low)
end
echo "pins_drift_mv_per_us = $&pins_drift_mv_per_us"
echo "sleep_cm_mv = $&sleep_cm_mv"
echo "load_cm_mv = $&load_cm_mv"
.endc
.end
