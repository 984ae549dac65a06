* BEGAL model bench: stage 1 and the level shifter at the chain's common modes
* ============================================================================
* stage1_block.sp : stage-1 and follower gain against VC, poles, gm cell
* ============================================================================
* Stage 1 from the 100 ohm source through offset_gm's R_IN, its output CM
* held by cm_servo, the followers loaded by stage 2's gates: the chain up to
* stage 2's input. The integrator output sits on ref, its hold value with no
* offset; at the preamble's fundamental (f_pre) the deck also gives the
* followers' output per volt of ctl - ref, through the gm cell. Run by
* model/model_bench.py in the sign-off run folder.

.include header.spice
.include cells.spice
.include params.inc

vdda   vdda  0  {vdd}

* reference current from its own source; bias enabled
iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0     0
vpdb   pdb   0     {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* control voltage through 1 k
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

* 100 ohm differential source at 1.4 V CM, 1 V differential for AC
vsp    srcp  0  dc 1.4 ac 0.5
vsn    srcn  0  dc 1.4 ac -0.5
rsp    srcp  inp  50
rsn    srcn  inn  50

vctl   ctl   vref  dc 0
xgm    inp inn gp gn ctl vref vbn vbp vdda 0          offset_gm
xs1    gp gn s1p s1n vc vbt vdda 0                    gain_stage
xcms   gp gn lsp lsn s1p s1n vbn pd pdb vdda 0        cm_servo
xls    s1p s1n lsp lsn vbn vdda 0                     level_shifter
xs2    lsp lsn s2p s2n vc vbt vdda 0                  gain_stage2

.control
shell rm -f stage1.txt stage1_ac.txt gm1.txt
op
let fpre = v(fpre)*1e9
set fpre = $&fpre
let ls_cm = (v(lsp) + v(lsn))/2
print ls_cm

* VC sweep at 20 MHz
let vlow = v(wmin)
let vhigh = v(wmax)
let vstep = v(wstep)
set vnow = $&vlow
set vend = $&vhigh
let middle = (vlow + vhigh)/2
set vmid = $&middle
set vstep = $&vstep
let steps = floor((vhigh - vlow)/vstep + 0.5)
set nsteps = $&steps
repeat $nsteps
  alter vvc dc = $vnow
  ac lin 1 20e6 20e6
  let s1 = v(s1p) - v(s1n)
  let g_s1 = real(db(s1))
  let g_ls = real(db((v(lsp) - v(lsn))/s1))
  echo "$vnow $&g_s1 $&g_ls" >> stage1.txt
  destroy
  let next = $vnow + $vstep
  set vnow = $&next
end
alter vvc dc = $vend
ac lin 1 20e6 20e6
let s1 = v(s1p) - v(s1n)
let g_s1 = real(db(s1))
let g_ls = real(db((v(lsp) - v(lsn))/s1))
echo "$vend $&g_s1 $&g_ls" >> stage1.txt
destroy

* responses at VC_MAX
ac dec 50 1e6 20e9
let s1 = v(s1p) - v(s1n)
let r_s1 = real(db(s1))
let r_ls = real(db((v(lsp) - v(lsn))/s1))
wrdata stage1_ac.txt r_s1 r_ls
destroy

* at f_pre: followers' output per volt of source EMF, then per volt of ctl
ac lin 1 $fpre $fpre
let a1_re = real(v(lsp) - v(lsn))
let a1_im = imag(v(lsp) - v(lsn))
print a1_re a1_im
destroy
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vctl[acmag] = 1
ac lin 1 $fpre $fpre
let g1_re = real(v(lsp) - v(lsn))
let g1_im = imag(v(lsp) - v(lsn))
print g1_re g1_im
destroy
alter @vctl[acmag] = 0

* both stages' capacitance on VC at mid-window, 1 MHz
alter vvc dc = $vmid
alter @vvc[acmag] = 1
ac lin 1 1e6 1e6
let c_vc = imag(-i(vvc)/v(vc))/(2*pi*1e6)
print c_vc
destroy
alter @vvc[acmag] = 0
alter vvc dc = $vend

* gm cell: gate difference against ctl - ref
dc vctl -0.6 0.6 0.01
let gates = v(gp) - v(gn)
wrdata gm1.txt gates
.endc
.end
