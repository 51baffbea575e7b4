sense amplifier testbench
* ============================================================================
* sense_amp_tb.sp  StrongARM resolve time with 100 mV of input
* ============================================================================
.include $ROOT/cells/sense_amp.sp
.include $ROOT/cells/sr_latch.sp
.option method=gear reltol=1e-4
.param split=0.1

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* BR falls by the split before SAE at 8 ns, then BL before SAE at 33 ns.
* Bitlines return to VDD after each SAE fall, as under precharge.
VDD      VDD          0 {vdd}
VBL      BL_SOURCE    0 PWL(0 {vdd} 25n {vdd} 27n {vdd-split} 38n {vdd-split} 39n {vdd})
VBR      BR_SOURCE    0 PWL(0 {vdd} 5n {vdd} 7n {vdd-split} 13n {vdd-split} 14n {vdd})
VSAE     SAE_SOURCE   0 PWL(0 0 8n 0 8.1n {vdd} 12.5n {vdd} 12.6n 0 33n 0 33.1n {vdd} 37.5n {vdd} 37.6n 0)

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

.save v(VDD) v(SAE) v(OUTP) v(OUTN) v(BL) v(BR)
.tran 0.1n 45n

.control
set num_threads=1
run

meas tran supply find v(VDD) at=1n
let half  = supply/2
let tenth = supply/10

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
meas tran bl_one     find v(BL) at=8n
meas tran br_one     find v(BR) at=8n
meas tran bl_zero    find v(BL) at=33n
meas tran br_zero    find v(BR) at=33n
meas tran one_half   trig v(SAE) val=$&half rise=1 targ v(OUTN) val=$&half  fall=1
meas tran one_full   trig v(SAE) val=$&half rise=1 targ v(OUTN) val=$&tenth fall=1
meas tran zero_half  trig v(SAE) val=$&half rise=2 targ v(OUTP) val=$&half  fall=1 td=20n
meas tran zero_full  trig v(SAE) val=$&half rise=2 targ v(OUTP) val=$&tenth fall=1 td=20n
meas tran loser_one  min v(OUTP) from=8n  to=12n
meas tran loser_zero min v(OUTN) from=33n to=37n
meas tran outp_one   find v(OUTP) at=12n
meas tran outn_zero  find v(OUTN) at=37n
meas tran reset_outn find v(OUTN) at=24n
meas tran reset_outp find v(OUTP) at=45n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let input_split_mv   = min(bl_one - br_one, br_zero - bl_zero)*1e3
let resolve_one_ns   = one_half*1e9
let resolve_zero_ns  = zero_half*1e9
let resolve_ns       = max(one_half, zero_half)*1e9
let full_swing_ns    = max(one_full, zero_full)*1e9
let loser_dip_v      = min(loser_one, loser_zero)
let loser_settled_v  = min(outp_one, outn_zero)
let reset_level_v    = min(reset_outn, reset_outp)
print input_split_mv resolve_one_ns resolve_zero_ns resolve_ns full_swing_ns
print loser_dip_v loser_settled_v reset_level_v
.endc
.end
