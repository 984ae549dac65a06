* BEGAL loop stability: Tian's loop-gain probe in two copies of the top
* ============================================================================
* stability_loops.sp : margins of the offset, OTA, servo and follower loops
* ============================================================================
* Part 1 of the stability bench (benches/stability.py), run in its own
* folder with the run's header, cells and params.inc.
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
*   guard        agc_loop's guard follower (g, on the switches' wells and
*                middle nodes), at xg1's gate: manual mode at VC_MAX and
*                VC_MIN, and AGC mode with AGC_START high
*   start value  agc_loop's start-value follower (vst), at xv1's gate:
*                manual mode (AGC_START low, vst unloaded) and AGC mode
*                with AGC_START high (vst on vci through the start switch)
* With AGC_START high in hold, vst sets vci: rvci opens lvci's DC path.
* The offset loop in acquisition is also read at VC = 1.25 V, the lowest VC
* at which the AGC settles, where offset_gm2's share sets its crossing; its
* time constant 1/(2 pi f) is printed with it.
* Each loop's last 0 dB crossing, margin and peaking are printed; each measure is
* cleared before it runs, and a loop without a crossing ends the run with
* an error and no pm_min_circuit_deg, which also goes to pm_circuit.txt for
* measure/agc_margin.py. The AGC loop is composed by the bench's other parts.

.include header.spice
.include cells.spice
.include params.inc
.include stdcell.inc
.include benches/begal_loops.inc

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

* window and levels, read by the control section
.param vc_agc_low = 1.25
.csparam vcmin = {vc_min}
.csparam vcmax = {vc_max}
.csparam vcagc = {vc_agc_low}
.csparam vhigh = {vddl}

* vvc sets both copies' VC pins and, through lvci, their vci at DC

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
+    errp_a errn_a agp_a agn_a vci_a
+    g_a gx_a vst_a vstx_a  begal_loops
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
vfg_a   gx_a    g_a     dc 0 ac 0
vfs_a   vstx_a  vst_a   dc 0 ac 0
ifg_a   0 gx_a    dc 0 ac 0
ifs_a   0 vstx_a  dc 0 ac 0
rvci_a  vcs     vcl_a   1m
lvci_a  vcl_a   vci_a   1e6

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
+    errp_b errn_b agp_b agn_b vci_b
+    g_b gx_b vst_b vstx_b  begal_loops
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
vfg_b   gx_b    g_b     dc 0 ac 0
vfs_b   vstx_b  vst_b   dc 0 ac 0
ifg_b   0 gx_b    dc 0 ac 0
ifs_b   0 vstx_b  dc 0 ac 0
rvci_b  vcs     vcl_b   1m
lvci_b  vcl_b   vci_b   1e6

.control
shell rm -f pm_circuit.txt
set vcmin = $&vcmin
set vcmax = $&vcmax
set vcagc = $&vcagc
set high = $&vhigh
set worst = 360
set missing = 0

* loops: 1 offset, 2 OTA, 3 CM servo, 4 guard follower, 5 start-value
* follower; ACQ 1 acquisition, 0 hold; VC 1 VC_MAX, 0 VC_MIN, 2 vc_agc_low;
* start 1: AGC mode with AGC_START high (vst on vci), 0: manual mode; the
* crossing printed in MHz or kHz
set names = ( offset_acq_max offset_acq_min offset_hold_max offset_hold_min ota_acq_max ota_acq_min ota_hold_max ota_hold_min servo_max servo_min offset_acq_agc guard_manual_max guard_manual_min guard_start start_idle start_drive )
set loops = ( 1 1 1 1 2 2 2 2 3 3 1 4 4 4 5 5 )
set acqs  = ( 1 1 0 0 1 1 0 0 0 0 1 0 0 0 0 0 )
set vcs   = ( 1 0 1 0 1 0 1 0 1 0 2 1 0 1 1 1 )
set starts = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 )
set ugfs  = ( ugf_offset_acq_max_mhz ugf_offset_acq_min_mhz ugf_offset_hold_max_khz ugf_offset_hold_min_khz ugf_ota_acq_max_mhz ugf_ota_acq_min_mhz ugf_ota_hold_max_mhz ugf_ota_hold_min_mhz ugf_servo_max_mhz ugf_servo_min_mhz ugf_offset_acq_agc_mhz ugf_guard_manual_max_mhz ugf_guard_manual_min_mhz ugf_guard_start_mhz ugf_start_idle_mhz ugf_start_drive_mhz )
set scales = ( 1e6 1e6 1e3 1e3 1e6 1e6 1e6 1e6 1e6 1e6 1e6 1e6 1e6 1e6 1e6 1e6 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  set name = $names[$k]
  set loop = $loops[$k]
  set acqon = $acqs[$k]
  set vcon = $vcs[$k]
  set starton = $starts[$k]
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

  * the start value on vci: lvci's path opened, so that vst alone sets vci
  alter vagcm dc = 0
  alter vagcs dc = 0
  alter rvci_a = 1m
  alter rvci_b = 1m
  if $starton = 1
    alter vagcm dc = $high
    alter vagcs dc = $high
    alter rvci_a = 1e15
    alter rvci_b = 1e15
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
  if $loop = 4
    alter vfg_a ac = 1
    alter ifg_b ac = 1
  end
  if $loop = 5
    alter vfs_a ac = 1
    alter ifs_b ac = 1
  end
  ac dec 20 1 10e9
  if $loop = 1
    let ti_a = i(vgm_a)
    let tv_b = v(gmx_b)
    let tv_a = v(gmx_a)
    let ti_b = i(vgm_b)
    alter vgm_a ac = 0
    alter igm_b ac = 0
  end
  if $loop = 2
    let ti_a = i(vota_a)
    let tv_b = v(ctl_b)
    let tv_a = v(ctl_a)
    let ti_b = i(vota_b)
    alter vota_a ac = 0
    alter iota_b ac = 0
  end
  if $loop = 3
    let ti_a = i(vcp_a)
    let tv_b = v(lsx_p_b)
    let tv_a = v(lsx_p_a)
    let ti_b = i(vcp_b)
    alter vcp_a ac = 0
    alter vcn_a ac = 0
    alter icp_b ac = 0
    alter icn_b ac = 0
  end
  if $loop = 4
    let ti_a = i(vfg_a)
    let tv_b = v(gx_b)
    let tv_a = v(gx_a)
    let ti_b = i(vfg_b)
    alter vfg_a ac = 0
    alter ifg_b ac = 0
  end
  if $loop = 5
    let ti_a = i(vfs_a)
    let tv_b = v(vstx_b)
    let tv_a = v(vstx_a)
    let ti_b = i(vfs_b)
    alter vfs_a ac = 0
    alter ifs_b ac = 0
  end

  * Tian's loop gain, its last 0 dB crossing and margin (t, ugf, margin);
  * the peaking the loop gives a signal inside it, -20 log|1 + T| at its
  * largest (speak): beyond the phase crossover a loop with a wide margin at
  * its 0 dB crossing can still raise the response (the offset loop in
  * acquisition, R7)
.include benches/loop_margin.inc
  echo "peak_db_$name = $&speak"
  if ugf < 0
    echo "stability: $name has no 0 dB crossing"
    set missing = 1
  else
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
.endc
.end
