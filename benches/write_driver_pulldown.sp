Write driver pull-down into a column
* ============================================================================
* write_driver_pulldown.sp  Extracted write driver writing 0 then 1
* ============================================================================
.include $ROOT/cells/st2_half.sp
.include $ROOT/cells/st2_cell.sp
.include $ROOT/cells/precharge.sp
.include $ROOT/cells/write_driver.sp
.option method=gear reltol=1e-4
.ic v(xc0.q)={vdd} v(xc0.qb)=0

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* Write 0 at 5 ns and 1 at 25 ns into a cell that holds the opposite value,
* with its word lines raised together with WDE.
VDD      VDD          0 {vdd}
VD       D_SOURCE     0 PWL(0 0 20n 0 20.1n {vdd})
VWDE     WDE_SOURCE   0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
VWDEN    WDEN_SOURCE  0 PWL(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd})
VWL      WL_SOURCE    0 PWL(0 0 5n 0 5.1n {vdd} 14n {vdd} 14.1n 0 25n 0 25.1n {vdd} 34n {vdd} 34.1n 0)
VPCHN    PCHN_SOURCE  0 PWL(0 0 4.9n 0 5n {vdd} 15.2n {vdd} 15.3n 0 24.9n 0 25n {vdd} 35.2n {vdd} 35.3n 0)

* Source resistance into each buffer, which also keeps the data buffer
* from a too-small timestep at ff
RD       D_SOURCE     D_IN        100
RWDE     WDE_SOURCE   WDE_IN      100
RWDEN    WDEN_SOURCE  WDEN_IN     100
RWL      WL_SOURCE    WL_IN       100
RPCHN    PCHN_SOURCE  PCHN_IN     100

XBUFD    D      D_IN        VDD 0 sg13g2_buf_2
XBUFWDE  WDE    WDE_IN      VDD 0 sg13g2_buf_2
XBUFWDEN WDE_N  WDEN_IN     VDD 0 sg13g2_buf_2
XBUFWL   WL     WL_IN       VDD 0 sg13g2_buf_2
XBUFWWL  WWL    WL_IN       VDD 0 sg13g2_buf_2
XBUFPCH  PCH_N  PCHN_IN     VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
XDUT     D WDE WDE_N BL BR VDD 0 write_driver
XPRE     BL BR PCH_N VDD precharge

XC0      BL BR WL WWL VDD 0 st2_cell
XC1      BL BR 0  0   VDD 0 st2_cell
XC2      BL BR 0  0   VDD 0 st2_cell
XC3      BL BR 0  0   VDD 0 st2_cell
XC4      BL BR 0  0   VDD 0 st2_cell
XC5      BL BR 0  0   VDD 0 st2_cell
XC6      BL BR 0  0   VDD 0 st2_cell
XC7      BL BR 0  0   VDD 0 st2_cell
XC8      BL BR 0  0   VDD 0 st2_cell
XC9      BL BR 0  0   VDD 0 st2_cell
XC10     BL BR 0  0   VDD 0 st2_cell
XC11     BL BR 0  0   VDD 0 st2_cell
XC12     BL BR 0  0   VDD 0 st2_cell
XC13     BL BR 0  0   VDD 0 st2_cell
XC14     BL BR 0  0   VDD 0 st2_cell
XC15     BL BR 0  0   VDD 0 st2_cell

* Wiring of the drawn array, largest extracted column and row
CW_BL    BL  0 9.8f
CW_BR    BR  0 9.8f
CW_WL    WL  0 6.4f
CW_WWL   WWL 0 6.9f

.save v(VDD) v(WDE) v(BL) v(BR) v(xc0.q)
.tran 0.1n 37n

.control
set num_threads=1
run

meas tran supply find v(VDD) at=1n
let half  = supply/2
let tenth = supply/10

* ----------------------------------------------------------------------------
* Write 0, then write 1
* ----------------------------------------------------------------------------
meas tran bl_low   trig v(WDE) val=$&half rise=1 targ v(BL) val=$&tenth fall=1
meas tran br_low   trig v(WDE) val=$&half rise=2 targ v(BR) val=$&tenth fall=1
meas tran q_write0 find v(xc0.q) at=14.5n
meas tran q_write1 find v(xc0.q) at=34.5n

* ----------------------------------------------------------------------------
* Figure, only once both bits were written
* ----------------------------------------------------------------------------
if (q_write0 lt half) & (q_write1 gt half)
  let bitline_low_ns = max(bl_low, br_low)*1e9
  print bitline_low_ns
else
  echo write failed: q_write0 = $&q_write0, q_write1 = $&q_write1
end
.endc
.end
