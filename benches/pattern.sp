* pattern  Checkerboard, inverse and address-in-data at 40 MHz
* ============================================================================
* pattern.sp  Whole-macro write and read pattern at 40 MHz
* ============================================================================
.include $ROOT/benches/common/controller.sp
.include $ROOT/cells/rawhide_core.sp
.include $ROOT/benches/common/macro_bench.sp
.include $ROOT/tests/cases/pattern_stimulus.sp

.options method=gear klu

* The XSPICE bridges make ngspice force trtol to 1, so a trtol option has no
* effect here. Only 'set xtrtol' changes it. At 2 a 24-cycle cut at ss took
* 16 % less CPU, and every Q edge came 44 to 102 ps after that of a run at
* reltol 1e-4 (23 to 45 ps with trtol 1); 7 moved clk_to_q by 8 %.

* The print step also caps the internal step, so it is kept at 0.5 ns to let the
* solver stride through the quiet part of each cycle.

* 100 cycles, to the rising edge after the last
.tran 0.5n 2505n

.control
set num_threads=1
set xtrtol=2
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata pattern.txt all
.endc
.end
