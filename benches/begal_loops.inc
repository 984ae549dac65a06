* begal_loops.inc : written by benches/make_loops.py from ip/begal.spice, do not edit
.subckt begal_loops inp inn outp outn vc iref pd_n int_rst acq vdda vddl vss ctl ctl_drv lsp lsn lsx_p lsx_n


* controls, 1.2 V to 3.3 V
xlspd   pd_n    pdb   pd     vddl vdda vss  logic_shifter
xlsrst  int_rst rst   rstb   vddl vdda vss  logic_shifter
xlsacq  acq     acqh  acqb   vddl vdda vss  logic_shifter

xbias   iref vbn vbp vref pd pdb vdda vss  bias

* signal path
xgm     inp inn gp gn ctl vref vbn vbp vdda vss          offset_gm
xs1     gp gn s1p s1n vc vbn vdda vss                    gain_stage
xcms gp gn lsx_p lsx_n s1p s1n vbn pd pdb vdda vss cm_servo
xls     s1p s1n lsp lsn vbn vdda vss                     level_shifter
xs2     lsp lsn s2p s2n vc vbn vdda vss                  gain_stage2
xbuf    s2p s2n outp outn vbn vdda vss                   out_buffer

* offset loop
xint    outp outn vm vp ctl vref acqh acqb rst rstb vdda vss  offset_integrator
xota vp vm ctl_drv vbp vdda vss offset_ota

* wire estimates: VC runs to both stages' cascodes
cw_vc   vc   vss  40f


.ends begal_loops
