* BEGAL wake-up: EN to settled amplitude and offset, at VC_MAX and VC_MIN
* ============================================================================
* wakeup.sp : wake-up time with the sequencer, 1010 preamble, 10 mV offset
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.include ../ip/begal.spice
.include harness.inc
.include seq_cosim.inc

* 125 MHz clock, 50 ps edges, 50 ohm source; RST_N released at 10 ns
vclk   clk_s  0  pulse(0 {vddl} 0 50p 50p 3.95n 8n)
rclk   clk_s  clk  50
vrstn  rst_n  0  pwl(0 0 10n 0 10.05n {vddl})
vreacq reacq  0  0

* EN rises at 20.3 ns, off the clock grid
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})

xseq   clk rst_n en reacq pd_n int_rst acq ready vddl 0  seq_cosim

* 1.244 Gb/s 1010 preamble, 14 mVppd differential (~300 mVppd out at VC_MAX),
* with a 10 mV differential input offset; 100 ohm source, 50 ps edges
.param tbit = {1/1.244e9}
vsp    srcp  0  pulse({1.4 + 0.005 - 0.0035} {1.4 + 0.005 + 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})
vsn    srcn  0  pulse({1.4 - 0.005 + 0.0035} {1.4 - 0.005 - 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})
rsp    srcp  inp  50
rsn    srcn  inn  50

vwmin  wmin  0  {vc_min}
rwmin  wmin  0  1meg

.control
shell rm -f wake_max.txt wake_min.txt
op
let vlow = v(wmin)
set vcmin = $&vlow
save v(loadp) v(loadn) v(outp) v(outn) v(en) v(xdut.ctl) v(xdut.vref)
tran 20p 2.2u 0 40p
let vload = v(loadp) - v(loadn)
let vpins = v(outp) - v(outn)
let ven = v(en)
wrdata wake_max.txt vload vpins ven
let excursion = v(xdut.ctl) - v(xdut.vref)
meas tran ctl_max_max max excursion from=200n to=2.2u
meas tran ctl_min_max min excursion from=200n to=2.2u
alter vvc dc = $vcmin
tran 20p 2.2u 0 40p
let vload = v(loadp) - v(loadn)
let vpins = v(outp) - v(outn)
let ven = v(en)
wrdata wake_min.txt vload vpins ven
let excursion = v(xdut.ctl) - v(xdut.vref)
meas tran ctl_max_min max excursion from=200n to=2.2u
meas tran ctl_min_min min excursion from=200n to=2.2u
.endc
.end
