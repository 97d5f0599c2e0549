# Test inputs of the logic bench (benches/logic.tcl, benches/logic/lib.tcl)

Hand-typed; tests/test_logic.tcl holds their answers.

| file | what | answer |
|---|---|---|
| `cosim_ok.log` | ngspice output with controller lines, one search and one timeout line after ngspice's progress text on the same line | 10 controller lines: start (case 3), state, write 0x0 = 4, read 0x6 = 0xC9, search band 4 count 24, state (lol 1, band 2, n 5, icpi 12, icpp 10), read 0x7 = 1, timeout band 0 slow 1 (cycle 969), timeout band 6 slow 0 (cycle 1611), done |
| `cosim_garbled.log` | a read line whose data is not hex | must fail |
| `cosim_none.log` | ngspice output with no controller line | must fail |
| `directed_ok.log` | the directed test's output: three case lines (retry_faster PASS, fail_high FAIL with its reason, fastest_fb PASS), an information line, the summary (3 cases, 1 failure) and Icarus's `$finish` line | three cases in order; fail_high's reason "cal_fail not set; STATUS 0x80;" |
| `directed_count.log` | as directed_ok, directed_cases = 4 | must fail |
| `directed_failcount.log` | as directed_ok, directed_failures = 0 | must fail |
| `directed_nosum.log` | as directed_ok without its directed_cases line | must fail |
| `directed_garbled.log` | as directed_ok, one case line "PAS" | must fail |
| `directed_twice.log` | as directed_ok, retry_faster twice | must fail |
| `reset_stopped.log` | the reset test's output with its line for the reset with both clocks stopped | reset_unknown_outputs 0, reset_clocks_stopped_wrong 2 |
