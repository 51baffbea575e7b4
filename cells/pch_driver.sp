* ============================================================================
* pch_driver.sp  Precharge enable driver gated by the replica word line
* ============================================================================
.subckt pch_driver PCH RWL_LOW PCH_N VDD VSS

* precharge-on delay
* RWL_LOW also releases WDE after a write, through as many stages as this
* driver has. Two long-channel stages hold precharge off until WDE is low.
XNDL1 RWL_LOW_N RWL_LOW   VSS VSS sg13_lv_nmos w=0.30u l=0.70u  ; L 0.70 adds 0.62 ns to precharge-on at ss, 0.38 ns after WDE falls at ss and 0.21 ns at ff
XPDL1 RWL_LOW_N RWL_LOW   VDD VDD sg13_lv_pmos w=0.60u l=0.70u  ; 2x NMOS
XNDL2 RWL_LATE  RWL_LOW_N VSS VSS sg13_lv_nmos w=0.30u l=0.70u  ; as XNDL1
XPDL2 RWL_LATE  RWL_LOW_N VDD VDD sg13_lv_pmos w=0.60u l=0.70u  ; as XPDL1

* precharge request and word lines low
XNA GATE_N PCH      MID   VSS sg13_lv_nmos w=0.60u l=0.13u  ; stack of 2 into 2 fF, fanout 2 from the kit buffer
XNB MID    RWL_LATE VSS   VSS sg13_lv_nmos w=0.60u l=0.13u  ; as XNA
XPA GATE_N PCH      VDD   VDD sg13_lv_pmos w=0.60u l=0.13u  ; release edge, one device conducts
XPB GATE_N RWL_LATE VDD   VDD sg13_lv_pmos w=0.60u l=0.13u  ; as XPA

* predriver
XNPRE GATE GATE_N VSS     VSS sg13_lv_nmos w=0.60u l=0.13u  ; fanout 5 into the output stage
XPPRE GATE GATE_N VDD     VDD sg13_lv_pmos w=1.20u l=0.13u  ; 2x NMOS, Ion 116/60 uA/um at ss -40C (tables/mos_lv.csv)

* PCH_N line driver
XNOUT PCH_N GATE VSS      VSS sg13_lv_nmos w=2.00u l=0.13u  ; 48 precharge gates and 6.4 fF, about 80 fF, fall near 0.3 ns at ss (tables/inverter_delay.csv)
XPOUT PCH_N GATE VDD      VDD sg13_lv_pmos w=4.00u l=0.13u  ; release must beat the delayed enable by a wide margin
.ends pch_driver
