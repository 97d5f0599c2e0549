# ebb-anchor: the control logic ebb_ctrl through the kit's stock OpenROAD flow (ORFS), sky130hd.
#
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk     (flow/run.tcl does this, with
#                                                                 WORK_HOME outside the repository)
#
# The RTL is SystemVerilog (rtl/*.sv): read by Yosys's built-in slang front end
# (SYNTH_HDL_FRONTEND = slang, which hands every file to read_slang at once). The flow repairs at
# the slow and the fast corner (CORNERS) with a hold margin, with the one SDC (fb at its tightest
# period, the fast corner's, at both); timing repair after the clock tree runs in
# flow/post_cts.tcl, after the SDC is read again against the built tree (port budgets count from
# the mean clock arrival: see flow/ebb_ctrl.sdc).

EBB_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
EBB_ROOT     := $(abspath $(EBB_FLOW_DIR)/..)
PDK_ROOT     ?= /opt/pdk
EBB_SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ebb_ctrl
export DESIGN_NICKNAME = ebb_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(EBB_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EBB_FLOW_DIR)/ebb_ctrl.sdc
# SDC_FILE is not set in the clock-tree step any more: the hook reads the SDC under this name
export EBB_SDC_FILE       = $(EBB_FLOW_DIR)/ebb_ctrl.sdc

# Corners: the kit's slowest and fastest Liberty of sky130_fd_sc_hd for 1.8 V +-5% and -40 to
# 125 C. Fast: ff at 1.95 V and -40 C. Slow: ss at 1.60 V, at -40 C (repaired here) and at 100 C
# (the Liberty set holds none at 1.71 V or 125 C; these lie beyond the range). At 1.60 V the
# kit's cells are slower cold than hot: on the same final layout every setup path group (REF's
# logic, the Gray count fb2 -> bin, the divider's toggle, the Gray bits' max delay) has less
# slack at ss -40 C than at ss 100 C, and a layout repaired at ss 100 C alone missed its REF
# paths and the old fb count at ss -40 C (note "Flow: the slow corner timed at 100 C hid failing
# paths at -40 C"; the figures by corner and clock are in the datasheet's flow section). Hold is
# lower at -40 C in the REF and fb domains and at 100 C in fb2's, so the per-corner sign-off times
# both ss corners and the bench's ss figures are the worse of the two.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(EBB_SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(EBB_SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Timed in the per-corner sign-off (flow/run.tcl, flow/sta.tcl) beside the two above, not in the
# flow's repair: ss at 1.60 V and 100 C.
export EBB_SLOW_HOT_LIB_FILES = $(EBB_SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib

# Adders: the platform maps Yosys's full adders onto the kit's fa and ha cells (ADDER_MAP_FILE),
# which gives ripple carries; left empty, ABC maps the adders from Yosys's own carry-lookahead
# (a Brent-Kung tree), in gates. The lock detector's window sum and the run's sum of K windows
# (ebb_lock_det: a 12-bit and a 16-bit add in series, then two compares) took 18.2 ns at
# ss 100 C and 20.5 ns at ss -40 C in ripple carries (synthesis alone, no wires), against REF's
# 10 ns, and 7.5 and 8.4 ns in gates, for 4% more cell area (note "Flow: the lock detector's sums
# in ripple carries miss REF's period").
export ADDER_MAP_FILE =

# Repair overshoots, hold by 0.1 ns and setup by 0.2 ns: the per-corner timing after the flow
# (flow/run.tcl) reads the layout one corner at a time, as sign-off does, and the multi-corner
# timing's latencies differ slightly from it; the routes drawn after the last repair (global
# routing's estimate) move the delays again. Without the setup margin the fb count's carry path
# ended 0.099 ns from its limit at the slow corner (run build/flow/run1).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Timing repair after the tree runs in the hook, after the SDC is read again with the tree built;
# the hook then gives the divider flop's clear one buf_1 of delay if the repair left its hold slack
# under HOLD_SLACK_MARGIN (note "Flow: the divider flop's clear left under the hold margin").
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(EBB_FLOW_DIR)/post_cts.tcl

# Floorplan: a small block (1261 cells, 11640 um2 after synthesis, 45% of it flops) with 44 pins;
# 35% utilisation in a square core (a die of about 191 um a side) leaves room for the repair
# buffers and the tree (about 42% at the end) and for the pins along the edge.
#
# Placement, set for the router's processor time (the flow bench's largest share): the cells are
# spread wider (PLACE_DENSITY 0.50; it was 0.60) and kept apart by padding, one site each side in
# global placement and two in detailed placement (so in the clock-tree step's and global routing's
# legalisation too), so that no two cells abut: global routing's pin access found 1426 rows of one
# cell each in build/me/flow-new2 (831 rows before, build/me/base2, many of them of several
# abutting cells) and so checked no pairs of neighbours' access patterns against each other: 80
# processor seconds against 131 in build/me/base2. The detailed router then starts with fewer
# shorts on met1 between neighbouring cells' pins and needs fewer passes: 315, 101, 63, 0
# violations in build/me/flow-new2 (741, 370, 315, 66, 0 with 0.60 and no padding in
# build/me/flow-base and base2, as in the 2-core CI run of commit a695db0). With the detailed
# router's own pin access dropped as well (below), the flow bench took 4.4 processor minutes and
# 3.2 minutes of wall time in build/me/flow-new2, against 10.4 and 6.5 for the settings before in
# build/me/base2, both on a machine loaded to about 7 of its 8 cores (4.6 and 3.1 in
# build/me/flow-new3, the same layout and figures, at a load of about 5; 6.9 and 4.2 for the
# settings before on a quiet machine, build/me/flow-base). Every slack of the flow rows moved up
# but the divider toggle's setup (fb2 > fb at u_gray.fb2's D): 1.2799 to 1.2705 ns at ff (of its
# 1.90 ns) and 1.4801 to 1.4504 ns at ss 100 C (not the worst at ss). Setup / hold in flow-new2:
# 0.6304 / 0.3234 ns at ss -40 C (0.5239 / 0.1370 before), 1.4504 / 0.3301 ns at ss 100 C (1.4801
# / 0.2708) and 1.2705 / 0.0973 ns at ff (1.2799 / 0.0769). Three sites of detailed-placement
# padding (build/me/exp/d50p13) spread the REF logic further and cut the setup slack at ss -40 C
# to 0.246 ns: not taken. PLACE_DENSITY 0.55 with the same padding (build/me/exp/d55p12) gave the
# router five passes (413, 98, 124, 3, 0) and a hold slack of 0.1287 ns at ss -40 C: not taken.
# Raising global routing's met1 adjustment (0.5 and 0.7 against the platform's 0.2) or routing on
# met1 to met4 only gave the detailed router more passes or its slow whole-design pass for
# stubborn tiles (build/me/exp/r_m1, r_m1b, r_m4): not taken either.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Detailed routing: the stock arguments (those the stock detailed-routing script passes when
# DETAILED_ROUTE_ARGS is empty: -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5) and
# -no_pin_access, so that the router uses the access points that global routing's pin access
# stored in the database (kept up to date there through global routing's repairs and
# legalisation) instead of computing them all again. The same global routing result
# (build/me/flow-base's 5_1_grt.odb) routed with and without -no_pin_access gave the same DEF,
# line for line, and the router's own pin access had taken 91 of its 256 processor seconds
# (build/me/exp/drt_nopa). If the antenna repair after routing ever inserts diodes, the reroute
# runs with the same arguments; a diode the router cannot reach ends the step with unrouted nets
# or shows in the router's violations, which the bench reads.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
