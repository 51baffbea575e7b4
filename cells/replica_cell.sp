* ============================================================================
* replica_cell.sp  Dummy ST-2 cell of the replica row
* ============================================================================
* Each half's bitline sits at the level that its node stores, as in a write, so
* the access devices load RWWL with their gates but draw no current through it.
* The inputs are tied to the rails, so the cell holds a 1 and a 0 without a
* latch that could power up metastable.
.include st2_half.sp

.subckt replica_cell RWWL VDD VSS
XL VDD VSS ONE  VSS RWWL VDD VSS st2_half
XR VSS VDD ZERO VSS RWWL VDD VSS st2_half
.ends replica_cell
