SR latch testbench
* ============================================================================
* sr_latch_tb.sp  SR latch behind the StrongARM, kept and changed bits
* ============================================================================
.include $ROOT/cells/sense_amp.sp
.include $ROOT/cells/sr_latch.sp
.option method=gear reltol=1e-4
.ic v(xdut.state)=0 v(xdut.stateb)={vdd}
.param split=0.1 small_split=0.02

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* Reads of 1, 1, 0, 0 with SAE at 8 ns + k x 25 ns. The kept bits are read
* with a small split, which deepens the dip of the losing output.
VDD      VDD          0 {vdd}
VBL      BL_SOURCE    0 PWL(0 {vdd} 55n {vdd} 57n {vdd-split} 73n {vdd-split} 74n {vdd} 80n {vdd} 82n {vdd-small_split} 98n {vdd-small_split} 99n {vdd})
VBR      BR_SOURCE    0 PWL(0 {vdd} 5n {vdd} 7n {vdd-split} 23n {vdd-split} 24n {vdd} 30n {vdd} 32n {vdd-small_split} 48n {vdd-small_split} 49n {vdd})
VSAE     SAE_SOURCE   0 PULSE(0 {vdd} 8n 100p 100p 9.4n 25n)

RBL      BL_SOURCE    BL  1k
RBR      BR_SOURCE    BR  1k
XBUFSAE  SAE    SAE_SOURCE  VDD 0 sg13g2_buf_2

* Bitline load of a column, 16 cells and wire
CBL      BL 0 12f
CBR      BR 0 12f

* ----------------------------------------------------------------------------
* Sense amplifier, latch and output load
* ----------------------------------------------------------------------------
XSA      BL BR SAE OUTP OUTN VDD 0 sense_amp
XDUT     OUTN OUTP Q VDD 0 sr_latch
XBUFQ    QOUT Q VDD 0 sg13g2_buf_2

.save v(VDD) v(SAE) v(OUTP) v(OUTN) v(Q) v(xdut.set) v(xdut.reset)
.tran 10p 105n

.control
set num_threads=1
run

meas tran supply find v(VDD) at=1n
let half = supply/2

* ----------------------------------------------------------------------------
* Changed bits
* ----------------------------------------------------------------------------
meas tran q_rise trig v(SAE) val=$&half rise=1 targ v(Q) val=$&half rise=1
meas tran q_fall trig v(SAE) val=$&half rise=3 targ v(Q) val=$&half fall=1

* ----------------------------------------------------------------------------
* Kept bits, through SAE fall and the next read
* ----------------------------------------------------------------------------
meas tran q_high_min   min v(Q) from=12n to=57.9n
meas tran q_low_max    max v(Q) from=62n to=105n
meas tran outp_dip     min v(OUTP) from=33n to=42n
meas tran outn_dip     min v(OUTN) from=83n to=92n
meas tran reset_peak   max v(xdut.reset) from=33n to=42n
meas tran set_peak     max v(xdut.set) from=83n to=92n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let sae_to_q_rise_ns      = q_rise*1e9
let sae_to_q_fall_ns      = q_fall*1e9
let sae_to_q_ns           = max(q_rise, q_fall)*1e9
let kept_high_dip_mv      = (supply - q_high_min)*1e3
let kept_low_rise_mv      = q_low_max*1e3
let kept_loser_dip_v      = min(outp_dip, outn_dip)
let kept_inverter_peak_v  = max(reset_peak, set_peak)
print sae_to_q_rise_ns sae_to_q_fall_ns sae_to_q_ns
print kept_high_dip_mv kept_low_rise_mv kept_loser_dip_v kept_inverter_peak_v
.endc
.end
