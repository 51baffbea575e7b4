* ============================================================================
* precharge.sp  Bitline precharge and equalize for one column
* ============================================================================
.subckt precharge BL BR PCH_N VDD
XPL BL PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.20u  ; 26 uA at ss -40C 0.9V restores ~20 fF in 5 ns; L 0.20 cuts off-current to 0.61 nA at ff 85C 0.7V (tables/mos_lv.csv)
XPR BR PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.20u  ; mirror of XPL
XEQ BL PCH_N BR VDD sg13_lv_pmos w=0.6u l=0.13u  ; equalizer sees no supply across it, so minimum L costs no leakage
.ends precharge
