# Model: OpenVAF crashed on ceil, and idt's initial value was not kept

**Seen.** Compiling the first model/ebb_osc.va, `openvaf` stopped with a panic ("internal error:
entered unreachable code: intrinsic llvm.ceil.f64 not found", OpenVAF 23.5.0 as installed here).
In a scratch deck, `pfb = idt(f/n, 0.25)` run with `uic` started the divided phase
at 0, not 0.25: sin(2 pi pfb) was 1 at the operating point and 6.3e-4 one step later.

**Cause.** The installed OpenVAF has no code generation for ceil. Its idt takes the initial value
at the operating point only; with uic the transient starts the integrator's state at 0.

**Fix.** ebb_osc.va uses floor(x) + 1 for the next integer of the divided phase, and adds the
initial divided phase outside the integral (phi_fb = idt(f/N) + phi_fb0). The open-loop test
(tests/test_model.tcl) finds the first FB edge at t_fb0 within 1 ps. Both OSDI files are compiled
with `--target_cpu generic`: OpenVAF's default target is the host's native CPU.
