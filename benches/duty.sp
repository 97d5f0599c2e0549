* ebb-anchor duty cycle bench: CLK_OUT's duty cycle at 800 MHz, the regulated ring and its output buffer on transistors
*
* Circuit (wired as in the oscillator bench): ebb_vco (the drawn block: under signoff its
* extraction; build/vco/ebb_vco.spice, its schematic, for a hand run) with the output buffer ebb_outbuf (INP = P1, INN = P2, NB from an ebb_bias instance with EN = VDD).
* CLK_OUT is loaded as in the loop: the divider ebb_div's CLK input (N = 8: N3..N0 = 1000 from 1 kohm-fed
* bench sources) and a sky130_fd_sc_hd__clkbuf_16 root buffer on a separate bench supply driving
* 200 fF of tree. Supplies from {vdd}: Vvco feeds ebb_vco alone, Vip the buffer, bias and divider,
* Vbench the bench drivers and the root buffer. VINT from a bench source through 1 kohm; band bits
* B0..B2 from bench sources (0 or VDD, from the parameter bnd) through 1 kohm.
*
* Operating point: 800 MHz within 0.5 % in the band of the 800 MHz operating point as the
* oscillator and loop benches take it: the first of bands 3, 2, 4, 1, 5, 0, 6, 7 that holds 800 MHz
* over the control range (VINT from 0.9 V to VDD - 0.45 V). The bands are monotonic in speed, so the
* search starts in band 3 and moves only one way: to a faster band (2, 1, 0) when 800 MHz lies above
* the band at the top of the range, to a slower one (4, 5, 6, 7) when it lies below the band at the
* bottom. Each trial is one transient at one band and VINT; the next VINT is a secant step from the
* last two trials in the same band (a first step with the start's gain), held to the control range;
* a trial at an end of the range that still misses 800 MHz moves the band. At most 10 trials; no
* band holding 800 MHz, or no 800 MHz within 10 trials, is a failed measurement.
* The start (the lines between "duty start: begin" and "end", which tests/test_duty.tcl runs on
* known points): at the seven points that the rows run (tt, ss, ff at -40 and 125 C, chosen by the
* supply and the temperature, and tt 25 C, where the mismatch samples run) the first trial is the
* operating point that the run of commit b23ccea (signoff run, extraction of ebb_vco) held: its
* band and VINT, its VINT - VC for the .ic, and the gain of its last two trials for the first
* secant step (tt 25 C: the 20 samples' mean VINT, 1.1945 V, theirs lying from 1.1917 to 1.1980 V).
* Where that band is not band 3 (band 1 at ss 125 C), the first trial is the one that the search
* makes before it moves into that band (band 2 at the top of the range, 1.26 V), and the band's
* own trial at the table's point follows when that trial moves the band; the bands before it in
* the order are then short of 800 MHz as well (they are slower). A sample or a design that moved
* the point only costs trials: the search goes on from the first trial as it always did. At any
* other point the search starts as it did before the table: band 3, 1.16 V, 0.05 V, 1700 MHz/V.
* Each trial starts from an operating point solved with an .ic that holds VC at VINT less the offset
* the last trial measured (0.05 V at first) and P1, P2, P3 at 0, VC, 0 (one stage out of step: the
* ring starts at once at full swing), released at time 0, as in the oscillator bench (not uic, whose
* all-zero start of the other nodes failed to converge there). The buffer's bias is solved, not
* held: a .nodeset of NB at 0.87 V (about its running level) only steers the solution to the
* bias's running state; NB runs at 0.866 to 0.893 V over the six points. (An .ic of NB at 0.8 V,
* as this bench had, left the bias to creep to its level with a time constant of about 30 ns: the
* duty read 12 to 26 ns in was up to 1.7 points off at ss -40 C; note "duty bench: the buffer's
* bias held by the .ic".) The measurement starts t_settle = 6 ns in: VC settles with R_OP C_DEC (1.7
* to 2.6 ns); with VC started 21 to 27 mV off (the first trial's 0.05 V) at the operating points of
* tt 125 C, ss -40 C and ss 125 C, the duty read from 6 ns and from 12 ns differed by 0.003 to 0.009
* points, the frequency by 0.03 % or less; a later trial starts VC within a few mV.
* A trial is one transient that stops early unless it holds 800 MHz (the lines between "duty pause:
* begin" and "end", which tests/test_duty.tcl runs on known signals): it pauses at t_settle, then
* at each CLK_OUT crossing of VDD/2 in turn, and is left at the time point just past the
* n_search + 1 = 4th rising crossing after t_settle, where the duty measure's lines give the
* frequency over those 3 periods. Within 0.5 % of 800 MHz it resumes to t_settle and n_duty + 1.5
* periods at 795.5 MHz (the lowest frequency it accepts: 17.9 ns), and the lines are run again over
* n_duty = 8 periods from the same first edge; that frequency must be within 0.5 % too, or the
* search goes on from it. Otherwise the trial ends at its pause and its frequency makes the next
* step. A trial is at least n_search + 1 periods at 0.8 fnext after t_settle long (fnext: 625 MHz
* for the first trial, then the lower of the last trial's frequency and 800 MHz), so that a slow
* trial still holds its 4 edges. A stop moves no time point. (Before the edge stops, the pause was
* at a time, t_settle plus those 4 periods at 0.8 fnext: 12.25 to 14 ns, where the 4th edge comes
* at about 9.9 ns.) delete all clears the stop (and the save with it, listed again for each trial).
*
* Measurement (the lines between "duty measure: begin" and "end", which tests/test_duty.tcl runs on
* known signals): over dm_n whole periods of CLK_OUT from its first rising VDD/2 crossing after
* t_settle, duty = the time CLK_OUT spends above VDD/2 over the time of those periods, each crossing
* by linear interpolation between time points; the frequency is the periods' count over their time.
* Every edge must be found and rising and falling edges must alternate, or the measure fails (ERROR
* line, no figure). Trap, at most 10 ps a step (125 steps a period at 800 MHz; the six points run
* again at 5 ps for 40 ns, read from 25 ns, gave duty 0.009 to 0.019 points above this bench's
* figure and frequencies within 0.01 %; 20 and 25 ps moved the duty by up to 0.04 points and the
* frequency by -0.07 % at tt 125 C, so the step stays at 10 ps). The deck saves only the four
* vectors it reads (CLK_OUT, VC, NB, the buffer's supply).
* Figures, of the trial that held 800 MHz (duty_pct and f_mhz over its 8 periods):
*   duty_pct  CLK_OUT's duty cycle, %
*   f_mhz     the frequency held, MHz
*   band      its band (0 fastest .. 7 slowest)
*   vint_v    VINT (the bench source's value; no DC current flows in the 1 kohm)
*   vc_v      the mean of VC over the measured periods
*   nb_v      the mean of NB (the buffer's bias) over the measured periods
*   trials    the number of trials the search took
* No measure is expected to fail: every trial lies inside the control range, where the ring runs.
* Tolerance: duty_pct within 0.02 points of the same operating point settled and at 5 ps (the
* check above), f_mhz within 0.01 %. Against the search as it was before its start from the table
* (commit b23ccea): duty_pct within 0.05 points. The trial that holds may now lie anywhere in the
* 0.5 % window, where that search's last secant step put it at 800.5 to 800.7 MHz at tt 25 C, and
* the duty falls by about 0.007 points a MHz there (the trials of that run at tt 25 C and ss 125 C):
* 0.03 points across the window's half, and a few thousandths from the .ic's offset. The 26 runs of
* this bench against that run's: within 0.025 points (sample 7: 47.686 against 47.711 %, held at
* 803.48 MHz; the six points within 0.004), the band the same at all 26.
* Run time, one core, the extraction (ngspice's processor time, the decks of this bench and of
* commit b23ccea run side by side by hand, build/me/sbs, a loaded machine): ss 125 C (band 1, two
* trials) 9.4 s against 23.7 s; ff -40 C (one trial) 7.1 against 22.9 s; tt 25 C, sample 7 (one
* trial) 5.5 against 13.1 s, sample 1 (two trials) 7.0 against 12.7 s. 15 of the 20 samples and
* five of the six points hold at the first trial. The six points in one `signoff sim` (-j 2,
* build/me/duty-final6): 35.5 s of processor time, signoff's own work included. The reference
* run of commit b23ccea (signoff run, each run's ngspice under GNU time): 8.6 to 20.3 s a run,
* 311 s for the 26.

.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/xschem/ebb_div.spice
.include $ROOT/build/vco/ebb_vco.spice

.param vdd=1.8
* the trial's VINT, the offset VINT - VC for the .ic, and the band code (B2..B0)
.param vop=1.16 dvc=0.05 bnd=3

* supplies
Vvco vdd_vco 0 {vdd}
Vip vdd_ip 0 {vdd}
Vbench vddb 0 {vdd}

* VINT and the band bits through 1 kohm
Vvint vints 0 {vop}
Rvint vints vint 1k
Vb0 b0s 0 {vdd*(bnd - 2*floor(bnd/2))}
Vb1 b1s 0 {vdd*(floor(bnd/2) - 2*floor(bnd/4))}
Vb2 b2s 0 {vdd*floor(bnd/4)}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k

* the regulated ring, its buffer and the buffer's bias
xvco vdd_vco 0 vint b0 b1 b2 p1 p2 p3 vc ebb_vco
xbias vdd_ip 0 vdd_ip nb pb ebb_bias
xbuf vdd_ip 0 p1 p2 nb clk_out ebb_outbuf

* CLK_OUT's loads: the divider (N = 8) and the clock tree's root buffer on the bench supply
Vn0 n0s 0 0
Vn1 n1s 0 0
Vn2 n2s 0 0
Vn3 n3s 0 {vdd}
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k
xdiv vdd_ip 0 clk_out n0 n1 n2 n3 fb ebb_div
Cfb fb 0 5f
xroot clk_out 0 0 vddb vddb tree sky130_fd_sc_hd__clkbuf_16
Ctree tree 0 200f

.ic v(vint)={vop} v(vc)={vop - dvc} v(p1)=0 v(p2)={vop - dvc} v(p3)=0
.nodeset v(nb)=0.87

.options method=trap klu
.tran 10p 26n 0 10p

.control
set num_threads=1
let ftgt = 800
let ftol = 0.005*ftgt
let vlo = 0.9
let vtop = 0.45
let vhi = 1.35
let dirb = 0
* the point: the supply as set (the buffer's, the same as the ring's) and the temperature
let ds_vdd = @vip[dc]
let ds_temp = -999
if $?temp
  let ds_temp = $temp
end
* ---- duty start: begin
* In: ds_vdd (V, the supply) and ds_temp (C). Out: vt, dvcv, slope (the first trial's VINT, its
* offset VINT - VC for the .ic, and the first secant step's gain, MHz/V), b (the first trial's
* band), and tab_b, tab_v, tab_dvc, tab_s (the point's band, VINT, offset and gain, with tab_pend
* = 1 while a band other than 3 waits for the trial that shows the band before it short of 800
* MHz). At the seven points of the table (supply within 5 mV, temperature within 0.5 C) the
* first trial starts at the point's operating point as the run of commit b23ccea found it (its
* held trial's VINT and VINT - VC, and the secant gain of its last two trials); in band 3 that is
* the first trial; in another band the first trial is the band before it in the search's order at
* the end of the control range where the search would have left it (band 2 at VINT = vhi for
* band 1), and the point's own trial follows once that trial moves the band (below). Elsewhere the
* search starts as it always did: band 3, 1.16 V, 0.05 V, 1700 MHz/V.
let vt = 1.16
let b = 3
let dvcv = 0.05
let slope = 1700
let tab_b = 3
let tab_v = vt
let tab_dvc = dvcv
let tab_s = slope
let tab_pend = 0
* supply, temperature, band, VINT, VINT - VC, gain: tt, ss, ff at -40 and 125 C, and tt 25 C
* (the 20 mismatch samples' mean VINT and offset, their VINT from 1.1917 to 1.1980 V)
let tb_vdd = vector(7)
let tb_vdd[0] = 1.8
let tb_vdd[1] = 1.8
let tb_vdd[2] = 1.8
let tb_vdd[3] = 1.71
let tb_vdd[4] = 1.71
let tb_vdd[5] = 1.89
let tb_vdd[6] = 1.89
let tb_t = vector(7)
let tb_t[0] = -40
let tb_t[1] = 125
let tb_t[2] = 25
let tb_t[3] = -40
let tb_t[4] = 125
let tb_t[5] = -40
let tb_t[6] = 125
let tb_b = vector(7)
let tb_b[0] = 3
let tb_b[1] = 3
let tb_b[2] = 3
let tb_b[3] = 3
let tb_b[4] = 1
let tb_b[5] = 3
let tb_b[6] = 3
let tb_v = vector(7)
let tb_v[0] = 1.14456
let tb_v[1] = 1.27613
let tb_v[2] = 1.1945
let tb_v[3] = 1.22322
let tb_v[4] = 1.23757
let tb_v[5] = 1.07877
let tb_v[6] = 1.18957
let tb_dvc = vector(7)
let tb_dvc[0] = 0.0018
let tb_dvc[1] = 0.0552
let tb_dvc[2] = 0.0205
let tb_dvc[3] = -0.0038
let tb_dvc[4] = 0.0419
let tb_dvc[5] = 0.0069
let tb_dvc[6] = 0.0556
let tb_s = vector(7)
let tb_s[0] = 2008
let tb_s[1] = 1132
let tb_s[2] = 1614
let tb_s[3] = 1644
let tb_s[4] = 1240
let tb_s[5] = 2168
let tb_s[6] = 1251
let ds_k = 0
while ds_k < 7
  if abs(ds_vdd - tb_vdd[ds_k]) < 0.005
    if abs(ds_temp - tb_t[ds_k]) < 0.5
      let tab_b = tb_b[ds_k]
      let tab_v = tb_v[ds_k]
      let tab_dvc = tb_dvc[ds_k]
      let tab_s = tb_s[ds_k]
      let vt = tab_v
      let dvcv = tab_dvc
      let slope = tab_s
      let b = tab_b
      if tab_b < 3
        let tab_pend = 1
        let b = tab_b + 1
        let vt = ds_vdd - vtop
      end
      if tab_b > 3
        let tab_pend = 1
        let b = tab_b - 1
        let vt = vlo
      end
    end
  end
  let ds_k = ds_k + 1
end
* ---- duty start: end
let vp = -1
let fp = -1
let bp = -1
let vcm = -1
let nbm = -1
let ntry = 0
let maxtry = 10
let nheld = 0
let done = 0
let dm_duty = -1
let dm_f = -1
* the settle, the periods of the duty measure and of the search's frequency
let t_settle = 6e-9
let n_duty = 8
let n_search = 3
* the first trial's frequency bound for its search length: 0.8 fnext = 500 MHz
let fnext = 625
while ntry < maxtry
  if done = 0
    set vs = $&vt
    set bs = $&b
    set dvs = $&dvcv
    alterparam vop = $vs
    alterparam bnd = $bs
    alterparam dvc = $dvs
    reset
* the trial's length: the duty measure's, n_duty + 1.5 periods at the lowest frequency that it
* accepts (ftgt - ftol), or, when longer, the search's bound, n_search + 1 periods at 0.8 fnext
    let tpause = t_settle + (n_search + 1)/(0.8*fnext*1e6)
    let tstop = t_settle + (n_duty + 1.5)/((ftgt - ftol)*1e6)
    if tpause > tstop
      let tstop = tpause
    end
    let tp_vth = ds_vdd/2
    let tp_settle = t_settle
    let tp_n = n_search + 1
    let tp_stop = tstop
* ---- duty pause: begin
* In: tp_settle (s), tp_n (rising edges), tp_vth (V), tp_stop (s, the trial's length). Runs the
* trial's transient (tran 10p tp_stop 0 10p, saving CLK_OUT, VC, NB and the buffer's supply) and
* pauses it at tp_settle, then at each crossing of CLK_OUT through tp_vth in turn (a stop at the
* first time point below, then at the first above) until tp_n rising crossings after tp_settle
* have passed: it is left at the first time point past the last. A stop moves no time point. A
* transient that reaches tp_stop first ends there. Out: paused (1 when left at the pause, 0 when
* the transient ended), tp_end (its last time point).
    delete all
    save v(clk_out) v(vc) v(nb) v(vdd_ip)
    set tp_s = $&tp_settle
    stop when time > $tp_s
    set tp_ss = $&tp_stop
    tran 10p $tp_ss 0 10p
    set tp_th = $&tp_vth
    let tp_end = time[length(time) - 1]
    let tp_k = 0
    while tp_k < tp_n
      if tp_end < tp_stop*0.999
        delete all
        stop when v(clk_out) < $tp_th
        resume
        let tp_end = time[length(time) - 1]
      end
      if tp_end < tp_stop*0.999
        delete all
        stop when v(clk_out) > $tp_th
        resume
        let tp_end = time[length(time) - 1]
      end
      let tp_k = tp_k + 1
    end
    delete all
    let paused = 0
    if tp_end < tp_stop*0.999
      let paused = 1
    end
* ---- duty pause: end
    let vddc = v(vdd_ip)[0]
    let vhi = vddc - vtop
    let dm_vth = vddc/2
    let dm_from = t_settle
    let dm_n = n_search
    let pass = 1
    let held = 0
    while pass <= 2
* ---- duty measure: begin
* In: dm_from (s), dm_n (whole periods), dm_vth (V). Out: dm_ok (1 when every edge was found, rising
* and falling in turn), dm_duty (%), dm_f (MHz), dm_t1 and dm_tn (the first and last rising edge, as
* strings). Rising crossings r1 .. r(n+1) of v(clk_out) at dm_vth after dm_from, and the n falling
* crossings f1 .. fn after r1; duty = 100 sum(fk - rk) / (r(n+1) - r1), f = n / (r(n+1) - r1).
      let dm_ok = 1
      let dm_duty = -1
      let dm_f = -1
      let dm_hi = 0
      let dm_r1 = -1
      let dm_rn = -1
      let dm_last = -1
      set dm_th = $&dm_vth
      set dm_t0 = $&dm_from
      set dm_t1 = $&dm_from
      let dm_k = 1
      while dm_k <= dm_n + 1
        if dm_ok = 1
          set dm_ks = $&dm_k
          let dm_tr = -1
          meas tran dm_tr when v(clk_out)=$dm_th rise=$dm_ks from=$dm_t0
          if dm_tr <= dm_last
            let dm_ok = 0
          end
          if dm_k = 1
            let dm_r1 = dm_tr
            set dm_t1 = $&dm_r1
          end
          let dm_rn = dm_tr
          let dm_last = dm_tr
          if dm_k <= dm_n
            if dm_ok = 1
              let dm_tf = -1
              meas tran dm_tf when v(clk_out)=$dm_th fall=$dm_ks from=$dm_t1
              if dm_tf <= dm_last
                let dm_ok = 0
              end
              let dm_hi = dm_hi + dm_tf - dm_tr
              let dm_last = dm_tf
            end
          end
        end
        let dm_k = dm_k + 1
      end
      set dm_tn = $&dm_rn
      if dm_ok = 1
        let dm_duty = 100*dm_hi/(dm_rn - dm_r1)
        let dm_f = dm_n/(dm_rn - dm_r1)/1e6
      else
        echo "ERROR: duty measure: CLK_OUT's edges were not all found, rising and falling in turn"
      end
* ---- duty measure: end
      if dm_ok = 0
        let pass = 3
      else
        let vcm = -1
        meas tran vcm avg v(vc) from=$dm_t1 to=$dm_tn
        let nbm = -1
        meas tran nbm avg v(nb) from=$dm_t1 to=$dm_tn
        let f = dm_f
        if pass = 1
* the search's frequency: within the tolerance, the run goes on to the duty measure's periods
          if abs(f - ftgt) <= ftol
            if paused = 1
              delete all
              resume
            end
            let dm_n = n_duty
            let pass = 2
          else
            let pass = 3
          end
        else
          if abs(f - ftgt) <= ftol
            let held = 1
          end
          let pass = 3
        end
      end
    end
    delete all
    let ntry = ntry + 1
    if dm_ok = 0
      let done = 2
    else
      if vcm > 0
        let dvcv = vt - vcm
      end
* the next trial's frequency bound for its search length: 0.8 times the lower of this trial's
* frequency and 800 MHz
      let fnext = f
      if f > ftgt
        let fnext = ftgt
      end
      if held = 1
        let done = 1
        let nheld = ntry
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
* 800 MHz lies above this band at the top of the range: a faster band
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
* 800 MHz lies below this band at the bottom of the range: a slower band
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
        let vp = vt
        let fp = f
        let bp = b
        let vt = vn
        let b = bn
* the table's point once its band is reached (duty start, above)
        if tab_pend = 1
          if b = tab_b
            let vt = tab_v
            let dvcv = tab_dvc
            let slope = tab_s
            let tab_pend = 0
          end
        end
      end
    end
  else
    let ntry = ntry + 1
  end
end
if done = 1
  let duty_pct = dm_duty
  let f_mhz = dm_f
  let band = b
  let vint_v = vt
  let vc_v = vcm
  let nb_v = nbm
  let trials = nheld
  print duty_pct
  print f_mhz
  print band
  print vint_v
  if vcm > 0
    print vc_v
  else
    echo "ERROR: VC not measured at the operating point"
  end
  if nbm > 0
    print nb_v
  else
    echo "ERROR: NB not measured at the operating point"
  end
  print trials
else
  if done = 3
    echo "ERROR: no band holds 800 MHz over the control range"
  end
  if done = 2
    echo "ERROR: duty bench: a trial's CLK_OUT edges were not found; no figures printed"
  end
  if done = 0
    echo "ERROR: duty bench: 800 MHz within 0.5 % not found in 10 trials; no figures printed"
  end
end
.endc
.end
