* sequences  Opposite-value reads, write after read, retention at 0.7 V
* ============================================================================
* sequences.sp  Access sequences and retention with the supply ramped
* ============================================================================
.include $ROOT/benches/common/controller.sp
.include $ROOT/cells/rawhide_core.sp
.include $ROOT/benches/common/macro_bench.sp
.include $ROOT/tests/cases/sequences_stimulus.sp

.options method=gear klu

* The print step also caps the internal step, so it is kept at 0.5 ns as in
* the pattern bench.

* 48 clock cycles and a 3 us sleep, to the rising edge after the last
.tran 0.5n 4205n

.control
set num_threads=1
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata pattern.txt all
.endc
.end
