* ============================================================================
* harness.inc : supplies, reference, control voltage, load, BEGAL instance
* ============================================================================

* supplies
vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}

* reference current from its own source
iref   0     iref  100u
rref   iref  0     1meg

* control voltage through 1 k
vvc    vcs   0     {vc_max}
rvc    vcs   vc    1k

* load a side: 100 pF coupling, then 1 k || 100 fF
ccp    outp  loadp 100p
ccn    outn  loadn 100p
rlp    loadp 0     1k
rln    loadn 0     1k
clp    loadp 0     100f
cln    loadn 0     100f

xdut   inp inn outp outn vc iref pd_n int_rst acq agc_mode agc_start vdda vddl 0  begal
