# Test inputs of the logic bench (benches/logic.tcl, benches/logic/lib.tcl)

Hand-typed; tests/test_logic.tcl holds their answers.

| file | what | answer |
|---|---|---|
| `cosim_ok.log` | ngspice output with controller lines, one after ngspice's progress text on the same line | 8 controller lines: start (case 3), state, write 0x0 = 4, read 0x6 = 0xC9, search band 4 count 48, state (lol 1, band 2, n 5, icpi 12, icpp 10), read 0x7 = 1, done |
| `cosim_garbled.log` | a read line whose data is not hex | must fail |
| `cosim_none.log` | ngspice output with no controller line | must fail |
