# Test inputs of the flow script's readers (flow/run.tcl, namespace flowrun)

tests/test_flow.tcl holds their answers. The `sta_*.rpt` files are reports that flow/sta.tcl wrote
(openroad) on the final layout of a flow run (6_final.odb and 6_final.spef of build/flow/run1),
with the Liberty and the SDC that each file's first line names; the `route_*.log` files are an
excerpt of that run's detailed-router log (5_2_route.log: its last optimisation iterations to the
end of detailed_route). Hand edits are named in the first line of each file.

| file | what | answer |
|---|---|---|
| `sta_slow.rpt` | slow Liberty (ss_100C_1v60), flow/ebb_ctrl.sdc | setup 0.098505 ns, hold 0.290821 ns; derate late 5.00%, early 5.00% |
| `sta_fast.rpt` | fast Liberty (ff_n40C_1v95), flow/ebb_ctrl.sdc | setup 1.298329 ns, hold 0.107186 ns; derate 5.00% both ways |
| `sta_slow_negative.rpt` | slow, the SDC with fb at 1.8 ns | setup -1.401495 ns (negative), hold 0.290821 ns |
| `sta_no_derate.rpt` | slow, the SDC without its derates | derate late 0.00%, early 0.00% |
| `sta_uneven_derate.rpt` | fast, the SDC with -early 0.97 and -late 1.10 | derate late 10.00%, early 3.00%; as the fast report beside sta_slow.rpt, derate_pct 3.00 |
| `sta_unconstrained.rpt` | slow, the SDC without its output delays: check_setup reports 28 outputs | must fail |
| `sta_garbled.rpt` | sta_slow.rpt with one delay made unreadable (0.87x276) | must fail |
| `sta_cut.rpt` | sta_slow.rpt cut inside its last path (no "ebb_sta done") | must fail |
| `route_clean.log` + `route_drc_clean.rpt` (empty) | counts 10, then 0, then routing completed | 0 violations |
| `route_violations.log` + `route_drc_3.rpt` | the last count edited to 3; a DRC report with 3 entries, typed in the router's format | 3 violations |
| `route_clean.log` + `route_drc_3.rpt` | log 0, report 3 | must fail |
| `route_unfinished.log` | cut before "Complete detail routing" | must fail |
| `route_garbled.log` | the last count reads "none" | must fail |
| (no such file) | a missing report, log or DRC report | must fail |

The Liberty paths in the tests are given under the made-up folder `/nokit/lib`: only the file
names are compared with the report's corner line.
