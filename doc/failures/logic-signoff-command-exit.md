# The logic sign-off bench gave no figure when a case failed

Once make logic-bench exited with status 1 on a failed case, the sign-off bench logic, which ran
`make -s logic-check`, also ended non-zero whenever a case failed. signoff reads a non-zero exit as a
bench that could not run, so with the planted loss-of-lock slip (fault_logic.patch) the logic bench
gave no figure at all, and the fault check failed: "no item of spec:logic_bench went from pass to
fail" (CI on d1232e6, SIGNOFF FAIL on faults alone).

Fix: the sign-off bench runs `make -s logic-figures`, which runs the reset test and the logic bench
for their figures (reset_unknowns, failures, cases) and fails only when a test cannot run to its end:
a missing or non-compiling file, a reset test without its reset_unknowns line or failing on a problem
other than unknown outputs (which reset_unknowns cannot show, so it must not pass as a figure), or a case
without its verdict line. make logic, logic-check, logic-bench and logic-reset still fail on any failed case or
unknown output. With the slip applied to a copy, logic-figures prints failures = 21 and exits 0, and
logic-check exits 2.
