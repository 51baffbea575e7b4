controller testbench
* ============================================================================
* controller_tb.sp  Cosimulated controller through reset, access and retention
* ============================================================================
.include $ROOT/benches/common/controller.sp
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VDDC VDDC 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Rising edges at 5 ns + k x 25 ns. A write before ready at 30 ns, then: write
* A5, read A3, both strobes A9, write A6 with RET raised in its high phase at
* 135 ns, write A9 and read A10 still accepted while RET passes the two flops,
* three reads blocked (RET falls at 210 ns), read A10, write A5 with RET raised
* 100 ps before its edge while all four address bits change, write A12 cut by
* RST_N at 335 ns, and a read before ready returns.
VCLK    CLK_SOURCE    0 PULSE(0 {vdd} 5n 100p 100p 12.4n 25n)
VRST    RST_N_SOURCE  0 PWL(0 0 2n 0 2.1n {vdd} 335n {vdd} 335.1n 0 340n 0 340.1n {vdd})
VRET    RET_SOURCE    0 PWL(0 0 135n 0 135.1n {vdd} 210n {vdd} 210.1n 0 304.8n 0 304.9n {vdd})
VRD     RD_SOURCE     0 PWL(0 0 72.5n 0 72.6n {vdd} 122.5n {vdd} 122.6n 0 172.5n 0 172.6n {vdd} 297.5n {vdd} 297.6n 0 347.5n 0 347.6n {vdd} 372.5n {vdd} 372.6n 0)
VWR     WR_SOURCE     0 PWL(0 0 22.5n 0 22.6n {vdd} 72.5n {vdd} 72.6n 0 97.5n 0 97.6n {vdd} 172.5n {vdd} 172.6n 0 297.5n 0 297.6n {vdd} 347.5n {vdd} 347.6n 0)
VA0     A0_SOURCE     0 PWL(0 0 47.5n 0 47.6n {vdd} 122.5n {vdd} 122.6n 0 147.5n 0 147.6n {vdd} 172.5n {vdd} 172.6n 0 197.5n 0 197.6n {vdd} 272.5n {vdd} 272.6n 0 297.5n 0 297.6n {vdd} 322.5n {vdd} 322.6n 0)
VA1     A1_SOURCE     0 PWL(0 0 72.5n 0 72.6n {vdd} 97.5n {vdd} 97.6n 0 122.5n 0 122.6n {vdd} 147.5n {vdd} 147.6n 0 172.5n 0 172.6n {vdd} 297.5n {vdd} 297.6n 0)
VA2     A2_SOURCE     0 PWL(0 0 47.5n 0 47.6n {vdd} 72.5n {vdd} 72.6n 0 122.5n 0 122.6n {vdd} 147.5n {vdd} 147.6n 0 297.5n 0 297.6n {vdd} 347.5n {vdd} 347.6n 0)
VA3     A3_SOURCE     0 PWL(0 0 97.5n 0 97.6n {vdd} 122.5n {vdd} 122.6n 0 147.5n 0 147.6n {vdd} 197.5n {vdd} 197.6n 0 272.5n 0 272.6n {vdd} 297.5n {vdd} 297.6n 0 322.5n 0 322.6n {vdd} 347.5n {vdd} 347.6n 0)
VDEVEN  D_EVEN_SOURCE 0 PWL(0 0 47.5n 0 47.6n {vdd} 72.5n {vdd} 72.6n 0 122.5n 0 122.6n {vdd} 147.5n {vdd} 147.6n 0 297.5n 0 297.6n {vdd} 322.5n {vdd} 322.6n 0)
VDODD   D_ODD_SOURCE  0 PWL(0 0 97.5n 0 97.6n {vdd} 122.5n {vdd} 122.6n 0 147.5n 0 147.6n {vdd} 172.5n {vdd} 172.6n 0 322.5n 0 322.6n {vdd} 347.5n {vdd} 347.6n 0)

RCLK    CLK_SOURCE    CLK     1k
RRST    RST_N_SOURCE  RST_N   1k
RRET    RET_SOURCE    RET     1k
RRD     RD_SOURCE     RD      1k
RWR     WR_SOURCE     WR      1k
RA0     A0_SOURCE     A0      1k
RA1     A1_SOURCE     A1      1k
RA2     A2_SOURCE     A2      1k
RA3     A3_SOURCE     A3      1k
RDEVEN  D_EVEN_SOURCE D_EVEN  1k
RDODD   D_ODD_SOURCE  D_ODD   1k

* ----------------------------------------------------------------------------
* Controller and loads
* ----------------------------------------------------------------------------
XCTRL CLK RST_N RET RD WR A0 A1 A2 A3
+ D_EVEN D_ODD D_EVEN D_ODD D_EVEN D_ODD D_EVEN D_ODD D_EVEN D_ODD D_EVEN D_ODD D_EVEN D_ODD D_EVEN D_ODD
+ PCH WLE WWLE WDE SNE QA0 QA1 QA2 QA3
+ QD0 QD1 QD2 QD3 QD4 QD5 QD6 QD7 QD8 QD9 QD10 QD11 QD12 QD13 QD14 QD15
+ VDDC 0 controller

* Each output sees a block input and its wire.
CLPCH   PCH   0 10f
CLWLE   WLE   0 10f
CLWWLE  WWLE  0 10f
CLWDE   WDE   0 10f
CLSNE   SNE   0 10f
CLQA0   QA0   0 10f
CLQA1   QA1   0 10f
CLQA2   QA2   0 10f
CLQA3   QA3   0 10f
CLQD0   QD0   0 10f
CLQD1   QD1   0 10f
CLQD2   QD2   0 10f
CLQD3   QD3   0 10f
CLQD4   QD4   0 10f
CLQD5   QD5   0 10f
CLQD6   QD6   0 10f
CLQD7   QD7   0 10f
CLQD8   QD8   0 10f
CLQD9   QD9   0 10f
CLQD10  QD10  0 10f
CLQD11  QD11  0 10f
CLQD12  QD12  0 10f
CLQD13  QD13  0 10f
CLQD14  QD14  0 10f
CLQD15  QD15  0 10f

.save v(VDDC) v(CLK) v(RET) v(PCH) v(WLE) v(WWLE) v(WDE) v(SNE)
+ v(QA0) v(QA1) v(QA2) v(QA3) v(QD0) v(QD1)
.tran 0.1n 395n

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
meas tran supply find v(VDDC) at=1n
let half = supply/2

* ----------------------------------------------------------------------------
* Write A5 at 55 ns
* ----------------------------------------------------------------------------
meas tran clk_wle   trig v(CLK)  val=$&half rise=3 targ v(WLE)  val=$&half rise=1
meas tran wle_write trig v(WLE)  val=$&half rise=1 targ v(WLE)  val=$&half fall=1
meas tran wwle_write trig v(WWLE) val=$&half rise=1 targ v(WWLE) val=$&half fall=1
meas tran wde_write trig v(WDE)  val=$&half rise=1 targ v(WDE)  val=$&half fall=1
meas tran pch_write trig v(PCH)  val=$&half fall=1 td=50n targ v(PCH)  val=$&half rise=1 td=50n
meas tran sne_write_peak max v(SNE) from=55n to=75n
meas tran qa0_write find v(QA0) at=70n
meas tran qa1_write find v(QA1) at=70n
meas tran qa2_write find v(QA2) at=70n
meas tran qa3_write find v(QA3) at=70n
meas tran qd0_write find v(QD0) at=70n
meas tran qd1_write find v(QD1) at=70n

* ----------------------------------------------------------------------------
* Read A3 at 80 ns, both strobes at 105 ns
* ----------------------------------------------------------------------------
meas tran sne_read  trig v(SNE)  val=$&half rise=1 targ v(SNE)  val=$&half fall=1
meas tran wwle_read_peak max v(WWLE) from=80n to=100n
meas tran qa0_read  find v(QA0) at=95n
meas tran qa1_read  find v(QA1) at=95n
meas tran qa2_read  find v(QA2) at=95n
meas tran qa3_read  find v(QA3) at=95n
meas tran wwle_both trig v(WWLE) val=$&half rise=2 targ v(WWLE) val=$&half fall=2
meas tran sne_both_peak max v(SNE) from=100n to=125n

* ----------------------------------------------------------------------------
* Write A6 at 130 ns, RET raised at 135 ns in its high phase
* ----------------------------------------------------------------------------
meas tran wwle_ret  trig v(WWLE) val=$&half rise=3 targ v(WWLE) val=$&half fall=3
meas tran ret_end   trig v(CLK)  val=$&half fall=6 targ v(WWLE) val=$&half fall=3

* ----------------------------------------------------------------------------
* Write A9 at 155 ns and read A10 at 180 ns, RET not yet through the flops
* ----------------------------------------------------------------------------
meas tran wwle_sync trig v(WWLE) val=$&half rise=4 targ v(WWLE) val=$&half fall=4
meas tran sne_sync  trig v(SNE)  val=$&half rise=2 targ v(SNE)  val=$&half fall=2

* ----------------------------------------------------------------------------
* Retention from 180 ns: no precharge, no access
* ----------------------------------------------------------------------------
meas tran pch_ret_peak   max v(PCH) from=181n to=254n
meas tran wle_ret_peak   max v(WLE) from=195n to=279n
meas tran pch_after_ret  trig v(RET) val=$&half fall=1 targ v(PCH) val=$&half rise=1 td=200n

* ----------------------------------------------------------------------------
* Read A10 at 280 ns, write A5 at 305 ns with RET 100 ps before the edge
* ----------------------------------------------------------------------------
meas tran sne_after_ret  trig v(SNE)  val=$&half rise=3 targ v(SNE)  val=$&half fall=3
meas tran wwle_edge      trig v(WWLE) val=$&half rise=5 targ v(WWLE) val=$&half fall=5
meas tran qa0_edge  find v(QA0) at=315n
meas tran qa1_edge  find v(QA1) at=315n
meas tran qa2_edge  find v(QA2) at=315n
meas tran qa3_edge  find v(QA3) at=315n

* ----------------------------------------------------------------------------
* Write A12 at 330 ns cut by reset, read before ready at 355 ns
* ----------------------------------------------------------------------------
meas tran wwle_reset     trig v(WWLE) val=$&half rise=6 targ v(WWLE) val=$&half fall=6
meas tran wle_early_peak max v(WLE) from=0n to=54n
meas tran wle_reset_peak max v(WLE) from=337n to=395n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let clk_to_wle_ns           = clk_wle*1e9
let write_wle_ns            = wle_write*1e9
let write_wwle_ns           = wwle_write*1e9
let write_wde_ns            = wde_write*1e9
let write_pch_off_ns        = pch_write*1e9
let read_sne_ns             = sne_read*1e9
let both_wwle_ns            = wwle_both*1e9
let retention_write_wwle_ns = wwle_ret*1e9
let retention_write_end_ns  = ret_end*1e9
let synchroniser_write_wwle_ns = wwle_sync*1e9
let synchroniser_read_sne_ns   = sne_sync*1e9
let ret_to_pch_ns           = pch_after_ret*1e9
let read_after_ret_sne_ns   = sne_after_ret*1e9
let ret_at_edge_wwle_ns     = wwle_edge*1e9
let reset_cut_wwle_ns       = wwle_reset*1e9
let write_address   = (qa0_write gt half) + 2*(qa1_write gt half) + 4*(qa2_write gt half) + 8*(qa3_write gt half)
let read_address    = (qa0_read gt half) + 2*(qa1_read gt half) + 4*(qa2_read gt half) + 8*(qa3_read gt half)
let ret_at_edge_address = (qa0_edge gt half) + 2*(qa1_edge gt half) + 4*(qa2_edge gt half) + 8*(qa3_edge gt half)
let write_data_low_bits = (qd0_write gt half) + 2*(qd1_write gt half)
let read_wwle_peak_v        = wwle_read_peak
let write_sne_peak_v        = sne_write_peak
let both_sne_peak_v         = sne_both_peak
let retention_pch_peak_v    = pch_ret_peak
let blocked_wle_peak_v      = wle_ret_peak
let before_ready_wle_peak_v = wle_early_peak
let after_reset_wle_peak_v  = wle_reset_peak
print clk_to_wle_ns write_wle_ns write_wwle_ns write_wde_ns write_pch_off_ns
print read_sne_ns both_wwle_ns retention_write_wwle_ns retention_write_end_ns
print synchroniser_write_wwle_ns synchroniser_read_sne_ns
print ret_to_pch_ns read_after_ret_sne_ns ret_at_edge_wwle_ns reset_cut_wwle_ns
print write_address read_address ret_at_edge_address write_data_low_bits
print read_wwle_peak_v write_sne_peak_v both_sne_peak_v retention_pch_peak_v
print blocked_wle_peak_v before_ready_wle_peak_v after_reset_wle_peak_v
.endc
.end
