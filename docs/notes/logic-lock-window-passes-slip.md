# Logic: a lock window of one count's tolerance passes a loop that slips

**Seen.** The first run of the directed cases (benches/logic/directed_tb.sv in Icarus, the
controller of commit 3d9afd0 before this fix) put the target 0.2% above the top of the band that
the search picked, with the reset VINT 20 mV under the top of the control range. The case
expected a lock timeout and a retry in the faster band; instead `locked` rose in the band that
could not reach the target, and no timeout came.

**Cause.** A lock window is good when its count of fb/2 edges is within TOL = 1 of WL/2 = 32.
A loop held at the end of its range a steady 0.2% short counts 31.94 on average: 32 in most
windows and 31 in some, every one good. Any steady error under about 2 TOL/WL (3.1%) passes K
windows in a row, though the loop slips a cycle every few windows: a frequency detector with
one count's tolerance cannot tell a slipping loop from a locked one. The old detector (8 windows
of 32 FB edges) had the same blind spot; its cases never put a loop at the end of its range.

**Fix.** `locked` now also needs the K windows' counts together within TOL of K WL/2
(rtl/ebb_lock_det.sv): a loop whose phase holds drifts by far less than one fb/2 cycle over
256 REF cycles, a slipping one by more once its error is above TOL/(K WL/2) = 0.8%. A loop
closer than that to its target at the end of its range can still read locked; 0.8% of 800 MHz
is 6.4 MHz. The directed case slip_short (the target 2% above band 0's top) now ends in the lock
timeout and cal_fail with cal_high; with the sum's check taken out (a scratch copy of the RTL)
it locks and fails its case. The targets of the retry cases were moved 5 to 8% beyond the
picked band's reach, clear of that resolution.
