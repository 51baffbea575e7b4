* sequences  Opposite-value reads, write after read, retention at 0.7 V
* ============================================================================
* sequences.sp  Access sequences and retention with the supply ramped
* ============================================================================
.include $ROOT/benches/common/controller.sp
.include $ROOT/cells/rawhide_core.sp
.include $ROOT/benches/common/macro_bench.sp
.include $ROOT/tests/cases/sequences_stimulus.sp

.options method=gear klu

* The internal step is capped at 5 ns rather than at the 0.5 ns print step,
* which held the 3 us sleep to two points a nanosecond. The clock must stay a
* PWL source: its edge corners are breakpoints, so the first step after an
* edge is 10 ps and the controller's bridge sees the edge in time. A PULSE
* clock let that step grow to 0.41 ns in the pattern bench.

* 48 clock cycles and a 3 us sleep, to the rising edge after the last
.tran 0.5n 4205n 0 5n

.control
set num_threads=1
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata pattern.txt all
.endc
.end
