* read_timing  Two writes and two reads through the whole macro
* ============================================================================
* read_timing.sp  Whole-macro read access, cut to the cycles that matter
* ============================================================================
.include $ROOT/benches/common/controller.sp
.include $ROOT/cells/rawhide_core.sp
.include $ROOT/benches/common/macro_bench.sp
.include $ROOT/tests/cases/read_timing_stimulus.sp

.options method=gear klu

* The print step also caps the internal step, as in the pattern bench.
* 7 cycles, to the rising edge after the last
.tran 0.5n 180n

.control
set num_threads=1
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata read_timing.txt all
.endc
.end
