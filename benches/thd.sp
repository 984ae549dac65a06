* BEGAL THD at 400 mVppd output, 100 MHz, mid-range gain, in hold
* ============================================================================
* thd.sp : THD at 400 mVppd out, 100 MHz, mid-range gain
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
.include hold.inc

* 100 ohm differential source at 1.4 V CM; the sine's amplitude is set below
vsp    srcp  0  dc 1.4 ac 0.5  sin(1.4 0.01 100e6)
vsn    srcn  0  dc 1.4 ac -0.5 sin(1.4 -0.01 100e6)
rsp    srcp  inp  50
rsn    srcn  inn  50

* window ends, read back in the control section
vwmin  wmin  0  {vc_min}
vwmax  wmax  0  {vc_max}
rwmin  wmin  0  1meg
rwmax  wmax  0  1meg

* the map and the amplitude step set these; at 0 and 0.4 the bench is the
* specification's: mid-range VC, 400 mVppd. thd_under (dB) moves the
* searched gain that far under mid-range (row thd_loud: 15 dB, where the AGC
* puts its loudest bursts)
.param thd_vc = 0 thd_vppd = 0.4 thd_under = 0
vfix   fixvc 0  {thd_vc}
vppd   tvppd 0  {thd_vppd}
vund   tunder 0 {thd_under}
rfix   fixvc 0  1meg
rppd   tvppd 0  1meg
rund   tunder 0 1meg

.control
* gains at the window's ends, at 100 MHz
op
let vlow = v(wmin)
let vhigh = v(wmax)
let fix = v(fixvc)
let half = v(tvppd)/2
let under = v(tunder)
set under = $&under
set fixed = $&fix
set target = $&half
set lo = $&vlow
set hi = $&vhigh
alter vvc dc = $lo
ac lin 1 100e6 100e6
let g = real(db(v(loadp) - v(loadn)))
set glow = $&g
alter vvc dc = $hi
ac lin 1 100e6 100e6
let g = real(db(v(loadp) - v(loadn)))
set ghigh = $&g
let g = ($glow + $ghigh)/2 - $under
set gmid = $&g

* mid-range VC, halfway in dB between the ends (less thd_under), by
* regula falsi on the bracket [lo, hi] (Illinois: the end kept twice is halved toward the
* target); the gain is nearly linear in dB against VC, so a few steps come
* within 0.002 dB, against 18 halvings of the window before
set glo = $glow
set ghi = $ghigh
set side = 0
let x = ($lo + $hi)/2
set vmid = $&x
repeat 12
  let x = $lo + ($hi - $lo)*($gmid - $glo)/($ghi - $glo)
  set vmid = $&x
  alter vvc dc = $vmid
  ac lin 1 100e6 100e6
  let g = real(db(v(loadp) - v(loadn)))
  if abs(g - $gmid) < 0.002
    break
  end
  if g > $gmid
    set hi = $vmid
    set ghi = $&g
    if $side = 1
      let y = ($glo + $gmid)/2
      set glo = $&y
    end
    set side = 1
  else
    set lo = $vmid
    set glo = $&g
    if $side = -1
      let y = ($ghi + $gmid)/2
      set ghi = $&y
    end
    set side = -1
  end
end
if abs(g - $gmid) >= 0.002
  echo "thd: mid-range VC not found within 0.002 dB in 12 steps"
  quit 1
end

* a fixed VC for the map, with its own small-signal gain
if $fixed > 0
  set vmid = $fixed
  alter vvc dc = $vmid
  ac lin 1 100e6 100e6
  let g = real(db(v(loadp) - v(loadn)))
  set gmid = $&g
end
alter vvc dc = $vmid

* amplitude for the output swing: small-signal first, then again from the
* fundamental the transient gives, since the stages are not linear, until
* the fundamental is within 0.2% of the target (0.02 dB), at most six runs;
* steps of at most 50 ps (200 a period, 22 at the 9th harmonic), traces on
* the 10 ps grid: THD and HD3 agree with 10 ps steps to 0.01 dB at typical
let x = $target/2/10^($gmid/20)
set amp = $&x
repeat 6
  let y = -$amp
  set namp = $&y
  alter @vsp[sin] = [ 1.4 $amp 100e6 ]
  alter @vsn[sin] = [ 1.4 $namp 100e6 ]
  tran 10p 70n 20n 50p
  let vout = v(loadp) - v(loadn)
  let v_s1 = v(xdut.s1p) - v(xdut.s1n)
  let v_ls = v(xdut.lsp) - v(xdut.lsn)
  let v_s2 = v(xdut.s2p) - v(xdut.s2n)
  let v_pa = v(xdut.pap) - v(xdut.pan)
  let v_pins = v(outp) - v(outn)
  linearize vout v_s1 v_ls v_s2 v_pa v_pins
  let w = 2*pi*100e6*time
  let c1 = 2*mean(vout*cos(w))
  let s1 = 2*mean(vout*sin(w))
  let h1 = sqrt(c1^2 + s1^2)
  let x = $amp * $target/h1
  let miss = abs(h1/$target - 1)
  set amp = $&x
  if miss < 0.002
    break
  end
end

* THD of the last run: harmonics 2 to 9 against the fundamental, over the
* five whole periods from 20 ns to 70 ns (h1, hd3_dbc, thd)
.include thd_harmonics.inc

* HD3 at each stage's output, to name the stage that limits
let v_load = vout
foreach node s1 ls s2 pa pins
  let a1 = sqrt((2*mean(v_$node*cos(w)))^2 + (2*mean(v_$node*sin(w)))^2)
  let a3 = sqrt((2*mean(v_$node*cos(3*w)))^2 + (2*mean(v_$node*sin(3*w)))^2)
  let hd3 = 20*log10(a3/a1)
  let mvppd = 2000*a1
  echo "hd3_dbc_$node = $&hd3"
  echo "mvppd_$node = $&mvppd"
end
let vout_mvppd = 2000*h1
let gmid_db = $gmid
let vc_mid_v = $vmid
echo "hd3_dbc = $&hd3_dbc"
echo "vout_mvppd = $&vout_mvppd"
echo "gmid_db = $&gmid_db"
echo "vc_mid_v = $&vc_mid_v"
echo "thd_dbc = $&thd"
.endc
.end
