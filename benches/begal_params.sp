* ============================================================================
* begal_params.sp : control window and acquisition count
* ============================================================================
.param vc_min      = 1.30
.param vc_max      = 1.70
.param acq_cycles  = 30
