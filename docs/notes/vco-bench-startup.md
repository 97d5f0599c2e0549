# benches/vco.sp: late first edges at the low end of the range

- Seen: ss, 125 C run of the bench: no frequency at VINT = 0.9 V in bands 0 to 6; the first CLK_OUT
  edge came at 19.8 ns (window ends at 20 ns). A probe of that run showed NB (ebb_bias) rising from
  0.13 V at 10 ns to 0.74 V at 22 ns while the ring already ran: the buffer waits for its bias.
  After that fix, ss, -40 C still failed at the low end of bands 2 to 7 (first edge at 18 ns,
  and 214 MHz in band 4 against 388 MHz in band 3 at the next point).
- Cause: with uic every node starts at 0; the bias's own start-up takes about 20 ns at ss, 125 C,
  and a ring started from P1 = 0 with P2 = P3 = 0 is nearly symmetric: cold, near its threshold and
  heavily loaded, its swing grows slowly and the buffer misses edges.
- Fix: the .ic sets NB = 0.8 V (near its 0.75 to 0.9 V operating point) and the ring nodes to
  0, VC, 0 (one stage out of step, full swing at once). The bias's start-up from 0 V is judged by
  its own bench, not here.
