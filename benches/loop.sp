* ebb-anchor loop bench: the whole PLL on transistors, from preset codes to lock at N x 100 MHz (here
* the model comparison's run: the phase step at N = 7 and the N step from 7 to 8; the loop bench's
* lock runs at N = 8 and N = 4 are this deck with options)
*
* ebb_pll_core with every analog block as transistors (the drawn regulated ring ebb_vco as
* extracted from its layout, the other blocks as their leaf cells' xschem netlists with the kit's
* junction areas and the estimated wire loads), fed by a 100 MHz REF through 50 ohm with
* 80 ps edges, CLK_OUT loaded by the clock tree's root buffer (sky130_fd_sc_hd__clkbuf_16 driving
* 200 fF of tree; its 40 parallel devices joined into 4 of the same multiplicity,
* char_clkbuf_16_joined, which scripts/char.tcl writes beside the kit's cell: the same circuit).
* Every control pin (band, pump words, N, PFD_EN, VINT_RST) is driven as data through 1 kohm
* from the bench's own supply, which is kept apart from the IP's, so that power_mw is the IP's
* alone.
*
* Sequence, all in the one deck (the band and VINT where the controller's band search and retries
* put the loop, at the corner; the controller's rule from its band-search and sequencer blocks):
*   reset level   an operating point with VINT_RST high: VINT where the reset follower holds it
*                 while the controller searches (vint_reset; the characterisation's vint_rst)
*   band search   the controller's: a three-step SAR from band 4 keeping each bit while the band's
*                 frequency is at or above the target (nend_c x 100 MHz), then the band b found
*                 against b + 1, the nearer the target kept, b on a tie (band 0 when even band 0 is
*                 below the target, band 7 when band 7 is at or above it): the characterisation's
*                 rule for its operating points, "the band whose sweep frequency at vint_rst is
*                 nearest the target, the lower code on a tie". Each band tried has one open-loop
*                 pass (PFD_EN low) with VINT_RST high, VINT starting at the reset level, N = 4:
*                 the ring's frequency is 4 x FB's (3 or 4 passes)
*   pass 1 and 2  open loop, VINT_RST low, N = nend_c (FB near 100 MHz at the target), in the
*                 search's band, VINT held on C_INT at
*                 1.05 V and at 1.15 V: the feedback frequency at each gives the VINT preset for
*                 nstart_c and nend_c x 100 MHz (vint_start, vint_end) by interpolation; where
*                 vint_end lies above the control range (or below it) the preset band moves to the
*                 next faster (or slower) band, as far as it must, and passes 1 and 2 are made again
*                 in each: the controller's retries (its sequencer steps the band by one when the
*                 loop has not locked in it, in the first retry's direction only)
*   pass 3        open loop at vint_start: the time of a feedback edge, so that REF can be placed
*                 ref_lead (1 ns) ahead of it
*                 Each pass reads FB's second and fourth rising edges and stops at the fourth (the
*                 control block's stop conditions, an edge at a time), never later than its 80 ns
*                 (60 ns for pass 3); what it computes is that of the whole pass, point for point.
*   main run      the same start; PFD_EN rises 2 ns before that REF edge (about 45 ns in) and the
*                 loop pulls in the 1 ns phase error (over by about 0.15 us: the model comparison's
*                 largest departure comes about 0.1 us in); at t_nstep = 0.3 us N0..N3 step from
*                 0111 to 1000 (N = 7 to 8) by 100 ps data edges, and the run ends at tstop =
*                 0.55 us: the model comparison's N step, whose largest departure comes within 20 ns
*                 of the step and the transistors' largest change within 0.2 us of it (in the
*                 two-core CI run of commit a695db0, where this run went on to 2.3 us for the lock's
*                 figures, n_step_err_pct over the 0.2, 0.25 and 0.3 us after the step equalled that
*                 over the whole 2 us after it at tt, ss and ff: 6.02 / 5.19 / 4.96; over 0.15 us
*                 it read 6.04 / 5.31 / 4.96). Up to 0.55 us the run is that run, point for point.
* The loop bench's lock runs (benches/model.tcl, bench::loop_lock_options): N = 8 and N = 4
* throughout (the N step after the run), the pump table's words for that N, REF on the feedback edge
* (ref_lead 0), tstop 1.0 us, at most 25 ps a step as here; the same band search and passes. The
* step's bound is set by the PFD's and pumps' edges, not by the ring's cycle: hand runs of the N = 4
* deck at tt (build/me/n4step50, n4step25, n4step12; then with REF 1 ns ahead and the run to
* 1.3 us) read static_phase_error_ps 30.599 / 25.569 / 22.219 and offset_spread_ps 20.07 / 2.80 /
* 3.61 at 50 / 25 / 12.5 ps, 149 / 217 / 422 s of processor time: the figure moves by 3.4 ps from 25
* to 12.5 ps, which the bench does not pay for (nor at N = 8, not run at 12.5 ps).
* Trap, at most 25 ps a step: 50 steps of the 800 MHz cycle, through every pass and the whole main
* run (tstep_c; every tran reads it). A step left to the truncation-error control before the
* figures' window (bounded in it alone) moved the window's figures by up to 9 ps at tt: the ring's
* simulated period follows the step's rule, and the loop is still settling when the window opens
* (note "Loop and supply decks: the step cannot be left free outside the windows that are read").
* The deck saves only the vectors that it and the figures read.
* Tolerance (of the deck as it was, to 2.3 us, its figures then the N = 8 lock's; since, see
* benches/model.tcl and the note "Loop bench: the lock judged in runs of its own"): where the band
* is unchanged (ss: band 0 before and after) the figures moved by the
* preset alone (passes 1 and 2 at N = 8 in place of 7): the reference run of commit b23ccea (band 3
* preset, its walk to band 0) read static_phase_error_ps 53.840, offset_spread_ps 82.953,
* period_pkpk_ps 9.413, ref_spur_dbc -42.57, power_mw 4.1801, phase_step_err_pct 8.35,
* n_step_err_pct 7.08; this deck 52.805 (N = 8's; the row's figure is N = 8's there), 81.780,
* 9.658, -42.67, 4.1802, 7.87, 6.42 (signoff sim loop --corner ss, build/me/loop-fin-ss, commit
* c9cde16). Extraction of ebb_vco with the other blocks' schematics. With the kit's 40-device root
* buffer (before it was joined, the same circuit) the offsets within 0.01 ps and fout within
* 0.01 ppm.
* Options: the values below are the loop bench's comparison run. scripts/loop_deck.tcl makes this
* deck with other values of a few of them (the pump words, N from the main run's start and after
* t_nstep, REF's lead, tstop, tmeas, the step bound tstep, a step of the IP's supply, a grid that
* bounds the time step in given windows) for the loop bench's lock runs, the supply bench
* (benches/supply.tcl) and the sweep over N (scripts/sweep_n.tcl); the band search runs at N = 4
* whatever the options, its target nend_c x 100 MHz, and passes 1 and 2 at N = nend_c.
* The loop bench reads each lock run's loop_edges.txt (scripts/loop_figures.tcl: locked and
* static_phase_error_ps over the last 50 REF cycles) and the comparison run's (scripts/compare.tcl);
* the deck prints power_mw over the last tmeas of the run (a lock run's window), and the band
* search's and passes' choices: vint_reset, search_f_mhz_bB (the ring's frequency at the reset
* level in each band tried), band_search, band_preset, vint_start, vint_end.
* Run time (processor, /usr/bin/time of signoff sim, -j 1, the machine loaded), of the bench as it
* was with this deck to 2.3 us and the N = 4 run to 1.3 us: the whole loop bench at tt 554 s before the band search (build/me/loop-base-tt, commit 7e53852: band 3, three passes)
* and 845 s with it and the N = 4 run (build/me/loop-fin2-tt, commit 9e3b6b8: this deck at N = 8
* in band 0 with an operating point and seven passes, the N = 4 run in band 7 with six, the model's
* cold starts and its runs on to 5.3 us); 775 s at ss and 857 s at ff (build/me/loop-fin-ss,
* loop-fin-ff, commit c9cde16); wall 486 / 441 / 486 s.
* The N = 4 deck by hand at tt, two side by side: 217 s at 25 ps, 149 s at 50 ps (build/me/n4step25,
* n4step50). Before: 6.4 minutes of one core at tt for this deck, hand runs of 477 s at tt and 517 s
* at ss (build/me/tt_base, build/me/ss_base, the passes 27 s and 84 s of them) on earlier commits.
.include $ROOT/build/xschem/ebb_pfd.spice
.include $ROOT/build/xschem/ebb_cp.spice
.include $ROOT/build/xschem/ebb_pump_dac.spice
.include $ROOT/build/xschem/ebb_lpf.spice
.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_div.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/vco/ebb_vco.spice
.include $ROOT/spice/ebb_pll_core.spice

.param vdd=1.8
.param fref=100e6 tedge=80p
* preset codes: band and pump words (ICPI, ICPP); VINT's preset is found by passes 1 to 3
.param band=3 icpi=6 icpp=9
.param vint_pre=1.0
* VINT_RST: 1 holds the reset (the band search's passes), 0 releases it
.param vrst=0
* N on N3..N0: n_now until t_nstep, n_end after it; the control block sets both before each run
* (the passes at N = 7, the main run from nstart_c to nend_c)
.param n_now=7 n_end=8
* REF's first edge (set by pass 3), its lead on the feedback, the enable and the N step
.param tref=5n ref_lead=1n
.param t_en=40n t_nstep=0.3u tstop=0.55u tmeas=500n
* a step of the IP's supply: by the fraction dvdd of vdd at t_vup, rising in t_vrise, and back at
* t_vdown; none here (dvdd = 0, and both times after tstop)
.param dvdd=0 t_vup=10u t_vdown=20u t_vrise=1n

* supplies: the IP's (measured) and the bench drivers' (excluded from power_mw)
Vsup vdd_ip 0 pwl(0 {vdd} {t_vup} {vdd} {t_vup + t_vrise} {vdd*(1 + dvdd)}
+ {t_vdown} {vdd*(1 + dvdd)} {t_vdown + t_vrise} {vdd})
Vbench vddb 0 {vdd}
* the time-step grid: none in this deck (scripts/loop_deck.tcl's options fine_step and fine_windows
* put on this line a bench-only source with a PWL corner, a breakpoint, every fine_step through each
* window: ngspice takes no step across a corner, so the step there is at most fine_step)
* grid: none

* REF: 100 MHz, 80 ps edges, 50 ohm source
Vrefs refs 0 pulse(0 {vdd} {tref} {tedge} {tedge} {0.5/fref - tedge} {1/fref})
Rref refs ref 50

* data pins through 1 kohm: band bits, pump words, N (n_now, then n_end at t_nstep: 0111 then 1000
* in the loop bench's main run), PFD_EN, VINT_RST
Vb0 b0s 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1s 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2s 0 {vdd*floor(band/4)}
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
Vn0 n0s 0 pwl(0 {vdd*(n_now - 2*floor(n_now/2))} {t_nstep} {vdd*(n_now - 2*floor(n_now/2))}
+ {t_nstep + 100p} {vdd*(n_end - 2*floor(n_end/2))})
Vn1 n1s 0 pwl(0 {vdd*(floor(n_now/2) - 2*floor(n_now/4))} {t_nstep} {vdd*(floor(n_now/2) - 2*floor(n_now/4))}
+ {t_nstep + 100p} {vdd*(floor(n_end/2) - 2*floor(n_end/4))})
Vn2 n2s 0 pwl(0 {vdd*(floor(n_now/4) - 2*floor(n_now/8))} {t_nstep} {vdd*(floor(n_now/4) - 2*floor(n_now/8))}
+ {t_nstep + 100p} {vdd*(floor(n_end/4) - 2*floor(n_end/8))})
Vn3 n3s 0 pwl(0 {vdd*floor(n_now/8)} {t_nstep} {vdd*floor(n_now/8)} {t_nstep + 100p} {vdd*floor(n_end/8)})
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k
Ven ens 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
Ren ens pfd_en 1k
Vrst rsts 0 {vdd*vrst}
Rrst rsts vint_rst 1k

xdut vdd_ip 0 ref pfd_en vint_rst n0 n1 n2 n3 b0 b1 b2
+ icpi0 icpi1 icpi2 icpi3 icpp0 icpp1 icpp2 icpp3 clk_out fb vint ebb_pll_core

* CLK_OUT's next stage: the clock tree's root buffer, on the bench supply, driving the tree (the
* kit's sky130_fd_sc_hd__clkbuf_16, each group of its parallel devices one device of that
* multiplicity: char_clkbuf_16_joined, scripts/char.tcl's char::copy_clkbuf; the loop and supply
* benches run at corners, without mismatch, where the two are the same circuit. A hand run of the
* loop deck at tt to 0.7 us, side by side on the loaded machine: 147.3 s of processor time against
* 170.5 s with the kit's 40 devices, every REF-to-FB offset the same to 9 digits and power_mw the
* same to 7)
xroot clk_out 0 0 vddb vddb tree char_clkbuf_16_joined
Ctree tree 0 200f

* preset: VINT on C_INT and one ring node held low while the operating point is found, so that
* every bias (the bias cell, the DAC's mirrors, the regulator) starts at its operating point and the
* ring starts at once when the transient releases P1
.ic v(vint)={vint_pre} v(xdut.p1)=0

* the vectors that the control block and the figures read, and no others (ngspice keeps every node
* of the netlist otherwise: about 1 GB over the main run)
.save v(ref) v(fb) v(clk_out) v(vint) v(xdut.vc) v(xdut.p1) v(vdd_ip) i(vsup)

.options method=trap klu
.tran 25p {tstop}

.control
set num_threads=1
* the control language cannot read .param values: these repeat fref, ref_lead, t_en, tstop, tmeas
* (scripts/loop_deck.tcl sets lead_c, tstop_c and tmeas_c with the .param values that they repeat)
let fref_c = 100e6
let lead_c = 1e-9
let ten_c = 40e-9
let tstop_c = 0.55e-6
let tmeas_c = 500e-9
set tstop_s = $&tstop_c
* the bound on the time step, every pass and the main run: 50 steps of the 800 MHz cycle here
* (loop_deck.tcl's option tstep sets another; the loop bench's N = 4 run keeps 25 ps: at 50 ps its
* figures moved by 5 ps, see above)
let tstep_c = 25e-12
set tstep_s = $&tstep_c
* N: in the open-loop passes of the band search (npass_c: the divider's fastest FB, so that the
* slowest band's fourth FB edge comes soonest; the ring's frequency is npass_c times FB's), from
* the main run's start (and in pass 3: nstart_c) and after t_nstep (nend_c, at least nstart_c; also
* in passes 1 and 2, where FB then runs near 100 MHz at the target, its second to fourth edges
* 20 to 40 ns in)
let npass_c = 4
let nstart_c = 7
let nend_c = 8
set npass_s = $&npass_c
set nstart_s = $&nstart_c
set nend_s = $&nend_c
* the two VINT points of the open-loop passes 1 and 2
let va_c = 1.05
let vb_c = 1.15
set va_s = $&va_c
set vb_s = $&vb_c
* vectors that live through every pass (made here, in the constants' plot, before any analysis:
* a vector first made after an analysis belongs to that analysis's plot and is lost with it)
let ftgt = fref_c*nend_c
let fband = vector(8)*0 - 1
let sb = 4
let code = 0
let phase = 0
let bsel = -1
let btry = 0
let nsrch = 0
let pdone = 0
let band_preset = 0
let vlo_c = 0
let vhi_c = 0
let bdir = 0
let searching = 1
let ntry = 0
alterparam t_en=1
alterparam n_now=$npass_s
alterparam n_end=$npass_s
* The reset level: an operating point with VINT_RST high, where nothing but the reset follower and
* its bleed sets VINT (the controller holds VINT there through its band search); .ic holds only the
* transient's starting point, so the op is the circuit's own level. VDD for the edges' threshold.
alterparam vrst=1
reset
op
let vint_reset = v(vint)
print vint_reset
set vrl_s = $&vint_reset
let vth = v(vdd_ip)/2
set vth_s = $&vth
* The band search, the controller's (its band-search block: a three-step SAR from band 4 keeping
* each bit while the band is at or above the target, the slowest band that is; then that band b
* against b + 1, the one nearer the target, b on a tie; band 0 when even band 0 is below it, band 7
* when band 7 is at or above it), on the ring's frequency at the reset level: each band tried has
* an open-loop pass, PFD_EN low, VINT_RST high (VINT starting at vint_reset, held there by the
* reset follower), N = npass_c, FB's second to fourth rising edges; each band once (fband, -1
* until measured). The target is nend_c x 100 MHz. Each pass runs until FB's fourth rising edge,
* at most 80 ns (the second and fourth edges at N = 4 with the ring at 210 MHz). The first stop
* (time > 0) sets the later stops; then the pass runs on from stop to stop, FB below vth, above,
* below ... until its fourth rising edge, where it is left (a new pass or the main run starts
* afresh after reset). A stop moves no time point: the points up to it are those of the whole
* pass. A pass that reaches its end first is not resumed, and its measures fail.
* ---- band search: begin
while bsel < 0
  if phase = 0
    let btry = code + sb
  end
  if phase = 1
    let btry = code
  end
  if phase = 2
    let btry = code + 1
  end
  if fband[btry] < 0
* ---- band pass: begin
    set bt_s = $&btry
    alterparam band=$bt_s
    alterparam vint_pre=$vrl_s
    reset
    stop when time > 0
    tran $tstep_s 80n
    let tpass_c = 80e-9
    set tpass_s = $&tpass_c
* ---- pass 0 stops: begin
    let nrise = 0
    let nseen = 0
    while nrise < 4
      delete all
      stop when v(fb) < $vth_s
      if time[length(time)-1] < $tpass_s*0.999
        resume
      end
      delete all
      stop when v(fb) > $vth_s
      if time[length(time)-1] < $tpass_s*0.999
        resume
      end
      if time[length(time)-1] < $tpass_s*0.999
        let nseen = nseen + 1
      end
      let nrise = nrise + 1
    end
    delete all
* ---- pass 0 stops: end
* A band whose FB gives fewer than four rising edges in the pass (FB under about 40 MHz: the VINT
* reset level below the control range, as at ss, -40 C, 1.71 V, in a slow band) reads 0 MHz: slow,
* as the controller's count of the few edges that arrive reads it; measuring its edges would fail
    if nseen >= 4
      meas tran fs_t1 when v(fb)=$vth_s rise=2
      meas tran fs_t2 when v(fb)=$vth_s rise=4
      let fband[btry] = npass_c*2/(fs_t2 - fs_t1)
    else
      let fband[btry] = 0
    end
    let nsrch = nsrch + 1
    let fbr = fband[btry]/1e6
    set fr_s = $&fbr
    echo search_f_mhz_b$bt_s = $fr_s
* ---- band pass: end
  end
  if phase = 2
    let bsel = btry
    if abs(fband[code] - ftgt) <= abs(fband[btry] - ftgt)
      let bsel = code
    end
  end
  if phase = 1
    let pdone = 0
    if code = 7
      let pdone = 1
    end
    if code = 0
      if fband[code] < ftgt
        let pdone = 1
      end
    end
    if pdone = 1
      let bsel = code
    else
      let phase = 2
    end
  end
  if phase = 0
    if fband[btry] >= ftgt
      let code = btry
    end
    let sb = sb/2
    if sb < 1
      let phase = 1
    end
  end
  if nsrch > 8
    let bsel = code
  end
end
* the ring's frequency at the reset level in each band tried (Hz; -1: not tried), and the band
print fband
print nsrch
let band_search = bsel
print band_search
* ---- band search: end
* Passes 1 and 2: open loop (VINT_RST low, VINT held on C_INT) at N = nend_c in the preset band
* at two VINT values, the feedback frequency at each; VINT for nstart_c x 100 MHz (vint_start: 700
* MHz in the loop bench) and for nend_c x 100 MHz (vint_end: 800 MHz) by linear interpolation. At
* N = 4 with the ring near 800 MHz (FB's edges 10 to 20 ns in, the ring and its regulator not yet
* settled from the operating point) the passes read FB about 1.8% fast at tt in band 0, and the
* supply bench's loop was not locked by its step (note "Loop bench: judged in the band where the
* controller locks"). The
* preset band starts at the search's; where its vint_end lies above the control range the next
* faster band is tried (and so on down to band 0), where below it the next slower one (up to
* band 7): the controller's retries, which step the band by one when the loop has not locked in
* the band, in the direction of the first retry only; passes 1 and 2 are made again in each band
* tried. vint_start is printed, not judged here. The passes' stops as the search's.
alterparam vrst=0
alterparam n_now=$nend_s
alterparam n_end=$nend_s
let band_preset = bsel
while searching = 1
  set bp_s = $&band_preset
  alterparam band=$bp_s
  alterparam vint_pre=$va_s
  reset
  stop when time > 0
  tran $tstep_s 80n
  let tpass_c = 80e-9
  set tpass_s = $&tpass_c
* ---- pass 1 stops: begin
  let nrise = 0
  let nseen = 0
  while nrise < 4
    delete all
    stop when v(fb) < $vth_s
    if time[length(time)-1] < $tpass_s*0.999
      resume
    end
    delete all
    stop when v(fb) > $vth_s
    if time[length(time)-1] < $tpass_s*0.999
      resume
    end
    if time[length(time)-1] < $tpass_s*0.999
      let nseen = nseen + 1
    end
    let nrise = nrise + 1
  end
  delete all
* ---- pass 1 stops: end
* the control range (docs/datasheet.md): VINT from 0.9 V to VDD - 0.45 V, here with 30 mV kept
* inside each end so that the N step and the pull-in stay within it
  let vlo_c = 0.9 + 0.03
  let vhi_c = v(vdd_ip)[0] - 0.45 - 0.03
  set vlo_s = $&vlo_c
  set vhi_s = $&vhi_c
  meas tran fa_t1 when v(fb)=$vth_s rise=2
  meas tran fa_t2 when v(fb)=$vth_s rise=4
  let fa = 2/(fa_t2 - fa_t1)
  set fa_s = $&fa
  alterparam vint_pre=$vb_s
  reset
  stop when time > 0
  tran $tstep_s 80n
* ---- pass 2 stops: begin
  let nrise = 0
  let nseen = 0
  while nrise < 4
    delete all
    stop when v(fb) < $vth_s
    if time[length(time)-1] < $tpass_s*0.999
      resume
    end
    delete all
    stop when v(fb) > $vth_s
    if time[length(time)-1] < $tpass_s*0.999
      resume
    end
    if time[length(time)-1] < $tpass_s*0.999
      let nseen = nseen + 1
    end
    let nrise = nrise + 1
  end
  delete all
* ---- pass 2 stops: end
  meas tran fb_t1 when v(fb)=$vth_s rise=2
  meas tran fb_t2 when v(fb)=$vth_s rise=4
  let fb2 = 2/(fb_t2 - fb_t1)
  let vint_start = $va_s + (fref_c*nstart_c/nend_c - $fa_s)*($vb_s - $va_s)/(fb2 - $fa_s)
  let vint_end = $va_s + (fref_c - $fa_s)*($vb_s - $va_s)/(fb2 - $fa_s)
  let searching = 0
  let ntry = ntry + 1
  if vint_end > $vhi_s
    if band_preset > 0
      if bdir < 1
        let band_preset = band_preset - 1
        let bdir = -1
        let searching = 1
      end
    end
  end
  if vint_end < $vlo_s
    if band_preset < 7
      if bdir > -1
        let band_preset = band_preset + 1
        let bdir = 1
        let searching = 1
      end
    end
  end
  if ntry > 7
    let searching = 0
  end
end
* one vector a print, so that each is printed as "name = value" (vectors of several plots in one
* print are named plot.name)
print band_preset
print ntry
print fb2
print vint_start
print vint_end
print vlo_c
print vhi_c
set vp_s = $&vint_start
set ve_s = $&vint_end
* pass 3: open loop at the preset, at N = nstart_c, VINT at vint_start; REF leads the first
* feedback edge after the enable by ref_lead
alterparam vint_pre=$vp_s
alterparam n_now=$nstart_s
alterparam n_end=$nend_s
reset
let tpass_c = 60e-9
set tpass_s = $&tpass_c
stop when time > 0
tran $tstep_s 60n
* ---- pass 3 stops: begin
let nrise = 0
let nseen = 0
while nrise < 4
  delete all
  stop when v(fb) < $vth_s
  if time[length(time)-1] < $tpass_s*0.999
    resume
  end
  delete all
  stop when v(fb) > $vth_s
  if time[length(time)-1] < $tpass_s*0.999
    resume
  end
  if time[length(time)-1] < $tpass_s*0.999
    let nseen = nseen + 1
  end
  let nrise = nrise + 1
end
delete all
* ---- pass 3 stops: end
meas tran fp_t1 when v(fb)=$vth_s rise=2
meas tran fp_t2 when v(fb)=$vth_s rise=4
* The first feedback edge after ten_c + 5 ns is the one that REF leads; the PFD is enabled 2 ns
* before REF's edge, so that no feedback edge falls between the enable and that REF edge (the one
* before it is 7 ns earlier)
let tper = (fp_t2 - fp_t1)/2
let kfirst = ceil((ten_c + 5e-9 - fp_t1)/tper)
let tfirst = fp_t1 + kfirst*tper
let tr = tfirst - lead_c - floor((tfirst - lead_c)*fref_c)/fref_c
let ten_main = tfirst - lead_c - 2e-9
print tper tfirst tr ten_main
set tr_s = $&tr
set ten_s = $&ten_main
* main run: enable at t_en, N step at t_nstep (nstart_c to nend_c), run to tstop
alterparam t_en=$ten_s
alterparam tref=$tr_s
reset
tran $tstep_s $tstop_s
set wr_singlescale
set wr_vecnames
* the edges and voltages that the figures read; P1 (the ring node that drives the output buffer)
* and the IP's supply besides, for the supply bench's reading of the buffer's delay
wrdata loop_edges.txt v(ref) v(fb) v(clk_out) v(vint) v(xdut.vc) v(xdut.p1) v(vdd_ip)
let tm1 = tstop_c - tmeas_c
set tm1_s = $&tm1
meas tran ivdd avg i(vsup) from=$tm1_s to=$tstop_s
let power_mw = -ivdd*v(vdd_ip)[0]*1000
print power_mw
.endc
.end
