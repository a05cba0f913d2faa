# logic bench: a loss-of-lock case crashed under a planted fault, so the fault was not caught

**Seen.** In the clean-clone CI run of f51576d (2026-12-21T15:51Z) the planted fault
pam4_decode_inner_gray_swapped (tests/faults/) left bench logic without a figure: 15 of its 29
cases failed as expected, but lol_pull_beyond_reach raised a TypeError in its own check
(`at_flag["word"] <= flag_bound` with flag_bound None), run_logic counted it as crashed and exited 3,
and signoff, finding no value for logic_failures, did not count the fault as caught: faults 3 of 4,
SIGNOFF FAIL. Under that fault the training fails its PRBS check, so the pull after DONE never
reached the short window's sure-refusal offset and the case's bound was never set.

**Cause.** The case's check compared a bound that exists only on the path it expects; a case
must fail, not crash, on every path a broken logic can take.

**Fix** (ec4cdb8). The check reads `flag_bound is not None` first, and the window mean before the
flag divides by at least one row.

**Figure after.** Bench logic on a copy of ec4cdb8 with the fault applied (signoff sim run
build/dev/fault_logic of 2026-12-21 in that copy): logic_failures 15 of 29, no case crashed
(lol_pull_beyond_reach FAIL): the fault is caught. On the unpatched tree lol_pull_beyond_reach
passes (tb/run_logic.py --only lol_pull_beyond_reach, build/dev/lol_fix). Not run through a whole
CI run.
