# Model: the bandwidth at N = 4 above 8 MHz at sf, -40 C, 1.71 V

**Seen.** `make skew` on commit 5f83e54 (the controller with the lock timeout and retries; run
folder `build/skew/model-sf_m40/spec/model/sf_m40`, the model on blocks measured on the extraction
of ebb_vco and the schematic of the other blocks): at sf, -40 C, 1.71 V (nominal passives) both cold
starts lock (7.785 us at N = 8), but bw_n4_mhz = 8.128 MHz, above the bw_n4 row's 8 MHz; peaking at
N = 4 is 0.790 dB and N = 8 is inside its limits (6.699 MHz, 0.927 dB). At the other points of the
record the N = 4 bandwidth is 4.57 to 7.11 MHz (ss, -40 C: 7.110), and 5.12 to 6.71 MHz at tt, ss
and ff in the two-core CI run of commit 1a3b2cb.

**Cause.** Not a slip in the bench or the model: the pump table's N = 4 words (ICPI 9, ICPP 8,
rtl/ebb_pump_table.sv) were chosen from the model at tt 25 C, ss 125 C and ff -40 C alone. At the
cold end with the low supply the VINT reset level is low (0.946 V at sf) and 400 MHz is taken in a
fast band near the bottom of the control range: band 1 at VINT 0.948 V, where the oscillator's gain
is 2215 MHz/V against 1384 at tt (band 6, 1.039 V). The pumps' currents follow VINT through the DAC
(I_P 367 uA against 491 uA at tt) and R_OP follows VC (176 against 145 ohm), but the gain of a
lightly loaded band does not: Kv x I_P x R_OP comes out 1.45 times tt's, and the sampled loop's
bandwidth 8.13 MHz against 5.57 (zeta 1.41, fn 2.02 MHz).

**Fix.** Open: the pump table is the controller's (rtl/). A scratch calculation with the bench's own
response (model/response.tcl through bench::point on each run's params.tcl and its N = 4 lock point;
no simulation) gives for ICPI 9, ICPP 7 at N = 4: bandwidth 4.15 to 7.10 MHz and peaking 0.81 to
1.66 dB over the five points of docs/skew.md and CI's tt, ss and ff, the static phase error estimate
unchanged (it follows ICPI alone; 149.8 ps at fs, -40 C, N = 4, where 150 ps is the table's bound,
so ICPI cannot fall there). That is a candidate for the table, not yet run by a bench.
