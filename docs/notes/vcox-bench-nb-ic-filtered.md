# vcox bench: the .ic on NB left the buffer's filtered tails starved at ss -40 C

**Seen.** In the 8-core CI run of commit 10b3337 (`.ci/run` on a clean clone, empty HOME),
`signoff run signoff/vco.toml` ended SIGNOFF FAIL: row drawn_range_high gave no figure at ss
-40 C, the run printing "ERROR vcox: no CLK_OUT crossing after 12 ns"
(build/signoff/vco/spec/vcox/ss_temp_-40); the other five points gave 927.9 to 1980.2 MHz. A hand
run of that folder's deck (SPICE_USERINIT_DIR at the run's start-up file; scratch folder
build/me/vcox-nb, runA) fails the same way. The oscillator bench of the same run, which biases the
buffer from the bias's own operating point, read 1259.8 MHz at the top of band 0 there.

**Cause.** benches/vcox.sp starts its 24 ns transient from an operating point with
`.ic v(nb)=0.8` (the duty bench's note "Duty bench: the buffer's bias held by the .ic" and the
noise bench's note list the same line). The output buffer of this cut takes its tails' bias
through about 100 kohm onto 0.85 pF (nbf, about 90 ns; section "Output buffer" of the datasheet),
so the operating point puts nbf at the .ic's 0.8 V and the 24 ns run leaves it there, while the
bias runs near 0.893 V at ss -40 C (the duty bench). At ss -40 C, the slowest and coldest point,
the buffer's starved tails do not follow the ring at about 1.23 GHz. Before this cut the tails
took NB directly, and NB left the .ic within the run.

**Fix shown, not made here.** The same deck with `.ic v(nb)=0.893 v(xbuf.nbf)=0.893` in place of
`v(nb)=0.8` (build/me/vcox-nb, runB): fmax_mhz = 1227.7 MHz at ss -40 C (1229.8 MHz on the layout's
own run before the buffer's change). The bench needs the buffer's bias at its running level at
every corner (a `.nodeset` as the duty and noise benches have, reaching nbf too); benches/vcox.sp
is unchanged in this commit.
