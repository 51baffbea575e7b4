sense amplifier decision delay
* ============================================================================
* sense_amp_delay.sp  Extracted StrongARM deciding 100 mV both ways
* ============================================================================
.include $ROOT/cells/sr_latch.sp
.option method=gear reltol=1e-4
.param split=0.1

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* BR falls by the split before SAE at 8 ns, then BL before SAE at 18 ns.
* Bitlines return to VDD after each SAE fall, as under precharge.
VDD      VDD          0 {vdd}
VBL      BL_SOURCE    0 PWL(0 {vdd} 15n {vdd} 17n {vdd-split} 23n {vdd-split} 24n {vdd})
VBR      BR_SOURCE    0 PWL(0 {vdd} 5n {vdd} 7n {vdd-split} 13n {vdd-split} 14n {vdd})
VSAE     SAE_SOURCE   0 PWL(0 0 8n 0 8.1n {vdd} 12.5n {vdd} 12.6n 0 18n 0 18.1n {vdd} 22.5n {vdd} 22.6n 0)

RBL      BL_SOURCE    BL  1k
RBR      BR_SOURCE    BR  1k
XBUFSAE  SAE    SAE_SOURCE  VDD 0 sg13g2_buf_2

* Bitline load of a column, 16 cells and wire
CBL      BL 0 12f
CBR      BR 0 12f

* ----------------------------------------------------------------------------
* Sense amplifier and its latch
* ----------------------------------------------------------------------------
XDUT     BL BR SAE OUTP OUTN VDD 0 sense_amp
XLATCH   OUTN OUTP Q VDD 0 sr_latch
XBUFQ    QOUT Q VDD 0 sg13g2_buf_2

.save v(VDD) v(SAE) v(OUTP) v(OUTN)
.tran 10p 25n

.control
set num_threads=1
run

meas tran supply find v(VDD) at=1n
let half  = supply/2
let tenth = supply/10

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* The loser dips below VDD/2 at ss before it recovers, so the direction is
* taken from both outputs at the end of each SAE pulse, not from a crossing.
meas tran one_ns     trig v(SAE) val=$&half rise=1 targ v(OUTN) val=$&half fall=1
meas tran zero_ns    trig v(SAE) val=$&half rise=2 targ v(OUTP) val=$&half fall=1 td=15n
meas tran one_low    find v(OUTN) at=12.4n
meas tran one_high   find v(OUTP) at=12.4n
meas tran zero_low   find v(OUTP) at=22.4n
meas tran zero_high  find v(OUTN) at=22.4n

let right_way = (one_low lt tenth) and (zero_low lt tenth) and (one_high gt supply-tenth) and (zero_high gt supply-tenth)
if right_way
  let sae_to_output_ns = max(one_ns, zero_ns)*1e9
  print sae_to_output_ns
else
  echo "a decision went the wrong way"
end
.endc
.end
