* ============================================================================
* sense_timer.sp  Replica word line timer for SAE and RWL_LOW
* ============================================================================
* The replica reuses the gates of the decoder, and its row is a row of the
* array, so it follows every resize of either. ngspice ignores the second copy
* of a subcircuit where rawhide_core.sp loads these files again.
.include row_decoder.sp

* ----------------------------------------------------------------------------
* Replica row driver
* ----------------------------------------------------------------------------
* The pull-down is a stack of three copies of the WWL driver NMOS, which is
* 2 to 2.5 times weaker than one, so the replica falls later than a real WWL.
* The detector trips near half VDD. Most of the margin to a real word line
* below 10 % of VDD comes from the gate delays after the detector.
.subckt timer_replica_driver IN OUT VDD VSS
XN1 OUT    IN STACK1 VSS sg13_lv_nmos w=0.80u l=0.13u  ; WWL driver NMOS, decoder_wwl_driver
XN2 STACK1 IN STACK2 VSS sg13_lv_nmos w=0.80u l=0.13u  ; as XN1
XN3 STACK2 IN VSS    VSS sg13_lv_nmos w=0.80u l=0.13u  ; as XN1
XP  OUT    IN VDD    VDD sg13_lv_pmos w=2.00u l=0.13u  ; WWL driver PMOS, so the rise matches a real WWL
.ends timer_replica_driver

* ----------------------------------------------------------------------------
* Sense timer
* ----------------------------------------------------------------------------
.subckt sense_timer WLE SNE RWWL SAE RWL_LOW VDD VSS

* replica enable delay and its row-gate line
* The wire loads are those of the drawn decoder's WLE_LINE and WLE_DELAYED
* (extracted, signoff/rawhide_row_decoder.toml), so the replica row rises with
* a real word line.
XDELAY     WLE     DELAYED  LINE VDD VSS decoder_enable_delay
CW_LINE    LINE    VSS 32.7f
CW_DELAYED DELAYED VSS 45.6f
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

* replica row driver
* RWWL is the replica row at the far edge of the array. The driver output and
* the detector input both connect to it there.
XGATE    VDD VDD DELAYED RWWL_N  VDD VSS decoder_row_nand3
XDRIVE   RWWL_N  RWWL     VDD VSS timer_replica_driver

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
XNSAE  SAE      SAE_N    VSS    VSS sg13_lv_nmos w=1.50u l=0.13u  ; 16 sense amplifiers (tail and resets, 1.4u of gate each) and 6.4 fF, about 50 fF
XPSAE  SAE      SAE_N    VDD    VDD sg13_lv_pmos w=3.00u l=0.13u  ; 2x NMOS
.ends sense_timer
