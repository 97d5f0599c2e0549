# PFD and pump offset bench: a fine-step window that began after the REF edge moved the zero by 2 ps

**Seen.** The first run of benches/pfdcp.sp with a bounded time step (5 ps in a window around each
measured REF edge, 25 ps elsewhere, benches/pfdcp_step.va) put the window from 0.2 ns to 1.5 ns
after each REF source edge, where UP and DN are high (they rise about 0.45 ns after REF's source
edge and fall about 1.05 ns after it). `signoff sim signoff/pll.toml pfdcp --corner tt --samples 0`
(build/pfdcp/r1-tt, working tree, extraction) gave the N = 8 zero at +31.80 ps against +29.71 ps
before (5 ps steps throughout), with a last secant of 32.1 uA where the first two runs gave 28.4:
the charge was no longer linear in the skew. At N = 4 the two measured cycles differed by 0.018 fC
(0.0014 fC over four cycles once the window was fixed, a scratch run).

**Cause.** The window missed the REF and FB edges themselves and the PFD's flip-flops switching on
them (the first 0.2 ns after the source edge). At zero skew REF and FB switch together and the
coarse step's errors in the two flip-flops' clock-to-output delays cancel, so q0 was right (within
0.0001 fC of the 5 ps run at the same .ic); at a skew they switch at different times, and the
errors no longer cancel. A scratch run of the deck's circuit at N = 8's zero (+29.71 ps, tt, the
lock point of the bench before, commit 7f58336): 5 ps throughout -0.0001 fC a cycle, the late window -0.061 fC
(2 ps of skew at 30 uA), a window from 0.2 ns before the edge +0.0013 fC; 0.5 ns before, or
2.5 ns after, changed it by under 0.001 fC more.

**Fix.** Each window starts 0.2 ns before the REF edge, widened by the skew on its side (FB's edge
when FB leads, the pulses' end when FB lags): `gov_wa = -0.2n`, `wa = gov_wa + min(0, skew)`,
`wb = gov_wb + max(0, skew)`. `signoff sim signoff/pll.toml pfdcp --corner tt --samples 0`
(build/pfdcp/r4-tt): N = 8 +29.72 ps (29.71 before), cycles within 0.0015 fC; N = 4 -47.01 ps,
cycles within 0.0018 fC. tests/test_pfdcp.tcl runs the bound with the bench's own lines at skews of
0 and +-300 ps and fails if a window's first or last 50 ps is not stepped at 5 ps.

**Also seen.** The charge a cycle depends on the ring's state at the window's ends (10, 20, 30 ns),
so a coarser step outside the windows is not free: 40 ps outside moved q by 0.012 fC at N = 8,
50 ps by 0.007 fC at N = 4, and 50 ps before the first window alone by 0.012 fC in the first
cycle (none taken: 25 ps, 50 steps a period at 800 MHz, everywhere outside the windows).
