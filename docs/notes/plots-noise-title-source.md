# Plots: the noise plot's title named "ref" in place of its run folder

**Seen.** `tclsh scripts/plots.tcl noise:FOLDER` on the 8-core CI run of commit 10b3337
(build/signoff/pll/spec/noise/ss) drew docs/plots/phase_noise_ss.png with "ref" as the title's
last line, where the lock, overlay and tuning plots of the same call named their run folders.

**Cause.** noise_plot keeps the title's source line in `src` and then loops over the sources with
`foreach {src label colour}`, so that the title took the loop's last key, ref.

**Fix.** The loop's variable is `key` (scripts/plots.tcl); the same command then titled the plot
"(scripts/plots.tcl from run folder build/signoff/pll/spec/noise/ss)", the curves unchanged.
