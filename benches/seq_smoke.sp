seq_smoke: sequencer through d_cosim, wake-up, REACQ and power-down timing
* ============================================================================
* seq_smoke.sp : sequencer co-simulation edges against EN and CLK
* ============================================================================
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include benches/begal_params.sp
.include benches/seq_cosim.inc

.param tclk=8n
* supplies
vvss  vss  0 0
vvddl vddl 0 {vddl}

* CLK 125 MHz, 50 ps edges, 50 ohm source
vclk clk_s vss pulse(0 {vddl} 0 50p 50p {tclk/2-50p} {tclk})
rclk clk_s clk 50
* RST_N released at 20 ns; EN up at 50.3 ns (off the clock grid)
vrst rst_n vss pwl(0 0 20n 0 20.05n {vddl})
ven  en    vss pwl(0 0 50.3n 0 50.35n {vddl} 1000.3n {vddl} 1000.35n 0)
* REACQ pulse in HOLD (30 ns)
vreacq reacq vss pwl(0 0 700.3n 0 700.35n {vddl} 730.3n {vddl} 730.35n 0)
vagcen agc_en vss  0

xseq clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl vss seq_cosim
* logic shifter input loads
cl1 pd_n    vss 5f
cl2 int_rst vss 5f
cl3 acq     vss 5f
cl4 ready   vss 5f

.save v(en) v(reacq) v(pd_n) v(int_rst) v(acq) v(ready) v(vddl)
.tran 10p 1100n

.control
run
let vth = 0.5*v(vddl)[0]
* a missed edge keeps -1 and is counted
foreach m t_en t_en_off t_req t_pd_on t_pd_off t_rst_dn t_rst_up t_acq1_u t_acq1_d t_acq2_u t_acq2_d t_rdy1_u t_rdy1_d t_rdy2_u t_rdy2_d
  let $m = -1
end
meas tran t_en     when v(en)=vth      rise=1
meas tran t_en_off when v(en)=vth      fall=1
meas tran t_req    when v(reacq)=vth   rise=1
meas tran t_pd_on  when v(pd_n)=vth    rise=1
meas tran t_pd_off when v(pd_n)=vth    fall=1
meas tran t_rst_dn when v(int_rst)=vth fall=1
meas tran t_rst_up when v(int_rst)=vth rise=1 td=900n
meas tran t_acq1_u when v(acq)=vth     rise=1
meas tran t_acq1_d when v(acq)=vth     fall=1
meas tran t_acq2_u when v(acq)=vth     rise=2
meas tran t_acq2_d when v(acq)=vth     fall=2
meas tran t_rdy1_u when v(ready)=vth   rise=1
meas tran t_rdy1_d when v(ready)=vth   fall=1
meas tran t_rdy2_u when v(ready)=vth   rise=2
meas tran t_rdy2_d when v(ready)=vth   fall=2
* every output's level at the start (after reset) and at the end (off)
meas tran pd_start  find v(pd_n)    at=10n
meas tran rst_start find v(int_rst) at=10n
meas tran acq_start find v(acq)     at=10n
meas tran rdy_start find v(ready)   at=10n
meas tran pd_end    find v(pd_n)    at=1090n
meas tran rst_end   find v(int_rst) at=1090n
meas tran acq_end   find v(acq)     at=1090n
meas tran rdy_end   find v(ready)   at=1090n

let missing_edges = 0
foreach m t_en t_en_off t_req t_pd_on t_pd_off t_rst_dn t_rst_up t_acq1_u t_acq1_d t_acq2_u t_acq2_d t_rdy1_u t_rdy1_d t_rdy2_u t_rdy2_d
  let missing_edges = missing_edges + ($m lt 0)
end
let tck = 8e-9
let sync_clocks    = (t_pd_on - t_en)/tck
let settle_clocks  = (t_acq1_u - t_pd_on)/tck
let acq_clocks     = (t_acq1_d - t_acq1_u)/tck
let reacq_clocks   = (t_acq2_d - t_acq2_u)/tck
let reacq_sync_clk = (t_acq2_u - t_req)/tck
let off_clocks     = (t_pd_off - t_en_off)/tck
let t_en_pd_ns     = (t_pd_on - t_en)*1e9
let t_en_rst_ns    = (t_rst_dn - t_en)*1e9
let t_en_acq_ns    = (t_acq1_u - t_en)*1e9
let t_en_hold_ns   = (t_acq1_d - t_en)*1e9
let t_en_ready_ns  = (t_rdy1_u - t_en)*1e9
let t_req_acq_ns   = (t_acq2_u - t_req)*1e9
let t_req_ready_ns = (t_rdy2_u - t_req)*1e9
let t_off_pd_ns    = (t_pd_off - t_en_off)*1e9
let t_off_rst_ns   = (t_rst_up - t_en_off)*1e9
let t_off_ready_ns = (t_rdy2_d - t_en_off)*1e9
let t_rst_acq_ps   = (t_acq1_u - t_rst_dn)*1e12
let t_rdy_acq_ps   = (t_acq1_d - t_rdy1_u)*1e12
* wrong levels: reset state before EN and after EN low, and the edge order
let lo = 0.1*v(vddl)[0]
let hi = 0.9*v(vddl)[0]
let level_errors = missing_edges + (pd_start gt lo) + (rst_start lt hi) + (acq_start gt lo) + (rdy_start gt lo)
let level_errors = level_errors + (pd_end gt lo) + (rst_end lt hi) + (acq_end gt lo) + (rdy_end gt lo)
let level_errors = level_errors + (abs(t_rst_acq_ps) gt 100) + (abs(t_rdy_acq_ps) gt 100)
let level_errors = level_errors + (abs(t_rdy1_d - t_acq2_u) gt 100p) + (t_rst_up lt t_en_off)
echo "sync_clocks = $&sync_clocks"
echo "settle_clocks = $&settle_clocks"
echo "acq_clocks = $&acq_clocks"
echo "reacq_clocks = $&reacq_clocks"
echo "reacq_sync_clocks = $&reacq_sync_clk"
echo "off_clocks = $&off_clocks"
echo "t_en_pd_ns = $&t_en_pd_ns"
echo "t_en_rst_ns = $&t_en_rst_ns"
echo "t_en_acq_ns = $&t_en_acq_ns"
echo "t_en_hold_ns = $&t_en_hold_ns"
echo "t_en_ready_ns = $&t_en_ready_ns"
echo "t_req_acq_ns = $&t_req_acq_ns"
echo "t_req_ready_ns = $&t_req_ready_ns"
echo "t_off_pd_ns = $&t_off_pd_ns"
echo "t_off_rst_ns = $&t_off_rst_ns"
echo "t_off_ready_ns = $&t_off_ready_ns"
echo "missing_edges = $&missing_edges"
echo "level_errors = $&level_errors"
.endc
.end
