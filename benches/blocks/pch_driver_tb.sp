precharge driver testbench
* ============================================================================
* pch_driver_tb.sp  Precharge driver gating and bitline recovery
* ============================================================================
.include $ROOT/cells/st2_half.sp
.include $ROOT/cells/st2_cell.sp
.include $ROOT/cells/precharge.sp
.include $ROOT/cells/pch_driver.sp
.include $ROOT/cells/write_driver.sp
.include $ROOT/cells/sense_amp.sp
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}

* access ends at 2 ns with the replica still high until 4 ns, next access at 15 ns
VPCH PCH_SOURCE 0 PWL(0n 0 2n 0 2.1n {vdd} 15n {vdd} 15.1n 0 27n 0 27.1n {vdd})
VRWL RWL_SOURCE 0 PWL(0n 0 4n 0 4.1n {vdd} 16.5n {vdd} 16.6n 0 29n 0 29.1n {vdd})
XBUFPCH PCH     PCH_SOURCE VDD 0 sg13g2_buf_2
XBUFRWL RWL_LOW RWL_SOURCE VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Driver and precharge row
* ----------------------------------------------------------------------------
XDUT PCH RWL_LOW PCH_N VDD 0 pch_driver
CW_PCH_N PCH_N 0 6.4f

XPRE0  BL0 BR0 PCH_N VDD precharge
XPRE1  BL1 BR1 PCH_N VDD precharge
XPRE2  BL2 BR2 PCH_N VDD precharge
XPRE3  BL3 BR3 PCH_N VDD precharge
XPRE4  BL4 BR4 PCH_N VDD precharge
XPRE5  BL5 BR5 PCH_N VDD precharge
XPRE6  BL6 BR6 PCH_N VDD precharge
XPRE7  BL7 BR7 PCH_N VDD precharge
XPRE8  BL8 BR8 PCH_N VDD precharge
XPRE9  BL9 BR9 PCH_N VDD precharge
XPRE10 BL10 BR10 PCH_N VDD precharge
XPRE11 BL11 BR11 PCH_N VDD precharge
XPRE12 BL12 BR12 PCH_N VDD precharge
XPRE13 BL13 BR13 PCH_N VDD precharge
XPRE14 BL14 BR14 PCH_N VDD precharge
XPRE15 BL15 BR15 PCH_N VDD precharge

* column 0 carries its full bitline load, the others their wire only
XCELL0  BL0 BR0 0 0 VDD 0 st2_cell
XCELL1  BL0 BR0 0 0 VDD 0 st2_cell
XCELL2  BL0 BR0 0 0 VDD 0 st2_cell
XCELL3  BL0 BR0 0 0 VDD 0 st2_cell
XCELL4  BL0 BR0 0 0 VDD 0 st2_cell
XCELL5  BL0 BR0 0 0 VDD 0 st2_cell
XCELL6  BL0 BR0 0 0 VDD 0 st2_cell
XCELL7  BL0 BR0 0 0 VDD 0 st2_cell
XCELL8  BL0 BR0 0 0 VDD 0 st2_cell
XCELL9  BL0 BR0 0 0 VDD 0 st2_cell
XCELL10 BL0 BR0 0 0 VDD 0 st2_cell
XCELL11 BL0 BR0 0 0 VDD 0 st2_cell
XCELL12 BL0 BR0 0 0 VDD 0 st2_cell
XCELL13 BL0 BR0 0 0 VDD 0 st2_cell
XCELL14 BL0 BR0 0 0 VDD 0 st2_cell
XCELL15 BL0 BR0 0 0 VDD 0 st2_cell
XWD0 0 0 VDD BL0 BR0 VDD 0 write_driver
XSA0 BL0 BR0 0 OUTP0 OUTN0 VDD 0 sense_amp
CW_BL0  BL0 0 3.2f
CW_BR0  BR0 0 3.2f
CW_BL1  BL1 0 3.2f
CW_BR1  BR1 0 3.2f
CW_BL2  BL2 0 3.2f
CW_BR2  BR2 0 3.2f
CW_BL3  BL3 0 3.2f
CW_BR3  BR3 0 3.2f
CW_BL4  BL4 0 3.2f
CW_BR4  BR4 0 3.2f
CW_BL5  BL5 0 3.2f
CW_BR5  BR5 0 3.2f
CW_BL6  BL6 0 3.2f
CW_BR6  BR6 0 3.2f
CW_BL7  BL7 0 3.2f
CW_BR7  BR7 0 3.2f
CW_BL8  BL8 0 3.2f
CW_BR8  BR8 0 3.2f
CW_BL9  BL9 0 3.2f
CW_BR9  BR9 0 3.2f
CW_BL10 BL10 0 3.2f
CW_BR10 BR10 0 3.2f
CW_BL11 BL11 0 3.2f
CW_BR11 BR11 0 3.2f
CW_BL12 BL12 0 3.2f
CW_BR12 BR12 0 3.2f
CW_BL13 BL13 0 3.2f
CW_BR13 BR13 0 3.2f
CW_BL14 BL14 0 3.2f
CW_BR14 BR14 0 3.2f
CW_BL15 BL15 0 3.2f
CW_BR15 BR15 0 3.2f

* bitline left low by a write
.ic v(BL0)=0 v(BR0)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(VDD) v(PCH) v(RWL_LOW) v(PCH_N) v(BL0)
.tran 100p 32n

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let half = supply/2
let high = 0.9*supply
let full = supply - 0.01
let failed = 0

let on_delay = -1
let release = -1
let recovery = -1
meas tran on_delay trig v(rwl_low) val=$&half rise=1 targ v(pch_n) val=$&half fall=1
meas tran release trig v(pch) val=$&half fall=1 targ v(pch_n) val=$&half rise=1
meas tran recovery trig v(pch_n) val=$&high fall=1 targ v(bl0) val=$&full rise=1
if on_delay < 0 or release < 0 or recovery < 0
  let failed = failed + 1
end

* PCH_N must hold while PCH is high and the replica is still up
let waiting = (time ge 2.5e-9) * (time le 4e-9)
let waiting = waiting + ((time ge 27.5e-9) * (time le 29e-9))
let dip = supply - vecmin(v(pch_n) + supply*(1 - waiting))

if failed > 0
  echo error: $&failed measures failed
else
  let pch_on_ns = on_delay*1e9
  let pch_release_ns = release*1e9
  let bitline_recovery_ns = recovery*1e9
  let pch_n_dip_mv = dip*1e3
  echo pch_on_ns = $&pch_on_ns
  echo pch_release_ns = $&pch_release_ns
  echo bitline_recovery_ns = $&bitline_recovery_ns
  echo pch_n_dip_mv = $&pch_n_dip_mv
end
.endc
.end
