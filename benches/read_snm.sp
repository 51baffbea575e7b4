* ============================================================================
* read_snm.sp  Read butterfly of two opened ST-2 halves
* ============================================================================
.include $ROOT/cells/st2_half.sp

* Halves with the loop opened
XL BL IN_L OUT_L WL WWL VDD VSS st2_half
XR BR IN_R OUT_R WL WWL VDD VSS st2_half

* Supplies and read bias
VDD  VDD  0   {vdd}
VSS  VSS  0   0
RBL  BL   VDD 100
RBR  BR   VDD 100
RWL  WL   VDD 1k
RWWL WWL  VSS 1k

* Common input sweep
VIN  IN   VSS 0
RINL IN   IN_L 1k
RINR IN   IN_R 1k

* The bitline feed is 100 ohm so the read current lowers BL by only a few mV.
* A clamped bitline is the worst case of read disturbance.
.dc VIN 0 {vdd} {vdd/900}
.save v(out_l) v(out_r)

.control
set num_threads=1
run
wrdata read_left.txt v(out_l)
wrdata read_right.txt v(out_r)
.endc
.end
