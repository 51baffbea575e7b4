* ============================================================================
* controller_bist.sp  Cosimulated controller and self-test with kit buffers
* ============================================================================
.subckt controller_bist CLK RST_N RET RD WR A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ BIST_EN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ PCH WLE WWLE WDE SNE QA0 QA1 QA2 QA3
+ QD0 QD1 QD2 QD3 QD4 QD5 QD6 QD7 QD8 QD9 QD10 QD11 QD12 QD13 QD14 QD15
+ BIST_DONE BIST_FAIL BIST_ADDR0 BIST_ADDR1 BIST_ADDR2 BIST_ADDR3
+ VDDC VSS

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
* The macro's Q comes back to the self-test through the same threshold as the pins.
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(RET VSS) %vd(RD VSS) %vd(WR VSS)
+    %vd(A0 VSS) %vd(A1 VSS) %vd(A2 VSS) %vd(A3 VSS)
+    %vd(D0 VSS) %vd(D1 VSS) %vd(D2 VSS) %vd(D3 VSS) %vd(D4 VSS) %vd(D5 VSS) %vd(D6 VSS) %vd(D7 VSS)
+    %vd(D8 VSS) %vd(D9 VSS) %vd(D10 VSS) %vd(D11 VSS) %vd(D12 VSS) %vd(D13 VSS) %vd(D14 VSS) %vd(D15 VSS)
+    %vd(BIST_EN VSS)
+    %vd(Q0 VSS) %vd(Q1 VSS) %vd(Q2 VSS) %vd(Q3 VSS) %vd(Q4 VSS) %vd(Q5 VSS) %vd(Q6 VSS) %vd(Q7 VSS)
+    %vd(Q8 VSS) %vd(Q9 VSS) %vd(Q10 VSS) %vd(Q11 VSS) %vd(Q12 VSS) %vd(Q13 VSS) %vd(Q14 VSS) %vd(Q15 VSS)]
+   [clk_d rst_n_d ret_d rd_d wr_d a0_d a1_d a2_d a3_d
+    d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d
+    bist_en_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d]
+   controller_bist_in

* The XSPICE bridges default to 1 ns delays and edges, so every one is set here.
.model controller_bist_in adc_bridge
+   in_low      = {vdd/2}
+   in_high     = {vdd/2}
+   rise_delay  = 1p
+   fall_delay  = 1p

* ----------------------------------------------------------------------------
* Verilator model
* ----------------------------------------------------------------------------
* Pin order is that of the wrapper rtl/rawhide_ctrl_bist_cosim.v.
ACOSIM [clk_d rst_n_d ret_d rd_d wr_d a0_d a1_d a2_d a3_d
+       d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d
+       bist_en_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d]
+      [pch_d wle_d wwle_d wde_d sne_d qa0_d qa1_d qa2_d qa3_d
+       qd0_d qd1_d qd2_d qd3_d qd4_d qd5_d qd6_d qd7_d qd8_d qd9_d qd10_d qd11_d qd12_d qd13_d qd14_d qd15_d
+       bist_done_d bist_fail_d bist_addr0_d bist_addr1_d bist_addr2_d bist_addr3_d]
+      controller_bist_logic

.model controller_bist_logic d_cosim
+   simulation  = "$ROOT/build/cosim_bist/rawhide_ctrl_bist_cosim.so"
+   delay       = 10p

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
AOUT [pch_d wle_d wwle_d wde_d sne_d qa0_d qa1_d qa2_d qa3_d
+     qd0_d qd1_d qd2_d qd3_d qd4_d qd5_d qd6_d qd7_d qd8_d qd9_d qd10_d qd11_d qd12_d qd13_d qd14_d qd15_d
+     bist_done_d bist_fail_d bist_addr0_d bist_addr1_d bist_addr2_d bist_addr3_d]
+    [%vd(PCH_R VSS) %vd(WLE_R VSS) %vd(WWLE_R VSS) %vd(WDE_R VSS) %vd(SNE_R VSS)
+     %vd(QA0_R VSS) %vd(QA1_R VSS) %vd(QA2_R VSS) %vd(QA3_R VSS)
+     %vd(QD0_R VSS) %vd(QD1_R VSS) %vd(QD2_R VSS) %vd(QD3_R VSS) %vd(QD4_R VSS) %vd(QD5_R VSS) %vd(QD6_R VSS) %vd(QD7_R VSS)
+     %vd(QD8_R VSS) %vd(QD9_R VSS) %vd(QD10_R VSS) %vd(QD11_R VSS) %vd(QD12_R VSS) %vd(QD13_R VSS) %vd(QD14_R VSS) %vd(QD15_R VSS)
+     %vd(BIST_DONE_R VSS) %vd(BIST_FAIL_R VSS)
+     %vd(BIST_ADDR0_R VSS) %vd(BIST_ADDR1_R VSS) %vd(BIST_ADDR2_R VSS) %vd(BIST_ADDR3_R VSS)]
+    controller_bist_out

.model controller_bist_out dac_bridge
+   out_low     = 0
+   out_high    = {vdd}
+   out_undef   = {vdd/2}
+   t_rise      = 100p
+   t_fall      = 100p

* Bridge output resistance, as in controller.sp (design notes 1.12)
RBRPCH          PCH_R         PCH_B 100
RBRWLE          WLE_R         WLE_B 100
RBRWWLE         WWLE_R        WWLE_B 100
RBRWDE          WDE_R         WDE_B 100
RBRSNE          SNE_R         SNE_B 100
RBRQA0          QA0_R         QA0_B 100
RBRQA1          QA1_R         QA1_B 100
RBRQA2          QA2_R         QA2_B 100
RBRQA3          QA3_R         QA3_B 100
RBRQD0          QD0_R         QD0_B 100
RBRQD1          QD1_R         QD1_B 100
RBRQD2          QD2_R         QD2_B 100
RBRQD3          QD3_R         QD3_B 100
RBRQD4          QD4_R         QD4_B 100
RBRQD5          QD5_R         QD5_B 100
RBRQD6          QD6_R         QD6_B 100
RBRQD7          QD7_R         QD7_B 100
RBRQD8          QD8_R         QD8_B 100
RBRQD9          QD9_R         QD9_B 100
RBRQD10         QD10_R        QD10_B 100
RBRQD11         QD11_R        QD11_B 100
RBRQD12         QD12_R        QD12_B 100
RBRQD13         QD13_R        QD13_B 100
RBRQD14         QD14_R        QD14_B 100
RBRQD15         QD15_R        QD15_B 100
RBRBIST_DONE    BIST_DONE_R   BIST_DONE_B 100
RBRBIST_FAIL    BIST_FAIL_R   BIST_FAIL_B 100
RBRBIST_ADDR0   BIST_ADDR0_R  BIST_ADDR0_B 100
RBRBIST_ADDR1   BIST_ADDR1_R  BIST_ADDR1_B 100
RBRBIST_ADDR2   BIST_ADDR2_R  BIST_ADDR2_B 100
RBRBIST_ADDR3   BIST_ADDR3_R  BIST_ADDR3_B 100

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
XBUFPCH         PCH         PCH_B         VDDC VSS sg13g2_buf_2
XBUFWLE         WLE         WLE_B         VDDC VSS sg13g2_buf_2
XBUFWWLE        WWLE        WWLE_B        VDDC VSS sg13g2_buf_2
XBUFWDE         WDE         WDE_B         VDDC VSS sg13g2_buf_2
XBUFSNE         SNE         SNE_B         VDDC VSS sg13g2_buf_2
XBUFQA0         QA0         QA0_B         VDDC VSS sg13g2_buf_2
XBUFQA1         QA1         QA1_B         VDDC VSS sg13g2_buf_2
XBUFQA2         QA2         QA2_B         VDDC VSS sg13g2_buf_2
XBUFQA3         QA3         QA3_B         VDDC VSS sg13g2_buf_2
XBUFQD0         QD0         QD0_B         VDDC VSS sg13g2_buf_2
XBUFQD1         QD1         QD1_B         VDDC VSS sg13g2_buf_2
XBUFQD2         QD2         QD2_B         VDDC VSS sg13g2_buf_2
XBUFQD3         QD3         QD3_B         VDDC VSS sg13g2_buf_2
XBUFQD4         QD4         QD4_B         VDDC VSS sg13g2_buf_2
XBUFQD5         QD5         QD5_B         VDDC VSS sg13g2_buf_2
XBUFQD6         QD6         QD6_B         VDDC VSS sg13g2_buf_2
XBUFQD7         QD7         QD7_B         VDDC VSS sg13g2_buf_2
XBUFQD8         QD8         QD8_B         VDDC VSS sg13g2_buf_2
XBUFQD9         QD9         QD9_B         VDDC VSS sg13g2_buf_2
XBUFQD10        QD10        QD10_B        VDDC VSS sg13g2_buf_2
XBUFQD11        QD11        QD11_B        VDDC VSS sg13g2_buf_2
XBUFQD12        QD12        QD12_B        VDDC VSS sg13g2_buf_2
XBUFQD13        QD13        QD13_B        VDDC VSS sg13g2_buf_2
XBUFQD14        QD14        QD14_B        VDDC VSS sg13g2_buf_2
XBUFQD15        QD15        QD15_B        VDDC VSS sg13g2_buf_2
XBUFBIST_DONE   BIST_DONE   BIST_DONE_B   VDDC VSS sg13g2_buf_2
XBUFBIST_FAIL   BIST_FAIL   BIST_FAIL_B   VDDC VSS sg13g2_buf_2
XBUFBIST_ADDR0  BIST_ADDR0  BIST_ADDR0_B  VDDC VSS sg13g2_buf_2
XBUFBIST_ADDR1  BIST_ADDR1  BIST_ADDR1_B  VDDC VSS sg13g2_buf_2
XBUFBIST_ADDR2  BIST_ADDR2  BIST_ADDR2_B  VDDC VSS sg13g2_buf_2
XBUFBIST_ADDR3  BIST_ADDR3  BIST_ADDR3_B  VDDC VSS sg13g2_buf_2
.ends controller_bist
