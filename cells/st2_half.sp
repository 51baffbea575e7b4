* ============================================================================
* st2_half.sp  One half of the ST-2 Schmitt-trigger bitcell
* ============================================================================
* Off-currents are at ff, 85 C, 0.7 V and on-currents at ss, -40 C, 0.9 V
* (tables/mos_lv.csv).
.subckt st2_half BL IN OUT WL WWL VDD VSS
XP   OUT IN  VDD VDD sg13_lv_pmos w=0.15u l=0.30u  ; long L halves the pull-up AX fights in a write (6.1 uA against 12.4 uA at 0.13) and its off-current (0.23 nA against 0.45 nA)
XN1  OUT IN  MID VSS sg13_lv_nmos w=0.15u l=0.13u  ; carries no read current, so minimum size
XN2  MID IN  VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; twice NF, holds the read 0 node at the NF to N2 divider; 0.30 um leaks less than 0.15 um (0.36 against 0.39 nA)
XNF  BL  WL  MID VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum, sets the read current and the read disturbance
XAX  BL  WWL OUT VSS sg13_lv_nmos w=0.30u l=0.20u  ; reverse short-channel effect lowers Vth to 0.48 V (0.57 V at 0.13), so AX writes from a higher bitline and its area cuts Vth sigma to 16 mV; its 1.26 nA off-current also runs from bitline to bitline in retention, from the 1-side AX of some cells of a column through the 0-side AX of others, about 60 % of the array leakage in a checkerboard
.ends st2_half
