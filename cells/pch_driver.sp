* ============================================================================
* pch_driver.sp  Precharge enable driver gated by the replica word line
* ============================================================================
.subckt pch_driver PCH RWL_LOW PCH_N VDD VSS

* precharge request and word lines low
XNA GATE_N PCH     MID    VSS sg13_lv_nmos w=0.60u l=0.13u  ; stack of 2 into 2 fF, fanout 2 from the kit buffer
XNB MID    RWL_LOW VSS    VSS sg13_lv_nmos w=0.60u l=0.13u  ; as XNA
XPA GATE_N PCH     VDD    VDD sg13_lv_pmos w=0.60u l=0.13u  ; release edge, one device conducts
XPB GATE_N RWL_LOW VDD    VDD sg13_lv_pmos w=0.60u l=0.13u  ; as XPA

* predriver
XNPRE GATE GATE_N VSS     VSS sg13_lv_nmos w=0.60u l=0.13u  ; fanout 5 into the output stage
XPPRE GATE GATE_N VDD     VDD sg13_lv_pmos w=1.20u l=0.13u  ; 2x NMOS, Ion 116/60 uA/um at ss -40C (tables/mos_lv.csv)

* PCH_N line driver
XNOUT PCH_N GATE VSS      VSS sg13_lv_nmos w=2.00u l=0.13u  ; 48 precharge gates and 6.4 fF, about 80 fF, fall near 0.3 ns at ss (tables/inverter_delay.csv)
XPOUT PCH_N GATE VDD      VDD sg13_lv_pmos w=4.00u l=0.13u  ; release must beat the delayed enable by a wide margin
.ends pch_driver
