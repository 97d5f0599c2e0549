* ebb-anchor bias start-up bench: ebb_bias from a supply ramp with every node at 0 V, loaded as in the core
*
* Circuit, twice, on two supplies that ramp together (the two copies share no node):
*   A  as the core has it: ebb_bias with EN tied to its VDD; NB drives the output buffer
*      ebb_outbuf's bias input (its inputs INP and INN held at 0 V through 50 ohm, as the ring's
*      nodes before the ring runs; OUT into 10 fF) and the core's 5 fF of route (Cwire_NB). PB has
*      no user in the core.
*   B  the same with EN from a bench source through 1 kohm, low until ten = 1.5 us (half a
*      microsecond after the supply has settled), then rising in 100 ps.
* Each copy also carries the bench's readings: a mirrored load on NB, a kit nfet W=2 L=1 (the unit
* whose current NB sets: the cell's text) with its source on VSS and its drain on a bench source
* at half the supply, and one on PB, a kit pfet W=4 L=1 with its source on VDD and its drain at half
* the supply. The current of each is the bias's output as a user's device sees it.
* Supplies from {vdd}: each ramps linearly from 0 V to vdd in trise = 1 us (a slow ramp: the
* harder case for a start-up, whose kick must come from the circuit and not from the ramp's
* displacement currents), then holds; the drain sources of the readings ramp to vdd/2 with it.
* Transient with uic and no initial condition: every node starts at 0 V at t = 0, and no operating
* point of the circuit is solved. 3 us, trap with xmu = 0.49 (2 % of backward Euler mixed in), at
* most 1 ns a step. Pure trap (xmu = 0.5) leaves copy B's node SX ringing from EN's edge to the end
* of the run, +-14 uV at alternate steps (SX's time constant through MNs3, about 8 ps, against the
* 1 ns step), which MNs3 turns into 5 nA, 2.6e-4 to 8.7e-4 of the bias current, read as start-up
* current; xmu = 0.49 damps it (copy B then reads the same start-up current as copy A) and moved the
* figures by at most 0.01 ns (start_us) and 0.4 ns (start_en_ns) at the six points (within the
* step: start_en_ns at ff -40 C reads 8.43 ns with pure trap, 8.49 with xmu = 0.49 and 9.16 to 9.19
* at 0.1 ns steps); the currents to 0.001 uA.
*
* Measurement (the lines between "bias measure: begin" and "end", which tests/test_bias.tcl runs
* on known signals): the bias has started when its reading stays within bs_tol = 25 % of the
* design value bs_ides = 20 uA (the cell's reference current; this bench reads 19.7 to 19.9 uA at
* tt, 17.9 to 18.0 uA at ss and 22.0 to 22.2 uA at ff, the resistor's corner with the transistors',
* and 17.9 to 22.2 uA over tt, ss, ff, sf and fs at 1.71 and 1.89 V, -40 and 125 C: note "ebb_bias:
* the resistor's corner moved the current by up to 15.5 %") from bs_tj to the end of the run, and
* its start-up device is then off. bs_tj is 1 us after the supply has settled (at 2 us) for copy A,
* 1 us after EN has risen (at 2.5 us) for copy B. The time to start is the
* time from which the reading stays within the band to the end, the boundary crossing found by
* linear interpolation between time points. The settled current is the reading's time average
* from bs_tj to the end. A circuit that stays off reads about zero and so started = 0: the
* judgement is against the design value, never against an operating point of the same circuit.
* The start-up device is off when the largest magnitude of the start-up branch's current from
* bs_tj to the end is under bs_sumax = 1e-3 of the settled reading. That current is read at MNs3,
* EN's switch in series with the start-up device MNs2 (MNs2's source is MNs3's drain, node SX, and
* nothing else: the same current): @m.xbiasa.xmns3.msky130_fd_pr__nfet_01v8[id] and its copy B.
* A missing device or vector is an ngspice error, and the measurement fails too (ERROR, no figure);
* with MNs2 left out of the cell (tests/faults/bias_startup_left_out.patch) MNs3 is still there,
* carries no current, and the reading, off, reads started = 0.
* Why 1e-3: after the start the cell's start-up branch carries 8e-12 to 7.2e-7 of the bias current
* at the six points (tt, ss, ff at -40 and 125 C: most at ff 125 C, 16 pA, subthreshold leakage with
* ST at VSS; build/me/bias-B, the cell with R1 L = 5.3 um), and at most 1.4e-6 at sf and fs at
* 1.71 and 1.89 V (sf 125 C; build/me/bias-B-skewgrid). A current that the start-up device feeds
* into PC is amplified about five times into the bias current (the beta multiplier's loop: scratch
* variants of the cell, e.g. MNs2's gate on PC in place of ST at tt 125 C, start-up branch 2.6 % of
* the bias current, bias current +13 % and still inside the band), so 1e-3 holds its effect on the
* bias current to about 0.5 %, and it is 1400 times the cell's largest leakage at the six points: a
* start-up device left partly on fails (note "ebb_bias: the start-up device judged off, not only
* the current").
* Figures:
*   started      copy A (EN tied to VDD, as in the core), NB's reading in its band and the
*                start-up device off: 1 = started, 0 = not
*   start_us     copy A: the time to start, from the start of the ramp (us; printed when the
*                reading entered its band by bs_tj)
*   i_nb_ua      copy A: NB's settled reading (uA)
*   i_pb_ua      copy A: PB's settled reading (uA)
*   started_pb   copy A, PB's reading judged as NB's (with copy A's start-up device): 1 or 0
*   started_en   copy B (EN rising after the supply), NB's reading and copy B's start-up device:
*                1 or 0
*   start_en_ns  copy B: the time to start after EN's edge (ns; printed when the reading entered
*                its band by bs_tj)
*   i_nb_en_ua   copy B: NB's settled reading (uA)
*   su_frac      copy A: the start-up branch's largest current from bs_tj to the end over NB's
*                settled reading (printed when that reading is positive; it means little when the
*                bias is off)
*   su_frac_en   copy B: the same
* A run that does not reach bs_tj, or a reading or start-up current with no samples or not on the
* time scale, prints an ERROR line and no figure. The deck saves only the five vectors it reads.
* Run time on one core: about 3 s a run, 6.5 to 7 s processor for both temperatures at a corner in
* signoff sim (schematic; saving every vector, as before the saves were listed, 17 to 25 s).

.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/xschem/ebb_outbuf.spice

.param vdd=1.8
.param trise=1u ten=1.5u

* supplies, ramped from 0 V
Vdda vdda 0 pwl(0 0 {trise} {vdd})
Vddb vddb 0 pwl(0 0 {trise} {vdd})

* copy B's EN: low, then a 100 ps data edge through 1 kohm at ten
Venb enbs 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
Renb enbs enb 1k

* the buffer's inputs held at 0 V through 50 ohm
Vina inas 0 0
Rinpa inas inpa 50
Rinna inas inna 50
Vinb inbs 0 0
Rinpb inbs inpb 50
Rinnb inbs innb 50

* copy A: the bias with EN tied to VDD, as in the core, and its user, the output buffer
xbiasa vdda 0 vdda nba pba ebb_bias
Cwire_NBa nba 0 5f
xbufa vdda 0 inpa inna nba outa ebb_outbuf
Couta outa 0 10f

* copy B: EN from the bench
xbiasb vddb 0 enb nbb pbb ebb_bias
Cwire_NBb nbb 0 5f
xbufb vddb 0 inpb innb nbb outb ebb_outbuf
Coutb outb 0 10f

* the readings: mirrored loads on NB and PB into drain sources at half the supply
Vmna lna 0 pwl(0 0 {trise} {vdd/2})
xmna lna nba 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vmpa lpa 0 pwl(0 0 {trise} {vdd/2})
xmpa lpa pba vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vmnb lnb 0 pwl(0 0 {trise} {vdd/2})
xmnb lnb nbb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.options method=trap xmu=0.49
.tran 1n 3u 0 1n uic

.control
set num_threads=1
let bs_ides = 20e-6
let bs_tol = 0.25
let bs_sumax = 1e-3
let trise_c = 1e-6
let ten_c = 1.5e-6
let tend_c = 3e-6
set tend_s = $&tend_c
* only the vectors that the deck reads: the three readings and each copy's start-up device
save i(vmna) i(vmpa) i(vmnb) @m.xbiasa.xmns3.msky130_fd_pr__nfet_01v8[id] @m.xbiasb.xmns3.msky130_fd_pr__nfet_01v8[id]
tran 1n $tend_s 0 1n uic
* three readings: 0 = copy A NB, 1 = copy A PB, 2 = copy B NB; each with its copy's start-up device
let rd = 0
let nbad = 0
let st = vector(3)
let ts = vector(3)
let im = vector(3)
let su = vector(3)
while rd < 3
* a scalar first: a reading or start-up vector that is missing stays one sample long and fails
  let bs_i = -1
  let bs_isu = -1
  if rd = 0
    let bs_i = -i(vmna)
    let bs_isu = @m.xbiasa.xmns3.msky130_fd_pr__nfet_01v8[id]
    let bs_tj = trise_c + 1e-6
  end
  if rd = 1
    let bs_i = i(vmpa)
    let bs_isu = @m.xbiasa.xmns3.msky130_fd_pr__nfet_01v8[id]
    let bs_tj = trise_c + 1e-6
  end
  if rd = 2
    let bs_i = -i(vmnb)
    let bs_isu = @m.xbiasb.xmns3.msky130_fd_pr__nfet_01v8[id]
    let bs_tj = ten_c + 1e-6
  end
* ---- bias measure: begin
* In: bs_i (the reading, A, a vector on the current plot's time scale), bs_isu (the start-up
* device's drain current, A, a vector on the same scale), bs_ides (A), bs_tol (a fraction), bs_sumax
* (a fraction), bs_tj (s). Out: bs_ok (1, or -1 when the run ends before bs_tj or bs_i is not a
* vector of the time scale's length), bs_inband (1 when bs_i stays within bs_ides (1 +- bs_tol)
* from bs_tj to the end, else 0), bs_tstart (s: the time from which it stays within the band to
* the end; -1 when it ends outside the band), bs_iend (A: bs_i's time average from bs_tj to the
* end), bs_su_ok (1, or -1 when bs_isu is not a vector of the time scale's length), bs_su (the
* largest magnitude of bs_isu from bs_tj to the end over bs_iend; -1 when bs_su_ok < 1 or bs_iend
* <= 0), bs_started (1 when bs_inband = 1, bs_su_ok = 1 and 0 <= bs_su < bs_sumax, else 0). The
* last sample outside the band is found from the end back; the crossing into the band lies between
* it and the next sample, by linear interpolation.
  let bs_t = time
  let bs_np = length(bs_t)
  let bs_ok = 1
  let bs_inband = 0
  let bs_started = 0
  let bs_tstart = -1
  let bs_iend = -1
  let bs_su_ok = 1
  let bs_su = -1
  let bs_lo = bs_ides*(1 - bs_tol)
  let bs_hi = bs_ides*(1 + bs_tol)
  let bs_ni = -1
  let bs_ni = length(bs_i)
  let bs_nsu = -1
  let bs_nsu = length(bs_isu)
  if bs_ni <> bs_np
    let bs_ok = -1
  end
  if bs_nsu <> bs_np
    let bs_su_ok = -1
  end
  if bs_np < 2
    let bs_ok = -1
  end
  if bs_ok = 1
    if bs_t[bs_np - 1] <= bs_tj
      let bs_ok = -1
    end
  end
  if bs_ok = 1
    let bs_k = bs_np - 1
    let bs_out = -1
    while bs_k >= 0
      if bs_out < 0
        if bs_i[bs_k] < bs_lo
          let bs_out = bs_k
        end
        if bs_i[bs_k] > bs_hi
          let bs_out = bs_k
        end
      end
      if bs_out >= 0
        let bs_k = -1
      else
        let bs_k = bs_k - 1
      end
    end
    if bs_out < 0
      let bs_tstart = bs_t[0]
    end
    if bs_out >= 0
      if bs_out < bs_np - 1
        let bs_b = bs_lo
        if bs_i[bs_out] > bs_hi
          let bs_b = bs_hi
        end
        let bs_ta = bs_t[bs_out]
        let bs_tb = bs_t[bs_out + 1]
        let bs_ia = bs_i[bs_out]
        let bs_ib = bs_i[bs_out + 1]
        let bs_tstart = bs_ta + (bs_b - bs_ia)*(bs_tb - bs_ta)/(bs_ib - bs_ia)
      end
    end
    if bs_tstart >= 0
      if bs_tstart <= bs_tj
        let bs_inband = 1
      end
    end
    let bs_k = 0
    let bs_q = 0
    let bs_w = 0
    let bs_sux = 0
    while bs_k < bs_np - 1
      if bs_t[bs_k] >= bs_tj
        let bs_dt = bs_t[bs_k + 1] - bs_t[bs_k]
        let bs_q = bs_q + 0.5*(bs_i[bs_k] + bs_i[bs_k + 1])*bs_dt
        let bs_w = bs_w + bs_dt
        if bs_su_ok = 1
          if abs(bs_isu[bs_k]) > bs_sux
            let bs_sux = abs(bs_isu[bs_k])
          end
          if abs(bs_isu[bs_k + 1]) > bs_sux
            let bs_sux = abs(bs_isu[bs_k + 1])
          end
        end
      end
      let bs_k = bs_k + 1
    end
    if bs_w > 0
      let bs_iend = bs_q/bs_w
    else
      let bs_ok = -1
    end
    if bs_su_ok = 1
      if bs_iend > 0
        let bs_su = bs_sux/bs_iend
      end
    end
    if bs_ok = 1
      if bs_inband = 1
        if bs_su_ok = 1
          if bs_su >= 0
            if bs_su < bs_sumax
              let bs_started = 1
            end
          end
        end
      end
    end
  end
  if bs_ok < 1
    echo "ERROR: bias measure: the reading does not cover the time from bs_tj to the end of the run"
  end
  if bs_su_ok < 1
    echo "ERROR: bias measure: the start-up device's current is missing or not on the time scale"
  end
* ---- bias measure: end
  if bs_ok < 1
    let nbad = nbad + 1
  end
  if bs_su_ok < 1
    let nbad = nbad + 1
  end
  let st[rd] = bs_started
  let ts[rd] = bs_tstart
  let im[rd] = bs_iend
  let su[rd] = bs_su
  let rd = rd + 1
end
if nbad = 0
  let started = st[0]
  let i_nb_ua = im[0]*1e6
  let i_pb_ua = im[1]*1e6
  let started_pb = st[1]
  let started_en = st[2]
  let i_nb_en_ua = im[2]*1e6
  let su_frac = su[0]
  let su_frac_en = su[2]
  print started
  if ts[0] >= 0
    if ts[0] <= trise_c + 1e-6
      let start_us = ts[0]*1e6
      print start_us
    end
  end
  print i_nb_ua
  print i_pb_ua
  print started_pb
  print started_en
  if ts[2] >= 0
    if ts[2] <= ten_c + 1e-6
      let start_en_ns = (ts[2] - ten_c)*1e9
      print start_en_ns
    end
  end
  print i_nb_en_ua
  if su[0] >= 0
    print su_frac
  end
  if su[2] >= 0
    print su_frac_en
  end
else
  echo "ERROR: bias bench: a reading or a start-up branch's current does not cover its judging window; no figure printed"
end
.endc
.end
