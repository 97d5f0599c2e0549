# ebb-anchor: the loop's block figures at tt, 1.8 V, 25 C, for the linear model (model/loop_linear.tcl)
# and the behavioural loop (model/loop_behav.sp). Each value names its source; none is tuned to
# make the model agree with the transistor loop.
#   kv_hz_v  oscillator gain near 800 MHz in band 3 (schematic, oscillator bench vco at tt, kv_b3_mhz_v;
#            signoff sim signoff/pll.toml vco --corner tt --at temp=25 gives 1758 MHz/V, VINT = 1.161 V for 800 MHz)
#   r_op     the regulator's output impedance at the 800 MHz point (schematic, oscillator bench rop_ohm)
#   c_dec    the decoupling capacitor on VC (schematic: ebb_decap, 18 nfet gates 10 um x 10 um)
#   c_int    C_INT (schematic: ebb_lpf, 32 cap_mim_m3_1 25 um x 25 um: twice the 20.25 pF measured for 16)
#   i_u      the DAC's unit current at VINT = 1.161 V, the 800 MHz point: an estimate, scaled from the
#            2.03 uA that ebb_pump_dac gives at 1.05 V (scratch bench, schematic) by its measured law
#   kp       the proportional pump's multiplier (32 unit cells, spice/ebb_pll_core.spice)
#   icpi, icpp      the pump words at N = 8 (the loop bench's preset)
#   icpi_n4, icpp_n4  the pump words at N = 4
set kv_hz_v 1.758e9
set r_op 116.5
set c_dec 13.8e-12
set c_int 40.5e-12
set i_u 2.7e-6
set kp 32
set icpi 10
set icpp 12
set icpi_n4 6
set icpp_n4 7
