* ============================================================================
* macro_bench.sp  Pins, controller, macro and loads of the macro benches
* ============================================================================
* Supplies VDD (macro) and VDDC (controller) come with each bench's stimulus

* Pin drive, 50 ohm sources with 100 ps edges
RCLK   clk_source   clk   50
RRST_N rst_n_source rst_n 50
RRET   ret_source   ret   50
RRD    rd_source    rd    50
RWR    wr_source    wr    50
RA0    a0_source    a0    50
RA1    a1_source    a1    50
RA2    a2_source    a2    50
RA3    a3_source    a3    50
RD0    d0_source    d0    50
RD1    d1_source    d1    50
RD2    d2_source    d2    50
RD3    d3_source    d3    50
RD4    d4_source    d4    50
RD5    d5_source    d5    50
RD6    d6_source    d6    50
RD7    d7_source    d7    50
RD8    d8_source    d8    50
RD9    d9_source    d9    50
RD10   d10_source   d10   50
RD11   d11_source   d11   50
RD12   d12_source   d12   50
RD13   d13_source   d13   50
RD14   d14_source   d14   50
RD15   d15_source   d15   50

* Controller, outputs through kit buffers
XCTRL clk rst_n ret rd wr a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pch wle wwle wde sne qa0 qa1 qa2 qa3
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 vddc 0 controller

* Macro
XCORE pch wle wwle wde sne qa0 qa1 qa2 qa3
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rawhide_core

* Q loads, one standard-cell input each
XLOAD0  qload0  q0  vdd 0 sg13g2_buf_2
XLOAD1  qload1  q1  vdd 0 sg13g2_buf_2
XLOAD2  qload2  q2  vdd 0 sg13g2_buf_2
XLOAD3  qload3  q3  vdd 0 sg13g2_buf_2
XLOAD4  qload4  q4  vdd 0 sg13g2_buf_2
XLOAD5  qload5  q5  vdd 0 sg13g2_buf_2
XLOAD6  qload6  q6  vdd 0 sg13g2_buf_2
XLOAD7  qload7  q7  vdd 0 sg13g2_buf_2
XLOAD8  qload8  q8  vdd 0 sg13g2_buf_2
XLOAD9  qload9  q9  vdd 0 sg13g2_buf_2
XLOAD10 qload10 q10 vdd 0 sg13g2_buf_2
XLOAD11 qload11 q11 vdd 0 sg13g2_buf_2
XLOAD12 qload12 q12 vdd 0 sg13g2_buf_2
XLOAD13 qload13 q13 vdd 0 sg13g2_buf_2
XLOAD14 qload14 q14 vdd 0 sg13g2_buf_2
XLOAD15 qload15 q15 vdd 0 sg13g2_buf_2

* Nodes that the macro benches measure
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7)
.save v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
.save v(xcore.wwl0) v(xcore.wwl1) v(xcore.wwl2) v(xcore.wwl3) v(xcore.wwl4) v(xcore.wwl5) v(xcore.wwl6)
.save v(xcore.wwl7) v(xcore.wwl8) v(xcore.wwl9) v(xcore.wwl10) v(xcore.wwl11) v(xcore.wwl12) v(xcore.wwl13)
.save v(xcore.wwl14) v(xcore.wwl15) v(xcore.pch_n) v(xcore.wde)
