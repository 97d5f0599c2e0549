* Test case for the netlist scan: an ideal capacitor that is not a Cwire_ wire load (an
* integral capacitor drawn as a C element instead of a MIM); must fail on line 5.
.subckt case_c VDD VSS VINT
Cwire_VINT VINT VSS 3f
C1 VINT VSS 20p
.ends
