* BEGAL gain map: each stage alone and the whole chain against VC, with stage 1's and stage 2's bias points
* ============================================================================
* gain_map.sp : stage and chain gains at 20 MHz, tail, pair and cascode Vds
*               and Vdsat, tail currents, from 220 mV under the control
*               window to 130 mV over it (the AGC's reach), in 5 mV steps
* ============================================================================
* Three circuits side by side, each with its own VC source through 1 k so
* that no signal crosses between them on VC:
*   chain  the whole IP in hold (harness.inc, hold.inc), 100 ohm source at
*          1.4 V CM; the load's gain against the source EMF, as gain.sp
*   b1     stage 1 as model/stage1_block.sp drives and loads it: 100 ohm
*          source through offset_gm's R_IN, CM servo, level shifter, stage 2
*          as load; stage 1's output against the source EMF
*   b2     stage 2 as model/stage2_block.sp drives and loads it, its inputs
*          at b1's level-shifter CM at each VC (op, then alter); stage 2's
*          output against its input
* Each VC point: op (b1's CM), alter b2's sources to it, op (bias points),
* ac at 20 MHz. The sweep runs past the control window so that the map shows
* what bends each curve beyond it; the control window's ends are printed
* (gain_map_vc_min, gain_map_vc_max). One line of gain_map.txt a point;
* the columns are named in the gain_map_columns line of the log. Read by
* doc/gain_map.py. Device parameters need `signoff sim ... --schematic`
* (names as in the schematic).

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

* ---- chain: 100 ohm differential source at 1.4 V CM, 1 V differential for AC
vsp    srcp  0  dc 1.4 ac 0.5
vsn    srcn  0  dc 1.4 ac -0.5
rsp    srcp  inp  50
rsn    srcn  inn  50

* ---- b1: stage 1 and the level shifter at the chain's common modes
ib1ref  0      b1iref  100u
rb1ref  b1iref 0       1meg
vb1pd   b1pd   0       0
vb1pdb  b1pdb  0       {vdd}
xb1bias b1iref b1vbn b1vbp b1vbt b1vref b1pd b1pdb vdda 0  bias
vb1vc   b1vcs  0       {vc_max}
rb1vc   b1vcs  b1vc    1k
vb1sp   b1srcp 0  dc 1.4 ac 0.5
vb1sn   b1srcn 0  dc 1.4 ac -0.5
rb1sp   b1srcp b1inp  50
rb1sn   b1srcn b1inn  50
xb1gm   b1inp b1inn b1gp b1gn b1vref b1vref b1vbn b1vbp vdda 0          offset_gm
xs1     b1gp b1gn b1s1p b1s1n b1vc b1vbt vdda 0                         gain_stage
xb1cms  b1gp b1gn b1lsp b1lsn b1s1p b1s1n b1vbn b1pd b1pdb vdda 0       cm_servo
xb1ls   b1s1p b1s1n b1lsp b1lsn b1vbn vdda 0                            level_shifter
xb1s2   b1lsp b1lsn b1s2p b1s2n b1vc b1vbt vdda 0                       gain_stage2

* ---- b2: stage 2, post_amp and buffer at the chain's common modes
ib2ref  0      b2iref  100u
rb2ref  b2iref 0       1meg
vb2pd   b2pd   0       0
vb2pdb  b2pdb  0       {vdd}
xb2bias b2iref b2vbn b2vbp b2vbt b2vref b2pd b2pdb vdda 0  bias
vb2vc   b2vcs  0       {vc_max}
rb2vc   b2vcs  b2vc    1k
vb2sp   b2srcp 0  dc 1.4 ac 0.5
vb2sn   b2srcn 0  dc 1.4 ac -0.5
rb2sp   b2srcp b2lsp  50
rb2sn   b2srcn b2lsn  50
xs2     b2lsp b2lsn b2s2p b2s2n b2vc b2vbt vdda 0                       gain_stage2
xb2gm2  b2s2p b2s2n b2vref b2vref b2vbn vdda 0                          offset_gm2
xb2pa   b2s2p b2s2n b2pap b2pan b2vbn vdda 0                            post_amp
xb2buf  b2pap b2pan b2outp b2outn b2folp b2foln b2vbn vdda vdda 0       out_buffer
vb2acq  b2acq  0  0
vb2acqb b2acqb 0  {vdd}
vb2rst  b2rst  0  0
vb2rstb b2rstb 0  {vdd}
xb2int  b2folp b2foln b2vm b2vp b2ctli b2vref b2acq b2acqb b2rst b2rstb vdda 0  offset_integrator
xb2ota  b2vp b2vm b2ctli b2vbp vdda 0                                   offset_ota
xb2det  b2outp b2outn b2errp b2errn b2vbn b2vbp b2rst vdda 0            detector
cb2cp   b2outp b2loadp 100p
cb2cn   b2outn b2loadn 100p
rb2lp   b2loadp 0  1k
rb2ln   b2loadn 0  1k
cb2lp   b2loadp 0  100f
cb2ln   b2loadn 0  100f

* sweep's ends, read back in the control section
vwmin  wmin  0  {vc_min - 0.22}
vwmax  wmax  0  {vc_max + 0.13}
vwlo   wlo   0  {vc_min}
vwhi   whi   0  {vc_max}
rwlo   wlo   0  1meg
rwhi   whi   0  1meg
rwmin  wmin  0  1meg
rwmax  wmax  0  1meg

.control
shell rm -f gain_map.txt
echo "gain_map_columns: vc g_chain g_s1 g_s2 s1_tail_vds s1_tail_vdsat s1_pair_vds s1_pair_vdsat s1_casc_vds s1_casc_vdsat s2_tail_vds s2_tail_vdsat s2_pair_vds s2_pair_vdsat s2_casc_vds s2_casc_vdsat ls_cm s1_tail_ua s2_tail_ua"
op
let vcmin = v(wlo)
let vcmax = v(whi)
echo "gain_map_vc_min = $&vcmin"
echo "gain_map_vc_max = $&vcmax"
let vlow = v(wmin)
let vhigh = v(wmax)
set vnow = $&vlow
set vend = $&vhigh
let steps = floor((vhigh - vlow)/0.005 + 0.5)
let points = steps + 1
set nsteps = $&steps
set npoints = $&points
set k = 0
destroy
repeat $npoints
  * the last point is the window's end itself
  if $k = $nsteps
    set vnow = $vend
  end
  alter vvc dc = $vnow
  alter vb1vc dc = $vnow
  alter vb2vc dc = $vnow
  op
  let cm = (v(b1lsp) + v(b1lsn))/2
  set cmnow = $&cm
  destroy
  alter vb2sp dc = $cmnow
  alter vb2sn dc = $cmnow
  op
  let t1 = v(xs1.tail)
  let t1s = @n.xs1.xmt.nsg13_hv_nmos[vdss]
  let p1 = v(xs1.srcp) - v(xs1.tail)
  let p1s = @n.xs1.xm1p.nsg13_hv_nmos[vdss]
  let c1 = v(b1s1n) - v(xs1.srcp)
  let c1s = @n.xs1.xm3p.nsg13_hv_nmos[vdss]
  let t2 = v(xs2.tail)
  let t2s = @n.xs2.xmt.nsg13_hv_nmos[vdss]
  let p2 = v(xs2.srcp) - v(xs2.tail)
  let p2s = @n.xs2.xm1p.nsg13_hv_nmos[vdss]
  let c2 = v(b2s2n) - v(xs2.srcp)
  let c2s = @n.xs2.xm3p.nsg13_hv_nmos[vdss]
  let i1 = 1e6*@n.xs1.xmt.nsg13_hv_nmos[ids]
  let i2 = 1e6*@n.xs2.xmt.nsg13_hv_nmos[ids]
  set dcline = "$&t1 $&t1s $&p1 $&p1s $&c1 $&c1s $&t2 $&t2s $&p2 $&p2s $&c2 $&c2s"
  set tails = "$&i1 $&i2"
  destroy
  ac lin 1 20e6 20e6
  let g = real(db(v(loadp) - v(loadn)))
  let g1 = real(db(v(b1s1p) - v(b1s1n)))
  let g2 = real(db((v(b2s2p) - v(b2s2n))/(v(b2lsp) - v(b2lsn))))
  echo "$vnow $&g $&g1 $&g2 $dcline $cmnow $tails" >> gain_map.txt
  destroy
  let next = $vnow + 0.005
  set vnow = $&next
  let kn = $k + 1
  set k = $&kn
end
echo "gain_map_points = $npoints"
.endc
.end
