# Divider bench: the .ic on NB left the buffer's bias creeping through every transient

**Seen.** The divider bench (benches/div.sp) started each transient from an operating point solved
with `.ic v(nb)=0.8`, NB being the output buffer's bias from its ebb_bias. A scratch run of the
bench's deck at tt 25 C (1 GHz, N = 8, the 86 ns transient of the time) read NB at 0.804 V at
0.1 ns, 0.821 V at 5 ns, 0.847 V at 20 ns and 0.879 V at 85 ns, while the operating point solved
without the .ic puts NB at 0.876 V. The buffer ran on a bias that moved through the whole
measurement: FB's eight periods lengthened from 7.9946 to 7.9993 ns.

**Cause.** An .ic holds its node at the given value while the operating point is solved; 0.8 V was
below the bias's own level, and released at time 0 NB climbs back with the bias's slow mirror
(its devices are 1 to 8 um long) over tens of nanoseconds.

**Fix.** `.nodeset v(nb)=0.85`: a starting guess that keeps the solution on the started bias and is
released before the point is final, so NB sits at its own level from time 0 (0.86 to 0.89 V at the
points run). The deck checks NB at time 0 in every transient (under 0.5 V, the bias off, fails the
run). The 1 GHz transient's FB periods then read 8.0000 to 8.0001 ns (scratch runs at tt 25 C,
N = 8, with the bench's loads as they were and as they are now).
