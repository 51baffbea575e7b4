* ============================================================================
* sense_amp.sp  StrongARM latch sense amplifier
* ============================================================================
.subckt sense_amp BL BR SAE OUTP OUTN VDD VSS

* tail and input pair
XTAIL    TAIL   SAE  VSS    VSS sg13_lv_nmos w=0.50u l=0.30u  ; weak tail lowers the pair's overdrive, so the latch offset is divided by a larger gain
XINPUTL  DRAINN BL   TAIL   VSS sg13_lv_nmos w=2.00u l=0.30u  ; 0.6 um2 for the pair's share of the offset, gate load about 5 fF on the bitline
XINPUTR  DRAINP BR   TAIL   VSS sg13_lv_nmos w=2.00u l=0.30u  ; matched to XINPUTL

* cross-coupled pair
* The NMOS pair sets most of the offset, because the inputs sit at VDD and the
* pair gives little gain before the latch starts. Its area was raised until
* 30 tt samples gave a 4-sigma offset near 50 mV.
XLATCHNN OUTN   OUTP DRAINN VSS sg13_lv_nmos w=3.00u l=0.30u  ; dominant offset term, area 0.9 um2
XLATCHNP OUTP   OUTN DRAINP VSS sg13_lv_nmos w=3.00u l=0.30u  ; matched to XLATCHNN
XLATCHPN OUTN   OUTP VDD    VDD sg13_lv_pmos w=0.60u l=0.30u  ; restores the losing output, L 0.30 for matching
XLATCHPP OUTP   OUTN VDD    VDD sg13_lv_pmos w=0.60u l=0.30u  ; matched to XLATCHPN

* reset while SAE is low
XRESETN  OUTN   SAE  VDD    VDD sg13_lv_pmos w=0.30u l=0.13u  ; output to VDD within the 12.5 ns low phase
XRESETP  OUTP   SAE  VDD    VDD sg13_lv_pmos w=0.30u l=0.13u  ; matched to XRESETN
XRESETDN DRAINN SAE  VDD    VDD sg13_lv_pmos w=0.15u l=0.13u  ; clears the inner node so no decision is remembered
XRESETDP DRAINP SAE  VDD    VDD sg13_lv_pmos w=0.15u l=0.13u  ; matched to XRESETDN
.ends sense_amp
