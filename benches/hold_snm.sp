* ============================================================================
* hold_snm.sp  Hold butterfly with bitlines at VDD and at VSS
* ============================================================================
.include $ROOT/cells/st2_half.sp

* Halves with the loop opened
XL BL IN_L OUT_L WL WWL VDD VSS st2_half
XR BR IN_R OUT_R WL WWL VDD VSS st2_half

* Supplies and hold bias
VDD  VDD  0   {vdd}
VSS  VSS  0   0
VBL  BIAS 0   {vdd}
RBL  BL   BIAS 1k
RBR  BR   BIAS 1k
RWL  WL   VSS 1k
RWWL WWL  VSS 1k

* Common input sweep
VIN  IN   VSS 0
RINL IN   IN_L 1k
RINR IN   IN_R 1k

.dc VIN 0 {vdd} {vdd/900}
.save v(out_l) v(out_r)

* Both bitline levels run on the same mismatch sample, and scripts/snm.py
* keeps the smaller margin.
.control
set num_threads=1
run
wrdata hold_vdd_left.txt v(out_l)
wrdata hold_vdd_right.txt v(out_r)
alter vbl dc=0
run
wrdata hold_vss_left.txt v(out_l)
wrdata hold_vss_right.txt v(out_r)
.endc
.end
