* ============================================================================
* write_margin.sp  Bitline trip voltage of a write, both sides
* ============================================================================
.include $ROOT/cells/st2_cell.sp

XCELL BL BR WL WWL VDD VSS st2_cell

* Supplies and word lines
VDD  VDD  0   {vdd}
VSS  VSS  0   0
RWL  WL   VDD 1k
RWWL WWL  VDD 1k

* Bitline ramps, 1 us each, through the driver resistance
VBL  DBL  0   pwl(0 {vdd} 10n {vdd} 1010n 0 1020n 0 1030n {vdd})
VBR  DBR  0   pwl(0 {vdd} 1040n {vdd} 2040n 0)
RBL  DBL  BL  1k
RBR  DBR  BR  1k

* Bitline wire loads
CW_BL BL  VSS 3.2f
CW_BR BR  VSS 3.2f

* Data 1 stored, so the BL ramp writes 0 and the BR ramp writes 1 back
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* Trapezoidal integration, because gear stopped with a too-small timestep at
* the flip in a few mismatch samples.
.option reltol=1e-4
.tran 1n 2040n 0 1n
.save v(bl) v(br) v(xcell.q) v(xcell.qb)

* Trip voltages are read at the driven node, after the 1k
.control
set num_threads=1
run
meas tran trip_bl find v(bl) when v(xcell.q)=v(xcell.qb) cross=1
meas tran trip_br find v(br) when v(xcell.q)=v(xcell.qb) td=1035n cross=1
let trip_mv = 1000 * min(trip_bl, trip_br)
print trip_mv
.endc
.end
