# Noise budget: the buffer's bias held by the .ic, its NB and VDD sensitivities off

**Seen.** The supply line of the noise budget needs the output buffer's delay sensitivity to its
VDD, measured in the op deck's last run by a 10 mV step of vdd_ip. The first such run
(`EBB_NOISE_JOBS=1 signoff sim signoff/pll.toml noise --corner ss -j 1 --out build/me/new-ss`, the
VDD step at 48 ns after the NB step at 34 ns) gave k_vdd = -0.79 ps/mV, three times the
0.27 ps/mV that the supply bench's 5% step implies at ss (its delay falls by 23.4 ps for 85.5 mV:
note "Supply bench: the 5% step moves a CLK_OUT period by 24 to 27 ps"). Read period by period,
the run's delay from P1 to CLK_OUT fell all along, 488.3 ps at 20 ns to 466.8 ps at 60 ns, and NB
rose all along, 0.841 V to 0.905 V, with neither step nor settling between.

**Cause.** The op and ISF decks held NB at 0.8 V by their .ic, as the duty bench once did (note
"Duty bench: the buffer's bias held by the .ic, the duty up to 1.7 points off"); ebb_bias runs
near 0.88 V at ss and creeps to it with a time constant of about 30 ns, so both the NB step's and
the VDD step's windows held a drift of the delay of about 0.4 ps a nanosecond. The NB
sensitivity, a ratio of the delay's change to NB's, suffered less (the drift is NB's own); the VDD
sensitivity took the drift as its own. NB's own 5 uA step starts the same 30 ns creep, so a VDD
step after it reads the creep too.

**Fix.** NB is no longer held: a `.nodeset v(nb)=0.87` (the duty bench's) steers the operating
point to the bias's running state, and NB starts where it runs (0.88195 V at 21 ns, 0.88205 V at
34 ns; the delay 475.06 to 475.01 ps). The VDD step comes first, at 34 ns, and NB's at 48 ns. The
same command into build/me/nb2-ss (commit b54bef6): the VDD step moves the delay by -2.83 ps at
once and NB by 0.6 mV, both flat after it: k_vdd = -0.2594 ps/mV, as the supply bench's; k_nb =
-0.2462 ps/mV (-0.3053 before); the ISF's fit residual 0.060 ps (0.111 before: the buffer's load on
P1 no longer drifts); jitter_rms_ps 3.6012 (the sampled loop; 3.6156 before), the bias's part
0.080 ps (0.099).

**Also affected, not changed here.** benches/vco.sp, benches/vcox.sp and benches/div.sp: the
duty bench's note lists the same `.ic v(nb)=0.8` (div.sp now has a .nodeset).
