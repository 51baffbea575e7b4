* ============================================================================
* st2_cell.sp  Ten-transistor ST-2 Schmitt-trigger bitcell
* ============================================================================
.subckt st2_cell BL BR WL WWL VDD VSS
XL BL QB Q  WL WWL VDD VSS st2_half
XR BR Q  QB WL WWL VDD VSS st2_half
.ends st2_cell
