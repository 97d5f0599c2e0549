# Inputs of tests/test_skew.tcl (scripts/skew.tcl)

Hand-made inputs in the forms of signoff 1.4's run folder (report.json, spec/table.md,
spec/values.csv with CR LF line ends, as a `signoff run ... --only spec` writes them) and of the
run stamp that `make skew` writes beside it (build/skew/run.txt). The values are made up; none is
a figure of the circuit. The forms were taken from a short real run of the bias bench at the five
corners in a scratch configuration (not committed).

## good/: a run folder and its stamp
- run.txt: commit abc1234, no changes, the command of `make skew` with `-j 2`, 3630.5 s of wall
  time (60.5 minutes), 5400.25 processor-seconds (90.0 minutes), exit status 1, signoff's last line
  "SIGNOFF FAIL skew (not signed off): ...", and the SHA-256 of good/report.json.
- The rows in table.md's order (binding and stretch rows interleaved on purpose, so that a reader
  that matched them by kind and not by order would fail):
  - range_low, binding, pass: 352.1, 301.7, 371.3, 318.9, 389.4 MHz at sf_cold, sf_hot, fs_cold,
    fs_hot, ss_cold; worst 389.4 at ss_cold.
  - damping_n4, stretch, "met on the schematic": 0.95, 1.01, 0.99, 1.05, 0.9.
  - lock_all, binding, fail, with a pending reason ("hand-made reason: the loop at fs, -40 C"),
    so open: 1.0, 1.0, 0.0, 1.0, 1.0; worst 0.0 at fs_cold.
  - model_n_step, binding, error, not measured (no line in values.csv; unit %).
  - bw_n4, binding, fail: 8.128, 5.361, 6.4, then two values at fs_hot (4.571 and 4.58), 7.11 MHz;
    its about text holds an escaped bar ("\|").
  - damping_n8, stretch, "missed on the schematic": 1.41, 1.2, 1.1, 1.15, 1.0.
- Another item, pending/static_phase_error (fail: a pending row under which nothing fails), and
  two notes besides the stretch rows'. The spec check: fail, 1 of 5 items passed, 5123.4 s.

## Each must fail (the tests put one in place of good/'s file)
- `values_missing_corner.csv`: good/'s values.csv without bw_n4's line at ss_cold.
- `values_other_corner.csv`: range_low's fs_hot line at "tt".
- `values_garbled.csv`: bw_n4 at sf_cold "8.128x".
- `report_garbled.json`: good/'s report.json without the comma after lock_all's name.
- `table_garbled.md`: line 5 (lock_all) without its Status cell.

The tests make the other failures by editing a copy of good/: a report cut short or with text
after it, an item status signoff does not write, a report of another run (its hash not the
stamp's), another verdict, a run named pll, a stretch note missing, a row not measured with
values, a measured row missing from values.csv, a unit that differs, a row's lines apart, a
table's header, a line of six fields, a garbled or short stamp, and each file missing.

## good.md: the record of good/
The record that scripts/skew.tcl wrote of good/ (`skew::doc_text`) at commit a934b1f, before the
script served the passive corners too: the skewed corners' record must stay the same, byte for byte.

## passives/: a run folder of the passive corners and its stamp
The same forms, the run named passives (`-D spec=passives`), at the five corners of
signoff/passives.limits.toml: ff_rhigh_clow_cold, ff_rhigh_clow_hot, ss_rlow_chigh_hot,
ss_rlow_chigh_cold, tt_rhigh_clow.
- run.txt: commit def5678, no changes, the command with `-j 4`, 1440 s of wall time (24.0
  minutes), 4500 processor-seconds (75.0 minutes), exit status 1, signoff's last line
  "SIGNOFF FAIL passives (not signed off): ...", and the SHA-256 of passives/report.json.
- The rows in table.md's order:
  - range_high, binding, pass: 1344.2, 1190.7, 905.3, 1012.8, 1201.4 MHz; worst 905.3 at
    ss_rlow_chigh_hot.
  - static_phase_error, binding, fail: 12.5, 31.4, 162.8, 88.1, 20.9 ps; worst 162.8 at
    ss_rlow_chigh_hot.
  - damping_n4, stretch, "met on the schematic": 0.91, 0.88, 1.21, 1.17, 1.02; worst 0.88 at
    ff_rhigh_clow_hot.
  - bw_n8, binding, pass: 7.61, 7.12, then two values at ss_rlow_chigh_hot (4.95 and 4.97), 5.33,
    6.02 MHz; worst 7.61 at ff_rhigh_clow_cold.
  - cold_lock, binding, error, not measured (no line in values.csv; unit us).
- The spec check: fail, 2 of 4 items passed, 1402.7 s.

Each must fail:
- `values_passives_skew_corner.csv`: passives/'s values.csv with range_high's ss_rlow_chigh_cold
  line at sf_cold, a corner of the skewed corners' file.
- `values_passives_missing_corner.csv`: passives/'s values.csv without bw_n8's line at
  tt_rhigh_clow.
- `values_passive_corner.csv`: good/'s values.csv with range_low's fs_hot line at
  ss_rlow_chigh_cold, a corner of the passive corners' file.
The tests make the other failures by editing a copy of passives/: each file missing, a report
without a comma, a table line without its limit, a value with its unit, a garbled stamp, and either
folder read as the other spec's run.
