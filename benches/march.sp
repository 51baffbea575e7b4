* march  March C- self-test of the macro through the cosimulated engine
* ============================================================================
* march.sp  Whole-macro March C- run by the self-test at 40 MHz
* ============================================================================
.include $ROOT/benches/common/controller_bist.sp
.include $ROOT/cells/rawhide_core.sp
.include $ROOT/benches/common/march_bench.sp
.include $ROOT/tests/cases/march_stimulus.sp

.options method=gear klu

* The XSPICE bridges make ngspice force trtol to 1, so a trtol option has no
* effect here. Only 'set xtrtol' changes it, and 7 moved clk_to_q by 8 % at ss.

* The print step also caps the internal step, so it is kept at 0.5 ns to let the
* solver stride through the quiet part of each cycle.

* 165 cycles, to 5 ns past the edge at which BIST_DONE is due
.tran 0.5n 4110n

.control
set num_threads=1
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata march.txt all
.endc
.end
