# Test inputs of the flow script's readers (flow/run.tcl, namespace flowrun)

tests/test_flow.tcl holds their answers. The `sta_*.rpt` files are reports that flow/sta.tcl wrote
(openroad, commit eef2a89) on the final layout of a flow run (6_final.odb and 6_final.spef of the
working-tree run build/flow/RUN1, `signoff sim signoff/pll.toml flow --corner tt -j 1`), with the
Liberty and the SDC that each file's first line names (flow/ebb_ctrl.sdc as it was at that commit:
fb at 3.6 ns at ss and 2.1 ns at ff, from the oscillator figures of commit 1a3b2cb; the SDC's
periods as they are now are tested on the SDC itself, test_flow_sdc_periods); `sta_old_format.rpt`
is a report of the earlier flow/sta.tcl (before its clocks, slack by clock and crossings sections)
on the layout of build/flow/run1. The `route_*.log` files are an excerpt of that earlier run's
detailed-router log (5_2_route.log: its last optimisation iterations to the end of detailed_route).
Hand edits are named in the first line of each file; the tests make further edits of the text in
memory (a clock, a slack by clock or a crossing changed, removed or doubled), each named in the
test.

| file | what | answer |
|---|---|---|
| `sta_ss_n40c.rpt` | ss_n40C_1v60, flow/ebb_ctrl.sdc | setup 0.614713 ns, hold 0.037422 ns; fb 3.6 ns, fb2 7.2 ns (generated), clk_ref 10 ns; the Gray count fb2>fb2 4.035658 ns (11 endpoints), REF's clk_ref>clk_ref 0.614713 (405); crossings fb2_clk_ref 6/6/0, rst_n 4/4/0, clk_ref_fb 2/2/0, fb_fb2 11/0/11, fb2_fb 1/0/1, the others 0; derate 5.00% both ways |
| `sta_ss_100c.rpt` | ss_100C_1v60, flow/ebb_ctrl.sdc | setup 1.712532 ns, hold 0.141817 ns; fb 3.6 ns (ss's row); fb2>fb2 4.223398 ns; fb2>fb2 hold 0.932762 (below ss -40 C's 0.960476) |
| `sta_ff.rpt` | ff_n40C_1v95, flow/ebb_ctrl.sdc | setup 1.469568 ns (the divider's toggle fb2>fb), hold 0.075347 ns; fb 2.1 ns, fb2 4.2 ns |
| `sta_ss_100c_tight.rpt` | ss_100C_1v60, the SDC with clk_ref at 8.8 ns and a hold uncertainty of 0.2 ns | setup 0.512532 ns, hold -0.008183 ns: both below ss -40 C's, so the ss figures come from it |
| `sta_ss_n40c_tight.rpt` | ss_n40C_1v60, the same SDC | setup -0.585287 ns, hold -0.112578 ns (negative) |
| `sta_no_derate.rpt` | ss_n40C_1v60, the SDC without its derates | derate late 0.00%, early 0.00% |
| `sta_uneven_derate.rpt` | ff_n40C_1v95, the SDC with -early 0.97 and -late 1.10 | derate late 10.00%, early 3.00%; beside the two ss reports, derate_pct 3.00 |
| `sta_unconstrained.rpt` | ss_n40C_1v60, the SDC without its output delays: check_setup reports 28 outputs | must fail |
| `sta_garbled.rpt` | sta_ss_n40c.rpt with one delay made unreadable (0.47x486912) | must fail |
| `sta_cut.rpt` | sta_ss_n40c.rpt cut inside its last path (no "ebb_sta done") | must fail |
| `sta_old_format.rpt` | the earlier report, without the new sections | must fail |
| `route_clean.log` + `route_drc_clean.rpt` (empty) | counts 10, then 0, then routing completed | 0 violations |
| `route_violations.log` + `route_drc_3.rpt` | the last count edited to 3; a DRC report with 3 entries, typed in the router's format | 3 violations |
| `route_clean.log` + `route_drc_3.rpt` | log 0, report 3 | must fail |
| `route_unfinished.log` | cut before "Complete detail routing" | must fail |
| `route_garbled.log` | the last count reads "none" | must fail |
| (no such file) | a missing report, log or DRC report | must fail |

The Liberty paths in the tests are given under the made-up folder `/nokit/lib`: only the file
names are compared with the report's corner line.
