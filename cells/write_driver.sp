* ============================================================================
* write_driver.sp  Tri-state inverter write driver for one column
* ============================================================================
.subckt write_driver D WDE WDE_N BL BR VDD VSS

* data complement
XDINVP   D_N    D      VDD    VDD sg13_lv_pmos w=0.60u l=0.13u  ; two stacks of gate load, 0.13 ns at ss (tables/inverter_delay.csv)
XDINVN   D_N    D      VSS    VSS sg13_lv_nmos w=0.30u l=0.13u  ; half the PMOS width for a mid-rail trip

* BL follows D
XBLPD    BLP    D_N    VDD    VDD sg13_lv_pmos w=0.60u l=0.13u  ; holds the precharged high bitline against the cell's AX and NF
XBLPE    BL     WDE_N  BLP    VDD sg13_lv_pmos w=0.60u l=0.13u  ; enable device at the output, so the off driver adds one drain to the bitline
XBLNE    BL     WDE    BLN    VSS sg13_lv_nmos w=1.00u l=0.13u  ; 105 uA alone at ss -40C 0.9V (tables/mos_lv.csv), about half of it in the stack
XBLND    BLN    D_N    VSS    VSS sg13_lv_nmos w=1.00u l=0.13u  ; same width as XBLNE, bitline to 10 % in 1 ns at ss against the cell's pull-up

* BR follows the complement of D
XBRPD    BRP    D      VDD    VDD sg13_lv_pmos w=0.60u l=0.13u  ; matched to XBLPD
XBRPE    BR     WDE_N  BRP    VDD sg13_lv_pmos w=0.60u l=0.13u  ; matched to XBLPE
XBRNE    BR     WDE    BRN    VSS sg13_lv_nmos w=1.00u l=0.13u  ; matched to XBLNE
XBRND    BRN    D      VSS    VSS sg13_lv_nmos w=1.00u l=0.13u  ; matched to XBLND
.ends write_driver
