* ============================================================================
* hold.inc : static controls for hold, through kit buffers on VDDL
* ============================================================================
* PD_N = 1, INT_RST = 0, ACQ = 0, manual VC (AGC_MODE = 0, AGC_START = 0)

vpdn   pd_n_s    0  {vddl}
vrst   int_rst_s 0  0
vacq   acq_s     0  0
vagcm  agc_mode_s  0  0
vagcs  agc_start_s 0  0
xbpd   pd_n      pd_n_s    vddl 0 sg13g2_buf_1
xbrst  int_rst   int_rst_s vddl 0 sg13g2_buf_1
xbacq  acq       acq_s     vddl 0 sg13g2_buf_1
xbagm  agc_mode  agc_mode_s  vddl 0 sg13g2_buf_1
xbags  agc_start agc_start_s vddl 0 sg13g2_buf_1
