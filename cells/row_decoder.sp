* ============================================================================
* row_decoder.sp  4-to-16 word-line decoder with delayed enables
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt decoder_address_inverter IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; fanout 3 small gates, P:N 2 matches Ion 105/59 uA/um ss -40C
XP OUT IN VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; 2x NMOS for equal edges
.ends decoder_address_inverter

.subckt decoder_predecode_nand2 A B OUT VDD VSS
XNA OUT  A MID VSS sg13_lv_nmos w=0.80u l=0.13u  ; stack of 2, about one 0.4u device, half the 1.0u inverter below that it drives
XNB MID  B VSS VSS sg13_lv_nmos w=0.80u l=0.13u  ; stack of 2, as XNA
XPA OUT  A VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; rise deselects the old row and must not lag the copied select edge
XPB OUT  B VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; as XPA
.ends decoder_predecode_nand2

.subckt decoder_predecode_inverter IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=1.00u l=0.13u  ; 8 NAND3 inputs and 3.2 fF wire, about 20 fF, fanout 5
XP OUT IN VDD VDD sg13_lv_pmos w=2.00u l=0.13u  ; 2x NMOS for equal edges
.ends decoder_predecode_inverter

* C sits next to the output because the enable arrives last
.subckt decoder_row_nand3 A B C OUT VDD VSS
XNC OUT C MID1 VSS sg13_lv_nmos w=0.90u l=0.13u  ; stack of 3 drives the row driver gate, about 0.3u effective
XNB MID1 B MID2 VSS sg13_lv_nmos w=0.90u l=0.13u ; stack of 3, as XNC
XNA MID2 A VSS  VSS sg13_lv_nmos w=0.90u l=0.13u ; stack of 3, as XNC
XPC OUT C VDD VDD sg13_lv_pmos w=0.50u l=0.13u   ; word-line fall path, one of three is enough
XPB OUT B VDD VDD sg13_lv_pmos w=0.50u l=0.13u   ; as XPC, kept small to load the predecode lines lightly
XPA OUT A VDD VDD sg13_lv_pmos w=0.50u l=0.13u   ; as XPC
.ends decoder_row_nand3

.subckt decoder_wl_driver IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; WL fall, 32 NF gates and 6.4 fF wire
XP OUT IN VDD VDD sg13_lv_pmos w=1.50u l=0.13u  ; WL to 90 % within 1 ns at ss with margin
.ends decoder_wl_driver

.subckt decoder_wwl_driver IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=0.80u l=0.13u  ; WWL fall, 32 AX gates (3x NF area, about 31 fF) and 6.4 fF wire
XP OUT IN VDD VDD sg13_lv_pmos w=2.00u l=0.13u  ; WWL to 90 % within 1 ns at ss with margin
.ends decoder_wwl_driver

* B sits next to the output because the copied address edge arrives last
.subckt decoder_enable_nand2 A B OUT VDD VSS
XNB OUT B MID VSS sg13_lv_nmos w=1.20u l=0.13u  ; stack of 2 drives the 7.5 um enable driver gate
XNA MID A VSS VSS sg13_lv_nmos w=1.20u l=0.13u  ; as XNB
XPA OUT A VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; quick enable release, A is the undelayed enable
XPB OUT B VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; as XPA
.ends decoder_enable_nand2

.subckt decoder_enable_driver IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=2.50u l=0.13u  ; 16 NAND3 inputs and 3.2 fF wire, about 40 fF, fanout 5
XP OUT IN VDD VDD sg13_lv_pmos w=5.00u l=0.13u  ; 2x NMOS for equal edges
.ends decoder_enable_driver

* ----------------------------------------------------------------------------
* Rising-edge enable delay
* ----------------------------------------------------------------------------
* The delayed copy runs through the same gates and loads as the slowest
* address bit (buffer, true output, predecoder, predecode line with eight
* NAND3 inputs), then the AND adds two stages, so the row gates see the
* enable only after the predecode lines have settled. The enable falls at once.
* The copied predecode line is a port, so that the drawn decoder runs it beside
* the real ones and the undrawn sense timer adds its estimated wire.
.subckt decoder_enable_delay EN DELAYED LINE VDD VSS

* address buffer copy
XBUFFER1  EN     COPY1  VDD VSS decoder_address_inverter
XBUFFER2  COPY1  COPY2  VDD VSS decoder_address_inverter
XLOAD1    COPY1  VSS    SPARE1  VDD VSS decoder_predecode_nand2
XLOAD2    COPY1  VSS    SPARE2  VDD VSS decoder_predecode_nand2
XLOAD3    COPY2  VSS    SPARE3  VDD VSS decoder_predecode_nand2

* predecoder copy
XPREGATE  COPY2  VDD    COPY3   VDD VSS decoder_predecode_nand2
XPREDRIVE COPY3  LINE   VDD VSS decoder_predecode_inverter
XROW1     LINE   VSS VSS SPARE4  VDD VSS decoder_row_nand3
XROW2     LINE   VSS VSS SPARE5  VDD VSS decoder_row_nand3
XROW3     LINE   VSS VSS SPARE6  VDD VSS decoder_row_nand3
XROW4     LINE   VSS VSS SPARE7  VDD VSS decoder_row_nand3
XROW5     LINE   VSS VSS SPARE8  VDD VSS decoder_row_nand3
XROW6     LINE   VSS VSS SPARE9  VDD VSS decoder_row_nand3
XROW7     LINE   VSS VSS SPARE10 VDD VSS decoder_row_nand3
XROW8     LINE   VSS VSS SPARE11 VDD VSS decoder_row_nand3

* two stages of margin
XGATE     EN     LINE   GATED   VDD VSS decoder_enable_nand2
XDRIVE    GATED  DELAYED VDD VSS decoder_enable_driver
.ends decoder_enable_delay

* ----------------------------------------------------------------------------
* Row decoder
* ----------------------------------------------------------------------------
.subckt row_decoder A0 A1 A2 A3 WLE WWLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* address buffers
XABUF0 A0   A0_N VDD VSS decoder_address_inverter
XATRUE0 A0_N A0_T VDD VSS decoder_address_inverter
XABUF1 A1   A1_N VDD VSS decoder_address_inverter
XATRUE1 A1_N A1_T VDD VSS decoder_address_inverter
XABUF2 A2   A2_N VDD VSS decoder_address_inverter
XATRUE2 A2_N A2_T VDD VSS decoder_address_inverter
XABUF3 A3   A3_N VDD VSS decoder_address_inverter
XATRUE3 A3_N A3_T VDD VSS decoder_address_inverter

* predecoder A (A0 A1)
XPAGATE0  A0_N A1_N PA0_N VDD VSS decoder_predecode_nand2
XPAGATE1  A0_T A1_N PA1_N VDD VSS decoder_predecode_nand2
XPAGATE2  A0_N A1_T PA2_N VDD VSS decoder_predecode_nand2
XPAGATE3  A0_T A1_T PA3_N VDD VSS decoder_predecode_nand2
XPADRIVE0 PA0_N PA0 VDD VSS decoder_predecode_inverter
XPADRIVE1 PA1_N PA1 VDD VSS decoder_predecode_inverter
XPADRIVE2 PA2_N PA2 VDD VSS decoder_predecode_inverter
XPADRIVE3 PA3_N PA3 VDD VSS decoder_predecode_inverter
* predecoder B (A2 A3)
XPBGATE0  A2_N A3_N PB0_N VDD VSS decoder_predecode_nand2
XPBGATE1  A2_T A3_N PB1_N VDD VSS decoder_predecode_nand2
XPBGATE2  A2_N A3_T PB2_N VDD VSS decoder_predecode_nand2
XPBGATE3  A2_T A3_T PB3_N VDD VSS decoder_predecode_nand2
XPBDRIVE0 PB0_N PB0 VDD VSS decoder_predecode_inverter
XPBDRIVE1 PB1_N PB1 VDD VSS decoder_predecode_inverter
XPBDRIVE2 PB2_N PB2 VDD VSS decoder_predecode_inverter
XPBDRIVE3 PB3_N PB3 VDD VSS decoder_predecode_inverter
* delayed enables and their lines along the decoder
XWLEDELAY  WLE  WLE_DELAYED  WLE_LINE  VDD VSS decoder_enable_delay
XWWLEDELAY WWLE WWLE_DELAYED WWLE_LINE VDD VSS decoder_enable_delay

* WL rows
XWLGATE0  PA0 PB0 WLE_DELAYED WL0_N VDD VSS decoder_row_nand3
XWLGATE1  PA1 PB0 WLE_DELAYED WL1_N VDD VSS decoder_row_nand3
XWLGATE2  PA2 PB0 WLE_DELAYED WL2_N VDD VSS decoder_row_nand3
XWLGATE3  PA3 PB0 WLE_DELAYED WL3_N VDD VSS decoder_row_nand3
XWLGATE4  PA0 PB1 WLE_DELAYED WL4_N VDD VSS decoder_row_nand3
XWLGATE5  PA1 PB1 WLE_DELAYED WL5_N VDD VSS decoder_row_nand3
XWLGATE6  PA2 PB1 WLE_DELAYED WL6_N VDD VSS decoder_row_nand3
XWLGATE7  PA3 PB1 WLE_DELAYED WL7_N VDD VSS decoder_row_nand3
XWLGATE8  PA0 PB2 WLE_DELAYED WL8_N VDD VSS decoder_row_nand3
XWLGATE9  PA1 PB2 WLE_DELAYED WL9_N VDD VSS decoder_row_nand3
XWLGATE10  PA2 PB2 WLE_DELAYED WL10_N VDD VSS decoder_row_nand3
XWLGATE11  PA3 PB2 WLE_DELAYED WL11_N VDD VSS decoder_row_nand3
XWLGATE12  PA0 PB3 WLE_DELAYED WL12_N VDD VSS decoder_row_nand3
XWLGATE13  PA1 PB3 WLE_DELAYED WL13_N VDD VSS decoder_row_nand3
XWLGATE14  PA2 PB3 WLE_DELAYED WL14_N VDD VSS decoder_row_nand3
XWLGATE15  PA3 PB3 WLE_DELAYED WL15_N VDD VSS decoder_row_nand3
XWLDRIVE0 WL0_N WL0 VDD VSS decoder_wl_driver
XWLDRIVE1 WL1_N WL1 VDD VSS decoder_wl_driver
XWLDRIVE2 WL2_N WL2 VDD VSS decoder_wl_driver
XWLDRIVE3 WL3_N WL3 VDD VSS decoder_wl_driver
XWLDRIVE4 WL4_N WL4 VDD VSS decoder_wl_driver
XWLDRIVE5 WL5_N WL5 VDD VSS decoder_wl_driver
XWLDRIVE6 WL6_N WL6 VDD VSS decoder_wl_driver
XWLDRIVE7 WL7_N WL7 VDD VSS decoder_wl_driver
XWLDRIVE8 WL8_N WL8 VDD VSS decoder_wl_driver
XWLDRIVE9 WL9_N WL9 VDD VSS decoder_wl_driver
XWLDRIVE10 WL10_N WL10 VDD VSS decoder_wl_driver
XWLDRIVE11 WL11_N WL11 VDD VSS decoder_wl_driver
XWLDRIVE12 WL12_N WL12 VDD VSS decoder_wl_driver
XWLDRIVE13 WL13_N WL13 VDD VSS decoder_wl_driver
XWLDRIVE14 WL14_N WL14 VDD VSS decoder_wl_driver
XWLDRIVE15 WL15_N WL15 VDD VSS decoder_wl_driver

* WWL rows
XWWLGATE0  PA0 PB0 WWLE_DELAYED WWL0_N VDD VSS decoder_row_nand3
XWWLGATE1  PA1 PB0 WWLE_DELAYED WWL1_N VDD VSS decoder_row_nand3
XWWLGATE2  PA2 PB0 WWLE_DELAYED WWL2_N VDD VSS decoder_row_nand3
XWWLGATE3  PA3 PB0 WWLE_DELAYED WWL3_N VDD VSS decoder_row_nand3
XWWLGATE4  PA0 PB1 WWLE_DELAYED WWL4_N VDD VSS decoder_row_nand3
XWWLGATE5  PA1 PB1 WWLE_DELAYED WWL5_N VDD VSS decoder_row_nand3
XWWLGATE6  PA2 PB1 WWLE_DELAYED WWL6_N VDD VSS decoder_row_nand3
XWWLGATE7  PA3 PB1 WWLE_DELAYED WWL7_N VDD VSS decoder_row_nand3
XWWLGATE8  PA0 PB2 WWLE_DELAYED WWL8_N VDD VSS decoder_row_nand3
XWWLGATE9  PA1 PB2 WWLE_DELAYED WWL9_N VDD VSS decoder_row_nand3
XWWLGATE10  PA2 PB2 WWLE_DELAYED WWL10_N VDD VSS decoder_row_nand3
XWWLGATE11  PA3 PB2 WWLE_DELAYED WWL11_N VDD VSS decoder_row_nand3
XWWLGATE12  PA0 PB3 WWLE_DELAYED WWL12_N VDD VSS decoder_row_nand3
XWWLGATE13  PA1 PB3 WWLE_DELAYED WWL13_N VDD VSS decoder_row_nand3
XWWLGATE14  PA2 PB3 WWLE_DELAYED WWL14_N VDD VSS decoder_row_nand3
XWWLGATE15  PA3 PB3 WWLE_DELAYED WWL15_N VDD VSS decoder_row_nand3
XWWLDRIVE0 WWL0_N WWL0 VDD VSS decoder_wwl_driver
XWWLDRIVE1 WWL1_N WWL1 VDD VSS decoder_wwl_driver
XWWLDRIVE2 WWL2_N WWL2 VDD VSS decoder_wwl_driver
XWWLDRIVE3 WWL3_N WWL3 VDD VSS decoder_wwl_driver
XWWLDRIVE4 WWL4_N WWL4 VDD VSS decoder_wwl_driver
XWWLDRIVE5 WWL5_N WWL5 VDD VSS decoder_wwl_driver
XWWLDRIVE6 WWL6_N WWL6 VDD VSS decoder_wwl_driver
XWWLDRIVE7 WWL7_N WWL7 VDD VSS decoder_wwl_driver
XWWLDRIVE8 WWL8_N WWL8 VDD VSS decoder_wwl_driver
XWWLDRIVE9 WWL9_N WWL9 VDD VSS decoder_wwl_driver
XWWLDRIVE10 WWL10_N WWL10 VDD VSS decoder_wwl_driver
XWWLDRIVE11 WWL11_N WWL11 VDD VSS decoder_wwl_driver
XWWLDRIVE12 WWL12_N WWL12 VDD VSS decoder_wwl_driver
XWWLDRIVE13 WWL13_N WWL13 VDD VSS decoder_wwl_driver
XWWLDRIVE14 WWL14_N WWL14 VDD VSS decoder_wwl_driver
XWWLDRIVE15 WWL15_N WWL15 VDD VSS decoder_wwl_driver
.ends row_decoder
