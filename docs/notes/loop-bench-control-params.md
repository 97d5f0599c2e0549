# Loop bench: the control language does not see .param values

**Seen.** The first draft of benches/loop.sp computed the VINT preset and REF's first edge in its
`.control` block from `fref`, `ref_lead` and `t_en` as given by `.param`; `ngspice -b` read them
as undefined vectors and the passes after the first stopped on the expression.

**Cause.** `.param` values belong to the netlist parser; the control language has vectors only,
and `reset` between passes drops the vectors that the earlier pass made.

**Fix.** The deck repeats the few values that its control block needs as `let` vectors (with a
comment naming the `.param` that each repeats), and carries each figure across `reset` as a
string variable (`set x = $&vec`), then hands it back to the netlist by `alterparam`.
