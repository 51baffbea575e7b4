write enable driver testbench
* ============================================================================
* wde_driver_tb.sp  Write enable set, hold and release
* ============================================================================
.include $ROOT/cells/wde_driver.sp
.include $ROOT/cells/write_driver.sp
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}

* write from 2 ns to 14.5 ns with the replica up from 3.5 ns to 16 ns, then a read
VWDE WDE_SOURCE 0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0)
VRWL RWL_SOURCE 0 PWL(0n {vdd} 3.5n {vdd} 3.6n 0 16n 0 16.1n {vdd} 28.5n {vdd} 28.6n 0 41n 0 41.1n {vdd})
VD   D_SOURCE   0 PWL(0n 0 27n 0 27.1n {vdd})
XBUFWDE WDE_IN  WDE_SOURCE VDD 0 sg13g2_buf_2
XBUFRWL RWL_LOW RWL_SOURCE VDD 0 sg13g2_buf_2
XBUFD   D       D_SOURCE   VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Driver and write drivers
* ----------------------------------------------------------------------------
XDUT WDE_IN RWL_LOW WDE WDE_N VDD 0 wde_driver
CW_WDE   WDE   0 6.4f
CW_WDE_N WDE_N 0 6.4f

XWD0  D WDE WDE_N BL0 BR0 VDD 0 write_driver
XWD1  D WDE WDE_N BL1 BR1 VDD 0 write_driver
XWD2  D WDE WDE_N BL2 BR2 VDD 0 write_driver
XWD3  D WDE WDE_N BL3 BR3 VDD 0 write_driver
XWD4  D WDE WDE_N BL4 BR4 VDD 0 write_driver
XWD5  D WDE WDE_N BL5 BR5 VDD 0 write_driver
XWD6  D WDE WDE_N BL6 BR6 VDD 0 write_driver
XWD7  D WDE WDE_N BL7 BR7 VDD 0 write_driver
XWD8  D WDE WDE_N BL8 BR8 VDD 0 write_driver
XWD9  D WDE WDE_N BL9 BR9 VDD 0 write_driver
XWD10 D WDE WDE_N BL10 BR10 VDD 0 write_driver
XWD11 D WDE WDE_N BL11 BR11 VDD 0 write_driver
XWD12 D WDE WDE_N BL12 BR12 VDD 0 write_driver
XWD13 D WDE WDE_N BL13 BR13 VDD 0 write_driver
XWD14 D WDE WDE_N BL14 BR14 VDD 0 write_driver
XWD15 D WDE WDE_N BL15 BR15 VDD 0 write_driver

* bitlines as their cells, wire, precharge and sense amplifier, about 15 fF
CBL0  BL0 0 15f
CBR0  BR0 0 15f
CBL1  BL1 0 15f
CBR1  BR1 0 15f
CBL2  BL2 0 15f
CBR2  BR2 0 15f
CBL3  BL3 0 15f
CBR3  BR3 0 15f
CBL4  BL4 0 15f
CBR4  BR4 0 15f
CBL5  BL5 0 15f
CBR5  BR5 0 15f
CBL6  BL6 0 15f
CBR6  BR6 0 15f
CBL7  BL7 0 15f
CBR7  BR7 0 15f
CBL8  BL8 0 15f
CBR8  BR8 0 15f
CBL9  BL9 0 15f
CBR9  BR9 0 15f
CBL10 BL10 0 15f
CBR10 BR10 0 15f
CBL11 BL11 0 15f
CBR11 BR11 0 15f
CBL12 BL12 0 15f
CBR12 BR12 0 15f
CBL13 BL13 0 15f
CBR13 BR13 0 15f
CBL14 BL14 0 15f
CBR14 BR14 0 15f
CBL15 BL15 0 15f
CBR15 BR15 0 15f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(VDD) v(WDE_IN) v(RWL_LOW) v(WDE) v(WDE_N)
.tran 100p 45n

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let half = supply/2
let failed = 0

let set = -1
let set_n = -1
let release = -1
let release_n = -1
meas tran set trig v(wde_in) val=$&half rise=1 targ v(wde) val=$&half rise=1
meas tran set_n trig v(wde_in) val=$&half rise=1 targ v(wde_n) val=$&half fall=1
meas tran release trig v(rwl_low) val=$&half rise=1 targ v(wde) val=$&half fall=1
meas tran release_n trig v(rwl_low) val=$&half rise=1 targ v(wde_n) val=$&half rise=1
if set < 0 or set_n < 0 or release < 0 or release_n < 0
  let failed = failed + 1
end

* WDE held after WDE_IN falls, and quiet through the read
let holding = (time ge 15e-9) * (time le 16e-9)
let hold_low = vecmin(v(wde) + supply*(1 - holding))
let reading = (time ge 27e-9)
let read_peak = vecmax(v(wde) * reading)
let read_dip = supply - vecmin(v(wde_n) + supply*(1 - reading))

if failed > 0
  echo error: $&failed measures failed
else
  let wde_set_ns = set*1e9
  let wde_n_set_ns = set_n*1e9
  let wde_release_ns = release*1e9
  let wde_n_release_ns = release_n*1e9
  let wde_hold_min_pct = 100*hold_low/supply
  let wde_read_peak_pct = 100*read_peak/supply
  let wde_n_read_dip_pct = 100*read_dip/supply
  echo wde_set_ns = $&wde_set_ns
  echo wde_n_set_ns = $&wde_n_set_ns
  echo wde_release_ns = $&wde_release_ns
  echo wde_n_release_ns = $&wde_n_release_ns
  echo wde_hold_min_pct = $&wde_hold_min_pct
  echo wde_read_peak_pct = $&wde_read_peak_pct
  echo wde_n_read_dip_pct = $&wde_n_read_dip_pct
end
.endc
.end
