# ebb-anchor: the loop's block figures at tt, 1.8 V, 25 C, for the linear model (model/loop_linear.tcl)
# and the behavioural loop (model/loop_behav.sp). Each value names its source; none is tuned to
# make the model agree with the transistor loop.
#   kv_hz_v  oscillator gain near 800 MHz in band 3 (schematic, oscillator bench vco at tt, kv_b3_mhz_v;
#            the bench gives 1837 MHz/V at 25 C, VINT = 1.128 V for 800 MHz)
#   r_op     the regulator's output impedance at the 800 MHz point (schematic, oscillator bench rop_ohm)
#   c_dec    the decoupling capacitor on VC (schematic: ebb_decap, 18 nfet gates 10 um x 10 um)
#   c_int    C_INT (schematic: ebb_lpf, 32 cap_mim_m3_1 25 um x 25 um: twice the 20.25 pF measured for 16)
#   i_u      the DAC's unit current at VINT = 1.14 V, the 800 MHz point (schematic: ebb_pump_dac gives
#            2.03 uA at 1.05 V; scaled by its measured law)
#   kp       the proportional pump's multiplier (32 unit cells, spice/ebb_pll_core.spice)
#   icpi, icpp      the pump words at N = 8 (the loop bench's preset)
#   icpi_n4, icpp_n4  the pump words at N = 4
set kv_hz_v 1.84e9
set r_op 122
set c_dec 13.8e-12
set c_int 40.5e-12
set i_u 2.5e-6
set kp 32
set icpi 10
set icpp 12
set icpi_n4 6
set icpp_n4 7
