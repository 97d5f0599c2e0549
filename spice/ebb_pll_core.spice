* ebb_pll_core: every analog block of ebb-anchor, the adaptive-bandwidth regulated-supply ring PLL.
*
* Topology ("Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section PLL
* Design, Figure 7):
*   REF, FB -> ebb_pfd -> UP/UPB/DN/DNB, shared by two pumps of the one cell ebb_cp:
*     xcpi (m = 1)  the integral pump, into VINT on C_INT (ebb_lpf, reset to VDD - Vt by VINT_RST)
*     xcpp (m = 32) the proportional pump, into VC: its current flows into the regulator's output
*                   impedance 1/g_mOP, the loop's stabilising resistor (Figure 6-(b))
*   ebb_pump_dac, driven from VINT, sinks IREF_I = 2 * ICPI * I_u and IREF_P = 22 * ICPP * I_u, so
*     that both pump currents follow the ring's current law and the bandwidth tracks the oscillator
*     while the damping stays constant (equations 5, 9 and 10)
*   ebb_vco: the regulator follows VINT onto VC, the ring's virtual supply, decoupled by C_DEC;
*     three ebb_bank loads set the band B2..B0
*   ebb_outbuf turns the ring's swing into CLK_OUT; ebb_div divides CLK_OUT by N3..N0 into FB
*   ebb_bias (always enabled here) biases the output buffer
* The proportional pump is the same cell as the integral one with the instance multiplier 32
* (thirty-two unit cells in parallel): the regulator's output impedance R_OP is low (179 to 322
* ohm at the N = 4 and N = 8 operating points at tt, ss and ff, the model bench's characterisation
* on the schematics), so damping near 1 asks I_P R_OP of about 0.1 V: at the pump table's words
* (ICPP = 8 or 9) I_P is 246 to 646 uA at N = 4 and 8 over the corners, against I_I of 17 to 39 uA
* (ICPI = 6); the DAC's proportional legs are 11 times its integral legs a word step (22 units
* against 2; the model bench's pump_ratio, the measured (I_P/ICPP)/(I_I/ICPI), is 11.27 to 11.34).
*
* Estimated wire loads between the blocks (basis: docs/conventions.md, about 0.1 fF per um of
* routed met1/met2 with its neighbours):
*   Cwire_REF, Cwire_FB    REF and FB into the PFD, 30 um each                       3 fF
*   Cwire_UP.. Cwire_DNB   PFD to both pumps, 40 um each                             4 fF
*   Cwire_IREF_I/_P        DAC to pumps, 30 um each                                  3 fF
*   Cwire_VINT             C_INT, integral pump, DAC and regulator input, 80 um       8 fF
*   Cwire_VC               regulator, decap, ring and proportional pump, 60 um        6 fF
*   Cwire_CLK              buffer to divider and to the CLK_OUT pin, 60 um             6 fF
*   Cwire_NB               bias to buffer, 50 um                                       5 fF

.subckt ebb_pll_core VDD VSS REF PFD_EN VINT_RST N0 N1 N2 N3 B0 B1 B2
+ ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 CLK_OUT FB VINT

* bias, enabled whenever the core is powered
xbias VDD VSS VDD NB PB ebb_bias

* phase detector and the two pumps
xpfd VDD VSS REF FB PFD_EN UP UPB DN DNB ebb_pfd
xdac VDD VSS VINT ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3 IREF_I IREF_P ebb_pump_dac
xcpi VDD VSS UP UPB DN DNB IREF_I VINT ebb_cp
xcpp VDD VSS UP UPB DN DNB IREF_P VC ebb_cp m=32

* integral capacitor and its reset
xlpf VDD VSS VINT VINT_RST ebb_lpf

* regulated ring with its load banks, the output buffer and the divider
xvco VDD VSS VINT B0 B1 B2 P1 P2 P3 VC ebb_vco
xbuf VDD VSS P1 P2 NB CLK_OUT ebb_outbuf
xdiv VDD VSS CLK_OUT N0 N1 N2 N3 FB ebb_div

* estimated wire loads (see the header)
Cwire_REF REF VSS 3f
Cwire_FB FB VSS 3f
Cwire_UP UP VSS 4f
Cwire_UPB UPB VSS 4f
Cwire_DN DN VSS 4f
Cwire_DNB DNB VSS 4f
Cwire_IREF_I IREF_I VSS 3f
Cwire_IREF_P IREF_P VSS 3f
Cwire_VINT VINT VSS 8f
Cwire_VC VC VSS 6f
Cwire_CLK CLK_OUT VSS 6f
Cwire_NB NB VSS 5f
.ends ebb_pll_core
