# Logic bench: a failing case voided the run

With the dropped-carry fault planted, the sign-off run by `.ci/run` on a clean clone reported no value for
logic_failures, so the fault counted as not caught. pytest exits 1 when a case fails, and the cocotb runner
logs "ERROR: Failed 1 of 1 tests." in each failure's captured log, which pytest printed. sign-off reads a
non-zero exit and a printed error line as a crash of the bench.

The logic and lms benches now accept exit 1 from pytest, which only means that a case failed and the
failures figure says so, and take any other exit as a crash. They run with `--show-capture=no --tb=line`, so
a failure prints one line and no captured log. With the patch applied to a copy of the tree, `signoff sim
signoff/meitune.toml logic` gives tests = 13 and failures = 6. On the clean tree it gives 13 and 0, and the
lms bench gives lms_cases 0 and lms_cases_run 7.
