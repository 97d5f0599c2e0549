# ebb_vco: the oscillator bench's uic start failed on the extraction

- Seen: in the first whole `signoff run signoff/pll.toml` on the extraction (joined fingers), the
  oscillator bench (benches/vco.sp) aborted every transient at -40 C at all three corners with
  "Timestep too small; time = 1e-13", and so did the characterisation's sweep of the same deck at
  tt (25 C) and ff (-40 C) in the model and loop benches; at 125 C and at ss every run went
  through. A three-nanosecond copy of the tt -40 C deck failed the same way on Magic's own
  netlist (fingers apart) and with every capacitor taken out, and passed on the schematic, and on
  the extraction as soon as any one device's junction areas were changed: not one device at fault,
  but a first step that converged or not by chance.
- Cause: `tran ... uic` starts every node that the .ic does not name at 0 V (the regulator's
  internal nodes, the bias, the divider) while the .ic puts VINT, VC and the ring nodes near their
  operating values: the first step has to move the regulator's large devices across that jump
  at once.
- Fix: the oscillator bench, and the duty and drawn-block benches that start the same way, run
  their transients without uic: the operating point is solved with the .ic nodes held and the ring
  starts from there when they are released at time 0. The three-nanosecond copy then ran at tt
  -40 C on the extraction, and so did the whole benches: the oscillator bench at tt and ff -40 C
  (`signoff sim ... vco --at temp=-40`: fmax 1431.8 and 1813.7 MHz) and every bench of the next
  whole `signoff run signoff/pll.toml`.
