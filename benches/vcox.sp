* ebb-anchor drawn-block bench: the top of the drawn regulated ring's range
*
* Circuit: ebb_vco (the drawn block: under signoff its extracted netlist) in its fastest band
* (B2..B0 = 000) with VINT at the top of the control range that the datasheet states, VDD - 0.45 V,
* from a bench source through 1 kohm. Its next stage loads it as in the loop: the output buffer
* ebb_outbuf on P1 and P2 (NB from an ebb_bias instance with EN = VDD), CLK_OUT loaded by the
* divider ebb_div (N = 8) and a sky130_fd_sc_hd__clkbuf_16 root buffer driving 200 fF of tree, as on
* the oscillator bench (benches/vco.sp), its parallel devices joined as there. Supplies from
* {vdd}: Vvco feeds ebb_vco alone, Vip the buffer, bias and divider, Vbench the root buffer.
* Start: an operating point solved with an .ic that holds VC near its final value and the ring nodes
* at 0, VC, 0 (one stage out of step, so that the ring starts at once), released at time 0 (not uic:
* see benches/vco.sp). NB is solved, not held: a .nodeset at 0.87 V (about its running level) only
* steers the operating point, as in the duty bench; the output buffer's tails take NB through a
* 90 ns filter, so an NB held at 0.8 V by an .ic stayed at their gates for the whole run (note "vcox
* bench: NB held by the .ic starved the output buffer at ss -40 C"). VC settles in a few R_OP C_DEC
* (3.4 to 5 ns with the feed-forward regulator).
* Figure: fmax_mhz, the mean frequency at CLK_OUT over four periods from its first VDD/2 crossing after
* 12 ns (crossings 1 to 9, rising and falling), the crossings interpolated between the saved points
* by the deck's own vector arithmetic. Trap, 5 ps steps (over 100 a cycle at 1.5 GHz).
* A failed measurement prints an ERROR line and no figure.
* The root buffer's 40 parallel devices are joined into 4 of the same multiplicity
* (vcox_clkbuf_16_joined below, as benches/vco.sp has it): the same circuit. Tolerance kept against
* commit c0152f7 (the kit's 40 devices): fmax_mhz within 1e-5 (6.2e-7 at tt -40 C, 4.0e-6 at tt
* 125 C: the solver's rounding; build/me/P-base-vcox-tt against P-new-vcox-tt). Run time (signoff
* sim, one core, processor time, a loaded 8-core machine: load average 15): 13.7 s a run at tt
* (27.5 s for -40 and 125 C) against 17.6 s with the kit's 40 devices, run just before.

.include $ROOT/build/xschem/ebb_outbuf.spice
.include $ROOT/build/xschem/ebb_bias.spice
.include $ROOT/build/xschem/ebb_div.spice

.param vdd=1.8
.param vtop={vdd - 0.45}

Vvco vdd_vco 0 {vdd}
Vip vdd_ip 0 {vdd}
Vbench vddb 0 {vdd}
Vvint vints 0 {vtop}
Rvint vints vint 1k
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k

xvco vdd_vco 0 vint b0 b1 b2 p1 p2 p3 vc ebb_vco
xbias vdd_ip 0 vdd_ip nb pb ebb_bias
xbuf vdd_ip 0 p1 p2 nb clk_out ebb_outbuf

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
xroot clk_out 0 0 vddb vddb tree vcox_clkbuf_16_joined
Ctree tree 0 200f

* sky130_fd_sc_hd__clkbuf_16 as the kit's netlist has it, each group of its parallel devices joined
* into one device of that multiplicity, as benches/vco.sp has it (and scripts/char.tcl's
* char::join_parallel joins it; tests/test_vcox.tcl compares the two)
.subckt vcox_clkbuf_16_joined A VGND VNB VPB VPWR X
* X0, X4, X5, X13, X20, X21, X22, X23, X24, X26, X28, X31, X32, X33, X35, X37
XJ0 VPWR a_110_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=16
* X1, X2, X8, X10, X11, X14, X16, X17, X18, X19, X25, X27, X29, X30, X38, X39
XJ1 X a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=16
* X3, X7, X12, X15
XJ2 a_110_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=4
* X6, X9, X34, X36
XJ3 a_110_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=4
.ends vcox_clkbuf_16_joined

.ic v(vint)={vtop} v(vc)={vtop - 0.06} v(p1)=0 v(p2)={vtop - 0.06} v(p3)=0
.nodeset v(nb)=0.87
.options method=trap klu
.tran 5p 24n 0 5p

.control
set num_threads=1
save v(clk_out) v(vdd_ip)
run
let vth = v(vdd_ip)[0]/2
* ---- crossings: begin
* every VDD/2 crossing of CLK_OUT between two saved points, linearly interpolated, and the first
* nine at or after 12 ns picked in order (meas ... when ... from= can return a crossing before its
* window or skip the first: note "Oscillator bench: meas ... when ... from= returned a crossing
* before its window")
let nn = length(time)
let x0 = time[0, nn - 2]
let x1 = time[1, nn - 1]
let y0 = v(clk_out)[0, nn - 2]
let y1 = v(clk_out)[1, nn - 1]
let cr = (y0 lt vth)*(y1 ge vth) + (y0 gt vth)*(y1 le vth)
let tc = x0 + (vth - y0)*(x1 - x0)/(y1 - y0 + (y1 eq y0))
let ok = cr*(tc ge 12e-9)
let cx = vector(9)
let j = 0
while j < 9
  let cj = vecmin(tc*ok + 1e3*(1 - ok))
  let cx[j] = cj
  let ok = ok*(tc gt cj)
  let j = j + 1
end
* ---- crossings: end
if cx[0] < 1
  if cx[8] < 1
    let fmax_mhz = 4/(cx[8] - cx[0])/1e6
    print fmax_mhz
  else
    echo ERROR vcox: fewer than nine CLK_OUT crossings after 12 ns
  end
else
  echo ERROR vcox: no CLK_OUT crossing after 12 ns
end
.endc
.end
