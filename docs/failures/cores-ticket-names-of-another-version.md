# core budget: a waiter crashed on the ticket names of a newer cores.py in the same queue

**Seen.** The first run of bench logic_decode on the patched copy of the project (signoff sim run
build/dev/fault_decode_tt of 2026-12-23, 22:55Z, inside the copy build/dev/fault_copy of the short
bench's worktree, a tree of bb4c662) shared the budget's folder with a CI run of a tree of 1a726f9.
Both of its cases' workers raised OverflowError('signed integer is greater than maximum') before
their simulators started; run_logic counted them as crashed (failures 2, exit 3) and signoff gave
the row logic_decode_failures no value ("not measured"), which is no catch of the fault.

**Cause.** cores.py of 1a726f9 names a ticket <served ms>-<ns>-<pid>-<thread>, that of bb4c662
<ns>-<pid>-<thread>. The older waiter read the second field of the newer names, a time in
nanoseconds, as a pid, and os.kill raised OverflowError, which its first() does not catch. The
newer code reads the third field and would fail the same way on an older name (a thread id past
pid_t), though its names sort before the older ones, so a newer waiter stops at its own first.
Two versions of cores.py cannot share one budget folder.

**Fix.** The short bench's branch was rebased on 1a726f9, so that its runs and CI's use one
cores.py; the same run then gave failures 2 of 2 cases, no crash (signoff sim run
build/dev/fault_decode_tt of 2026-12-23, 22:59Z). Then cores.py of faca36f: a waiter passes over a
queue name of another form (neither obeys nor removes it), a pid past any pid_t counts as no
process (OverflowError caught), and a waiter whose ticket another removed makes it again
(tests/test_cores.py: test_a_ticket_of_another_form_is_passed_over). A waiter of an older
cores.py still crashes on the newer names, so a run beside CI stays of a tree whose cores.py is CI's.
