# vcox bench: NB held by the .ic starved the output buffer at ss -40 C

**Seen.** `.ci/run` on a clean clone of commit 10b3337 (8 cores, empty HOME): `signoff run
signoff/vco.toml` failed its spec check, the drawn_range_high row without a value at ss -40 C
(`ERROR vcox: no CLK_OUT crossing after 12 ns`, build/signoff/vco/spec/vcox/ss_temp_-40/run.log);
the other five points gave their figures. The same bench had passed at every point in the layout's
own run of `signoff run signoff/vco.toml`, with the output buffer before its second cut.

**Cause.** The bench's .ic held NB at 0.8 V during the operating point (the start that the oscillator
bench also uses). Since the output buffer's second cut its tails take NB through RN and MCN, a
filter of about 90 ns, so the 0.8 V of the operating point stayed on the tails' gates for the whole
24 ns run. At ss -40 C ebb_bias runs NB near 0.88 V: at 0.8 V the comparator's tails (and the PMOS
tail on vq, 1.38 V there) were too weak for o1 to cross, and CLK_OUT did not toggle.

**Fix.** NB is solved, not held: `.nodeset v(nb)=0.87` steers the operating point to the bias's
running state, as in the duty bench (note "Duty bench: the buffer's bias held by the .ic, the duty
up to 1.7 points off") and the noise budget (note "Noise budget: the buffer's bias held by the
.ic, its NB and VDD sensitivities off"). `signoff sim signoff/vco.toml vcox --corner ss --at
temp=-40 -j 1` and `--at temp=125` (working tree, build/me/vcox-ss-40, vcox-ss125): 1227.7 and
927.04 MHz (927.4 at 125 C in the layout's run with the earlier buffer).

**Not changed.** benches/vco.sp keeps its `.ic v(nb)=0.8`, and its buffer's tails take that held
bias through the same filter; the bench's figures are the ring's frequencies, and every point gave
them in the same CI run. Not checked further.
