# Netlist conventions

These hold for every circuit of ebb-anchor; the netlist scan (`scripts/scan_netlists.tcl`) checks the
parts that a script can see.

## Leaf cells (xschem, `xschem/ebb_*.sch`)
- One cell a file, named as the cell; its ports are `ipin`/`opin`/`iopin` labels, in the order of
  the blocks page (`xschem` writes them in the order that the pins are placed in the file, so place
  them in port order).
- Devices are the kit's symbols from `sky130_fd_pr/` (`nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8_lvt`,
  `cap_mim_m3_1`, the kit's resistors) and the kit's standard cells from `sky130_stdcells/`. Drain and
  source junction areas and perimeters are the symbol's own expressions (`ad`, `as`, `pd`, `ps`), kept
  in every instance.
- Nets are drawn as wires between the device pins, as the circuit reads: signal left to right, the
  supply (VDD, or VC for the ring) at the top, VSS at the bottom, mirrors side by side, pairs
  symmetric. A body on its own source is tied to it by a wire from B to S; a body on another net
  takes a `lab_pin` label of the supply port. Labels only where a net leaves the drawing (the port
  pins, and the port nets where a wire would cross the drawing); an internal net that keeps a name (one that a text, a note or the
  layout script uses) carries a `lab_wire` name tag on its wire. Cells not yet redrawn join their
  nets by `lab_pin` labels placed on the device pins; the label names are the net names.
- `nfet_01v8_lvt` and `pfet_01v8_lvt` only where the slow corner needs the speed (the ring's pfets,
  whose threshold sets the top of the range at ss and 125 C), never under 0.42 um wide; the cell's
  text says why.
- Lengths, widths, fingers and multipliers are ones that a layout can hold: W per finger at least
  0.42 um, L at least 0.15 um, MIM sides at least 2 um.
- Text blocks (`T {...}`) at the top of the schematic give the topology and, beside each group of
  devices, the reason for its size.

## Estimated wire loads
- An estimated wire load is the only element that is not a kit device: a `capa.sym` capacitor to
  VSS whose name starts with `Cwire_` (for example `Cwire_P1`), with a text block beside it giving its
  basis (route length times the kit's metal capacitance per length).
- Basis used throughout: met1 over field about 0.05 fF/um of length plus fringe, so 0.1 fF/um
  for a routed signal with its neighbours; a short local net (under 10 um) takes 1 fF, a net that
  crosses a block (20 to 50 um) takes 2 to 5 fF.
- A drawn block loses its wire loads: its extraction replaces them.

## What never stands in or between the IP's blocks
- No voltage or current source, no switch element, no controlled source, no behavioural (B)
  source, no XSPICE element and no ideal delay inside any `xschem/` cell or `spice/` level.
- Benches (`benches/`) hold the sources: supplies from `{vdd}`, clocks and data through a source
  resistance with real edges.
