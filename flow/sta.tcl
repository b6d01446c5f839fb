# Static timing of the routed controller at the kit's slow and fast Liberty of the VDDD domain,
# with the routed design's extracted parasitics and a 5% derate. flow/run.sh sets the paths:
# RESULTS_DIR (the flow's results), SDC_FILE, LIB_SLOW, LIB_FAST and REPORTS (where the reports go).

# Two corners
define_corners slow fast
read_liberty -corner slow $::env(LIB_SLOW)
read_liberty -corner fast $::env(LIB_FAST)

# Routed design and its parasitics
# The flow's one extraction (OpenRCX with the platform's rules) serves both corners
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# 5% derate
# Late paths 5% slower and early paths 5% faster, on cells and wires, clock and data alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reports
set reports $::env(REPORTS)
sta::redirect_file_begin $reports/units.rpt
report_units
sta::redirect_file_end
check_setup -verbose > $reports/check_setup.rpt
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} \
    -digits 3 > $reports/setup_$corner.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} \
    -digits 3 > $reports/hold_$corner.rpt
}
