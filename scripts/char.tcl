# ebb-anchor: block characterisation for the behavioural model, at one sign-off corner.
#
#   source scripts/char.tcl; char::run DIR ?WIDTH? ?EXTRA?
#                                               -> dict of the figures; writes DIR/params.tcl
#                                                (EXTRA: optional measurements, kick: the kick runs)
#   tclsh scripts/char.tcl                      (a command bench: char::run $SIGNOFF_DIR 2 kick, then
#                                                prints char::figures as "name = value" lines)
#   tclsh scripts/char.tcl rst                  (the reset run alone, char::run_rst: vint_rst,
#                                                tau_rst_ns, the control range's ends vint_lo and
#                                                vint_hi, and the sweep's low end sweep_lo)
#
# Every deck it writes includes $SIGNOFF_HEADER (the corner's models, .temp and .param vdd) and
# $SIGNOFF_NETLIST (the leaf cells' netlists with the kit cells they use, and the drawn block
# ebb_vco: its extraction, or its schematic under --schematic), and the SPICE level
# spice/ebb_pll_core.spice where it needs it; the kit's
# sky130_fd_sc_hd__clkbuf_16 (the clock tree's root buffer, a bench load only) is copied from the
# kit's library into the run folder, and after it the same cell with its 40 parallel devices joined
# into 4 of the same multiplicity (char::join_parallel: char_clkbuf_16_joined, which the decks
# here use; the sweep's deck has benches/vco.sp's own joined copy): the same circuit at a fifth
# less device evaluation a step. Each deck runs in its own folder DIR/char_NAME (deck NAME.sp,
# log NAME.log); two run side by side at most. Runs of one circuit share a deck (char::make_entries,
# char::make_group: core, the reset and C_INT runs; op1, the five first passes and the R_OP points
# at fixed VINT; op, the five operating points and the rop_target point; q0, the five q0 runs),
# each run's wave moved to its own folder DIR/char_GROUP/RUN afterwards. A deck's log with an
# error line, a non-zero exit, a missing or garbled result file, or a figure that cannot be found
# fails the whole run: nothing is defaulted.
#
# The measurements (each made once; the reset run first, for the sweep starts from its level):
#   rst    the whole core (spice/ebb_pll_core.spice, PFD_EN low, band and words of the loop bench,
#          benches/loop.sp: 3, 6 and 9; N = 8) with VINT at 0 V and P1 at 0 V (the .ic; the ring
#          is off at VINT = 0) and VINT_RST rising at 1 ns (1 kohm from a bench source, 100 ps
#          edge), in one deck with the cint run after it (char::deck_core), the run stopping once
#          VINT passes 70% of vint_rst (rst_stop, past the 63.2% that tau_rst reads; at rst_tstop,
#          40 ns, at the latest; the stop ends the run at the first time point past it, and every
#          point before is that of the run to 80% of before, build/me/prof/ex against build/me/
#          ch-base-tt, commit d840240):
#          vint_rst is VINT's DC value with VINT_RST high (an operating point: nothing but the reset
#          follower and its bleed sets VINT's DC value), tau_rst the time from VINT_RST's crossing
#          of VDD/2 to VINT's reaching 63.2% of vint_rst; r_rst = tau_rst / c_int (the resistance of
#          a linear reset path that reaches 63.2% at the same time; the real follower's approach is
#          faster at first and slower at the end).
#   sweep  benches/vco.sp run as a deck (char::sweep_deck: its `.include $ROOT/build/xschem/...` and
#          `.include $ROOT/build/vco/...` lines replaced by the
#          header and netlist includes, its `.param vdd` left to the header, its low end set to
#          char::sweep_lo, the control range's 0.9 V or 5 mV under vint_rst where that lies lower,
#          as at ss, -40 C, and its figures and operating-point run left out): its vco_table.txt,
#          "band vint vc f_mhz", gives osc_b<b>_vint/_vc/_f (VINT and VC the means over each
#          measured period, f at CLK_OUT with the divider and the root buffer as its load).
#   cint   the same core, VINT_RST and PFD_EN low, VINT starting 50 mV below the centre of the
#          control range: 800 uA from a bench current source into VINT from 4 ns to 9 ns (0.1 ns
#          edges, charge 4 pC); c_int = charge / (mean VINT over 10..15 ns less over 2..4 ns): the
#          whole capacitance on VINT (C_INT, the pump's output, the DAC's and the regulator's gates).
#   op_N   N = 4..8, target N * 100 MHz: the band whose sweep frequency at vint_rst (linear
#          interpolation in VINT) is nearest the target (the lower code on a tie); VINT for the
#          target in that band by linear interpolation of its sweep (a target outside the band's
#          sweep fails), run once (pass 1: to t_step, with no step; only its frequency f1 is used),
#          then moved by one secant step, (target - f1) over the sweep's dF/dVINT there, and run
#          again (pass 2, whose figures are kept). The oscillator as on the oscillator bench
#          (ebb_vco, ebb_bias, ebb_outbuf, ebb_div set to N, the root buffer and 200 fF of tree;
#          ring + regulator on their own supply), VINT from a bench source through 1 kohm, P1 held
#          at 0 V and VC at the sweep's VC for that VINT for the operating point (the ring starts at
#          once, VC within about 1 mV of its level); 50 uA from a bench current source into VC from
#          t_step = 8 ns + max(8 ns, 8 cycles) (0.1 ns edge), run to t_step + max(14 ns, 6 cycles).
#          The whole CLK_OUT cycles (rising VDD/2 crossings) from 8 ns to t_step give f, VC and VINT
#          (time means) and the ring + regulator current; the VC means of the cycles after the step
#          are fitted (least squares) by the cycle means of a + b exp(-(t - t_step)/tau), t_step at
#          the step's mid-edge: R_OP = (a - VC before) / 50 uA, tau the fitted tau. (Before, the
#          cycles started at 14 ns from an operating point with VC free, which left VC still rising
#          by up to 0.5 mV over them at ss; the step's run was max(20 ns, 10 cycles): cut to
#          max(14 ns, 6 cycles), R_OP moves by under 0.1% and tau by under 0.4%.)
#   rop_K  K = 0..3: the same run (one pass, the divider at N = 8) at band 3 (the loop's band) with
#          VINT = 0.95, 1.1 and 1.25 V, and at band 3's 800 MHz point (VINT by linear interpolation
#          of its sweep; where band 3's sweep does not reach 800 MHz, as at ss, in the band nearest
#          3 in code whose sweep does, the lower code of two): R_OP and tau as op_N's, at VC spread
#          over the control range. Where op_8 is that 800 MHz point itself (the same band: band 0
#          at ss, band 3 at ff), rop_3 is op_8's run (char::rop_is_op), not a second run of the same
#          point. R_OP = 1/(g_m of the regulator's output device + the ring's
#          incremental conductance), both set by the ring's current, a function of VC (the band's
#          load sets the frequency, hardly the current): R_OP is measured against VC, not the band.
#          The operating points and these points together are the R_OP points, listed in order of
#          VC (rop_vc rop_ohm rop_tau rop_b rop_vint: VC, R_OP, tau, band, VINT measured).
#   pumps  ebb_pump_dac, the integral pump (the core's xcpi) and the proportional pump (the core's
#          xcpp, m = 32), their instance lines and wire loads taken from spice/ebb_pll_core.spice;
#          DC operating points with VINT held by a bench source (the DAC's input and the integral
#          pump's output, as in the loop), the proportional pump's output held at VC from the band-3
#          sweep at that VINT (linear interpolation; outside the sweep's VINT span, VINT less the
#          VINT - VC offset of the sweep's nearest end); UP/UPB/DN/DNB static from bench sources
#          through 1 kohm (ebb_cp: MSP's gate is UPB, on when low; MSN's is DN, on when high):
#          up on = UP 1, UPB 0, DN 0, DNB 1; down on = UP 0, UPB 1, DN 1, DNB 0. Both words equal w,
#          w = 1..15, at each dac_vint. The magnitude of each held source's current is the pump's
#          current. i_u at VINT: the integral pump's mean unit current, sum over w of (up + down) /
#          (2 * 120); pump_ratio: the sum over w of the proportional pump's up + down over the same
#          sum of the integral pump's, i.e. (I_P/ICPP)/(I_I/ICPI) over all words (nominal 32);
#          dac_ratio = pump_ratio / 32. Both at op_vint of N = 8, by linear interpolation in VINT.
#          Each operating point's plot is destroyed once read (ngspice kept all 300, and each op
#          after the first hundred took several times as long: 12.3 s against 1.4 s at tt).
#   pfd    ebb_pfd with the DAC and both pumps, wired as in spice/ebb_pll_core.spice (its lines),
#          PFD_EN high, REF and FB from equal 50-ohm sources (0 to VDD, 80 ps edges, 100 MHz, first
#          rising edge at 2 ns: zero skew), words ICPI and ICPP of the loop bench (benches/loop.sp:
#          6 and 9, N = 8's), VINT held at op_vint of N = 8 and VC at op_vc of N = 8 by bench
#          sources; run to 17.02 ns (20 ps into the REF and FB falling edges at 17 ns, where edge
#          1's cycle ends: every time point to 17 ns is that of the run to 18 ns of before, the
#          q0 runs' waves of build/me/prof/ex against build/me/ch-base-tt at tt, commit d840240,
#          and nothing after 17 ns is read), its step bounded by the local truncation error with
#          trtol = 0.01 (100 ps at most: fine steps at the edges alone, where a 2 ps bound over the
#          whole run took 12 times as long and gave the same figures within 0.16%). Over the REF
#          cycle of edge 1 (from 5 ns before the edge to 5 ns after; edge 0 at 2 ns, from the
#          operating point, sets the switch nodes' charge; the runs to 28 ns of before read the mean
#          of the cycles of edges 1 and 2, which agree with edge 1's within 4e-4 of q0_i, 1e-3 of q0_p
#          (0.3 and 6 aC), 2e-5 of the reset pulse and 2e-4 of the skews at tt, the runs of
#          build/me/model-base, commit c0152f7):
#          q0_i, q0_p   the charge in that cycle into the VINT and VC sources (signed, + into the node)
#          pfd_t_rst    the UP pulse width (UP rising through VDD/2 to its next fall through it)
#          pfd_up_skew  the mean over both edges of the UP pulse of t(UPB's opposite crossing of
#                       VDD/2 nearest) - t(UP's crossing): positive when UPB crosses after UP;
#                       pfd_dn_skew the same for DN and DNB
#   q0_K   K = 0..4: the same PFD deck with VINT held at 0.95, 1.025, 1.1, 1.175 and 1.25 V (q0_vint)
#          and VC at band 3's sweep law for that VINT (as the pump sweep's VC), the loop's words
#          (benches/loop.sp's preset, the pump table's N = 8 row: ICPI = 6, ICPP = 9; they were
#          ICPI = ICPP = 12, which since the integral legs doubled ran the integral pump at twice
#          the loop's current, where its up source leaves saturation at ss above 1.1 V), run to
#          17.02 ns with the pfd run's step (trtol = 0.01, 100 ps at most; within 0.1% of a 2 ps
#          bound, closer than the 5 ps bound of before); the charges in the REF cycle of
#          edge 1, as the pfd run's, give q0_i_list and q0_p_list (the charge shared by the
#          pumps' switch nodes moves with the output's voltage: C_PS (VDD - OUT) - C_NS OUT).
#   kick   (char::run's optional measurement kick, which the model bench asks for; the loop and
#          noise benches' characterisations run without it) two more runs in the second passes'
#          deck, after op_8 (char::kick_spec, char::parse_kick): op_8's set-up (its band, its VINT
#          as the bench source sets it, VC started at the sweep's VC, the divider at N = 8, the
#          cycles before from 8 ns to t_step) with no step, and a current pulse into VC from a
#          second bench current source (Ikick, on the bench outside ebb_vco as Istep is; no kit
#          resistor or ideal element is added inside any block) of +I_P (kick_up) or -I_P
#          (kick_dn): rising at t_step, 0.1 ns edges, 10 ns between its mid-edges, the run to
#          20 ps into its falling edge (char::kick_times: kick_past past the window's end, where the
#          edge starts; every time point to there that of the run to the edge's end of before).
#          I_P is measured, not computed: the mean of the proportional pump's up and down
#          currents of the pumps measurement at the ICPP word of N = 8's row of the controller's
#          pump table (rtl/ebb_pump_table.sv, read by
#          char::pump_words), by linear interpolation in VINT at op_8's VINT as set (the model's
#          i_p_n8_ua, ICPP times its quadratic fit of the unit current over every dac_vint at the
#          cold start's VINT, reads within 0.8% of it: 416.8 against 419.25 uA at tt). For each
#          sign R = (VC's time mean over the last kick_win = 2 ns of the pulse's top, 8 to 10 ns
#          after its rise starts, less VC before: the time mean over the whole CLK_OUT cycles from
#          8 ns to t_step) / (+-I_P) (char::kick_figures; a fixed window, so that both signs and
#          the small step weigh the response alike: VC's ring ripple, 1.2 to 3 mV peak to peak,
#          moves the mean by under 0.3%); rop_kick_dev = 100 x the worse of |R_up / R_OP - 1| and
#          |R_dn / R_OP - 1| (char::kick_dev), R_OP op_8's (its step fit's asymptote); rop_kick_ss
#          the same window measure on op_8's own 50 uA step (parse_op; no run of its own), and
#          rop_kick_ss_dev the same worse-of against it. 10 ns is too short for VC to settle
#          (tau 3.1 ns at tt, 4.0 ns at ss): a linear output gives R under R_OP in the window
#          (rop_kick_ss 257.4 against R_OP 270.1 ohm at tt, 169.1 against 168.2 at ff, whose step
#          overshoots a little), so rop_kick_dev holds the settling as well as the large-signal
#          change; rop_kick_ss_dev compares like with like. Printed: rop_kick_up_ohm,
#          rop_kick_dn_ohm, rop_kick_ua (I_P), rop_kick_dev_pct, rop_kick_ss_ohm,
#          rop_kick_ss_dev_pct. Before the regulator's redesign (model bench, signoff sim -j 1,
#          the extraction of ebb_vco with the other blocks' schematics; build/me/kick2-tt at commit
#          1a23d95, kick-ss and kick-ff at commit 49d38a1, whose measurement is this one):
#            corner  I_P (uA)  R_OP   R_up   R_dn   dev (%)  R_ss   ss_dev (%)   (R in ohm)
#            tt      419.25    270.10 267.04 302.54 12.01    257.44 17.52
#            ss      468.63    328.04 295.53 343.6   9.912   293.63 17.02
#            ff      640.84    168.19 196.3  229.8  36.63    169.12 35.88
#          R_dn (current drawn out of VC) lies above R_OP at every corner and, at ff, R_up as well:
#          the regulator's output does not carry I_P linearly. At tt the same runs at half the
#          largest step (12.5 ps) gave R_up and R_dn within 0.03% (build/me/prof/half).
#   From these: c_dec = mean of tau / R_OP over the R_OP points; kv (dF/dVC) at each operating point and fol_gain
#   (dVC/dVINT) at the 800 MHz point, each the slope there of the quadratic through the three
#   sweep points of its band nearest it (VC or VINT as the abscissa).
#   params.tcl holds exactly the keys of char::param_keys; the returned dict holds those and more:
#   op_kv, op_i_u (I_u at each point's VINT), op_i_vco, op_target, op_fit_rms, op_drift (VC's
#   drift over the cycles before the step), tau_rst, pump_ratio, dac_ratio, pfd_dn_skew, the
#   skews of each edge (pfd_up_skew_rise/_fall, pfd_dn_skew_rise/_fall), pfd_t_rst_dn, and the
#   charge of each cycle (q_i_cycles, q_p_cycles), rop_f (each R_OP point's frequency), and for
#   the q0 runs q0_vc_list (VC held) and q0_t_rst_list (their reset pulses); with the kick runs,
#   rop_kick_up, rop_kick_dn, rop_kick_i, rop_kick_dev, rop_kick_ss, rop_kick_ss_dev and
#   rop_kick_rop (op_8's R_OP), none of them in params.tcl.
#
# Tolerance kept (against commit c0152f7, the characterisation with the kit's 40-device root
# buffer, PFD runs to 28 ns and a deck for each of rst, cint, op1, op, rop and rop_3; the runs
# build/me/P-base-model-CORNER against P-new-model-CORNER, tt, ss and ff): the sweep's table, the
# pump currents by word, dac_ratio, fol_gain and c_int within 1e-5 (the same circuits; the
# differences are the solver's rounding); the operating points and the R_OP points (VINT, VC, f,
# I_VCO, R_OP) and c_dec within 2e-4 (a second pass lands where the first pass's rounding puts
# it: f_n4 400.00 against 399.976 MHz at ff), tau (the step fit's) within 1e-3 (2.7323 against
# 2.7346 ns at ff, N = 4); vint_rst within 1e-5 and tau_rst (so r_rst) within
# 0.1% (the reset run now starts with P1 held at 0 V as the C_INT run does: 2.9048 against
# 2.907 ns at tt); q0_i (pfd and q0_K) within 0.001 fC and q0_p within 0.02 fC (0.04% of the
# table's largest, 51 fC at ss; 0.0003 and 0.012 fC seen), pfd_t_rst within 1e-4, the skews
# within 1e-3 (edge 1's cycle alone in place of the mean of edges 1 and 2). With KLU in place of
# the sparse solver in every transient deck (the same circuits; build/me/k-model-tt and ff against
# the 8-core CI dry run of commit 6a4a4f4): the operating points within 5e-4 (f_n4 400.125
# against 399.976 MHz at ff: the search stops at another trial inside its window), q0_i within
# 0.002 fC and q0_p within 0.05 fC (13.319 against 13.292 fC at tt), pfd_t_rst and the skews
# within 0.02 ps, the rest as above; every figure of the model bench the same to its printed
# digit at tt and ff. With the kick runs in the second passes' deck (their bench source off, its
# breakpoints past the end, in the other runs): the operating points' and rop_3's waves byte for
# byte the same as the deck's without them at ss and ff (build/me/prof/CORNER-kick against
# CORNER-base, the decks of build/me/kick-CORNER by hand), and every figure of the model bench the
# same at tt (build/me/kick2-tt, commit 1a23d95, against base-tt, commit 7e53852). The kick's figures: R_up and R_dn
# within 0.03% at half the largest step (tt); the window's mean within 0.3% of a whole-cycle mean
# where VC has settled. The model bench's figures from these: benches/model.tcl's header.
# Run time (processor time; a loaded 8-core machine, load average 12 to 19): the model bench, of
# which this is all but about 11 s, at tt 121 s against 148 s for commit c0152f7 run just before
# it, ss 104 against 124 s, ff 185 against 223 s (benches/model.tcl's header). The tt run's decks
# rerun one by one (build/me/prof/n): the sweep 35.1 s, op1 19.5 s, op 21.7 s, q0 9.3 s, core
# 6.0 s, pfd 2.5 s, pumps 1.2 s (95 s in all); the sweep's deck 41.7 s against 55.0 s for commit
# c0152f7's, the two run side by side (build/me/prof/ab). Before: 93 to 115 s at tt, 93 s at ss and
# 123 s at ff on a less loaded machine (commit 2adc1cf), 5.5, 4.6 and 6.9 minutes before that. What
# each deck took before and what cut it: notes "Characterisation: run time, deck by deck" and
# "Characterisation and oscillator benches: the root buffer's parallel devices". The kick runs
# (the model bench's alone): 7.2 / 6.8 / 8.4 s at tt / ss / ff for a deck of the two runs alone
# (build/me/prof/CORNER-only, the decks of build/me/kick-CORNER by hand); in the second passes'
# deck they added 7.4, 2.6 and 11.0 s (the deck with and without them side by side,
# build/me/prof/kick against prof/base at tt, CORNER-kick against CORNER-base: the load moves
# such pairs by seconds). The runs' ends and saves (the working tree on commit d840240 with them:
# the PFD and q0 runs to 17.02 ns, the reset run to 70%, the kick runs 20 ps into their falling
# edge, the core and PFD decks' .save; every figure of the model bench the same to its printed digit at tt, ss and ff,
# build/me/ch-f-CORNER against the CI run of commit a695db0): each changed deck beside its form of
# before, the two at once (build/me/prof/pair-CORNER, and pair2-CORNER for q0 and op a second
# time on a lighter load; core, q0, pfd, op, in seconds):
#   tt  core 6.8 -> 5.4   q0 12.4 -> 9.0, 8.7 -> 7.8   pfd 3.1 -> 1.9   op 30.8 -> 29.3, 23.2 -> 22.1
#   ss  core 5.7 -> 4.2   q0 7.6 -> 7.0, 8.1 -> 7.0    pfd 1.9 -> 1.7   op 26.9 -> 28.5, 22.0 -> 20.6
#   ff  core 14.8 -> 13.6 q0 10.2 -> 9.8, 9.7 -> 7.5   pfd 2.8 -> 2.4   op 50.7 -> 45.7, 38.1 -> 36.0
# (ss's first op pair: the same deck but for the kick runs' ends, so the load's spread between two
# processes at once, several percent): about 6, 2.5 and 6.5 s of the 96, 91 and 205 s that the
# decks took before (the CI run at tt; build/me/ch-base-ss and -ff). The sweep, op1 and pumps
# decks are unchanged. The model
# bench, signoff sim -j 1, user + system: 133 / 131 / 175 s at tt / ss / ff (build/me/ch-f-CORNER,
# the machine loaded, load average 7 to 9), 107 / 116 / 239 s for commit d840240 earlier the same
# night (build/me/ch-base-CORNER): single runs that the load moved by up to 1.5 times (the ff
# sweep's deck 39 to 67 s in three runs of the same deck), so the pairs above are the measure.
# What was tried and not taken (source stepping for the operating points): note
# "Characterisation: runs past their last read, and operating points dearer than their runs".

source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval char {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable fref 100e6
    # the loop's band and pump words: benches/loop.sp's preset (at N = 8), read from its .param
    # lines by char::loop_param below
    variable band_loop
    variable icpi_loop
    variable icpp_loop
    variable istep 50e-6
    # an operating-point run: the cycles before the step from op_settle after time 0 (VC started
    # from the sweep's VC for that VINT by the .ic), and at least op_post after it
    variable op_settle 8e-9
    variable op_post 14e-9
    variable op_post_cycles 6.0
    # the R_OP points besides the operating points: band_loop at these VINT (V), and the
    # rop_target point (Hz) of band_loop (or of the nearest band whose sweep reaches it), all with
    # the divider at rop_n
    variable rop_vints {0.95 1.1 1.25}
    variable rop_target 800e6
    variable rop_n 8
    # the PFD runs of q0 against VINT: VINT points (V), the words, the run's end and largest step
    # (s) and the REF cycles measured
    variable q0_vints {0.95 1.025 1.1 1.175 1.25}
    # (q0_icpi, q0_icpp: the loop's words, set below from benches/loop.sp; ICPI = ICPP = 12 until
    # the integral legs doubled, when ICPI 12 ran the integral pump at twice the loop's current)
    variable q0_icpi
    variable q0_icpp
    variable q0_tstop 17.02e-9
    variable q0_tmax 100e-12
    variable q0_cycles {1 1}
    # the PFD run at the loop's words: its end, largest step and REF cycles (first and last: edge
    # 1 alone, as the q0 runs); both PFD decks bound their step by the local truncation error with
    # trtol = pfd_trtol, so that the steps are fine at the edges alone
    variable pfd_tstop 17.02e-9
    variable pfd_tmax 100e-12
    variable pfd_cycles {1 1}
    variable pfd_trtol 0.01
    # the reset run: it stops once VINT passes rst_stop of its level (63.2% comes within 6 ns of
    # VINT_RST at every corner), or at rst_tstop
    variable rst_stop 0.7
    variable rst_tstop 40e-9
    # the kick runs (char::run's optional measurement kick): at the N = kick_n operating point,
    # pulses of +-I_P (the proportional pump's current at N = kick_n's words) into VC, kick_width
    # long between their mid-edges, edges kick_edge; VC's mean over the last kick_win of the top
    variable kick_n 8
    variable kick_width 10e-9
    variable kick_edge 0.1e-9
    variable kick_win 2e-9
    # the kick run ends kick_past into the pulse's falling edge, past the window's end (where that
    # edge starts): the wave up to there is that of a run to the edge's end
    variable kick_past 0.02e-9
    variable pool_event {}
}

# The value of NAME on benches/loop.sp's .param lines, as written: the loop deck states its preset
# once, and the characterisation (its band and pump words) and the loop bench (its times) read it
# here.
proc char::loop_param {name} {
    variable root
    set path [file join $root benches loop.sp]
    set f [open $path]; set text [read $f]; close $f
    set found [regexp -all -inline -line "^\\.param .*\\m$name=(\\S+)" $text]
    if {[llength $found] != 2} {
        return -code error "char: $path has [expr {[llength $found] / 2}] .param values of $name (one expected)"
    }
    return [lindex $found 1]
}
set char::band_loop [char::loop_param band]
set char::icpi_loop [char::loop_param icpi]
set char::icpp_loop [char::loop_param icpp]
foreach char::w [list $char::band_loop $char::icpi_loop $char::icpp_loop] {
    if {![string is integer -strict $char::w]} { error "char: benches/loop.sp's preset code \"$char::w\" is not a whole number" }
}
# the q0 runs at the loop's words (the pump table's N = 8 row, which benches/loop.sp presets): the
# model's zero-skew charges are those of the pumps at the currents that the loop runs
set char::q0_icpi $char::icpi_loop
set char::q0_icpp $char::icpp_loop

proc char::fail {msg} {
    return -code error -errorcode {CHAR FAULT} "char: $msg"
}

# ---------------------------------------------------------------- numbers

proc char::isnum {v} {
    variable num
    return [expr {[regexp "^$num\$" $v] && [string is double -strict $v]}]
}

proc char::mean {xs} {
    if {[llength $xs] == 0} {
        fail "mean of an empty list"
    }
    set s 0.0
    foreach x $xs {
        set s [expr {$s + $x}]
    }
    return [expr {$s / [llength $xs]}]
}

# XS strictly ascending, of equal length with YS (at least 2 points).
proc char::check_xy {xs ys what} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        fail "$what: [llength $xs] abscissae and [llength $ys] values (at least 2 of each, equal counts)"
    }
    foreach v [concat $xs $ys] {
        if {![string is double -strict $v]} {
            fail "$what: \"$v\" is not a number"
        }
    }
    set prev {}
    foreach x $xs {
        if {$prev ne {} && !($x > $prev)} {
            fail "$what: abscissae not strictly ascending ($prev then $x)"
        }
        set prev $x
    }
}

# Linear interpolation of YS(XS) at X; X must lie within [first, last] of XS.
proc char::interp {xs ys x {what "interpolation"}} {
    check_xy $xs $ys $what
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail "$what: $x lies outside [lindex $xs 0] .. [lindex $xs end]"
    }
    set n [llength $xs]
    for {set i 0} {$i < $n - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        if {$x <= $x1} {
            set y0 [lindex $ys $i]
            set y1 [lindex $ys [expr {$i + 1}]]
            return [expr {$y0 + (double($x) - $x0) * ($y1 - $y0) / (double($x1) - $x0)}]
        }
    }
    return [expr {double([lindex $ys end])}]
}

# X for which YS(XS) = Y by linear interpolation; YS must rise strictly and Y lie within it.
proc char::inverse {xs ys y {what "inverse interpolation"}} {
    check_xy $xs $ys $what
    set prev {}
    foreach v $ys {
        if {$prev ne {} && !($v > $prev)} {
            fail "$what: values do not rise strictly ($prev then $v)"
        }
        set prev $v
    }
    if {$y < [lindex $ys 0] || $y > [lindex $ys end]} {
        fail "$what: $y lies outside [lindex $ys 0] .. [lindex $ys end]"
    }
    return [interp $ys $xs $y $what]
}

# The slope at X of the quadratic through the three points of XS, YS nearest X (at least three
# points; X within the span).
proc char::deriv3 {xs ys x {what "slope"}} {
    check_xy $xs $ys $what
    set n [llength $xs]
    if {$n < 3} {
        fail "$what: $n points, at least 3 needed"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail "$what: $x lies outside [lindex $xs 0] .. [lindex $xs end]"
    }
    # the three consecutive points whose centre is nearest x
    set best 1
    set bd Inf
    for {set i 1} {$i < $n - 1} {incr i} {
        set d [expr {abs([lindex $xs $i] - $x)}]
        if {$d < $bd} {
            set bd $d
            set best $i
        }
    }
    lassign [lrange $xs [expr {$best - 1}] [expr {$best + 1}]] x0 x1 x2
    lassign [lrange $ys [expr {$best - 1}] [expr {$best + 1}]] y0 y1 y2
    # derivative of the Lagrange quadratic
    set d0 [expr {$y0 * ((2.0 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2)))}]
    set d1 [expr {$y1 * ((2.0 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2)))}]
    set d2 [expr {$y2 * ((2.0 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1)))}]
    return [expr {$d0 + $d1 + $d2}]
}

# VC for VINT = V from a band's sweep (VS ascending, VCS): linear interpolation within the sweep;
# outside it, V less the VINT - VC offset of the sweep's nearer end.
proc char::vc_law {vs vcs v} {
    check_xy $vs $vcs "VC law"
    if {$v < [lindex $vs 0]} {
        return [expr {$v - ([lindex $vs 0] - [lindex $vcs 0])}]
    }
    if {$v > [lindex $vs end]} {
        return [expr {$v - ([lindex $vs end] - [lindex $vcs end])}]
    }
    return [interp $vs $vcs $v "VC law"]
}

# The band (a key of OSC, a dict band -> {vint vc f}) whose frequency at VINT (interpolated) is
# nearest TARGET; on a tie the lower band code.
proc char::nearest_band {osc vint target} {
    set best {}
    set bd Inf
    foreach b [lsort -integer [dict keys $osc]] {
        set f [interp [dict get $osc $b vint] [dict get $osc $b f] $vint "band $b frequency at VINT = $vint V"]
        set d [expr {abs($f - $target)}]
        if {$d < $bd} {
            set bd $d
            set best $b
        }
    }
    if {$best eq {}} {
        fail "no band to choose from"
    }
    return $best
}

# ---------------------------------------------------------------- waveforms

# Crossings of VS(TS) through TH, linear interpolation: DIR rise (v0 < th <= v1) or fall
# (v0 > th >= v1).
proc char::crossings {ts vs th dir} {
    if {$dir ni {rise fall}} {
        fail "crossing direction \"$dir\" is not rise or fall"
    }
    set out {}
    set t0 [lindex $ts 0]
    set v0 [lindex $vs 0]
    foreach t1 [lrange $ts 1 end] v1 [lrange $vs 1 end] {
        if {($dir eq "rise" && $v0 < $th && $v1 >= $th) || ($dir eq "fall" && $v0 > $th && $v1 <= $th)} {
            lappend out [expr {$t0 + (double($th) - $v0) * ($t1 - $t0) / (double($v1) - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# The value of VS(TS) at T by linear interpolation (T within the span).
proc char::value_at {ts vs t} {
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
        fail "time $t s lies outside the waveform ([lindex $ts 0] .. [lindex $ts end] s)"
    }
    set n [llength $ts]
    # binary search for the last index with ts <= t
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set t0 [lindex $ts $lo]
    set t1 [lindex $ts $hi]
    set v0 [lindex $vs $lo]
    set v1 [lindex $vs $hi]
    if {$t1 == $t0} {
        return [expr {double($v1)}]
    }
    return [expr {$v0 + (double($t) - $t0) * ($v1 - $v0) / (double($t1) - $t0)}]
}

# The integral of VS(TS) from A to B (trapezoids; the waveform linear between its points).
proc char::integral {ts vs a b} {
    if {!($b > $a)} {
        fail "integration window $a .. $b s is empty"
    }
    set va [value_at $ts $vs $a]
    set vb [value_at $ts $vs $b]
    set s 0.0
    set tp $a
    set vp $va
    foreach t $ts v $vs {
        if {$t <= $a} {
            continue
        }
        if {$t >= $b} {
            break
        }
        set s [expr {$s + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    return [expr {$s + 0.5 * ($vb + $vp) * ($b - $tp)}]
}

proc char::window_mean {ts vs a b} {
    return [expr {[integral $ts $vs $a $b] / ($b - $a)}]
}

# Whole cycles between consecutive EDGES that lie within [A, B]: a list of {t0 t1 mean}.
proc char::cycles {ts vs edges a b} {
    set sel {}
    foreach e $edges {
        if {$e >= $a && $e <= $b} {
            lappend sel $e
        }
    }
    set out {}
    foreach t0 [lrange $sel 0 end-1] t1 [lrange $sel 1 end] {
        lappend out [list $t0 $t1 [window_mean $ts $vs $t0 $t1]]
    }
    return $out
}

# Least-squares fit of cycle means to m = a + b g(tau), g the mean of exp(-(t - TS)/tau) over the
# cycle: for each tau, a and b by linear least squares; tau by a log-spaced search and a golden
# section refinement, over [TMIN, TMAX]. CYCLES: {t0 t1 mean}, every t0 >= TS. Returns a dict
# a b tau rms.
proc char::fit_step {cycles tstep {tmin 2e-11} {tmax 1e-7}} {
    if {[llength $cycles] < 4} {
        fail "step fit: [llength $cycles] cycles after the step, at least 4 needed"
    }
    foreach c $cycles {
        if {[llength $c] != 3} {
            fail "step fit: cycle \"$c\" is not {t0 t1 mean}"
        }
        lassign $c t0 t1 m
        if {$t0 < $tstep || !($t1 > $t0)} {
            fail "step fit: cycle $t0 .. $t1 s does not lie after the step at $tstep s"
        }
    }
    set lo [expr {log($tmin)}]
    set hi [expr {log($tmax)}]
    set nstep 60
    set best {}
    set bs Inf
    for {set i 0} {$i <= $nstep} {incr i} {
        set lt [expr {$lo + ($hi - $lo) * $i / double($nstep)}]
        set r [fit_step_at $cycles $tstep [expr {exp($lt)}]]
        if {[dict get $r sse] < $bs} {
            set bs [dict get $r sse]
            set best $i
        }
    }
    set h [expr {($hi - $lo) / double($nstep)}]
    set a [expr {$lo + $h * max($best - 1, 0)}]
    set b [expr {$lo + $h * min($best + 1, $nstep)}]
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $g * ($b - $a)}]
    set d [expr {$a + $g * ($b - $a)}]
    set fc [dict get [fit_step_at $cycles $tstep [expr {exp($c)}]] sse]
    set fd [dict get [fit_step_at $cycles $tstep [expr {exp($d)}]] sse]
    for {set k 0} {$k < 80} {incr k} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $g * ($b - $a)}]
            set fc [dict get [fit_step_at $cycles $tstep [expr {exp($c)}]] sse]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $g * ($b - $a)}]
            set fd [dict get [fit_step_at $cycles $tstep [expr {exp($d)}]] sse]
        }
    }
    set tau [expr {exp(0.5 * ($a + $b))}]
    if {$tau < 1.01 * $tmin || $tau > 0.99 * $tmax} {
        fail "step fit: tau = $tau s lies at the end of the search span $tmin .. $tmax s"
    }
    set r [fit_step_at $cycles $tstep $tau]
    return [dict create a [dict get $r a] b [dict get $r b] tau $tau \
        rms [expr {sqrt([dict get $r sse] / [llength $cycles])}]]
}

proc char::fit_step_at {cycles tstep tau} {
    set n 0
    set sg 0.0
    set sgg 0.0
    set sm 0.0
    set sgm 0.0
    set gs {}
    foreach c $cycles {
        lassign $c t0 t1 m
        set g [expr {$tau / ($t1 - $t0) * (exp(-($t0 - $tstep) / $tau) - exp(-($t1 - $tstep) / $tau))}]
        lappend gs $g
        incr n
        set sg [expr {$sg + $g}]
        set sgg [expr {$sgg + $g * $g}]
        set sm [expr {$sm + $m}]
        set sgm [expr {$sgm + $g * $m}]
    }
    set det [expr {$n * $sgg - $sg * $sg}]
    if {abs($det) < 1e-30} {
        set a [expr {$sm / $n}]
        set b 0.0
    } else {
        set b [expr {($n * $sgm - $sg * $sm) / $det}]
        set a [expr {($sm - $b * $sg) / $n}]
    }
    set sse 0.0
    foreach c $cycles g $gs {
        set e [expr {[lindex $c 2] - $a - $b * $g}]
        set sse [expr {$sse + $e * $e}]
    }
    return [dict create a $a b $b sse $sse]
}

# Pulse widths: each rising crossing of the signal in [A, B] to its next falling crossing.
proc char::pulse_widths {ts vs th a b} {
    set rises [crossings $ts $vs $th rise]
    set falls [crossings $ts $vs $th fall]
    set out {}
    foreach r $rises {
        if {$r < $a || $r > $b} {
            continue
        }
        set f {}
        foreach x $falls {
            if {$x > $r} {
                set f $x
                break
            }
        }
        if {$f eq {}} {
            fail "a pulse rising at $r s does not fall before the end of the run"
        }
        lappend out [expr {$f - $r}]
    }
    return $out
}

# Skews of a true signal P and its complement Q: for each crossing of P in [A, B] (both
# directions), t(Q's opposite crossing nearest it) - t(P's crossing). Returns {rise_skews fall_skews}
# (by P's direction).
proc char::skews {ts ps qs th a b} {
    set out {}
    foreach {pd qd} {rise fall fall rise} {
        set qx [crossings $ts $qs $th $qd]
        set list {}
        foreach t [crossings $ts $ps $th $pd] {
            if {$t < $a || $t > $b} {
                continue
            }
            set best {}
            foreach q $qx {
                if {$best eq {} || abs($q - $t) < abs($best - $t)} {
                    set best $q
                }
            }
            if {$best eq {}} {
                fail "no $qd crossing of the complement near $t s"
            }
            lappend list [expr {$best - $t}]
        }
        lappend out $list
    }
    return $out
}

# ---------------------------------------------------------------- files

proc char::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what: no readable file $path"
    }
    set f [open $path r]
    try {
        return [read $f]
    } finally {
        close $f
    }
}

# The oscillator table "band vint vc f_mhz": a dict band -> {vint {..} vc {..} f {.. Hz}}, each
# band's rows in VINT order as written (which must ascend strictly), at least MINPTS rows a band,
# bands 0..7 all present, VC between 0 and VINT, f > 0.
proc char::read_table {path {minpts 6}} {
    set text [read_text $path "oscillator table"]
    set lines {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        if {[string trim $line] ne ""} {
            lappend lines [list $lineno [string trim $line]]
        }
    }
    if {[llength $lines] == 0} {
        fail "$path: empty oscillator table"
    }
    lassign [lindex $lines 0] ln head
    if {[regexp -all -inline {\S+} $head] ne {band vint vc f_mhz}} {
        fail "$path:$ln: header \"$head\" is not \"band vint vc f_mhz\""
    }
    set osc {}
    foreach item [lrange $lines 1 end] {
        lassign $item ln line
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 4} {
            fail "$path:$ln: [llength $w] values where 4 are needed: $line"
        }
        lassign $w b v vc f
        if {![string is integer -strict $b] || $b < 0 || $b > 7} {
            fail "$path:$ln: band \"$b\" is not 0..7"
        }
        foreach x [list $v $vc $f] {
            if {![isnum $x]} {
                fail "$path:$ln: \"$x\" is not a number"
            }
        }
        if {!($f > 0)} {
            fail "$path:$ln: frequency $f MHz is not positive (a failed measurement)"
        }
        # VC may sit a little above VINT: ebb_vreg's feed-forward current can exceed the ring's at
        # the cold low end of the range (the amplifier then sinks the difference); 0.1 V above is a
        # failed measurement
        if {!($vc > 0) || !($vc < $v + 0.1)} {
            fail "$path:$ln: VC = $vc V does not lie between 0 and VINT + 0.1 V = [expr {$v + 0.1}] V (a failed measurement)"
        }
        if {![dict exists $osc $b]} {
            dict set osc $b [dict create vint {} vc {} f {}]
        }
        set vs [dict get $osc $b vint]
        if {[llength $vs] > 0 && !($v > [lindex $vs end])} {
            fail "$path:$ln: band $b: VINT $v V does not ascend (after [lindex $vs end] V)"
        }
        set e [dict get $osc $b]
        dict lappend e vint [expr {double($v)}]
        dict lappend e vc [expr {double($vc)}]
        dict lappend e f [expr {$f * 1e6}]
        dict set osc $b $e
    }
    for {set b 0} {$b < 8} {incr b} {
        if {![dict exists $osc $b]} {
            fail "$path: no rows for band $b"
        }
        set n [llength [dict get $osc $b vint]]
        if {$n < $minpts} {
            fail "$path: band $b has $n rows, at least $minpts needed"
        }
    }
    return $osc
}

# "name value" lines (a result file the decks write): a dict; every name in NAMES must appear
# once, each value a number.
proc char::read_values {path names} {
    set text [read_text $path "result file"]
    set out {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} {
            continue
        }
        if {[llength $w] != 2 || ![isnum [lindex $w 1]]} {
            fail "$path:$lineno: not \"name number\": [string trim $line]"
        }
        if {[dict exists $out [lindex $w 0]]} {
            fail "$path:$lineno: [lindex $w 0] given twice"
        }
        dict set out [lindex $w 0] [expr {double([lindex $w 1])}]
    }
    foreach n $names {
        if {![dict exists $out $n]} {
            fail "$path: no value for $n"
        }
    }
    return $out
}

# The pump table "vint w dir i_int i_prop" (dir up or dn, currents as the held sources read them):
# a dict with keys "vint w dir" -> {i_int i_prop} (magnitudes). Every VINT of VINTS, word 1..15
# and direction must appear exactly once.
proc char::read_pumps {path vints} {
    set text [read_text $path "pump table"]
    set out {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} {
            continue
        }
        if {[llength $w] != 5} {
            fail "$path:$lineno: [llength $w] values where 5 are needed: [string trim $line]"
        }
        lassign $w k word dir ii ip
        if {![string is integer -strict $k] || $k < 0 || $k >= [llength $vints]} {
            fail "$path:$lineno: VINT index \"$k\" is not 0..[expr {[llength $vints] - 1}]"
        }
        if {![string is integer -strict $word] || $word < 1 || $word > 15} {
            fail "$path:$lineno: word \"$word\" is not 1..15"
        }
        if {$dir ni {up dn}} {
            fail "$path:$lineno: direction \"$dir\" is not up or dn"
        }
        if {![isnum $ii] || ![isnum $ip]} {
            fail "$path:$lineno: not a number in: [string trim $line]"
        }
        set key [list $k $word $dir]
        if {[dict exists $out $key]} {
            fail "$path:$lineno: VINT index $k, word $word, $dir given twice"
        }
        dict set out $key [list [expr {abs($ii)}] [expr {abs($ip)}]]
    }
    for {set k 0} {$k < [llength $vints]} {incr k} {
        for {set word 1} {$word <= 15} {incr word} {
            foreach dir {up dn} {
                if {![dict exists $out [list $k $word $dir]]} {
                    fail "$path: no row for VINT [lindex $vints $k] V, word $word, $dir"
                }
            }
        }
    }
    return $out
}

# Lines of an ngspice log that say something failed.
proc char::log_errors {text} {
    set bad {}
    foreach line [split $text "\n"] {
        # a continuation method's note: the next method's outcome is what counts (its failure
        # prints an error line of its own)
        if {[regexp -nocase {^\s*warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {error|fail|abort|too small|singular|no such|unknown|undefined|not found|cannot|can't|could not} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# ---------------------------------------------------------------- decks

# The body of the .subckt ebb_pll_core in PATH, continuation lines joined: a list of lines.
proc char::core_body {path} {
    set text [read_text $path "the core's SPICE level"]
    set joined {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set body {}
    set in 0
    foreach line $joined {
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+ebb_pll_core\s} $l]} {
            set in 1
            continue
        }
        if {$in && [regexp -nocase {^\.ends} $l]} {
            return $body
        }
        if {$in && $l ne "" && ![string match {\**} $l]} {
            lappend body $l
        }
    }
    fail "$path: no complete .subckt ebb_pll_core"
}

# The nets of an instance line (X...: the words between the name and the subckt name, parameters
# dropped; C...: its two nodes).
proc char::line_nets {line} {
    set w [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $w 0]]} {
        set pos {}
        foreach t [lrange $w 1 end] {
            if {[string first = $t] < 0} {
                lappend pos $t
            }
        }
        return [lrange $pos 0 end-1]
    }
    return [lrange $w 1 2]
}

# A subckt NAME PORTS holding the core's instance lines INSTANCES and its Cwire_ lines on NETS,
# from the core's BODY. Every net of an instance must be a port or in INTERNAL; every instance
# must be found once.
proc char::core_part {body name ports instances internal nets} {
    set out ".subckt $name [join $ports]\n"
    set allowed [string toupper [concat $ports $internal]]
    foreach inst $instances {
        set found {}
        foreach line $body {
            if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $inst]} {
                lappend found $line
            }
        }
        if {[llength $found] != 1} {
            fail "the core holds [llength $found] instances named $inst (one expected)"
        }
        set line [lindex $found 0]
        foreach n [line_nets $line] {
            if {[string toupper $n] ni $allowed} {
                fail "the core's $inst uses net $n, which the bench's part of the core does not provide"
            }
        }
        append out "$line\n"
    }
    set up [string toupper $nets]
    foreach line $body {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase cwire_* [lindex $w 0]] && [string toupper [lindex $w 1]] in $up} {
            append out "$line\n"
        }
    }
    append out ".ends $name\n"
    return $out
}

proc char::fmt {v} {
    return [format %.6g $v]
}

# The includes every deck starts with: header, netlist, the root buffer's kit cell.
proc char::includes {ctx {levels {}}} {
    variable root
    set s ".include [dict get $ctx header]\n.include [dict get $ctx netlist]\n"
    append s ".include [dict get $ctx clkbuf]\n"
    foreach l $levels {
        append s ".include [file join $root spice $l]\n"
    }
    return $s
}

# benches/vco.sp's text as a deck here: its .include $ROOT/build/xschem/... and build/vco/... lines replaced by
# the includes (header, netlist, root buffer), $ROOT by the project's root, its .param vdd dropped.
proc char::vco_deck {text ctx} {
    variable root
    set out {}
    set nx 0
    set nvdd 0
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+\$ROOT/build/(xschem|vco)/} $line]} {
            if {$nx == 0} {
                append out "* the corner's models and parameters, the leaf cells, the root buffer's kit cell\n"
                append out [includes $ctx]
            }
            incr nx
            continue
        }
        if {[regexp {^\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            incr nvdd
            append out "* (.param vdd: from the corner's header)\n"
            continue
        }
        append out "[string map [list {$ROOT} $root] $line]\n"
    }
    if {$nx == 0} {
        fail "benches/vco.sp: no .include \$ROOT/build/xschem/ line to replace"
    }
    if {$nvdd != 1} {
        fail "benches/vco.sp: $nvdd lines \".param vdd=...\" (one expected)"
    }
    if {[string first {$ROOT} $out] >= 0 || [string first {build/xschem} $out] >= 0
        || [string first {build/vco/} $out] >= 0} {
        fail "benches/vco.sp: a \$ROOT, build/xschem or build/vco reference is left in the deck"
    }
    return $out
}

# Bench sources for a code's bits through 1 kohm: NAMES (LSB first), CODE, and the source
# prefix.
proc char::bit_sources {prefix nets code vdd} {
    set s ""
    set i 0
    foreach net $nets {
        set bit [expr {($code >> $i) & 1}]
        append s "V$prefix$i ${net}_s 0 [fmt [expr {$bit * $vdd}]]\nR$prefix$i ${net}_s $net 1k\n"
        incr i
    }
    return $s
}

# The whole core with its control pins from bench sources (1 kohm), REF low through 50 ohm, and
# CLK_OUT loaded by the root buffer and 200 fF of tree.
proc char::core_bench {ctx} {
    variable band_loop
    variable icpi_loop
    variable icpp_loop
    set vdd [dict get $ctx vdd]
    set s "Vsup vdd_ip 0 {vdd}\nVbench vddb 0 {vdd}\n"
    append s "Vrefs refs 0 0\nRref refs ref 50\n"
    append s [bit_sources b {b0 b1 b2} $band_loop $vdd]
    append s [bit_sources i {icpi0 icpi1 icpi2 icpi3} $icpi_loop $vdd]
    append s [bit_sources p {icpp0 icpp1 icpp2 icpp3} $icpp_loop $vdd]
    append s [bit_sources n {n0 n1 n2 n3} 8 $vdd]
    append s "Vens ens 0 0\nRen ens pfd_en 1k\n"
    append s "xdut vdd_ip 0 ref pfd_en vint_rst n0 n1 n2 n3 b0 b1 b2\n"
    append s "+ icpi0 icpi1 icpi2 icpi3 icpp0 icpp1 icpp2 icpp3 clk_out fb vint ebb_pll_core\n"
    append s "xroot clk_out 0 0 vddb vddb tree char_clkbuf_16_joined\nCtree tree 0 200f\n"
    return $s
}

proc char::deck_rst {ctx} {
    variable rst_tstop
    variable rst_stop
    set vdd [dict get $ctx vdd]
    set s "* char: VINT's reset level and reset time (the whole core, PFD_EN low)\n"
    append s [includes $ctx {ebb_pll_core.spice}]
    append s [core_bench $ctx]
    append s "* VINT_RST: a DC source (high for the operating point, then 0) in series with a step at 1 ns\n"
    append s "Vrsta rsts rstm 0\nVrstb rstm 0 pwl(0 0 1n 0 1.1n [fmt $vdd])\nRrst rsts vint_rst 1k\n"
    append s ".ic v(vint)=0\n.options method=trap klu\n"
    append s "* what the run reads, and nothing else\n.save v(vint) v(vint_rst)\n"
    append s ".control\nset num_threads=1\n"
    append s "alter vrsta dc = [fmt $vdd]\nop\nlet vr = v(vint)\nset vrs = \$&vr\necho vint_rst \$vrs > rst.txt\n"
    append s "* the run stops once VINT passes rst_stop of its level (past the 63.2% that tau_rst reads)\n"
    append s "let vst = [fmt $rst_stop]*vr\nset vsts = \$&vst\nstop when v(vint) > \$vsts\n"
    append s "alter vrsta dc = 0\ntran 20p [fmt $rst_tstop] 0 50p\n"
    append s "set wr_singlescale\nset wr_vecnames\nwrdata rst_wave.txt v(vint) v(vint_rst)\n.endc\n.end\n"
    return $s
}

proc char::deck_cint {ctx} {
    set vlo [dict get $ctx vint_lo]
    set vhi [dict get $ctx vint_hi]
    set v0 [expr {0.5 * ($vlo + $vhi) - 0.05}]
    set s "* char: C_INT, the capacitance on VINT (the whole core, VINT_RST and PFD_EN low)\n"
    append s [includes $ctx {ebb_pll_core.spice}]
    append s [core_bench $ctx]
    append s "Vrsts rsts 0 0\nRrst rsts vint_rst 1k\n"
    append s "* 800 uA into VINT from 4 ns to 9 ns (0.1 ns edges): 4 pC\n"
    append s "Iint 0 vint pwl(0 0 4n 0 4.1n 800u 9n 800u 9.1n 0)\n"
    append s ".ic v(vint)=[fmt $v0] v(xdut.p1)=0\n.options method=trap klu\n"
    append s ".control\nset num_threads=1\ntran 25p 15n 0 25p\n"
    append s "set wr_singlescale\nset wr_vecnames\nwrdata cint_wave.txt v(vint)\n.endc\n.end\n"
    return $s
}

# The reset run and the C_INT run (deck_rst's and deck_cint's, as they are alone) in one deck of the
# whole core: the circuit loaded once. Both runs' bench sources are in it, each idle in the other
# run with its breakpoints past that run's end (VINT_RST's step at 1 ns in the reset run, the
# 800 uA into VINT from 4 ns in the C_INT run; alterparam and reset between them); the .ic holds
# P1 at 0 in both (the reset run alone had no .ic on P1: at VINT = 0 the ring is off and P1 sits
# at 0 V, and the reset run's figures are the same within 2e-6, build/me/model-2 against
# build/me/model-1 at tt). rst.txt, rst_wave.txt and cint_wave.txt as the two decks write them.
proc char::deck_core {ctx} {
    variable rst_tstop
    variable rst_stop
    set vdd [dict get $ctx vdd]
    set v0 [expr {0.5 * ([dict get $ctx vint_lo] + [dict get $ctx vint_hi]) - 0.05}]
    set s "* char: VINT's reset level and reset time, then C_INT (the whole core, PFD_EN low)\n"
    append s [includes $ctx {ebb_pll_core.spice}]
    append s [core_bench $ctx]
    append s "* the runs' settings: VINT's start, the reset step's time, the current's start and level\n"
    append s ".param vic=0 trs=1n tis=1 iis=0\n"
    append s "* VINT_RST: a DC source (high for the operating point, then 0) in series with a step at trs\n"
    append s "Vrsta rsts rstm 0\nVrstb rstm 0 pwl(0 0 {trs} 0 {trs + 0.1n} [fmt $vdd])\nRrst rsts vint_rst 1k\n"
    append s "* iis into VINT from tis for 5 ns (0.1 ns edges): 4 pC at 800 uA\n"
    append s "Iint 0 vint pwl(0 0 {tis} 0 {tis + 0.1n} {iis} {tis + 5n} {iis} {tis + 5.1n} 0)\n"
    append s ".ic v(vint)={vic} v(xdut.p1)=0\n.options method=trap klu\n"
    append s "* what the runs read, and nothing else\n.save v(vint) v(vint_rst)\n"
    append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append s "* the reset run\n"
    append s "alter vrsta dc = [fmt $vdd]\nop\nlet vr = v(vint)\nset vrs = \$&vr\necho vint_rst \$vrs > rst.txt\n"
    append s "* it stops once VINT passes rst_stop of its level (past the 63.2% that tau_rst reads)\n"
    append s "let vst = [fmt $rst_stop]*vr\nset vsts = \$&vst\nstop when v(vint) > \$vsts\n"
    append s "alter vrsta dc = 0\ntran 20p [fmt $rst_tstop] 0 50p\n"
    append s "wrdata rst_wave.txt v(vint) v(vint_rst)\n"
    append s "* the C_INT run (delete all: the stop condition goes)\n"
    append s "delete all\ndestroy all\n"
    append s "alterparam vic = [fmt $v0]\nalterparam trs = 1\nalterparam tis = 4n\nalterparam iis = 800u\nreset\n"
    append s "tran 25p 15n 0 25p\n"
    append s "wrdata cint_wave.txt v(vint)\n.endc\n.end\n"
    return $s
}

proc char::parse_core {ctx dir results} {
    return [dict create rst [parse_rst $ctx $dir $results] cint [parse_cint $ctx $dir $results]]
}

# The times of an operating-point run at frequency F: {A TSTEP TEND}: the cycles before the step
# from A (14 ns: VC settled from the operating point within about 0.2% of the step) to TSTEP
# (at least 8 ns and 8 cycles later), the step at TSTEP (its edge 0.1 ns), the end at least 20 ns
# and 10 cycles after it.
proc char::op_times {f} {
    variable op_settle
    variable op_post
    variable op_post_cycles
    set a $op_settle
    set ts [expr {$a + max(8e-9, 8.0 / $f)}]
    set ts [expr {round($ts * 1e11) / 1e11}]
    set te [expr {$ts + max($op_post, $op_post_cycles / $f)}]
    set te [expr {round($te * 1e11) / 1e11}]
    return [list $a $ts $te]
}

# One operating point: band B, N, VINT V0 (VC near VC0), target frequency F; STEP 0: no step, the
# run ends at the step's time (pass 1). A deck of its own (its wave op_wave.txt).
proc char::deck_op {ctx n b v0 vc0 f {step 1}} {
    return [deck_ops $ctx [list [dict create name {} n $n b $b v0 $v0 vc0 $vc0 f $f step $step]]]
}

# Operating points SPECS (dicts name n b v0 vc0 f step, as deck_op's arguments) run in turn in one
# deck: the circuit once, each run's VINT, VC start and step set by alterparam and reset, its band
# and N bits by alter; run NAME's wave is NAME_op_wave.txt (op_wave.txt for an empty NAME).
proc char::deck_ops {ctx specs} {
    variable istep
    set vdd [dict get $ctx vdd]
    set runs {}
    foreach sp $specs {
        dict with sp {
            lassign [op_times $f] ta ts te
            set tmax [expr {1.0 / (50.0 * $f)}]
            if {$step} {
                set i $istep
            } else {
                set te $ts
                # no step: its time lies past the run's end, so that it adds no breakpoint
                set ts 1.0
                set i 0
            }
            set wave [expr {$name eq {} ? "op_wave.txt" : "${name}_op_wave.txt"}]
            set run [dict create n $n b $b v0 $v0 vc0 $vc0 ts $ts i $i te $te tmax $tmax wave $wave tk 1.0 ik 0]
            if {[info exists kick]} {
                # a kick run (char::kick_spec): no step; the pulse at the step's time, the run to
                # kick_past into its falling edge
                if {$step || !([string is double -strict $kick] && $kick != 0)} {
                    fail "operating-point run $name: a kick of \"$kick\" A with step $step (a nonzero current and no step expected)"
                }
                lassign [kick_times $f] - tk te
                dict set run tk $tk
                dict set run ik $kick
                dict set run te $te
            }
            lappend runs $run
        }
    }
    set kicks [llength [lsearch -all -not -exact [lmap r $runs {expr {[dict get $r ik] != 0}}] 0]]
    set r0 [lindex $runs 0]
    set s "* char: operating point[expr {[llength $runs] > 1 ? "s" : ""}]"
    foreach r $runs {
        append s " N = [dict get $r n] (band [dict get $r b], VINT = [fmt [dict get $r v0]] V);"
    }
    append s " f, VC, R_OP and tau from a 50 uA step into VC[expr {$kicks ? "; the kick runs: a pulse of +-I_P into VC, no step" : ""}]\n"
    append s [includes $ctx]
    append s ".param v0=[fmt [dict get $r0 v0]] vc0=[fmt [dict get $r0 vc0]] tsp=[fmt [dict get $r0 ts]] isp=[fmt [dict get $r0 i]]\n"
    append s "Vvco vdd_vco 0 {vdd}\nVip vdd_ip 0 {vdd}\nVbench vddb 0 {vdd}\n"
    append s "Vvint vints 0 {v0}\nRvint vints vint 1k\n"
    append s [bit_sources b {b0 b1 b2} [dict get $r0 b] $vdd]
    append s "xvco vdd_vco 0 vint b0 b1 b2 p1 p2 p3 vc ebb_vco\n"
    append s "xbias vdd_ip 0 vdd_ip nb pb ebb_bias\nxbuf vdd_ip 0 p1 p2 nb clk_out ebb_outbuf\n"
    append s [bit_sources n {n0 n1 n2 n3} [dict get $r0 n] $vdd]
    append s "xdiv vdd_ip 0 clk_out n0 n1 n2 n3 fb ebb_div\nCfb fb 0 5f\n"
    append s "xroot clk_out 0 0 vddb vddb tree char_clkbuf_16_joined\nCtree tree 0 200f\n"
    append s "Istep 0 vc pwl(0 0 {tsp} 0 {tsp + 0.1n} {isp})\n"
    if {$kicks} {
        # the kick pulses' bench source (none in a deck without a kick run: that deck is as before)
        variable kick_width
        variable kick_edge
        set e [fmt $kick_edge]
        set top [fmt $kick_width]
        set fall [fmt [expr {$kick_width + $kick_edge}]]
        append s ".param tkp=[fmt [dict get $r0 tk]] ikp=[fmt [dict get $r0 ik]]\n"
        append s "Ikick 0 vc pwl(0 0 {tkp} 0 {tkp + $e} {ikp} {tkp + $top} {ikp} {tkp + $fall} 0)\n"
    }
    append s ".ic v(vc)={vc0} v(p1)=0\n.options method=trap klu\n.save v(clk_out) v(vc) v(vint) i(vvco)\n"
    append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set first 1
    foreach r $runs {
        if {!$first} {
            set pk {v0 v0 vc0 vc0 tsp ts isp i}
            if {$kicks} {
                lappend pk tkp tk ikp ik
            }
            foreach {p k} $pk {
                append s "alterparam $p = [fmt [dict get $r $k]]\n"
            }
            append s "reset\n"
            foreach {prefix code nbits} [list b [dict get $r b] 3 n [dict get $r n] 4] {
                for {set k 0} {$k < $nbits} {incr k} {
                    append s "alter v$prefix$k dc = [fmt [expr {(($code >> $k) & 1) * $vdd}]]\n"
                }
            }
        }
        append s "tran 10p [fmt [dict get $r te]] 0 [fmt [dict get $r tmax]]\n"
        append s "wrdata [dict get $r wave] v(clk_out) v(vc) v(vint) i(vvco)\n"
        if {!$first} {
            append s "destroy all\n"
        }
        set first 0
    }
    append s ".endc\n.end\n"
    return $s
}

proc char::pump_part {ctx} {
    variable root
    set body [core_body [file join $root spice ebb_pll_core.spice]]
    set words {ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3}
    return [core_part $body char_pumps [concat {VDD VSS UP UPB DN DNB VINT VC} $words] \
        {xdac xcpi xcpp} {IREF_I IREF_P} {UP UPB DN DNB IREF_I IREF_P VINT VC}]
}

proc char::pfd_part {ctx} {
    variable root
    set body [core_body [file join $root spice ebb_pll_core.spice]]
    set words {ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3}
    return [core_part $body char_pfd [concat {VDD VSS REF FB PFD_EN VINT VC} $words] \
        {xpfd xdac xcpi xcpp} {UP UPB DN DNB IREF_I IREF_P} {REF FB UP UPB DN DNB IREF_I IREF_P VINT VC}]
}

# DC operating points of the DAC and both pumps: VINTS (V), VCS (V, the proportional pump's
# output at each), every word 1..15 (both words equal), up on and down on.
proc char::deck_pumps {ctx vints vcs} {
    set vdd [dict get $ctx vdd]
    set s "* char: pump currents against VINT and the word (DAC and both pumps, DC)\n"
    append s [includes $ctx]
    append s [pump_part $ctx]
    append s "Vsup vdd_ip 0 {vdd}\nVvint vint 0 1\nVvc vc 0 1\n"
    foreach net {up upb dn dnb} {
        append s "V$net ${net}_s 0 0\nR$net ${net}_s $net 1k\n"
    }
    append s [bit_sources i {icpi0 icpi1 icpi2 icpi3} 0 $vdd]
    append s [bit_sources p {icpp0 icpp1 icpp2 icpp3} 0 $vdd]
    append s "xp vdd_ip 0 up upb dn dnb vint vc icpi0 icpi1 icpi2 icpi3 icpp0 icpp1 icpp2 icpp3 char_pumps\n"
    append s ".control\nset num_threads=1\necho > pumps.txt\n"
    set k 0
    foreach v $vints vc $vcs {
        append s "alter vvint dc = [fmt $v]\nalter vvc dc = [fmt $vc]\n"
        foreach dir {up dn} levels [list [list $vdd 0 0 $vdd] [list 0 $vdd $vdd 0]] {
            foreach net {up upb dn dnb} l $levels {
                append s "alter v$net dc = [fmt $l]\n"
            }
            for {set w 1} {$w <= 15} {incr w} {
                for {set i 0} {$i < 4} {incr i} {
                    set l [fmt [expr {(($w >> $i) & 1) * $vdd}]]
                    append s "alter vi$i dc = $l\nalter vp$i dc = $l\n"
                }
                append s "op\nlet ia = i(vvint)\nlet pa = i(vvc)\nset ias = \$&ia\nset pas = \$&pa\n"
                append s "echo $k $w $dir \$ias \$pas >> pumps.txt\ndestroy all\n"
            }
        }
        incr k
    }
    append s ".endc\n.end\n"
    return $s
}

# The PFD deck: VINT and VC held at VINT, VC; words ICPI, ICPP (default the loop's at N = 8); a
# transient to TSTOP with the largest step TMAX.
proc char::deck_pfd {ctx vint vc {icpi {}} {icpp {}} {tstop {}} {tmax {}}} {
    return [deck_pfds $ctx [list [dict create name {} vint $vint vc $vc]] $icpi $icpp $tstop $tmax]
}

# PFD runs SPECS (dicts name vint vc) in turn in one deck, the held VINT and VC sources set by
# alter between them; run NAME's wave is NAME_pfd_wave.txt (pfd_wave.txt for an empty NAME).
proc char::deck_pfds {ctx specs {icpi {}} {icpp {}} {tstop {}} {tmax {}}} {
    variable fref
    variable icpi_loop
    variable icpp_loop
    variable pfd_tstop
    variable pfd_tmax
    variable pfd_trtol
    if {$tstop eq {}} {
        set tstop $pfd_tstop
    }
    if {$tmax eq {}} {
        set tmax $pfd_tmax
    }
    if {$icpi eq {}} {
        set icpi $icpi_loop
    }
    if {$icpp eq {}} {
        set icpp $icpp_loop
    }
    set vdd [dict get $ctx vdd]
    set per [expr {1.0 / $fref}]
    set s "* char: PFD reset pulse, output skews and the pumps' charge per cycle at zero skew\n"
    append s [includes $ctx]
    append s [pfd_part $ctx]
    append s "Vsup vdd_ip 0 {vdd}\n"
    set pw [fmt [expr {0.5 * $per - 80e-12}]]
    append s "Vrefs refs 0 pulse(0 [fmt $vdd] 2n 80p 80p $pw [fmt $per])\nRref refs ref 50\n"
    append s "Vfbs fbs 0 pulse(0 [fmt $vdd] 2n 80p 80p $pw [fmt $per])\nRfb fbs fb 50\n"
    append s "Vens ens 0 [fmt $vdd]\nRen ens pfd_en 1k\n"
    set s0 [lindex $specs 0]
    append s "Vvint vint 0 [fmt [dict get $s0 vint]]\nVvc vc 0 [fmt [dict get $s0 vc]]\n"
    append s [bit_sources i {icpi0 icpi1 icpi2 icpi3} $icpi $vdd]
    append s [bit_sources p {icpp0 icpp1 icpp2 icpp3} $icpp $vdd]
    append s "xp vdd_ip 0 ref fb pfd_en vint vc icpi0 icpi1 icpi2 icpi3 icpp0 icpp1 icpp2 icpp3 char_pfd\n"
    append s ".options method=trap klu trtol=[fmt $pfd_trtol]\n"
    append s "* what the runs read, and nothing else\n.save v(xp.up) v(xp.upb) v(xp.dn) v(xp.dnb) i(vvint) i(vvc) v(ref)\n"
    append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set first 1
    foreach sp $specs {
        if {!$first} {
            append s "alter vvint dc = [fmt [dict get $sp vint]]\nalter vvc dc = [fmt [dict get $sp vc]]\n"
        }
        set name [dict get $sp name]
        set wave [expr {$name eq {} ? "pfd_wave.txt" : "${name}_pfd_wave.txt"}]
        append s "tran 2p [fmt $tstop] 0 [fmt $tmax]\n"
        append s "wrdata $wave v(xp.up) v(xp.upb) v(xp.dn) v(xp.dnb) i(vvint) i(vvc) v(ref)\ndestroy all\n"
        set first 0
    }
    append s ".endc\n.end\n"
    return $s
}

# ---------------------------------------------------------------- running decks

# Starts ngspice on TEXT in DIR/char_NAME; returns the job (a dict).
proc char::start {ctx name text} {
    set d [file join [dict get $ctx dir] char_$name]
    file delete -force $d
    file mkdir $d
    set deck [file join $d $name.sp]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set log [open [file join $d $name.log] w]
    set old [pwd]
    cd $d
    try {
        set ch [open |[list ngspice -b $name.sp 2>@1] r]
    } finally {
        cd $old
    }
    fconfigure $ch -blocking 0
    set job [dict create name $name dir $d chan $ch log $log]
    fileevent $ch readable [list char::on_output $name $ch $log]
    return $job
}

proc char::on_output {name ch log} {
    variable pool_event
    puts -nonewline $log [read $ch]
    if {[eof $ch]} {
        fileevent $ch readable {}
        set pool_event $name
    }
}

# Waits for its process's end; raises on a non-zero exit or an error line in the log.
proc char::finish {job} {
    set ch [dict get $job chan]
    fconfigure $ch -blocking 1
    set code [catch {close $ch} msg]
    close [dict get $job log]
    set name [dict get $job name]
    set logpath [file join [dict get $job dir] $name.log]
    if {$code} {
        fail "ngspice on $name.sp ended with an error ($msg); see $logpath"
    }
    set bad [log_errors [read_text $logpath "log of $name"]]
    if {[llength $bad] > 0} {
        fail "ngspice on $name.sp: [lindex $bad 0] (and [expr {[llength $bad] - 1}] more lines; see $logpath)"
    }
}

proc char::kill {job} {
    catch {fileevent [dict get $job chan] readable {}}
    foreach p [pid [dict get $job chan]] {
        catch {exec kill $p}
    }
    catch {fconfigure [dict get $job chan] -blocking 1}
    catch {close [dict get $job chan]}
    catch {close [dict get $job log]}
}

# Runs JOBS (a list of {name needs make parse ?members?}), WIDTH at a time: MAKE is called with the
# context and the results so far and returns the deck's text; PARSE with the context, the job's
# folder and the results, and returns the job's result. A job starts once every job it needs has
# its result. A MAKE that returns an empty text runs no deck: PARSE is called at once with an empty
# folder. A job with MEMBERS runs their decks as one (char::make_group) and its PARSE returns a
# dict member -> result: each member's result is stored under its own name.
# RESULTS: results known before (none in a run).
proc char::pool {ctx jobs width {results {}}} {
    variable pool_event
    set pending $jobs
    set running {}
    try {
        while {[llength $pending] > 0 || [dict size $running] > 0} {
            set still {}
            set done 0
            foreach j $pending {
                lassign $j name needs make parse members
                set ready [expr {[dict size $running] < $width}]
                foreach n $needs {
                    if {![dict exists $results $n]} {
                        set ready 0
                    }
                }
                if {$ready} {
                    set text [{*}$make $ctx $results]
                    if {$text eq ""} {
                        set results [store $results $name $members [{*}$parse $ctx {} $results]]
                        incr done
                    } else {
                        dict set running $name [list [start $ctx $name $text] $parse $members]
                    }
                } else {
                    lappend still $j
                }
            }
            set pending $still
            if {[dict size $running] == 0} {
                if {$done > 0} {
                    continue
                }
                if {[llength $pending] == 0} {
                    break
                }
                fail "jobs [join [lmap j $pending {lindex $j 0}] {, }] wait for results that no job gives"
            }
            set pool_event {}
            vwait ::char::pool_event
            set name $pool_event
            lassign [dict get $running $name] job parse members
            dict unset running $name
            finish $job
            set results [store $results $name $members [{*}$parse $ctx [dict get $job dir] $results]]
        }
    } on error {msg opts} {
        dict for {n r} $running {
            kill [lindex $r 0]
        }
        return -options $opts $msg
    }
    return $results
}

# RESULTS with job NAME's result R: under NAME, or, for a job with MEMBERS, each member's (R a dict
# member -> result holding every member).
proc char::store {results name members r} {
    if {[llength $members] == 0} {
        dict set results $name $r
        return $results
    }
    foreach m $members {
        if {![dict exists $r $m]} {
            fail "job $name gave no result for $m"
        }
        dict set results $m [dict get $r $m]
    }
    return $results
}

# A group job's deck: the members' runs in one deck. SPEC is called with each member's ARG, the
# context and the results, and returns its run (a deck_ops or a deck_pfds spec); KIND is ops or
# pfds (with the q0 runs' words, end and step).
proc char::make_group {kind spec names args ctx results} {
    set entries {}
    foreach m $names a $args {
        lappend entries [list $m $spec $a]
    }
    return [make_entries $kind $entries $ctx $results]
}

# A group job's deck from ENTRIES, each {member specproc arg}: the runs of members of one circuit
# whose specs differ in kind of run (the first passes with the R_OP points, the second passes with
# the rop_target point). A SPEC that returns an empty dict runs nothing in the deck (that member's
# parse is then called with no folder).
proc char::make_entries {kind entries ctx results} {
    variable q0_icpi
    variable q0_icpp
    variable q0_tstop
    variable q0_tmax
    set specs {}
    foreach e $entries {
        lassign $e m spec a
        set sp [{*}$spec $a $ctx $results]
        if {[dict size $sp] == 0} {
            continue
        }
        lappend specs [dict merge $sp [dict create name $m]]
    }
    if {[llength $specs] == 0} {
        fail "a group deck with no run"
    }
    if {$kind eq "ops"} {
        return [deck_ops $ctx $specs]
    }
    return [deck_pfds $ctx $specs $q0_icpi $q0_icpp $q0_tstop $q0_tmax]
}

# A group job's results: each member's wave file (NAME_WAVE in the group's folder DIR) moved to
# its own folder DIR/NAME/WAVE, and PARSE called with each member's ARG there.
proc char::parse_group {wave parse names args ctx dir results} {
    set entries {}
    foreach m $names a $args {
        lappend entries [list $m $parse $a]
    }
    return [parse_entries $wave $entries $ctx $dir $results]
}

# The same for ENTRIES, each {member parseproc arg}, in order; a member that ran nothing in the
# deck (no wave file, and its spec gave none: SKIP lists it) is parsed with an empty folder and the
# results so far, the group's earlier members' included.
proc char::parse_entries {wave entries ctx dir results {skip {}}} {
    set out {}
    foreach e $entries {
        lassign $e m parse a
        set from [file join $dir ${m}_$wave]
        if {$m in $skip} {
            if {[file exists $from]} {
                fail "the group deck in $dir ran $m, which it was to skip"
            }
            set r [{*}$parse $a $ctx {} [dict merge $results $out]]
        } else {
            set d [file join $dir $m]
            file mkdir $d
            if {![file isfile $from]} {
                fail "the group deck in $dir wrote no ${m}_$wave"
            }
            file rename -force $from [file join $d $wave]
            set r [{*}$parse $a $ctx $d [dict merge $results $out]]
        }
        dict set out $m $r
    }
    return $out
}

# ---------------------------------------------------------------- the stages

# The sweep's low end: the control range's (VINT_LO), or 5 mV under the reset level VINT_RST where
# that lies lower (VINT through the bench's 1 kohm reads a few uV off its source), so that the
# sweep holds the reset level, where the band search starts.
proc char::sweep_lo {vint_lo vint_rst} {
    foreach v [list $vint_lo $vint_rst] {
        if {![string is double -strict $v]} {
            fail "sweep's low end: \"$v\" is not a number"
        }
    }
    set v [expr {$vint_rst - 0.005}]
    if {$v < $vint_lo} {
        return [expr {round($v * 1e4) / 1e4}]
    }
    return [expr {double($vint_lo)}]
}

# benches/vco.sp as the characterisation's sweep deck (char::vco_deck), starting at VLO and
# writing the table alone: its lines "let vlo = 0.9" and "let figures = 1" (each once) set to VLO
# and 0 (no figures and no operating-point run: the operating points are measured here).
proc char::sweep_deck {text ctx vlo} {
    set out [vco_deck $text $ctx]
    foreach {line repl} [list {let vlo = 0.9} "let vlo = [fmt $vlo]" {let figures = 1} {let figures = 0}] {
        set n [regexp -all -line "^[string map {. \\.} $line]\s*$" $out]
        if {$n != 1} {
            fail "benches/vco.sp: $n lines \"$line\" (one expected)"
        }
        regsub -line "^[string map {. \\.} $line]\s*$" $out $repl out
    }
    return $out
}

proc char::make_sweep {ctx results} {
    variable root
    set vlo [sweep_lo [dict get $ctx vint_lo] [dict get $results rst vint_rst]]
    return [sweep_deck [read_text [file join $root benches vco.sp] "the oscillator bench"] $ctx $vlo]
}

proc char::parse_sweep {ctx dir results} {
    return [read_table [file join $dir vco_table.txt]]
}

proc char::parse_rst {ctx dir results} {
    set vr [dict get [read_values [file join $dir rst.txt] vint_rst] vint_rst]
    if {!($vr > 0.3) || !($vr < [dict get $ctx vdd])} {
        fail "VINT's reset level $vr V is not between 0.3 V and VDD"
    }
    set w [edges::read_wrdata [file join $dir rst_wave.txt]]
    set ts [edges::column $w time]
    set vint [edges::column $w v(vint)]
    set rst [edges::column $w v(vint_rst)]
    set half [expr {0.5 * [dict get $ctx vdd]}]
    set tr [crossings $ts $rst $half rise]
    if {[llength $tr] != 1} {
        fail "VINT_RST crosses VDD/2 rising [llength $tr] times in the reset run (once expected)"
    }
    set v0 [value_at $ts $vint [lindex $tr 0]]
    set target [expr {$v0 + 0.632 * ($vr - $v0)}]
    set t63 {}
    foreach t [crossings $ts $vint $target rise] {
        if {$t > [lindex $tr 0]} {
            set t63 $t
            break
        }
    }
    if {$t63 eq {}} {
        fail "VINT does not reach 63.2% of its reset level ($target V) within the reset run"
    }
    return [dict create vint_rst $vr tau_rst [expr {$t63 - [lindex $tr 0]}] \
        vint_start $v0 vint_end [lindex $vint end]]
}

proc char::parse_cint {ctx dir results} {
    set w [edges::read_wrdata [file join $dir cint_wave.txt]]
    set ts [edges::column $w time]
    set vs [edges::column $w v(vint)]
    set va [window_mean $ts $vs 2e-9 4e-9]
    set vb [window_mean $ts $vs 10e-9 15e-9]
    if {!($vb - $va > 0.01)} {
        fail "VINT rose by [expr {$vb - $va}] V under 4 pC (at least 10 mV expected)"
    }
    return [dict create c_int [expr {800e-6 * 5e-9 / ($vb - $va)}] va $va vb $vb]
}

# The operating points' bands and VINT: a dict N -> {band vint vc0}.
proc char::select_ops {osc vint_rst} {
    set out {}
    for {set n 4} {$n <= 8} {incr n} {
        set target [expr {$n * 100e6}]
        set b [nearest_band $osc $vint_rst $target]
        set v [inverse [dict get $osc $b vint] [dict get $osc $b f] $target \
            "VINT for [expr {$n * 100}] MHz in band $b"]
        set vc [interp [dict get $osc $b vint] [dict get $osc $b vc] $v]
        dict set out $n [dict create band $b vint $v vc0 $vc target $target]
    }
    return $out
}

# Pass 1 of an operating point: VINT from the sweep by linear interpolation; the run ends at the
# step's time, with no step (only its frequency is used: the secant step to pass 2).
proc char::op1_spec {n ctx results} {
    set sel [dict get [select_ops [dict get $results sweep] [dict get $results rst vint_rst]] $n]
    return [dict create n $n b [dict get $sel band] v0 [dict get $sel vint] vc0 [dict get $sel vc0] \
        f [dict get $sel target] step 0]
}

proc char::make_op1 {n ctx results} {
    return [deck_ops $ctx [list [dict merge [op1_spec $n $ctx $results] {name {}}]]]
}

proc char::parse_op1 {n ctx dir results} {
    set sel [dict get [select_ops [dict get $results sweep] [dict get $results rst vint_rst]] $n]
    set w [edges::read_wrdata [file join $dir op_wave.txt]]
    lassign [op_times [dict get $sel target]] ta ts te
    set r [op_pre $w [dict get $ctx vdd] $ta $ts]
    dict unset r edges
    return [dict merge $sel $r]
}

# Pass 2: VINT moved from pass 1's by one secant step, (target - f1) / (dF/dVINT), the slope of
# the band's sweep at pass 1's VINT (the quadratic through its three nearest points).
proc char::op2_vint {osc p1} {
    set b [dict get $p1 band]
    set v1 [dict get $p1 vint]
    set slope [deriv3 [dict get $osc $b vint] [dict get $osc $b f] $v1 "dF/dVINT in band $b"]
    if {!($slope > 0)} {
        fail "band $b: the sweep's slope at VINT = $v1 V is not positive ($slope Hz/V)"
    }
    set v2 [expr {$v1 + ([dict get $p1 target] - [dict get $p1 f]) / $slope}]
    set vs [dict get $osc $b vint]
    if {$v2 < [lindex $vs 0] || $v2 > [lindex $vs end]} {
        fail "band $b: the secant step puts VINT for [dict get $p1 target] Hz at $v2 V, outside the sweep"
    }
    return $v2
}

proc char::op_spec {n ctx results} {
    set osc [dict get $results sweep]
    set p1 [dict get $results op1_$n]
    set b [dict get $p1 band]
    set v2 [op2_vint $osc $p1]
    set vc0 [interp [dict get $osc $b vint] [dict get $osc $b vc] $v2]
    return [dict create n $n b $b v0 $v2 vc0 $vc0 f [dict get $p1 target] step 1]
}

proc char::make_op {n ctx results} {
    return [deck_ops $ctx [list [dict merge [op_spec $n $ctx $results] {name {}}]]]
}

proc char::parse_op {n ctx dir results} {
    variable istep
    set p1 [dict get $results op1_$n]
    set v2 [op2_vint [dict get $results sweep] $p1]
    set w [edges::read_wrdata [file join $dir op_wave.txt]]
    lassign [op_times [dict get $p1 target]] ta ts te
    set r [op_figures $w [dict get $ctx vdd] $ta $ts [expr {$ts + 0.05e-9}] $istep]
    variable kick_n
    if {$n == $kick_n} {
        # the kick runs' measure on this run's 50 uA step (the same window after its edge)
        dict set r kick_ss [dict get [kick_figures $w [dict get $ctx vdd] $ta $ts $istep] r]
    }
    return [dict merge [dict create band [dict get $p1 band] target [dict get $p1 target] \
        vint $v2 vint1 [dict get $p1 vint] f1 [dict get $p1 f]] $r]
}

# The figures of one operating-point run, from its wrdata W: CLK_OUT cycles in [A, TSTEP) before
# the step and after TSTEP (the step's mid-edge) to the end.
proc char::op_figures {w vdd a b tstep istep} {
    set r [op_pre $w $vdd $a $b]
    set ts [edges::column $w time]
    set vc [edges::column $w v(vc)]
    set e [dict get $r edges]
    set vcb [dict get $r vc]
    dict unset r edges
    set post [cycles $ts $vc $e $tstep [lindex $ts end]]
    set fit [fit_step $post $tstep]
    set rop [expr {([dict get $fit a] - $vcb) / $istep}]
    if {!($rop > 0)} {
        fail "operating point: VC fell under a current into it (R_OP = $rop ohm)"
    }
    return [dict merge $r [dict create rop $rop tau [dict get $fit tau] fit_rms [dict get $fit rms]]]
}

# The figures before the step of an operating-point run, from its wrdata W: the whole CLK_OUT
# cycles (rising VDD/2 crossings) in [A, B]: f, the time means of VC, VINT and the ring +
# regulator current over them, VC's drift (the last two cycles' VC mean less the first two's), and
# the rising crossings (edges).
proc char::op_pre {w vdd a b} {
    set ts [edges::column $w time]
    set clk [edges::column $w v(clk_out)]
    set vc [edges::column $w v(vc)]
    set vint [edges::column $w v(vint)]
    set ivco [edges::column $w i(vvco)]
    set e [crossings $ts $clk [expr {0.5 * $vdd}] rise]
    set pre [cycles $ts $vc $e $a $b]
    if {[llength $pre] < 4} {
        fail "operating point: [llength $pre] whole CLK_OUT cycles before the step, at least 4 needed"
    }
    set t0 [lindex $pre 0 0]
    set t1 [lindex $pre end 1]
    set f [expr {[llength $pre] / ($t1 - $t0)}]
    set vcb [window_mean $ts $vc $t0 $t1]
    set vi [window_mean $ts $vint $t0 $t1]
    set iv [expr {abs([window_mean $ts $ivco $t0 $t1])}]
    set drift [expr {([lindex $pre end 2] + [lindex $pre end-1 2] - [lindex $pre 0 2] - [lindex $pre 1 2]) / 2.0}]
    return [dict create f $f vc $vcb vint_meas $vi i_vco $iv drift $drift edges $e]
}

proc char::dac_vints {ctx} {
    set vlo [dict get $ctx vint_lo]
    set vhi [dict get $ctx vint_hi]
    set out {0.5 0.6 0.7 0.8}
    for {set k 0} {$k <= 5} {incr k} {
        lappend out [expr {$vlo + $k * ($vhi - $vlo) / 5.0}]
    }
    return $out
}

proc char::make_pumps {ctx results} {
    set b3 [dict get $results sweep 3]
    set vints [dac_vints $ctx]
    set vcs [lmap v $vints {vc_law [dict get $b3 vint] [dict get $b3 vc] $v}]
    return [deck_pumps $ctx $vints $vcs]
}

proc char::parse_pumps {ctx dir results} {
    set vints [dac_vints $ctx]
    set t [read_pumps [file join $dir pumps.txt] $vints]
    set out [dict create dac_vint $vints]
    for {set w 1} {$w <= 15} {incr w} {
        foreach dir {up dn} {
            set li {}
            set lp {}
            for {set k 0} {$k < [llength $vints]} {incr k} {
                lassign [dict get $t [list $k $w $dir]] ii ip
                lappend li $ii
                lappend lp $ip
            }
            dict set out pump_i_${dir}_w$w $li
            dict set out pump_p_${dir}_w$w $lp
        }
    }
    return $out
}

# From the pump sweep P (parse_pumps's dict), at VINT = V: the integral pump's mean unit current
# and the ratio (I_P/ICPP)/(I_I/ICPI) over all words, up and down.
proc char::pump_at {p v} {
    set vs [dict get $p dac_vint]
    set si 0.0
    set sp 0.0
    for {set w 1} {$w <= 15} {incr w} {
        foreach dir {up dn} {
            set si [expr {$si + [interp $vs [dict get $p pump_i_${dir}_w$w] $v "integral pump at $v V"]}]
            set sp [expr {$sp + [interp $vs [dict get $p pump_p_${dir}_w$w] $v "proportional pump at $v V"]}]
        }
    }
    if {!($si > 0)} {
        fail "the integral pump gives no current at VINT = $v V"
    }
    return [dict create i_u [expr {$si / (2.0 * 120)}] ratio [expr {$sp / $si}]]
}

proc char::make_pfd {ctx results} {
    set op8 [dict get $results op_8]
    return [deck_pfd $ctx [dict get $op8 vint] [dict get $op8 vc]]
}

proc char::parse_pfd {ctx dir results} {
    variable fref
    variable pfd_cycles
    set w [edges::read_wrdata [file join $dir pfd_wave.txt]]
    lassign $pfd_cycles k0 k1
    return [pfd_figures $w [dict get $ctx vdd] 2e-9 [expr {1.0 / $fref}] $k0 $k1]
}

# The band of the R_OP point at frequency TARGET: band B if its sweep reaches TARGET, else the
# band nearest B in code whose sweep does (the lower code of two equally near).
proc char::band_reaching {osc b target} {
    for {set d 0} {$d < 8} {incr d} {
        foreach c [list [expr {$b - $d}] [expr {$b + $d}]] {
            if {$c < 0 || $c > 7 || ![dict exists $osc $c]} {
                continue
            }
            set fs [dict get $osc $c f]
            if {$target >= [lindex $fs 0] && $target <= [lindex $fs end]} {
                return $c
            }
        }
    }
    fail "no band's sweep reaches [expr {$target / 1e6}] MHz"
}

# The R_OP points besides the operating points, from the sweep OSC: a list of dicts {band vint vc0
# target} (target: the band's sweep frequency at that VINT, which sets the run's times): band_loop
# at each of rop_vints, and the rop_target point (VINT by linear interpolation of the sweep).
proc char::rop_points {osc} {
    variable band_loop
    variable rop_vints
    variable rop_target
    set out {}
    set b $band_loop
    foreach v $rop_vints {
        set f [interp [dict get $osc $b vint] [dict get $osc $b f] $v "band $b frequency at VINT = $v V"]
        set vc [interp [dict get $osc $b vint] [dict get $osc $b vc] $v "band $b VC at VINT = $v V"]
        lappend out [dict create band $b vint $v vc0 $vc target $f]
    }
    set c [band_reaching $osc $b $rop_target]
    set v [inverse [dict get $osc $c vint] [dict get $osc $c f] $rop_target \
        "VINT for [expr {$rop_target / 1e6}] MHz in band $c"]
    set vc [interp [dict get $osc $c vint] [dict get $osc $c vc] $v]
    lappend out [dict create band $c vint $v vc0 $vc target $rop_target]
    return $out
}

# Whether R_OP point PT (rop_points's) is the N = 8 operating point OP8 (parse_op's result): the
# same band, the divider at N = 8 in both, the same target frequency. That point is then measured
# once, by op_8's run (the secant's VINT, a better realisation of the same point).
proc char::rop_is_op {pt op8} {
    variable rop_n
    return [expr {$rop_n == 8 && [dict get $pt band] == [dict get $op8 band]
        && abs([dict get $pt target] - [dict get $op8 target]) < 1.0}]
}

proc char::rop_spec {k ctx results} {
    variable rop_n
    set pt [lindex [rop_points [dict get $results sweep]] $k]
    return [dict create n $rop_n b [dict get $pt band] v0 [dict get $pt vint] vc0 [dict get $pt vc0] \
        f [dict get $pt target] step 1]
}

proc char::make_rop {k ctx results} {
    variable rop_vints
    set pt [lindex [rop_points [dict get $results sweep]] $k]
    if {$k == [llength $rop_vints] && [rop_is_op $pt [dict get $results op_8]]} {
        return ""
    }
    return [deck_ops $ctx [list [dict merge [rop_spec $k $ctx $results] {name {}}]]]
}

# The rop_target point's run in the second passes' deck: none (an empty dict) where op_8 is that
# point (char::rop_is_op, judged from op1_8: the same band and target as op_8), else its run.
proc char::rop_target_spec {k ctx results} {
    set pt [lindex [rop_points [dict get $results sweep]] $k]
    if {[rop_is_op $pt [dict get $results op1_8]]} {
        return {}
    }
    return [rop_spec $k $ctx $results]
}

# The second passes' deck's results (char::parse_entries): the rop_target point skipped where
# char::rop_target_spec ran nothing for it, and then taken from op_8's run by char::parse_rop.
proc char::parse_op_group {entries ctx dir results} {
    set skip {}
    foreach e $entries {
        lassign $e m parse a
        if {[lindex $parse 0] eq "char::parse_rop" && [dict size [rop_target_spec $a $ctx $results]] == 0} {
            lappend skip $m
        }
    }
    return [parse_entries op_wave.txt $entries $ctx $dir $results $skip]
}

proc char::parse_rop {k ctx dir results} {
    variable istep
    set pt [lindex [rop_points [dict get $results sweep]] $k]
    if {$dir eq ""} {
        variable rop_vints
        set op8 [dict get $results op_8]
        if {$k != [llength $rop_vints] || ![rop_is_op $pt $op8]} {
            fail "R_OP point $k has no run of its own and is not the N = 8 operating point"
        }
        set r [dict create from op_8]
        foreach key {vint f vc vint_meas i_vco drift rop tau fit_rms} {
            dict set r $key [dict get $op8 $key]
        }
        return [dict merge $pt $r]
    }
    set w [edges::read_wrdata [file join $dir op_wave.txt]]
    lassign [op_times [dict get $pt target]] ta ts te
    return [dict merge $pt [op_figures $w [dict get $ctx vdd] $ta $ts [expr {$ts + 0.05e-9}] $istep]]
}

# ---------------------------------------------------------------- the kick runs

# The times of a kick run at frequency F: {A TK TE}: the cycles before the pulse from A to TK
# (op_times's, as the operating point's step), the pulse rising at TK, the run's end TE kick_past
# into its falling edge (TK + kick_width + kick_past; the figures read to TK + kick_width, where
# the edge starts, a breakpoint of the pulse source: the run's points to there do not depend on
# where after it the run ends).
proc char::kick_times {f} {
    variable kick_width
    variable kick_past
    lassign [op_times $f] a tk -
    set te [expr {round(($tk + $kick_width + $kick_past) * 1e11) / 1e11}]
    return [list $a $tk $te]
}

# The window over which VC is averaged for a pulse (or step) whose edge rises from TK (to TK +
# kick_edge): {W0 W1}, the last kick_win of the pulse's top, which ends at TK + kick_width (where
# the falling edge starts; the mid-edges lie kick_width apart).
proc char::kick_window {tk} {
    variable kick_width
    variable kick_win
    return [list [expr {$tk + $kick_width - $kick_win}] [expr {$tk + $kick_width}]]
}

# The controller's pump table (rtl/ebb_pump_table.sv, or PATH) as a dict N -> {ICPI ICPP}: its
# rows "4'dN: begin icpi = 4'dI; icpp = 4'dP; end", every N from 4 to 8 exactly once, each word 1 to
# 15, or an error. The one reader of the table: bench::pump_table (benches/model.tcl) returns it.
proc char::pump_table {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root rtl ebb_pump_table.sv]
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "the pump table: no readable file $path (cannot read it)"
    }
    set text [read_text $path "the pump table"]
    set table {}
    set count {}
    foreach {- n i p} [regexp -all -inline {4'd([0-9])\s*:\s*begin\s*icpi\s*=\s*4'd([0-9]+)\s*;\s*icpp\s*=\s*4'd([0-9]+)\s*;\s*end} $text] {
        dict incr count $n
        dict set table $n [lmap x [list $i $p] {scan $x %d}]
    }
    dict for {n k} $count {
        if {$k > 1} { fail "$path: N = $n is in the table twice ($k rows for N = $n, one expected)" }
    }
    foreach n {4 5 6 7 8} {
        if {![dict exists $table $n]} { fail "$path: no row for N = $n (0 rows for N = $n, one expected)" }
        foreach w [dict get $table $n] {
            if {$w < 1 || $w > 15} { fail "$path: N = $n: word $w is not 1..15" }
        }
    }
    return $table
}

# The pump words {ICPI ICPP} of N in the controller's table (char::pump_table of PATH).
proc char::pump_words {n {path {}}} {
    return [dict get [pump_table $path] $n]
}

# I_P, the kick's amplitude (A): the mean of the proportional pump's up and down currents at word
# ICPP from the pump sweep P (parse_pumps's dict: magnitudes), each by linear interpolation in VINT
# at V.
proc char::kick_amp {p icpp v} {
    set vs [dict get $p dac_vint]
    set s 0.0
    foreach dir {up dn} {
        set key pump_p_${dir}_w$icpp
        if {![dict exists $p $key]} {
            fail "kick amplitude: the pump sweep has no $key"
        }
        set s [expr {$s + abs([interp $vs [dict get $p $key] $v "proportional pump $dir at word $icpp, $v V"])}]
    }
    set ip [expr {$s / 2.0}]
    if {!($ip > 0)} {
        fail "kick amplitude: the proportional pump gives no current at word $icpp, VINT = $v V"
    }
    return $ip
}

# The large-signal resistance of a pulse (or step) of I (A, signed: + into VC) rising from TK,
# from a run's wrdata W: VC before (op_pre's: the time mean over the whole CLK_OUT cycles in [A,
# TK]) and VC's time mean over char::kick_window (a fixed window: both signs and the small step
# weigh the response alike); R = (window mean - VC before) / I. A dict: r, vc (before), vc_win, f
# (before). R not positive (VC moved against the current) fails.
proc char::kick_figures {w vdd a tk i} {
    if {![string is double -strict $i] || $i == 0} {
        fail "kick: current \"$i\" A is not a nonzero number"
    }
    set pre [op_pre $w $vdd $a $tk]
    lassign [kick_window $tk] w0 w1
    set ts [edges::column $w time]
    if {[lindex $ts end] < $w1} {
        fail "kick: the run ends at [lindex $ts end] s, before the window's end at $w1 s"
    }
    set vw [window_mean $ts [edges::column $w v(vc)] $w0 $w1]
    set vcb [dict get $pre vc]
    set r [expr {($vw - $vcb) / $i}]
    if {!($r > 0)} {
        fail "kick: VC moved by [expr {$vw - $vcb}] V under [expr {$i * 1e6}] uA (R = $r ohm): against the current"
    }
    return [dict create r $r vc $vcb vc_win $vw f [dict get $pre f]]
}

# The worse of |R_UP / REF - 1| and |R_DN / REF - 1|, in percent (REF > 0).
proc char::kick_dev {r_up r_dn ref} {
    foreach {what v} [list R_up $r_up R_dn $r_dn reference $ref] {
        if {![string is double -strict $v] || !($v > 0)} {
            fail "kick deviation: $what \"$v\" ohm is not a positive number"
        }
    }
    return [expr {100.0 * max(abs(double($r_up) / $ref - 1.0), abs(double($r_dn) / $ref - 1.0))}]
}

# I_P at the kick's operating point: N = kick_n's ICPP word (char::pump_words), VINT op_spec's
# (the second pass's, as set by the bench source), from the pump sweep.
proc char::kick_ip {ctx results} {
    variable kick_n
    lassign [pump_words $kick_n] - icpp
    set sp [op_spec $kick_n $ctx $results]
    return [kick_amp [dict get $results pumps] $icpp [dict get $sp v0]]
}

# A kick run in the second passes' deck: op_kick_n's run (op_spec: band, VINT, VC start, times)
# with no step and a pulse of SIGN x I_P.
proc char::kick_spec {sign ctx results} {
    variable kick_n
    set sp [op_spec $kick_n $ctx $results]
    return [dict replace $sp step 0 kick [expr {$sign * [kick_ip $ctx $results]}]]
}

proc char::parse_kick {sign ctx dir results} {
    variable kick_n
    set sp [op_spec $kick_n $ctx $results]
    set ip [kick_ip $ctx $results]
    set w [edges::read_wrdata [file join $dir op_wave.txt]]
    lassign [kick_times [dict get $sp f]] a tk -
    set r [kick_figures $w [dict get $ctx vdd] $a $tk [expr {$sign * $ip}]]
    return [dict merge $r [dict create i_p $ip vint [dict get $sp v0] band [dict get $sp b]]]
}

# The PFD run of q0 at VINT = q0_vints(K): VC at band_loop's sweep law for that VINT (char::vc_law,
# as the pump sweep), words q0_icpi, q0_icpp.
proc char::q0_point {k ctx results} {
    variable band_loop
    variable q0_vints
    set b [dict get $results sweep $band_loop]
    set v [lindex $q0_vints $k]
    return [list $v [vc_law [dict get $b vint] [dict get $b vc] $v]]
}

proc char::q0_spec {k ctx results} {
    lassign [q0_point $k $ctx $results] v vc
    return [dict create vint $v vc $vc]
}

proc char::make_q0 {k ctx results} {
    variable q0_icpi
    variable q0_icpp
    variable q0_tstop
    variable q0_tmax
    lassign [q0_point $k $ctx $results] v vc
    return [deck_pfd $ctx $v $vc $q0_icpi $q0_icpp $q0_tstop $q0_tmax]
}

proc char::parse_q0 {k ctx dir results} {
    variable fref
    variable q0_cycles
    lassign [q0_point $k $ctx $results] v vc
    set w [edges::read_wrdata [file join $dir pfd_wave.txt]]
    lassign $q0_cycles k0 k1
    set r [pfd_figures $w [dict get $ctx vdd] 2e-9 [expr {1.0 / $fref}] $k0 $k1]
    return [dict merge $r [dict create vint $v vc $vc]]
}

# From the PFD run's wrdata W: REF's first rising edge at TREF, period PER; REF cycles of edges
# K0..K1 (each from half a period before its edge to half a period after).
proc char::pfd_figures {w vdd tref per k0 k1} {
    set ts [edges::column $w time]
    set up [edges::column $w v(xp.up)]
    set upb [edges::column $w v(xp.upb)]
    set dn [edges::column $w v(xp.dn)]
    set dnb [edges::column $w v(xp.dnb)]
    set ii [edges::column $w i(vvint)]
    set ip [edges::column $w i(vvc)]
    set th [expr {0.5 * $vdd}]
    set a [expr {$tref + ($k0 - 0.5) * $per}]
    set b [expr {$tref + ($k1 + 0.5) * $per}]
    set qi {}
    set qp {}
    for {set k $k0} {$k <= $k1} {incr k} {
        set c0 [expr {$tref + ($k - 0.5) * $per}]
        set c1 [expr {$c0 + $per}]
        lappend qi [integral $ts $ii $c0 $c1]
        lappend qp [integral $ts $ip $c0 $c1]
    }
    set ncyc [expr {$k1 - $k0 + 1}]
    set wu [pulse_widths $ts $up $th $a $b]
    set wd [pulse_widths $ts $dn $th $a $b]
    if {[llength $wu] != $ncyc || [llength $wd] != $ncyc} {
        fail "PFD: [llength $wu] UP and [llength $wd] DN pulses in $ncyc REF cycles (one each a cycle expected)"
    }
    lassign [skews $ts $up $upb $th $a $b] sur suf
    lassign [skews $ts $dn $dnb $th $a $b] sdr sdf
    return [dict create q0_i [mean $qi] q0_p [mean $qp] q_i_cycles $qi q_p_cycles $qp \
        pfd_t_rst [mean $wu] pfd_t_rst_dn [mean $wd] \
        pfd_up_skew [mean [concat $sur $suf]] pfd_up_skew_rise [mean $sur] pfd_up_skew_fall [mean $suf] \
        pfd_dn_skew [mean [concat $sdr $sdf]] pfd_dn_skew_rise [mean $sdr] pfd_dn_skew_fall [mean $sdf]]
}

# ---------------------------------------------------------------- the run

proc char::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# The .subckt block TEXT (one cell of the kit's standard-cell library) as subckt NAME with each
# group of its parallel devices joined into one device of that multiplicity (m): devices of one
# model, one w and one l whose gate and bulk nets are the same and whose two channel ends join the
# same two nets (in either order; the kit's MOS models are symmetric in source and drain). Every
# device line must be "Xname d g s b model w=W l=L" with nothing else (no junction areas, no
# multiplicity of its own, no continued lines): anything else fails. The sky130 models'
# multiplicity m scales every current and charge of the instance exactly; their mismatch term
# reads the subckt parameter mult, not m, so that under mismatch sampling a joined group takes one
# draw where the fingers took one each (the corners, whose mismatch switch is 0, are the same
# circuit). Returns the joined block, the groups in the order of their first device, each line
# commented with the devices it joins.
proc char::join_parallel {text name} {
    set lines [split [string trim $text] "\n"]
    set head [lindex $lines 0]
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $head -> cell ports]} {
        fail "join: the block does not start with a .subckt line: \"$head\""
    }
    if {![regexp -nocase {^\.ends} [string trim [lindex $lines end]]]} {
        fail "join: the block of $cell does not end with .ends"
    }
    set groups {}
    set order {}
    foreach line [lrange $lines 1 end-1] {
        set l [string trim $line]
        if {$l eq "" || [string match {\**} $l]} {
            continue
        }
        if {[string match "+*" $l]} {
            fail "join: $cell has a continued line \"$l\""
        }
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 8 || ![string match -nocase x* [lindex $w 0]]
            || ![regexp {^sky130_fd_pr__[np]fet_\w+$} [lindex $w 5]]
            || ![regexp {^w=(\S+)$} [lindex $w 6] -> wv] || ![regexp {^l=(\S+)$} [lindex $w 7] -> lv]} {
            fail "join: $cell: \"$l\" is not a device line \"Xname d g s b model w=W l=L\""
        }
        lassign $w dev d g s b model
        set key [list $model $wv $lv $g $b {*}[lsort [list $d $s]]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create d $d s $s devs {}]
        }
        dict with groups $key { lappend devs $dev }
    }
    if {[llength $order] == 0} {
        fail "join: $cell has no device"
    }
    set out "* $cell with each group of its parallel devices joined (scripts/char.tcl, char::join_parallel)\n"
    append out ".subckt $name $ports\n"
    set k 0
    foreach key $order {
        lassign $key model wv lv g b
        set grp [dict get $groups $key]
        append out "* [join [dict get $grp devs] {, }]\n"
        append out "XJ$k [dict get $grp d] $g [dict get $grp s] $b $model w=$wv l=$lv m=[llength [dict get $grp devs]]\n"
        incr k
    }
    append out ".ends $name\n"
    return $out
}

# The kit's sky130_fd_sc_hd__clkbuf_16 .subckt block, copied into DIR as it is (the loop deck's
# root buffer), and after it the same cell with its parallel devices joined (char::join_parallel:
# 4 groups of the 40 devices), subckt char_clkbuf_16_joined, which the characterisation's decks
# use: the same circuit at a tenth of the devices to evaluate (a scratch run of the N = 8
# operating point at tt: the same 739 time points, f and VC the same to 7 digits, 2.3 s of
# processor time against 3.2 s).
proc char::copy_clkbuf {dir} {
    set lib [file join [env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [read_text $lib "the kit's standard-cell library"]
    if {![regexp {(?w)^\.subckt sky130_fd_sc_hd__clkbuf_16 .*?^\.ends[^\n]*} $text block]} {
        fail "$lib: no .subckt sky130_fd_sc_hd__clkbuf_16 block"
    }
    set joined [join_parallel $block char_clkbuf_16_joined]
    set path [file join $dir sky130_fd_sc_hd__clkbuf_16.spice]
    set f [open $path w]
    puts $f "* sky130_fd_sc_hd__clkbuf_16, copied from $lib (the clock tree's root buffer: a bench load)"
    puts $f $block
    puts $f $joined
    close $f
    return $path
}

proc char::context {dir} {
    set dir [file normalize $dir]
    file mkdir $dir
    set ctx [dict create dir $dir]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        dict set ctx $key [env $name]
    }
    foreach key {header netlist} {
        set p [dict get $ctx $key]
        if {![file isfile $p]} {
            fail "[string toupper $key] file $p does not exist"
        }
        if {[regexp {\s} $p]} {
            fail "the path $p holds a blank, which an ngspice .include cannot take"
        }
    }
    foreach key {vdd temp} {
        if {![isnum [dict get $ctx $key]]} {
            fail "SIGNOFF_[string toupper $key] \"[dict get $ctx $key]\" is not a number"
        }
    }
    dict set ctx vint_lo 0.9
    dict set ctx vint_hi [expr {[dict get $ctx vdd] - 0.45}]
    dict set ctx clkbuf [copy_clkbuf $dir]
    return $ctx
}

# width: how many of the characterisation's decks run side by side (char::pool), 2 unless given;
# extra: the optional measurements to make besides the rest, a list of: kick (the kick runs, in
# the second passes' deck; the model bench's alone)
proc char::run {dir {width 2} {extra {}}} {
    foreach m $extra {
        if {$m ni {kick}} {
            fail "char::run: no optional measurement \"$m\" (kick is the one)"
        }
    }
    set kick [expr {"kick" in $extra}]
    set ctx [context $dir]
    set jobs [list \
        [list core {} {char::const deck_core} char::parse_core {rst cint}] \
        [list sweep {rst} char::make_sweep char::parse_sweep]]
    # runs of one circuit share a deck (char::make_entries, char::make_group): the five first
    # passes with the R_OP points at fixed VINT, the five operating points with the rop_target
    # point, the q0 runs
    variable rop_vints
    variable q0_vints
    set ns {8 7 6 5 4}
    set m1 [lmap n $ns {string cat op1_ $n}]
    set m2 [lmap n $ns {string cat op_ $n}]
    set kr [lsearch -all [lrepeat [llength $rop_vints] x] x]
    set mr [lmap k $kr {string cat rop_ $k}]
    set kq [lsearch -all [lrepeat [llength $q0_vints] x] x]
    set mq [lmap k $kq {string cat q0_ $k}]
    # the first passes with the R_OP points at fixed VINT (both from the sweep alone), then the
    # second passes with the rop_target point (op_8's run where op_8 is that point)
    set e1 {}
    foreach n $ns m $m1 { lappend e1 [list $m char::op1_spec $n] }
    foreach k $kr m $mr { lappend e1 [list $m char::rop_spec $k] }
    set p1 {}
    foreach n $ns m $m1 { lappend p1 [list $m char::parse_op1 $n] }
    foreach k $kr m $mr { lappend p1 [list $m char::parse_rop $k] }
    lappend jobs [list op1 {sweep rst} [list char::make_entries ops $e1] \
        [list char::parse_entries op_wave.txt $p1] [concat $m1 $mr]]
    lappend jobs [list q0 {sweep} [list char::make_group pfds char::q0_spec $mq $kq] \
        [list char::parse_group pfd_wave.txt char::parse_q0 $mq $kq] $mq]
    lappend jobs [list pumps {sweep} char::make_pumps char::parse_pumps]
    set k [llength $rop_vints]
    set e2 {}
    foreach n $ns m $m2 { lappend e2 [list $m char::op_spec $n] }
    lappend e2 [list rop_$k char::rop_target_spec $k]
    set p2 {}
    foreach n $ns m $m2 { lappend p2 [list $m char::parse_op $n] }
    lappend p2 [list rop_$k char::parse_rop $k]
    set needs [concat sweep $m1]
    set mk {}
    if {$kick} {
        # the kick runs after op_8 (their amplitude from the pump sweep)
        foreach m {kick_up kick_dn} sign {1 -1} {
            lappend e2 [list $m char::kick_spec $sign]
            lappend p2 [list $m char::parse_kick $sign]
            lappend mk $m
        }
        lappend needs pumps
    }
    lappend jobs [list op $needs [list char::make_entries ops $e2] \
        [list char::parse_op_group $p2] [concat $m2 rop_$k $mk]]
    lappend jobs [list pfd {op_8} char::make_pfd char::parse_pfd]
    set r [pool $ctx $jobs $width]
    set p [assemble $ctx $r]
    if {$kick} {
        set p [dict merge $p [kick_results $r]]
    }
    write_params [file join [dict get $ctx dir] params.tcl] $p
    return $p
}

proc char::const {deck ctx results} {
    return [$deck $ctx]
}

# The result dict from the stages' results R.
proc char::assemble {ctx r} {
    variable fref
    set p [dict create corner [dict get $ctx corner] vdd [expr {double([dict get $ctx vdd])}] \
        temp [expr {double([dict get $ctx temp])}] \
        vint_lo [dict get $ctx vint_lo] vint_hi [dict get $ctx vint_hi]]
    set osc [dict get $r sweep]
    for {set b 0} {$b < 8} {incr b} {
        dict set p osc_b${b}_vint [dict get $osc $b vint]
        dict set p osc_b${b}_vc [dict get $osc $b vc]
        dict set p osc_b${b}_f [dict get $osc $b f]
    }
    set pumps [dict get $r pumps]
    set c_int [dict get $r cint c_int]
    foreach key {op_n op_b op_vint op_vc op_f op_rop op_tau op_i_vco op_kv op_i_u op_target op_fit_rms op_drift} {
        dict set p $key {}
    }
    for {set n 4} {$n <= 8} {incr n} {
        set o [dict get $r op_$n]
        set b [dict get $o band]
        dict lappend p op_n $n
        dict lappend p op_b $b
        dict lappend p op_vint [dict get $o vint_meas]
        dict lappend p op_vc [dict get $o vc]
        dict lappend p op_f [dict get $o f]
        dict lappend p op_rop [dict get $o rop]
        dict lappend p op_tau [dict get $o tau]
        dict lappend p op_i_vco [dict get $o i_vco]
        dict lappend p op_target [dict get $o target]
        dict lappend p op_fit_rms [dict get $o fit_rms]
        dict lappend p op_drift [dict get $o drift]
        dict lappend p op_kv [deriv3 [dict get $osc $b vc] [dict get $osc $b f] [dict get $o vc] "dF/dVC in band $b"]
        dict lappend p op_i_u [dict get [pump_at $pumps [dict get $o vint_meas]] i_u]
    }
    set rpts {}
    for {set n 4} {$n <= 8} {incr n} {
        lappend rpts [dict get $r op_$n]
    }
    for {set k 0} {[dict exists $r rop_$k]} {incr k} {
        lappend rpts [dict get $r rop_$k]
    }
    set p [dict merge $p [rop_lists $rpts]]
    set o8 [dict get $r op_8]
    set b8 [dict get $o8 band]
    dict set p fol_gain [deriv3 [dict get $osc $b8 vint] [dict get $osc $b8 vc] [dict get $o8 vint_meas] "dVC/dVINT in band $b8"]
    dict set p dac_vint [dict get $pumps dac_vint]
    for {set w 1} {$w <= 15} {incr w} {
        foreach k {pump_i_up pump_i_dn pump_p_up pump_p_dn} {
            dict set p ${k}_w$w [dict get $pumps ${k}_w$w]
        }
    }
    set pr [dict get [pump_at $pumps [dict get $o8 vint_meas]] ratio]
    dict set p pump_ratio $pr
    dict set p dac_ratio [expr {$pr / 32.0}]
    foreach k {pfd_t_rst pfd_t_rst_dn pfd_up_skew pfd_up_skew_rise pfd_up_skew_fall pfd_dn_skew pfd_dn_skew_rise pfd_dn_skew_fall q0_i q0_p q_i_cycles q_p_cycles} {
        dict set p $k [dict get $r pfd $k]
    }
    foreach k {q0_vint q0_vc_list q0_i_list q0_p_list q0_t_rst_list} {
        dict set p $k {}
    }
    for {set k 0} {[dict exists $r q0_$k]} {incr k} {
        set q [dict get $r q0_$k]
        dict lappend p q0_vint [dict get $q vint]
        dict lappend p q0_vc_list [dict get $q vc]
        dict lappend p q0_i_list [dict get $q q0_i]
        dict lappend p q0_p_list [dict get $q q0_p]
        dict lappend p q0_t_rst_list [dict get $q pfd_t_rst]
    }
    dict set p c_int $c_int
    dict set p vint_rst [dict get $r rst vint_rst]
    dict set p tau_rst [dict get $r rst tau_rst]
    dict set p r_rst [expr {[dict get $r rst tau_rst] / $c_int}]
    dict set p fref $fref
    return $p
}

# The kick runs' figures from the stages' results R (kick_up, kick_dn and op_N of N = kick_n):
# rop_kick_up, rop_kick_dn (R of each sign, ohm), rop_kick_i (I_P, A), rop_kick_dev (percent,
# against op_N's R_OP), rop_kick_ss (the same measure on op_N's 50 uA step, ohm), rop_kick_ss_dev
# (percent, against that), rop_kick_rop (op_N's R_OP).
proc char::kick_results {r} {
    variable kick_n
    foreach m [list kick_up kick_dn op_$kick_n] {
        if {![dict exists $r $m]} {
            fail "kick: no result for $m"
        }
    }
    set up [dict get $r kick_up]
    set dn [dict get $r kick_dn]
    set op [dict get $r op_$kick_n]
    foreach {what d k} [list kick_up $up r kick_dn $dn r op_$kick_n $op rop op_$kick_n $op kick_ss kick_up $up i_p] {
        if {![dict exists $d $k]} {
            fail "kick: $what has no $k"
        }
    }
    set ru [dict get $up r]
    set rd [dict get $dn r]
    set rop [dict get $op rop]
    set ss [dict get $op kick_ss]
    return [dict create rop_kick_up $ru rop_kick_dn $rd rop_kick_i [dict get $up i_p] rop_kick_rop $rop \
        rop_kick_dev [kick_dev $ru $rd $rop] rop_kick_ss $ss rop_kick_ss_dev [kick_dev $ru $rd $ss]]
}

# The R_OP points POINTS (dicts with band, vint_meas, vc, f, rop and tau: the operating points' and
# the further points' figures) in order of VC, ascending (lsort is stable: the given order where
# two VC are equal): a dict of the lists rop_vc rop_ohm rop_tau rop_b rop_vint rop_f, and c_dec,
# the mean of tau / R_OP over them. At least 3 points.
proc char::rop_lists {points} {
    if {[llength $points] < 3} {
        fail "R_OP: [llength $points] points, at least 3 needed"
    }
    set keyed {}
    set i 0
    foreach pt $points {
        foreach k {band vint_meas vc f rop tau} {
            if {![dict exists $pt $k] || ![string is double -strict [dict get $pt $k]]} {
                fail "R_OP point $i: no number for $k"
            }
        }
        if {!([dict get $pt rop] > 0) || !([dict get $pt tau] > 0)} {
            fail "R_OP point $i: R_OP [dict get $pt rop] ohm or tau [dict get $pt tau] s is not positive"
        }
        lappend keyed [list [dict get $pt vc] $i $pt]
        incr i
    }
    set out [dict create rop_vc {} rop_ohm {} rop_tau {} rop_b {} rop_vint {} rop_f {}]
    set ratios {}
    foreach item [lsort -real -index 0 $keyed] {
        set pt [lindex $item 2]
        dict lappend out rop_vc [dict get $pt vc]
        dict lappend out rop_ohm [dict get $pt rop]
        dict lappend out rop_tau [dict get $pt tau]
        dict lappend out rop_b [dict get $pt band]
        dict lappend out rop_vint [dict get $pt vint_meas]
        dict lappend out rop_f [dict get $pt f]
        lappend ratios [expr {[dict get $pt tau] / [dict get $pt rop]}]
    }
    dict set out c_dec [mean $ratios]
    return $out
}

# The keys of params.tcl (the contract's list), in order.
proc char::param_keys {} {
    set keys {corner vdd temp vint_lo vint_hi}
    for {set b 0} {$b < 8} {incr b} {
        lappend keys osc_b${b}_vint osc_b${b}_vc osc_b${b}_f
    }
    lappend keys op_n op_b op_vint op_vc op_f op_rop op_tau rop_vc rop_ohm rop_tau rop_b rop_vint
    lappend keys c_dec fol_gain dac_vint
    for {set w 1} {$w <= 15} {incr w} {
        lappend keys pump_i_up_w$w pump_i_dn_w$w
    }
    for {set w 1} {$w <= 15} {incr w} {
        lappend keys pump_p_up_w$w pump_p_dn_w$w
    }
    lappend keys pfd_t_rst pfd_up_skew q0_i q0_p q0_vint q0_i_list q0_p_list c_int vint_rst r_rst fref
    return $keys
}

# Keys whose value is a list (written in braces even when they hold one number).
proc char::list_key {key} {
    return [expr {[string match osc_* $key] || [string match op_* $key] || [string match pump_* $key] ||
        [string match rop_* $key] || $key in {dac_vint q0_vint q0_i_list q0_p_list}}]
}

proc char::format_value {key v} {
    if {$key eq "corner"} {
        if {![regexp {^[A-Za-z0-9_]+$} $v]} {
            fail "corner name \"$v\" is not a plain word"
        }
        return $v
    }
    if {![list_key $key] && [llength $v] != 1} {
        fail "$key: \"$v\" is not one number"
    }
    set out {}
    foreach x $v {
        if {![string is double -strict $x]} {
            fail "$key: \"$x\" is not a number"
        }
        if {[string is integer -strict $x]} {
            lappend out $x
        } else {
            lappend out [format %.7g $x]
        }
    }
    if {[list_key $key]} {
        if {[llength $out] == 0} {
            fail "$key: an empty list"
        }
        return "{[join $out]}"
    }
    return [lindex $out 0]
}

proc char::params_text {p} {
    set s "# Generated by scripts/char.tcl (char::run) at corner [dict get $p corner]\
([dict get $p vdd] V, [dict get $p temp] C): the blocks' measured figures for the behavioural\
model, SI units. Do not edit.\n"
    foreach key [param_keys] {
        if {![dict exists $p $key]} {
            fail "params: no value for $key"
        }
        append s "set $key [format_value $key [dict get $p $key]]\n"
    }
    return $s
}

proc char::write_params {path p} {
    set text [params_text $p]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Reads a params.tcl in a safe interpreter: a dict of its variables; every key of the contract
# must be set.
proc char::read_params {path} {
    set text [read_text $path "params file"]
    set i [::interp create -safe]
    try {
        foreach v [$i eval {info vars}] {
            $i eval [list unset -nocomplain $v]
        }
        if {[catch {$i eval $text} msg]} {
            fail "$path: $msg"
        }
        set out {}
        foreach v [$i eval {info vars}] {
            dict set out $v [$i eval [list set $v]]
        }
    } finally {
        ::interp delete $i
    }
    foreach key [param_keys] {
        if {![dict exists $out $key]} {
            fail "$path: no value for $key"
        }
    }
    return $out
}

# "name = value" lines of the figures the bench prints.
proc char::figures {p} {
    set s ""
    set i 0
    foreach n [dict get $p op_n] {
        append s "kv_n${n}_mhz_v = [format %.5g [expr {[lindex [dict get $p op_kv] $i] / 1e6}]]\n"
        append s "rop_n${n}_ohm = [format %.5g [lindex [dict get $p op_rop] $i]]\n"
        append s "tau_n${n}_ns = [format %.5g [expr {[lindex [dict get $p op_tau] $i] * 1e9}]]\n"
        append s "i_u_n${n}_ua = [format %.5g [expr {[lindex [dict get $p op_i_u] $i] * 1e6}]]\n"
        append s "band_n${n} = [lindex [dict get $p op_b] $i]\n"
        append s "vint_n${n} = [format %.5g [lindex [dict get $p op_vint] $i]]\n"
        append s "vc_n${n} = [format %.5g [lindex [dict get $p op_vc] $i]]\n"
        append s "f_n${n}_mhz = [format %.6g [expr {[lindex [dict get $p op_f] $i] / 1e6}]]\n"
        append s "i_vco_n${n}_ma = [format %.5g [expr {[lindex [dict get $p op_i_vco] $i] * 1e3}]]\n"
        incr i
    }
    append s "c_dec_pf = [format %.5g [expr {[dict get $p c_dec] * 1e12}]]\n"
    append s "c_int_pf = [format %.5g [expr {[dict get $p c_int] * 1e12}]]\n"
    append s "vint_rst = [format %.5g [dict get $p vint_rst]]\n"
    append s "tau_rst_ns = [format %.5g [expr {[dict get $p tau_rst] * 1e9}]]\n"
    append s "r_rst_ohm = [format %.5g [dict get $p r_rst]]\n"
    append s "pfd_t_rst_ps = [format %.5g [expr {[dict get $p pfd_t_rst] * 1e12}]]\n"
    append s "pfd_up_skew_ps = [format %.4g [expr {[dict get $p pfd_up_skew] * 1e12}]]\n"
    append s "pfd_dn_skew_ps = [format %.4g [expr {[dict get $p pfd_dn_skew] * 1e12}]]\n"
    append s "q0_i_fc = [format %.5g [expr {[dict get $p q0_i] * 1e15}]]\n"
    append s "q0_p_fc = [format %.5g [expr {[dict get $p q0_p] * 1e15}]]\n"
    set i 0
    foreach vc [dict get $p rop_vc] {
        append s "rop_p${i}_vc = [format %.5g $vc]\n"
        append s "rop_p${i}_band = [lindex [dict get $p rop_b] $i]\n"
        append s "rop_p${i}_vint = [format %.5g [lindex [dict get $p rop_vint] $i]]\n"
        append s "rop_p${i}_ohm = [format %.5g [lindex [dict get $p rop_ohm] $i]]\n"
        append s "rop_p${i}_tau_ns = [format %.5g [expr {[lindex [dict get $p rop_tau] $i] * 1e9}]]\n"
        incr i
    }
    set i 0
    foreach v [dict get $p q0_vint] {
        append s "q0_v${i}_vint = [format %.5g $v]\n"
        append s "q0_v${i}_i_fc = [format %.5g [expr {[lindex [dict get $p q0_i_list] $i] * 1e15}]]\n"
        append s "q0_v${i}_p_fc = [format %.5g [expr {[lindex [dict get $p q0_p_list] $i] * 1e15}]]\n"
        incr i
    }
    append s "pump_ratio = [format %.5g [dict get $p pump_ratio]]\n"
    append s "dac_ratio = [format %.5g [dict get $p dac_ratio]]\n"
    append s "fol_gain = [format %.5g [dict get $p fol_gain]]\n"
    if {[dict exists $p rop_kick_up]} {
        # the kick runs (char::run's optional kick)
        append s "rop_kick_up_ohm = [format %.5g [dict get $p rop_kick_up]]\n"
        append s "rop_kick_dn_ohm = [format %.5g [dict get $p rop_kick_dn]]\n"
        append s "rop_kick_ua = [format %.5g [expr {[dict get $p rop_kick_i] * 1e6}]]\n"
        append s "rop_kick_dev_pct = [format %.4g [dict get $p rop_kick_dev]]\n"
        append s "rop_kick_ss_ohm = [format %.5g [dict get $p rop_kick_ss]]\n"
        append s "rop_kick_ss_dev_pct = [format %.4g [dict get $p rop_kick_ss_dev]]\n"
    }
    return $s
}

# ---------------------------------------------------------------- command line

# The reset run alone (deck rst, as char::run makes and reads it), in DIR: a dict of vint_rst,
# tau_rst (s), the control range's ends and the sweep's low end there.
proc char::run_rst {dir} {
    set ctx [context $dir]
    set r [dict get [pool $ctx [list [list rst {} {char::const deck_rst} char::parse_rst]] 1] rst]
    return [dict create vint_rst [dict get $r vint_rst] tau_rst [dict get $r tau_rst] \
        vint_lo [dict get $ctx vint_lo] vint_hi [dict get $ctx vint_hi] \
        sweep_lo [sweep_lo [dict get $ctx vint_lo] [dict get $r vint_rst]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {$::argv eq "rst"} {
            set r [char::run_rst [char::env SIGNOFF_DIR]]
            foreach k {vint_rst vint_lo vint_hi sweep_lo} {
                puts "$k = [format %.5g [dict get $r $k]]"
            }
            puts "tau_rst_ns = [format %.5g [expr {[dict get $r tau_rst] * 1e9}]]"
        } elseif {$::argv eq ""} {
            set p [char::run [char::env SIGNOFF_DIR] 2 kick]
            puts -nonewline [char::figures $p]
        } else {
            error "usage: tclsh scripts/char.tcl ?rst?"
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
