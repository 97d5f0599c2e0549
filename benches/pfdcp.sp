* ebb-anchor PFD and pump offset bench: the REF-to-FB skew at which the integral pump's net charge per REF cycle is zero, at the N = 8 and N = 4 lock points (800 and 400 MHz), untrimmed
*
* Drives: REF and FB, 100 MHz from 50 ohm bench sources (0 to VDD, 80 ps edges), FB's source
* delayed by the parameter skew from REF's; PFD_EN high and VINT_RST low (low and high for the
* operating point of VINT's reset level: the parameters pen, prst), N3..N0 (the parameter nn)
* and each N's pump words from the pump table (rtl/ebb_pump_table.sv: N = 8: ICPI = 6, ICPP = 9,
* N3..N0 = 1000; N = 4: ICPI = 6, ICPP = 8, N3..N0 = 0100) and the band bits B2..B0, each as data
* from a bench source through 1 kohm; supplies from {vdd}: Vsup feeds the IP, Vbench the clock
* tree's root buffer.
* Device under test: the subcircuit pfdcp_core below holds the lines of spice/ebb_pll_core.spice
* as the core has them (tests/test_pfdcp.tcl compares them line by line): ebb_pfd, ebb_pump_dac,
* the integral pump xcpi into VINT and the proportional pump xcpp (m = 32) into VC, ebb_lpf
* (C_INT and its reset switch, off), the regulated ring ebb_vco (its regulator drives VC from VINT,
* the ring loads it; under signoff its extraction, build/vco/ebb_vco.spice, its schematic, for a
* hand run), the output buffer, its bias, the divider and the core's wire loads. Only the divider's
* output is not FB: it is the net fbdiv, loaded by 5 fF, so that FB comes from the bench source.
* Loads: CLK_OUT drives the clock tree's root buffer (sky130_fd_sc_hd__clkbuf_16 on the bench
* supply) and 200 fF of tree, as in the loop bench; VINT is held by the bench source Vvint
* through Rvint (1 mohm; the parameter rvs), whose current is the net current into VINT (both
* pumps' integral output, the DAC's and the regulator's gates, ebb_lpf's off switch and bleed).
* Time step: trap; every run is bounded by benches/pfdcp_step.va (compiled by openvaf into the
* run's folder at the start, loaded by pre_osdi; one terminal on ground, no current): 5 ps from
* 0.2 ns before each measured REF edge (25 and 35 ns) to 1.5 ns after it, widened by the skew on
* its side (FB's edge, the PFD's and both pumps' pulses and their recovery), 25 ps elsewhere (the
* ring: 50 steps a period at 800 MHz), a step before a window ending at its start. Only the
* vectors that the control section reads are kept (.save).
*
* Sequence: the same two steps at each lock point, N = 8 first, then N = 4, in one run (one
* mismatch sample).
* 1. the lock point, where the controller takes it. The band and VINT at which the ring runs at
* N x 100 MHz within 0.2 %. VINT's reset level first, once a sample (before N = 8's point): an
* operating point with VINT_RST high, PFD_EN low and VINT's bench source opened (Rvint, 1 mohm in
* series with Vvint in every run, 1e9 ohm in this one), so that ebb_lpf's reset follower and bleed
* set VINT, as they hold it while the controller's band search runs (printed as vint_rst_v). The
* band: the one whose frequency at that level lies nearest the target, the lower code of two
* equally near: the controller's search (ebb_band_search: the slowest band at or above the target
* at the reset level, then the nearer of it and the next slower band; band 0 when the target lies
* above band 0, band 7 when it lies at or below band 7) and the characterisation's op_N rule. Its
* trials run at VINT = the reset level: first in the band the point takes at tt (N = 8: band 0,
* N = 4: band 7), then one band at a time towards the target (a slower band while the band is at
* or above it, else a faster one) until two neighbours lie on either side of it, or an end band
* misses it; their frequencies are compared. The controller compares counts of FB over 64 REF
* cycles (a step of 3.1 % of the target), the bench the frequencies: the two can differ only where
* the two bands lie within a count of equally near. The band trials run as every trial (PFD_EN
* high, REF and FB together, the pumps' zero-skew pulses on VC); the controller's search runs with
* the PFD off. At tt every sample took one band trial at each point (build/me/tt20-new). Then VINT
* in that band: from the chosen band's trial at the reset level, secant
* steps on the last two trials in the band (the first step with the point's slope in the band it
* takes at tt: 2000 MHz/V at N = 8, 1160 at N = 4, from the secant of sample 1's first two trials
* there at tt, 2012 and 1160 MHz/V, build/me/t2a-s1), held to the control range (VINT from 0.9 V to VDD - 0.45 V); a trial
* at an end of the range that still misses moves the band by one, one direction only (the
* sequencer's retry after its lock timeout); at most 16 trials in all, the band trials included.
* No figure of a drawn block's size is in the search: the reset level, every band's frequency and
* the slopes are measured in the run (the first guesses only set where it starts).
* Every trial is the charge measure's run at zero skew (the same circuit, .ic and tran), so the
* trial that holds is that run. Each trial starts from an operating point with an .ic that holds
* VC at VINT less an offset: the offset the last trial measured, moved along VINT by the offset's
* slope over the band's last two trials (0.07 before two: the regulator's VINT - VC grows with
* VINT; 0.066 to 0.070 at tt, sample 1); the first trial's 13.3 mV (tt, band 0 at the reset
* level, samples 1 and 2: 14.4 and 12.2 mV), N = 4's first that of N = 8's last trial; P1, P2, P3
* at 0, VC, 0 (the ring starts at once) and NB near its operating point, released at time 0. A
* trial that holds the target but whose .ic offset lies more than 1 mV (dvtol) from the offset it
* measured is run again at the same band and VINT with the measured one, so that the run taken is
* started as the earlier trials' are (an .ic 2.3 mV off gave cycles 0.28 fC apart at N = 8, sample
* 1, in band 3); so is a chosen band's trial at the reset level that holds when a later band trial
* has replaced it as the current plot. Each trial's transient is set to end at 40.1 ns
* (the charge measure's run), or later where its frequency window needs it (12 ns and fm_n + 1.5
* periods at 0.8 times the lower of the last trial's frequency and the target), and pauses (stop)
* where that window has ended at the lower of the two with a period to spare (12 ns and fm_n + 2.5
* periods: 27.6 ns at N = 8, 30.75 ns at N = 4), or runs on first when CLK_OUT's first period after
* 12 ns says the window is not over; only the trial that holds runs on (resume) to its end, and a
* trial that misses ends there. A pause leaves the run as it was (scratch runs: sample 1 at N = 4
* paused at 28.25 ns moved q by 0.0006 fC at zero skew and 0.0003 fC at the zero; sample 1 at N = 8
* paused at 30 ns, under 1e-7 fC).
* Frequency measure (the lines between "frequency measure: begin" and "end", which
* tests/test_pfdcp.tcl runs on known signals): fm_n whole periods of CLK_OUT (10 at 800 MHz, 5 at
* 400 MHz: 12.5 ns) from its first rising VDD/2 crossing not before 12 ns (VC settled: the duty
* cycle bench's 12 ns), f = fm_n over their time; an edge not found fails. The crossings are
* counted by meas from 0.1 ns (fm_pre, four steps of 25 ps) before 12 ns, and the first of them
* not before 12 ns is the first edge (the pause's check counts the same way): meas misplaces a
* crossing that lies within about two steps after its from (up to a step early, before the from,
* or passed over; note "PFD and pump offset bench: CLK_OUT's first edge reported before the
* frequency window"): counting from 12 ns itself, the measure before failed one sample of a run
* at sf, 1.71 V, -40 C on a first edge reported 2.9 ps before 12 ns (that run's folder not kept;
* the 20 samples of commit 7e53852 there, build/me/sfc-before, met no such edge). Every figure at
* tt the same as commit 7e53852's (5 samples, build/me/tt5-before and build/me/tt5-t1, the same
* seeds).
* 2. the zero-charge skew, at that band and VINT (charge measure: the lines between "charge
* measure: begin" and "end", tested the same way). Each run is a transient at one skew from the
* same .ic to 40.1 ns; REF's first rising edge at 5 ns; the charge per cycle is the integral of
* Vvint's current (positive: into VINT, the integral pump's up direction) over the REF cycles of
* edges 2 and 3 (each from half a period before its edge to half a period after: 20 to 40 ns,
* after the first edges have set the PFD's state and VC has settled: with the regulator's
* feed-forward cut, R_OP C_DEC is 3.4 to 5 ns, and edges 1 and 2 (10 to 30 ns) differed by 0.03
* to 0.052 fC at N = 4 in every sample at tt (2 of 20 over 0.05: build/me/pfdcp-tt-h, schematic);
* edges 2 and 3 by at most 0.022 fC and 3 and 4 by 0.005 fC in the worst of them, its offset 130.2
* and 129.3 ps), divided by 2; the two cycles must agree within
* 0.05 fC (settled), or the measure fails. Runs: skew 0 (q0: the trial that held, pq_have0 = 1),
* then skew -q0 / g0 (g0 a first guess of the charge's slope, the mean of -q0 / skew_zero over the
* 20 tt samples of this search with first guesses of 23 and 24 uA (build/me/tt20-t2): 20 uA at
* N = 8 (20.1, sigma 1.7), 23 uA at N = 4 (23.0, sigma 1.0), with the integral pump at ICPI = 7
* and 9 on legs of 1, 2, 4, 8 units; since the integral legs are 2, 4, 8, 16 units and ICPI = 6 at
* both, the guesses are those scaled by the model bench's I_I (21.8 against 12.8 uA at N = 8, 19.0
* against 14.3 uA at N = 4, tt, schematic): 34 and 31 uA, a first guess only (it moves the cost,
* not the zero); at least 2 ps and at most 2 ns from zero), then
* secant steps on the last two runs until a step is under 0.5 ps or under 10 % of the zero (pq_rel),
* whichever is larger; at most 6 runs. The charge is linear in the skew on the zero's side within a
* few %: scratch runs at tt at the lock points of the bench before (band 3), sample 1 at N = 8 (skews 0, 15, 29, 31.3, 34 ps: secants 29.7, 28.8,
* 28.9, 27.9 uA) and sample 4 at N = 4 (0, -60, -110, -115, -120 ps: 14.6, 14.7, 14.3, 14.9 uA), so
* that a secant through zero skew and a run within 10 % of the zero finds it within about 3 % of
* that step (0.3 % of the zero) of where a secant through two runs beside it does. The charge must
* rise with skew (slope > 0) and the zero must lie within 2 ns of zero skew, or the measure fails;
* so does a window that the run does not cover or a current that is not found. A failed measure
* prints an ERROR line and no figure, and the next lock point is not run.
* Step and window (scratch runs of this deck's circuit at tt, no mismatch, extraction, against a run
* with 5 ps steps throughout, q at N = 8's zero and N = 4's, at the lock points of the bench before,
* band 3; not run again at the controller's bands): the bound's windows and 25 ps outside
* them move q by 0.0014 and 0.0006 fC (0.05 and 0.03 ps of skew), 7.5 ps in the windows by
* 0.0020 fC, 10 ps by 0.0053; windows that start 0.2 ns after the edge in place of 0.2 ns before
* moved it by 0.061 fC (2 ps); 40 ps outside by 0.012 fC (0.4 ps) at N = 8, 50 ps by 0.007 fC
* (0.33 ps) at N = 4; 50 ps before the first window by 0.012 fC in the first cycle (the ring's phase
* at 10 ns); a first REF edge at 2 ns in place of 5 ns by 0.008 fC: none of these is taken. Later
* (cycles of edges 2 and 3, scratch runs of this deck at tt with mismatch): 50 ps outside the
* windows at N = 4 (50 steps a period at 400 MHz) moved q at the zero by 0.0002 fC in sample 4 but
* by 0.012 fC (0.8 ps) in sample 1, and 7.5 ps in the windows with it by 0.008 fC in sample 4;
* 7.5 ps in the windows alone by 0.0018 fC at N = 8 (sample 1): none taken. Earlier: 10 ps steps
* throughout against 5 ps moved the zero by 0.4 ps. The cycles of edges 1 to 4 agree within
* 0.0014 fC (N = 4).
* Runs continued in place of restarted (stop, FB's skew changed with alter, resume; scratch runs of
* sample 1 at tt): the first cycle after a change of skew went 12 % (N = 8) and 17 % (N = 4) past
* the change in charge, the next fell 2.5 % and 1.2 % short, and a zero found so lay 0.8 and 0.65 ps
* from the zero of restarted runs: not taken; each run starts from its .ic.
* Sign: skew = t(FB's source edge) - t(REF's source edge), positive when FB lags REF (the loop
* bench's sign of the REF-to-FB offset); the loop settles where the integral pump's net charge
* per cycle is zero, so skew_zero is the static phase error that the PFD and pumps give the loop
* with REF and FB driven alike (the other charge into VINT in lock, the leakage of ebb_lpf, is in
* the bench too).
* Figures (printed for a lock point when both of its searches succeeded):
*   offset_ps           |skew_zero| of each lock point, printed once for each (N = 8, then
*                       N = 4): the row's figure, every value judged
*   offset_nN_ps        the same, under the point's own name (N = 8 or 4)
*   skew_zero_nN_ps     the signed zero-charge skew, ps (positive: FB lags REF)
*   q0_nN_fc            the integral pump's net charge per REF cycle at zero skew, fC (+ into VINT)
*   slope_nN_ua         the charge per cycle per unit of skew at the zero, fC/ns = uA (last secant)
*   q_spread_nN_fc      the largest difference between the two measured cycles' charges of any
*                       run, fC
*   f_nN_mhz, band_nN, vint_nN_v, vc_nN_v, trials_nN   the lock point: its frequency (MHz), band,
*                       VINT (the held source's value), VC (the mean over the frequency window, V)
*                       and search trials (those that ended at their pause and the band trials
*                       included)
*   band_trials_nN      the trials of the band choice (at VINT's reset level)
*   runs_nN             the runs of the charge search, the trial that held included
*   vint_rst_v          VINT's reset level, V (printed once a sample, before N = 8's figures)
* No measure is expected to fail (may_fail empty): every lock trial lies in the control range (a
* band trial at the reset level may lie outside it).
* Against this bench before (commit 7e53852's deck, band 3 at both points: `signoff sim
* signoff/pll.toml pfdcp --corner tt --samples 20 -j 2`, build/me/tt20-old; after: build/me/tt20-new,
* this deck, the same seeds; extraction of ebb_vco): the lock points moved to where the controller
* takes them, so the figures move with them and no tolerance against the bench before applies.
* The reset level 1.0427 to 1.0504 V; every sample in band 0 at N = 8 (VINT 1.0579 to 1.0654 V
* against 1.1904 to 1.1975 V in band 3) and band 7 at N = 4 (1.0257 to 1.0331 V against 0.9304 to
* 0.9375 V). offset_ps at N = 8: mean 22.02 ps, at most 51.40 (sample 13) against 20.01 and 51.00
* (sample 15); at N = 4: mean 27.90 ps, at most 56.12 (sample 13) against 76.12 and 114.91 (sample
* 13); the row's worst value 56.12 ps against 114.91. skew_zero is negative (FB leads) in 19 of 20
* samples at each point. The same search with the charge's first slopes at 23 and 24 uA
* (build/me/tt20-t2: a different path of the charge search, the same lock trials) gave offset_ps
* within 0.44 ps at N = 8 and 0.15 ps at N = 4 of these. As before, a figure moves with the held
* trial's place in the 0.2 % window (the ring runs free near N x 100 MHz: FB comes from the bench,
* and the charge of the measured cycles depends on its phase at their REF edges): up to about
* 1.5 ps in band 3 (note "PFD and pump offset bench: first guesses of an older cut, nine transients
* a sample"), not measured in bands 0 and 7. The frequency measure's change alone left every figure of 5 samples at tt the
* same (build/me/tt5-before, tt5-t1). Without mismatch (one run each, `--samples 0`, this deck):
* ss 5.42 ps (band 0, VINT 1.1665 V) and 57.50 ps (band 4, 1.0365 V), ff 12.73 ps (band 4,
* 1.1119 V: the band trial at the reset level held) and 32.99 ps (band 7, 0.9544 V) (N = 8,
* N = 4; build/me/t2f-ss, t2f-ff), against ss 23.11 and 78.04 ps, ff 6.12 and 69.01 ps for the
* bench before (its header's runs of commit 9d2d040, build/me/pfd-ss, pfd-ff, not run again; the
* reset level 1.0158 V at ss and 1.1119 V at ff, the characterisation's to the digit). At ss N = 4
* takes band 4, where the model's cold start locks in band 3: at the reset level band 3 runs 422.2
* MHz and band 4 380.5 MHz, 22.2 above and 19.5 below 400 MHz, within a count of equally near for
* the controller's windows (note "PFD and pump offset bench: the lock points were not where the
* controller locks").
* Run time, extraction, processor time on the shared 8-core machine: the 20 samples at tt 1171.4 s,
* 58.6 s a sample (build/me/tt20-new, two at a time; 123 transients, 6 or 7 a sample: at each point
* one band trial at the reset level, which ends at its pause, the held trial and one charge run,
* a second charge run at N = 8 in 3 samples), against 1074.4 s, 53.7 s a sample (103 transients)
* for the bench before in build/me/tt20-old on the same machine the same hour: 97 s more in all,
* 4.9 s (9 %) a sample; the longest sample 82 s of wall time two at a time (73 s before). The
* reset level's operating point is one op a sample. At sf, 1.71 V, -40 C (`-D spec=skew --corner
* sf_cold`, 2 samples, build/me/sfc-new): 278.1 s, 139 s a sample (N = 8 in band 0 after one band
* trial; N = 4 in band 3, the bench before's band, after 5 band trials, bands 7 to 3), against
* 96.8 s a sample for the bench before (build/me/sfc-before, 20 samples). Without mismatch,
* one at a time beside another run: ss 137.3 s (N = 4 after 5 band trials, bands 7 to 3, and 2 in
* band 4), ff 174.8 s (N = 8 after 5 band trials, bands 0 to 4), against 124.9 s and 180.6 s for
* the bench before (its header).

.include $ROOT/build/xschem/ebb_pfd.spice
.include $ROOT/build/xschem/ebb_cp.spice
.include $ROOT/build/xschem/ebb_pump_dac.spice
.include $ROOT/build/xschem/ebb_lpf.spice
.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_div.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/vco/ebb_vco.spice

.param vdd=1.8
.param fref=100e6 tedge=80p tref=5n
* the trial's VINT, the offset VINT - VC for the .ic, the band code (B2..B0), FB's skew
.param vop=1.2265 dvc=0.05 bnd=3 skew=0
* VINT's source's series resistance (1e9 opens it: VINT's reset level), PFD_EN and VINT_RST (0, 1)
.param rvs=1m pen=1 prst=0
* the lock point's N (N3..N0) and its pump words, set by the control section for each point
.param nn=8 icpi=6 icpp=9
* the time step's bound (benches/pfdcp_step.va): the first measured REF edge, the windows' count,
* their start and end after each edge (widened by the skew), the steps inside and outside them
.param gov_t0=15n gov_nw=2 gov_wa=-0.2n gov_wb=1.5n gov_fine=5p gov_coarse=25p

* ---- pfdcp core: begin
* the lines of spice/ebb_pll_core.spice, as the core has them; the divider's output is FBDIV
.subckt pfdcp_core VDD VSS REF FB PFD_EN VINT_RST N0 N1 N2 N3 B0 B1 B2
+ ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 CLK_OUT FBDIV VINT VC
xbias VDD VSS VDD NB PB ebb_bias
xpfd VDD VSS REF FB PFD_EN UP UPB DN DNB ebb_pfd
xdac VDD VSS VINT ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 IREF_I IREF_P ebb_pump_dac
xcpi VDD VSS UP UPB DN DNB IREF_I VINT ebb_cp
xcpp VDD VSS UP UPB DN DNB IREF_P VC ebb_cp m=32
xlpf VDD VSS VINT VINT_RST ebb_lpf
xvco VDD VSS VINT B0 B1 B2 P1 P2 P3 VC ebb_vco
xbuf VDD VSS P1 P2 NB CLK_OUT ebb_outbuf
xdiv VDD VSS CLK_OUT N0 N1 N2 N3 FBDIV ebb_div
Cwire_REF REF VSS 3f
Cwire_FB FB VSS 3f
Cwire_UP UP VSS 4f
Cwire_UPB UPB VSS 4f
Cwire_DN DN VSS 4f
Cwire_DNB DNB VSS 4f
Cwire_IREF_I IREF_I VSS 3f
Cwire_IREF_P IREF_P VSS 3f
Cwire_VINT VINT VSS 8f
Cwire_VC VC VSS 6f
Cwire_CLK CLK_OUT VSS 6f
Cwire_NB NB VSS 5f
.ends pfdcp_core
* ---- pfdcp core: end

* supplies: the IP's and the bench drivers'
Vsup vdd_ip 0 {vdd}
Vbench vddb 0 {vdd}

* REF and FB: 100 MHz, 80 ps edges, 50 ohm sources; FB's edges skew after REF's
Vrefs refs 0 pulse(0 {vdd} {tref} {tedge} {tedge} {0.5/fref - tedge} {1/fref})
Rref refs ref 50
Vfbs fbs 0 pulse(0 {vdd} {tref + skew} {tedge} {tedge} {0.5/fref - tedge} {1/fref})
Rfb fbs fb 50

* data pins through 1 kohm: PFD_EN high, VINT_RST low, N, the band, the pump words
Ven ens 0 {vdd*pen}
Ren ens pfd_en 1k
Vrst rsts 0 {vdd*prst}
Rrst rsts vint_rst 1k
Vn0 n0s 0 {vdd*(nn - 2*floor(nn/2))}
Vn1 n1s 0 {vdd*(floor(nn/2) - 2*floor(nn/4))}
Vn2 n2s 0 {vdd*(floor(nn/4) - 2*floor(nn/8))}
Vn3 n3s 0 {vdd*floor(nn/8)}
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k
Vb0 b0s 0 {vdd*(bnd - 2*floor(bnd/2))}
Vb1 b1s 0 {vdd*(floor(bnd/2) - 2*floor(bnd/4))}
Vb2 b2s 0 {vdd*floor(bnd/4)}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Vi0 i0s 0 {vdd*(icpi - 2*floor(icpi/2))}
Vi1 i1s 0 {vdd*(floor(icpi/2) - 2*floor(icpi/4))}
Vi2 i2s 0 {vdd*(floor(icpi/4) - 2*floor(icpi/8))}
Vi3 i3s 0 {vdd*floor(icpi/8)}
Ri0 i0s icpi0 1k
Ri1 i1s icpi1 1k
Ri2 i2s icpi2 1k
Ri3 i3s icpi3 1k
Vp0 p0s 0 {vdd*(icpp - 2*floor(icpp/2))}
Vp1 p1s 0 {vdd*(floor(icpp/2) - 2*floor(icpp/4))}
Vp2 p2s 0 {vdd*(floor(icpp/4) - 2*floor(icpp/8))}
Vp3 p3s 0 {vdd*floor(icpp/8)}
Rp0 p0s icpp0 1k
Rp1 p1s icpp1 1k
Rp2 p2s icpp2 1k
Rp3 p3s icpp3 1k

* VINT held at the trial's value: its current is the net current into VINT (1 mohm in series;
* opened for the operating point that finds VINT's reset level)
Vvint vints 0 {vop}
Rvint vints vint {rvs}

* the device under test
xc vdd_ip 0 ref fb pfd_en vint_rst n0 n1 n2 n3 b0 b1 b2
+ icpi0 icpi1 icpi2 icpi3 icpp0 icpp1 icpp2 icpp3 clk_out fbdiv vint vc pfdcp_core

* loads: the divider's output (the PFD's FB input and its wire, which FB from the bench now
* feeds), CLK_OUT's clock tree root buffer on the bench supply, and the tree
Cfbdiv fbdiv 0 5f
xroot clk_out 0 0 vddb vddb tree sky130_fd_sc_hd__clkbuf_16
Ctree tree 0 200f

.ic v(vc)={vop - dvc} v(xc.p1)=0 v(xc.p2)={vop - dvc} v(xc.p3)=0 v(xc.nb)=0.8

* the time step's bound: no current, no node but ground (benches/pfdcp_step.va)
Nstep 0 pfdcp_stepm
.model pfdcp_stepm pfdcp_step t0={gov_t0} per={1/fref} nw={gov_nw} wa={gov_wa + min(0, skew)}
+ wb={gov_wb + max(0, skew)} fine={gov_fine} coarse={gov_coarse}

* only the vectors that the control section reads
.save v(clk_out) v(vc) i(vvint) v(vdd_ip)

.options method=trap noopiter klu
.tran 5p 40.1n 0 25p

.control
set num_threads=1
* the time step's bound, compiled into the run's folder and loaded before the circuit is read
pre_shell openvaf --target_cpu generic $ROOT/benches/pfdcp_step.va -o pfdcp_step.osdi
pre_osdi ./pfdcp_step.osdi
* every vector is made here, before the first run, so that each run's plot sees it
* the lock points (set for each by the lock points block)
let ipt = 0
let npt = 2
let pok = 1
let pn = 8
let picpi = 6
let picpp = 9
let pb0 = 3
let pdv0 = 0.0633
let ps0 = 1515
let pg0 = 31e-6
let pfmn = 10
* the band choice at VINT's reset level: the level (vr), each band's frequency there and its
* VINT - VC (-1: not run), the phase (0: the band choice, 1: VINT in the chosen band), the band
* chosen, the trials it took, and whether the current plot is the chosen band's trial
let vr = -1
let vint_rst_v = -1
let fbv = vector(8)*0 - 1
let dvb = vector(8)*0
let phase = 0
let bsel = -1
let nband = 0
let notcur = 0
let kb = 0
* the lock point search
let ftgt = 800
let ftol = 1.6
let vlo = 0.9
let vtop = 0.45
let vhi = 1.35
let slope = 1530
let vt = 1.2265
let b = 3
let dvcv = 0.05
let dvcu = 0.05
let dvtol = 1e-3
let dvkt = 0.07
let dvk = 0.07
let dvp = 0
let dirb = 0
let vp = -1
let fp = -1
let bp = -1
let vcm = -1
let f = -1
let fnext = -1
let sn = 0
let vn = 0
let bn = 0
let ntry = 0
let maxtry = 16
let nheld = 0
let done = 0
let vddc = 1.8
let trun = 40.1e-9
let tpause = 0
let paused = 0
* frequency measure: inputs and outputs
let fm_n = 10
let tstop = 40.1e-9
let fm_from = 12e-9
let fm_vth = 0.9
let fm_ok = 0
let fm_f = -1
let fm_t1 = -1
let fm_tn = -1
let fm_np = 0
let fm_ck1 = -1
let fm_ck2 = -1
let fm_need = 0
let fm_pre = 0.1e-9
let fm_fa = 11.9e-9
let fm_k = 0
let fm_j = 0
let fm_r = -1
* charge measure: inputs and outputs
let pq_tref = 5e-9
let pq_per = 10e-9
let pq_k0 = 2
let pq_nc = 2
let pq_g0 = 31e-6
let pq_s1min = 2e-12
let pq_smax = 2e-9
let pq_tol = 0.5e-12
let pq_rel = 0.1
let pq_settle = 0.05e-15
let pq_maxrun = 6
let pq_have0 = 1
let pq_ok = 0
set pq_tstep = 5p
set pq_tstop = 40.1n
set pq_tmax = 25p
* the step bound's windows: the measured REF edges
let gov_t0v = pq_tref + pq_k0*pq_per
set gts = $&gov_t0v
alterparam gov_t0 = $gts
set gns = $&pq_nc
alterparam gov_nw = $gns
while ipt < npt
  if pok = 1
* ---- lock points: begin
* For each lock point: N (N3..N0), its pump words ICPI and ICPP (rtl/ebb_pump_table.sv), the band
* whose trial the band choice runs first (the band it takes at tt), the first VINT step's slope
* in that band (MHz/V), the first trial's VINT - VC (V, for the .ic: N = 8's; N = 4 starts from
* the offset of N = 8's last trial), the charge's first slope guess (A), and the frequency
* measure's periods (12.5 ns of CLK_OUT at the target).
    if ipt = 0
      let pn = 8
      let picpi = 6
      let picpp = 9
      let pb0 = 0
      let pdv0 = 0.0133
      let ps0 = 2000
      let pg0 = 34e-6
      let pfmn = 10
    else
      let pn = 4
      let picpi = 6
      let picpp = 8
      let pb0 = 7
      let ps0 = 1160
      let pg0 = 31e-6
      let pfmn = 5
    end
* ---- lock points: end
    let ftgt = pn*100
    let ftol = 0.002*ftgt
    let pq_g0 = pg0
    set ns = $&pn
    alterparam nn = $ns
    set ns = $&picpi
    alterparam icpi = $ns
    set ns = $&picpp
    alterparam icpp = $ns
    alterparam skew = 0
* ---- 0. VINT's reset level (once a sample, at the first point): an operating point with
* VINT_RST high, PFD_EN low and VINT's source opened (1e9 ohm), as the controller holds VINT
* for its band search: the reset follower and its bleed set VINT
    if ipt = 0
      alterparam rvs = 1e9
      alterparam pen = 0
      alterparam prst = 1
      reset
      delete all
      save v(vint)
      let vr = -1
      op
      let vr = v(vint)
      alterparam rvs = 1m
      alterparam pen = 1
      alterparam prst = 0
      let vint_rst_v = vr
      print vint_rst_v
      let dvcv = pdv0
    end
    let fm_n = pfmn
    let slope = ps0
    let vt = vr
    let b = pb0
    let kb = 0
    while kb < 8
      set kbs = $&kb
      let fbv[$kbs] = -1
      let dvb[$kbs] = 0
      let kb = kb + 1
    end
    let phase = 0
    let bsel = -1
    let nband = 0
    let notcur = 0
    let dirb = 0
    let vp = -1
    let fp = -1
    let bp = -1
    let vcm = -1
    let f = -1
    let ntry = 0
    let nheld = 0
    let done = 0
    if vr < 0.3
      echo "ERROR: pfdcp bench: VINT's reset level not found; no figures printed"
      let done = 5
    end
    let fnext = ftgt
* ---- 1. the lock point
    while ntry < maxtry
      if done = 0
        set vs = $&vt
        set bs = $&b
        set dvs = $&dvcv
        let dvcu = dvcv
        alterparam vop = $vs
        alterparam bnd = $bs
        alterparam dvc = $dvs
        reset
* the run: the charge measure's run (the same tran), long enough for fm_n + 1.5 periods at 0.8
* times the lower of the last trial's frequency and the target
        let tstop = fm_from + (fm_n + 1.5)/(0.8*fnext*1e6)
        if tstop < trun
          let tstop = trun
        end
        set tstops = $&tstop
* the run pauses where the frequency window ends at fnext, with a period to spare (fm_n + 2.5
* periods after fm_from); it runs on to tstop when the window has not ended by then (CLK_OUT's
* first period after fm_from times fm_n + 1 from its first edge, a period to spare) and when the
* trial holds (the charge measure's run)
        let tpause = fm_from + (fm_n + 2.5)/(fnext*1e6)
        set tps = $&tpause
        delete all
        save v(clk_out) v(vc) i(vvint) v(vdd_ip)
        stop when time > $tps
        tran $pq_tstep $tstops 0 $pq_tmax
        let paused = 1
        let vddc = v(vdd_ip)[0]
        let vhi = vddc - vtop
        let fm_vth = vddc/2
        let fm_ck1 = -1
        let fm_ck2 = -1
        set fm_th = $&fm_vth
        let fm_fa = fm_from - fm_pre
        set fm_t0 = $&fm_fa
        let fm_k = 0
        let fm_j = 1
        while fm_j <= 3
          if fm_k = 0
            let fm_r = -1
            set fm_js = $&fm_j
            meas tran fm_r when v(clk_out)=$fm_th rise=$fm_js from=$fm_t0
            if fm_r >= fm_from
              let fm_k = fm_j
              let fm_ck1 = fm_r
            end
          end
          let fm_j = fm_j + 1
        end
        if fm_k > 0
          let fm_np = fm_k + 1
          set fm_ns = $&fm_np
          meas tran fm_ck2 when v(clk_out)=$fm_th rise=$fm_ns from=$fm_t0
        end
        let fm_need = fm_ck1 + (fm_n + 1)*(fm_ck2 - fm_ck1)
        if fm_ck1 < fm_from
          let fm_need = tstop
        end
        if fm_ck2 <= fm_ck1
          let fm_need = tstop
        end
        if fm_need > time[length(time) - 1]
          delete all
          save v(clk_out) v(vc) i(vvint) v(vdd_ip)
          resume
          let paused = 0
        end
* ---- frequency measure: begin
* In: fm_from (s), fm_n (whole periods), fm_vth (V), fm_pre (s, under a period). Out: fm_ok (1
* when both edges were found), fm_f (MHz), fm_t1 and fm_tn (the first and last rising edge).
* The rising crossings of v(clk_out) at fm_vth are counted by meas from fm_from - fm_pre; r1 is
* the first of the first three that is not before fm_from, r(n+1) the n-th after it; f = n /
* (r(n+1) - r1). (meas counts from the step that holds its from: a crossing inside that step
* may lie up to a step before it, which from fm_from itself would be taken as r1 and fail; from
* fm_pre earlier, the crossing it then takes is passed over and the next one counted.) A failed
* meas keeps its old value: each is set to -1 first; none of the three not before fm_from, or an
* r(n+1) not after r1, fails.
        let fm_ok = 1
        let fm_f = -1
        let fm_t1 = -1
        let fm_tn = -1
        set fm_th = $&fm_vth
        let fm_fa = fm_from - fm_pre
        set fm_t0 = $&fm_fa
        let fm_k = 0
        let fm_j = 1
        while fm_j <= 3
          if fm_k = 0
            let fm_r = -1
            set fm_js = $&fm_j
            meas tran fm_r when v(clk_out)=$fm_th rise=$fm_js from=$fm_t0
            if fm_r >= fm_from
              let fm_k = fm_j
              let fm_t1 = fm_r
            end
          end
          let fm_j = fm_j + 1
        end
        if fm_k = 0
          let fm_ok = 0
        else
          let fm_np = fm_k + fm_n
          set fm_ns = $&fm_np
          meas tran fm_tn when v(clk_out)=$fm_th rise=$fm_ns from=$fm_t0
          if fm_tn <= fm_t1
            let fm_ok = 0
          end
        end
        if fm_ok = 1
          let fm_f = fm_n/(fm_tn - fm_t1)/1e6
        else
          echo "ERROR: frequency measure: CLK_OUT's rising edges were not found"
        end
* ---- frequency measure: end
        let ntry = ntry + 1
        if fm_ok = 0
          let done = 2
        else
          let vcm = -1
          set fm_t1s = $&fm_t1
          set fm_tns = $&fm_tn
          meas tran vcm avg v(vc) from=$fm_t1s to=$fm_tns
          if vcm > 0
            let dvcv = vt - vcm
          end
          let f = fm_f
          let fnext = f
          if f > ftgt
            let fnext = ftgt
          end
          let notcur = 0
          if phase = 0
            set bs = $&b
            let dvb[$bs] = dvcv
* ---- band choice: begin
* In: b (the band of the trial just run at VINT's reset level), f (its frequency, MHz), ftgt (MHz),
* fbv (each band's frequency at the reset level, MHz; -1 where not run). Out: fbv[b] = f, bsel
* (the band chosen; -1 while none is, -2 on an input that is not a band or a frequency) and bn
* (the next band to run while none is). The next band is one towards the target (slower, b + 1,
* while f is at or above it; else faster) until two neighbours lie on either side of the target,
* or an end band misses it (0 below it, 7 at or above it); then the nearer of the two, the lower
* code (the faster band) when equally near, as the controller's search takes it.
            let bsel = -1
            let bn = -1
            if b < 0
              let bsel = -2
            end
            if b > 7
              let bsel = -2
            end
            if f <= 0
              let bsel = -2
            end
            if bsel = -2
              echo "ERROR: band choice: not a band (0 to 7) or a frequency"
            else
              set bs = $&b
              let fbv[$bs] = f
              if f >= ftgt
                if b = 7
                  let bsel = 7
                else
                  if fbv[b + 1] > 0
                    let bsel = b
                    if f - ftgt > ftgt - fbv[b + 1]
                      let bsel = b + 1
                    end
                  else
                    let bn = b + 1
                  end
                end
              else
                if b = 0
                  let bsel = 0
                else
                  if fbv[b - 1] > 0
                    let bsel = b - 1
                    if fbv[b - 1] - ftgt > ftgt - f
                      let bsel = b
                    end
                  else
                    let bn = b - 1
                  end
                end
              end
            end
* ---- band choice: end
            if bsel = -2
              let done = 6
            end
            if bsel = -1
              let b = bn
            end
            if bsel >= 0
* chosen: the search for VINT starts from the chosen band's trial at the reset level (the current
* plot when it was the last trial run)
              let phase = 1
              let nband = ntry
              let notcur = 1
              if bsel = b
                let notcur = 0
              end
              if notcur = 1
                let b = bsel
                set bs = $&b
                let f = fbv[b]
                let dvcv = dvb[b]
                let fnext = f
                if f > ftgt
                  let fnext = ftgt
                end
              end
            end
          end
        end
        if done = 0
          if phase = 1
          if abs(f - ftgt) <= ftol
* held; its run is the charge measure's run at zero skew only when its .ic held VC within dvtol
* of where the trial found it and it is the current plot; else the same band and VINT again,
* with the offset just measured
            if abs(dvcv - dvcu) <= dvtol
              if notcur = 0
                let done = 1
                let nheld = ntry
                if paused = 1
                  delete all
                  save v(clk_out) v(vc) i(vvint) v(vdd_ip)
                  resume
                  let paused = 0
                end
              end
            end
          else
            if b = bp
              let sn = (f - fp)/(vt - vp)
              if sn > 200
                let slope = sn
              end
            end
            let vn = vt + (ftgt - f)/slope
            let bn = b
            if vn > vhi
              let vn = vhi
              if vt > vhi - 1e-4
* the target lies above this band at the top of the range: a faster band
                if dirb > 0
                  let done = 3
                else
                  let dirb = -1
                  let bn = b - 1
                  if bn < 0
                    let done = 3
                  end
                end
              end
            end
            if vn < vlo
              let vn = vlo
              if vt < vlo + 1e-4
* the target lies below this band at the bottom of the range: a slower band
                if dirb < 0
                  let done = 3
                else
                  let dirb = 1
                  let bn = b + 1
                  if bn > 7
                    let done = 3
                  end
                end
              end
            end
* the next trial's .ic offset: this one's moved along VINT by the offset's slope over the last two
* trials of the band (dvkt, 0.07, before two; the regulator's VINT - VC grows with VINT), so that
* the trial that holds was started near its own offset
            let dvk = dvkt
            if b = bp
              if abs(vt - vp) > 1e-3
                let dvk = (dvcv - dvp)/(vt - vp)
                if abs(dvk) > 0.5
                  let dvk = dvkt
                end
              end
            end
            let dvp = dvcv
            if bn = b
              let dvcv = dvcv + dvk*(vn - vt)
            end
            let vp = vt
            let fp = f
            let bp = b
            let vt = vn
            let b = bn
          end
          end
        end
      else
        let ntry = ntry + 1
      end
    end
    if done = 3
      echo "ERROR: pfdcp bench: no band holds the target over the control range; no figures printed"
    end
    if done = 2
      echo "ERROR: pfdcp bench: a trial's CLK_OUT edges were not found; no figures printed"
    end
    if done = 0
      echo "ERROR: pfdcp bench: the target within 0.2 % not found in 16 trials; no figures printed"
    end
    if done = 6
      echo "ERROR: pfdcp bench: the band choice failed; no figures printed"
    end
    if vcm <= 0
      if done = 1
        echo "ERROR: pfdcp bench: VC not measured at the lock point; no figures printed"
        let done = 4
      end
    end
    if done = 1
* ---- 2. the zero-charge skew at the lock point (VINT, band and .ic of the trial that held it;
* its run, the current plot, is the run at zero skew)
* ---- charge measure: begin
* In: pq_tref (s, REF's first rising source edge), pq_per (s, REF's period), pq_k0 (the first
* measured REF edge, counted from 0), pq_nc (cycles), pq_g0 (A, the first guess of the slope),
* pq_s1min (s, the least first step), pq_smax (s, the largest first step and the largest zero
* accepted), pq_tol (s) and pq_rel (a fraction of the zero): the search ends at a secant step
* under the larger of pq_tol and pq_rel times the zero, pq_settle (C, the largest
* difference between the cycles of one run: settled), pq_maxrun, pq_have0 (1: the current plot
* is the run at skew 0, made by the caller with the same circuit and tran; 0: the block makes
* it), and the strings pq_tstep, pq_tstop, pq_tmax (each run's tran). Runs the circuit at skews
* (alterparam skew, reset, tran); each run's charge per cycle is the integral of i(vvint) over the
* cycles of REF edges pq_k0 .. pq_k0 + pq_nc - 1 (from half a period before each edge to half a
* period after) over pq_nc. Out: pq_ok (1 when the zero was found), pq_zero (s), pq_q0 (C, at
* skew 0), pq_slope (A, the last secant), pq_spread (C, the largest cycle-to-cycle difference of
* any run), pq_runs (runs measured, the one at skew 0 included). Its own vectors are made in the
* const plot, so that every run's plot sees them.
      set pq_plot = $curplot
      setplot const
      let pq_zero = 0
      let pq_q0 = 0
      let pq_slope = 0
      let pq_sp = 0
      let pq_q = 0
      let pq_qp = 0
      let pq_z = 0
      let pq_k = 0
      let pq_c0 = 0
      let pq_c1 = 0
      let pq_qc = 0
      let pq_sum = 0
      let pq_min = 0
      let pq_max = 0
      let pq_tend = 0
      let pq_need = 0
      let pq_none = 1e30
      let pq_ok = 1
      let pq_done = 0
      let pq_runs = 0
      let pq_s = 0
      let pq_spread = 0
      let pq_old = 0
      let pq_w = 0
      while pq_runs < pq_maxrun
        if pq_done = 0
          if pq_ok = 1
            let pq_old = 0
            if pq_runs = 0
              if pq_have0 = 1
                let pq_old = 1
              end
            end
            if pq_old = 1
              setplot $pq_plot
            else
              set pq_ss = $&pq_s
              alterparam skew = $pq_ss
              reset
              tran $pq_tstep $pq_tstop 0 $pq_tmax
            end
            let pq_tend = time[length(time) - 1]
            let pq_need = pq_tref + (pq_k0 + pq_nc - 0.5)*pq_per
            if pq_tend < pq_need
              echo "ERROR: charge measure: the run ends before its last cycle"
              let pq_ok = 0
            end
            let pq_sum = 0
            let pq_k = 0
            while pq_k < pq_nc
              if pq_ok = 1
                let pq_c0 = pq_tref + (pq_k0 + pq_k - 0.5)*pq_per
                let pq_c1 = pq_c0 + pq_per
                set pq_c0s = $&pq_c0
                set pq_c1s = $&pq_c1
                let pq_qc = pq_none
                meas tran pq_qc integ i(vvint) from=$pq_c0s to=$pq_c1s
                if pq_qc = pq_none
                  echo "ERROR: charge measure: the current into VINT was not found"
                  let pq_ok = 0
                else
                  if pq_k = 0
                    let pq_min = pq_qc
                    let pq_max = pq_qc
                  end
                  if pq_qc < pq_min
                    let pq_min = pq_qc
                  end
                  if pq_qc > pq_max
                    let pq_max = pq_qc
                  end
                  let pq_sum = pq_sum + pq_qc
                end
              end
              let pq_k = pq_k + 1
            end
            if pq_ok = 1
              if pq_max - pq_min > pq_settle
                echo "ERROR: charge measure: the cycles' charges differ by more than pq_settle (not settled)"
                let pq_ok = 0
              end
            end
            if pq_ok = 1
              let pq_q = pq_sum/pq_nc
              if pq_max - pq_min > pq_spread
                let pq_spread = pq_max - pq_min
              end
              if pq_runs = 0
                let pq_q0 = pq_q
                let pq_z = -pq_q/pq_g0
                if abs(pq_z) < pq_s1min
                  let pq_z = pq_s1min
                  if pq_q > 0
                    let pq_z = -pq_s1min
                  end
                end
                if pq_z > pq_smax
                  let pq_z = pq_smax
                end
                if pq_z < -pq_smax
                  let pq_z = -pq_smax
                end
              else
                let pq_slope = (pq_q - pq_qp)/(pq_s - pq_sp)
                if pq_slope > 0
                  let pq_z = pq_s - pq_q/pq_slope
                  if abs(pq_z) > pq_smax
                    echo "ERROR: charge measure: the charge's zero lies beyond the skews searched"
                    let pq_ok = 0
                  end
                  let pq_w = pq_rel*abs(pq_z)
                  if pq_w < pq_tol
                    let pq_w = pq_tol
                  end
                  if abs(pq_z - pq_s) < pq_w
                    let pq_done = 1
                    let pq_zero = pq_z
                  end
                else
                  echo "ERROR: charge measure: the charge does not rise with the skew (no zero crossing)"
                  let pq_ok = 0
                end
              end
              let pq_sp = pq_s
              let pq_qp = pq_q
              let pq_s = pq_z
            end
            let pq_runs = pq_runs + 1
          end
        end
        if pq_ok = 0
          break
        end
        if pq_done = 1
          break
        end
      end
      if pq_done = 0
        if pq_ok = 1
          echo "ERROR: charge measure: the search did not end within its runs"
        end
        let pq_ok = 0
      end
* ---- charge measure: end
    end
    if pq_ok = 1
      if done = 1
        let offset_ps = abs(pq_zero)*1e12
        print offset_ps
      end
    end
    let pok = 0
    if pq_ok = 1
      if done = 1
        let pok = 1
      end
    end
* ---- figures: begin
    if pok = 1
      if pn = 8
        let offset_n8_ps = abs(pq_zero)*1e12
        let skew_zero_n8_ps = pq_zero*1e12
        let q0_n8_fc = pq_q0*1e15
        let slope_n8_ua = pq_slope*1e6
        let q_spread_n8_fc = pq_spread*1e15
        let f_n8_mhz = fm_f
        let band_n8 = b
        let vint_n8_v = vt
        let vc_n8_v = vcm
        let trials_n8 = nheld
        let band_trials_n8 = nband
        let runs_n8 = pq_runs
        print offset_n8_ps
        print skew_zero_n8_ps
        print q0_n8_fc
        print slope_n8_ua
        print q_spread_n8_fc
        print f_n8_mhz
        print band_n8
        print vint_n8_v
        print vc_n8_v
        print trials_n8
        print band_trials_n8
        print runs_n8
      end
      if pn = 4
        let offset_n4_ps = abs(pq_zero)*1e12
        let skew_zero_n4_ps = pq_zero*1e12
        let q0_n4_fc = pq_q0*1e15
        let slope_n4_ua = pq_slope*1e6
        let q_spread_n4_fc = pq_spread*1e15
        let f_n4_mhz = fm_f
        let band_n4 = b
        let vint_n4_v = vt
        let vc_n4_v = vcm
        let trials_n4 = nheld
        let band_trials_n4 = nband
        let runs_n4 = pq_runs
        print offset_n4_ps
        print skew_zero_n4_ps
        print q0_n4_fc
        print slope_n4_ua
        print q_spread_n4_fc
        print f_n4_mhz
        print band_n4
        print vint_n4_v
        print vc_n4_v
        print trials_n4
        print band_trials_n4
        print runs_n4
      end
    else
      echo "ERROR: pfdcp bench: the zero-charge skew was not found; no figures printed"
    end
* ---- figures: end
  end
  let ipt = ipt + 1
end
.endc
.end
