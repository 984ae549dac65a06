* BEGAL model bench: the signal path waking from power-down
* ============================================================================
* bias_block.sp : bias, stages, followers and buffer from power-down, 250 ns
* ============================================================================
* The chain's blocks without the offset loop (the gm cells' ctl on ref) and
* without an input offset, the 1010 preamble of the wakeup bench at the
* input. PD_N rises at 10 ns through a kit buffer and the logic shifter, as
* the sequencer drives it. The pins' amplitude against time gives the
* model's bias delay and time constant; the buffer's pin switches stay
* closed (en on VDDA), so the pins show the bias settling alone. Run by
* model/model_bench.py in the sign-off run folder.

.include header.spice
.include cells.spice
.include params.inc
.include stdcell.inc

vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

* PD_N at 10 ns, 50 ps edge, through a kit buffer on VDDL
vpdn   pd_n_s 0  pwl(0 0 10n 0 10.05n {vddl})
xbpd   pd_n   pd_n_s vddl 0 sg13g2_buf_1
xlspd  pd_n   pdb    pd   vddl vdda 0  logic_shifter

iref   0     iref  100u
rref   iref  0     1meg
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

vvc    vcs   0     {vc_max}
rvc    vcs   vc    1k

* 1.244 Gb/s 1010 preamble, 14 mVppd differential, 50 ps edges
vsp    srcp  0  pulse(1.3965 1.4035 0 50p 50p {tbit - 50p} {2*tbit})
vsn    srcn  0  pulse(1.4035 1.3965 0 50p 50p {tbit - 50p} {2*tbit})
rsp    srcp  inp  50
rsn    srcn  inn  50

vctl   ctl   vref  dc 0
xgm    inp inn gp gn ctl vref vbn vbp vdda 0          offset_gm
xs1    gp gn s1p s1n vc vbt vdda 0                    gain_stage
xcms   gp gn lsp lsn s1p s1n vbn pd pdb vdda 0        cm_servo
xls    s1p s1n lsp lsn vbn vdda 0                     level_shifter
xs2    lsp lsn s2p s2n vc vbt vdda 0                  gain_stage2
xgm2   s2p s2n ctl vref vbn vdda 0                    offset_gm2
xpa    s2p s2n pap pan vbn vdda 0                     post_amp
xbuf   pap pan outp outn folp foln vbn vdda vdda 0    out_buffer

* harness load a side: 100 pF coupling, then 1 k || 100 fF
ccp    outp  loadp 100p
ccn    outn  loadn 100p
rlp    loadp 0     1k
rln    loadn 0     1k
clp    loadp 0     100f
cln    loadn 0     100f

.control
shell rm -f bias_wake.txt
save v(outp) v(outn) v(pd_n_s)
tran 10p 250n 0 20p
let vpins = v(outp) - v(outn)
let vpd = v(pd_n_s)
wrdata bias_wake.txt vpins vpd
.endc
.end
