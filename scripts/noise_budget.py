#!/usr/bin/env python3
# ebb-anchor noise budget (bench noise): phase noise and random jitter at 800 MHz, N = 8, as
# ESTIMATES from simulated sensitivities and device noise. ngspice has no periodic noise
# analysis and its devices are silent in transient: nothing here is a measurement of random
# jitter, and the jitter of a noiseless run is never given as random jitter.
#
#   python3 scripts/noise_budget.py                 the bench (a command bench of signoff): works in
#                                                   $SIGNOFF_DIR, every deck includes $SIGNOFF_HEADER
#                                                   and $SIGNOFF_NETLIST (the drawn ebb_vco as
#                                                   extracted, or its schematic under --schematic)
#   python3 scripts/noise_budget.py isf WAVE KICKS  the impulse sensitivity extraction alone, on a
#                                                   wrdata file (time, the kicked node) and a kick
#                                                   list ("t_start t_end charge" a line)
#   python3 scripts/noise_budget.py integrate PROFILE F0
#                                                   jitter_rms_ps of a phase-noise profile ("f_hz
#                                                   dbc_hz" a line), 10 kHz to 50 MHz, at F0 (Hz)
#   python3 scripts/noise_budget.py shape POINT FREQ
#                                                   the loop's transfers at one frequency for an
#                                                   operating point file ("key value" lines)
#   python3 scripts/noise_budget.py noisefile PATH  a .noise wrdata file as the budget reads it:
#                                                   its points and devices, or the fault
#   python3 scripts/noise_budget.py threshold NODE SOURCE VMAX LEVEL
#                                                   the control lines of the threshold search
#                                                   (threshold_lines), for its test
#   python3 scripts/noise_budget.py convert DIR     steps 5 and 6 alone (convert, report) on a run
#                                                   folder's files: the bench's, or a test's
#                                                   synthetic set; prints the bench's figures
#   python3 scripts/noise_budget.py refnode NETLIST KITLIB
#                                                   the REF input's node (ref_node), for its test
#   python3 scripts/noise_budget.py power WAVE VDD FREF
#                                                   the core's power, CLK_OUT's frequency and the
#                                                   REF-to-FB offset over a power deck's window, on
#                                                   its wrdata file (power_figures), for its test
#   python3 scripts/noise_budget.py fom JITTER_PS POWER_MW
#                                                   the figure of merit (fom_db), for its test
#
# What the bench does (run folder $SIGNOFF_DIR; two ngspice runs at once at most, one where the
# environment's EBB_NOISE_JOBS is 1, the characterisation's decks too):
#  1. The characterisation (scripts/char.tcl through scripts/noise_model.tcl char, in char/):
#     the model's block laws at the corner, params.tcl. Its N = 8 operating point gives the band
#     (the controller's rule: nearest the reset VINT) and the first VINT.
#  2. Deck op: the 800 MHz operating point at N = 8 in that band, the ring loaded as in the core
#     (ebb_outbuf, ebb_div at N = 8, the clock tree's root buffer sky130_fd_sc_hd__clkbuf_16, its parallel devices joined (the
#     characterisation's char_clkbuf_16_joined), and
#     200 fF), VINT from a bench source through 1 kohm; VINT moved by secant steps (as the duty
#     bench does) until CLK_OUT is within 0.05% of 800 MHz (at most 6 trials of 30 ns, trap, 5 ps
#     steps; each stopped at 30 ns). The trial that gets there goes on to 62 ns (ngspice's stop and
#     resume; a 10 mV step of the supply vdd_ip (the buffer, the bias, the divider) at 34 ns, after
#     every trial's measurement, which ends by 28.5 ns, and a 5 uA step from a bench current source
#     into NB at 48 ns; NB from the operating point, steered by a .nodeset): one cycle of P1, P2,
#     P3, VC after 20 ns (the bias points), the buffer's delay sensitivity to its VDD (the mean
#     CLK_OUT-after-P1 delay over 8 periods before the step, and over 8 from 3 ns after it) and to
#     NB (the mean delay and NB over 8 periods before its step, 8 after). Deck bias runs beside
#     it: NB's noise (.noise, ebb_bias loaded by ebb_outbuf). Then deck ref (a REF edge through 50 ohm, 80 ps, into ebb_pfd: the
#     slope of the REF flip-flop's first clock inverter output at VDD/2 (the node read from
#     ebb_pfd's netlist and the kit's cell: ref_node); .noise of that node,
#     integrated 1 kHz to 100 GHz, with REF held at the inverter's threshold, found by a 10 mV dc
#     sweep and a 1 mV sweep around it: threshold_lines), in step 3's queue. The .noise
#     runs whose spectra the budget reads sweep 10 kHz to 120 MHz, 10 points a decade
#     (NOISE_SWEEP: the band integrated and the ring's white part at 100 MHz; a file that does not
#     span them fails).
#  3. The decks that need the operating point, in one queue, two at a time, the longest first
#     (Bench.run: isf_p, isf_n, isf_0, power, noise, ref, pumps; the next starts when one ends).
#     Decks isf_p, isf_n and isf_0: the loaded oscillator alone (ebb_vco,
#     ebb_bias, ebb_outbuf, CLK_OUT loaded by its next stages, the divider at N = 8 and the clock
#     tree's root buffer with its 200 fF, as in the core), 24 charge
#     kicks into P1 from a bench current source (0.5 mA for 3 ps between 1 ps ramps: 2 fC; isf_n
#     -2 fC; isf_0 the same source and time points at 0 A, the unkicked reference), kicks 5
#     periods apart at successive phases (1/24 of a period on), trap, 200 steps a period. Each
#     run's P1 mid-swing crossings from 8 ns on, those within 2.5 periods after a kick left out,
#     are fitted by one period, a slow drift and one time shift a kick (isf_extract); the kick's
#     phase shift is its shift in the kicked run less the same kick's in isf_0 (which holds the
#     drift and the time points' own numerical shift); Gamma(x) = dphi q_max / dq, x the kick's
#     phase after P1's rising crossing. Linearity: the two signs' Gamma at each phase (the -2 fC
#     run's interpolated to the +2 fC run's phases); the budget takes their mean.
#  4. Deck noise (.options sparse: KLU breaks .noise): the ring held at 24 bias points of the
#     cycle (P1, P2, P3 and VC from 0.1-ohm noiseless resistors to bench sources at the values of
#     the op run's cycle): each device's noise current into P1 (.noise at v(p1) over the node's
#     impedance from .ac), the thermal and flicker parts apart, and with VC free each device's
#     noise voltage on VC and the regulator's transfer from its supply (vdd_vco, .ac) to VC. Deck
#     pumps: the DAC and both pumps (the core's xdac, xcpi, xcpp, with the pump table's N = 8 words), both pumps on (UP and DN high, as during the PFD's reset
#     pulse), VINT and VC held at the lock point by 0.1-ohm noiseless resistors: the output noise
#     currents of each pump and of the DAC. Deck power (deck_power, power_figures): the core's
#     supply power at the operating point, for the figure of merit: ebb_pll_core whole on the
#     IP's supply alone, at the band, N = 8 and the pump table's words, from the op run's VINT and
#     VC (.ic; C_INT holds VINT, no bench source), REF through 50 ohm with 80 ps edges; an
#     open-loop pass (PFD_EN low) to 45 ns gives FB's period and edge, the main run puts REF's
#     edges on FB's (the loop deck's arithmetic, no lead) and raises PFD_EN 2 ns before, and the
#     power is VDD times Vsup's mean current over the 4 whole REF periods that start 2.5 periods
#     after that edge (trap, 25 ps steps at most, as the loop deck). CLK_OUT's frequency over the
#     window must lie within 0.2 % of 800 MHz and the REF-to-FB offset within 0.5 ns, or the bench
#     fails (not the operating point). At ss (build/me/pw1, a hand run of the deck on the run
#     folder of build/me/noise-base): 5.6699 to 5.6700 mW in each REF period of the window and the
#     one before it, 5.460 mW with the PFD held off before the enable; 49 s of processor time.
#  5. The sources to phase noise:
#     ring      Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators"
#               (section on cyclostationary noise sources): for each device d, the effective ISF
#               Gamma_d(x) alpha_d(x), with Gamma_d the kick ISF (a pfet, whose noise flows from VC
#               to P1, adds the VC side: dphi/dq = -2 pi K_V R_OP, the charge drawn from VC),
#               white  L = sum_d mean_x(g_d^2 S_w,d) / (8 pi^2 df^2),
#               flicker L = sum_d (mean_x(g_d sqrt(S_f,d(df))))^2 / (8 pi^2 df^2), g = Gamma/q_max;
#               the three stages taken as equal (the sum over P1's devices times 3)
#     regulator K_V^2 S_vc / (2 df^2), S_vc the mean over the bias points of the regulator's and
#               decoupling's noise on VC (the ring's own devices excluded: their VC side is in the
#               ring's ISF)
#     bias      NB's noise through the buffer's delay sensitivity: L = (2 pi f0 k_NB)^2 S_NB / 2
#     pumps     each pump's output current noise, its thermal part times the on-time fraction
#               t_rst f_ref and its flicker part times that fraction squared (a slow noise gated by
#               the reset pulse), into the loop at its own node; the DAC's noise (the same source
#               in both pumps) with the two paths' magnitudes added
#     REF/PFD   the REF flip-flop's first clock inverter: its output noise at threshold over its
#               slope, a white timing noise sampled at f_ref, taken for both PFD inputs
#     The loop: model/response.tcl's open loop L(s) at the model's operating point for this band
#     and VINT (model::point of the characterisation's laws, the pump table's N = 8 words), from
#     the Tcl procs themselves (scripts/noise_model.tcl loop: response::l_ct and l_s, and each
#     pump's part of them). From the header's equations, theta_out (1 + L) = N L theta_ref +
#     theta_osc + T_I n_I + T_P n_P with T_I = N L_I 2 pi / I_I and T_P = N L_P 2 pi / I_P:
#     oscillator-side sources times |1/(1 + L)|^2 (1 - H), the REF path times |N L/(1 + L)|^2,
#     the pumps times |T/(1 + L)|^2. Both the continuous-time and the sampled loop are applied;
#     the figures are the worse loop's (the larger total jitter), and jitter_sampled_worse says
#     which (both totals printed).
#     supply    an ASSUMED supply spectrum (supply_density: SUPPLY_WHITE, 1 uV/sqrt(Hz) white, and
#               SUPPLY_BAND, 10 uV/sqrt(Hz) from 1 to 10 MHz; neither specified nor measured: a
#               spectrum that the IP may meet, taken as an assumption),
#               through the regulator, phi = K_V H_VC v / (j f) with H_VC the mean
#               over the bias points of VDD-to-VC, and through the buffer's delay, phi = -2 pi f0
#               k_VDD v, the two added as complex numbers, shaped as the oscillator's sources: its
#               own line, not in jitter_rms_ps (jitter_with_supply_ps adds the two as uncorrelated).
#               So that another supply can be scaled: the sensitivity per decade, the jitter that
#               1 uV/sqrt(Hz) of white supply noise confined to one decade gives (10 kHz to 100 kHz,
#               ..., 100 MHz to 1 GHz; the phase noise integrated over that decade of offsets, the
#               decades above 50 MHz beyond the band of jitter_rms_ps; the loop's shaping, the worse
#               loop's to f_ref/2 and the continuous-time loop's above, where the sampled form is
#               not defined): supply_sens_FA_FB_ps_per_uv, ps rms per uV/sqrt(Hz). A supply of
#               densities v_d (uV/sqrt(Hz), flat over decade d) gives sqrt(sum_d (sens_d v_d)^2) ps.
#               VDD-to-VC from .ac to 1.2 GHz (HVC_SWEEP); k_VDD is the step's static sensitivity,
#               taken at every frequency (an estimate, coarsest near f0)
#     Steps 5 and 6 read their inputs back from the run folder (budget_inputs.txt, the scalars;
#     ring_devices.txt; isf.txt; noise/, bias/, pumps/): convert, report.
#  6. jitter = sqrt(2 integral(10^(L/10) df, 10 kHz..50 MHz)) / (2 pi f0), each segment of the
#     integral a power law between the table's points; the figure of merit fom_db =
#     10 log10((jitter_rms_ps / 1 s)^2 x (power_mw / 1 mW)), the jitter an estimate and the power
#     the transistors' (deck power), both at the same operating point.
# Prints (each line says that it is an estimate): jitter_rms_ps (the worse loop's), both loops'
# totals and which is the worse, the core's power at the operating point (power_mw, with the power
# deck's window's CLK_OUT frequency and REF-to-FB offset) and the figure of merit fom_db, each
# source's jitter and its white and flicker parts (closed
# loop) and phase noise at 1 MHz (each part free-running, or referred in band for the in-loop
# sources, and closed loop), the ring's 1/f^3 corner, the phase noise at 1 MHz (closed loop and
# free-running), the supply's line (the assumed spectrum's jitter, its two paths, VDD-to-VC at
# 10 kHz, 1, 10, 50, 100 MHz and 1 GHz and its largest over 10 kHz to 1 GHz with the frequency
# there, the buffer's k_VDD, the sensitivity per decade), Gamma_rms, Gamma_dc, q_max, the ISF's linearity, the operating point.
# Writes $SIGNOFF_DIR/noise_by_source.txt (frequency, open-loop and closed-loop phase noise by
# source, their white and flicker parts, the supply, dBc/Hz) for scripts/plots.tcl (plot noise).
# Any failed simulation, missing file or unparsed line: an ERROR line, exit 1, no figure.
# Tolerance kept when the bench is made cheaper: jitter_rms_ps, both loops' totals and each
# source's jitter within 1 %; Gamma_rms within 0.1 %, Gamma_dc within 0.002 (of Gamma_rms 0.64);
# isf_linearity_pct within 1 point (it is the difference of the +2 fC and -2 fC runs, at the
# level of the method's own numerical spread); every other figure unchanged to its printed digit.
# Run time at ss (a working-tree run of `signoff sim signoff/pll.toml noise --corner ss -j 1`, 2
# decks at once, on the loaded machine; build/me/noise-before of the work that added the known
# answers): 5.7 minutes, 7.0 processor minutes, the three ISF runs 3.8 of them (their CLK_OUT
# loaded by the divider and the root buffer, whose fast edges set most of their time steps: a
# capacitor in their place cut them to a quarter and was not taken, since every block here is
# loaded by its next stage), the characterisation (scripts/char.tcl) about 2.3, op 0.9. With the
# root buffer's parallel devices joined (build/me/noise-j, the machine lightly
# loaded): 4.4 minutes, 5.5 processor minutes, every printed figure the same to its last digit
# (jitter_rms_ps 2.4163, gamma_rms 0.6439, isf_linearity_pct 3.69). With the power deck and the
# decks after op in one queue (`signoff sim signoff/pll.toml noise --corner ss -j 1`, build/me/
# noise-fom, beside another signoff run of four jobs, against build/me/noise-base of the bench
# before, the machine nearly idle, both on a 2.0 GHz machine slower than that of the runs above):
# 404.9 s of wall time against 409.7, 9.7 processor minutes against 8.8 (the power deck 61 s there,
# 49 s in a hand run of it alone, build/me/pw1), every figure of before the same to its last digit
# (jitter_rms_ps 2.6079).

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EST = "(estimate from simulated sensitivities and device noise)"
F_LO, F_HI = 1e4, 5e7
F_WHITE = 1e8            # Hz, where the ring's white noise is read
N_DIV = 8
F_TARGET = 800e6
KICK_I = 0.5e-3          # A, the kick's current
KICK_FLAT = 3e-12        # s, flat top; ramps of 1 ps each way: charge = I (flat + 1 ps)
KICK_RAMP = 1e-12
N_KICKS = 24
KICK_GAP = 5             # periods between kicks
ISF_T0 = 14e-9           # s, the first kick (the fit reads crossings from ISF_FROM)
ISF_FROM = 8e-9
N_BIAS = 24              # bias points over the cycle
R_HOLD = 0.1             # ohm, the holding resistors (noiseless)
NB_STEP = 5e-6           # A into NB for the buffer's delay sensitivity
KB = 1.380649e-23


class Fail(Exception):
    pass


# ---------------------------------------------------------------- numbers and files

def read_text(path, what):
    if not os.path.isfile(path):
        raise Fail(f"{what}: no file {path}")
    with open(path, errors="replace") as f:
        return f.read()


def read_wrdata(path, names=None):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): dict name -> array. Every row must
    hold one number a column; NAMES, if given, must all be there."""
    text = read_text(path, "waveform")
    lines = [l for l in text.split("\n") if l.strip()]
    if len(lines) < 3:
        raise Fail(f"{path}: fewer than two rows of data")
    head = lines[0].split()
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        w = line.split()
        if len(w) != len(head):
            raise Fail(f"{path}:{k}: {len(w)} columns, the header has {len(head)}")
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            raise Fail(f"{path}:{k}: not a row of numbers: {line.strip()[:80]}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise Fail(f"{path}: a value is not finite")
    data = {n.lower(): a[:, i] for i, n in enumerate(head)}
    t = a[:, 0]
    if np.any(np.diff(t) <= 0):
        raise Fail(f"{path}: time does not ascend strictly")
    for n in names or []:
        if n.lower() not in data:
            raise Fail(f"{path}: no column {n}")
    return data


def read_columns(path, ncol, what):
    """Whitespace-separated rows of NCOL numbers; '#' lines skipped; anything else fails."""
    text = read_text(path, what)
    rows = []
    for k, line in enumerate(text.split("\n"), start=1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != ncol:
            raise Fail(f"{path}:{k}: {len(w)} values, {ncol} expected")
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            raise Fail(f"{path}:{k}: not numbers: {s[:80]}")
    if not rows:
        raise Fail(f"{path}: no rows")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise Fail(f"{path}: a value is not finite")
    return a


def read_keyvals(text, what):
    out = {}
    for line in text.split("\n"):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 2:
            raise Fail(f"{what}: not a line 'key value': {s[:80]}")
        try:
            out[w[0]] = float(w[1])
        except ValueError:
            raise Fail(f"{what}: {w[0]} = '{w[1]}' is not a number")
    return out


def crossings(t, v, th):
    """Times where V crosses TH (linear interpolation), and +1 rising / -1 falling."""
    s = v - th
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    tc = t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])
    d = np.where(s[k + 1] > s[k], 1, -1)
    return tc, d


def integrate_powerlaw(f, s):
    """The integral of S over F, each segment a power law between its points (exact for a flat
    or a 1/f^n profile)."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise Fail("integration: frequencies must be positive and ascend strictly")
    if np.any(~np.isfinite(s)) or np.any(s <= 0):
        raise Fail("integration: a density is not a positive number")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        r = math.log(f2 / f1)
        k = math.log(s2 / s1) / r
        if abs(k + 1) < 1e-9:
            total += s1 * f1 * r
        else:
            total += s1 * f1 / (k + 1) * ((f2 / f1) ** (k + 1) - 1)
    return total


def jitter_ps(f, l_dbc, f0):
    """sigma = sqrt(2 integral 10^(L/10) df) / (2 pi f0), over [F_LO, F_HI] of the table (which
    must cover it), in ps."""
    f = np.asarray(f, float)
    l_dbc = np.asarray(l_dbc, float)
    if f[0] > F_LO * (1 + 1e-9) or f[-1] < F_HI * (1 - 1e-9):
        raise Fail(f"integration: the profile spans {f[0]:.4g} to {f[-1]:.4g} Hz, not {F_LO:.4g} to {F_HI:.4g}")
    lin = 10 ** (l_dbc / 10)
    # the profile between its points as power laws; clipped to the band
    fs = np.concatenate(([F_LO], f[(f > F_LO) & (f < F_HI)], [F_HI]))
    ls = np.exp(np.interp(np.log(fs), np.log(f), np.log(lin)))
    return math.sqrt(2 * integrate_powerlaw(fs, ls)) / (2 * math.pi * f0) * 1e12


def periodic_interp(xs, ys, x):
    """Linear interpolation of Y(X) on a cycle (X in cycles, [0, 1))."""
    o = np.argsort(xs)
    xs = np.asarray(xs)[o]
    ys = np.asarray(ys)[o]
    xe = np.concatenate((xs[-1:] - 1, xs, xs[:1] + 1))
    ye = np.concatenate((ys[-1:], ys, ys[:1]))
    return np.interp(np.mod(x, 1.0), xe, ye)


# ---------------------------------------------------------------- the ISF

def isf_extract(t, v, kicks, t_from, settle=2.5):
    """Phase shift of each kick on one node V of a kicked run, against the run's own unkicked
    oscillation: every mid-swing crossing after T_FROM that lies outside [kick start - 0.2 T,
    kick end + SETTLE T] is fitted (least squares) by
        t_i = c_dir + m_i T + beta m_i^2 - sum over the kicks before it of delta_k
    (c_dir one offset for the rising and one for the falling crossings, m_i the crossing's
    cycle count, beta a slow drift of the period); dphi_k = 2 pi delta_k / T, positive when the
    node crosses earlier after the kick. KICKS: list of (t_start, t_end, charge). Returns the
    period, the threshold, the fit's rms residual (s) and a dict a kick: phase (cycles after
    the node's last rising crossing before the kick's middle), dphi (rad), dq."""
    sel = t >= t_from
    lo, hi = np.min(v[sel]), np.max(v[sel])
    if not hi - lo > 0.1:
        raise Fail(f"isf: the node swings {hi - lo:.3g} V only")
    th = 0.5 * (lo + hi)
    tc, dc = crossings(t, v, th)
    keep = tc >= t_from
    tc, dc = tc[keep], dc[keep]
    kicks = sorted(kicks)
    if not kicks:
        raise Fail("isf: no kick")
    rises = tc[dc > 0]
    pre = rises[rises < kicks[0][0]]
    if len(pre) < 3:
        raise Fail("isf: fewer than three periods before the first kick")
    period0 = (pre[-1] - pre[0]) / (len(pre) - 1)
    # cycle counts: rising and falling crossings numbered apart, each from its first
    m = np.zeros(len(tc))
    for d in (1, -1):
        idx = np.nonzero(dc == d)[0]
        m[idx] = np.round((tc[idx] - tc[idx[0]]) / period0)
        if np.any(np.diff(m[idx]) != 1):
            raise Fail("isf: the node's crossings do not come once a period")
    use = np.ones(len(tc), bool)
    after = np.zeros((len(tc), len(kicks)))
    for k, (ts, te, dq) in enumerate(kicks):
        use &= ~((tc >= ts - 0.2 * period0) & (tc <= te + settle * period0))
        after[:, k] = tc > te
    for k in range(len(kicks)):
        nxt = kicks[k + 1][0] if k + 1 < len(kicks) else np.inf
        n_in = np.sum(use & (tc > kicks[k][1]) & (tc < nxt))
        if n_in < 2:
            raise Fail(f"isf: kick {k} at {kicks[k][0]:.4g} s: {n_in} usable crossings after it (two needed)")
    mc = m - np.mean(m)
    cols = [(dc > 0).astype(float), (dc < 0).astype(float), mc, mc ** 2] + [-after[:, k] for k in range(len(kicks))]
    a = np.array(cols).T[use]
    sol, *_ = np.linalg.lstsq(a, tc[use], rcond=None)
    resid = tc[use] - a @ sol
    period = sol[2]
    out = []
    for k, (ts, te, dq) in enumerate(kicks):
        tmid = 0.5 * (ts + te)
        rk = tc[(dc > 0) & (tc <= tmid)]
        if len(rk) == 0:
            raise Fail(f"isf: no rising crossing before kick {k}")
        phase = (tmid - rk[-1]) / period
        out.append({"phase": phase % 1.0, "dphi": float(2 * math.pi * sol[4 + k] / period), "dq": dq, "t": ts})
    return period, th, float(np.sqrt(np.mean(resid ** 2))), out


def kick_schedule(t_first, period, charge_sign):
    """Kick k (k = 0..N_KICKS-1) starts at t_first + k (KICK_GAP + 1/N_KICKS) periods. A sign of
    0 gives the unkicked reference: the same source and time points at 0 A."""
    dq = charge_sign * KICK_I * (KICK_FLAT + KICK_RAMP) if charge_sign else 1.0
    out = []
    for k in range(N_KICKS):
        ts = t_first + k * (KICK_GAP + 1.0 / N_KICKS) * period
        out.append((ts, ts + 2 * KICK_RAMP + KICK_FLAT, dq))
    return out


# ---------------------------------------------------------------- the bench's context and runs

def env(name):
    v = os.environ.get(name, "")
    if not v:
        raise Fail(f"environment variable {name} is not set")
    return v


def fmt(v):
    return f"{v:.8g}"


# The clock tree's root buffer (a bench load on the bench's own supply): the characterisation's
# copy of the kit's sky130_fd_sc_hd__clkbuf_16 (scripts/char.tcl, char::copy_clkbuf, in the run's
# char/ folder), whose subckt char_clkbuf_16_joined has each group of the cell's parallel devices
# joined into one device of that multiplicity (char::join_parallel, tested in tests/test_char.tcl):
# the same circuit with 4 devices to evaluate in place of 40. The kit models' m scales each current,
# charge and noise source; the noise runs are at corners, with no mismatch.
CLKBUF_FILE = "sky130_fd_sc_hd__clkbuf_16.spice"
CLKBUF_JOINED = "char_clkbuf_16_joined"


class Bench:
    def __init__(self):
        self.dir = os.path.abspath(env("SIGNOFF_DIR"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        for p in (self.header, self.netlist):
            if not os.path.isfile(p):
                raise Fail(f"{p} does not exist")
            if re.search(r"\s", p):
                raise Fail(f"the path {p} holds a blank, which an ngspice .include cannot take")
        try:
            self.vdd = float(env("SIGNOFF_VDD"))
        except ValueError:
            raise Fail("SIGNOFF_VDD is not a number")
        self.corner = env("SIGNOFF_CORNER")
        os.makedirs(self.dir, exist_ok=True)
        self.clkbuf = None   # the characterisation's copy (use_clkbuf), once it has run
        self.kitlib = self.read_kitlib()
        self.check_netlist()
        self.ref_node = ref_node(read_text(self.netlist, "the netlist"), self.kitlib)

    def read_kitlib(self):
        lib = os.path.join(env("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
        return read_text(lib, "the kit's standard-cell library")

    def use_clkbuf(self, chardir):
        """The root buffer of every deck: the characterisation's copy in CHARDIR (CLKBUF_FILE),
        which must hold the joined subckt CLKBUF_JOINED."""
        path = os.path.join(chardir, CLKBUF_FILE)
        if not re.search(rf"(?m)^\.subckt {CLKBUF_JOINED} ", read_text(path, "the characterisation's root buffer")):
            raise Fail(f"{path}: no .subckt {CLKBUF_JOINED}")
        self.clkbuf = path

    def check_netlist(self):
        """No fully-on nfet_g5v0d10v5 (its negative thermal noise) in any noise run; the ring
        devices of the extraction (drain or source on P1, P2 or P3) named for the grouping."""
        text = read_text(self.netlist, "the netlist")
        if re.search(r"g5v0d10v5", text, re.I):
            raise Fail(f"{self.netlist} holds a g5v0d10v5 device, whose thermal noise the kit gives negative")
        self.ring_devices = set()
        m = re.search(r"(?ims)^\.subckt\s+ebb_vco\s.*?^\.ends", text)
        if not m:
            raise Fail(f"{self.netlist}: no .subckt ebb_vco")
        body = re.sub(r"\n\+", " ", m.group(0))
        self.flat_vco = False
        for line in body.split("\n"):
            w = line.split()
            if len(w) >= 6 and w[0].lower().startswith("x") and re.match(r"sky130_fd_pr__[np]fet", w[5], re.I):
                self.flat_vco = True
                d, s = w[1].upper(), w[3].upper()
                if d in ("P1", "P2", "P3") or s in ("P1", "P2", "P3"):
                    if d != s:
                        self.ring_devices.add(w[0].lower())

    def includes(self, levels=()):
        if self.clkbuf is None:
            raise Fail("a deck before the characterisation's root buffer (use_clkbuf)")
        s = f".include {self.header}\n.include {self.netlist}\n.include {self.clkbuf}\n"
        for l in levels:
            s += f".include {os.path.join(ROOT, 'spice', l)}\n"
        return s

    def bits(self, prefix, nets, code, noiseless=False):
        s = ""
        for i, net in enumerate(nets):
            b = (code >> i) & 1
            s += f"V{prefix}{i} {net}_s 0 {fmt(b * self.vdd)}\nR{prefix}{i} {net}_s {net} 1k{' noisy=0' if noiseless else ''}\n"
        return s

    def oscillator(self, sfx, band, vint_param):
        """One loaded oscillator as in the core (the oscillator bench's wiring), nets suffixed SFX."""
        x = sfx
        s = f"Vvint{x} vints{x} 0 {vint_param}\nRvint{x} vints{x} vint{x} 1k\n"
        s += self.bits(f"b{x}", [f"b0{x}", f"b1{x}", f"b2{x}"], band)
        s += f"xvco{x} vdd_vco 0 vint{x} b0{x} b1{x} b2{x} p1{x} p2{x} p3{x} vc{x} ebb_vco\n"
        s += f"xbias{x} vdd_ip 0 vdd_ip nb{x} pb{x} ebb_bias\nxbuf{x} vdd_ip 0 p1{x} p2{x} nb{x} clk_out{x} ebb_outbuf\n"
        s += self.bits(f"n{x}", [f"n0{x}", f"n1{x}", f"n2{x}", f"n3{x}"], N_DIV)
        s += f"xdiv{x} vdd_ip 0 clk_out{x} n0{x} n1{x} n2{x} n3{x} fb{x} ebb_div\nCfb{x} fb{x} 0 5f\n"
        s += f"xroot{x} clk_out{x} 0 0 vddb vddb tree{x} {CLKBUF_JOINED}\nCtree{x} tree{x} 0 200f\n"
        return s

    def supplies(self):
        return "Vvco vdd_vco 0 {vdd}\nVip vdd_ip 0 {vdd}\nVbench vddb 0 {vdd}\n"

    # ---- running decks

    def start(self, name, text):
        d = os.path.join(self.dir, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        with open(os.path.join(d, name + ".sp"), "w") as f:
            f.write(text)
        log = open(os.path.join(d, name + ".log"), "w")
        p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
        return (name, d, p, log)

    def finish(self, job):
        name, d, p, log = job
        rc = p.wait()
        log.close()
        path = os.path.join(d, name + ".log")
        text = read_text(path, f"log of {name}")
        if rc != 0:
            raise Fail(f"ngspice on {name}.sp ended with exit code {rc}; see {path}")
        bad = log_errors(text)
        if bad:
            raise Fail(f"ngspice on {name}.sp: {bad[0]} (and {len(bad) - 1} more lines; see {path})")
        return d, text

    def run(self, decks):
        """DECKS: list of (name, text), started in that order, at most jobs_width() at once (two,
        or one where EBB_NOISE_JOBS is 1): the next starts when a run ends; returns {name:
        (folder, log text)}. A failed run fails the whole and ends the runs still going."""
        out = {}
        width = jobs_width()
        queue = list(decks)
        jobs = []
        try:
            while queue or jobs:
                while queue and len(jobs) < width:
                    jobs.append(self.start(*queue.pop(0)))
                done = None
                while done is None:
                    done = next((j for j in jobs if j[2].poll() is not None), None)
                    if done is None:
                        try:
                            jobs[0][2].wait(timeout=0.5)
                        except subprocess.TimeoutExpired:
                            pass
                jobs.remove(done)
                out[done[0]] = self.finish(done)
        finally:
            for j in jobs:
                if j[2].poll() is None:
                    j[2].kill()
                    j[2].wait()
                j[3].close()
        return out


def jobs_width():
    """How many ngspice runs at once: 2 (the bench's default), or 1 where the environment's
    EBB_NOISE_JOBS says 1 (a run on a machine shared by others); anything else fails."""
    v = os.environ.get("EBB_NOISE_JOBS", "2")
    if v not in ("1", "2"):
        raise Fail(f"EBB_NOISE_JOBS = '{v}': 1 or 2")
    return int(v)


def log_errors(text):
    bad = []
    for line in text.split("\n"):
        if re.match(r"(?i)^\s*warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*$", line):
            continue
        if re.search(r"(?i)error|fail|abort|too small|singular|no such|unknown|undefined|not found|cannot|can't|could not", line):
            bad.append(line.strip())
    return bad


def printed(text, name, what):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise Fail(f"{what}: ngspice printed no {name}")
    try:
        v = float(found[-1])
    except ValueError:
        raise Fail(f"{what}: {name} = '{found[-1]}' is not a number")
    if not math.isfinite(v):
        raise Fail(f"{what}: {name} is not finite")
    return v


def tcl(args, what):
    p = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "noise_model.tcl")] + [str(a) for a in args],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise Fail(f"{what}: {(p.stderr.strip() or p.stdout.strip())[-400:]}")
    return p.stdout


# ---------------------------------------------------------------- the decks

def deck_op(b, band, v0, slope):
    """Secant steps in VINT at BAND to 800 MHz within 0.05%; the trial that gets there goes on to
    62 ns as the bias-point, supply-step and NB-step run (the supply's step at 34 ns and NB's at
    48 ns come after every trial's measurement, which ends by 28.5 ns: each trial stops at 30 ns
    unless it is the one)."""
    vlo, vhi = 0.9, b.vdd - 0.45
    s = "* noise: the 800 MHz operating point at N = 8 (secant steps in VINT), the bias points, the buffer's VDD and NB sensitivities\n"
    s += b.includes()
    s += f"Vvco vdd_vco 0 {{vdd}}\nVip vdd_ip 0 pwl(0 {{vdd}} 34n {{vdd}} 34.1n {{vdd + {VDD_STEP:g}}})\nVbench vddb 0 {{vdd}}\n"
    s += ".param vop=" + fmt(v0) + f" dvc=0.05 inb={NB_STEP:.6g}\n"
    s += b.oscillator("", band, "{vop}")
    s += "Inb 0 nb pwl(0 0 48n 0 48.1n {inb})\n"
    # NB (the buffer's bias) from the operating point, steered to the bias's running state by a
    # .nodeset, not held by the .ic: held at 0.8 V it crept to its level over the whole run
    s += ".ic v(vint)={vop} v(vc)={vop - dvc} v(p1)=0 v(p2)={vop - dvc} v(p3)=0\n.nodeset v(nb)=0.87\n"
    s += ".options method=trap klu\n.tran 5p 62n 0 5p\n"
    s += ".save v(p1) v(p2) v(p3) v(vc) v(clk_out) v(nb) v(vint)\n"
    s += f"""
.control
set num_threads=1
let ftgt = {F_TARGET:.6g}
let ftol = 5e-4*ftgt
let vt = {fmt(v0)}
let slope = {fmt(slope)}
let dvcv = 0.05
let vp = -1
let fp = -1
let ntry = 0
let done = 0
let nclip = 0
let nheld = 0
let vth = {fmt(b.vdd / 2)}
while ntry < 6
  if done = 0
    set vs = $&vt
    set dvs = $&dvcv
    alterparam vop = $vs
    alterparam dvc = $dvs
    reset
    delete all
    stop when time > 30n
    tran 5p 62n 0 5p
    let ta = -1
    let tb = -1
    let vcm = -1
    meas tran ta when v(clk_out)=$&vth rise=1 from=12n
    meas tran tb when v(clk_out)=$&vth rise=13 from=12n
    let ntry = ntry + 1
    if tb > ta
      if ta > 0
        let f = 12/(tb - ta)
        meas tran vcm avg v(vc) from=$&ta to=$&tb
        let dvcv = vt - vcm
        echo trial $&ntry vint $&vt f_hz $&f
        if abs(f - ftgt) <= ftol
          let done = 1
          let nheld = ntry
        else
          if fp > 0
            let sn = (f - fp)/(vt - vp)
            if sn > 2e8
              let slope = sn
            end
          end
          let vp = vt
          let fp = f
          let vt = vt + (ftgt - f)/slope
          if vt > {fmt(vhi)}
            let vt = {fmt(vhi)}
            let nclip = nclip + 1
          end
          if vt < {fmt(vlo)}
            let vt = {fmt(vlo)}
            let nclip = nclip + 1
          end
          if nclip > 1
            let done = 3
          end
        end
      else
        let done = 2
      end
    else
      let done = 2
    end
  else
    let ntry = ntry + 1
  end
end
if done = 1
  let op_vint = vt
  let op_f_hz = f
  let op_vc = vcm
  print op_vint
  print op_f_hz
  print op_vc
  let op_trials = nheld
  print op_trials
  delete all
  resume
  set wr_singlescale
  set wr_vecnames
  wrdata op_wave.txt v(p1) v(p2) v(p3) v(vc) v(clk_out) v(nb) v(vint)
else
  if done = 2
    echo "ERROR: op: CLK_OUT's edges were not found in a trial"
  end
  if done = 3
    echo "ERROR: op: 800 MHz lies outside band {band}'s control range"
  end
  if done = 0
    echo "ERROR: op: 800 MHz within 0.05% not found in 6 trials"
  end
end
.endc
.end
"""
    return s


def deck_isf(b, band, vint, vc, period, sign):
    kicks = kick_schedule(ISF_T0, period, sign)
    tstop = kicks[-1][1] + (KICK_GAP - 0.2) * period
    tmax = period / 200
    s = f"* noise: impulse sensitivity of P1, {N_KICKS} kicks of {sign * KICK_I * (KICK_FLAT + KICK_RAMP):.3g} C into P1 of the loaded oscillator\n"
    s += b.includes() + b.supplies()
    s += b.oscillator("", band, fmt(vint))
    pts = ["0 0"]
    for ts, te, dq in kicks:
        i = fmt(sign * KICK_I)
        pts += [f"{fmt(ts)} 0", f"{fmt(ts + KICK_RAMP)} {i}", f"{fmt(ts + KICK_RAMP + KICK_FLAT)} {i}", f"{fmt(te)} 0"]
    s += "Ikick 0 p1 pwl(" + "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4)) + ")\n"
    s += f".ic v(vint)={fmt(vint)} v(vc)={fmt(vc)} v(p1)=0 v(p2)={fmt(vc)} v(p3)=0\n.nodeset v(nb)=0.87\n"
    s += f".options method=trap klu\n.tran 1p {fmt(tstop)} 0 {fmt(tmax)}\n"
    s += ".control\nset num_threads=1\nsave v(p1)\nrun\nset wr_singlescale\nset wr_vecnames\n"
    s += "wrdata isf_wave.txt v(p1)\n.endc\n.end\n"
    return s, kicks


def hold(name, node, v):
    return f"Vh{name} h{name} 0 {fmt(v)}\nRh{name} h{name} {node} {R_HOLD} noisy=0\n"


# the sweep of the .noise runs whose spectra the budget reads: 10 kHz to 50 MHz, and 100 MHz for the
# ring's white part (the points of the decade grid from 1e4 Hz; 1.2e8 keeps 1e8 inside the sweep)
NOISE_SWEEP = "dec 10 1e4 1.2e8"
# the regulator's VDD-to-VC .ac: the same points, on to 1.2 GHz (the supply's sensitivity per decade to
# 1 GHz, where the regulator rejects least; an .ac of 51 points, against 41, at each bias point)
HVC_SWEEP = "dec 10 1e4 1.2e9"


def deck_noise(b, band, vint, points):
    """POINTS: list of (p1, p2, p3, vc). For each: .ac at P1 (1 A into it) at 100 MHz; .noise at
    v(p1) with VC held; .noise at v(vc) with VC free (its holding resistor 1e12 ohm); .ac from the
    regulator's supply vdd_vco to VC, VC free, to 1.2 GHz (hvc_J.txt: frequency, re, im)."""
    s = "* noise: the ring held at its bias points: noise currents into P1, noise voltages on VC, VDD to VC\n"
    s += b.includes() + "Vvco vdd_vco 0 dc {vdd} ac 0\nVip vdd_ip 0 {vdd}\nVbench vddb 0 {vdd}\n"
    s += f"Vvints vints 0 {fmt(vint)}\nRvint vints vint 1k noisy=0\n"
    s += b.bits("b", ["b0", "b1", "b2"], band, noiseless=True)
    s += "xvco vdd_vco 0 vint b0 b1 b2 p1 p2 p3 vc ebb_vco\n"
    s += "xbias vdd_ip 0 vdd_ip nb pb ebb_bias\nxbuf vdd_ip 0 p1 p2 nb clk_out ebb_outbuf\nCout clk_out 0 20f\n"
    p0 = points[0]
    s += hold("1", "p1", p0[0]) + hold("2", "p2", p0[1]) + hold("3", "p3", p0[2]) + hold("c", "vc", p0[3])
    s += "Iac 0 p1 dc 0 ac 1\nIacc 0 vc dc 0 ac 1\n"
    s += ".options sparse\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    for j, (a1, a2, a3, ac) in enumerate(points):
        s += f"alter vh1 dc = {fmt(a1)}\nalter vh2 dc = {fmt(a2)}\nalter vh3 dc = {fmt(a3)}\nalter vhc dc = {fmt(ac)}\n"
        s += f"alter rhc = {R_HOLD}\n"
        s += "ac lin 1 1e8 1e8\nlet zr = real(v(p1))\nlet zi = imag(v(p1))\n"
        s += f"echo zp1 {j} $&zr $&zi\n"
        s += f"noise v(p1) iac {NOISE_SWEEP} 1\nsetplot noise1\nwrdata ring_{j}.txt all\ndestroy all\n"
        s += "alter rhc = 1e12\n"
        s += f"noise v(vc) iacc {NOISE_SWEEP} 1\nsetplot noise1\nwrdata vc_{j}.txt all\ndestroy all\n"
        # the regulator's rejection: VDD (vdd_vco, 1 V ac) to VC free, the other ac sources off
        s += "alter vvco acmag = 1\nalter iac acmag = 0\nalter iacc acmag = 0\n"
        s += f"ac {HVC_SWEEP}\nlet hr = real(v(vc))\nlet hi = imag(v(vc))\nwrdata hvc_{j}.txt hr hi\ndestroy all\n"
        s += "alter vvco acmag = 0\nalter iac acmag = 1\nalter iacc acmag = 1\n"
    s += ".endc\n.end\n"
    return s


def deck_pumps(b, vint, vc, icpi, icpp, part):
    s = "* noise: the DAC and both pumps on (as in the PFD's reset pulse), VINT and VC held: output noise currents\n"
    s += b.includes() + part
    s += "Vsup vdd_ip 0 {vdd}\n"
    s += hold("i", "vint", vint) + hold("c", "vc", vc)
    for net, lv in (("up", b.vdd), ("upb", 0), ("dn", b.vdd), ("dnb", 0)):
        s += f"V{net} {net}_s 0 {fmt(lv)}\nR{net} {net}_s {net} 1k noisy=0\n"
    s += b.bits("i", ["icpi0", "icpi1", "icpi2", "icpi3"], icpi, noiseless=True)
    s += b.bits("p", ["icpp0", "icpp1", "icpp2", "icpp3"], icpp, noiseless=True)
    s += "xp vdd_ip 0 up upb dn dnb vint vc icpi0 icpi1 icpi2 icpi3 icpp0 icpp1 icpp2 icpp3 char_pumps\n"
    s += "Iai 0 vint dc 0 ac 1\nIap 0 vc dc 0 ac 1\n"
    s += ".options sparse\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    s += "op\nlet ii = i(vhi)\nlet ip = i(vhc)\necho pump_dc $&ii $&ip\n"
    s += f"noise v(vint) iai {NOISE_SWEEP} 1\nsetplot noise1\nwrdata pump_i.txt all\ndestroy all\n"
    s += f"noise v(vc) iap {NOISE_SWEEP} 1\nsetplot noise1\nwrdata pump_p.txt all\ndestroy all\n"
    s += ".endc\n.end\n"
    return s


def deck_bias(b, vc):
    s = "* noise: NB of ebb_bias loaded by ebb_outbuf (its inputs held at VC/2)\n"
    s += b.includes() + "Vip vdd_ip 0 {vdd}\n"
    s += "xbias vdd_ip 0 vdd_ip nb pb ebb_bias\nxbuf vdd_ip 0 inp inn nb clk_out ebb_outbuf\nCout clk_out 0 20f\n"
    s += f"Vinp inps 0 {fmt(vc / 2)}\nRinp inps inp 1k noisy=0\nVinn inns 0 {fmt(vc / 2)}\nRinn inns inn 1k noisy=0\n"
    s += "Inb 0 nb dc 0 ac 1\n"
    s += ".options sparse\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    s += f"noise v(nb) inb {NOISE_SWEEP} 1\nsetplot noise1\nwrdata nb_noise.txt all\n.endc\n.end\n"
    return s


# The power deck (deck_power): the whole core at the operating point, the loop closed from its lock
# point; POWER_SETTLE REF periods after the REF edge placed on FB's, then the window of POWER_WINDOW
# whole REF periods, which ends half a period after a REF edge (no window end on an edge).
POWER_PASS = 45e-9       # s, the open-loop pass: FB's second and fourth rising edges by then
POWER_TSTEP = 25e-12     # s, the bound on the step: the loop deck's (50 steps of the 800 MHz cycle)
POWER_SETTLE = 2         # REF periods from the placed edge to the window (R_OP C_DEC 3.4 to 5 ns)
POWER_WINDOW = 4         # REF periods, the window
POWER_FTOL = 2e-3        # CLK_OUT's frequency over the window within 0.2 % of 800 MHz, or it fails
POWER_OFFSET_MAX = 0.5e-9  # s, the REF-to-FB offset in the window at most this, or it fails


def deck_power(b, band, vint, vc, icpi, icpp):
    """The core's supply power at the operating point: ebb_pll_core whole (spice/ebb_pll_core.spice,
    every block as the core wires it, on the IP's supply Vsup alone), at BAND, N = 8 and the pump
    words ICPI, ICPP, from the op run's VINT and VC (.ic; nothing holds VINT: C_INT does), REF
    through 50 ohm with 80 ps edges, the data pins through 1 kohm and CLK_OUT loaded by the root
    buffer and 200 fF on the bench's supply, as in the loop bench. Pass 1: open loop (PFD_EN low)
    to POWER_PASS: FB's second and fourth rising edges give its period and the first FB edge at or
    after POWER_PASS, by the loop deck's arithmetic (its pass 3). The main run: the same start,
    REF's edges on that FB edge (as the loop bench's lock runs: no lead), PFD_EN rising 2 ns before
    it, to POWER_SETTLE + POWER_WINDOW + 1/2 REF periods after it; it writes power_wave.txt (REF,
    FB, CLK_OUT, Vsup's current), which power_figures reads. Until PFD_EN rises the two runs are
    the same circuit from the same start, so FB's edges are those of pass 1."""
    vdd = b.vdd
    fref = 1e8
    s = "* noise: the core's supply power at the operating point (the whole core, the loop closed from its lock point)\n"
    s += b.includes(["ebb_pll_core.spice"])
    s += "Vsup vdd_ip 0 {vdd}\nVbench vddb 0 {vdd}\n"
    s += ".param tref=5n ten=1\n"
    s += f"Vrefs refs 0 pulse(0 {fmt(vdd)} {{tref}} 80p 80p {fmt(0.5 / fref - 80e-12)} {fmt(1 / fref)})\nRref refs ref 50\n"
    s += b.bits("b", ["b0", "b1", "b2"], band)
    s += b.bits("i", ["icpi0", "icpi1", "icpi2", "icpi3"], icpi)
    s += b.bits("p", ["icpp0", "icpp1", "icpp2", "icpp3"], icpp)
    s += b.bits("n", ["n0", "n1", "n2", "n3"], N_DIV)
    s += f"Vens ens 0 pwl(0 0 {{ten}} 0 {{ten + 100p}} {fmt(vdd)})\nRen ens pfd_en 1k\n"
    s += "Vrsts rsts 0 0\nRrst rsts vint_rst 1k\n"
    s += "xdut vdd_ip 0 ref pfd_en vint_rst n0 n1 n2 n3 b0 b1 b2\n"
    s += "+ icpi0 icpi1 icpi2 icpi3 icpp0 icpp1 icpp2 icpp3 clk_out fb vint ebb_pll_core\n"
    s += f"xroot clk_out 0 0 vddb vddb tree {CLKBUF_JOINED}\nCtree tree 0 200f\nCfb fb 0 5f\n"
    # the op run's start (its .ic and NB's .nodeset), with the core's node names
    s += f".ic v(vint)={fmt(vint)} v(xdut.vc)={fmt(vc)} v(xdut.p1)=0 v(xdut.p2)={fmt(vc)} v(xdut.p3)=0\n"
    s += ".nodeset v(xdut.nb)=0.87\n"
    s += f".options method=trap klu\n.save v(ref) v(fb) v(clk_out) i(vsup)\n"
    ts = fmt(POWER_TSTEP)
    s += f"""
.control
set num_threads=1
tran {ts} {fmt(POWER_PASS)} 0 {ts}
let pw_t2 = -1
let pw_t4 = -1
meas tran pw_t2 when v(fb)={fmt(vdd / 2)} rise=2
meas tran pw_t4 when v(fb)={fmt(vdd / 2)} rise=4
if pw_t4 > pw_t2
  if pw_t2 > 0
    let tper = (pw_t4 - pw_t2)/2
    let kfirst = ceil(({fmt(POWER_PASS)} - pw_t4)/tper)
    if kfirst < 0
      let kfirst = 0
    end
    let tfirst = pw_t4 + kfirst*tper
    let tr = tfirst - floor(tfirst*{fmt(fref)})/{fmt(fref)}
    let ten_main = tfirst - 2e-9
    let tstop = tfirst + {POWER_SETTLE + POWER_WINDOW + 0.5:g}/{fmt(fref)}
    print tper tfirst tr ten_main tstop
    set tr_s = $&tr
    set ten_s = $&ten_main
    set tstop_s = $&tstop
    alterparam tref = $tr_s
    alterparam ten = $ten_s
    reset
    tran {ts} $tstop_s 0 {ts}
    set wr_singlescale
    set wr_vecnames
    wrdata power_wave.txt v(ref) v(fb) v(clk_out) i(vsup)
  else
    echo "ERROR: power: FB's rising edges were not found in the open-loop pass"
  end
else
  echo "ERROR: power: FB's rising edges were not found in the open-loop pass"
end
.endc
.end
"""
    return s


def power_figures(w, vdd, fref, nwin=POWER_WINDOW):
    """From the power deck's wave W (read_wrdata: time, v(ref), v(fb), v(clk_out), i(vsup)): the
    window, the last NWIN whole REF periods of the run (to its last point); the core's supply
    power over it, VDD times the mean of the current that Vsup delivers (trapezoids, the window's
    start interpolated), mW; CLK_OUT's frequency from its first to its last rising VDD/2 crossing
    in the window; the REF-to-FB offset, the mean over the window's REF rising edges of FB's
    nearest rising edge less REF's (positive when FB lags REF, the loop bench's sign)."""
    for name in ("v(ref)", "v(fb)", "v(clk_out)", "i(vsup)"):
        if name not in w:
            raise Fail(f"power: no {name} in the wave")
    t = w["time"]
    t_b = float(t[-1])
    t_a = t_b - nwin / fref
    if not t_a > t[0]:
        raise Fail(f"power: the run ({t[0]:.4g} to {t_b:.4g} s) is shorter than its window of {nwin} REF periods")
    i = w["i(vsup)"]
    ia = float(np.interp(t_a, t, i))
    k = np.nonzero(t > t_a)[0]
    tt = np.concatenate(([t_a], t[k]))
    ii = np.concatenate(([ia], i[k]))
    i_mean = float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))) / (t_b - t_a)
    p_mw = -vdd * i_mean * 1e3
    if not p_mw > 0:
        raise Fail(f"power: the supply delivers {p_mw:.4g} mW to the core over the window, not a positive power")
    ck, dk = crossings(t, w["v(clk_out)"], vdd / 2)
    rc = ck[(dk > 0) & (ck >= t_a) & (ck <= t_b)]
    if len(rc) < 2 * nwin + 1:
        raise Fail(f"power: {len(rc)} rising CLK_OUT edges in the window, at least {2 * nwin + 1} expected")
    f = (len(rc) - 1) / (rc[-1] - rc[0])
    cr, dr = crossings(t, w["v(ref)"], vdd / 2)
    cf, df = crossings(t, w["v(fb)"], vdd / 2)
    rr, rf = cr[(dr > 0) & (cr >= t_a) & (cr <= t_b)], cf[df > 0]
    if len(rr) < nwin or len(rf) == 0:
        raise Fail(f"power: {len(rr)} rising REF edges in the window ({nwin} expected), {len(rf)} rising FB edges")
    offs = []
    for tr in rr:
        j = int(np.argmin(np.abs(rf - tr)))
        if abs(rf[j] - tr) > 0.5 / fref:
            raise Fail(f"power: no FB edge within half a REF period of REF's edge at {tr:.6g} s")
        offs.append(rf[j] - tr)
    return {"power_mw": p_mw, "f_hz": f, "offset_s": float(np.mean(offs)), "t_a": t_a, "t_b": t_b}


def subckt_lines(text, name, what):
    """The ports and the element lines (continuations joined) of .subckt NAME in TEXT."""
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s([^\n]*(?:\n\+[^\n]*)*)(.*?)^\.ends", text)
    if not m:
        raise Fail(f"{what}: no .subckt {name}")
    ports = [w for w in re.sub(r"\n\+", " ", m.group(1)).split() if "=" not in w]
    body = re.sub(r"\n\+", " ", m.group(2))
    return ports, [l.split() for l in body.split("\n") if l.strip() and not l.lstrip().startswith("*")]


def ref_node(netlist, kitlib):
    """The REF flip-flop's first clock inverter's output, as the noise deck names it (under the
    instance xpfd): in ebb_pfd of NETLIST the kit cell whose pin takes the PFD's REF port (its
    third), and in that cell of KITLIB the node that the transistors gated by that pin drive (one
    node, the other side on a supply pin)."""
    ports, lines = subckt_lines(netlist, "ebb_pfd", "the netlist")
    if len(ports) < 3:
        raise Fail("the netlist: ebb_pfd has fewer than three ports")
    ref = ports[2]
    found = []
    for w in lines:
        if w[0].lower().startswith("x"):
            nets = [x for x in w[1:] if "=" not in x]
            if len(nets) >= 2 and ref in nets[:-1] and nets[-1].lower().startswith("sky130_fd_sc_"):
                found.append((w[0], nets[:-1].index(ref), nets[-1]))
    if len(found) != 1:
        raise Fail(f"the netlist: {len(found)} kit cells of ebb_pfd take its port {ref}, one expected")
    inst, pin, cell = found[0]
    cports, clines = subckt_lines(kitlib, cell, "the kit's standard-cell library")
    if pin >= len(cports):
        raise Fail(f"the kit's {cell}: no pin {pin + 1}")
    gate = cports[pin]
    supplies = {p for p in cports if re.match(r"(?i)^(VGND|VPWR|VNB|VPB)$", p)}
    outs = set()
    for w in clines:
        if len(w) >= 5 and w[0].lower().startswith("x") and re.match(r"(?i)sky130_fd_pr__[np]fet", w[5] if len(w) > 5 else ""):
            d, g, s_ = w[1], w[2], w[3]
            if g == gate:
                if s_ in supplies and d not in supplies:
                    outs.add(d)
                elif d in supplies and s_ not in supplies:
                    outs.add(s_)
    if len(outs) != 1:
        raise Fail(f"the kit's {cell}: {len(outs)} nodes driven by the pin {gate} from a supply, one expected")
    return f"xpfd.{inst}.{outs.pop()}".lower()




def edge_slope(path, name, th):
    """|dV/dt| (V/s) of column NAME at its first crossing of TH, from the two points around it."""
    w = read_wrdata(path, [name])
    t, v = w["time"], w[name.lower()]
    k = np.nonzero(np.sign(v[:-1] - th) != np.sign(v[1:] - th))[0]
    if len(k) == 0:
        raise Fail(f"{path}: {name} never crosses {th:.4g} V")
    i = k[0]
    return abs((v[i + 1] - v[i]) / (t[i + 1] - t[i]))


def threshold_lines(node, source, vmax, level):
    """Control lines that leave in the vector vtrip the value of SOURCE (swept 0..VMAX) at which
    NODE first falls through LEVEL, interpolated between the points of a 1 mV grid from 0 V: a
    10 mV sweep finds the crossing (vtc), then a 1 mV sweep over the 40 mV around it, on the same
    grid, gives it as one sweep of 0..VMAX at 1 mV would. A crossing not found fails the measure
    (ngspice's error line) and leaves vtrip at -1."""
    return (f"dc {source} 0 {fmt(vmax)} 0.01\nlet vtc = -1\nmeas dc vtc when {node}={fmt(level)} fall=1\n"
            "let vlo = floor(vtc*1000 - 20)/1000\nlet vhi = vlo + 0.04\n"
            f"dc {source} $&vlo $&vhi 0.001\nlet vtrip = -1\nmeas dc vtrip when {node}={fmt(level)} fall=1\n")


def deck_ref(b):
    """A REF rising edge through 50 ohm (80 ps, from 0.1 ns: the circuit is at its operating
    point before it) into ebb_pfd: the slope of the REF flip-flop's first clock inverter output
    at VDD/2, which it crosses about 0.1 ns after the edge starts (the run ends at 0.4 ns); then
    its threshold: a 10 mV dc sweep finds the crossing, and a 1 mV sweep over 40 mV around it on
    the 1 mV grid from 0 V gives it as the whole 0..VDD sweep at 1 mV would (the same points);
    .noise there (the current plot after .noise is its integrated noise)."""
    vdd = b.vdd
    s = "* noise: the REF input: the PFD's REF flip-flop's first clock inverter, slope and noise at threshold\n"
    s += b.includes() + "Vsup vdd_ip 0 {vdd}\n"
    s += f"Vrefs refs 0 dc 0 ac 1 pulse(0 {fmt(vdd)} 0.1n 80p 80p 4n 10n)\nRref refs ref 50\n"
    s += "Vfbs fbs 0 0\nRfb fbs fb 50\n"
    s += f"Vens ens 0 {fmt(vdd)}\nRen ens pfd_en 1k noisy=0\n"
    s += "xpfd vdd_ip 0 ref fb pfd_en up upb dn dnb ebb_pfd\n"
    for n in ("up", "upb", "dn", "dnb"):
        s += f"C{n} {n} 0 20f\n"
    s += ".options sparse\n.control\nset num_threads=1\n"
    s += f"tran 0.2p 0.4n 0 0.2p\nset wr_singlescale\nset wr_vecnames\nwrdata ref_wave.txt v(ref) v({b.ref_node})\n"
    s += threshold_lines(f"v({b.ref_node})", "vrefs", vdd, vdd / 2)
    s += "print vtrip\nalter vrefs dc = $&vtrip\n"
    s += f"noise v({b.ref_node}) vrefs dec 10 1e3 1e11 1\nlet sig_node = onoise_total\nprint sig_node\n"
    s += ".endc\n.end\n"
    return s


# ---------------------------------------------------------------- noise file readers

def noise_file(path):
    """A wrdata file of ngspice's noise1 plot ('wrdata FILE all' after setplot noise1): the
    frequency, onoise_spectrum and each device's generators, onoise.DEVICE.GENERATOR
    (V/sqrt(Hz)). Returns (f, total V^2/Hz, {device: (white V^2/Hz, flicker V^2/Hz)}): a BSIM4
    device's 1overf generator is its flicker part, the others (id, rd, rs, rg, rb.., ig..) white;
    a device of one generator (onoise.DEVICE alone) is white."""
    d = read_wrdata(path)
    if "frequency" not in d or "onoise_spectrum" not in d:
        raise Fail(f"{path}: no frequency or onoise_spectrum column")
    f = d["frequency"]
    if f[0] > F_LO * (1 + 1e-9) or f[-1] < F_WHITE * (1 - 1e-9):
        raise Fail(f"{path}: the sweep spans {f[0]:.4g} to {f[-1]:.4g} Hz, not {F_LO:.4g} to {F_WHITE:.4g} Hz (the points the budget reads)")
    total = np.abs(d["onoise_spectrum"]) ** 2
    names = [n[len("onoise."):] for n in d if n.startswith("onoise.")]
    gens = {}
    for n in names:
        if any(o.startswith(n + ".") for o in names):
            continue            # a device's total
        parent, _, gen = n.rpartition(".")
        if parent in names:
            dev = parent
        else:
            dev, gen = n, "white"
        s = np.abs(d["onoise." + n]) ** 2
        w, fl = gens.get(dev, (np.zeros_like(f), np.zeros_like(f)))
        if gen == "1overf":
            fl = fl + s
        else:
            w = w + s
        gens[dev] = (w, fl)
    if not gens:
        raise Fail(f"{path}: no device's contribution (onoise.DEVICE columns)")
    return f, total, gens


# ---------------------------------------------------------------- the loop

def loop_transfers(point, freqs, workdir):
    """Complex L_ct, L_ct,I, L_ct,P, L_s, L_s,I, L_s,P at FREQS, from model/response.tcl."""
    path = os.path.join(workdir, "loop_freqs.txt")
    with open(path, "w") as f:
        f.write("\n".join(f"{x:.10g}" for x in freqs) + "\n")
    keys = ["n", "kv_hz_v", "g_f", "i_i", "i_p", "r_op", "c_dec", "c_int", "fref"]
    args = ["loop", path]
    for k in keys:
        if k not in point:
            raise Fail(f"the operating point has no {k}")
        args += [k, f"{point[k]:.12g}"]
    text = tcl(args, "the loop's transfer functions (model/response.tcl)")
    rows = []
    for line in text.strip().split("\n"):
        w = line.split()
        if len(w) != 13:
            raise Fail(f"noise_model.tcl loop: unparsed line '{line[:80]}'")
        rows.append([float(x) for x in w])
    a = np.array(rows)
    if len(a) != len(freqs) or np.any(np.abs(a[:, 0] / np.asarray(freqs) - 1) > 1e-8):
        raise Fail("noise_model.tcl loop: the frequencies came back changed")
    c = lambda i: a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i]
    return {"ct": (c(0), c(1), c(2)), "s": (c(3), c(4), c(5))}


def shapes(point, lp):
    """From L, L_I, L_P: the power transfers of each injection to the output phase."""
    n = point["n"]
    l, li, lp_ = lp
    d = 1 + l
    return {"osc": np.abs(1 / d) ** 2,
            "ref": np.abs(n * l / d) ** 2,
            "pump_i": np.abs(n * li * 2 * math.pi / point["i_i"] / d) ** 2,
            "pump_p": np.abs(n * lp_ * 2 * math.pi / point["i_p"] / d) ** 2,
            "amp_i": np.abs(n * li * 2 * math.pi / point["i_i"] / d),
            "amp_p": np.abs(n * lp_ * 2 * math.pi / point["i_p"] / d)}


# ---------------------------------------------------------------- the bench

def interp_loglog(f, s, fq):
    s = np.maximum(np.asarray(s, float), 1e-300)
    return np.exp(np.interp(np.log(fq), np.log(f), np.log(s)))


def bench():
    b = Bench()
    say = lambda m: print(m, flush=True)
    # 1. the characterisation
    chardir = os.path.join(b.dir, "char")
    out = tcl(["char", chardir], "the characterisation (scripts/char.tcl)")
    m = re.search(r"(?m)^params (\S+)$", out)
    if not m:
        raise Fail("the characterisation printed no params path")
    params_path = m.group(1)
    b.use_clkbuf(chardir)
    ptxt = read_text(params_path, "params.tcl")
    op = {}
    for key in ("op_n", "op_b", "op_vint"):
        mm = re.search(rf"(?m)^set {key} \{{([^}}]*)\}}", ptxt) or re.search(rf"(?m)^set {key} (\S+)", ptxt)
        if not mm:
            raise Fail(f"{params_path}: no {key}")
        op[key] = mm.group(1).split()
    try:
        k8 = [int(float(x)) for x in op["op_n"]].index(N_DIV)
        band = int(float(op["op_b"][k8]))
        v0 = float(op["op_vint"][k8])
    except (ValueError, IndexError):
        raise Fail(f"{params_path}: no operating point for N = {N_DIV}")
    pt0 = read_keyvals(tcl(["point", params_path, band, v0, N_DIV], "the model's operating point"), "point")
    slope = pt0["kv_hz_v"] * pt0["g_f"]
    say(f"noise (estimates to follow): band {band}, first VINT {v0:.4f} V, dF/dVINT {slope / 1e6:.0f} MHz/V (the characterisation's N = 8 point)")

    # 2. operating point, beside the NB and REF noise decks
    r = b.run([("op", deck_op(b, band, v0, slope)), ("bias", deck_bias(b, pt0["vc"]))])
    opdir, oplog = r["op"]
    vint = printed(oplog, "op_vint", "op")
    f0 = printed(oplog, "op_f_hz", "op")
    vc = printed(oplog, "op_vc", "op")
    ntry = printed(oplog, "op_trials", "op")
    pt = read_keyvals(tcl(["point", params_path, band, vint, N_DIV], "the model's operating point"), "point")
    part = tcl(["part", "pumps"], "the pumps' part of the core")
    icpi, icpp = int(pt["icpi"]), int(pt["icpp"])
    w = read_wrdata(os.path.join(opdir, "op_wave.txt"), ["v(p1)", "v(p2)", "v(p3)", "v(vc)", "v(clk_out)", "v(nb)"])
    t = w["time"]
    period = 1 / f0
    # bias points: one cycle from P1's first rising mid-swing crossing after 20 ns
    p1 = w["v(p1)"]
    sel = t > 14e-9
    th1 = 0.5 * (p1[sel].min() + p1[sel].max())
    c1, d1 = crossings(t, p1, th1)
    r1 = c1[(d1 > 0) & (c1 > 20e-9)]
    if len(r1) < 2:
        raise Fail("op: no whole cycle of P1 after 20 ns")
    tb = r1[0] + np.arange(N_BIAS) / N_BIAS * period
    points = [tuple(float(np.interp(x, t, w[n])) for n in ("v(p1)", "v(p2)", "v(p3)", "v(vc)")) for x in tb]
    swing = float(p1[(t > r1[0]) & (t < r1[0] + period)].max() - p1[(t > r1[0]) & (t < r1[0] + period)].min())
    # the buffer's delay sensitivity to NB: CLK_OUT's rising crossing after each P1 rising crossing
    ck, dk = crossings(t, w["v(clk_out)"], b.vdd / 2)
    cr = ck[dk > 0]
    def mean_delay(t0, t1_):
        ds = []
        for tr in c1[(d1 > 0) & (c1 >= t0) & (c1 < t1_)]:
            nxt = cr[cr > tr]
            if len(nxt) == 0:
                raise Fail("op: no CLK_OUT edge after a P1 edge")
            ds.append(nxt[0] - tr)
        if len(ds) < 6:
            raise Fail("op: fewer than six P1 edges in a delay window")
        return float(np.mean(ds))
    # (the NB step at 48 ns, after the supply's windows: ebb_bias settles over about 30 ns, so NB
    # still creeps in both windows; the ratio of the delay's change to NB's holds all the same)
    tnb = 48e-9
    dl0 = mean_delay(tnb - 8 * period, tnb)
    dl1 = mean_delay(tnb + 3e-9, tnb + 3e-9 + 8 * period)
    nb0 = float(np.mean(w["v(nb)"][(t > tnb - 8 * period) & (t < tnb)]))
    nb1 = float(np.mean(w["v(nb)"][(t > tnb + 3e-9) & (t < tnb + 3e-9 + 8 * period)]))
    if not abs(nb1 - nb0) > 1e-4:
        raise Fail(f"op: the NB step moved NB by {nb1 - nb0:.3g} V only")
    k_nb = (dl1 - dl0) / (nb1 - nb0)
    # the buffer's delay sensitivity to its supply: VDD_STEP on vdd_ip (the buffer, its bias, the
    # divider) at 34 ns, NB settled before it (its .nodeset); the window after it, 3 to 13 ns on,
    # holds the buffer's own response and the start of its bias's (a 30 ns creep)
    tvd = 34e-9
    dv0 = mean_delay(tvd - 8 * period, tvd)
    dv1 = mean_delay(tvd + 3e-9, tvd + 3e-9 + 8 * period)
    k_vdd = (dv1 - dv0) / VDD_STEP

    # 3. every deck that needs the operating point, two at a time, the longest first: the ISF's
    # (both signs and the unkicked reference), the core's power (step 4 of the header's list's
    # last part), the ring's noise, the REF input and the pumps
    decks, kicks = {}, {}
    for name, sign in (("isf_p", 1), ("isf_n", -1), ("isf_0", 0)):
        decks[name], kicks[name] = deck_isf(b, band, vint, vc, period, sign)
    r3 = b.run([("isf_p", decks["isf_p"]), ("isf_n", decks["isf_n"]), ("isf_0", decks["isf_0"]),
                ("power", deck_power(b, band, vint, vc, icpi, icpp)), ("noise", deck_noise(b, band, vint, points)),
                ("ref", deck_ref(b)), ("pumps", deck_pumps(b, vint, vc, icpi, icpp, part))])
    refdir, reflog = r3["ref"]
    pw = power_figures(read_wrdata(os.path.join(r3["power"][0], "power_wave.txt")), b.vdd, pt["fref"])
    if abs(pw["f_hz"] / F_TARGET - 1) > POWER_FTOL:
        raise Fail(f"power: CLK_OUT ran at {pw['f_hz'] / 1e6:.3f} MHz over the window, not within "
                   f"{POWER_FTOL * 100:g} % of {F_TARGET / 1e6:g} MHz: not the operating point")
    if abs(pw["offset_s"]) > POWER_OFFSET_MAX:
        raise Fail(f"power: the REF-to-FB offset over the window is {pw['offset_s'] * 1e12:.1f} ps: the loop "
                   "is not held at its lock point")
    res = {}
    for name in ("isf_p", "isf_n", "isf_0"):
        wv = read_wrdata(os.path.join(r3[name][0], "isf_wave.txt"), ["v(p1)"])
        res[name] = isf_extract(wv["time"], wv["v(p1)"], kicks[name], ISF_FROM)
    d0 = np.array([k["dphi"] for k in res["isf_0"][3]])
    q = KICK_I * (KICK_FLAT + KICK_RAMP)
    g_p = (np.array([k["dphi"] for k in res["isf_p"][3]]) - d0) / q      # rad/C
    g_n = (np.array([k["dphi"] for k in res["isf_n"][3]]) - d0) / (-q)
    x_p = np.array([k["phase"] for k in res["isf_p"][3]])
    x_n = np.array([k["phase"] for k in res["isf_n"][3]])
    fit_rms = max(res[n][2] for n in res)
    if np.max(np.abs(np.mod(x_p - x_n + 0.5, 1) - 0.5)) > 0.05:
        raise Fail("isf: the two signs' kicks fell more than 0.05 periods apart")
    g_n_at_p = periodic_interp(x_n, g_n, x_p)
    g = 0.5 * (g_p + g_n_at_p)
    lin_pct = 100 * np.max(np.abs(g_p - g_n_at_p)) / np.max(np.abs(g))
    with open(os.path.join(b.dir, "isf.txt"), "w") as f:
        f.write(f"# generated by scripts/noise_budget.py: the impulse sensitivity of P1 {EST}\n")
        f.write("# phase(cycles) dphi_dq_pos(rad/C) dphi_dq_neg_at_that_phase(rad/C) mean(rad/C)\n")
        for i in np.argsort(x_p):
            f.write(f"{x_p[i]:.5f} {g_p[i]:.6g} {g_n_at_p[i]:.6g} {g[i]:.6g}\n")

    # 4. the conversion's inputs, as files of the run folder (convert reads them back)
    sl_node = edge_slope(os.path.join(refdir, "ref_wave.txt"), "v(" + b.ref_node + ")", b.vdd / 2)
    sig_t = printed(reflog, "sig_node", "ref") / sl_node
    inputs = {"f0_hz": f0, "swing_v": swing, "k_nb_s_per_v": k_nb, "k_vdd_s_per_v": k_vdd, "sig_t_s": sig_t,
              "power_mw": pw["power_mw"], "power_f_hz": pw["f_hz"], "power_offset_s": pw["offset_s"],
              "band": band, "vint_v": vint, "op_trials": ntry}
    for key in LOOP_KEYS + ["pfd_t_rst"]:
        inputs[key] = pt[key]
    with open(os.path.join(b.dir, INPUTS), "w") as f:
        f.write(f"# generated by scripts/noise_budget.py (bench noise, corner {b.corner}): the scalars of the conversion\n")
        for key, v in inputs.items():
            f.write(f"{key} {v:.12g}\n")
    with open(os.path.join(b.dir, RING_LIST), "w") as f:
        f.write("# generated by scripts/noise_budget.py: the ring's devices of the extraction (drain or source on P1..P3),\n"
                "# read from the netlist; a device under xring (the schematic) is a ring device too\n")
        for name in sorted(b.ring_devices):
            f.write(name + "\n")
    say(f"NOTE: every figure below is an ESTIMATE {EST}; none is a measured random jitter")
    report(convert(b.dir, b.corner), say)
    say(f"isf_linearity_pct = {lin_pct:.2f}  estimate: largest difference of Gamma from +2 fC and -2 fC kicks over the largest |Gamma|")
    say(f"isf_fit_rms_ps = {fit_rms * 1e12:.4f}  estimate: rms residual of the crossing-time fit of the ISF runs")
    return 0


# ---------------------------------------------------------------- the conversion (bench and tests)

LOOP_KEYS = ["n", "kv_hz_v", "g_f", "i_i", "i_p", "r_op", "c_dec", "c_int", "fref"]
INPUTS = "budget_inputs.txt"
RING_LIST = "ring_devices.txt"
ORDER = ["ring", "reg", "bias", "pump_i", "pump_p", "dac", "ref"]
LABEL = {"ring": "the ring's devices", "reg": "the regulator and decoupling on VC", "bias": "NB into the buffer",
         "pump_i": "the integral pump", "pump_p": "the proportional pump", "dac": "the pump DAC",
         "ref": "the REF input (PFD)", "supply": "the supply VDD"}
# The supply's noise (VDD, V^2/Hz one-sided): an ASSUMED spectrum, neither specified nor measured
# (the datasheet's section "Noise budget" gives it and its reasons), so that the supply's line is
# an estimate on an assumption; supply_sens_* scale it to another supply, and only the regulator's
# and the buffer's paths are counted (not the pumps', the DAC's, the bias's, the divider's or the
# PFD's). A white density of 1 uV/sqrt(Hz) (10 mV rms from 10 kHz to 100 MHz: the cores'
# switching noise as it reaches a shared 1.8 V rail after the package's decoupling), and
# 10 uV/sqrt(Hz) from 1 to 10 MHz (30 mV rms: the package-to-board resonance of a many-core
# processor's power delivery, whose droops sit in that band, and which straddles this loop's
# bandwidth, where the loop rejects the oscillator's noise least). The whole, 32 mV rms, puts three
# standard deviations (96 mV) at about the specification's supply tolerance of 5% (90 mV).
SUPPLY_WHITE = 1e-6              # V/sqrt(Hz)
SUPPLY_BAND = (1e6, 1e7, 10e-6)  # Hz, Hz, V/sqrt(Hz)
# the sensitivity per decade: 1 uV/sqrt(Hz) of white supply noise in each decade, SENS_POINTS a decade
SENS_DECADES = [(1e4, 1e5), (1e5, 1e6), (1e6, 1e7), (1e7, 1e8), (1e8, 1e9)]
SENS_POINTS = 40
SENS_DENSITY = 1e-6              # V/sqrt(Hz)
VDD_STEP = 0.01                  # V, the op run's step of the buffer's supply


def freq_grid():
    """75 points a log grid from F_LO to F_HI, with 1 MHz and the supply band's edges (each edge
    twice: just outside the band, and on it), so that the band's power is integrated whole."""
    lo, hi, _ = SUPPLY_BAND
    f = np.concatenate((np.exp(np.linspace(math.log(F_LO), math.log(F_HI), 75)), [1e6, lo * (1 - 1e-4), lo, hi, hi * (1 + 1e-4)]))
    return np.unique(f[(f >= F_LO) & (f <= F_HI)])


def supply_density(f):
    f = np.asarray(f, float)
    lo, hi, d = SUPPLY_BAND
    return SUPPLY_WHITE ** 2 + np.where((f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9)), d ** 2, 0.0)


def sens_grid():
    """SENS_POINTS log points a decade over the decades of SENS_DECADES, each decade's edges on it."""
    f = np.concatenate([np.exp(np.linspace(math.log(a), math.log(b), SENS_POINTS + 1)) for a, b in SENS_DECADES])
    return np.unique(np.round(f, 6))


def supply_sensitivity(pt, d, fs, a_total, worse, f0):
    """The jitter (ps rms) that SENS_DENSITY of white supply noise confined to each decade of
    SENS_DECADES gives: A_TOTAL the supply's complex transfer to the output phase (rad/V) at FS,
    free-running; L = |A|^2 v^2 / 2 shaped by the oscillator's closed-loop transfer, the WORSE loop's
    to f_ref / 2 and the continuous-time loop's above (the sampled form holds to f_ref / 2 only);
    integrated over the decade. Returns a list of (f_a, f_b, ps)."""
    lps = loop_transfers(pt, fs, d)
    osc = shapes(pt, lps["ct"])["osc"]
    if worse == "s":
        osc = np.where(fs <= pt["fref"] / 2, shapes(pt, lps["s"])["osc"], osc)
    l_sup = np.abs(a_total) ** 2 * SENS_DENSITY ** 2 / 2 * osc
    out = []
    for a, b in SENS_DECADES:
        k = (fs >= a * (1 - 1e-9)) & (fs <= b * (1 + 1e-9))
        out.append((a, b, math.sqrt(2 * integrate_powerlaw(fs[k], l_sup[k])) / (2 * math.pi * f0) * 1e12))
    return out


def split(gens, pick=None):
    """The sum of the generators' white and flicker parts of the devices that PICK accepts."""
    w = fl = 0.0
    for dev, (sw, sf) in gens.items():
        if pick is None or pick(dev):
            w = w + sw
            fl = fl + sf
    return w, fl


def printed_lines(text, tag, n, what):
    """Lines 'TAG J RE IM' for J = 0..N-1, each once: complex numbers in J's order."""
    found = {}
    for j, a, c in re.findall(rf"(?m)^{tag} (\S+) (\S+) (\S+)\s*$", text):
        try:
            jj, v = int(j), complex(float(a), float(c))
        except ValueError:
            raise Fail(f"{what}: a line '{tag} {j} {a} {c}' is not of numbers")
        if jj in found or not 0 <= jj < n:
            raise Fail(f"{what}: '{tag} {j}' doubled or out of 0..{n - 1}")
        if not (math.isfinite(v.real) and math.isfinite(v.imag)):
            raise Fail(f"{what}: '{tag} {j}' is not finite")
        found[jj] = v
    if len(found) != n:
        raise Fail(f"{what}: {len(found)} lines '{tag} J RE IM', {n} expected")
    return np.array([found[j] for j in range(n)])


def ac_file(path):
    """A wrdata file of an .ac sweep of one node, 'frequency re im' columns (the scale's imaginary
    part dropped): (f, complex)."""
    d = read_wrdata(path)
    cols = [k for k in d if k != "frequency"]
    if "frequency" not in d or len(cols) != 2:
        raise Fail(f"{path}: not the columns frequency, re, im")
    f = d["frequency"]
    if f[0] > F_LO * (1 + 1e-9) or f[-1] < F_HI * (1 - 1e-9):
        raise Fail(f"{path}: the sweep spans {f[0]:.4g} to {f[-1]:.4g} Hz, not {F_LO:.4g} to {F_HI:.4g} Hz")
    return f, d[cols[0]] + 1j * d[cols[1]]


def ring_conversion(x_isf, g_isf, z, gens, fq, g_vc, is_pfet):
    """The ring's phase noise per device (Hajimiri and Lee, cyclostationary sources): X_ISF, G_ISF
    the ISF of P1 (cycles, rad/C), Z the node's impedance at each bias point (bias point j at
    phase j/len(Z) after P1's rising crossing), GENS a list (one a bias point) of
    {device: (white V^2/Hz at F_WHITE, flicker V^2/Hz at FQ)} at v(p1). A pfet's effective ISF adds
    G_VC (its current is drawn from VC). Returns {device: (white, flicker)}, free-running L (1/Hz)
    at FQ, the three stages summed: 3 mean_j(g^2 S_w) / (8 pi^2 f^2), 3 (mean_j(g sqrt(S_f)))^2 /
    (8 pi^2 f^2)."""
    nb = len(z)
    if len(gens) != nb:
        raise Fail(f"ring: {len(gens)} bias points of noise, {nb} of impedance")
    xb = np.arange(nb) / nb
    gb = periodic_interp(x_isf, g_isf, xb)
    wsum, famp = {}, {}
    for j in range(nb):
        z2 = abs(z[j]) ** 2
        for dev, (sw, sf) in gens[j].items():
            gd = gb[j] + (g_vc if is_pfet(dev) else 0.0)
            wsum[dev] = wsum.get(dev, 0.0) + gd ** 2 * sw / z2 / nb
            famp[dev] = famp.get(dev, 0.0) + gd * np.sqrt(sf / z2) / nb
    k = 3 / (8 * math.pi ** 2 * np.asarray(fq, float) ** 2)
    return {dev: (k * wsum[dev], k * famp[dev] ** 2) for dev in wsum}


def corner_freq(fq, white, flick):
    """Where FLICK falls through WHITE (log interpolation on FQ), or a bound at the grid's end
    (returned as (f, '') or (f, 'below') / (f, 'above'))."""
    r = np.log(np.maximum(flick, 1e-300)) - np.log(np.maximum(white, 1e-300))
    lf = np.log(fq)
    if r[0] <= 0:
        return float(fq[0]), "below"
    k = np.nonzero((r[:-1] > 0) & (r[1:] <= 0))[0]
    if len(k) == 0:
        return float(fq[-1]), "above"
    i = k[0]
    x = r[i] / (r[i] - r[i + 1])
    return float(math.exp(lf[i] + x * (lf[i + 1] - lf[i]))), ""


def convert(d, corner=""):
    """The sources to phase noise and jitter, from the run folder D's files (the bench's, or a
    test's synthetic set). Returns a dict of the figures and the curves."""
    inp = read_keyvals(read_text(os.path.join(d, INPUTS), "the conversion's inputs"), INPUTS)
    for key in ["f0_hz", "swing_v", "k_nb_s_per_v", "k_vdd_s_per_v", "sig_t_s", "pfd_t_rst", "power_mw"] + LOOP_KEYS:
        if key not in inp:
            raise Fail(f"{INPUTS}: no {key}")
    for key in ["f0_hz", "swing_v", "sig_t_s", "pfd_t_rst", "power_mw"] + LOOP_KEYS:
        if not inp[key] > 0:
            raise Fail(f"{INPUTS}: {key} = {inp[key]} is not positive")
    f0, n = inp["f0_hz"], inp["n"]
    ring_names = [l.strip() for l in read_text(os.path.join(d, RING_LIST), "the ring's device list").split("\n")
                  if l.strip() and not l.startswith("#")]
    is_ring = lambda dev: ".xring." in dev or any(f".{nm}." in dev + "." for nm in ring_names)
    is_pfet = lambda dev: "pfet" in dev.lower()
    isf = read_columns(os.path.join(d, "isf.txt"), 4, "the ISF")
    x_isf, g_isf = isf[:, 0], isf[:, 3]
    if np.any((x_isf < 0) | (x_isf >= 1)):
        raise Fail("isf.txt: a phase outside [0, 1) cycles")
    nlog = read_text(os.path.join(d, "noise", "noise.log"), "the noise deck's log")
    nb = len(re.findall(r"(?m)^zp1 ", nlog))
    if nb < 4:
        raise Fail(f"noise.log: {nb} bias points (lines 'zp1 J RE IM'), at least 4 expected")
    z = printed_lines(nlog, "zp1", nb, "noise.log")
    fq = freq_grid()
    cnode = float(np.mean(np.imag(1 / z - 1 / R_HOLD)) / (2 * math.pi * 1e8))
    if not cnode > 0:
        raise Fail(f"noise.log: the node's capacitance from the impedances is {cnode:.3g} F")
    qmax = cnode * inp["swing_v"]
    kv, rop = inp["kv_hz_v"], inp["r_op"]
    g_vc = -2 * math.pi * kv * rop      # rad/C: a charge drawn from VC
    ring_gens, svc_w, svc_f, hvc, hvc_s = [], 0.0, 0.0, 0.0, 0.0
    fs = sens_grid()
    for j in range(nb):
        fr, _, gens = noise_file(os.path.join(d, "noise", f"ring_{j}.txt"))
        ring_gens.append({dev: (float(interp_loglog(fr, sw, [F_WHITE])[0]), interp_loglog(fr, sf, fq) if np.any(sf > 0) else np.zeros_like(fq))
                          for dev, (sw, sf) in gens.items()})
        fv, _, gv = noise_file(os.path.join(d, "noise", f"vc_{j}.txt"))
        w, fl = split(gv, lambda dev: not is_ring(dev))
        svc_w = svc_w + interp_loglog(fv, w + 1e-300, fq) / nb
        svc_f = svc_f + (interp_loglog(fv, fl, fq) if np.any(fl > 0) else 0.0) / nb
        hpath = os.path.join(d, "noise", f"hvc_{j}.txt")
        fh, h = ac_file(hpath)
        if fh[0] > fs[0] * (1 + 1e-9) or fh[-1] < fs[-1] * (1 - 1e-9):
            raise Fail(f"{hpath}: the sweep spans {fh[0]:.4g} to {fh[-1]:.4g} Hz, not {fs[0]:.4g} to {fs[-1]:.4g} Hz "
                       "(the supply's sensitivity per decade)")
        hvc = hvc + (np.interp(np.log(fq), np.log(fh), h.real) + 1j * np.interp(np.log(fq), np.log(fh), h.imag)) / nb
        hvc_s = hvc_s + (np.interp(np.log(fs), np.log(fh), h.real) + 1j * np.interp(np.log(fs), np.log(fh), h.imag)) / nb
    ring = ring_conversion(x_isf, g_isf, z, ring_gens, fq, g_vc, is_pfet)
    zero = np.zeros_like(fq)
    ol = {}   # source -> (white, flicker): free-running, or for in-loop sources referred in band
    ol["ring"] = (sum(v[0] for v in ring.values()), sum(v[1] for v in ring.values()))
    ol["reg"] = (kv ** 2 * svc_w / (2 * fq ** 2), kv ** 2 * svc_f / (2 * fq ** 2))
    fb_, _, gb_ = noise_file(os.path.join(d, "bias", "nb_noise.txt"))
    w, fl = split(gb_)
    k_nb = inp["k_nb_s_per_v"]
    ol["bias"] = tuple((2 * math.pi * f0 * k_nb) ** 2 * (interp_loglog(fb_, s_, fq) if np.any(s_ > 0) else zero) / 2 for s_ in (w, fl))
    duty = inp["pfd_t_rst"] * inp["fref"]
    if not duty < 1:
        raise Fail(f"{INPUTS}: the pumps' on-time fraction {duty:.4g} is not below 1")
    pumps = {}
    for node in ("i", "p"):
        fpn, _, gp = noise_file(os.path.join(d, "pumps", f"pump_{node}.txt"))
        for key, pick in (("pump", lambda dev: f".xcp{node}." in dev), ("dac", lambda dev: ".xdac." in dev)):
            w, fl = split(gp, pick)
            if not np.any(np.asarray(w) > 0):
                raise Fail(f"pump_{node}.txt: no device of the {'DAC' if key == 'dac' else 'pump'} (xdac, xcp{node})")
            pumps[(node, key)] = (duty * interp_loglog(fpn, w, fq) / R_HOLD ** 2,
                                  duty ** 2 * (interp_loglog(fpn, fl, fq) if np.any(fl > 0) else zero) / R_HOLD ** 2)
    t_i, t_p = 2 * math.pi / inp["i_i"], 2 * math.pi / inp["i_p"]
    ol["pump_i"] = tuple(n ** 2 * t_i ** 2 * pumps[("i", "pump")][m] / 2 for m in (0, 1))
    ol["pump_p"] = tuple(n ** 2 * t_p ** 2 * pumps[("p", "pump")][m] / 2 for m in (0, 1))
    ol["dac"] = tuple(n ** 2 * (t_i * np.sqrt(pumps[("i", "dac")][m]) + t_p * np.sqrt(pumps[("p", "dac")][m])) ** 2 / 2 for m in (0, 1))
    fref = inp["fref"]
    s_ref_in = 2 * (2 * math.pi * fref) ** 2 * 2 * inp["sig_t_s"] ** 2 / fref * np.ones_like(fq)
    ol["ref"] = (n ** 2 * s_ref_in / 2, zero)
    # the supply: through the regulator to VC (K_V), and the buffer's delay (both shaped as the oscillator)
    sv = supply_density(fq)
    a_ring = kv * hvc / (1j * fq)                     # rad/V, phase advanced by a VC rise
    a_buf = -2 * math.pi * f0 * inp["k_vdd_s_per_v"]  # rad/V, phase retarded by a longer delay
    sup = {"supply": np.abs(a_ring + a_buf) ** 2 * sv / 2, "supply_ring": np.abs(a_ring) ** 2 * sv / 2,
           "supply_buffer": a_buf ** 2 * sv / 2 + zero}
    # the loop, both forms
    pt = {k: inp[k] for k in LOOP_KEYS}
    lps = loop_transfers(pt, fq, d)
    cl = {}
    for which in ("ct", "s"):
        sh = shapes(pt, lps[which])
        c = {}
        for k in ("ring", "reg", "bias"):
            c[k] = tuple(ol[k][m] * sh["osc"] for m in (0, 1))
        c["pump_i"] = tuple(sh["pump_i"] * pumps[("i", "pump")][m] / 2 for m in (0, 1))
        c["pump_p"] = tuple(sh["pump_p"] * pumps[("p", "pump")][m] / 2 for m in (0, 1))
        c["dac"] = tuple((sh["amp_i"] * np.sqrt(pumps[("i", "dac")][m]) + sh["amp_p"] * np.sqrt(pumps[("p", "dac")][m])) ** 2 / 2 for m in (0, 1))
        c["ref"] = (sh["ref"] * s_ref_in / 2, zero)
        for k in sup:
            c[k] = (sup[k] * sh["osc"], zero)
        cl[which] = c
    tot = {w_: sum(cl[w_][k][0] + cl[w_][k][1] for k in ORDER) for w_ in cl}
    jit = {w_: jitter_ps(fq, db(tot[w_]), f0) for w_ in tot}
    worse = "s" if jit["s"] >= jit["ct"] else "ct"
    sens = supply_sensitivity(pt, d, fs, kv * hvc_s / (1j * fs) + a_buf, worse, f0)
    corner_f, bound = corner_freq(fq, ol["ring"][0], ol["ring"][1])
    gam = g_isf * qmax
    xs = np.linspace(0, 1, 2000, endpoint=False)
    gi = periodic_interp(x_isf, gam, xs)
    return {"fq": fq, "ol": ol, "cl": cl, "sup": sup, "tot": tot, "jit": jit, "worse": worse, "f0": f0,
            "corner_hz": corner_f, "corner_bound": bound, "ring": ring, "qmax": qmax, "cnode": cnode,
            "gamma_rms": math.sqrt(np.mean(gi ** 2)), "gamma_dc": float(np.mean(gi)), "gamma_vc": g_vc * qmax,
            "hvc": hvc, "hvc_s": hvc_s, "fs": fs, "sens": sens, "duty": duty, "inp": inp, "dir": d, "corner": corner}


def fom_db(jitter_ps_, power_mw):
    """The loop's figure of merit, dB: 10 log10((jitter / 1 s)^2 x (power / 1 mW))."""
    if not (jitter_ps_ > 0 and power_mw > 0):
        raise Fail(f"the figure of merit of a jitter of {jitter_ps_} ps and a power of {power_mw} mW: both must be positive")
    return 10 * math.log10((jitter_ps_ * 1e-12) ** 2 * power_mw)


def db(x):
    return 10 * np.log10(np.maximum(x, 1e-300))


def at_1mhz(fq, x):
    return float(np.interp(0.0, np.log(fq / 1e6), db(x)))


def assumed_words():
    lo, hi, band = SUPPLY_BAND
    return (f"{SUPPLY_WHITE * 1e6:g} uV/rtHz white plus {band * 1e6:g} uV/rtHz from {hz_words(lo)} to {hz_words(hi)}")


def hz_words(f):
    for unit, div in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if f >= div:
            return f"{f / div:g} {unit}"
    return f"{f:g} Hz"


def report(r, say):
    """Prints the figures of a conversion R; writes noise_by_source.txt into its folder."""
    fq, ol, cl, f0 = r["fq"], r["ol"], r["cl"][r["worse"]], r["f0"]
    loopname = {"ct": "continuous-time", "s": "sampled"}
    with open(os.path.join(r["dir"], "noise_by_source.txt"), "w") as f:
        f.write("# generated by scripts/noise_budget.py (bench noise): phase noise at CLK_OUT, N = 8, "
                f"corner {r['corner']}, run folder {r['dir']}\n")
        f.write(f"# ESTIMATES {EST}: dBc/Hz. ol_: the oscillator-side sources free-running; the in-loop\n")
        f.write("# sources (pumps, DAC, REF) referred to the PFD input times N^2 (their level in band); _white, _flicker:\n")
        f.write(f"# the two parts. cl_: closed loop, the {loopname[r['worse']]} loop (model/response.tcl; the worse of\n")
        f.write("# the two forms); cl_total_ct and cl_total_sampled both forms' totals. The supply (an ASSUMED\n")
        f.write(f"# spectrum, {assumed_words()}, through the regulator and the buffer) is its own line, not in the totals\n")
        cols = []
        for k in ORDER:
            cols += [f"ol_{k}", f"cl_{k}"]
        cols += ["ol_oscillator", "cl_total", "cl_total_sampled", "cl_total_ct", "ol_supply", "cl_supply"]
        for k in ORDER:
            cols += [f"ol_{k}_white", f"ol_{k}_flicker"]
        f.write("# f_hz " + " ".join(cols) + "\n")
        tot_ol = sum(ol[k][0] + ol[k][1] for k in ("ring", "reg", "bias"))
        for i, fr_ in enumerate(fq):
            vals = []
            for k in ORDER:
                vals += [ol[k][0][i] + ol[k][1][i], cl[k][0][i] + cl[k][1][i]]
            vals += [tot_ol[i], r["tot"][r["worse"]][i], r["tot"]["s"][i], r["tot"]["ct"][i], r["sup"]["supply"][i], cl["supply"][0][i]]
            for k in ORDER:
                vals += [ol[k][0][i], ol[k][1][i]]
            f.write(f"{fr_:.6g} " + " ".join(f"{v:.3f}" for v in db(np.array(vals))) + "\n")
    jt = r["jit"][r["worse"]]
    say(f"jitter_rms_ps = {jt:.4f}  estimate: integrated 10 kHz to 50 MHz at op_f_mhz, device noise, the worse "
        "of the two loops (jitter_sampled_worse)")
    say(f"jitter_rms_ct_ps = {r['jit']['ct']:.4f}  estimate: the same with the continuous-time loop")
    say(f"jitter_rms_sampled_ps = {r['jit']['s']:.4f}  estimate: the same with the sampled loop")
    say(f"jitter_sampled_worse = {1 if r['worse'] == 's' else 0}  the figure's loop: 1 the sampled, 0 the continuous-time "
        "(the larger of jitter_rms_ct_ps and jitter_rms_sampled_ps)")
    p_mw = r["inp"]["power_mw"]
    say(f"power_mw = {p_mw:.4f}  the core's supply power at the operating point (transistors: the power deck, the whole "
        "core locked at 800 MHz, the mean over its window)")
    say(f"fom_db = {fom_db(jt, p_mw):.2f}  estimate: 10 log10((jitter_rms_ps / 1 s)^2 x (power_mw / 1 mW)), the jitter an "
        "estimate from simulated sensitivities and device noise, the power the transistors' at the same operating point")
    if "power_f_hz" in r["inp"]:
        say(f"power_f_mhz = {r['inp']['power_f_hz'] / 1e6:.3f}  CLK_OUT's frequency over the power deck's window (transistors)")
    if "power_offset_s" in r["inp"]:
        say(f"power_offset_ps = {r['inp']['power_offset_s'] * 1e12:.2f}  the REF-to-FB offset over the power deck's window, "
            "positive when FB lags (transistors)")
    for k in ORDER:
        say(f"jitter_{k}_ps = {jitter_ps(fq, db(cl[k][0] + cl[k][1]), f0):.4f}  estimate: closed loop, {LABEL[k]} alone")
        say(f"jitter_{k}_white_ps = {jitter_ps(fq, db(cl[k][0]), f0):.4f}  estimate: closed loop, {LABEL[k]}, white part")
        if np.any(cl[k][1] > 0):
            say(f"jitter_{k}_flicker_ps = {jitter_ps(fq, db(cl[k][1]), f0):.4f}  estimate: closed loop, {LABEL[k]}, flicker part")
        ref = "free-running" if k in ("ring", "reg", "bias") else "referred in band (PFD input times N^2)"
        say(f"pn_{k}_white_1mhz_dbc = {at_1mhz(fq, ol[k][0]):.2f}  estimate: {LABEL[k]}, white part, {ref}, dBc/Hz")
        if np.any(ol[k][1] > 0):
            say(f"pn_{k}_flicker_1mhz_dbc = {at_1mhz(fq, ol[k][1]):.2f}  estimate: {LABEL[k]}, flicker part, {ref}, dBc/Hz")
        say(f"pn_{k}_cl_1mhz_dbc = {at_1mhz(fq, cl[k][0] + cl[k][1]):.2f}  estimate: {LABEL[k]}, closed loop, dBc/Hz")
    word = {"": "", "below": " (at most: the flicker part lies under the white at 10 kHz)",
            "above": " (at least: the flicker part lies over the white to 50 MHz)"}[r["corner_bound"]]
    say(f"ring_corner_1f3_hz = {r['corner_hz']:.4g}  estimate: the ring's 1/f^3 corner, where its flicker part meets its white part{word}")
    tot_ol = sum(ol[k][0] + ol[k][1] for k in ("ring", "reg", "bias"))
    say(f"jitter_free_running_ps = {jitter_ps(fq, db(tot_ol), f0):.4f}  estimate: the oscillator-side sources without the loop")
    say(f"pn_1mhz_dbc = {at_1mhz(fq, r['tot'][r['worse']]):.2f}  estimate: closed-loop phase noise at 1 MHz, dBc/Hz (the worse loop)")
    say(f"pn_ol_1mhz_dbc = {at_1mhz(fq, tot_ol):.2f}  estimate: free-running oscillator at 1 MHz, dBc/Hz")
    # the supply
    js = jitter_ps(fq, db(cl["supply"][0]), f0)
    say(f"NOTE: the supply's lines take an ASSUMED supply spectrum ({assumed_words()}), neither specified nor measured; "
        "supply_sens_* scale the estimate to another supply")
    say(f"jitter_supply_ps = {js:.4f}  estimate on an ASSUMED supply spectrum ({assumed_words()}) through the regulator "
        "and the buffer, closed loop; not in jitter_rms_ps")
    say(f"jitter_supply_regulator_ps = {jitter_ps(fq, db(cl['supply_ring'][0]), f0):.4f}  estimate: the assumed supply spectrum through the regulator to VC alone")
    say(f"jitter_supply_buffer_ps = {jitter_ps(fq, db(cl['supply_buffer'][0]), f0):.4f}  estimate: the assumed supply spectrum through the buffer's delay alone")
    say(f"jitter_with_supply_ps = {math.sqrt(jt ** 2 + js ** 2):.4f}  estimate: device noise and the assumed supply spectrum together (uncorrelated)")
    say(f"pn_supply_1mhz_dbc = {at_1mhz(fq, r['sup']['supply']):.2f}  estimate: the assumed supply spectrum's phase noise, free-running, dBc/Hz")
    say(f"pn_supply_cl_1mhz_dbc = {at_1mhz(fq, cl['supply'][0]):.2f}  estimate: the assumed supply spectrum's phase noise, closed loop, dBc/Hz")
    for a, b, ps in r["sens"]:
        say(f"supply_sens_1e{round(math.log10(a))}_1e{round(math.log10(b))}_ps_per_uv = {ps:.4g}  estimate: ps rms of jitter per "
            f"1 uV/rtHz of white supply noise from {hz_words(a)} to {hz_words(b)} (that decade's offsets, closed loop); decades add as squares")
    fs, hs = r["fs"], 20 * np.log10(np.maximum(np.abs(r["hvc_s"]), 1e-300))
    for fx, nm in ((1e4, "10khz"), (1e6, "1mhz"), (1e7, "10mhz"), (F_HI, "50mhz"), (1e8, "100mhz"), (1e9, "1ghz")):
        say(f"vc_per_vdd_{nm}_db = {float(np.interp(math.log(fx), np.log(fs), hs)):.2f}  "
            "estimate input: the regulator's VDD-to-VC transfer (mean over the bias points)")
    k = int(np.argmax(hs))
    say(f"vc_per_vdd_max_db = {hs[k]:.2f}  estimate input: the regulator's weakest rejection of its supply, 10 kHz to 1 GHz (at vc_per_vdd_max_hz)")
    say(f"vc_per_vdd_max_hz = {fs[k]:.4g}  estimate input: where the regulator rejects its supply least, 10 kHz to 1 GHz")
    say(f"k_vdd_ps_per_mv = {r['inp']['k_vdd_s_per_v'] * 1e9:.4f}  estimate input: the buffer's delay against its VDD ({VDD_STEP * 1e3:g} mV step)")
    say(f"gamma_rms = {r['gamma_rms']:.4f}  estimate: the ISF of P1 (kicks), q_max = C_node x swing")
    say(f"gamma_dc = {r['gamma_dc']:.4f}  estimate: the ISF's mean over the cycle")
    say(f"gamma_vc = {r['gamma_vc']:.4f}  estimate: a pfet's added VC side, -2 pi K_V R_OP q_max")
    say(f"q_max_fc = {r['qmax'] * 1e15:.2f}  estimate: c_node_ff x swing_v")
    say(f"c_node_ff = {r['cnode'] * 1e15:.2f}  estimate input: P1's capacitance, from .ac at the bias points")
    say(f"swing_v = {r['inp']['swing_v']:.4f}  estimate input: P1's swing over one cycle of the op run")
    say(f"k_nb_ps_per_mv = {r['inp']['k_nb_s_per_v'] * 1e9:.4f}  estimate: the buffer's delay against NB (5 uA step into NB)")
    say(f"sigma_ref_input_ps = {r['inp']['sig_t_s'] * 1e12:.4f}  estimate: a PFD input edge's timing noise (first clock inverter)")
    say(f"pump_on_fraction = {r['duty']:.4f}  estimate input: the PFD reset pulse over the REF period (characterisation)")
    for key, fmt_, what in (("band", "{:.0f}", "op_band"), ("vint_v", "{:.4f}", "op_vint_v")):
        if key in r["inp"]:
            say(f"{what} = {fmt_.format(r['inp'][key])}  the operating point of these estimates (transistors)")
    say(f"op_f_mhz = {f0 / 1e6:.3f}  the operating point of these estimates (transistors)")
    if "op_trials" in r["inp"]:
        say(f"op_trials = {int(r['inp']['op_trials'])}  secant trials to the operating point")


def bench_is_ring(self, dev):
    """A device of the ring (drain or source on a ring node): by the extraction's instance name,
    or, in the schematic, by its place under xring."""
    if ".xring." in dev:
        return True
    for name in self.ring_devices:
        if f".{name}." in dev + ".":
            return True
    return False


Bench.is_ring = bench_is_ring


# ---------------------------------------------------------------- the other commands (tests)

def cmd_isf(wave, kickfile):
    w = read_wrdata(wave)
    cols = [k for k in w if k != "time"]
    if len(cols) != 1:
        raise Fail(f"{wave}: {len(cols)} signal columns, one expected (the kicked node)")
    k = read_columns(kickfile, 3, "kick list")
    period, th, rms, out = isf_extract(w["time"], w[cols[0]], [tuple(r) for r in k], 0.0)
    print(f"period_ps = {period * 1e12:.6f}")
    print(f"fit_rms_ps = {rms * 1e12:.6f}")
    for i, o in enumerate(out):
        print(f"kick {i} phase {o['phase']:.5f} dphi {o['dphi']:.6e} dphi_dq {o['dphi'] / o['dq']:.6e}")
    return 0


def cmd_integrate(profile, f0):
    a = read_columns(profile, 2, "phase-noise profile")
    print(f"jitter_rms_ps = {jitter_ps(a[:, 0], a[:, 1], float(f0)):.6f}")
    return 0


def cmd_shape(pointfile, freq):
    import tempfile
    pt = read_keyvals(read_text(pointfile, "operating point"), pointfile)
    f = float(freq)
    with tempfile.TemporaryDirectory() as tmp:
        lps = loop_transfers(pt, [f], tmp)
    for which in ("ct", "s"):
        sh = shapes(pt, lps[which])
        for k in ("osc", "ref", "pump_i", "pump_p"):
            print(f"{which}_{k} = {sh[k][0]:.8e}")
    return 0


def cmd_noisefile(path):
    f, total, gens = noise_file(path)
    print(f"points = {len(f)}")
    print(f"devices = {len(gens)}")
    return 0


def cmd_refnode(netlist, kitlib):
    print(f"ref_node {ref_node(read_text(netlist, 'the netlist'), read_text(kitlib, 'the kit library'))}")
    return 0


def cmd_convert(d):
    report(convert(os.path.abspath(d)), lambda m: print(m, flush=True))
    return 0


def cmd_power(wave, vdd, fref):
    pw = power_figures(read_wrdata(wave), float(vdd), float(fref))
    print(f"power_mw = {pw['power_mw']:.6f}")
    print(f"power_f_mhz = {pw['f_hz'] / 1e6:.6f}")
    print(f"power_offset_ps = {pw['offset_s'] * 1e12:.4f}")
    print(f"power_window_ns = {pw['t_a'] * 1e9:.4f} {pw['t_b'] * 1e9:.4f}")
    return 0


def cmd_fom(jitter, power):
    print(f"fom_db = {fom_db(float(jitter), float(power)):.6f}")
    return 0


def cmd_threshold(node, source, vmax, level):
    print(threshold_lines(node, source, float(vmax), float(level)), end="")
    return 0


def main(argv):
    try:
        if len(argv) == 0:
            return bench()
        if argv[0] == "noisefile" and len(argv) == 2:
            return cmd_noisefile(argv[1])
        if argv[0] == "refnode" and len(argv) == 3:
            return cmd_refnode(argv[1], argv[2])
        if argv[0] == "convert" and len(argv) == 2:
            return cmd_convert(argv[1])
        if argv[0] == "threshold" and len(argv) == 5:
            return cmd_threshold(*argv[1:])
        if argv[0] == "isf" and len(argv) == 3:
            return cmd_isf(argv[1], argv[2])
        if argv[0] == "integrate" and len(argv) == 3:
            return cmd_integrate(argv[1], argv[2])
        if argv[0] == "shape" and len(argv) == 3:
            return cmd_shape(argv[1], argv[2])
        if argv[0] == "power" and len(argv) == 4:
            return cmd_power(argv[1], argv[2], argv[3])
        if argv[0] == "fom" and len(argv) == 3:
            return cmd_fom(argv[1], argv[2])
        print("usage: noise_budget.py [convert DIR | refnode NETLIST KITLIB | isf WAVE KICKS | integrate PROFILE F0 | shape POINT FREQ | noisefile PATH | threshold NODE SOURCE VMAX LEVEL | power WAVE VDD FREF | fom JITTER_PS POWER_MW]", file=sys.stderr)
        return 2
    except Fail as e:
        print(f"ERROR: {e}", flush=True)
        return 1
    except (OSError, ValueError, subprocess.SubprocessError) as e:
        print(f"ERROR: {type(e).__name__}: {e}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
