sense amplifier offset
* ============================================================================
* sense_amp_offset.sp  StrongARM input offset by bisection
* ============================================================================
.include $ROOT/cells/sense_amp.sp
.include $ROOT/cells/sr_latch.sp
.option method=gear reltol=1e-4
.param difference=0

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* Common mode 50 mV below VDD, as halfway through a read.
VDD      VDD          0 {vdd}
VBL      BL_SOURCE    0 {vdd-0.05+difference/2}
VBR      BR_SOURCE    0 {vdd-0.05-difference/2}
VSAE     SAE_SOURCE   0 PWL(0 0 2n 0 2.1n {vdd})

RBL      BL_SOURCE    BL  1k
RBR      BR_SOURCE    BR  1k
XBUFSAE  SAE    SAE_SOURCE  VDD 0 sg13g2_buf_2

CBL      BL 0 12f
CBR      BR 0 12f

* ----------------------------------------------------------------------------
* Sense amplifier and its latch
* ----------------------------------------------------------------------------
XDUT     BL BR SAE OUTP OUTN VDD 0 sense_amp
XLATCH   OUTN OUTP Q VDD 0 sr_latch

.save v(VDD) v(OUTN)
.tran 0.1n 4n

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bracket
* ----------------------------------------------------------------------------
* The offset is the BL - BR difference at which OUTN starts to win. Both ends
* of the bracket are checked before the bisection trusts them.
set low = -0.1
set high = 0.1
alterparam difference = $high
reset
run
meas tran supply find v(VDD) at=1n
meas tran outn_high find v(OUTN) at=3.5n
let half_level = supply/2
let high_wins = outn_high lt half_level
set half = $&half_level
set high_found = $&high_wins
alterparam difference = $low
reset
run
meas tran outn_low find v(OUTN) at=3.5n
let bracket = $high_found * (outn_low gt $half)
set bracket_found = $&bracket

* ----------------------------------------------------------------------------
* Bisection, 10 steps of the 200 mV bracket
* ----------------------------------------------------------------------------
repeat 10
  let middle = ($low + $high)/2
  set middle_value = $&middle
  alterparam difference = $middle_value
  reset
  run
  meas tran outn_end find v(OUTN) at=3.5n
  if outn_end lt $half
    set high = $middle_value
  else
    set low = $middle_value
  end
  destroy
end

if $bracket_found = 0
  echo "sense_amp_offset: the 200 mV bracket does not contain the offset"
else
  let offset_mv = ($low + $high)/2*1e3
  print offset_mv
end
.endc
.end
