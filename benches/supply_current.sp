* supply_current  Mean supply current, alternating read and write
* ============================================================================
* supply_current.sp  Mean macro supply current at 40 MHz
* ============================================================================
.include $ROOT/benches/common/controller.sp
.include $ROOT/cells/rawhide_core.sp
.include $ROOT/benches/common/macro_bench.sp
.include $ROOT/tests/cases/supply_stimulus.sp

.options method=gear klu

* The XSPICE bridges make ngspice force trtol to 1, so a trtol option has no
* effect here. Only 'set xtrtol' changes it, and 7 moved clk_to_q by 8 % at ss.

* The print step also caps the internal step, so it is kept at 0.5 ns to let the
* solver stride through the quiet part of each cycle.
.save i(VDD)

* 15 cycles, to the rising edge after the last
.tran 0.5n 380n

.control
set num_threads=1
run
rusage all

* Eight cycles of write and read on rows 0 to 3, controller excluded
meas tran idd_avg avg i(VDD) from=80n to=280n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

set wr_vecnames
set wr_singlescale
wrdata pattern.txt all
.endc
.end
