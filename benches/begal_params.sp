* ============================================================================
* begal_params.sp : control window and acquisition count
* ============================================================================
.param vc_min      = 1.17
.param vc_max      = 1.62
.param acq_cycles  = 30
