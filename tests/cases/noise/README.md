# Inputs of tests/test_noise.tcl (the noise budget's measurements, scripts/noise_budget.py)

Phase-noise profiles, "f_hz dbc_hz" a line (`python3 scripts/noise_budget.py integrate FILE F0`),
jitter = sqrt(2 integral(10^(L/10) df, 10 kHz..50 MHz)) / (2 pi F0):

| file | profile | answer |
|---|---|---|
| `flat_100.txt` | -100 dBc/Hz from 1 kHz to 100 MHz | 19.892378 ps at 800 MHz: sqrt(2e-10 (5e7 - 1e4)) / (2 pi 8e8) |
| `slope_20.txt` | -80 dBc/Hz at 10 kHz, -20 dB a decade to 50 MHz | 2.813207 ps at 800 MHz: sqrt(2 (1e-4 - 2e-8)) / (2 pi 8e8); 5.626414 ps at 400 MHz |
| `short_band.txt` | ends at 10 MHz | ERROR line, no figure (the band is not covered) |
| `garbled_profile.txt` | a value "minus-100" | ERROR line, no figure |

A jitter taken without the factor 2 (single-sided) reads 14.07 ps in place of 19.89; one divided by
f0 in place of 2 pi f0 reads 125 ps; a trapezoid in linear frequency on the 1/f^2 profile's five
points reads about 6.3 ps in place of 2.81.

Loop operating points, "key value" lines in SI units (`python3 scripts/noise_budget.py shape FILE F`):

| file | loop | answers |
|---|---|---|
| `loop_point.txt` | N = 8, K_V 1.758 GHz/V, g_F 0.9, I_I 27 uA, I_P 0.94 mA, R_OP 116.5 ohm, C_INT 40.5 pF, C_DEC 1e-20 F, f_ref 1 THz: the second-order loop of equation 8, f_n = 1.8275 MHz, zeta = 1.04788 | at f_n: oscillator noise times 1/(4 zeta^2) = 0.22767, REF noise times N^2 (1 + 4 zeta^2) / (4 zeta^2) = 78.571; at f_n / 1000: the integral pump's noise current times (2 pi N / I_I)^2 = 3.4659e12 rad^2/A^2 (within 1%); at 100 f_n: the proportional pump's times (K_V R_OP / f)^2 = 1.2559e6 (within 1%) |
| `loop_point_garbled.txt` | i_p "one-mA" | ERROR line, no figure |

The test of the impulse sensitivity extraction writes its own signal (`python3
scripts/noise_budget.py isf WAVE KICKS`): a sine of 0.6 V +- 0.6 V at 800 MHz, 200 points a
period, 60 periods, whose phase steps by +0.01, -0.004 and +0.02 rad at the ends of 5 ps kicks at
10.25, 16.5 and 22.8 periods of charge +2, +2 and -2 fC. Answers: period 1250 ps; kick phases
0.252, 0.5036 and 0.803 cycles after the last rising mid-swing crossing (each after the earlier
steps); phase shifts +0.01, -0.004, +0.02 rad (positive: the node crosses earlier); dphi/dq
5e12, -2e12 and -1e13 rad/C. A sign error reads -0.01 for +0.01; a phase taken in half periods reads
0.02; a charge taken twice reads 2.5e12. Missing, garbled and flat (never crossing) signals must
fail with an ERROR line and no figure.

The conversion's known-answer run folder (`python3 scripts/noise_budget.py convert DIR` on a copy):
`known/`, written by `known/write_known.tcl`; `known/README.md` gives its values, each answer's
formula and the answers at 20 kHz, 1 MHz and 30 MHz. The tests check every column of
noise_by_source.txt at every row (10 kHz to 50 MHz) to 0.02 dB, each printed figure, and the
supply's sensitivity per decade to 1 GHz.
