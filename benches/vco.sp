* ebb-anchor oscillator bench: frequency at CLK_OUT against VINT in each band, the regulated ring on transistors
*
* Circuit: ebb_vco (ebb_vreg, ebb_decap, ebb_ring, three ebb_bank) with the output buffer ebb_outbuf
* (INP = P1, INN = P2, NB from an ebb_bias instance with EN = VDD). CLK_OUT is loaded as in the loop:
* the divider ebb_div's CLK input (N = 8: N3..N0 = 1000 from 1 kohm-fed bench sources) and a
* sky130_fd_sc_hd__clkbuf_16 root buffer on a separate bench supply driving 200 fF of tree (its 40
* parallel devices joined into 4 of the same multiplicity, vco_clkbuf_16_joined below: the same
* circuit, as the divider bench has it).
* Supplies from {vdd}: Vvco feeds ebb_vco alone (ring + regulator, so that its current is reported
* apart), Vip the buffer, bias and divider, Vbench the bench drivers and the root buffer.
* VINT from a bench source through 1 kohm; band bits B0..B2 from bench sources through 1 kohm.
*
* Control range (the datasheet quotes it): VINT from 0.9 V to VDD - 0.45 V at every corner.
* Over it the regulator stays saturated (scratch sweeps of vds - vdsat of each of its devices, tt,
* ss, ff at -40 and 125 C); VC sits 35 to 100 mV below VINT.
*
* Sweep: 6 VINT points evenly spaced from vlo to VDD - 0.45 V (k = 0..5, both ends included; vlo is
* 0.9 V, the control range's low end: the characterisation, scripts/char.tcl, starts its copy of
* this sweep 5 mV under its reset level where that lies lower). One transient a point, points in
* rising VINT: VINT held at the point by its bench source, the bands measured in turn from 7 (the
* slowest) to 0, the band bits set by alter while the transient is paused (`stop when time > T`,
* `resume`). Each transient starts from an operating point solved with an .ic that holds VC at its
* expected value (VINT less the VINT - VC offset of the first band measured: 40 mV at the first
* point, from the first point's at the second, extrapolated from the two points before further on) and
* P1, P2, P3 at 0, VC, 0, released at time 0, so that the ring starts at once (and NB near its
* operating point, so that the buffer runs at once). The offset grows by about 0.08 V a volt of
* VINT: the second point's is the first's plus 0.08 of the step. Not uic: from uic's all-zero start of the
* other nodes the first time step failed to converge at -40 C and at 25 C on the extraction (note
* "ebb_vco: the oscillator bench's uic start failed on the extraction").
* Each band's frequency is one period at CLK_OUT, from its first VDD/2 crossing (either direction)
* at or after the window's start to the third. The first band's window starts 15 ns after time 0
* at the first point (the .ic's VC within 11 mV of its level at every corner), 12 ns at the second
* and 8 ns further on (within 4 mV): at least 4 R_OP C_DEC at each point (R_OP C_DEC is 2.9 ns at
* most, at ss at the low end), VC left within 0.1 mV (note "Oscillator bench: frequency read before
* VC had settled, the model 2% slow"); each next band's 2 ns after its switch (a band
* switch moves VC by under 2 mV and back within R_OP C_DEC; the bank that a switch turns off leaves
* its MIM plate floating, and that band's frequency then drifts by 0.1 to 0.3% over the next 100 ns:
* note "vco bench: band switches and the floating bank plates"). The transient pauses one estimated
* period after the window's start, then later by 0.15 of the estimate, the increment doubling at
* each try (10 tries), until three crossings are found; the next band is switched in there. The
* estimate is the band's period at the point before (a bound: the frequency rises with VINT), at
* the first point the period of the band measured just before (slower: a bound), 5 ns for band 7
* there. The crossings and the means are the deck's own vector arithmetic over the saved time
* points (linear interpolation between them, the window's ends included exactly), not `meas`:
* `meas ... when ... from=` returned a crossing before `from`, or skipped the first one, when
* `from` fell in the step before a crossing (note "Oscillator bench: meas ... when ... from=
* returned a crossing before its window"), and `meas avg` leaves out the window's part-steps.
* Trap; the largest step 1/(50 f_est) for the highest frequency f_est expected at the point: 650 MHz
* at the first point, twice the highest measured at the first at the second, and the highest at the
* point before plus 1.3 times its rise from the point before that further on. A point whose highest
* frequency exceeds f_est (fewer than 50 steps a cycle) is run again once with f_est at 1.05 times it.
* Against the old bench (one transient of 104 ns a band, VINT stepped through the points, one period
* 9 ns after each step; commit 7f58336): every point within 0.7% (that bench read the second point
* 0.6 to 3 mV of VC short of settled, and `meas` misplaced edges), within 0.35% of a run with
* 14 ns settles after every switch and 24 ns after the start.
* Figures:
*   fmin_mhz         band 7 at the low end of the control range
*   fmax_mhz         band 0 at the high end
*   overlap_min_pct  least overlap of adjacent bands b, b+1: (f_{b+1}(high end) - f_b(low end)) over
*                    the narrower of the two bands' spans, in %
*   kv_b0_mhz_v .. kv_b7_mhz_v  each band's gain at the centre of the range (points 2 and 3), MHz/V
*   band_800         the band of the 800 MHz operating point: the first of bands 3, 2, 4, 1, 5, 0, 6, 7
*                    whose sweep holds 800 MHz
*   vint_800         VINT giving 800 MHz in band_800: linear interpolation between the sweep points,
*                    then one secant step from the frequency measured there (f_op_mhz)
*   rop_ohm          the regulator's output impedance at the interpolated point: a 50 uA step into VC from a bench
*                    current source, the change of mean VC over the step divided by the step
*   f_op_mhz, vc_op, i_vco_ma, p_vco_mw  at that point: frequency, VC, ring + regulator supply
*                    current and power
* The operating-point run: band_800, VINT held at the interpolated point, VC started at the VC
* interpolated there, 10 ns to settle; f over 8 CLK_OUT periods (rising crossings 1 to 9 from 10 ns),
* VC and the ring + regulator current the means over 10..22 ns; the 50 uA step at 22 ns (0.1 ns
* edge); VC after it the mean over 30..42 ns (8 ns after the step, as long as before it); its
* largest step 1/(50 f) for the frequency f of the sweep point above it.
* The table vco_table.txt (run folder): "band vint vc f_mhz", one row per point, band by band in
* rising VINT: VINT and VC the means over the measured period itself (so that each f is paired with
* the VC that made it), f in MHz.
* A failed measurement prints an ERROR line, and no figure that depends on it is printed.
* Tolerances against the bench before (commit 7f58336), figure by figure: fmin_mhz and fmax_mhz
* 0.5%, overlap_min_pct 0.3 points, kv_b*_mhz_v 2%, band_800 the same, vint_800 2 mV, f_op_mhz 0.3%,
* rop_ohm 1%, vc_op 2 mV, i_vco_ma and p_vco_mw 0.5%; each point of vco_table.txt 0.7% in f and
* 3 mV in VC (where the old bench's `meas` misplaced an edge the old figure is wrong: fmin_mhz at
* ss, 125 C was 179.4 MHz, 185.4 MHz by its own waveform's crossings).
* Tolerance kept by the root buffer's joined devices (against commit c0152f7, whose bench had the
* kit's 40 devices; the same circuit, the differences are the solver's rounding): every point of
* vco_table.txt within 1e-5 in f and 0.01 mV in VC, every figure within 1e-4 (the kv_b*_mhz_v,
* differences of two points, the most: 1.7e-5 at ss 125 C; fmin_mhz, fmax_mhz, overlap_min_pct and
* the operating point's figures within 2e-7). Runs build/me/P-base-vco-CORNER against
* P-new-vco-CORNER, tt, ss and ff, each at -40 and 125 C: the tables' f within 2.3e-6, VC equal
* to the printed digits.
* Run time (signoff sim, one core, processor time; commit c0152f7 and this one run in turn on a
* loaded 8-core machine): the -40 and 125 C runs together 80.9 s at tt against 101.3 s (load
* average 15), 86.3 against 100.5 s at ss (load 7 to 10), 91.5 against 113.4 s at ff (load 8):
* 40 to 46 s a run against 50 to 57 s; before that, 35 to 52 s a run on a less loaded machine
* (commit 2adc1cf, build/char/vco-*-f and vco-*-1), 226 s with one transient of 104 ns a band
* (commit 7f58336). 6 transients of 30 to 75 ns and the 42 ns operating-point run, the sweep's
* steps bound by the fastest band of each point. The divider (122 of the 201 devices) is now most
* of each step's work.

.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/xschem/ebb_div.spice
.include $ROOT/build/vco/ebb_vco.spice

.param vdd=1.8
* one transient: VINT held at vk, VC started at vck; the 50 uA step (istep) at tstep in the
* operating-point run alone (set by alterparam in the .control section)
.param vk=0.9 vck=0.86 istep=0 tstep=10u

* supplies
Vvco vdd_vco 0 {vdd}
Vip vdd_ip 0 {vdd}
Vbench vddb 0 {vdd}

* VINT and the band bits (set by alter; 0 at the start) through 1 kohm
Vvint vints 0 {vk}
Rvint vints vint 1k
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k

* the regulated ring, its buffer and the buffer's bias
xvco vdd_vco 0 vint b0 b1 b2 p1 p2 p3 vc ebb_vco
xbias vdd_ip 0 vdd_ip nb pb ebb_bias
xbuf vdd_ip 0 p1 p2 nb clk_out ebb_outbuf

* CLK_OUT's loads: the divider (N = 8) and the clock tree's root buffer on the bench supply (the
* kit's sky130_fd_sc_hd__clkbuf_16 with its parallel devices joined: vco_clkbuf_16_joined below)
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
xroot clk_out 0 0 vddb vddb tree vco_clkbuf_16_joined
Ctree tree 0 200f

* sky130_fd_sc_hd__clkbuf_16 as the kit's netlist has it, each group of its parallel devices (one
* model, width and length, the same gate and bulk, the channel between the same two nets; no
* junction areas given) joined into one device of that multiplicity, as scripts/char.tcl's
* char::join_parallel joins it (tests/test_vco.tcl compares the two): the same circuit, a tenth of
* the devices to evaluate. The kit models' m scales each current and charge; their mismatch term
* reads mult, not m (one draw a group under mismatch sampling; none at the corners).
.subckt vco_clkbuf_16_joined A VGND VNB VPB VPWR X
* X0, X4, X5, X13, X20, X21, X22, X23, X24, X26, X28, X31, X32, X33, X35, X37
XJ0 VPWR a_110_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=16
* X1, X2, X8, X10, X11, X14, X16, X17, X18, X19, X25, X27, X29, X30, X38, X39
XJ1 X a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=16
* X3, X7, X12, X15
XJ2 a_110_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=4
* X6, X9, X34, X36
XJ3 a_110_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=4
.ends vco_clkbuf_16_joined

* current step into VC (a bench source; zero except in the operating-point run, whose step is at
* tstep; elsewhere tstep lies past every run's end, so that it adds no breakpoint)
Istep 0 vc pwl(0 0 {tstep} 0 {tstep + 0.1n} {istep})

* start: VINT and VC near their values, the ring nodes at 0, VC, 0 (one stage out of step, so that
* the ring starts at once at full swing: from a symmetric start it grows slowly when cold), NB near its
* operating point (0.75 to 0.9 V): from 0 V the bias's own start-up takes about 20 ns at ss, 125 C,
* which the bias's start-up bench judges; here the buffer must run from the first window on
.ic v(vint)={vk} v(vc)={vck} v(p1)=0 v(p2)={vck} v(p3)=0 v(nb)=0.8

.options method=trap klu
* what the measurements read, and nothing else
.save v(clk_out) v(vc) v(vint) i(vvco)

.control
set num_threads=1
* the sweep's low end (the control range's, 0.9 V) and whether the figures and the operating-point
* run are wanted (1) or the table alone (0): scripts/char.tcl rewrites these two lines
let vlo = 0.9
let figures = 1
let nfail = 0
let vddc = @vip[dc]
let vth = vddc/2
let dv = (vddc - 0.45 - vlo)/5
echo band vint vc f_mhz > vco_table.txt
* made here, before the first transient, so that they stay visible in every later plot:
* fv[8*k + b] the frequency (MHz) of band b at point k, vv and vcv its VINT and VC; per[b] the
* period of band b at the point before (s); fpk[k] the highest frequency at point k (MHz); offk[k]
* VINT - VC in band 0 at point k
let fv = vector(48)
let vv = vector(48)
let vcv = vector(48)
let per = vector(8)
let fpk = vector(6)
let offk = vector(6)
let fv = fv*0 - 1
let per = per*0 + 5e-9
* the bands in the order measured at each point: slowest first, so that each band's period at the
* first point is bounded by the one measured before it
let bseq = vector(8)
let bseq = 7 - bseq
let ssw = 2e-9
let s0a = 15e-9
let s0b = 12e-9
let s0c = 8e-9
let k800 = -1
let vopc = 0
let slope = 1
let fa = 0
let fb = 0
let bop = -1
let fest = 650
let npass = 0
let nrun = 0
let ms = 0
let mb = 0
let mean_y = 0
let c1 = 1e3
let c2 = 1e3
let c3 = 1e3
let k = 0
while k < 6
  let vkp = vlo + k*dv
  let off = 0.04
  let s0 = s0a
  if k = 1
    let fest = 2*fpk[0]
    let off = offk[0] + 0.08*dv
    let s0 = s0b
  end
  if k > 1
    let fest = fpk[k - 1] + 1.3*(fpk[k - 1] - fpk[k - 2])
    let off = 2*offk[k - 1] - offk[k - 2]
    let s0 = s0c
  end
  let npass = 0
  while npass < 2
    let tmax = 1/(50*fest*1e6)
    let vckp = vkp - off
    set tms = $&tmax
    set vks = $&vkp
    set vcks = $&vckp
    alterparam vk = $vks
    alterparam vck = $vcks
    alterparam istep = 0
    alterparam tstep = 10u
    reset
    delete all
    stop when time > 0.1n
    let tsw = 0
    let j = 0
    while j < 8
      let b = bseq[j]
      let x0 = vddc*(b - 2*floor(b/2))
      let x1 = vddc*(floor(b/2) - 2*floor(b/4))
      let x2 = vddc*floor(b/4)
      alter vb0 dc = $&x0
      alter vb1 dc = $&x1
      alter vb2 dc = $&x2
      let tfrom = tsw + ssw
      if j = 0
        tran 10p 10u 0 $tms
        let tfrom = s0
      end
      let test = per[b]
      if k = 0
        if j > 0
          let test = per[bseq[j - 1]]
        end
      end
* ---- crossings: begin
* pause one estimated period after the window's start (or at once when already past), then look
* for three VDD/2 crossings of CLK_OUT at or after tfrom; else pause later by 0.15 of the estimate,
* the increment doubling at each try (10 tries: up to 150 estimated periods)
      let c3 = 1e3
      let ntry = 0
      let tnext = tfrom + test
      let tinc = 0.15*test
      while ntry < 10
        set tns = $&tnext
        delete all
        stop when time > $tns
        resume
        let nn = length(time)
        let x0 = time[0, nn - 2]
        let x1 = time[1, nn - 1]
        let y0 = v(clk_out)[0, nn - 2]
        let y1 = v(clk_out)[1, nn - 1]
        let cr = (y0 lt vth)*(y1 ge vth) + (y0 gt vth)*(y1 le vth)
        let tc = x0 + (vth - y0)*(x1 - x0)/(y1 - y0 + (y1 eq y0))
        let ok = cr*(tc ge tfrom)
        let c1 = vecmin(tc*ok + 1e3*(1 - ok))
        let ok = ok*(tc gt c1)
        let c2 = vecmin(tc*ok + 1e3*(1 - ok))
        let ok = ok*(tc gt c2)
        let c3 = vecmin(tc*ok + 1e3*(1 - ok))
        if c3 < 1
          let ntry = 99
        else
          let tnext = tnext + tinc
          let tinc = 2*tinc
          let ntry = ntry + 1
        end
      end
* ---- crossings: end
      if c3 < 1
        let fv[8*k + b] = 1/(c3 - c1)/1e6
        let per[b] = c3 - c1
        let ms = c1
        let mb = c3
* ---- mean: begin
* mean_y: the mean of yy over [ms, mb], the waveform linear between its saved points
        let yy = v(vc)
        let q0 = yy[0, nn - 2]
        let q1 = yy[1, nn - 1]
        let lo = x0 + (ms - x0)*(ms gt x0)
        let hi = x1 + (mb - x1)*(mb lt x1)
        let wd = (hi - lo)*(hi gt lo)
        let dx = x1 - x0 + (x1 eq x0)
        let qlo = q0 + (q1 - q0)*(lo - x0)/dx
        let qhi = q0 + (q1 - q0)*(hi - x0)/dx
        let mean_y = mean(wd*(qlo + qhi))*length(wd)/(2*(mb - ms))
* ---- mean: end
        let vcv[8*k + b] = mean_y
        let yy = v(vint)
        let q0 = yy[0, nn - 2]
        let q1 = yy[1, nn - 1]
        let qlo = q0 + (q1 - q0)*(lo - x0)/dx
        let qhi = q0 + (q1 - q0)*(hi - x0)/dx
        let vv[8*k + b] = mean(wd*(qlo + qhi))*length(wd)/(2*(mb - ms))
      else
        let fv[8*k + b] = -1
      end
      let tsw = time[length(time) - 1]
      let j = j + 1
    end
* the point's highest frequency; fewer than 50 steps a cycle there: once more with f_est above it
    let fpk[k] = vecmax(fv[8*k, 8*k + 7])
    let npass = npass + 1
    let nrun = npass
    if fpk[k] > fest
      let fest = 1.05*fpk[k]
    else
      let npass = 2
    end
  end
  let offk[k] = vv[8*k + bseq[0]] - vcv[8*k + bseq[0]]
  let vcfirst = vcv[8*k + bseq[0]]
  let tend = tsw*1e9
  let tmaxp = tmax*1e12
  echo "point $&k: VINT $&vkp V, VC started at $&vckp V and $&vcfirst V in the first band, largest step $&tmaxp ps, run to $&tend ns, $&nrun run(s)"
  let k = k + 1
end
* the table, band by band, and the failed points
let b = 0
while b < 8
  let k = 0
  while k < 6
    let fpt = fv[8*k + b]
    let vm = vv[8*k + b]
    let vcm = vcv[8*k + b]
    set fs = $&fpt
    set vs = $&vm
    set vcs = $&vcm
    set bs = $&b
    set ks = $&k
    if fpt < 0
      echo "ERROR: no frequency measured in band $bs at point $ks (VINT = $vs V)"
      let nfail = nfail + 1
    end
    echo $bs $vs $vcs $fs >> vco_table.txt
    let k = k + 1
  end
  let b = b + 1
end
if nfail > 0
  echo "ERROR: the sweep has failed points; no figures printed"
end
if figures > 0
if nfail = 0
  let fmin_mhz = fv[8*0 + 7]
  let fmax_mhz = fv[8*5 + 0]
  print fmin_mhz
  print fmax_mhz
* overlap of bands b (faster) and b+1 (slower): the slower band's top less the faster band's bottom
  let ovmin = 1e9
  let b = 0
  while b < 7
    let span_f = fv[8*5 + b] - fv[b]
    let span_s = fv[8*5 + b + 1] - fv[b + 1]
    let narrow = span_f
    if span_s < span_f
      let narrow = span_s
    end
    let ov = 100*(fv[8*5 + b + 1] - fv[b])/narrow
    if ov < ovmin
      let ovmin = ov
    end
    let b = b + 1
  end
  let overlap_min_pct = ovmin
  print overlap_min_pct
* centre gain of each band: points 2 and 3 of 0..5 (the centre lies between them)
  let kv_b0_mhz_v = (fv[8*3 + 0] - fv[8*2 + 0])/(vv[8*3 + 0] - vv[8*2 + 0])
  let kv_b1_mhz_v = (fv[8*3 + 1] - fv[8*2 + 1])/(vv[8*3 + 1] - vv[8*2 + 1])
  let kv_b2_mhz_v = (fv[8*3 + 2] - fv[8*2 + 2])/(vv[8*3 + 2] - vv[8*2 + 2])
  let kv_b3_mhz_v = (fv[8*3 + 3] - fv[8*2 + 3])/(vv[8*3 + 3] - vv[8*2 + 3])
  let kv_b4_mhz_v = (fv[8*3 + 4] - fv[8*2 + 4])/(vv[8*3 + 4] - vv[8*2 + 4])
  let kv_b5_mhz_v = (fv[8*3 + 5] - fv[8*2 + 5])/(vv[8*3 + 5] - vv[8*2 + 5])
  let kv_b6_mhz_v = (fv[8*3 + 6] - fv[8*2 + 6])/(vv[8*3 + 6] - vv[8*2 + 6])
  let kv_b7_mhz_v = (fv[8*3 + 7] - fv[8*2 + 7])/(vv[8*3 + 7] - vv[8*2 + 7])
  print kv_b0_mhz_v
  print kv_b1_mhz_v
  print kv_b2_mhz_v
  print kv_b3_mhz_v
  print kv_b4_mhz_v
  print kv_b5_mhz_v
  print kv_b6_mhz_v
  print kv_b7_mhz_v
* The band of the 800 MHz operating point: the first of bands 3, 2, 4, 1, 5, 0, 6, 7 whose sweep
* holds 800 MHz (band 3 at the typical corner; a faster one where band 3 falls short), and VINT for
* 800 MHz in it by interpolation. No band holding 800 MHz is a failed measurement.
  let order = vector(8)
  let order[0] = 3
  let order[1] = 2
  let order[2] = 4
  let order[3] = 1
  let order[4] = 5
  let order[5] = 0
  let order[6] = 6
  let order[7] = 7
  let k800 = -1
  let bop = -1
  let j = 0
  while j < 8
    if bop < 0
      let bj = order[j]
      let k = 0
      while k < 5
        if fv[8*k + bj] <= 800
          if fv[8*(k + 1) + bj] > 800
            let k800 = k
            let bop = bj
          end
        end
        let k = k + 1
      end
    end
    let j = j + 1
  end
  if bop >= 0
    let fa = fv[8*k800 + bop]
    let fb = fv[8*(k800 + 1) + bop]
    let va = vv[8*k800 + bop]
    let vb = vv[8*(k800 + 1) + bop]
    let vopc = va + (800 - fa)*(vb - va)/(fb - fa)
    let vcopc = vcv[8*k800 + bop] + (800 - fa)*(vcv[8*(k800 + 1) + bop] - vcv[8*k800 + bop])/(fb - fa)
    let slope = (fb - fa)/(vb - va)
    let band_800 = bop
    print band_800
* the operating point: that band, VINT held at vopc, VC started at vcopc, a 50 uA step at 22 ns
    let tmax = 1/(50*fb*1e6)
    set tms = $&tmax
    set vops = $&vopc
    set vcops = $&vcopc
    alterparam vk = $vops
    alterparam vck = $vcops
    alterparam istep = 50u
    alterparam tstep = 22n
    reset
    delete all
    let x0 = vddc*(bop - 2*floor(bop/2))
    let x1 = vddc*(floor(bop/2) - 2*floor(bop/4))
    let x2 = vddc*floor(bop/4)
    alter vb0 dc = $&x0
    alter vb1 dc = $&x1
    alter vb2 dc = $&x2
    tran 10p 42n 0 $tms
    let nn = length(time)
    let x0 = time[0, nn - 2]
    let x1 = time[1, nn - 1]
    let y0 = v(clk_out)[0, nn - 2]
    let y1 = v(clk_out)[1, nn - 1]
* rising crossings 1 and 9 from 10 ns: eight periods
    let cr = (y0 lt vth)*(y1 ge vth)
    let tc = x0 + (vth - y0)*(x1 - x0)/(y1 - y0 + (y1 eq y0))
    let ok = cr*(tc ge 10e-9)
    let r1 = vecmin(tc*ok + 1e3*(1 - ok))
    let rn = r1
    let j = 1
    while j < 9
      let ok = ok*(tc gt rn)
      let rn = vecmin(tc*ok + 1e3*(1 - ok))
      let j = j + 1
    end
    if rn < 22e-9
      let f_op_mhz = 8/(rn - r1)/1e6
      print f_op_mhz
* VINT for 800 MHz: the interpolated point moved by one secant step from the frequency found there
      let vint_800 = vopc + (800 - f_op_mhz)/slope
      print vint_800
    else
      echo "ERROR: no frequency at the operating point (fewer than nine rising CLK_OUT crossings in 10..22 ns)"
      let nfail = nfail + 1
    end
    let dx = x1 - x0 + (x1 eq x0)
    let mwin = vector(3)
    let mwin[0] = 10e-9
    let mwin[1] = 22e-9
    let mwin[2] = 30e-9
    let mres = vector(3)
    let j = 0
    while j < 3
      let ms = mwin[j]
      let mb = ms + 12e-9
      if j = 2
        let mb = 42e-9
      end
      let yy = v(vc)
      if j = 1
        let ms = 10e-9
        let mb = 22e-9
        let yy = i(vvco)
      end
      let q0 = yy[0, nn - 2]
      let q1 = yy[1, nn - 1]
      let lo = x0 + (ms - x0)*(ms gt x0)
      let hi = x1 + (mb - x1)*(mb lt x1)
      let wd = (hi - lo)*(hi gt lo)
      let qlo = q0 + (q1 - q0)*(lo - x0)/dx
      let qhi = q0 + (q1 - q0)*(hi - x0)/dx
      let mres[j] = mean(wd*(qlo + qhi))*length(wd)/(2*(mb - ms))
      let j = j + 1
    end
    let vca = mres[0]
    let ivco = mres[1]
    let vcb = mres[2]
    if time[nn - 1] > 41.9e-9
      let rop_ohm = abs(vcb - vca)/50e-6
      let vc_op = vca
      print rop_ohm
      print vc_op
    else
      echo "ERROR: VC not measured at the operating point (the run ended early)"
      let nfail = nfail + 1
    end
    if ivco < 0
      let i_vco_ma = abs(ivco)*1000
      let p_vco_mw = abs(ivco)*vddc*1000
      print i_vco_ma
      print p_vco_mw
    else
      echo "ERROR: ring and regulator current not measured"
      let nfail = nfail + 1
    end
  else
    echo "ERROR: no band holds 800 MHz over the control range at this corner"
    let nfail = nfail + 1
  end
end
end
if nfail > 0
  echo "ERROR: vco bench: failed measurements"
end
.endc
.end
