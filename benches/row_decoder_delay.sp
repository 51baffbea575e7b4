row decoder enable to word line
* ============================================================================
* row_decoder_delay.sp  Enable to WL15 and WWL15 with the array's row loads
* ============================================================================
.include $ROOT/cells/st2_half.sp
.include $ROOT/cells/st2_cell.sp
* A 1 Tohm shunt on every node keeps the floating stack nodes of the cells
* solvable at -40 C. It adds at most 1 pA.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supply, address and enables
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}

* Row 15 held; one enable pulse from 1 ns to 5 ns
VADDRESS ADDRESS_SOURCE 0 {vdd}
VENABLE  ENABLE_SOURCE  0 PWL(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)

XBUFA0     A0    ADDRESS_SOURCE VDD 0 sg13g2_buf_2
XBUFA1     A1    ADDRESS_SOURCE VDD 0 sg13g2_buf_2
XBUFA2     A2    ADDRESS_SOURCE VDD 0 sg13g2_buf_2
XBUFA3     A3    ADDRESS_SOURCE VDD 0 sg13g2_buf_2
XBUFWLE    WLE   ENABLE_SOURCE  VDD 0 sg13g2_buf_2
XBUFWWLE   WWLE  ENABLE_SOURCE  VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Decoder and word-line loads
* ----------------------------------------------------------------------------
XDUT A0 A1 A2 A3 WLE WWLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD 0 row_decoder

* Row 15: its 16 cells, bitlines at VDD as if precharged, and the strapped wire
XCELL0   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL1   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL2   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL3   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL4   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL5   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL6   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL7   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL8   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL9   VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL10  VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL11  VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL12  VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL13  VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL14  VDD VDD WL15 WWL15 VDD 0 st2_cell
XCELL15  VDD VDD WL15 WWL15 VDD 0 st2_cell
CWIRE_WL15  WL15  0 13.8f
CWIRE_WWL15 WWL15 0 14.3f

* Other rows: the charge one row of cells drew from 0 to VDD (5.9 fF on WL,
* 13.8 fF on WWL, largest of tt, ss and ff) plus the same wire
CWL0   WL0   0 20f
CWL1   WL1   0 20f
CWL2   WL2   0 20f
CWL3   WL3   0 20f
CWL4   WL4   0 20f
CWL5   WL5   0 20f
CWL6   WL6   0 20f
CWL7   WL7   0 20f
CWL8   WL8   0 20f
CWL9   WL9   0 20f
CWL10  WL10  0 20f
CWL11  WL11  0 20f
CWL12  WL12  0 20f
CWL13  WL13  0 20f
CWL14  WL14  0 20f
CWWL0   WWL0   0 28f
CWWL1   WWL1   0 28f
CWWL2   WWL2   0 28f
CWWL3   WWL3   0 28f
CWWL4   WWL4   0 28f
CWWL5   WWL5   0 28f
CWWL6   WWL6   0 28f
CWWL7   WWL7   0 28f
CWWL8   WWL8   0 28f
CWWL9   WWL9   0 28f
CWWL10  WWL10  0 28f
CWWL11  WWL11  0 28f
CWWL12  WWL12  0 28f
CWWL13  WWL13  0 28f
CWWL14  WWL14  0 28f

* checkerboard, so that no cell starts metastable
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.save v(VDD) v(WLE) v(WWLE)
.save v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7)
.save v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
.save v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7)
.save v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)
.tran 10p 7n

.control
set num_threads=1
run
let supply = vecmax(v(vdd))
let half = supply/2
let high = 0.9*supply

* enable at half VDD to the word line at 90 %
let wl_delay = -1
let wwl_delay = -1
meas tran wl_delay trig v(wle) val=$&half rise=1 targ v(wl15) val=$&high rise=1
meas tran wwl_delay trig v(wwle) val=$&half rise=1 targ v(wwl15) val=$&high rise=1

* highest unselected line over the whole run
let worst_peak = -1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let peak = vecmax(v(wl$row))
  if peak > worst_peak
    let worst_peak = peak
  end
  let peak = vecmax(v(wwl$row))
  if peak > worst_peak
    let worst_peak = peak
  end
end
let unselected_peak_pct = 100*worst_peak/supply
echo unselected_peak_pct = $&unselected_peak_pct

* The figure is withheld, so that the row fails, when a measure or the check fails
let reached = (wl_delay gt 0) * (wwl_delay gt 0)
if reached < 1
  echo a word line never reached 90 % of VDD
else
  if unselected_peak_pct > 10
    echo an unselected word line rose above 10 % of VDD
  else
    let worst = wl_delay
    if wwl_delay > worst
      let worst = wwl_delay
    end
    let enable_to_word_line_ns = worst*1e9
    echo enable_to_word_line_ns = $&enable_to_word_line_ns
  end
end
.endc
.end
