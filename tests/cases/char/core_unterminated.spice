* a core whose .subckt has no .ends
.subckt ebb_pll_core VDD VSS REF PFD_EN VINT_RST N0 N1 N2 N3 B0 B1 B2
+ ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 CLK_OUT FB VINT
xdac VDD VSS VINT ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 IREF_I IREF_P ebb_pump_dac
