* test input for tests/test_merge.tcl: four fingers of one pfet (alternating ends), two of an
* nfet, a second nfet on another gate, a shorted-end capacitor device, a MIM, a kit resistor (body on VSS) and two capacitors
.subckt t VDD VSS A B G H
X0 A G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=0.5 ps=2 w=4 l=0.5
X1 VDD G A VDD sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=2 as=0.25 ps=1 w=4 l=0.5
X2 A G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1 as=0.5 ps=2 w=4 l=0.5
X3 VDD G A VDD sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=2 as=2 ps=8 w=4 l=0.5
X4 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.3
X5 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.3
X6 B H VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.3
X7 VSS A VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4 w=10 l=2
X8 VSS A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=10 l=2
X9 A B sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X10 A B VSS sky130_fd_pr__res_high_po_1p41 l=2.66
C0 A VSS 1.5e-15
C1 A B 2.5f
.ends t
