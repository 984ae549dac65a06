* BEGAL loop stability: Tian's loop-gain probe in two copies of the top
* ============================================================================
* stability.sp : phase margins of the offset, OTA, CM servo and AGC loops
* ============================================================================
* Copy a takes the probe's voltage injection and copy b its current
* injection, so one AC run gives both halves of Tian's formula. A loop is
* broken at a pin x, its load, cut from the net drv that drives it
* (begal_loops.inc, written by make_loops.py): the probe is vprobe x drv,
* the current injected into x. Probes not in use stay in at 0 V and 0 A.
*   offset loop  the gm cell's ctl gate, outside the integrator's C
*   OTA loop     the OTA's output: the OTA with its integrating C; the
*                offset loop's path adds here too, so in acquisition at
*                VC_MAX this reads less margin than the C's plate alone
*   CM servo     its level-shifter senses, common mode (equal both sides);
*                the servo closes no differential loop (an inverted n-side
*                injection reads -66 to -94 dB, hand run at typical)
* The offset loop in acquisition is also read at VC = 1.25 V, the lowest VC
* at which the AGC settles, where offset_gm2's share sets its crossing; its
* time constant 1/(2 pi f) is printed with it.
* Each loop's last 0 dB crossing, margin and peaking are printed; each measure is
* cleared before it runs, and a loop without a crossing ends the run with
* an error and no pm_min_circuit_deg.
*
* The AGC loop closes through the pins' amplitude, which an AC run at a
* quiet operating point cannot see, so measure/agc_margin.py composes it
* from three runs here (file names in brackets):
*   chain       gain at 622 MHz, the 1010 preamble's fundamental, against
*               VC in manual mode and ACQ [agc_gain.txt]
*   detector    the detector alone on its own bias, loaded by an agc_loop,
*               a 622 MHz sine whose amplitude steps around 400 mVppd at
*               the pins' CM [agc_detector.txt]
*   integrator  vci over a differential injection between the detector's
*               outputs and agc_loop's inputs, in AGC mode and ACQ, at each
*               input's settled VC [agc_h_<in>.txt, agc_h_vc.txt]
* The settled VCs come from the first two (agc_margin.py settle, loaded
* back as agc_settled.raw). In the third, the injection's DC cancels the
* detector's no-signal error, so the error OTA stays linear, and vci's DC
* is held at the settled VC from the VC source through 1 MH, open at every
* frequency of the sweep. The post prints each input's margin and
* pm_min_deg, the least of pm_min_circuit_deg and the AGC's.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vddl=1.2
.include begal_params.sp
.include ../ip/begal.spice
.include begal_loops.inc

vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}
vvc    vcs   0  {vc_max}

* static controls through kit buffers: hold, or acquisition when vacq is up
vpdn   pd_n_s    0  {vddl}
vrst   int_rst_s 0  0
vacq   acq_s     0  0
xbpd   pd_n      pd_n_s    vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s vddl 0 sg13g2_buf_1
xbacq  acq       acq_s     vddl 0 sg13g2_buf_1
vagcm  agc_mode_s  0  0
vagcs  agc_start_s 0  0
xbagm  agc_mode  agc_mode_s  vddl 0 sg13g2_buf_1
xbags  agc_start agc_start_s vddl 0 sg13g2_buf_1

.param vc_agc_low = 1.25
.param fpre = 622e6
.param a_ref = 0.4
.param t_lvl = 40n
vwmin  wmin  0  {vc_min}
vwmax  wmax  0  {vc_max}
vwagc  wagc  0  {vc_agc_low}
rwmin  wmin  0  1meg
rwmax  wmax  0  1meg
rwagc  wagc  0  1meg
vwfp   wfp   0  {fpre}
vwtr   wtr   0  {6*t_lvl}
rwfp   wfp   0  1meg
rwtr   wtr   0  1meg

* vvc sets both copies' VC pins and, through lvci, their vci at DC: the
* same voltage in manual mode, the settled VC in the AGC's runs

* copy a
iref_a  0 iref_a 100u
rref_a  iref_a 0 1meg
rvc_a   vcs vc_a 1k
vsp_a   srcp_a 0 dc 1.4 ac 0
vsn_a   srcn_a 0 dc 1.4 ac 0 180
rsp_a   srcp_a inp_a 50
rsn_a   srcn_a inn_a 50
ccp_a   outp_a loadp_a 100p
ccn_a   outn_a loadn_a 100p
rlp_a   loadp_a 0 1k
rln_a   loadn_a 0 1k
clp_a   loadp_a 0 100f
cln_a   loadn_a 0 100f
xa  inp_a inn_a outp_a outn_a vc_a iref_a pd_n int_rst acq agc_mode agc_start vdda vddl 0
+    ctl_a gmx_a otad_a lsp_a lsn_a lsx_p_a lsx_n_a
+    errp_a errn_a agp_a agn_a vci_a  begal_loops
vgm_a   gmx_a   ctl_a   dc 0 ac 0
igm_a   0 gmx_a   dc 0 ac 0
vota_a  ctl_a   otad_a  dc 0 ac 0
iota_a  0 ctl_a   dc 0 ac 0
vcp_a   lsx_p_a lsp_a   dc 0 ac 0
vcn_a   lsx_n_a lsn_a   dc 0 ac 0
icp_a   0 lsx_p_a dc 0 ac 0
icn_a   0 lsx_n_a dc 0 ac 0
vep_a   agp_a   errp_a  dc 0 ac 0
ven_a   agn_a   errn_a  dc 0 ac 0 180
lvci_a  vcs     vci_a   1e6

* copy b
iref_b  0 iref_b 100u
rref_b  iref_b 0 1meg
rvc_b   vcs vc_b 1k
vsp_b   srcp_b 0 dc 1.4 ac 0
vsn_b   srcn_b 0 dc 1.4 ac 0 180
rsp_b   srcp_b inp_b 50
rsn_b   srcn_b inn_b 50
ccp_b   outp_b loadp_b 100p
ccn_b   outn_b loadn_b 100p
rlp_b   loadp_b 0 1k
rln_b   loadn_b 0 1k
clp_b   loadp_b 0 100f
cln_b   loadn_b 0 100f
xb  inp_b inn_b outp_b outn_b vc_b iref_b pd_n int_rst acq agc_mode agc_start vdda vddl 0
+    ctl_b gmx_b otad_b lsp_b lsn_b lsx_p_b lsx_n_b
+    errp_b errn_b agp_b agn_b vci_b  begal_loops
vgm_b   gmx_b   ctl_b   dc 0 ac 0
igm_b   0 gmx_b   dc 0 ac 0
vota_b  ctl_b   otad_b  dc 0 ac 0
iota_b  0 ctl_b   dc 0 ac 0
vcp_b   lsx_p_b lsp_b   dc 0 ac 0
vcn_b   lsx_n_b lsn_b   dc 0 ac 0
icp_b   0 lsx_p_b dc 0 ac 0
icn_b   0 lsx_n_b dc 0 ac 0
vep_b   agp_b   errp_b  dc 0 ac 0
ven_b   agn_b   errn_b  dc 0 ac 0 180
lvci_b  vcs     vci_b   1e6

* detector alone: its own bias, a 622 MHz sine through 50 ohm (about the
* output buffer's impedance), the error OTA's pair as load through an
* agc_loop in manual mode. vdcm is set to the pins' CM before the run.
iref_d  0 iref_d 100u
rref_d  iref_d 0 1meg
vpd_d   pd_d    0  0
vpdb_d  pdb_d   0  {vdd}
vrst_d  rst_d   0  0
xbias_d iref_d vbn_d vbp_d vbt_d vref_d pd_d pdb_d vdda 0  bias
vdcm    dcm     0  1.2
* amplitude steps as tanh edges (25 ps): the PWL's breakpoints stalled
* the whole deck's transient at its third step
bamp    damp    0  v = a_ref*(1.0 + (0.8 - 1.0)*(1 + tanh((time - 1*t_lvl)/25p))/2
+                                + (0.9 - 0.8)*(1 + tanh((time - 2*t_lvl)/25p))/2
+                                + (1.1 - 0.9)*(1 + tanh((time - 3*t_lvl)/25p))/2
+                                + (1.25 - 1.1)*(1 + tanh((time - 4*t_lvl)/25p))/2
+                                + (1.1 - 1.25)*(1 + tanh((time - 5*t_lvl)/25p))/2)
bdp     dsrcp   0  v = v(dcm) + v(damp)*sin(2*pi*fpre*time)/4
bdn     dsrcn   0  v = v(dcm) - v(damp)*sin(2*pi*fpre*time)/4
rdp     dsrcp   dinp  50
rdn     dsrcn   dinn  50
xdet_d  dinp dinn derrp derrn vbn_d vbp_d rst_d vdda 0  detector
vmh_d   modeh_d 0  0
vmb_d   modeb_d 0  {vdd}
vst_d   start_d 0  0
vacq_d  acq_d   0  0
vpin_d  pin_d   0  {vc_min}
xagc_d  derrp derrn vci_d pin_d modeh_d modeb_d start_d acq_d pd_d vbn_d vbp_d vdda 0  agc_loop

.control
shell rm -f pm_circuit.txt agc_gain.txt agc_detector.txt agc_settled.raw agc_h_*.txt
op
let vlow = v(wmin)
let vhigh = v(wmax)
let vagc = v(wagc)
let vhi = v(vddl)
let fp = v(wfp)
let ttr = v(wtr)
set fpre = $&fp
set tdet = $&ttr
set vcmin = $&vlow
set vcmax = $&vhigh
set vcagc = $&vagc
set high = $&vhi
set worst = 360
set missing = 0

* loops: 1 offset, 2 OTA, 3 CM servo; ACQ 1 acquisition, 0 hold;
* VC 1 VC_MAX, 0 VC_MIN, 2 vc_agc_low; the crossing printed in MHz or kHz
set names = ( offset_acq_max offset_acq_min offset_hold_max offset_hold_min ota_acq_max ota_acq_min ota_hold_max ota_hold_min servo_max servo_min offset_acq_agc )
set loops = ( 1 1 1 1 2 2 2 2 3 3 1 )
set acqs  = ( 1 1 0 0 1 1 0 0 0 0 1 )
set vcs   = ( 1 0 1 0 1 0 1 0 1 0 2 )
set ugfs  = ( ugf_offset_acq_max_mhz ugf_offset_acq_min_mhz ugf_offset_hold_max_khz ugf_offset_hold_min_khz ugf_ota_acq_max_mhz ugf_ota_acq_min_mhz ugf_ota_hold_max_mhz ugf_ota_hold_min_mhz ugf_servo_max_mhz ugf_servo_min_mhz ugf_offset_acq_agc_mhz )
set scales = ( 1e6 1e6 1e3 1e3 1e6 1e6 1e6 1e6 1e6 1e6 1e6 )
foreach k 1 2 3 4 5 6 7 8 9 10 11
  set name = $names[$k]
  set loop = $loops[$k]
  set acqon = $acqs[$k]
  set vcon = $vcs[$k]
  set ugfname = $ugfs[$k]
  set scale = $scales[$k]
  alter vacq dc = 0
  if $acqon = 1
    alter vacq dc = $high
  end
  alter vvc dc = $vcmin
  if $vcon = 1
    alter vvc dc = $vcmax
  end
  if $vcon = 2
    alter vvc dc = $vcagc
  end

  * injections on, one AC run, injections off
  if $loop = 1
    alter vgm_a ac = 1
    alter igm_b ac = 1
  end
  if $loop = 2
    alter vota_a ac = 1
    alter iota_b ac = 1
  end
  if $loop = 3
    alter vcp_a ac = 1
    alter vcn_a ac = 1
    alter icp_b ac = 1
    alter icn_b ac = 1
  end
  ac dec 20 1 10e9
  if $loop = 1
    let t = -1/(1-1/(2*(i(vgm_a)*v(gmx_b) - v(gmx_a)*i(vgm_b)) + v(gmx_a) + i(vgm_b)))
    alter vgm_a ac = 0
    alter igm_b ac = 0
  end
  if $loop = 2
    let t = -1/(1-1/(2*(i(vota_a)*v(ctl_b) - v(ctl_a)*i(vota_b)) + v(ctl_a) + i(vota_b)))
    alter vota_a ac = 0
    alter iota_b ac = 0
  end
  if $loop = 3
    let t = -1/(1-1/(2*(i(vcp_a)*v(lsx_p_b) - v(lsx_p_a)*i(vcp_b)) + v(lsx_p_a) + i(vcp_b)))
    alter vcp_a ac = 0
    alter vcn_a ac = 0
    alter icp_b ac = 0
    alter icn_b ac = 0
  end

  * last 0 dB crossing; cleared first, a failed meas keeps -1 and 1e9
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * peaking the loop gives a signal inside it, -20 log|1 + T| at its largest:
  * beyond the phase crossover a loop with a wide margin at its 0 dB crossing
  * can still raise the response (the offset loop in acquisition, R7)
  let sdb = -db(1+t)
  let speak = 1e9
  meas ac speak max sdb
  echo "peak_db_$name = $&speak"
  let ugf = -1
  let phase = 1e9
  meas ac ugf when tdb=0 cross=last
  meas ac phase find tph when tdb=0 cross=last
  if phase > 1e8
    let ugf = -1
  end
  if ugf < 0
    echo "stability: $name has no 0 dB crossing"
    set missing = 1
  else
    let margin = 180 + phase
    let margin = margin - 360*floor((margin + 180)/360)
    let crossing = ugf/$scale
    echo "pm_$name = $&margin"
    echo "$ugfname = $&crossing"
    if $vcon = 2
      let tau = 1e9/(2*pi*ugf)
      echo "tau_offset_acq_agc_ns = $&tau"
    end
    if margin < $worst
      set worst = $&margin
    end
  end
end

* a loop without a crossing leaves pm_min_circuit_deg out and fails the run
if $missing = 1
  echo "stability: pm_min_circuit_deg not printed"
  quit 1
end
echo "pm_min_circuit_deg = $worst"
echo "$worst" > pm_circuit.txt

* ---- AGC loop: the three runs for measure/agc_margin.py ----
save v(outp_a) v(outn_a) v(derrp) v(derrn) v(damp) v(vci_a) v(errp_a) v(errn_a) v(agp_a) v(agn_a)

* chain: gain at 622 MHz from vc_min - 50 mV to 1.8 V in manual mode, ACQ
set vc_list = ( )
let k = 0
while k < floor((1.8 - ($vcmin - 0.05))/0.02 + 1.5)
  let vset = $vcmin - 0.05 + 0.02*k
  set vc_list = ( $vc_list $&vset )
  let k = k + 1
end
alter vagcm dc = 0
alter vacq dc = $high
alter vsp_a ac = 0.5
alter vsn_a ac = 0.5
foreach vset $vc_list
  alter vvc dc = $vset
  ac lin 1 $fpre $fpre
  let g = v(outp_a) - v(outn_a)
  let gre = real(g)
  let gim = imag(g)
  echo "$vset $&gre $vset $&gim" >> agc_gain.txt
end
alter vsp_a ac = 0
alter vsn_a ac = 0

* detector at the pins' CM, mid-window
let vmid = ($vcmin + $vcmax)/2
alter vvc dc = $&vmid
op
let pins_cm = (v(outp_a) + v(outn_a))/2
alter vdcm dc = $&pins_cm
echo "detector CM $&pins_cm V"
* 1 MH against 10 ps steps leaves the matrix singular: shorted for the
* transient, where the copies only sit at their operating point
alter lvci_a = 1e-6
alter lvci_b = 1e-6
tran 10p $tdet 0 20p
alter lvci_a = 1e6
alter lvci_b = 1e6
linearize v(derrp) v(derrn) v(damp)
let derr = v(derrp) - v(derrn)
let damp_v = v(damp)
wrdata agc_detector.txt derr damp_v

* settled VC of each input, from the two runs above
shell python3 $ROOT/measure/agc_margin.py settle .
load agc_settled.raw
set agc_vins = ( )
set agc_vcs = ( )
set agc_index = ( )
let k = 0
while k < length(vin)
  let one = vin[k]
  let two = vc[k]
  let three = k + 1
  set agc_vins = ( $agc_vins $&one )
  set agc_vcs = ( $agc_vcs $&two )
  set agc_index = ( $agc_index $&three )
  let k = k + 1
end

* integrator: vci over the injection at each settled VC, AGC mode, ACQ
alter vagcm dc = $high
alter vacq dc = $high
foreach k $agc_index
  set vin = $agc_vins[$k]
  set vset = $agc_vcs[$k]
  alter vvc dc = $vset
  alter vep_a dc = 0
  alter ven_a dc = 0
  alter vep_b dc = 0
  alter ven_b dc = 0
  op
  let e0 = v(errp_a) - v(errn_a)
  set err0 = $&e0
  let e0_p = -e0/2
  let e0_n = e0/2
  alter vep_a dc = $&e0_p
  alter ven_a dc = $&e0_n
  alter vep_b dc = $&e0_p
  alter ven_b dc = $&e0_n
  alter vep_a ac = 0.5
  alter ven_a ac = 0.5
  ac dec 20 1e4 10e9
  let h = v(vci_a)/(v(agp_a) - v(agn_a) - v(errp_a) + v(errn_a))
  let hre = real(h)
  let him = imag(h)
  wrdata agc_h_{$vin}.txt hre him
  echo "$vin $vset $err0" >> agc_h_vc.txt
  alter vep_a ac = 0
  alter ven_a ac = 0
end
.endc
.end
