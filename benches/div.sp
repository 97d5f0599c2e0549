* ebb-anchor divider bench: the highest input frequency at which ebb_div divides by every N from 4 to 8
*
* Circuit: the output buffer ebb_outbuf (biased by an ebb_bias instance, EN = VDD, as in the core)
* drives CLK_OUT, the divider ebb_div's CLK; CLK_OUT is loaded as in the core and the loop bench:
* the divider, 6 fF of route (the core's Cwire_CLK) and the clock tree's root buffer
* sky130_fd_sc_hd__clkbuf_16 on a separate bench supply driving 200 fF of tree. The divider's
* output FB drives its next stage, the PFD ebb_pfd's FB input, with the core's 3 fF of route
* (Cwire_FB); the PFD is held off (EN low through 1 kohm, REF low through 50 ohm): only its FB
* input matters here. N3..N0 from bench sources (0 or VDD, from the parameter nset) through
* 1 kohm. Supplies from {vdd}: Vip the buffer, bias, divider and PFD, Vbench the root buffer.
*
* Stimulus: the buffer's inputs INP and INN (ring nodes P1 and P2 in the core) from bench pulse
* sources through 50 ohm with the ring's swing and shape: 0 to vcs = 1.1 V (the regulated supply VC
* at the 800 MHz operating point is 1.07 V at ff, the duty bench's vc_v, and about 1.1 to 1.2 V at
* tt and ss: VINT 1.204 to 1.227 V there on the extraction with VC 35 to 100 mV below it; the
* lower swing is the harder one for the buffer), edges as the ring makes them at 800 MHz (a node
* rises in about 150 ps and falls in about 260 ps: the datasheet's duty cycle section) scaled with
* the period, 0.12 T and 0.21 T (whole edge, linear), high for 0.54 T at VC/2 as the ring's nodes
* are; INN is INP delayed by 2/3 T (P2 is P1 through one inverting stage, T/6 + T/2 later), so
* that INP > INN for about half the period (edge midpoints cross at T/12 and 7T/12).
*
* Search: a trial at input frequency f runs N = 4, 5, 6, 7, 8 in turn, one transient each (N pins
* static), and passes when every N divides correctly (below); the first N that fails ends the
* trial. Steps up from fstart = 1000 MHz by 250 MHz until a trial fails or the top of the search,
* ftop = 2000 MHz, has passed; then bisection between the highest passing and the lowest failing
* frequency (each midpoint rounded to 1 MHz) until they are at most fres = 10 MHz apart. If
* 1000 MHz fails, steps down by 250 MHz to 250 MHz before the bisection. The search assumes that
* a divider that divides at f also divides at every lower frequency of the search; it tests no
* frequency under the lowest one it tried.
* Each transient starts from an operating point with NB held near its running level (0.8 V) while
* it is solved (the bias's own start-up is the bias bench's), released at time 0; the measurement
* starts after 12 input periods (the divider has no reset: from any state it enters its cycle
* within 8 periods), and the transient runs 12 + 9 N + 2 periods. Trap, at most T/50 a step
* (50 steps an input period).
*
* Measurement (the lines between "div measure: begin" and "end", which tests/test_div.tcl runs on
* known signals): from dv_from, the first dv_np + 1 = 9 rising VDD/2 crossings of FB, r1 .. r9,
* each by linear interpolation between time points, bound dv_np = 8 output periods. The input
* period Tin is the mean period of CLK_OUT over the N dv_np periods that follow its first rising
* crossing after r1. Each output period's count is (r(k+1) - r(k)) / Tin; the division is correct
* when every count is within 0.25 of N (a period one input period long or short is off by 1).
* An edge of FB or CLK_OUT not found (a stopped output, a missing clock) also fails the trial;
* the measures dv_tr, dv_c1 and dv_cm then fail, as the search expects (the bench's may_fail).
* Figures:
*   fmax_mhz     the highest frequency found at which every N divides (MHz): within fres under
*                the lowest frequency found to fail; with fmax_bound = 1, the divider still
*                divided at the top of the search and fmax_mhz is that top, a bound
*   fmax_bound   1 when fmax_mhz is the top of the search, else 0
*   ffail_mhz    the lowest frequency found to fail (printed when one failed)
*   fail_n       the first N that failed there
*   trials       the number of frequencies tried
* A run in which no frequency of the search divides prints an ERROR line and no figure.
* Run time on one core (schematic): 8.9 minutes at tt (5 trials: it divides at the top of the
* search), 10.5 at ss (9 trials), 9.9 at ff (5 trials, the top); a transient takes 10 to 25 s.

.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/xschem/ebb_div.spice
.include $ROOT/build/xschem/ebb_pfd.spice

.param vdd=1.8
* the trial: input period tper, N, the ring's swing vcs
.param tper=1.25n nset=8 vcs=1.1
.param tstop={(12 + 9*nset + 2)*tper}

* supplies
Vip vdd_ip 0 {vdd}
Vbench vddb 0 {vdd}

* the ring's nodes P1 (INP) and P2 (INN), ring-like, through 50 ohm
Vinp inps 0 pulse(0 {vcs} 0 {0.12*tper} {0.21*tper} {0.375*tper} {tper})
Vinn inns 0 pulse(0 {vcs} {2*tper/3} {0.12*tper} {0.21*tper} {0.375*tper} {tper})
Rinp inps inp 50
Rinn inns inn 50

* N3..N0 through 1 kohm
Vn0 n0s 0 {vdd*(nset - 2*floor(nset/2))}
Vn1 n1s 0 {vdd*(floor(nset/2) - 2*floor(nset/4))}
Vn2 n2s 0 {vdd*(floor(nset/4) - 2*floor(nset/8))}
Vn3 n3s 0 {vdd*floor(nset/8)}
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
Cwire_CLK clk_out 0 6f
xroot clk_out 0 0 vddb vddb tree sky130_fd_sc_hd__clkbuf_16
Ctree tree 0 200f

* FB's load: the core's route and the PFD's FB input (the PFD held off)
Cwire_FB fb 0 3f
Vref refs 0 0
Rref refs ref 50
Ven ens 0 0
Ren ens pfd_en 1k
xpfd vdd_ip 0 ref fb pfd_en up upb dn dnb ebb_pfd

.ic v(nb)=0.8

.options method=trap
.tran 10p 100n 0 10p

.control
set num_threads=1
let fstart = 1000e6
let fstep = 250e6
let ftop = 2000e6
let fbot = 250e6
let fres = 10e6
let dv_np = 8
* flo: highest passing frequency, fhi: lowest failing one (-1: none yet)
let flo = -1
let fhi = -1
let fail_nc = -1
let phase = 1
let ntrial = 0
let f = fstart
let searching = 1
while searching = 1
* ---- one trial at frequency f: every N from 4 to 8
  let tp = 1/f
  set tps = $&tp
  alterparam tper = $tps
  let pass = 1
  let nc = 4
  let nfailed = -1
  while nc <= 8
    if pass = 1
      set ns = $&nc
      alterparam nset = $ns
      reset
      let tstopc = (12 + 9*nc + 2)*tp
      let tmaxc = tp/50
      set tstops = $&tstopc
      set tmaxs = $&tmaxc
      tran $tmaxs $tstops 0 $tmaxs
      let dv_vth = v(vdd_ip)[0]/2
      let dv_from = 12*tp
      let dv_n = nc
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
        let pass = 0
        let nfailed = nc
      end
* the transient's plot is not needed again
      destroy all
    end
    let nc = nc + 1
  end
  let ntrial = ntrial + 1
  echo "div trial: $&f Hz pass $&pass"
* ---- the search's next frequency
  if pass = 1
    let flo = f
  else
    let fhi = f
    let fail_nc = nfailed
  end
  if phase = 1
    if pass = 1
      if f > ftop - 1
        let searching = 0
      else
        let f = f + fstep
      end
    else
      if flo > 0
        let phase = 3
      else
        let phase = 2
      end
    end
  end
  if phase = 2
    if pass = 1
      let phase = 3
    else
      if f < fbot + 1
        let searching = 0
      else
        let f = f - fstep
      end
    end
  end
  if phase = 3
    if fhi - flo > fres
      let f = floor((flo + fhi)/2e6 + 0.5)*1e6
    else
      let searching = 0
    end
  end
end
let trials = ntrial
if flo > 0
  let fmax_mhz = flo/1e6
  print fmax_mhz
  if fhi > 0
    let fmax_bound = 0
    let ffail_mhz = fhi/1e6
    let fail_n = fail_nc
    print fmax_bound
    print ffail_mhz
    print fail_n
  else
    let fmax_bound = 1
    print fmax_bound
    echo "div bench: the divider still divides at the top of the search: fmax_mhz is a bound"
  end
  print trials
else
  echo "ERROR: div bench: no frequency of the search, 250 to 1000 MHz, divides by every N; no figure printed"
end
.endc
.end
