# ============================================================================
# sta.tcl : routed begal_seq at the slow and fast Liberty corners
# ============================================================================
# openroad -exit flow/sta.tcl, with ODB, SPEF, SLOW_LIB, FAST_LIB and SDC in
# the environment. The SDC carries the 5% derate, early and late. The flow's
# extraction (OpenRCX, the platform's one set of rules) serves both corners.
# Prints each corner's worst setup and hold slack in ns, and their paths.

foreach name {ODB SPEF SLOW_LIB FAST_LIB SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "sta.tcl: $name not set or not readable"
    exit 1
  }
}

read_db $::env(ODB)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# every endpoint constrained, every net annotated
check_setup -verbose
report_parasitic_annotation

foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min -corner $corner]]
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
