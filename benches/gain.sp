* BEGAL gain against control voltage, AC at 20 MHz in hold
* ============================================================================
* gain.sp : gain at 20 MHz over the control window, 2 mV steps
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

* 100 ohm differential source at 1.4 V CM, 1 V differential for AC
vsp    srcp  0  dc 1.4 ac 0.5
vsn    srcn  0  dc 1.4 ac -0.5
rsp    srcp  inp  50
rsn    srcn  inn  50

* window ends, read back in the control section
vwmin  wmin  0  {vc_min}
vwmax  wmax  0  {vc_max}
rwmin  wmin  0  1meg
rwmax  wmax  0  1meg

.control
shell rm -f gain.txt
op
let vlow = v(wmin)
let vhigh = v(wmax)
set vnow = $&vlow
set vend = $&vhigh
let steps = floor((vhigh - vlow)/0.002 + 0.5)
set nsteps = $&steps
let k = 0
repeat $nsteps
  alter vvc dc = $vnow
  ac lin 1 20e6 20e6
  let g = real(db(v(loadp) - v(loadn)))
  echo "$vnow $&g" >> gain.txt
  * each AC run keeps a plot of every node: without this the run grew to
  * 4.7 GB over the window's 226 points
  destroy
  let next = $vnow + 0.002
  set vnow = $&next
end
alter vvc dc = $vend
ac lin 1 20e6 20e6
let g = real(db(v(loadp) - v(loadn)))
echo "$vend $&g" >> gain.txt
let points = $nsteps + 1
echo "gain_points = $&points"
.endc
.end
