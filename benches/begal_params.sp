* ============================================================================
* begal_params.sp : control window and acquisition count
* ============================================================================
.param vc_min      = 1.80
.param vc_max      = 2.60
.param acq_cycles  = 30
