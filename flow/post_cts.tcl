# ebb-anchor: the clock-tree step's hook for the stock flow (POST_CTS_TCL in flow/config.mk).
# With the tree built, the SDC is read again so that the port budgets count from the mean clock
# arrival at the registers (flow/ebb_ctrl.sdc), then setup and hold are repaired at the slow and
# fast corners and the cells legalised again (the step's own repair is off:
# SKIP_CTS_REPAIR_TIMING = 1). Both corners are loaded in this session, so no Liberty corner is
# named to the SDC (::ebb_liberty_corner unset): fb gets the tightest of its periods, the fast
# corner's, at both (the SDC's header).
set ::clock_tree_built 1
unset -nocomplain ::ebb_liberty_corner
read_sdc $::env(EBB_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
