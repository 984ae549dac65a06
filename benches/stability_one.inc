* ============================================================================
* stability_one.inc : one copy of the broken top on the bench, probes shut
* ============================================================================
* The stability bench's one-copy parts (stability_chain.sp, stability_pins.sp,
* stability_integrator.sp): copy a of stability_loops.sp under plain names.
* The top with its loops broken (begal_loops.inc), every probe in at 0 V;
* the source, the AGC injection (vep, ven) and the controls are switched
* from the control section: AC 0 and hold in manual mode as included.
* vvc sets the VC pin and, through lvci (1 MH, open at every frequency of
* the bench), vci at DC: the same voltage in manual mode, the settled VC in
* AGC mode.

vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}
vvc    vcs   0  {vc_max}

* static controls through kit buffers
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

* 100 ohm differential source at 1.4 V CM; the bench load
iref   0     iref  100u
rref   iref  0     1meg
rvc    vcs   vc    1k
vsp    srcp  0     dc 1.4 ac 0
vsn    srcn  0     dc 1.4 ac 0 180
rsp    srcp  inp   50
rsn    srcn  inn   50
ccp    outp  loadp 100p
ccn    outn  loadn 100p
rlp    loadp 0     1k
rln    loadn 0     1k
clp    loadp 0     100f
cln    loadn 0     100f
xdut   inp inn outp outn vc iref pd_n int_rst acq agc_mode agc_start vdda vddl 0
+      ctl gmx otad lsp lsn lsx_p lsx_n
+      errp errn agp agn vci
+      guard guardx start startx  begal_loops

* probes: offset loop, OTA loop, CM servo, followers shut; the AGC loop's injection
* between the detector's outputs (errp, errn) and agc_loop's inputs (agp, agn)
vgm    gmx    ctl    dc 0
vota   ctl    otad   dc 0
vcp    lsx_p  lsp    dc 0
vcn    lsx_n  lsn    dc 0
vep    agp    errp   dc 0 ac 0
ven    agn    errn   dc 0 ac 0 180
vfg    guardx guard  dc 0
vfs    startx start  dc 0
lvci   vcs    vci    1e6
