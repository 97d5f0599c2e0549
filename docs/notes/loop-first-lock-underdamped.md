# Loop: the first transistor loop rang and did not lock (proportional pump too weak)

**Seen.** The first whole-transistor run of the loop bench at tt (`signoff sim signoff/pll.toml
loop --corner tt`, proportional pump of 8 unit cells, words ICPI = 8, ICPP = 10) ended with
`locked = 0`: over the last 50 REF cycles the REF-to-FB offsets spread over 417 ps (largest
329 ps) and the output ran at 799.52 MHz, still swinging about 800 MHz 1.6 us after the N step.
The same run took 25 minutes for 2.8 us of loop.

**Cause.** The regulator's output impedance came out near 110 ohm (its input pair carries 2 to 3
times the ring's current, as the reference asks, so 1/g_mOP is small). With I_P = 8 x 10 x I_u
(about 200 uA), I_P R_OP was about 22 mV: by equation 8, zeta = 0.16 at N = 8 (the linear model,
model/loop_linear.tcl, with K_V = 1.7 GHz/V, C_INT = 20 pF).

**Fix.** The proportional pump became 32 unit cells (spice/ebb_pll_core.spice) and the DAC's
proportional legs four times stronger (ebb_pump_dac, IREF_P = 32 ICPP I_u), and the words were
set from the linear model for zeta near 1 at N = 8 (ICPI = 5, ICPP = 12: I_P near 0.9 mA,
I_I near 12 uA; bandwidth 4.6 MHz, peaking 1.3 dB). The run was shortened to 1.9 us (N step at
0.7 us, the settling that the behavioural loop shows) and uses KLU, about 15% faster here.
