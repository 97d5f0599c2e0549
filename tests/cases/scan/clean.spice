* Test case for the netlist scan: a clean netlist, which must pass. It holds every kind of
* element that the IP may hold: kit transistors (with xschem's junction expressions and a
* continuation line), a MIM capacitor, a kit resistor, a kit standard cell, an instance of a
* subcircuit defined in this file, and an estimated wire load to VSS.
.subckt case_inv VDD VSS A Y
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cwire_Y Y VSS 2f m=1
.ends

.subckt case_top VDD VSS IN OUT
.param wc = 4
x1 IN VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1
x2 VDD VSS mid out2 case_inv
XC1 out2 VSS sky130_fd_pr__cap_mim_m3_1 W={wc} L={wc} MF=1 m=1
XR1 out2 OUT VSS sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1 m=1
Cwire_OUT VSS OUT 1f
.ends
