* ============================================================================
* wde_driver.sp  Write driver enable with replica-gated release
* ============================================================================
* WDE is a set-reset hold. WDE_IN sets it, and it is cleared only while
* WDE_IN is low and RWL_LOW is high. RWL_LOW also falls in every read, so it
* must never set WDE on its own.
.subckt wde_driver WDE_IN RWL_LOW WDE WDE_N VDD VSS

* set delay
* WDE_IN rises with the fall of PCH, and PCH_N is released three stages
* later. The set waits two long-channel stages, so the write drivers turn on
* only after the precharge devices are off.
XNDL1 WDE_IN_N WDE_IN   VSS  VSS sg13_lv_nmos w=0.30u l=0.60u  ; L 0.60 adds 0.63 ns to the set at ss, and WDE follows PCH_N by 0.54 ns at ss and 0.24 ns at ff
XPDL1 WDE_IN_N WDE_IN   VDD  VDD sg13_lv_pmos w=0.60u l=0.60u  ; 2x NMOS
XNDL2 WDE_LATE WDE_IN_N VSS  VSS sg13_lv_nmos w=0.30u l=0.60u  ; as XNDL1
XPDL2 WDE_LATE WDE_IN_N VDD  VDD sg13_lv_pmos w=0.60u l=0.60u  ; as XPDL1

* replica word line high
XNRWL RWL_HIGH RWL_LOW VSS  VSS sg13_lv_nmos w=0.30u l=0.13u  ; drives one AOI input
XPRWL RWL_HIGH RWL_LOW VDD  VDD sg13_lv_pmos w=0.60u l=0.13u  ; 2x NMOS

* hold gate, HOLD_N = not (WDE_LATE or (SET and RWL_HIGH))
XNIN  HOLD_N   WDE_LATE VSS  VSS sg13_lv_nmos w=0.60u l=0.13u  ; set path, one device
XNSET HOLD_N   SET      MID  VSS sg13_lv_nmos w=0.60u l=0.13u  ; hold path, stack of 2, only fights leakage
XNRH  MID      RWL_HIGH VSS  VSS sg13_lv_nmos w=0.60u l=0.13u  ; as XNSET
XPSET PMID     SET      VDD  VDD sg13_lv_pmos w=1.20u l=0.13u  ; release path, stack of 2 with XPIN
XPRH  PMID     RWL_HIGH VDD  VDD sg13_lv_pmos w=1.20u l=0.13u  ; as XPSET
XPIN  HOLD_N   WDE_LATE PMID VDD sg13_lv_pmos w=1.20u l=0.13u  ; as XPSET

* feedback
XNFB  SET      HOLD_N   VSS  VSS sg13_lv_nmos w=0.40u l=0.13u  ; hold gate and WDE_N driver, about 10 fF
XPFB  SET      HOLD_N   VDD  VDD sg13_lv_pmos w=0.80u l=0.13u  ; 2x NMOS

* line drivers
XNWDE WDE      HOLD_N   VSS  VSS sg13_lv_nmos w=1.50u l=0.13u  ; 32 tri-state NMOS gates and 6.4 fF, about 70 to 80 fF
XPWDE WDE      HOLD_N   VDD  VDD sg13_lv_pmos w=3.00u l=0.13u  ; 2x NMOS
XNWDN WDE_N    SET      VSS  VSS sg13_lv_nmos w=1.50u l=0.13u  ; 32 tri-state PMOS gates and 6.4 fF
XPWDN WDE_N    SET      VDD  VDD sg13_lv_pmos w=3.00u l=0.13u  ; 2x NMOS
.ends wde_driver
