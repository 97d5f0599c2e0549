# xschem kit pfet: drain and source are the other way round from the nfet

Seen: the first netlist of ebb_bias (scratch generator placing labels at D(x+20,y-30) and
S(x+20,y+30) for both nfet and pfet, as one reading of the symbols gives the pin coordinates) came out with every
pfet's drain on VDD ("XMP1 VDD PC PC VDD"): checked by reading the netlist before any simulation.
Cause: in sky130_fd_pr/pfet_01v8.sym the pin D is at (x+20, y+30) and S at (x+20, y-30) (the
symbol is drawn source up); only the nfet has D on top. ebb_div.sch is drawn this way (VDD on the
pfets' top pin).
Fix: labels placed by the device type (pfet: source at y-30, drain at y+30); the netlists of
ebb_bias, ebb_lpf and ebb_pump_dac were then checked line by line (drain, gate, source, bulk)
and pass scripts/scan_netlists.tcl.
