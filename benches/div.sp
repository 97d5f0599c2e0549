* ebb-anchor divider bench: the highest and the lowest input frequency at which ebb_div divides by
* every N from 4 to 8
*
* Circuit: the output buffer ebb_outbuf (biased by an ebb_bias instance, EN = VDD, as in the core)
* drives CLK_OUT, the divider ebb_div's CLK; CLK_OUT is loaded as in the core and the loop bench:
* the divider, 6 fF of route (the core's Cwire_CLK) and the clock tree's root buffer
* sky130_fd_sc_hd__clkbuf_16 on a separate bench supply driving 200 fF of tree, its 40 parallel
* fingers joined into 4 devices of the same multiplicity (each group has the same terminals, width
* and length and no junction areas in the kit's netlist: the same circuit; FB and CLK_OUT edges of
* a scratch run at 1 GHz agreed with the kit's netlist within 0.01 ps). The divider's output FB
* drives its next stage, the PFD's FB input, with the core's 3 fF of route (Cwire_FB); that input
* is the clock pin of the PFD's FB flip-flop (sky130_fd_sc_hd__dfrtp_1, the one gate on FB inside
* ebb_pfd), held as the held-off PFD holds it (D = EN low, RESET_B low, each through 1 kohm); the
* rest of the PFD has no path to FB. N3..N0 from bench sources (0 or VDD) through 1 kohm. Supplies
* from {vdd}: Vip the buffer, bias, divider and the FB flip-flop, Vbench the root buffer.
*
* Stimulus: the buffer's inputs INP and INN (ring nodes P1 and P2 in the core) from bench pulse
* sources through 50 ohm, with the ring's swing and shape; INN is INP delayed by 2/3 T (P2 is P1
* through one inverting stage, T/6 + T/2 later), and each node is high for 0.54 T at its half swing
* (whole edges, linear). Two sets:
*   fmax search: the 800 MHz operating point's: 0 to 1.1 V (VC at 800 MHz is 1.07 V at ff, the
*     duty bench's vc_v, and about 1.1 to 1.2 V at tt and ss; the lower swing is the harder one for
*     the buffer), edges scaled with the period as the ring makes them at 800 MHz (a node rises in
*     about 150 ps and falls in about 260 ps: the datasheet's duty cycle section), 0.12 T and 0.21 T.
*   fmin search: the slowest band's low end, where the ring's edges do not scale with its period:
*     0 to 0.85 V, rise 0.95 ns, fall 2.2 ns. Basis: scratch runs of the regulated ring as
*     extracted (ebb_vco with its buffer, divider and root buffer, as the oscillator bench has them)
*     in band 7 at VINT = 0.9 V at the six points of the rows and at tt 25 C; each edge 20-80% of
*     P1's swing over 0.6. ss -40 C is the slowest (120.2 MHz, rise 0.95 ns, fall 2.20 ns, VC
*     0.870 V); ss 125 C 185.4 MHz, 0.90 / 1.68 ns, VC 0.856 V (the lowest VC); ff 125 C 324.3 MHz,
*     0.65 / 1.00 ns; the others lie between. The slowest edges and the lowest swing are used at
*     every point. The edges fit a period down to 4 ns: the fmin search stays at or below 250 MHz.
*
* Trial at input frequency f: N = 4, 5, 6, 7, 8 in turn, one transient each (N pins static, set
* by alter; the N that failed last in the same search runs first), until one fails; it passes when
* every N divides correctly (below). In a bisection (below) an N that divided at a higher x of the
* same search is not run again: x lies between that x and the highest x at which every N divided,
* and the searches' assumption (below), taken for each N, has it divide there too. Each transient
* starts from an operating point with the bias started (.nodeset on NB, released once the point is
* solved, so that NB runs at its own level, 0.86 to 0.89 V, from time 0; an NB under 0.5 V at time
* 0 fails the run). Its full length is dv_set + dv_entry + dv_np N + 2 = 2 + 8 + 2 N + 2 input
* periods: the clock's start from the operating point, the counter's entry into its cycle (from any
* of its 16 states it reaches S = 1 and raises Z, the first FB edge, within 8 input periods: the
* schematic's note), the two measured output periods, and the period in which the last CLK_OUT
* edge that the measurement reads follows the last FB edge. It is run (the lines between "div run:
* begin" and "end", which tests/test_div.tcl runs on known signals) only as far as the
* measurement reads: paused at FB's first rising edge after dv_set input periods (the counter
* raises it about N input periods in, from the operating point's state), and left dv_n dv_np + 1.5
* input periods later, where a divider that divides has given every edge the measurement reads; one
* that does not shows a wrong count there or misses an edge, and fails as it did on the whole
* transient. Trap, at most T/50 a step and at most 200 ps (the slow edges of the fmin search: scratch
* runs at 50 MHz with T/25, 800 ps, miscounted at tt -40 C, N = 4, and with T/50, 400 ps, at
* ss -40 C, N = 5, where 200 ps and finer steps (100 ps there, 50 ps at tt -40 C) counted right; at
* ss 125 C, with an 8-period settle, the fmax edge lay between 1620 and 1627 MHz at T/50 and at
* T/100, and T/25 let 1627 MHz pass). The pulses' corners are breakpoints. KLU solves the matrix
* (ngspice ran this bench with SPARSE 1.3 before: the same edges to the last printed digit).
*
* Searches: each looks for the highest passing x, with x = f (fmax) or x = -f (fmin), by the lines
* between "div search: begin" and "end" (which tests/test_div.tcl runs on known answers): a trial
* at its first x0; if that passes, a trial at its end x1 (if it has one beyond x0), and if that
* passes too the figure is a bound; if x1 fails, bisection between the highest passing and the
* lowest failing x (each midpoint rounded to 1 MHz) until they are at most res apart. If x0 fails,
* steps below it (by step, down to xb) until one passes, then the bisection; if none passes, no
* figure. A search ends after 24 trials at most (sr_over: no figure).
*   fmax: x0 = 960 MHz (the row's limit), x1 = 2000 MHz (the top), res = 10 MHz; below the limit,
*         steps of 240 MHz down to 240 MHz.
*   fmin: x0 = 50 MHz (the floor, a third of the row's limit) and no trial beyond: a pass there
*         shows the row and the figure, a bound, in one trial; if the floor fails, steps of 100 MHz
*         up, to the row's limit (150 MHz) and then 250 MHz, and bisection to res = 10 MHz.
* The searches assume that a divider that divides at two frequencies also divides at every one
* between them (from the fmin figure to the fmax figure; the fmin search's own slow edges at 50
* MHz, the fmax search's fast ones from 960 MHz); they test no frequency beyond the end each reached.
*
* Measurement (the lines between "div measure: begin" and "end", which tests/test_div.tcl runs on
* known signals): from dv_from = 2 input periods, the first dv_np + 1 = 3 rising VDD/2 crossings
* of FB, r1 .. r3, each by linear interpolation between time points, bound dv_np = 2 output
* periods. The input period Tin is the mean period of CLK_OUT over the N dv_np periods that follow
* its first rising crossing after r1. Each output period's count is (r(k+1) - r(k)) / Tin; the
* division is correct when every count is within 0.25 of N (a period one input period long or
* short is off by 1). An edge of FB or CLK_OUT not found (a stopped output, a missing clock) also
* fails the trial; the measures dv_tr, dv_c1 and dv_cm then fail, as the searches expect (the
* bench's may_fail). Two output periods, where the bench had eight: the run is noiseless and
* periodic, and the miscounts met show in the first period after the counter's entry (at ss 125
* C, N = 6 counted 10 in the first of 8 periods at 1627 MHz, then 6; at 1650 MHz 10 in each of 6
* periods after a 12-period settle); scratch runs of this bench with 8 periods put the edges where
* 2 periods do: fmax at ss 125 C 1624 MHz passing and 1627 failing, fmin at ff 125 C (searched
* below the floor) 40 MHz passing and 35 failing (N = 4: FB stops).
* Figures:
*   fmax_mhz        the highest frequency found at which every N divides (MHz): within res under
*                   the lowest frequency found to fail; with fmax_bound = 1, the divider still
*                   divided at the top of the search and fmax_mhz is that top, a bound (at least)
*   fmax_bound      1 when fmax_mhz is the top of the search, else 0
*   ffail_mhz       the lowest frequency found to fail (printed when one failed)
*   fail_n          the N that failed there
*   fmax_trials     the frequencies the fmax search tried
*   fmin_mhz        the lowest frequency found at which every N divides (MHz): within res over the
*                   highest frequency found to fail under it; with fmin_bound = 1, the divider
*                   still divided at the floor of the search and fmin_mhz is that floor, a bound
*                   (at most)
*   fmin_bound      1 when fmin_mhz is the floor of the search, else 0
*   fmin_ffail_mhz  the highest frequency found to fail under fmin_mhz (printed when one failed)
*   fmin_fail_n     the N that failed there
*   fmin_trials     the frequencies the fmin search tried
*   transients      the transients run
* A search in which no frequency divides prints an ERROR line and not its figures.
* Tolerance: fmax_mhz, ffail_mhz, fail_n, fmin_mhz and the bounds are the whole transients'
* (commit b23ccea): the same trials, each passing or failing as there, so the same figures; FB's
* and CLK_OUT's edges as the measurement reads them within 1 ps of the whole transients' (0.2 ps
* at tt -40 C and ss 125 C, 0.9 ps at ff 125 C, build/me/sbs: a stop moves the following time
* points a little). The six runs of this bench
* (build/me/div-final) against the reference run of commit b23ccea: every figure the same (fmax
* 2000 MHz, a bound, at tt and ff; 1545 MHz, 1554 failing at N = 6, at ss -40 C; 1635 MHz, 1643
* failing at N = 6, at ss 125 C; fmin 50 MHz, a bound, at all six); 26 and 30 transients at ss -40
* and 125 C against 28 and 36 (the skip), 15 elsewhere.
* Run time on one core (schematic; ngspice's processor time, the decks of this bench and of commit
* b23ccea run side by side by hand, build/me/sbs, a loaded machine): tt -40 C 70.8 s against 99.7 s,
* ss -40 C 110.2 s against 165.0 s, ss 125 C 109.8 s against 168.5 s, ff 125 C 53.8 s against 73.0 s. The reference run of commit
* b23ccea (signoff run, each run's ngspice under GNU time): 80.3 to 169.9 s a run, 710 s for the
* six. A trial of five N runs about 97 input periods (3 N + 1.5 each) where it ran 120; at 960 MHz
* about 80 time points a period (T/50 and the steps after each of the pulses' 8 corners), at 50 MHz
* about 130 (200 ps). Not taken: a bound of 200 ps only in windows around CLK_OUT's edges at
* 50 MHz, 1 to 2 ns elsewhere (a step module as the PFD bench has): 26 % fewer time points, but
* FB's edges 41 ps from a 50 ps run against 5 ps with 200 ps throughout (tt -40 C, N = 4; the counts
* the same): a coarser edge.

.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/xschem/ebb_div.spice

.param vdd=1.8

* supplies
Vip vdd_ip 0 {vdd}
Vbench vddb 0 {vdd}

* the ring's nodes P1 (INP) and P2 (INN), ring-like, through 50 ohm: each trial sets both pulses
* by alter (swing, edges, high time and period); these values are the 800 MHz point's
Vinp inps 0 pulse(0 1.1 0 0.15n 0.2625n 0.46875n 1.25n)
Vinn inns 0 pulse(0 1.1 0.8333n 0.15n 0.2625n 0.46875n 1.25n)
Rinp inps inp 50
Rinn inns inn 50

* N3..N0 through 1 kohm (each transient sets them by alter, 0 or VDD)
Vn0 n0s 0 0
Vn1 n1s 0 0
Vn2 n2s 0 0
Vn3 n3s 0 {vdd}
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k

* the buffer's bias, the buffer and the divider
xbias vdd_ip 0 vdd_ip nb pb ebb_bias
Cwire_NB nb 0 5f
xbuf vdd_ip 0 inp inn nb clk_out ebb_outbuf
xdiv vdd_ip 0 clk_out n0 n1 n2 n3 fb ebb_div

* CLK_OUT's other loads: the core's route and the clock tree's root buffer on the bench supply
* (sky130_fd_sc_hd__clkbuf_16 with its parallel fingers joined: below)
Cwire_CLK clk_out 0 6f
xroot clk_out 0 0 vddb vddb tree div_clkbuf_16_joined
Ctree tree 0 200f

* FB's load: the core's route and the PFD's FB input, which is the clock pin of the PFD's FB
* flip-flop XD (a sky130_fd_sc_hd__dfrtp_1, the one gate on FB in ebb_pfd), held as the held-off
* PFD holds it: D = EN low, RESET_B low (in ebb_pfd the AND of EN and the reset delay)
Cwire_FB fb 0 3f
Ven ens 0 0
Ren ens pfd_en 1k
Vrb rbs 0 0
Rrb rbs pfd_rb 1k
xpfd_fb fb pfd_en pfd_rb 0 0 vdd_ip vdd_ip pfd_qd sky130_fd_sc_hd__dfrtp_1

* sky130_fd_sc_hd__clkbuf_16 as the kit's netlist has it, each group of its parallel fingers (same
* terminals, width and length: 4 + 16 nfets of 0.42 um, 4 + 16 hvt pfets of 1 um, no junction
* areas given) joined into one device of that multiplicity
.subckt div_clkbuf_16_joined A VGND VNB VPB VPWR X
XMN1 a_110_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XMP1 a_110_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
XMN2 X a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
XMP2 X a_110_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=16
.ends div_clkbuf_16_joined

* the operating point: NB started (the bias's own start-up is the bias bench's); released once
* the point is solved, so that the bias runs at its own level from time 0
.nodeset v(nb)=0.85

.options method=trap klu

.control
set num_threads=1
save v(fb) v(clk_out) v(vdd_ip) v(nb)
* the measurement's window: dv_np output periods from the first FB edge after dv_set input periods
* (the clock's start from the operating point); the counter's first FB edge comes within dv_entry
* input periods from any state
let dv_np = 2
let dv_set = 2
let dv_entry = 8
* the stimuli: 1 the 800 MHz point's (edges in fractions of the period), 2 the slowest band's
* low end (edges in seconds)
let st_vcs = vector(2)
let st_tr = vector(2)
let st_tf = vector(2)
let st_vcs[0] = 1.1
let st_tr[0] = 0.12
let st_tf[0] = 0.21
let st_vcs[1] = 0.85
let st_tr[1] = 0.95e-9
let st_tf[1] = 2.2e-9
* the largest time step: T/50, and at most st_tmax (the fmin search's slow input edges)
let st_tmax = 200e-12
* the searches (Hz), in x = f for fmax and x = -f for fmin, so that both look for the highest
* passing x: the first trial sr_x0, the end sr_x1, steps of sr_step below the first down to sr_xb,
* and the resolution sr_res
let se_x0 = vector(2)
let se_x1 = vector(2)
let se_step = vector(2)
let se_xb = vector(2)
let se_res = vector(2)
let se_x0[0] = 960e6
let se_x1[0] = 2000e6
let se_step[0] = 240e6
let se_xb[0] = 240e6
let se_res[0] = 10e6
let se_x0[1] = -50e6
let se_x1[1] = -50e6
let se_step[1] = 100e6
let se_xb[1] = -250e6
let se_res[1] = 10e6
* results by search: highest passing x, lowest failing x, the N that failed there, trials
let se_lo = vector(2)
let se_hi = vector(2)
let se_hin = vector(2)
let se_ntr = vector(2)
let se_over = vector(2)
let sr_none = 1e30
let vdd_ip0 = @vip[dc]
let nb_bad = 0
let ntran = 0
let se = 0
while se < 2
  let sr_sgn = 1 - 2*se
  let sr_x0 = se_x0[se]
  let sr_x1 = se_x1[se]
  let sr_step = se_step[se]
  let sr_xb = se_xb[se]
  let sr_res = se_res[se]
  let sr_lo = -sr_none
  let sr_hi = sr_none
  let sr_hin = -1
  let sr_ntr = 0
  let sr_over = 0
  let sr_nfirst = -1
  let pn_lo = vector(9)
  let pn_lo = pn_lo*0 - sr_none
  let sr_phase = 1
  let sr_x = sr_x0
  while sr_phase > 0
* ---- one trial at f: every N from 4 to 8, the N that failed last in this search first
    let f = sr_sgn*sr_x
    let tp = 1/f
    if se = 0
      let tr = st_tr[0]*tp
      let tf = st_tf[0]*tp
    else
      let tr = st_tr[1]
      let tf = st_tf[1]
    end
    let vcs = st_vcs[se]
    let pw = 0.54*tp - (tr + tf)/2
    let td2 = 2*tp/3
    set s_vcs = $&vcs
    set s_tr = $&tr
    set s_tf = $&tf
    set s_pw = $&pw
    set s_tp = $&tp
    set s_td2 = $&td2
    alter @vinp[pulse] = [ 0 $s_vcs 0 $s_tr $s_tf $s_pw $s_tp ]
    alter @vinn[pulse] = [ 0 $s_vcs $s_td2 $s_tr $s_tf $s_pw $s_tp ]
    let sr_pass = 1
    let sr_nfail = -1
    let kk = 0
    while kk <= 5
      let nc = kk + 3
      if kk = 0
        let nc = sr_nfirst
      else
        if nc = sr_nfirst
          let nc = -1
        end
      end
* ---- div skip: begin
* In: nc (the N to run; -1 none), sr_phase, sr_x, sr_lo, pn_lo (by N: the highest x at which that
* N divided in this search). Out: nc, -1 when this N is not run: in a bisection (sr_phase = 4), at
* an x above sr_lo (every N divided there) and not above pn_lo[nc] (this N divided there).
      if sr_phase = 4
        if nc > 0
          if sr_x > sr_lo
            if sr_x <= pn_lo[nc]
              echo "div trial: N = $&nc divided at a frequency beyond this one in this search's bisection; not run again"
              let nc = -1
            end
          end
        end
      end
* ---- div skip: end
      if sr_pass = 1
        if nc > 0
          let vb0 = vdd_ip0*(nc - 2*floor(nc/2))
          let vb1 = vdd_ip0*(floor(nc/2) - 2*floor(nc/4))
          let vb2 = vdd_ip0*(floor(nc/4) - 2*floor(nc/8))
          let vb3 = vdd_ip0*floor(nc/8)
          set s_b0 = $&vb0
          set s_b1 = $&vb1
          set s_b2 = $&vb2
          set s_b3 = $&vb3
          alter vn0 dc = $s_b0
          alter vn1 dc = $s_b1
          alter vn2 dc = $s_b2
          alter vn3 dc = $s_b3
          let dv_tfull = (dv_set + dv_entry + dv_np*nc + 2)*tp
          let dv_tmax = tp/50
          if dv_tmax > st_tmax
            let dv_tmax = st_tmax
          end
          let dv_n = nc
* ---- div run: begin
* In: tp (s, the input period), dv_n (N), dv_np (output periods), dv_set (input periods),
* dv_tfull (s, the transient's full length) and dv_tmax (s, its largest step). Runs the transient
* (tran dv_tmax dv_tfull 0 dv_tmax, saving FB, CLK_OUT, the supply and NB) and pauses it at
* dv_from = dv_set tp, then at FB's first rising crossing of dv_vth = VDD/2 after dv_from (a stop
* at the first time point with FB below dv_vth, then at the first above it), and runs it on from
* that point, dv_r1p, to dv_tend = dv_r1p + (dv_n dv_np + 1.5) tp, where it is left: a stop moves
* no time point, so the points up to dv_tend are those of the whole transient. A divider that
* divides holds its dv_np output periods and the dv_n dv_np input periods that follow its first
* CLK_OUT edge after r1 inside dv_tend (r(np+1) at r1 + dv_n dv_np tp, the last CLK_OUT edge
* within tp after it); one that does not either shows a wrong count inside dv_tend or misses an
* edge there, and fails either way, as it fails on the whole transient. A transient that reaches
* dv_tfull first (FB not rising) is not resumed. Out: dv_vth, dv_from, dv_r1p (-1 when FB did not
* rise after dv_from), dv_tend (the last time point), and the transient's plot.
          delete all
          save v(fb) v(clk_out) v(vdd_ip) v(nb)
          let dv_from = dv_set*tp
          set dv_s = $&dv_from
          stop when time > $dv_s
          set dv_tfs = $&dv_tfull
          set dv_tms = $&dv_tmax
          tran $dv_tms $dv_tfs 0 $dv_tms
          let dv_vth = v(vdd_ip)[0]/2
          set dv_th = $&dv_vth
          let dv_r1p = -1
          let dv_tend = time[length(time) - 1]
          if dv_tend < dv_tfull*0.999
            delete all
            stop when v(fb) < $dv_th
            resume
            let dv_tend = time[length(time) - 1]
          end
          if dv_tend < dv_tfull*0.999
            delete all
            stop when v(fb) > $dv_th
            resume
            let dv_tend = time[length(time) - 1]
            if dv_tend < dv_tfull*0.999
              let dv_r1p = dv_tend
            end
          end
          if dv_r1p > 0
            let dv_tstop = dv_r1p + (dv_n*dv_np + 1.5)*tp
            delete all
            if dv_tstop < dv_tfull*0.999
              set dv_ss = $&dv_tstop
              stop when time > $dv_ss
            end
            resume
            let dv_tend = time[length(time) - 1]
          end
          delete all
* ---- div run: end
          let ntran = ntran + 1
          let nb0 = v(nb)[0]
          if nb0 < 0.5
            let nb_bad = nb_bad + 1
            echo "ERROR: div bench: the bias is off in the operating point (NB $&nb0 V)"
          end
* ---- div measure: begin
* In: dv_from (s), dv_n (N), dv_np (output periods), dv_vth (V), on v(fb) (output) and v(clk_out)
* (input). Out: dv_ok = 1 (every output period holds N input periods, within 0.25), 0 (every edge
* found, a count off), -1 (an edge not found); dv_tin (s, the input's mean period), dv_cmin and
* dv_cmax (the least and greatest count), valid when dv_ok >= 0.
* Rising crossings r1 .. r(np+1) of v(fb) at dv_vth after dv_from; Tin = (c(m+1) - c1)/m over the
* m = dv_n dv_np rising crossings c of v(clk_out) after r1; count k = (r(k+1) - r(k))/Tin.
          let dv_ok = 1
          let dv_tin = -1
          let dv_cmin = -1
          let dv_cmax = -1
          let dv_r = vector(dv_np + 1)
          let dv_last = -1
          set dv_th = $&dv_vth
          set dv_t0 = $&dv_from
          let dv_k = 1
          while dv_k <= dv_np + 1
            if dv_ok = 1
              set dv_ks = $&dv_k
              let dv_tr = -1
              meas tran dv_tr when v(fb)=$dv_th rise=$dv_ks from=$dv_t0
              if dv_tr <= dv_last
                let dv_ok = -1
              else
                let dv_r[dv_k - 1] = dv_tr
                let dv_last = dv_tr
              end
            end
            let dv_k = dv_k + 1
          end
          if dv_ok = 1
            let dv_r1 = dv_r[0]
            set dv_t1 = $&dv_r1
            let dv_m = dv_n*dv_np
            let dv_c1 = -1
            let dv_cm = -1
            meas tran dv_c1 when v(clk_out)=$dv_th rise=1 from=$dv_t1
            if dv_c1 <= dv_r1
              let dv_ok = -1
            else
              let dv_mp = dv_m + 1
              set dv_mps = $&dv_mp
              meas tran dv_cm when v(clk_out)=$dv_th rise=$dv_mps from=$dv_t1
              if dv_cm <= dv_c1
                let dv_ok = -1
              else
                let dv_tin = (dv_cm - dv_c1)/dv_m
              end
            end
          end
          if dv_ok = 1
            let dv_k = 0
            while dv_k < dv_np
              let dv_c = (dv_r[dv_k + 1] - dv_r[dv_k])/dv_tin
              if dv_k = 0
                let dv_cmin = dv_c
                let dv_cmax = dv_c
              end
              if dv_c < dv_cmin
                let dv_cmin = dv_c
              end
              if dv_c > dv_cmax
                let dv_cmax = dv_c
              end
              let dv_k = dv_k + 1
            end
            if dv_cmin < dv_n - 0.25
              let dv_ok = 0
            end
            if dv_cmax > dv_n + 0.25
              let dv_ok = 0
            end
          end
          if dv_ok = 0
            echo "div measure: FB does not divide CLK_OUT by $&dv_n: counts $&dv_cmin to $&dv_cmax"
          end
          if dv_ok = -1
            echo "div measure: an edge of FB or CLK_OUT was not found"
          end
* ---- div measure: end
          if dv_ok < 1
            let sr_pass = 0
            let sr_nfail = nc
          else
            if nb_bad = 0
              if sr_x > pn_lo[nc]
                let pn_lo[nc] = sr_x
              end
            end
          end
          if nb_bad > 0
            let sr_pass = 0
            let sr_nfail = nc
          end
* the transient's plot is not needed again
          destroy all
        end
      end
      let kk = kk + 1
    end
    if se = 0
      echo "div trial: fmax search, $&f Hz: pass $&sr_pass (N failed: $&sr_nfail)"
    else
      echo "div trial: fmin search, $&f Hz: pass $&sr_pass (N failed: $&sr_nfail)"
    end
* ---- div search: begin
* In: sr_pass (1: the trial at sr_x passed, 0: it failed) and sr_nfail (the N that failed); the
* search's constants sr_x0 (its first trial), sr_x1 (its end beyond the first; sr_x1 = sr_x0: no
* trial beyond the first), sr_step and sr_xb (when sr_x0 fails: steps of sr_step below it, down to
* sr_xb at most), sr_res (the bisection's last width). State, set before the first trial:
* sr_phase = 1, sr_x = sr_x0, sr_lo = -sr_none, sr_hi = sr_none (none yet), sr_ntr = 0,
* sr_over = 0, sr_nfirst = -1. sr_phase: 1 the first trial, 2 the end, 3 below the first,
* 4 bisection, 0 done. Out: sr_lo (the highest x that passed), sr_hi (the lowest x that failed) and
* sr_hin (the N that failed there), sr_nfirst (the N for the next trial to run first: the last
* that failed), sr_ntr (trials so far), and the next sr_x while sr_phase > 0. More than 24 trials
* end the search with sr_over = 1 (no figure).
    let sr_ntr = sr_ntr + 1
    if sr_pass = 1
      let sr_lo = sr_x
    else
      let sr_hi = sr_x
      let sr_hin = sr_nfail
      let sr_nfirst = sr_nfail
    end
    let sr_next = sr_phase
    if sr_phase = 1
      if sr_pass = 1
        let sr_next = 0
        if sr_x1 > sr_x0
          let sr_next = 2
          let sr_x = sr_x1
        end
      else
        let sr_next = 3
      end
    end
    if sr_phase = 2
      let sr_next = 4
      if sr_pass = 1
        let sr_next = 0
      end
    end
    if sr_phase = 3
      if sr_pass = 1
        let sr_next = 4
      end
    end
    if sr_next = 3
      if sr_x - sr_step < sr_xb - 1
        let sr_next = 0
      else
        let sr_x = sr_x - sr_step
      end
    end
    if sr_next = 4
      if sr_hi - sr_lo > sr_res
        let sr_x = floor((sr_lo + sr_hi)/2e6 + 0.5)*1e6
      else
        let sr_next = 0
      end
    end
    if sr_next > 0
      if sr_ntr >= 24
        let sr_next = 0
        let sr_over = 1
      end
    end
    let sr_phase = sr_next
* ---- div search: end
  end
  let se_lo[se] = sr_lo
  let se_hi[se] = sr_hi
  let se_hin[se] = sr_hin
  let se_ntr[se] = sr_ntr
  let se_over[se] = sr_over
  let se = se + 1
end
* ---- the figures
let fmax_trials = se_ntr[0]
let fmin_trials = se_ntr[1]
let transients = ntran
if nb_bad > 0
  echo "ERROR: div bench: the bias was off in $&nb_bad transients; no figure printed"
else
  if se_over[0] > 0
    echo "ERROR: div bench: the fmax search did not end within 24 trials; no fmax figure printed"
  else
    if se_lo[0] > -sr_none
      let fmax_mhz = se_lo[0]/1e6
      print fmax_mhz
      let fmax_bound = 1
      if se_hi[0] < sr_none
        let fmax_bound = 0
      end
      print fmax_bound
      if fmax_bound = 0
        let ffail_mhz = se_hi[0]/1e6
        let fail_n = se_hin[0]
        print ffail_mhz
        print fail_n
      else
        echo "div bench: the divider still divides at the top of the fmax search: fmax_mhz is a bound (at least)"
      end
      print fmax_trials
    else
      echo "ERROR: div bench: no frequency of the fmax search, 240 to 960 MHz, divides by every N; no fmax figure printed"
    end
  end
  if se_over[1] > 0
    echo "ERROR: div bench: the fmin search did not end within 24 trials; no fmin figure printed"
  else
    if se_lo[1] > -sr_none
      let fmin_mhz = -se_lo[1]/1e6
      print fmin_mhz
      let fmin_bound = 1
      if se_hi[1] < sr_none
        let fmin_bound = 0
      end
      print fmin_bound
      if fmin_bound = 0
        let fmin_ffail_mhz = -se_hi[1]/1e6
        let fmin_fail_n = se_hin[1]
        print fmin_ffail_mhz
        print fmin_fail_n
      else
        echo "div bench: the divider still divides at the floor of the fmin search: fmin_mhz is a bound (at most)"
      end
      print fmin_trials
    else
      echo "ERROR: div bench: no frequency of the fmin search, 50 to 250 MHz, divides by every N; no fmin figure printed"
    end
  end
  print transients
end
.endc
.end
