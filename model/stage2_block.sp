* BEGAL model bench: stage 2, post_amp and buffer at the chain's common modes
* ============================================================================
* stage2_block.sp : stage-2, post_amp and buffer gains, poles, second gm cell
* ============================================================================
* Stage 2 driven at the followers' output CM that stage1_block.sp found
* (ls_cm), loaded by offset_gm2 and post_amp, the buffer into the harness
* load, the offset integrator's sense inputs in hold and the AGC detector:
* the chain from stage 2's input to the load. The gm cell's ctl sits on ref; at the preamble's
* fundamental (f_pre) the deck also gives the pins per volt of ctl - ref.
* Run by model/model_bench.py in the sign-off run folder.

.include header.spice
.include cells.spice
.include params.inc

vdda   vdda  0  {vdd}

iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0     0
vpdb   pdb   0     {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

vvc    vcs   0     {vc_max}
rvc    vcs   vc    1k

* window and step, read back in the control section
vwmin  wmin  0  {vc_min}
vwmax  wmax  0  {vc_max}
vwstep wstep 0  {vc_step}
rwmin  wmin  0  1meg
rwmax  wmax  0  1meg
rwstep wstep 0  1meg

* the preamble's fundamental in GHz, read back in the control section
vfpre  fpre  0  {f_pre/1e9}
rfpre  fpre  0  1meg

* the followers' output, about 1/gm each
vsp    srcp  0  dc {ls_cm} ac 0.5
vsn    srcn  0  dc {ls_cm} ac -0.5
rsp    srcp  lsp  50
rsn    srcn  lsn  50

vctl   ctl   vref  dc 0
xs2    lsp lsn s2p s2n vc vbt vdda 0                  gain_stage2
xgm2   s2p s2n ctl vref vbn vdda 0                    offset_gm2
xpa    s2p s2n pap pan vbn vdda 0                     post_amp
xbuf   pap pan outp outn folp foln vbn vdda vdda 0    out_buffer

* the integrator's sense inputs load the followers' sources, in hold, as in
* the top; its own output (ctli) drives nothing here. The pin switches are
* closed (en on VDDA).
vacq   acq   0     0
vacqb  acqb  0     {vdd}
vrst   rst   0     0
vrstb  rstb  0     {vdd}
xint   folp foln vm vp ctli vref acq acqb rst rstb vdda 0  offset_integrator
xota   vp vm ctli vbp vdda 0                               offset_ota

* the AGC detector's couplings load the pins; its error drives nothing here
xdet   outp outn errp errn vbn vbp rst vdda 0              detector

* harness load a side: 100 pF coupling, then 1 k || 100 fF
ccp    outp  loadp 100p
ccn    outn  loadn 100p
rlp    loadp 0     1k
rln    loadn 0     1k
clp    loadp 0     100f
cln    loadn 0     100f

.control
shell rm -f stage2.txt stage2_ac.txt gm2.txt
op
let fpre = v(fpre)*1e9
set fpre = $&fpre
let pin_cm = (v(outp) + v(outn))/2
print pin_cm

let vlow = v(wmin)
let vhigh = v(wmax)
let vstep = v(wstep)
set vnow = $&vlow
set vend = $&vhigh
set vstep = $&vstep
let steps = floor((vhigh - vlow)/vstep + 0.5)
set nsteps = $&steps
repeat $nsteps
  alter vvc dc = $vnow
  ac lin 1 20e6 20e6
  let s2 = v(s2p) - v(s2n)
  let pa = v(pap) - v(pan)
  let pins = v(outp) - v(outn)
  let g_s2 = real(db(s2/(v(lsp) - v(lsn))))
  let g_pa = real(db(pa/s2))
  let g_buf = real(db((v(loadp) - v(loadn))/pa))
  echo "$vnow $&g_s2 $&g_pa $&g_buf" >> stage2.txt
  destroy
  let next = $vnow + $vstep
  set vnow = $&next
end
alter vvc dc = $vend
ac lin 1 20e6 20e6
let s2 = v(s2p) - v(s2n)
let pa = v(pap) - v(pan)
let g_s2 = real(db(s2/(v(lsp) - v(lsn))))
let g_pa = real(db(pa/s2))
let g_buf = real(db((v(loadp) - v(loadn))/pa))
echo "$vend $&g_s2 $&g_pa $&g_buf" >> stage2.txt
destroy

* responses at VC_MAX; the pins' response is the buffer's own
ac dec 50 1e6 20e9
let s2 = v(s2p) - v(s2n)
let pa = v(pap) - v(pan)
let pins = v(outp) - v(outn)
let r_s2 = real(db(s2/(v(lsp) - v(lsn))))
let r_pa = real(db(pa/s2))
let r_buf = real(db(pins/pa))
let r_load = real(db((v(loadp) - v(loadn))/pins))
wrdata stage2_ac.txt r_s2 r_pa r_buf r_load
destroy

* at f_pre: pins per volt at stage 2's input, then per volt of ctl
ac lin 1 $fpre $fpre
let a2 = (v(outp) - v(outn))/(v(lsp) - v(lsn))
let a2_re = real(a2)
let a2_im = imag(a2)
print a2_re a2_im
destroy
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vctl[acmag] = 1
ac lin 1 $fpre $fpre
let g2_re = real(v(outp) - v(outn))
let g2_im = imag(v(outp) - v(outn))
print g2_re g2_im
destroy
alter @vctl[acmag] = 0

* second gm cell: stage 2's output difference against ctl - ref
dc vctl -0.6 0.6 0.01
let outs = v(s2p) - v(s2n)
wrdata gm2.txt outs
.endc
.end
