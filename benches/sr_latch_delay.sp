Output latch delay and kept-bit disturb
* ============================================================================
* sr_latch_delay.sp  Extracted latch behind a schematic sense amplifier
* ============================================================================
.include $ROOT/cells/sense_amp.sp
.include $ROOT/cells/sr_latch.sp
.option method=gear reltol=1e-4
.ic v(xdut.state)=0 v(xdut.stateb)={vdd}
.param split=0.1 small_split=0.02

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* Reads of 1, 1, 0, 0 with SAE at 8 ns + k x 25 ns. The first read of each
* value changes Q with a 100 mV split, the second keeps it with 20 mV, which
* deepens the dip of the losing output.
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

.save v(VDD) v(OUTP) v(OUTN) v(Q)
.tran 10p 105n

.control
set num_threads=1
run

meas tran supply find v(VDD) at=1n
let half = supply/2

* ----------------------------------------------------------------------------
* Changed bits: the falling sense-amplifier output to Q
* ----------------------------------------------------------------------------
meas tran q_rise trig v(OUTN) val=$&half fall=1 targ v(Q) val=$&half rise=1
meas tran q_fall trig v(OUTP) val=$&half td=55n fall=1 targ v(Q) val=$&half td=55n fall=1
meas tran q_set   find v(Q) at=20n
meas tran q_reset find v(Q) at=70n

* ----------------------------------------------------------------------------
* Kept bits, through SAE fall and the next read
* ----------------------------------------------------------------------------
meas tran q_high_min min v(Q) from=12n to=57.9n
meas tran q_low_max  max v(Q) from=62n to=105n

* ----------------------------------------------------------------------------
* Figures, only once both changed bits reached Q
* ----------------------------------------------------------------------------
if (q_set gt half) & (q_reset lt half)
  let input_to_q_ns = max(q_rise, q_fall)*1e9
  let q_disturb_mv  = max(supply - q_high_min, q_low_max)*1e3
  print input_to_q_ns q_disturb_mv
else
  echo latch did not change: q_set = $&q_set, q_reset = $&q_reset
end
.endc
.end
