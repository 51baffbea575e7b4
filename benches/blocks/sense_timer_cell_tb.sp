cell read current testbench
* ============================================================================
* sense_timer_cell_tb.sp  Read current of one cell for the split delay
* ============================================================================
.include $ROOT/cells/st2_half.sp
.include $ROOT/cells/st2_cell.sp
.option method=gear reltol=1e-4

* The precharged bitlines are held at VDD by their own sources so that the
* read current can be read off VBL. WL sits at VDD, as driven in a read.
VDD VDD 0 {vdd}
VBL BL  0 {vdd}
VBR BR  0 {vdd}
VWL WL  0 {vdd}
XCELL BL BR WL 0 VDD 0 st2_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.save i(VBL) v(xcell.q)
.tran 100p 5n

.control
set num_threads=1
run
let drawn = -i(vbl)
let current = -1
meas tran current avg drawn from=2n to=5n
let stored = -1
meas tran stored find v(xcell.q) at=5n
if current < 0 or stored < 0
  echo error: read current or stored node not measured
else
  let read_ua = current*1e6
  let q_mv = stored*1e3
  echo read_ua = $&read_ua
  echo q_mv = $&q_mv
end
.endc
.end
