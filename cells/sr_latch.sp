* ============================================================================
* sr_latch.sp  NOR2 SR latch behind low-trip inverters
* ============================================================================
.subckt sr_latch SN RN Q VDD VSS

* low-trip input inverters
* Both StrongARM outputs dip before one recovers, to about 0.42 V at ss with a
* 20 mV split. The trip is kept below that dip, so a kept bit never sets both
* inverters at once.
XSETP    SET    SN     VDD    VDD sg13_lv_pmos w=0.30u l=0.13u  ; weak pull-up against XSETN keeps the trip below the dip
XSETN    SET    SN     VSS    VSS sg13_lv_nmos w=0.60u l=0.13u  ; strong pull-down for the same reason
XRESETP  RESET  RN     VDD    VDD sg13_lv_pmos w=0.30u l=0.13u  ; matched to XSETP
XRESETN  RESET  RN     VSS    VSS sg13_lv_nmos w=0.60u l=0.13u  ; matched to XSETN

* NOR2 pair, STATE is Q and STATEB its complement
XSTATEPA STATEA RESET  VDD    VDD sg13_lv_pmos w=1.20u l=0.13u  ; series pull-up, raises STATE after a reset
XSTATEPB STATE  STATEB STATEA VDD sg13_lv_pmos w=1.20u l=0.13u  ; series pull-up
XSTATENR STATE  RESET  VSS    VSS sg13_lv_nmos w=0.60u l=0.13u  ; reset pull-down, first step of a 0 read
XSTATENF STATE  STATEB VSS    VSS sg13_lv_nmos w=0.30u l=0.13u  ; feedback pull-down, only holds
XSTBPA   STATEC SET    VDD    VDD sg13_lv_pmos w=1.20u l=0.13u  ; series pull-up, second step of a 0 read
XSTBPB   STATEB STATE  STATEC VDD sg13_lv_pmos w=1.20u l=0.13u  ; series pull-up
XSTBNS   STATEB SET    VSS    VSS sg13_lv_nmos w=0.60u l=0.13u  ; set pull-down, first step of a 1 read
XSTBNF   STATEB STATE  VSS    VSS sg13_lv_nmos w=0.30u l=0.13u  ; feedback pull-down, only holds

* output inverter
XOUTP    Q      STATEB VDD    VDD sg13_lv_pmos w=0.60u l=0.13u  ; one sg13g2_buf_2 input and its wire
XOUTN    Q      STATEB VSS    VSS sg13_lv_nmos w=0.30u l=0.13u  ; half the PMOS width for a mid-rail trip
.ends sr_latch
