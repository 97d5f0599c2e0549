# Supply bench: the pump's kick lands by the buffer's delay

**Seen.** With the output buffer's inner stages on their own supply (note "ebb_outbuf: the buffer's
delay followed VDD") the supply bench's periods that hold the ramps follow the ring's own, and every
corner's figure became the proportional pump's kick: 18.306 / 28.155 / 24.655 ps at tt / ss / ff with
the buffer's first sizes (`signoff sim signoff/pll.toml supply --corner C -j 1 --out build/me/sup-C`),
17.046 / 26.292 / 27.355 ps with the final ones (build/me/sup2-C), against 24.53 / 24.32 / 26.86 ps with
the buffer on VDD; at ss 24.319 ps in the same bench on the sources before the change, run the same
hour (build/base/build/sup-ss). The phase that the loop takes back after the up step is the same in
all of them (the REF-to-FB offset moves by -237.4 / -241.2 / -237.6 ps at ss), and so is the ring's
kick (the pump's pulse 208 to 217 ps long at ss).

**Cause.** The kick shifts the ring's phase over about a nanosecond after the pump's pulse (VC's dip
and its recovery), and a CLK_OUT period takes the part of that shift that falls between the two ring
edges it comes from. In the locked loop CLK_OUT keeps its place against REF (FB is CLK_OUT divided),
so a longer buffer delay puts the ring's edges earlier against the pulse: at ss the delay from P1's
VC/2 crossing to CLK_OUT is 543 ps (607 ps with the first sizes) against 495 ps with the buffer on
VDD, the next P1 edge after the pulse's start comes 343 ps (276 ps) after it against 410 ps, and the
two periods after the pulse read -4.8 / +26.3 ps (-6.1 / +28.1 ps) against -3.8 / +24.3 ps. At ff, after the down step, the shorter delay of the final sizes does the opposite
(P1 to CLK_OUT 428 against 461 ps; -27.4 / -8.2 ps against -24.7 / -10.2 ps). At tt the kick splits (+10.3 / +17.0 ps). The direction
that helps differs by corner, so no buffer delay within reach takes the kick off every corner.

**Fix.** None in the buffer: the final sizes (less delay than the first: the worse corner 27.355 ps
against 28.155 ps) stand. The kick is the loop's: a regulator that passes less of the step onto VC
leaves less phase for the pump to take back. The figures are read at 25 ps steps, 1 to 2 ps coarse
at the kicks (note "Supply bench: at 25 ps a step the periods around the ramps were about 1 ps off").
