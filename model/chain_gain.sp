* BEGAL model bench: the transistor chain's gain against VC
* ============================================================================
* chain_gain.sp : whole IP, AC at 20 MHz in hold, VC over the window
* ============================================================================
* benches/gain.sp's circuit and measure at the model bench's VC step. Run by
* model/model_bench.py in the sign-off run folder, with the top's wiring
* taken from ip/begal.spice, the window in parts side by side (each
* operating point is solved from scratch, so a part's points are its own).

.include header.spice
.include cells.spice
.include begal_top.spice
.include params.inc
.include stdcell.inc
.include benches/harness.inc
.include benches/hold.inc

* 100 ohm differential source at 1.4 V CM, 1 V differential for AC
vsp    srcp  0  dc 1.4 ac 0.5
vsn    srcn  0  dc 1.4 ac -0.5
rsp    srcp  inp  50
rsn    srcn  inn  50

* this run's part of the window: chain_n points from chain_lo by vc_step,
* the last at chain_hi; read back in the control section
vwmin  wmin  0  {chain_lo}
vwmax  wmax  0  {chain_hi}
vwstep wstep 0  {vc_step}
vwn    wn    0  {chain_n}
rwmin  wmin  0  1meg
rwmax  wmax  0  1meg
rwstep wstep 0  1meg
rwn    wn    0  1meg

.control
shell rm -f chain.txt
op
let vlow = v(wmin)
let vhigh = v(wmax)
let vstep = v(wstep)
set vnow = $&vlow
set vend = $&vhigh
set vstep = $&vstep
let steps = floor(v(wn) - 0.5)
set nsteps = $&steps
repeat $nsteps
  alter vvc dc = $vnow
  ac lin 1 20e6 20e6
  let g = real(db(v(loadp) - v(loadn)))
  echo "$vnow $&g" >> chain.txt
  destroy
  let next = $vnow + $vstep
  set vnow = $&next
end
alter vvc dc = $vend
ac lin 1 20e6 20e6
let g = real(db(v(loadp) - v(loadn)))
echo "$vend $&g" >> chain.txt
.endc
.end
