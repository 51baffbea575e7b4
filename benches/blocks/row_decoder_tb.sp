row decoder testbench
* ============================================================================
* row_decoder_tb.sp  Row decoder with full word-line loads
* ============================================================================
.include $ROOT/cells/st2_half.sp
.include $ROOT/cells/st2_cell.sp
.include $ROOT/cells/row_decoder.sp
* A 1 Tohm shunt on every node keeps the floating stack nodes of the cells
* solvable at -40 C, where the run otherwise stalls. It adds at most 1 pA.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Word-line load
* ----------------------------------------------------------------------------
* Bitlines sit at VDD as if precharged.
.subckt test_row WL WWL VDD VSS
XC0  VDD VDD WL WWL VDD VSS st2_cell
XC1  VDD VDD WL WWL VDD VSS st2_cell
XC2  VDD VDD WL WWL VDD VSS st2_cell
XC3  VDD VDD WL WWL VDD VSS st2_cell
XC4  VDD VDD WL WWL VDD VSS st2_cell
XC5  VDD VDD WL WWL VDD VSS st2_cell
XC6  VDD VDD WL WWL VDD VSS st2_cell
XC7  VDD VDD WL WWL VDD VSS st2_cell
XC8  VDD VDD WL WWL VDD VSS st2_cell
XC9  VDD VDD WL WWL VDD VSS st2_cell
XC10 VDD VDD WL WWL VDD VSS st2_cell
XC11 VDD VDD WL WWL VDD VSS st2_cell
XC12 VDD VDD WL WWL VDD VSS st2_cell
XC13 VDD VDD WL WWL VDD VSS st2_cell
XC14 VDD VDD WL WWL VDD VSS st2_cell
XC15 VDD VDD WL WWL VDD VSS st2_cell
CW_WL  WL  VSS 6.4f
CW_WWL WWL VSS 6.4f
.ends test_row

* ----------------------------------------------------------------------------
* Supply and controller outputs
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}

* address 3, then 4 5 10 5 0 15 0, one access per 25 ns cycle from 2 ns
VA0 A0_SOURCE 0 PWL(0n {vdd} 2n {vdd} 2.1n 0 27n 0 27.1n {vdd} 52n {vdd} 52.1n 0 77n 0 77.1n {vdd} 102n {vdd} 102.1n 0 127n 0 127.1n {vdd} 152n {vdd} 152.1n 0)
VA1 A1_SOURCE 0 PWL(0n {vdd} 2n {vdd} 2.1n 0 52n 0 52.1n {vdd} 77n {vdd} 77.1n 0 127n 0 127.1n {vdd} 152n {vdd} 152.1n 0)
VA2 A2_SOURCE 0 PWL(0n 0 2n 0 2.1n {vdd} 52n {vdd} 52.1n 0 77n 0 77.1n {vdd} 102n {vdd} 102.1n 0 127n 0 127.1n {vdd} 152n {vdd} 152.1n 0)
VA3 A3_SOURCE 0 PWL(0n 0 52n 0 52.1n {vdd} 77n {vdd} 77.1n 0 127n 0 127.1n {vdd} 152n {vdd} 152.1n 0)
VEN EN_SOURCE 0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0 27n 0 27.1n {vdd} 39.5n {vdd} 39.6n 0 52n 0 52.1n {vdd} 64.5n {vdd} 64.6n 0 77n 0 77.1n {vdd} 89.5n {vdd} 89.6n 0 102n 0 102.1n {vdd} 114.5n {vdd} 114.6n 0 127n 0 127.1n {vdd} 139.5n {vdd} 139.6n 0 152n 0 152.1n {vdd} 164.5n {vdd} 164.6n 0)

XBUFA0   A0   A0_SOURCE VDD 0 sg13g2_buf_2
XBUFA1   A1   A1_SOURCE VDD 0 sg13g2_buf_2
XBUFA2   A2   A2_SOURCE VDD 0 sg13g2_buf_2
XBUFA3   A3   A3_SOURCE VDD 0 sg13g2_buf_2
XBUFWLE  WLE  EN_SOURCE VDD 0 sg13g2_buf_2
XBUFWWLE WWLE EN_SOURCE VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Decoder and array rows
* ----------------------------------------------------------------------------
XDUT A0 A1 A2 A3 WLE WWLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD 0 row_decoder

XROW0  WL0  WWL0  VDD 0 test_row
XROW1  WL1  WWL1  VDD 0 test_row
XROW2  WL2  WWL2  VDD 0 test_row
XROW3  WL3  WWL3  VDD 0 test_row
XROW4  WL4  WWL4  VDD 0 test_row
XROW5  WL5  WWL5  VDD 0 test_row
XROW6  WL6  WWL6  VDD 0 test_row
XROW7  WL7  WWL7  VDD 0 test_row
XROW8  WL8  WWL8  VDD 0 test_row
XROW9  WL9  WWL9  VDD 0 test_row
XROW10 WL10 WWL10 VDD 0 test_row
XROW11 WL11 WWL11 VDD 0 test_row
XROW12 WL12 WWL12 VDD 0 test_row
XROW13 WL13 WWL13 VDD 0 test_row
XROW14 WL14 WWL14 VDD 0 test_row
XROW15 WL15 WWL15 VDD 0 test_row

* checkerboard, so that no cell starts metastable at the operating point
.ic v(xrow0.xc0.q)=0 v(xrow0.xc0.qb)={vdd}
.ic v(xrow0.xc1.q)={vdd} v(xrow0.xc1.qb)=0
.ic v(xrow0.xc2.q)=0 v(xrow0.xc2.qb)={vdd}
.ic v(xrow0.xc3.q)={vdd} v(xrow0.xc3.qb)=0
.ic v(xrow0.xc4.q)=0 v(xrow0.xc4.qb)={vdd}
.ic v(xrow0.xc5.q)={vdd} v(xrow0.xc5.qb)=0
.ic v(xrow0.xc6.q)=0 v(xrow0.xc6.qb)={vdd}
.ic v(xrow0.xc7.q)={vdd} v(xrow0.xc7.qb)=0
.ic v(xrow0.xc8.q)=0 v(xrow0.xc8.qb)={vdd}
.ic v(xrow0.xc9.q)={vdd} v(xrow0.xc9.qb)=0
.ic v(xrow0.xc10.q)=0 v(xrow0.xc10.qb)={vdd}
.ic v(xrow0.xc11.q)={vdd} v(xrow0.xc11.qb)=0
.ic v(xrow0.xc12.q)=0 v(xrow0.xc12.qb)={vdd}
.ic v(xrow0.xc13.q)={vdd} v(xrow0.xc13.qb)=0
.ic v(xrow0.xc14.q)=0 v(xrow0.xc14.qb)={vdd}
.ic v(xrow0.xc15.q)={vdd} v(xrow0.xc15.qb)=0
.ic v(xrow1.xc0.q)={vdd} v(xrow1.xc0.qb)=0
.ic v(xrow1.xc1.q)=0 v(xrow1.xc1.qb)={vdd}
.ic v(xrow1.xc2.q)={vdd} v(xrow1.xc2.qb)=0
.ic v(xrow1.xc3.q)=0 v(xrow1.xc3.qb)={vdd}
.ic v(xrow1.xc4.q)={vdd} v(xrow1.xc4.qb)=0
.ic v(xrow1.xc5.q)=0 v(xrow1.xc5.qb)={vdd}
.ic v(xrow1.xc6.q)={vdd} v(xrow1.xc6.qb)=0
.ic v(xrow1.xc7.q)=0 v(xrow1.xc7.qb)={vdd}
.ic v(xrow1.xc8.q)={vdd} v(xrow1.xc8.qb)=0
.ic v(xrow1.xc9.q)=0 v(xrow1.xc9.qb)={vdd}
.ic v(xrow1.xc10.q)={vdd} v(xrow1.xc10.qb)=0
.ic v(xrow1.xc11.q)=0 v(xrow1.xc11.qb)={vdd}
.ic v(xrow1.xc12.q)={vdd} v(xrow1.xc12.qb)=0
.ic v(xrow1.xc13.q)=0 v(xrow1.xc13.qb)={vdd}
.ic v(xrow1.xc14.q)={vdd} v(xrow1.xc14.qb)=0
.ic v(xrow1.xc15.q)=0 v(xrow1.xc15.qb)={vdd}
.ic v(xrow2.xc0.q)=0 v(xrow2.xc0.qb)={vdd}
.ic v(xrow2.xc1.q)={vdd} v(xrow2.xc1.qb)=0
.ic v(xrow2.xc2.q)=0 v(xrow2.xc2.qb)={vdd}
.ic v(xrow2.xc3.q)={vdd} v(xrow2.xc3.qb)=0
.ic v(xrow2.xc4.q)=0 v(xrow2.xc4.qb)={vdd}
.ic v(xrow2.xc5.q)={vdd} v(xrow2.xc5.qb)=0
.ic v(xrow2.xc6.q)=0 v(xrow2.xc6.qb)={vdd}
.ic v(xrow2.xc7.q)={vdd} v(xrow2.xc7.qb)=0
.ic v(xrow2.xc8.q)=0 v(xrow2.xc8.qb)={vdd}
.ic v(xrow2.xc9.q)={vdd} v(xrow2.xc9.qb)=0
.ic v(xrow2.xc10.q)=0 v(xrow2.xc10.qb)={vdd}
.ic v(xrow2.xc11.q)={vdd} v(xrow2.xc11.qb)=0
.ic v(xrow2.xc12.q)=0 v(xrow2.xc12.qb)={vdd}
.ic v(xrow2.xc13.q)={vdd} v(xrow2.xc13.qb)=0
.ic v(xrow2.xc14.q)=0 v(xrow2.xc14.qb)={vdd}
.ic v(xrow2.xc15.q)={vdd} v(xrow2.xc15.qb)=0
.ic v(xrow3.xc0.q)={vdd} v(xrow3.xc0.qb)=0
.ic v(xrow3.xc1.q)=0 v(xrow3.xc1.qb)={vdd}
.ic v(xrow3.xc2.q)={vdd} v(xrow3.xc2.qb)=0
.ic v(xrow3.xc3.q)=0 v(xrow3.xc3.qb)={vdd}
.ic v(xrow3.xc4.q)={vdd} v(xrow3.xc4.qb)=0
.ic v(xrow3.xc5.q)=0 v(xrow3.xc5.qb)={vdd}
.ic v(xrow3.xc6.q)={vdd} v(xrow3.xc6.qb)=0
.ic v(xrow3.xc7.q)=0 v(xrow3.xc7.qb)={vdd}
.ic v(xrow3.xc8.q)={vdd} v(xrow3.xc8.qb)=0
.ic v(xrow3.xc9.q)=0 v(xrow3.xc9.qb)={vdd}
.ic v(xrow3.xc10.q)={vdd} v(xrow3.xc10.qb)=0
.ic v(xrow3.xc11.q)=0 v(xrow3.xc11.qb)={vdd}
.ic v(xrow3.xc12.q)={vdd} v(xrow3.xc12.qb)=0
.ic v(xrow3.xc13.q)=0 v(xrow3.xc13.qb)={vdd}
.ic v(xrow3.xc14.q)={vdd} v(xrow3.xc14.qb)=0
.ic v(xrow3.xc15.q)=0 v(xrow3.xc15.qb)={vdd}
.ic v(xrow4.xc0.q)=0 v(xrow4.xc0.qb)={vdd}
.ic v(xrow4.xc1.q)={vdd} v(xrow4.xc1.qb)=0
.ic v(xrow4.xc2.q)=0 v(xrow4.xc2.qb)={vdd}
.ic v(xrow4.xc3.q)={vdd} v(xrow4.xc3.qb)=0
.ic v(xrow4.xc4.q)=0 v(xrow4.xc4.qb)={vdd}
.ic v(xrow4.xc5.q)={vdd} v(xrow4.xc5.qb)=0
.ic v(xrow4.xc6.q)=0 v(xrow4.xc6.qb)={vdd}
.ic v(xrow4.xc7.q)={vdd} v(xrow4.xc7.qb)=0
.ic v(xrow4.xc8.q)=0 v(xrow4.xc8.qb)={vdd}
.ic v(xrow4.xc9.q)={vdd} v(xrow4.xc9.qb)=0
.ic v(xrow4.xc10.q)=0 v(xrow4.xc10.qb)={vdd}
.ic v(xrow4.xc11.q)={vdd} v(xrow4.xc11.qb)=0
.ic v(xrow4.xc12.q)=0 v(xrow4.xc12.qb)={vdd}
.ic v(xrow4.xc13.q)={vdd} v(xrow4.xc13.qb)=0
.ic v(xrow4.xc14.q)=0 v(xrow4.xc14.qb)={vdd}
.ic v(xrow4.xc15.q)={vdd} v(xrow4.xc15.qb)=0
.ic v(xrow5.xc0.q)={vdd} v(xrow5.xc0.qb)=0
.ic v(xrow5.xc1.q)=0 v(xrow5.xc1.qb)={vdd}
.ic v(xrow5.xc2.q)={vdd} v(xrow5.xc2.qb)=0
.ic v(xrow5.xc3.q)=0 v(xrow5.xc3.qb)={vdd}
.ic v(xrow5.xc4.q)={vdd} v(xrow5.xc4.qb)=0
.ic v(xrow5.xc5.q)=0 v(xrow5.xc5.qb)={vdd}
.ic v(xrow5.xc6.q)={vdd} v(xrow5.xc6.qb)=0
.ic v(xrow5.xc7.q)=0 v(xrow5.xc7.qb)={vdd}
.ic v(xrow5.xc8.q)={vdd} v(xrow5.xc8.qb)=0
.ic v(xrow5.xc9.q)=0 v(xrow5.xc9.qb)={vdd}
.ic v(xrow5.xc10.q)={vdd} v(xrow5.xc10.qb)=0
.ic v(xrow5.xc11.q)=0 v(xrow5.xc11.qb)={vdd}
.ic v(xrow5.xc12.q)={vdd} v(xrow5.xc12.qb)=0
.ic v(xrow5.xc13.q)=0 v(xrow5.xc13.qb)={vdd}
.ic v(xrow5.xc14.q)={vdd} v(xrow5.xc14.qb)=0
.ic v(xrow5.xc15.q)=0 v(xrow5.xc15.qb)={vdd}
.ic v(xrow6.xc0.q)=0 v(xrow6.xc0.qb)={vdd}
.ic v(xrow6.xc1.q)={vdd} v(xrow6.xc1.qb)=0
.ic v(xrow6.xc2.q)=0 v(xrow6.xc2.qb)={vdd}
.ic v(xrow6.xc3.q)={vdd} v(xrow6.xc3.qb)=0
.ic v(xrow6.xc4.q)=0 v(xrow6.xc4.qb)={vdd}
.ic v(xrow6.xc5.q)={vdd} v(xrow6.xc5.qb)=0
.ic v(xrow6.xc6.q)=0 v(xrow6.xc6.qb)={vdd}
.ic v(xrow6.xc7.q)={vdd} v(xrow6.xc7.qb)=0
.ic v(xrow6.xc8.q)=0 v(xrow6.xc8.qb)={vdd}
.ic v(xrow6.xc9.q)={vdd} v(xrow6.xc9.qb)=0
.ic v(xrow6.xc10.q)=0 v(xrow6.xc10.qb)={vdd}
.ic v(xrow6.xc11.q)={vdd} v(xrow6.xc11.qb)=0
.ic v(xrow6.xc12.q)=0 v(xrow6.xc12.qb)={vdd}
.ic v(xrow6.xc13.q)={vdd} v(xrow6.xc13.qb)=0
.ic v(xrow6.xc14.q)=0 v(xrow6.xc14.qb)={vdd}
.ic v(xrow6.xc15.q)={vdd} v(xrow6.xc15.qb)=0
.ic v(xrow7.xc0.q)={vdd} v(xrow7.xc0.qb)=0
.ic v(xrow7.xc1.q)=0 v(xrow7.xc1.qb)={vdd}
.ic v(xrow7.xc2.q)={vdd} v(xrow7.xc2.qb)=0
.ic v(xrow7.xc3.q)=0 v(xrow7.xc3.qb)={vdd}
.ic v(xrow7.xc4.q)={vdd} v(xrow7.xc4.qb)=0
.ic v(xrow7.xc5.q)=0 v(xrow7.xc5.qb)={vdd}
.ic v(xrow7.xc6.q)={vdd} v(xrow7.xc6.qb)=0
.ic v(xrow7.xc7.q)=0 v(xrow7.xc7.qb)={vdd}
.ic v(xrow7.xc8.q)={vdd} v(xrow7.xc8.qb)=0
.ic v(xrow7.xc9.q)=0 v(xrow7.xc9.qb)={vdd}
.ic v(xrow7.xc10.q)={vdd} v(xrow7.xc10.qb)=0
.ic v(xrow7.xc11.q)=0 v(xrow7.xc11.qb)={vdd}
.ic v(xrow7.xc12.q)={vdd} v(xrow7.xc12.qb)=0
.ic v(xrow7.xc13.q)=0 v(xrow7.xc13.qb)={vdd}
.ic v(xrow7.xc14.q)={vdd} v(xrow7.xc14.qb)=0
.ic v(xrow7.xc15.q)=0 v(xrow7.xc15.qb)={vdd}
.ic v(xrow8.xc0.q)=0 v(xrow8.xc0.qb)={vdd}
.ic v(xrow8.xc1.q)={vdd} v(xrow8.xc1.qb)=0
.ic v(xrow8.xc2.q)=0 v(xrow8.xc2.qb)={vdd}
.ic v(xrow8.xc3.q)={vdd} v(xrow8.xc3.qb)=0
.ic v(xrow8.xc4.q)=0 v(xrow8.xc4.qb)={vdd}
.ic v(xrow8.xc5.q)={vdd} v(xrow8.xc5.qb)=0
.ic v(xrow8.xc6.q)=0 v(xrow8.xc6.qb)={vdd}
.ic v(xrow8.xc7.q)={vdd} v(xrow8.xc7.qb)=0
.ic v(xrow8.xc8.q)=0 v(xrow8.xc8.qb)={vdd}
.ic v(xrow8.xc9.q)={vdd} v(xrow8.xc9.qb)=0
.ic v(xrow8.xc10.q)=0 v(xrow8.xc10.qb)={vdd}
.ic v(xrow8.xc11.q)={vdd} v(xrow8.xc11.qb)=0
.ic v(xrow8.xc12.q)=0 v(xrow8.xc12.qb)={vdd}
.ic v(xrow8.xc13.q)={vdd} v(xrow8.xc13.qb)=0
.ic v(xrow8.xc14.q)=0 v(xrow8.xc14.qb)={vdd}
.ic v(xrow8.xc15.q)={vdd} v(xrow8.xc15.qb)=0
.ic v(xrow9.xc0.q)={vdd} v(xrow9.xc0.qb)=0
.ic v(xrow9.xc1.q)=0 v(xrow9.xc1.qb)={vdd}
.ic v(xrow9.xc2.q)={vdd} v(xrow9.xc2.qb)=0
.ic v(xrow9.xc3.q)=0 v(xrow9.xc3.qb)={vdd}
.ic v(xrow9.xc4.q)={vdd} v(xrow9.xc4.qb)=0
.ic v(xrow9.xc5.q)=0 v(xrow9.xc5.qb)={vdd}
.ic v(xrow9.xc6.q)={vdd} v(xrow9.xc6.qb)=0
.ic v(xrow9.xc7.q)=0 v(xrow9.xc7.qb)={vdd}
.ic v(xrow9.xc8.q)={vdd} v(xrow9.xc8.qb)=0
.ic v(xrow9.xc9.q)=0 v(xrow9.xc9.qb)={vdd}
.ic v(xrow9.xc10.q)={vdd} v(xrow9.xc10.qb)=0
.ic v(xrow9.xc11.q)=0 v(xrow9.xc11.qb)={vdd}
.ic v(xrow9.xc12.q)={vdd} v(xrow9.xc12.qb)=0
.ic v(xrow9.xc13.q)=0 v(xrow9.xc13.qb)={vdd}
.ic v(xrow9.xc14.q)={vdd} v(xrow9.xc14.qb)=0
.ic v(xrow9.xc15.q)=0 v(xrow9.xc15.qb)={vdd}
.ic v(xrow10.xc0.q)=0 v(xrow10.xc0.qb)={vdd}
.ic v(xrow10.xc1.q)={vdd} v(xrow10.xc1.qb)=0
.ic v(xrow10.xc2.q)=0 v(xrow10.xc2.qb)={vdd}
.ic v(xrow10.xc3.q)={vdd} v(xrow10.xc3.qb)=0
.ic v(xrow10.xc4.q)=0 v(xrow10.xc4.qb)={vdd}
.ic v(xrow10.xc5.q)={vdd} v(xrow10.xc5.qb)=0
.ic v(xrow10.xc6.q)=0 v(xrow10.xc6.qb)={vdd}
.ic v(xrow10.xc7.q)={vdd} v(xrow10.xc7.qb)=0
.ic v(xrow10.xc8.q)=0 v(xrow10.xc8.qb)={vdd}
.ic v(xrow10.xc9.q)={vdd} v(xrow10.xc9.qb)=0
.ic v(xrow10.xc10.q)=0 v(xrow10.xc10.qb)={vdd}
.ic v(xrow10.xc11.q)={vdd} v(xrow10.xc11.qb)=0
.ic v(xrow10.xc12.q)=0 v(xrow10.xc12.qb)={vdd}
.ic v(xrow10.xc13.q)={vdd} v(xrow10.xc13.qb)=0
.ic v(xrow10.xc14.q)=0 v(xrow10.xc14.qb)={vdd}
.ic v(xrow10.xc15.q)={vdd} v(xrow10.xc15.qb)=0
.ic v(xrow11.xc0.q)={vdd} v(xrow11.xc0.qb)=0
.ic v(xrow11.xc1.q)=0 v(xrow11.xc1.qb)={vdd}
.ic v(xrow11.xc2.q)={vdd} v(xrow11.xc2.qb)=0
.ic v(xrow11.xc3.q)=0 v(xrow11.xc3.qb)={vdd}
.ic v(xrow11.xc4.q)={vdd} v(xrow11.xc4.qb)=0
.ic v(xrow11.xc5.q)=0 v(xrow11.xc5.qb)={vdd}
.ic v(xrow11.xc6.q)={vdd} v(xrow11.xc6.qb)=0
.ic v(xrow11.xc7.q)=0 v(xrow11.xc7.qb)={vdd}
.ic v(xrow11.xc8.q)={vdd} v(xrow11.xc8.qb)=0
.ic v(xrow11.xc9.q)=0 v(xrow11.xc9.qb)={vdd}
.ic v(xrow11.xc10.q)={vdd} v(xrow11.xc10.qb)=0
.ic v(xrow11.xc11.q)=0 v(xrow11.xc11.qb)={vdd}
.ic v(xrow11.xc12.q)={vdd} v(xrow11.xc12.qb)=0
.ic v(xrow11.xc13.q)=0 v(xrow11.xc13.qb)={vdd}
.ic v(xrow11.xc14.q)={vdd} v(xrow11.xc14.qb)=0
.ic v(xrow11.xc15.q)=0 v(xrow11.xc15.qb)={vdd}
.ic v(xrow12.xc0.q)=0 v(xrow12.xc0.qb)={vdd}
.ic v(xrow12.xc1.q)={vdd} v(xrow12.xc1.qb)=0
.ic v(xrow12.xc2.q)=0 v(xrow12.xc2.qb)={vdd}
.ic v(xrow12.xc3.q)={vdd} v(xrow12.xc3.qb)=0
.ic v(xrow12.xc4.q)=0 v(xrow12.xc4.qb)={vdd}
.ic v(xrow12.xc5.q)={vdd} v(xrow12.xc5.qb)=0
.ic v(xrow12.xc6.q)=0 v(xrow12.xc6.qb)={vdd}
.ic v(xrow12.xc7.q)={vdd} v(xrow12.xc7.qb)=0
.ic v(xrow12.xc8.q)=0 v(xrow12.xc8.qb)={vdd}
.ic v(xrow12.xc9.q)={vdd} v(xrow12.xc9.qb)=0
.ic v(xrow12.xc10.q)=0 v(xrow12.xc10.qb)={vdd}
.ic v(xrow12.xc11.q)={vdd} v(xrow12.xc11.qb)=0
.ic v(xrow12.xc12.q)=0 v(xrow12.xc12.qb)={vdd}
.ic v(xrow12.xc13.q)={vdd} v(xrow12.xc13.qb)=0
.ic v(xrow12.xc14.q)=0 v(xrow12.xc14.qb)={vdd}
.ic v(xrow12.xc15.q)={vdd} v(xrow12.xc15.qb)=0
.ic v(xrow13.xc0.q)={vdd} v(xrow13.xc0.qb)=0
.ic v(xrow13.xc1.q)=0 v(xrow13.xc1.qb)={vdd}
.ic v(xrow13.xc2.q)={vdd} v(xrow13.xc2.qb)=0
.ic v(xrow13.xc3.q)=0 v(xrow13.xc3.qb)={vdd}
.ic v(xrow13.xc4.q)={vdd} v(xrow13.xc4.qb)=0
.ic v(xrow13.xc5.q)=0 v(xrow13.xc5.qb)={vdd}
.ic v(xrow13.xc6.q)={vdd} v(xrow13.xc6.qb)=0
.ic v(xrow13.xc7.q)=0 v(xrow13.xc7.qb)={vdd}
.ic v(xrow13.xc8.q)={vdd} v(xrow13.xc8.qb)=0
.ic v(xrow13.xc9.q)=0 v(xrow13.xc9.qb)={vdd}
.ic v(xrow13.xc10.q)={vdd} v(xrow13.xc10.qb)=0
.ic v(xrow13.xc11.q)=0 v(xrow13.xc11.qb)={vdd}
.ic v(xrow13.xc12.q)={vdd} v(xrow13.xc12.qb)=0
.ic v(xrow13.xc13.q)=0 v(xrow13.xc13.qb)={vdd}
.ic v(xrow13.xc14.q)={vdd} v(xrow13.xc14.qb)=0
.ic v(xrow13.xc15.q)=0 v(xrow13.xc15.qb)={vdd}
.ic v(xrow14.xc0.q)=0 v(xrow14.xc0.qb)={vdd}
.ic v(xrow14.xc1.q)={vdd} v(xrow14.xc1.qb)=0
.ic v(xrow14.xc2.q)=0 v(xrow14.xc2.qb)={vdd}
.ic v(xrow14.xc3.q)={vdd} v(xrow14.xc3.qb)=0
.ic v(xrow14.xc4.q)=0 v(xrow14.xc4.qb)={vdd}
.ic v(xrow14.xc5.q)={vdd} v(xrow14.xc5.qb)=0
.ic v(xrow14.xc6.q)=0 v(xrow14.xc6.qb)={vdd}
.ic v(xrow14.xc7.q)={vdd} v(xrow14.xc7.qb)=0
.ic v(xrow14.xc8.q)=0 v(xrow14.xc8.qb)={vdd}
.ic v(xrow14.xc9.q)={vdd} v(xrow14.xc9.qb)=0
.ic v(xrow14.xc10.q)=0 v(xrow14.xc10.qb)={vdd}
.ic v(xrow14.xc11.q)={vdd} v(xrow14.xc11.qb)=0
.ic v(xrow14.xc12.q)=0 v(xrow14.xc12.qb)={vdd}
.ic v(xrow14.xc13.q)={vdd} v(xrow14.xc13.qb)=0
.ic v(xrow14.xc14.q)=0 v(xrow14.xc14.qb)={vdd}
.ic v(xrow14.xc15.q)={vdd} v(xrow14.xc15.qb)=0
.ic v(xrow15.xc0.q)={vdd} v(xrow15.xc0.qb)=0
.ic v(xrow15.xc1.q)=0 v(xrow15.xc1.qb)={vdd}
.ic v(xrow15.xc2.q)={vdd} v(xrow15.xc2.qb)=0
.ic v(xrow15.xc3.q)=0 v(xrow15.xc3.qb)={vdd}
.ic v(xrow15.xc4.q)={vdd} v(xrow15.xc4.qb)=0
.ic v(xrow15.xc5.q)=0 v(xrow15.xc5.qb)={vdd}
.ic v(xrow15.xc6.q)={vdd} v(xrow15.xc6.qb)=0
.ic v(xrow15.xc7.q)=0 v(xrow15.xc7.qb)={vdd}
.ic v(xrow15.xc8.q)={vdd} v(xrow15.xc8.qb)=0
.ic v(xrow15.xc9.q)=0 v(xrow15.xc9.qb)={vdd}
.ic v(xrow15.xc10.q)={vdd} v(xrow15.xc10.qb)=0
.ic v(xrow15.xc11.q)=0 v(xrow15.xc11.qb)={vdd}
.ic v(xrow15.xc12.q)={vdd} v(xrow15.xc12.qb)=0
.ic v(xrow15.xc13.q)=0 v(xrow15.xc13.qb)={vdd}
.ic v(xrow15.xc14.q)={vdd} v(xrow15.xc14.qb)=0
.ic v(xrow15.xc15.q)=0 v(xrow15.xc15.qb)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(VDD) v(WLE) v(WWLE) v(xdut.wle_delayed) v(xdut.wwle_delayed)
.save v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7)
.save v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
.save v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7)
.save v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)
.tran 100p 167n

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let half = supply/2
let high = 0.9*supply
let failed = 0

* enable delay, decoder pin to row gates, every cycle
let worst_delay = 0
foreach cycle 1 2 3 4 5 6 7
  let delay = -1
  meas tran delay trig v(wle) val=$&half rise=$cycle targ v(xdut.wle_delayed) val=$&half rise=$cycle
  if delay < 0
    let failed = failed + 1
  end
  if delay > worst_delay
    let worst_delay = delay
  end
  let delay = -1
  meas tran delay trig v(wwle) val=$&half rise=$cycle targ v(xdut.wwle_delayed) val=$&half rise=$cycle
  if delay < 0
    let failed = failed + 1
  end
  if delay > worst_delay
    let worst_delay = delay
  end
end

* delayed enable to word line at 90 %, rows addressed once
compose picked_row values 4 10 15
compose picked_cycle values 1 3 6
let worst_rise = 0
let i = 0
while i < 3
  let row = picked_row[i]
  let cycle = picked_cycle[i]
  let rise = -1
  meas tran rise trig v(xdut.wle_delayed) val=$&half rise=$&cycle targ v(wl$&row) val=$&high rise=1
  if rise < 0
    let failed = failed + 1
  end
  if rise > worst_rise
    let worst_rise = rise
  end
  let rise = -1
  meas tran rise trig v(xdut.wwle_delayed) val=$&half rise=$&cycle targ v(wwl$&row) val=$&high rise=1
  if rise < 0
    let failed = failed + 1
  end
  if rise > worst_rise
    let worst_rise = rise
  end
  let i = i + 1
end

* highest unselected line in each cycle
compose selected values 4 5 10 5 0 15 0
let worst_peak = -1
let cycle = 0
while cycle < 7
  let start = 2e-9 + 25e-9*cycle
  let inside = (time ge start) * (time lt start + 25e-9)
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if selected[cycle] ne $row
      let peak = vecmax(v(wl$row) * inside)
      if peak > worst_peak
        let worst_peak = peak
      end
      let peak = vecmax(v(wwl$row) * inside)
      if peak > worst_peak
        let worst_peak = peak
      end
    end
  end
  let cycle = cycle + 1
end

if failed > 0
  echo measures_failed = $&failed
else
  let enable_delay_ns = worst_delay*1e9
  let wl_rise_ns = worst_rise*1e9
  let unselected_peak_mv = worst_peak*1e3
  echo enable_delay_ns = $&enable_delay_ns
  echo wl_rise_ns = $&wl_rise_ns
  echo unselected_peak_mv = $&unselected_peak_mv
end
.endc
.end
