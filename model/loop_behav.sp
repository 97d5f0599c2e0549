* ebb-anchor behavioural loop: the first form of the model (ideal blocks, ngspice with XSPICE)
*
* The loop of "Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section
* PLL Design, Figures 6-(b) and 7, with each block reduced to its equation:
*   PFD         tristate, two ideal flip-flops, reset after tpfd_rst (XSPICE, every delay given)
*   pumps       ideal currents I_I = ICPI*I_u(VINT) into VINT and I_P = KP*ICPP*I_u(VINT) into VC
*   DAC law     I_u(VINT) = i_u * ((VINT - vt_dac)/(vint0 - vt_dac))^2, the replica's square law
*   filter      C_INT on VINT
*   regulator   a follower from VINT to VC with output impedance R_OP, decoupled by C_DEC:
*               C_DEC dVC/dt = (VINT - VC)/R_OP + i_P
*   oscillator  phase integrator: dphi/dt = f0 + kv*(VC - vc0) cycles per second, clock from phi
*   divider     phase integrator of f/N, so that an N step keeps the feedback phase continuous
* The model is not the IP: its ideal sources and switches stand for the transistor blocks.
* It starts from the same preset as the transistor loop bench (benches/loop.sp): N = 7, VINT at
* the N = 7 lock voltage, REF early by about 1 ns, then steps N to 8 at t_nstep.
* Parameters: model/params_tt.tcl holds the measured block figures; the defaults below are those.
* Run: make model (writes build/model/loop_edges.txt; scripts/loop_figures.tcl reads it).

.param vdd=1.8
.param fref=100e6 tref_err=1e-9
.param f0=800e6 kv=1.758e9 vc0=1.161 vint7=1.104
.param r_op=116.5 c_dec=13.8p c_int=40.5p
.param i_u=2.7u vt_dac=0.45 vint0=1.161 kp=32
.param icpi=10 icpp=12
.param tpfd_rst=200p
.param t_nstep=0.6u tstop=2.2u

* 100 MHz reference, early by tref_err with respect to the preset oscillator phase
Vref ref 0 pulse(0 {vdd} {0.45/fref - tref_err} 50p 50p {0.5/fref - 50p} {1/fref})

* divide ratio as a voltage: 7, then 8 at t_nstep
Vn nratio 0 pwl(0 7 {t_nstep} 7 {t_nstep + 1n} 8)

* oscillator: phase in cycles on a 1 F capacitor; frequency in Hz
Bfreq fosc 0 v = {f0} + {kv}*(v(vc) - {vc0})
Cph phi 0 1
Gph 0 phi fosc 0 1
Bclk clk_out 0 v = {vdd}/2*(1 + tanh(40*sin(2*pi*v(phi))))

* divider: phase of f/N, in cycles; FB rises where the phase crosses an integer
Cfb phifb 0 1
Gfb 0 phifb cur='v(fosc)/v(nratio)'
Bfb fb 0 v = {vdd}/2*(1 + tanh(40*sin(2*pi*v(phifb))))

* tristate PFD
Ahi [one_a] [one] adc_1
Vone one_a 0 {vdd}
Aadc [ref fb] [refd fbd] adc_1
Aup one refd NULL rst up upb dff_1
Adn one fbd NULL rst dn dnb dff_1
Aand [up dn] both and_1
Adly both rst dly_1
Adac [up dn] [upa dna] dac_1
.model adc_1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model dff_1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model and_1 d_and(rise_delay=10p fall_delay=10p)
.model dly_1 d_buffer(rise_delay={tpfd_rst} fall_delay=10p)

* pumps biased by the DAC law from VINT
Biu iu 0 v = {i_u}*pow(max(v(vint) - {vt_dac}, 0)/({vint0} - {vt_dac}), 2)
Gint 0 vint cur='{icpi}*v(iu)*(v(upa) - v(dna))'
Gprop 0 vc cur='{kp}*{icpp}*v(iu)*(v(upa) - v(dna))'
Cint vint 0 {c_int}

* regulator: follower with output impedance r_op, and the decoupling capacitor
Greg 0 vc cur='(v(vint) - v(vc))/{r_op}'
Cdec vc 0 {c_dec}

* the divider starts 0.55 of a cycle in (FB low), so that its first edge comes 4.5 ns in, 1 ns after
* the first REF edge (the loop bench places its REF the same way: 1 ns ahead of a FB edge)
.ic v(vint)={vint7} v(vc)={vint7} v(phi)=0 v(phifb)=0.55

.options method=trap
.tran 10p {tstop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata build/model/loop_edges.txt v(ref) v(fb) v(clk_out) v(vint) v(vc)
.endc
.end
