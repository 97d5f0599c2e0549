# ebb-anchor: the clock-tree step's hook for the stock flow (POST_CTS_TCL in flow/config.mk).
# With the tree built, the SDC is read again so that the port budgets count from the mean clock
# arrival at the registers (flow/ebb_ctrl.sdc), then setup and hold are repaired at the slow and
# fast corners and the cells legalised again (the step's own repair is off:
# SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
read_sdc $::env(EBB_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
