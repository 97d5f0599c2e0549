# Model bench: a --schematic run simulated the regulator before its change

- Seen: after `make netlists`, the model bench at tt, ss and ff with `--schematic` (runs
  build/me/model-tt-a, model-ss-a, model-ff-a) gave peaking 2.0 to 3.9 dB and zeta 0.46 to 0.78:
  R_OP at the operating points was 94 to 217 ohm, as before the regulator's change, while the
  proportional legs were already halved.
- Cause: `make netlists` writes build/xschem/*.spice only; the drawn block's schematic that
  --schematic runs read, build/vco/ebb_vco.spice, is made by `make layout` (or its own target) and
  still held the old ebb_vreg.
- Fix: `make netlists build/vco/ebb_vco.spice` (or `make netlists layout`) before a --schematic run
  of a bench that holds ebb_vco; check with `grep MFF build/vco/ebb_vco.spice`. The reruns
  (build/me/model-tt-c, model-ss-b, model-ff-c) had the new cell: R_OP 167 to 442 ohm.
