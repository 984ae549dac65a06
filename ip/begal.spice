* ============================================================================
* begal.spice : BEGAL analog top, wiring only
* ============================================================================

.include logic_shifter.spice
.include bias.spice
.include offset_gm.spice
.include offset_gm2.spice
.include gain_stage.spice
.include cm_servo.spice
.include level_shifter.spice
.include gain_stage2.spice
.include post_amp.spice
.include out_buffer.spice
.include offset_integrator.spice
.include offset_ota.spice
.include detector.spice
.include agc_loop.spice

.subckt begal inp inn outp outn vc iref pd_n int_rst acq agc_mode agc_start vdda vddl vss

* controls, 1.2 V to 3.3 V
xlspd   pd_n    pdb   pd     vddl vdda vss  logic_shifter
xlsrst  int_rst rst   rstb   vddl vdda vss  logic_shifter
xlsacq  acq     acqh  acqb   vddl vdda vss  logic_shifter
xlsmode agc_mode  modeh  modeb   vddl vdda vss  logic_shifter
xlsstrt agc_start starth startb  vddl vdda vss  logic_shifter

xbias   iref vbn vbp vbt vref pd pdb vdda vss  bias

* signal path
xgm     inp inn gp gn ctl vref vbn vbp vdda vss          offset_gm
xs1     gp gn s1p s1n vci vbt vdda vss                   gain_stage
xcms    gp gn lsp lsn s1p s1n vbn pd pdb vdda vss           cm_servo
xls     s1p s1n lsp lsn vbn vdda vss                     level_shifter
xs2     lsp lsn s2p s2n vci vbt vdda vss                 gain_stage2
xgm2    s2p s2n ctl vref vbn vdda vss                    offset_gm2
xpa     s2p s2n pap pan vbn vdda vss                     post_amp
xbuf    pap pan outp outn folp foln vbn rstb vdda vss    out_buffer

* offset loop
xint    folp foln vm vp ctl vref acqh acqb rst rstb vdda vss  offset_integrator
xota    vp vm ctl vbp vdda vss                           offset_ota

* AGC: detector on the pins, loop onto vci (the stages' VC); the VC pin
* reaches vci only in manual mode
xdet    outp outn errp errn vbn vbp rst vdda vss         detector
xagc    errp errn vci vc modeh modeb starth acqh pd vbn vbp vdda vss  agc_loop

* wire estimates: the VC pin to its switch
cw_vc   vc   vss  20f

.ends begal
