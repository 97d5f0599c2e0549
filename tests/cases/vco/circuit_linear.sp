* Test input for tests/test_vco.tcl (not the IP): a behavioural oscillator in place of the regulated
* ring, its buffer and its loads, driven by benches/vco.sp's own sources and parameters.
* VC follows VINT by the law VINT - 40 mV - 0.02 (VINT - 0.9), behind 120 ohm with 10 pF on VC
* (tau 1.2 ns; the 50 uA step raises it by 6 mV); band b = B2 B1 B0 runs at
* f = (1 + 0.15 (7 - b)) GHz/V x (VC - 0.5 V); CLK_OUT = VDD/2 (1 + sin(2 pi phase));
* the ring supply draws 2 mA (900 ohm on Vvco).
.param vdd=1.8 vk=0.9 vck=0.86 istep=0 tstep=10u
Vvco vdd_vco 0 {vdd}
Rring vdd_vco 0 900
Vip vdd_ip 0 {vdd}
Vvint vints 0 {vk}
Rvint vints vint 1k
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Cb0 b0 0 10f
Cb1 b1 0 10f
Cb2 b2 0 10f
Bvc vcs 0 V = v(vint) - 0.04 - 0.02*(v(vint) - 0.9)
Rvc vcs vc 120
Cvc vc 0 10p
Istep 0 vc pwl(0 0 {tstep} 0 {tstep + 0.1n} {istep})
* the phase in cycles: 1 A a GHz into 1 nF
Bph 0 ph I = (1 + 0.15*(7 - (u(v(b0) - 0.9) + 2*u(v(b1) - 0.9) + 4*u(v(b2) - 0.9))))*(v(vc) - 0.5)
Cph ph 0 1n
Bclk clk_out 0 V = 0.9 + 0.9*sin(2*pi*v(ph))
Rclk clk_out 0 1k
.ic v(ph)=0 v(vc)={vck}
.options method=trap
