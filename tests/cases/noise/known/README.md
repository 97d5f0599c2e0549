# The known-answer run folder of tests/test_noise.tcl (the noise budget's conversion)

A run folder as the noise bench leaves it for its conversion (`python3 scripts/noise_budget.py
convert DIR`, steps 5 and 6 of the bench), written by `write_known.tcl` beside this file (`tclsh
tests/cases/noise/known/write_known.tcl`), with sources whose phase noise is known in closed form.
The test copies the folder before converting it (the conversion writes noise_by_source.txt into it).
The answers are worked out in the test (tests::known_at, tests::known_integrals) by the formulas
below from the values below, by hand arithmetic in Tcl; they do not come from the code under test
or from its loop (model/response.tcl): the loop is written out again from its equations.

## Values (SI units)

budget_inputs.txt: f0 = 800 MHz, N = 8, K_V = 1.5 GHz/V, g_F = 0.9, I_I = 27 uA, I_P = 0.94 mA,
R_OP = 200 ohm, C_DEC = 2 pF, C_INT = 40.5 pF, f_ref = 1 THz (so that the sampled loop is the
continuous-time one to 1e-4 dB at 50 MHz; both loops' figures must equal), t_rst = 0.1 ps (on-time
fraction d = t_rst f_ref = 0.1), swing 1.5 V, k_NB = -1 ps/mV, k_VDD = +0.5 ps/mV, sigma_t = 50 fs,
the core's power 7.5 mW (the figure of merit: 10 log10((jitter_rms_ps / 1 s)^2 x 7.5)).

- isf.txt: Gamma(x) = 0.1 + 0.8 cos(2 pi x) at 16 phases, over q_max = C_node x swing = 75 fC.
- noise/noise.log: four bias points (phases 0, 1/4, 1/2, 3/4), P1's impedance that of
  C_node = 50 fF beside the 0.1-ohm hold at 100 MHz (|z| = 0.1 ohm to 1e-10).
- noise/ring_J.txt (v(p1) = current x |z|): a ring nfet (under xring), white S_N (1 + c_J),
  S_N = 4e-24 A^2/Hz, and flicker (1 + c_J / 2)^2 K_N / f, K_N = 2e-17 A^2; a ring pfet, white
  S_P = 3e-24 and flicker K_P / f, K_P = 1.5e-17, both stationary; c_J = cos(2 pi J / 4) = 1, 0,
  -1, 0. Points at 10 kHz, 100 kHz, 1, 10, 100 and 120 MHz (log-log interpolation between them is
  exact for white and 1/f spectra).
- noise/vc_J.txt: a regulator nfet, white S_V (1 + c_J / 2), S_V = 1e-16 V^2/Hz (its mean over the
  points S_V), flicker K_VF / f, K_VF = 1e-11 V^2; and the ring nfet at 1e-20 V^2/Hz, which must be
  left out (its VC side is in the ring's ISF).
- noise/hvc_J.txt: VDD to VC, H_J = H0 (1 + c_J / 2) e^(j 60 deg), H0 = 0.005 (-46.02 dB; the mean
  over the points H0 e^(j 60 deg)), flat from 10 kHz to 1.2 GHz. Its phase puts the regulator's path
  at 30 degrees from the buffer's, so that the sign of either path shows (the two at right angles,
  as with a real H, hide it).
- bias/nb_noise.txt: NB white S_B = 1e-13 V^2/Hz and flicker K_B / f, K_B = 1e-7 V^2.
- pumps/pump_i.txt (current x 0.1 ohm): the integral pump (xcpi) white S_I = 2e-23 A^2/Hz, flicker
  K_I / f, K_I = 1e-16; the DAC (xdac) white S_DI = 1e-24, flicker K_DI = 4e-18; a device of the
  other pump (xcpp) at 1e-20, which must be left out. pumps/pump_p.txt: the proportional pump (xcpp)
  S_PP = 5e-22, K_PP = 2e-15; the DAC S_DP = 1e-22, K_DP = 1e-16; an xcpi device at 1e-20, left out.

## Formulas (L = S_phi / 2, one-sided, 1/Hz; f the offset)

Free-running (the oscillator's sources), or referred in band (the in-loop sources: N^2 times the
PFD input), each part apart:

- ring (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", section on
  cyclostationary noise sources; three equal stages): with Gamma_J = Gamma(J / 4) = 0.9, 0.1, -0.7,
  0.1 and the pfet's VC side Gamma_VC = -2 pi K_V R_OP q_max = -0.14137,
  white = 3 mean_J(Gamma_J^2 S_N (1 + c_J) + (Gamma_J + Gamma_VC)^2 S_P) / (8 pi^2 f^2 q_max^2),
  flicker = 3 ((mean_J Gamma_J (1 + c_J / 2))^2 K_N + (mean_J (Gamma_J + Gamma_VC))^2 K_P) / (8 pi^2 f^3 q_max^2)
- regulator: K_V^2 (S_V, K_VF / f) / (2 f^2)
- bias: (2 pi f0 k_NB)^2 (S_B, K_B / f) / 2
- integral pump: N^2 (2 pi / I_I)^2 (d S_I, d^2 K_I / f) / 2; proportional pump the same with I_P,
  S_PP, K_PP
- DAC: N^2 ((2 pi / I_I) sqrt(x_I) + (2 pi / I_P) sqrt(x_P))^2 / 2, x = d S_D (white) or d^2 K_D / f
  (flicker), the two paths' magnitudes added (as the budget states)
- REF and PFD: N^2 S_ref / 2, S_ref = 2 (2 pi f_ref)^2 2 sigma_t^2 / f_ref (both PFD inputs); white only
- supply (an assumed spectrum, S_VDD = (1 uV)^2 / Hz + (10 uV)^2 / Hz from 1 to 10 MHz):
  |A + B|^2 S_VDD / 2, A = K_V H / (j f), B = -2 pi f0 k_VDD

Closed loop, L(s) = (K_V / (N s)) (g_F I_I / (s C_INT) + I_P R_OP) / (1 + s R_OP C_DEC), s = j 2 pi f
("Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section PLL Design, with
VC behind R_OP and C_DEC): ring, regulator, bias and supply times |1 / (1 + L)|^2; REF times
|N L / (1 + L)|^2; integral pump |T_I / (1 + L)|^2 (d S_I + d^2 K_I / f) / 2 with
T_I = 2 pi K_V g_F / (s^2 C_INT (1 + s R_OP C_DEC)); proportional pump the same with
T_P = 2 pi K_V R_OP / (s (1 + s R_OP C_DEC)); DAC (|T_I / (1 + L)| sqrt(x_I) + |T_P / (1 + L)|
sqrt(x_P))^2 / 2 for each part. This loop's f_n is 1.69 MHz, zeta 1.66; |H| falls through -3 dB
near 6.2 MHz and |1 / (1 + L)|^2 rises through -3 dB near 5 MHz.

Jitter: sqrt(2 integral L df) / (2 pi f0), 10 kHz to 50 MHz, worked in the test by trapezoids in
log f at 800 points a decade with the supply band's edges as breaks (the budget's own integration
on its grid lies within 0.05 % of these; the test allows 0.5 %). The sensitivity per decade: the
same with 1 uV/rtHz of white supply noise in that decade alone, integrated over the decade.

## Answers at three offsets (dBc/Hz; the test checks every row of noise_by_source.txt to 0.02 dB)

| source | 20 kHz free / closed | 1 MHz free / closed | 30 MHz free / closed |
| --- | --- | --- | --- |
| ring, white + flicker | -73.57, -58.12 / -135.06 | -107.55, -109.09 / -120.66 | -137.09, -153.40 / -136.99 |
| regulator | -65.51, -58.52 / -134.79 | -99.49, -109.49 / -114.50 | -129.03, -153.80 / -129.02 |
| bias | -118.98, -102.00 / -178.97 | -118.98, -118.98 / -131.40 | -118.98, -133.76 / -118.84 |
| integral pump (in band) | -114.60, -100.62 / -100.46 | -114.60, -117.61 / -119.17 | -114.60, -132.38 / -164.55 |
| proportional pump (in band) | -131.46, -118.45 / -146.34 | -131.46, -135.44 / -130.44 | -131.46, -150.21 / -145.99 |
| DAC (in band) | -125.42, -113.44 / -114.34 | -125.42, -130.43 / -129.01 | -125.42, -145.20 / -152.52 |
| REF and PFD (in band) | -108.98 / -108.98 | -108.98 / -108.43 | -108.98 / -123.57 |
| supply (assumed spectrum) | -71.58 / -148.64 | -88.21 / -103.63 | -115.78 / -115.78 |

A factor of 2 in any line moves its column by 3.01 dB; a flipped sign leaves a negative density,
which the budget prints as -3000 dB; a flipped sign of one path of the DAC moves its in-band white
line by 5.1 dB and its flicker line by 2.5 dB, and its closed-loop line most near 1.8 MHz (the two
paths equal there); a flipped sign of one path of the supply moves the supply's line by 5.0 dB at
1 MHz, 9.6 dB at 2 MHz and 8.7 dB at 5 MHz (|A| = 7.5, 3.75 and 1.5 rad/V there, |B| = 2.51).
