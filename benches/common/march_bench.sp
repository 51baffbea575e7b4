* ============================================================================
* march_bench.sp  Pins, self-test controller, macro and loads
* ============================================================================
* Supplies VDD (macro) and VDDC (controller) come with the stimulus

* Pin drive, 50 ohm sources with 100 ps edges
RCLK     clk_source      clk      50
RRST_N   rst_n_source    rst_n    50
RRET     ret_source      ret      50
RRD      rd_source       rd       50
RWR      wr_source       wr       50
RA0      a0_source       a0       50
RA1      a1_source       a1       50
RA2      a2_source       a2       50
RA3      a3_source       a3       50
RD0      d0_source       d0       50
RD1      d1_source       d1       50
RD2      d2_source       d2       50
RD3      d3_source       d3       50
RD4      d4_source       d4       50
RD5      d5_source       d5       50
RD6      d6_source       d6       50
RD7      d7_source       d7       50
RD8      d8_source       d8       50
RD9      d9_source       d9       50
RD10     d10_source      d10      50
RD11     d11_source      d11      50
RD12     d12_source      d12      50
RD13     d13_source      d13      50
RD14     d14_source      d14      50
RD15     d15_source      d15      50
RBIST_EN bist_en_source  bist_en  50

* Controller and self-test, outputs through kit buffers, Q read back
XCTRL clk rst_n ret rd wr a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ bist_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ pch wle wwle wde sne qa0 qa1 qa2 qa3
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15
+ bist_done bist_fail bist_addr0 bist_addr1 bist_addr2 bist_addr3 vddc 0 controller_bist

* Macro
XCORE pch wle wwle wde sne qa0 qa1 qa2 qa3
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rawhide_core

* Q and self-test outputs, one standard-cell input each
XLOAD0          qload0          q0          vdd 0 sg13g2_buf_2
XLOAD1          qload1          q1          vdd 0 sg13g2_buf_2
XLOAD2          qload2          q2          vdd 0 sg13g2_buf_2
XLOAD3          qload3          q3          vdd 0 sg13g2_buf_2
XLOAD4          qload4          q4          vdd 0 sg13g2_buf_2
XLOAD5          qload5          q5          vdd 0 sg13g2_buf_2
XLOAD6          qload6          q6          vdd 0 sg13g2_buf_2
XLOAD7          qload7          q7          vdd 0 sg13g2_buf_2
XLOAD8          qload8          q8          vdd 0 sg13g2_buf_2
XLOAD9          qload9          q9          vdd 0 sg13g2_buf_2
XLOAD10         qload10         q10         vdd 0 sg13g2_buf_2
XLOAD11         qload11         q11         vdd 0 sg13g2_buf_2
XLOAD12         qload12         q12         vdd 0 sg13g2_buf_2
XLOAD13         qload13         q13         vdd 0 sg13g2_buf_2
XLOAD14         qload14         q14         vdd 0 sg13g2_buf_2
XLOAD15         qload15         q15         vdd 0 sg13g2_buf_2
XLOADBIST_DONE  bist_done_load  bist_done   vdd 0 sg13g2_buf_2
XLOADBIST_FAIL  bist_fail_load  bist_fail   vdd 0 sg13g2_buf_2
XLOADBIST_ADDR0 bist_addr0_load bist_addr0  vdd 0 sg13g2_buf_2
XLOADBIST_ADDR1 bist_addr1_load bist_addr1  vdd 0 sg13g2_buf_2
XLOADBIST_ADDR2 bist_addr2_load bist_addr2  vdd 0 sg13g2_buf_2
XLOADBIST_ADDR3 bist_addr3_load bist_addr3  vdd 0 sg13g2_buf_2

* Nodes that the march check reads
.save v(clk) v(bist_en) v(bist_done) v(bist_fail) v(bist_addr0) v(bist_addr1) v(bist_addr2) v(bist_addr3)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
