* ebb-anchor oscillator bench: frequency at CLK_OUT against VINT in each band, the regulated ring on transistors
*
* Circuit: ebb_vco (ebb_vreg, ebb_decap, ebb_ring, three ebb_bank) with the output buffer ebb_outbuf
* (INP = P1, INN = P2, NB from an ebb_bias instance with EN = VDD). CLK_OUT is loaded as in the loop:
* the divider ebb_div's CLK input (N = 8: N3..N0 = 1000 from 1 kohm-fed bench sources) and a
* sky130_fd_sc_hd__clkbuf_16 root buffer on a separate bench supply driving 200 fF of tree.
* Supplies from {vdd}: Vvco feeds ebb_vco alone (ring + regulator, so that its current is reported
* apart), Vip the buffer, bias and divider, Vbench the bench drivers and the root buffer.
* VINT from a bench source through 1 kohm; band bits B0..B2 from bench sources through 1 kohm.
*
* Control range (the datasheet quotes it): VINT from 0.9 V to VDD - 0.45 V at every corner.
* Over it the regulator stays saturated (scratch sweeps of vds - vdsat of each of its devices, tt,
* ss, ff at -40 and 125 C); VC sits 35 to 100 mV below VINT.
*
* Sweep: one transient per band 0..7 (band bits set by alter). VINT steps through 6 points evenly
* spaced over the control range (k = 0..5, both ends included), each held for a window (24, 20, 17,
* 15, 14, 14 ns: the slow low end gets the long ones, so that one and a half periods of the slowest
* band at ss, -40 C fit after the settling time). In each window the frequency is one period at
* CLK_OUT (from its first VDD/2 crossing to the third) taken 9 ns after the step (12 ns after the start
* for the first), when VC has settled to within about 3% of the step (R_OP C_DEC is 1.7 ns at tt and
* up to 2.6 ns at ss at the bottom of the range: note "vco bench: VC measured before it had
* settled"). Each transient starts from an operating point solved with an .ic that holds VC near its
* final value and P1, P2, P3 at 0, VC, 0, released at time 0, so that the ring starts at once (and NB
* near its operating point, so that the buffer runs at once). Not uic: from uic's all-zero start of
* the other nodes the first time step failed to converge at -40 C and at 25 C on the extraction
* (note "ebb_vco: the oscillator bench's uic start failed on the extraction"). Trap; the largest step
* is 8 ps in band 0 (rerun at 1/(50 f) should band 0 pass 2.5 GHz)
* and, in band b > 0, 1/(50 f) for the highest frequency f met in band b - 1 (band b is slower):
* at least 50 steps a cycle at the run's highest frequency.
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
* The table vco_table.txt (run folder): "band vint vc f_mhz", one row per point: VINT the mean from
* the measurement start to the window's end, VC the mean over the measured period itself (so that
* each f is paired with the VC that made it), f in MHz.
* A failed measurement prints an ERROR line, and no figure that depends on it is printed.
* Run time about 5 minutes a corner on one core (the divider and the root buffer are most of it).

.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/xschem/ebb_div.spice
.include $ROOT/build/vco/ebb_vco.spice

.param vdd=1.8
* control range: VINT from vlo to vdd - vtop in 6 points; mode = 1 holds VINT at vop (the rop run)
.param vlo=0.9 vtop=0.45 mode=0 vop=1.1 istep=0
.param dv={(vdd - vtop - vlo)/5}
.param l0={(1-mode)*(vlo) + mode*vop} l1={(1-mode)*(vlo + dv) + mode*vop}
.param l2={(1-mode)*(vlo + 2*dv) + mode*vop} l3={(1-mode)*(vlo + 3*dv) + mode*vop}
.param l4={(1-mode)*(vlo + 4*dv) + mode*vop} l5={(1-mode)*(vlo + 5*dv) + mode*vop}
* window starts (ns): 0 24 44 61 76 90, end 104

* supplies
Vvco vdd_vco 0 {vdd}
Vip vdd_ip 0 {vdd}
Vbench vddb 0 {vdd}

* VINT staircase and the band bits (set by alter; 0 at the start) through 1 kohm
Vvint vints 0 pwl(0 {l0} 24n {l0} 24.1n {l1} 44n {l1} 44.1n {l2} 61n {l2} 61.1n {l3} 76n {l3} 76.1n {l4}
+ 90n {l4} 90.1n {l5} 200n {l5})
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

* current step into VC (a bench source; zero except in the rop run)
* (the step's time is past the end of the sweep's runs, so that it adds no breakpoint there)
.param tstep={mode*30n + (1-mode)*1u}
Istep 0 vc pwl(0 0 {tstep} 0 {tstep + 0.1n} {istep})

* start: VINT and VC near their values, the ring nodes at 0, VC, 0 (one stage out of step, so that
* the ring starts at once at full swing: from a symmetric start it grows slowly when cold), NB near its
* operating point (0.75 to 0.9 V): from 0 V the bias's own start-up takes about 20 ns at ss, 125 C,
* which the bias's start-up bench judges; here the buffer must run from the first window on
.ic v(vint)={l0} v(vc)={l0 - 0.04} v(p1)=0 v(p2)={l0 - 0.04} v(p3)=0 v(nb)=0.8

.options method=trap
.tran 10p 104n 0 10p

.control
set num_threads=1
let nfail = 0
echo band vint vc f_mhz > vco_table.txt
* window starts and measurement starts (s)
let tw = vector(7)
let tw[0] = 0
let tw[1] = 24e-9
let tw[2] = 44e-9
let tw[3] = 61e-9
let tw[4] = 76e-9
let tw[5] = 90e-9
let tw[6] = 104e-9
* fv[8*k + b]: frequency (MHz) of band b at point k; vv[k]: VINT at point k
let fv = vector(48)
let vv = vector(6)
let vcv = vector(6)
let tmax = 8e-12
let vddc = 0
* made here, before the first transient, so that they stay visible in every later plot
let k800 = -1
let vopc = 0
let slope = 1
let fa = 0
let fb = 0
let b = 0
while b < 8
  set tms = $&tmax
  if b > 0
    let x0 = vddc*(b - 2*floor(b/2))
    let x1 = vddc*(floor(b/2) - 2*floor(b/4))
    let x2 = vddc*floor(b/4)
    alter vb0 dc = $&x0
    alter vb1 dc = $&x1
    alter vb2 dc = $&x2
  end
  let npass = 1
  let pass = 0
  while pass < npass
    tran 10p 104n 0 $tms
    let vddc = v(vdd_ip)[0]
    let vth = vddc/2
    set vth_s = $&vth
    set bs = $&b
    let fhi = 0
    let k = 0
    while k < 6
      let tfrom = tw[k] + 9e-9
      if k = 0
        let tfrom = 12e-9
      end
      let tend = tw[k + 1]
      set tf_s = $&tfrom
      set te_s = $&tend
      let t1 = -1
      let t2 = -1
      let vm = -1
      let vcm = -1
      meas tran t1 when v(clk_out)=$vth_s cross=1 from=$tf_s
      meas tran t2 when v(clk_out)=$vth_s cross=3 from=$tf_s
      meas tran vm avg v(vint) from=$tf_s to=$te_s
      let fpt = -1
      if t1 > 0
        if t2 > t1
          if t2 < tend
            let fpt = 1/(t2 - t1)/1e6
            set t1_s = $&t1
            set t2_s = $&t2
            meas tran vcm avg v(vc) from=$t1_s to=$t2_s
          end
        end
      end
      let fv[8*k + b] = fpt
      let vv[k] = vm
      let vcv[k] = vcm
      if fpt > fhi
        let fhi = fpt
      end
      let k = k + 1
    end
    let pass = pass + 1
    if b = 0
      if pass = 1
        if fhi > 2500
          let tmax = 1/(50*fhi*1e6)
          set tms = $&tmax
          let npass = 2
        end
      end
    end
  end
* the band's rows of the table, and its failed points
  let k = 0
  while k < 6
    let fpt = fv[8*k + b]
    let vm = vv[k]
    let vcm = vcv[k]
    set fs = $&fpt
    set vs = $&vm
    set vcs = $&vcm
    set ks = $&k
    if fpt < 0
      echo "ERROR: no frequency measured in band $bs at point $ks (VINT = $vs V)"
      let nfail = nfail + 1
    end
    echo $bs $vs $vcs $fs >> vco_table.txt
    let k = k + 1
  end
  if fhi > 0
    let tmax = 1/(50*fhi*1e6)
  end
  let b = b + 1
end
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
  let kv_b0_mhz_v = (fv[8*3 + 0] - fv[8*2 + 0])/(vv[3] - vv[2])
  let kv_b1_mhz_v = (fv[8*3 + 1] - fv[8*2 + 1])/(vv[3] - vv[2])
  let kv_b2_mhz_v = (fv[8*3 + 2] - fv[8*2 + 2])/(vv[3] - vv[2])
  let kv_b3_mhz_v = (fv[8*3 + 3] - fv[8*2 + 3])/(vv[3] - vv[2])
  let kv_b4_mhz_v = (fv[8*3 + 4] - fv[8*2 + 4])/(vv[3] - vv[2])
  let kv_b5_mhz_v = (fv[8*3 + 5] - fv[8*2 + 5])/(vv[3] - vv[2])
  let kv_b6_mhz_v = (fv[8*3 + 6] - fv[8*2 + 6])/(vv[3] - vv[2])
  let kv_b7_mhz_v = (fv[8*3 + 7] - fv[8*2 + 7])/(vv[3] - vv[2])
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
    let vopc = vv[k800] + (800 - fa)*(vv[k800 + 1] - vv[k800])/(fb - fa)
    let slope = (fb - fa)/(vv[k800 + 1] - vv[k800])
    let band_800 = bop
    print band_800
  else
    echo "ERROR: no band holds 800 MHz over the control range at this corner"
    let nfail = nfail + 1
    let bop = 3
    let vopc = vv[5]
  end
* the operating point: that band, VINT held at vopc, a 50 uA step into VC at 30 ns
  set vops = $&vopc
  alterparam mode = 1
  alterparam vop = $vops
  alterparam istep = 50u
  reset
  let x0 = vddc*(bop - 2*floor(bop/2))
  let x1 = vddc*(floor(bop/2) - 2*floor(bop/4))
  let x2 = vddc*floor(bop/4)
  alter vb0 dc = $&x0
  alter vb1 dc = $&x1
  alter vb2 dc = $&x2
  let tmax = 1/(50*fv[8*5 + bop]*1e6)
  set tms = $&tmax
  tran 8p 50n 0 $tms
  let t1 = -1
  let t2 = -1
  let va = -1
  let vb = -1
  let ivco = 0
  meas tran t1 when v(clk_out)=$vth_s rise=1 from=18n
  meas tran t2 when v(clk_out)=$vth_s rise=9 from=18n
  meas tran va avg v(vc) from=18n to=30n
  meas tran vb avg v(vc) from=38n to=50n
  meas tran ivco avg i(vvco) from=18n to=30n
  if t1 > 0
    if t2 > t1
      let f_op_mhz = 8/(t2 - t1)/1e6
      print f_op_mhz
* VINT for 800 MHz: the interpolated point moved by one secant step from the frequency found there
      if k800 >= 0
        let vint_800 = vopc + (800 - f_op_mhz)/slope
        print vint_800
      end
    else
      echo "ERROR: no frequency at the operating point"
      let nfail = nfail + 1
    end
  else
    echo "ERROR: no frequency at the operating point"
    let nfail = nfail + 1
  end
  if va > 0
    if vb > 0
      let rop_ohm = abs(vb - va)/50e-6
      let vc_op = va
      print rop_ohm
      print vc_op
    else
      echo "ERROR: VC not measured at the operating point"
      let nfail = nfail + 1
    end
  else
    echo "ERROR: VC not measured at the operating point"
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
  echo "ERROR: the sweep has failed points; no figures printed"
end
if nfail > 0
  echo "ERROR: vco bench: failed measurements"
end
.endc
.end
