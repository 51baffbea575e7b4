* ============================================================================
* sense_timer.sp  Replica word line timer for SAE and RWL_LOW
* ============================================================================
* The replica reuses the gates of the decoder and the cell half, so it follows
* every resize of either. ngspice ignores the second copy of a subcircuit
* where rawhide_core.sp loads these files again.
.include st2_half.sp
.include row_decoder.sp

* ----------------------------------------------------------------------------
* Replica row driver
* ----------------------------------------------------------------------------
* The pull-down is a stack of three copies of the WWL driver NMOS, so the
* replica falls about three times slower than a real WWL. Its detector trips
* near half VDD, and by then every real word line is below 10 % of VDD.
.subckt timer_replica_driver IN OUT VDD VSS
XN1 OUT    IN STACK1 VSS sg13_lv_nmos w=0.80u l=0.13u  ; WWL driver NMOS, decoder_wwl_driver
XN2 STACK1 IN STACK2 VSS sg13_lv_nmos w=0.80u l=0.13u  ; as XN1
XN3 STACK2 IN VSS    VSS sg13_lv_nmos w=0.80u l=0.13u  ; as XN1
XP  OUT    IN VDD    VDD sg13_lv_pmos w=2.00u l=0.13u  ; WWL driver PMOS, so the rise matches a real WWL
.ends timer_replica_driver

* ----------------------------------------------------------------------------
* Sense timer
* ----------------------------------------------------------------------------
.subckt sense_timer WLE SNE SAE RWL_LOW VDD VSS

* replica enable delay and its row-gate line
XDELAY   WLE     DELAYED  VDD VSS decoder_enable_delay
CW_DELAYED DELAYED VSS 3.2f
XLOAD1   VSS VSS DELAYED SPARE1  VDD VSS decoder_row_nand3
XLOAD2   VSS VSS DELAYED SPARE2  VDD VSS decoder_row_nand3
XLOAD3   VSS VSS DELAYED SPARE3  VDD VSS decoder_row_nand3
XLOAD4   VSS VSS DELAYED SPARE4  VDD VSS decoder_row_nand3
XLOAD5   VSS VSS DELAYED SPARE5  VDD VSS decoder_row_nand3
XLOAD6   VSS VSS DELAYED SPARE6  VDD VSS decoder_row_nand3
XLOAD7   VSS VSS DELAYED SPARE7  VDD VSS decoder_row_nand3
XLOAD8   VSS VSS DELAYED SPARE8  VDD VSS decoder_row_nand3
XLOAD9   VSS VSS DELAYED SPARE9  VDD VSS decoder_row_nand3
XLOAD10  VSS VSS DELAYED SPARE10 VDD VSS decoder_row_nand3
XLOAD11  VSS VSS DELAYED SPARE11 VDD VSS decoder_row_nand3
XLOAD12  VSS VSS DELAYED SPARE12 VDD VSS decoder_row_nand3
XLOAD13  VSS VSS DELAYED SPARE13 VDD VSS decoder_row_nand3
XLOAD14  VSS VSS DELAYED SPARE14 VDD VSS decoder_row_nand3
XLOAD15  VSS VSS DELAYED SPARE15 VDD VSS decoder_row_nand3

* replica row
* Each half's bitline sits at the level that its node stores, as in a write, so
* the access devices load RWWL with their gates but draw no current through it.
* Each dummy cell is a pair of halves with their inputs tied to the rails, so
* it holds a 1 and a 0 without a latch that could power up metastable.
XGATE    VDD VDD DELAYED RWWL_N  VDD VSS decoder_row_nand3
XDRIVE   RWWL_N  RWWL     VDD VSS timer_replica_driver
CW_RWWL  RWWL    VSS      6.4f
XLEFT0   VDD VSS ONE0   VSS RWWL VDD VSS st2_half
XRIGHT0  VSS VDD ZERO0  VSS RWWL VDD VSS st2_half
XLEFT1   VDD VSS ONE1   VSS RWWL VDD VSS st2_half
XRIGHT1  VSS VDD ZERO1  VSS RWWL VDD VSS st2_half
XLEFT2   VDD VSS ONE2   VSS RWWL VDD VSS st2_half
XRIGHT2  VSS VDD ZERO2  VSS RWWL VDD VSS st2_half
XLEFT3   VDD VSS ONE3   VSS RWWL VDD VSS st2_half
XRIGHT3  VSS VDD ZERO3  VSS RWWL VDD VSS st2_half
XLEFT4   VDD VSS ONE4   VSS RWWL VDD VSS st2_half
XRIGHT4  VSS VDD ZERO4  VSS RWWL VDD VSS st2_half
XLEFT5   VDD VSS ONE5   VSS RWWL VDD VSS st2_half
XRIGHT5  VSS VDD ZERO5  VSS RWWL VDD VSS st2_half
XLEFT6   VDD VSS ONE6   VSS RWWL VDD VSS st2_half
XRIGHT6  VSS VDD ZERO6  VSS RWWL VDD VSS st2_half
XLEFT7   VDD VSS ONE7   VSS RWWL VDD VSS st2_half
XRIGHT7  VSS VDD ZERO7  VSS RWWL VDD VSS st2_half
XLEFT8   VDD VSS ONE8   VSS RWWL VDD VSS st2_half
XRIGHT8  VSS VDD ZERO8  VSS RWWL VDD VSS st2_half
XLEFT9   VDD VSS ONE9   VSS RWWL VDD VSS st2_half
XRIGHT9  VSS VDD ZERO9  VSS RWWL VDD VSS st2_half
XLEFT10  VDD VSS ONE10  VSS RWWL VDD VSS st2_half
XRIGHT10 VSS VDD ZERO10 VSS RWWL VDD VSS st2_half
XLEFT11  VDD VSS ONE11  VSS RWWL VDD VSS st2_half
XRIGHT11 VSS VDD ZERO11 VSS RWWL VDD VSS st2_half
XLEFT12  VDD VSS ONE12  VSS RWWL VDD VSS st2_half
XRIGHT12 VSS VDD ZERO12 VSS RWWL VDD VSS st2_half
XLEFT13  VDD VSS ONE13  VSS RWWL VDD VSS st2_half
XRIGHT13 VSS VDD ZERO13 VSS RWWL VDD VSS st2_half
XLEFT14  VDD VSS ONE14  VSS RWWL VDD VSS st2_half
XRIGHT14 VSS VDD ZERO14 VSS RWWL VDD VSS st2_half
XLEFT15  VDD VSS ONE15  VSS RWWL VDD VSS st2_half
XRIGHT15 VSS VDD ZERO15 VSS RWWL VDD VSS st2_half

* far-end detector
XNDET  DETECT_N RWWL     VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; trip near half VDD, fanout 3
XPDET  DETECT_N RWWL     VDD VDD sg13_lv_pmos w=0.60u l=0.13u  ; 2x NMOS
XNUP   REPLICA_UP DETECT_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; drives RWL_LOW stage and split delay
XPUP   REPLICA_UP DETECT_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; 2x NMOS
XNRWL  RWL_LOW  REPLICA_UP VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; pch_driver and wde_driver inputs, about 5 fF
XPRWL  RWL_LOW  REPLICA_UP VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; 2x NMOS

* bitline split delay
XNSPL1 SPLIT1   REPLICA_UP VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; stage delay sets the split at SAE
XPSPL1 SPLIT1   REPLICA_UP VDD VDD sg13_lv_pmos w=0.60u l=0.13u  ; 2x NMOS
XNSPL2 SPLIT2   SPLIT1     VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; as XNSPL1
XPSPL2 SPLIT2   SPLIT1     VDD VDD sg13_lv_pmos w=0.60u l=0.13u  ; as XPSPL1

* SAE gate, falls with SNE at once
XNSNE  SAE_N    SNE      MIDSAE VSS sg13_lv_nmos w=0.80u l=0.13u  ; stack of 2 into the SAE driver, about 8 fF
XNSPL  MIDSAE   SPLIT2   VSS    VSS sg13_lv_nmos w=0.80u l=0.13u  ; as XNSNE
XPSNE  SAE_N    SNE      VDD    VDD sg13_lv_pmos w=0.80u l=0.13u  ; SAE fall path
XPSPL  SAE_N    SPLIT2   VDD    VDD sg13_lv_pmos w=0.80u l=0.13u  ; as XPSNE
XNSAE  SAE      SAE_N    VSS    VSS sg13_lv_nmos w=1.50u l=0.13u  ; 16 sense amplifiers (tail and resets, 1.9u each) and 6.4 fF, about 50 fF
XPSAE  SAE      SAE_N    VDD    VDD sg13_lv_pmos w=3.00u l=0.13u  ; 2x NMOS
.ends sense_timer
