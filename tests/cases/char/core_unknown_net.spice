* a core whose integral pump is fed from a net that the pump part does not provide (IREF_X)
.subckt ebb_pll_core VDD VSS REF PFD_EN VINT_RST N0 N1 N2 N3 B0 B1 B2
+ ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 CLK_OUT FB VINT
xpfd VDD VSS REF FB PFD_EN UP UPB DN DNB ebb_pfd
xdac VDD VSS VINT ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 IREF_I IREF_P ebb_pump_dac
xcpi VDD VSS UP UPB DN DNB IREF_X VINT ebb_cp
xcpp VDD VSS UP UPB DN DNB IREF_P VC ebb_cp m=32
Cwire_UP UP VSS 4f
.ends ebb_pll_core
