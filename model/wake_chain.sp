* BEGAL model bench: transistor wake-up at VC_MAX, one copy with the sequencer
* ============================================================================
* wake_chain.sp : EN to settled amplitude and offset, 1.3 us
* ============================================================================
* benches/wakeup.sp's stimulus and its VC_MAX copy, shortened to 1.3 us (the
* wake measure needs 1 us after EN). seq_cosim_run.inc is
* benches/seq_cosim.inc with the project's root written in by
* model/model_bench.py, which runs this deck in the sign-off run folder.

.include header.spice
.include cells.spice
.include begal_top.spice
.include params.inc
.include stdcell.inc
.include seq_cosim_run.inc

vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

* 125 MHz clock, 50 ps edges, 50 ohm source; RST_N released at 10 ns
vclk   clk_s  0  pulse(0 {vddl} 0 50p 50p 3.95n 8n)
rclk   clk_s  clk  50
vrstn  rst_n  0  pwl(0 0 10n 0 10.05n {vddl})
vreacq reacq  0  0
vagcen agc_en 0  0

* EN rises at 20.3 ns, off the clock grid
ven    en     0  pwl(0 0 20.3n 0 20.35n {vddl})

xseq   clk rst_n en reacq agc_en pd_n int_rst acq ready agc_mode agc_start vddl 0  seq_cosim

* 1.244 Gb/s 1010 preamble, 14 mVppd differential, on the input offset vos_in
vsp    srcp  0  pulse({1.4 + vos_in/2 - 0.0035} {1.4 + vos_in/2 + 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})
vsn    srcn  0  pulse({1.4 - vos_in/2 + 0.0035} {1.4 - vos_in/2 - 0.0035} 0 50p 50p {tbit - 50p} {2*tbit})

iref   0     iref  100u
rref   iref  0     1meg
vvc    vcs   0     {vc_max}
rvc    vcs   vc    1k
rsp    srcp  inp   50
rsn    srcn  inn   50
ccp    outp  loadp 100p
ccn    outn  loadn 100p
rlp    loadp 0     1k
rln    loadn 0     1k
clp    loadp 0     100f
cln    loadn 0     100f
xdut   inp inn outp outn vc iref pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal

.control
shell rm -f wake_chain.txt
save v(loadp) v(loadn) v(outp) v(outn) v(en) v(acq)
* the transient at reltol 1e-3 (the header's 1e-4 before it), steps up to
* 1 ns where the error allows: doc/failures.md, CI time, gives its figures
* against 1e-4 and 40 ps steps
option reltol=1e-3
tran 20p 1.3u 0 1n
let ven = v(en)
let vload = v(loadp) - v(loadn)
let vpins = v(outp) - v(outn)
let vcm = (v(loadp) + v(loadn))/2
let vacq = v(acq)
wrdata wake_chain.txt vload vpins ven vcm vacq
.endc
.end
