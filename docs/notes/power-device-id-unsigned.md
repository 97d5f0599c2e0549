# Power table: the kit's device current id does not turn with the device

**Seen.** A first reading of block currents inside a circuit from its devices' channel currents
(ngspice's `@m...[id]` of the kit's sky130_fd_pr__pfet_01v8 and __nfet_01v8, BSIM4) did not add up
to the supply's current. On an inverter of the kit's devices (pfet 2 um, nfet 1 um, L = 0.15 um,
m = 4) driven by 50 ps edges into 20 fF, whose output overshoots both rails by the input's
feedthrough (1.917 V and -0.055 V), the mean of the pfet's id over eight whole cycles read
52.6 uA and the nfet's 52.7 uA, against 47.7 uA from the supply: 10% high (hand runs in
build/power/t1, tt, 27 C; the same ratio at a 1 ps and a 5 ps step, with trap and with gear). At a
DC operating point id equals the supply's current to the digit, and it carries the instance's
multiplier (m on the device or on its subcircuit).

**Cause.** The device reports id in its own forward direction as a magnitude: while the output
is above VDD the pfet conducts from drain to source (the supply's current turns positive, up to
0.32 mA) and id stays positive (its least value over the run 8 pA). The reversed parts of each
cycle are added where they should be taken off.

**Fix.** scripts/power_table.tcl signs each device's id by its drain-source voltage (a pfet's
current into its source is id times the sign of V_S - V_D, an nfet's into its drain id times the
sign of V_D - V_S) and saves the device vectors that it reads (a device vector that is not saved
reads its last point alone in the control block). On the inverter the signed means are 47.702 and
47.700 uA against the supply's 47.704 uA. tests/test_power.tcl runs that inverter and holds both
signed currents to the supply's within 0.1%, and the unsigned id above it by more than 3%.
