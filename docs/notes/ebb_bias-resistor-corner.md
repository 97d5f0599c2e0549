# ebb_bias: the resistor's corner moved the current by up to 15.5 %

**Seen.** The bias start-up bench (`signoff sim signoff/pll.toml bias`, schematic, commit 7e53852)
at every process corner the kit has, at 1.71 and 1.89 V, -40 and 125 C, with the kit resistor's
corner as signoff applies it (high at ss, low at ff, typical at tt and at the skewed corners sf and
fs): NB's reading from 18.54 uA (ss 125 C 1.71 V) to 23.11 uA (ff -40 C 1.89 V), -7.3 % and
+15.5 % of the design value 20 uA (runs build/me/bias-base-grid with `--corner tt,ss,ff --at
vdd=1.71,1.89 --at temp=-40,125`, build/me/bias-base-skewgrid with `-D spec=skew --corner
sf_cold,fs_cold` and the same `--at`). With fs and the resistor low, a pairing that signoff does
not apply (the skewed corners take typical passives), 25.04 uA at -40 C 1.89 V: started = 0, the
start-up branch off (su_frac 2.2e-12) and the reading just out of the bench's 25 % band (a scratch
configuration with corners fs_low and sf_high, build/me/xres; run build/me/bias-base-xres).

**Cause.** Three terms, taken apart with scratch operating-point decks of the cell (the kit's
models as signoff includes them, NB read by the bench's W=2 L=1 nfet into VDD/2; within 0.5 % of
the bench's readings):
- The resistor's own corner. I*R1 (30 mV) is set by the threshold difference of MN2 (L=8) and MN1
  (L=1) at the same current density, so I goes as 1/R1: -9.9 % with res_high_po high, +13.0 % with
  it low (tt 27 C 1.8 V).
- The process, with the resistor typical: ss +3.5 %, fs +3.9 %, ff -3.4 %, sf -3.7 % (tt 27 C 1.8
  V). I follows the pfet's side of the corner (slow pfet: I up); the nfet's side hardly moves it
  (the L=8 choice). At ss this offsets part of the resistor's -9.9 %, at ff part of its +13.0 %.
- The supply: +4.8 to 5.9 % from 1.71 to 1.89 V. MP2's drain (NB) follows VDD and MP1's (PC, its
  own gate) does not, so the mirror's ratio moves 0.5 % through the pfets' channel-length
  modulation; MN1 runs at gm/Id 6.8 /V, so 0.5 % of its current is 0.7 mV of VGS against the 30 mV
  of I*R1, about 2.5 % of I. With a pfet cascode holding the ratio exact (scratch) I still moved
  2.1 to 2.9 %: MN2's drain (PC) follows VDD too, and its drain-voltage effect moves its VGS by
  about 3 mV/V.

The three add at ff 1.89 V (resistor low, supply high) and at fs with the resistor low. The
temperature moves I by 1 % or less at the twenty points (2.4 % at fs with the resistor low).

**Fix.** R1's length 5.0 to 5.3 um (res_high_po_1p41): the geometric middle of the spread is then
19.93 uA, and the reading runs from 17.86 uA (ss 125 C 1.71 V) to 22.23 uA (ff -40 C 1.89 V),
-10.7 % and +11.1 % over the twenty points (five processes, two supplies, two temperatures); fs with the resistor low reads 24.07 uA at -40 C
1.89 V, started = 1 (commit 3dcc2d7, runs build/me/bias-B-grid, -B-skewgrid, -B-xres). The start-up turns off as
before (su_frac at most 7.2e-7 at the CI points, 1.4e-6 at sf 125 C), and the planted slip
bias_startup_left_out still reads started = 0 at tt, ss and ff, -40 and 125 C (NB under 0.0002 uA,
build/me/bias-B-fault; the patch redrawn to the same slip: MNs2, its bulk label and its drain and
gate wires left out). The cell is drawn wired now; its netlist is the old one with R1's length
changed (checked device by device).

**Tried and not kept** (the scratch figures are the largest over the smallest reading at the twenty
points, from operating-point decks with R1 set for 20.5 uA at tt 27 C 1.8 V).
- The kit's n-diffusion resistor res_generic_nd (corner +-10 %, against +13.8/-14.8 % for
  res_high_po's body), W=1 L=28.4 um, with MN2 W=2.7 (MN2's density 1/1.35 of MN1's: an overdrive
  term that rises with temperature cancels the diffusion's +1.42e-3/K; I*R1 68 mV, which halves
  every millivolt term). In the bench: 18.71 to 21.13 uA over the twenty points (-6.5 % / +5.6 %),
  16.72 to 24.18 uA with the crossed pairings (sf with the resistor high, fs with it low); supply
  term 3.4 to 4.2 %; mismatch sigma 5.6 % against 7.9 % for the poly cell at L=5.0 (30 samples at
  tt, scratch operating-point decks with the kit's mismatch on, the reading device's too). Commit
  dd0e403, runs build/me/bias-A, -A-grid, -A-skewgrid, -A-xres, -A-fault. Not kept: each instance of
  it makes ngspice print "Warning: ...:ndiode: IKR too small - model effect disabled!" (the model of
  its parasitic diode) and "unrecognized parameter (tref) - ignored" (its resistor model; ngspice
  then takes the temperature coefficients about 27 C in place of 30 C). The characterisation's and
  the noise budget's log filters reject any line with "too small", so the model bench failed at tt
  (build/logic_params/tt at commit dd0e403), and the loop, supply and noise benches run the same
  characterisation. With those filters taught to pass that one warning, it is the better cell.
- A low-voltage pfet cascode on MP1/MP2 (4 and 16 units, the cascodes' gate from one more 20 uA
  branch; scratch): supply term 2.1 to 2.9 %, largest over smallest reading 1.228 against 1.246 (R1
  set for 20.5 uA at tt in both), for one more branch and 40 more pfet units.
- A longer pfet mirror (L=2 or 4 um, the same W/L): 1.240 to 1.241. MN2 at L=10 or 12 with 10 or 12
  units (the same density): 1.240 to 1.242. MN2 wider at L=8 (W=2.05 to 2.4) with the poly resistor:
  the temperature coefficient goes positive and the spread grows (1.258 at W=2.05).
- The resistor poly with a series part of res_xhigh_po (-2.47e-3/K against +0.51e-3/K): it moves
  the temperature coefficient, not the corner (res_xhigh_po is +-15 %), and the cell's temperature
  drift is already 1 % or less. res_generic_po (+0.89e-3/K) with MN2 W=2.2: 1.342, its corner
  (+15/-13 %) and its width's process bias adding at ss and ff.

What the poly resistor leaves is about +-11 %: its corner, less the process's offset at ss and ff,
and +-2.5 % of supply. No row judges the bias current's accuracy; the bench's band stays 25 %.

Runs (schematic, `signoff sim` of the bias bench; the grid's points each one run of the bench):

| process, resistor | VDD (V) | T (C) | before: R1 poly L=5.0 (uA) | now: R1 poly L=5.3 (uA) | tried: R1 n-diffusion, MN2 W=2.7 (uA) |
| --- | --- | --- | --- | --- | --- |
| tt, typical | 1.71 | -40 | 20.07 | 19.32 | 19.56 |
| tt, typical | 1.71 | 125 | 19.89 | 19.18 | 19.62 |
| tt, typical | 1.89 | -40 | 21.11 | 20.28 | 20.28 |
| tt, typical | 1.89 | 125 | 20.91 | 20.14 | 20.33 |
| ss, high | 1.71 | -40 | 18.72 | 18.01 | 19.29 |
| ss, high | 1.71 | 125 | 18.54 | 17.86 | 19.28 |
| ss, high | 1.89 | -40 | 19.68 | 18.89 | 20.03 |
| ss, high | 1.89 | 125 | 19.47 | 18.72 | 19.98 |
| ff, low | 1.71 | -40 | 21.92 | 21.13 | 20.00 |
| ff, low | 1.71 | 125 | 21.67 | 20.94 | 20.15 |
| ff, low | 1.89 | -40 | 23.11 | 22.23 | 20.73 |
| ff, low | 1.89 | 125 | 22.84 | 22.03 | 20.88 |
| sf, typical | 1.71 | -40 | 19.18 | 18.48 | 18.71 |
| sf, typical | 1.71 | 125 | 19.09 | 18.42 | 18.83 |
| sf, typical | 1.89 | -40 | 20.31 | 19.52 | 19.47 |
| sf, typical | 1.89 | 125 | 20.11 | 19.36 | 19.52 |
| fs, typical | 1.71 | -40 | 20.94 | 20.15 | 20.41 |
| fs, typical | 1.71 | 125 | 20.64 | 19.91 | 20.39 |
| fs, typical | 1.89 | -40 | 21.95 | 21.09 | 21.13 |
| fs, typical | 1.89 | 125 | 21.69 | 20.89 | 21.12 |
| sf, high | 1.71 | -40 | 17.32 | 16.67 | 16.74 |
| sf, high | 1.71 | 125 | 17.31 | 16.67 | 16.72 |
| sf, high | 1.89 | -40 | 18.22 | 17.49 | 17.36 |
| sf, high | 1.89 | 125 | 18.14 | 17.45 | 17.28 |
| fs, low | 1.71 | -40 | 23.73 | 22.87 | 23.11 |
| fs, low | 1.71 | 125 | 23.15 | 22.37 | 23.25 |
| fs, low | 1.89 | -40 | 25.04 (started 0) | 24.07 | 23.99 |
| fs, low | 1.89 | 125 | 24.48 | 23.60 | 24.18 |
