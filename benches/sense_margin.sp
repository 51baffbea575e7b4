sense margin of one column
* ============================================================================
* sense_margin.sp  Bitline split at SAE against sense amplifier offset
* ============================================================================
.include $ROOT/cells/st2_half.sp
.include $ROOT/cells/st2_cell.sp
.include $ROOT/cells/replica_cell.sp
.include $ROOT/cells/precharge.sp
.include $ROOT/cells/row_decoder.sp
.include $ROOT/cells/sense_timer.sp
.include $ROOT/cells/pch_driver.sp
.include $ROOT/cells/wde_driver.sp
.include $ROOT/cells/write_driver.sp
.include $ROOT/cells/sense_amp.sp
.include $ROOT/cells/sr_latch.sp

* A 1 Tohm shunt on every node keeps the floating stack nodes of the cells
* solvable at -40 C, where the run otherwise stalls. It adds at most 1 pA.
* A relative tolerance of 1e-3 moved SAE by 0.2 ns and the split by 50 mV at
* ss, 1e-4 is within 5 mV of 1e-5. Trapezoidal integration takes a third fewer
* iterations than gear at 1e-4, and its split lay closer to that of gear at
* 1e-5 on 10 of the 11 samples compared (design notes 2.3). A little damping
* of the trapezoidal rule (xmu 0.4 against 0.5) lets an offset decision that
* hangs near the balance point run on, where one sample at sf stopped with
* "timestep too small" on the drawn amplifier's output (design notes 1.45).
.options method=trap reltol=1e-4 rshunt=1e12 klu noopiter xmu=0.4

* Value written into row 0, every other cell holding its complement, and the
* bitlines left floating from their set levels before each offset decision.
* The sign-off rows run the defaults; the other settings are for the block
* study of design notes 2.5.
.param written=1 floating=0

* ----------------------------------------------------------------------------
* Supply and controller outputs
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}

* Write 1 into row 0 from 2 ns and read it from 27 ns, enables high for the
* 12.5 ns CLK-high phase of a 25 ns cycle. WLE reaches the decoder and the
* sense timer through one kit buffer each, because the timer's stays high after
* the read: the replica row stays up, precharge stays off, and every SNE pulse
* from 43 ns fires SAE with every word line low for the offset search.
VPCH    PCH_SOURCE        0 PWL(0n {vdd} 2n {vdd} 2.1n 0 14.5n 0 14.6n {vdd} 27n {vdd} 27.1n 0)
VWLER   WLE_ROW_SOURCE    0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0 27n 0 27.1n {vdd} 39.5n {vdd} 39.6n 0)
VWLET   WLE_TIMER_SOURCE  0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0 27n 0 27.1n {vdd})
VSNE    SNE_SOURCE        0 PWL(0n 0 27n 0 27.1n {vdd} 39.5n {vdd} 39.6n 0
+                               43n 0 43.1n {vdd} 45.5n {vdd} 45.6n 0 48n 0 48.1n {vdd} 50.5n {vdd} 50.6n 0
+                               53n 0 53.1n {vdd} 55.5n {vdd} 55.6n 0 58n 0 58.1n {vdd} 60.5n {vdd} 60.6n 0
+                               63n 0 63.1n {vdd} 65.5n {vdd} 65.6n 0 68n 0 68.1n {vdd} 70.5n {vdd} 70.6n 0
+                               73n 0 73.1n {vdd} 75.5n {vdd} 75.6n 0 78n 0 78.1n {vdd} 80.5n {vdd} 80.6n 0
+                               83n 0 83.1n {vdd} 85.5n {vdd} 85.6n 0 88n 0 88.1n {vdd} 90.5n {vdd} 90.6n 0)
VWRITE  WRITE_SOURCE      0 PWL(0n 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0)
VD      D_SOURCE          0 {vdd*written}
VFLOAT  FLOATING          0 {floating}

XBUFPCH   PCH       PCH_SOURCE        VDD 0 sg13g2_buf_2
XBUFWLER  WLE_ROW   WLE_ROW_SOURCE    VDD 0 sg13g2_buf_2
XBUFWLET  WLE_TIMER WLE_TIMER_SOURCE  VDD 0 sg13g2_buf_2
XBUFSNE   SNE       SNE_SOURCE        VDD 0 sg13g2_buf_2
XBUFWWLE  WWLE      WRITE_SOURCE      VDD 0 sg13g2_buf_2
XBUFWDE   WDE_IN    WRITE_SOURCE      VDD 0 sg13g2_buf_2
XBUFD     D         D_SOURCE          VDD 0 sg13g2_buf_2

* offset source, connected through 1 kohm only after the read
VOFFBL  OFFSET_BL  0 {vdd}
VOFFBR  OFFSET_BR  0 {vdd}
ROFFBL  OFFSET_BL  BL 1e12
ROFFBR  OFFSET_BR  BR 1e12

* ----------------------------------------------------------------------------
* Row path of the decoder, address 0
* ----------------------------------------------------------------------------
* The address is held, so only the enable delays, the row gates and the
* drivers of row 0 switch. The other 15 row gates on each delayed enable are
* gate loads, and the other rows' word lines are held at VSS. The enable lines
* carry the drawn decoder's extracted wire (signoff/rawhide_row_decoder.toml).
XWLEDELAY  WLE_ROW WLE_DELAYED  WLE_LINE  VDD 0 decoder_enable_delay
XWWLEDELAY WWLE    WWLE_DELAYED WWLE_LINE VDD 0 decoder_enable_delay
CW_WLEL    WLE_LINE     0 32.7f
CW_WWLEL   WWLE_LINE    0 35.5f
CW_WLE     WLE_DELAYED  0 45.6f
CW_WWLE    WWLE_DELAYED 0 49.4f
XWLGATE    VDD VDD WLE_DELAYED  WL0_N  VDD 0 decoder_row_nand3
XWWLGATE   VDD VDD WWLE_DELAYED WWL0_N VDD 0 decoder_row_nand3
XWLGATESN  0   WLE_DELAYED  0   0   sg13_lv_nmos w=13.5u l=0.13u ; 15 C inputs, NMOS
XWLGATESP  VDD WLE_DELAYED  VDD VDD sg13_lv_pmos w=7.50u l=0.13u ; 15 C inputs, PMOS
XWWLGATESN 0   WWLE_DELAYED 0   0   sg13_lv_nmos w=13.5u l=0.13u ; as XWLGATESN
XWWLGATESP VDD WWLE_DELAYED VDD VDD sg13_lv_pmos w=7.50u l=0.13u ; as XWLGATESP
XWLDRIVE   WL0_N  WL0  VDD 0 decoder_wl_driver
XWWLDRIVE  WWL0_N WWL0 VDD 0 decoder_wwl_driver
CW_WL0     WL0  0 13.8f
CW_WWL0    WWL0 0 14.3f

* ----------------------------------------------------------------------------
* Loads of the other 15 columns
* ----------------------------------------------------------------------------
* Gate loads only, one device of the summed width for each terminal level:
* NF and AX of the row's cells, the sense amplifiers' tails and resets on SAE,
* the write drivers' enables and the precharge devices.
XNFHIGH    VDD WL0          VDD 0   sg13_lv_nmos w=2.25u l=0.13u ; 15 NF, 1 side
XNFLOW     0   WL0          0   0   sg13_lv_nmos w=2.25u l=0.13u ; 15 NF, 0 side
XAXHIGH    VDD WWL0         VDD 0   sg13_lv_nmos w=4.50u l=0.20u ; 15 AX, 1 side
XAXLOW     0   WWL0         0   0   sg13_lv_nmos w=4.50u l=0.20u ; 15 AX, 0 side
XSATAIL    0   SAE          0   0   sg13_lv_nmos w=7.50u l=0.30u ; 15 tails
XSARESET   VDD SAE          VDD VDD sg13_lv_pmos w=13.5u l=0.13u ; 15 x 4 resets
XWDENABLE  0   WDE          0   0   sg13_lv_nmos w=30.0u l=0.13u ; 15 x 2 NMOS enables
XWDENABLN  VDD WDE_N        VDD VDD sg13_lv_pmos w=18.0u l=0.13u ; 15 x 2 PMOS enables
XPRELOAD   VDD PCH_N        VDD VDD sg13_lv_pmos w=18.0u l=0.20u ; 15 x 2 precharge
XEQLOAD    VDD PCH_N        VDD VDD sg13_lv_pmos w=9.00u l=0.13u ; 15 equalizers

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
XCELL0  BL BR WL0  WWL0  VDD 0 st2_cell
XCELL1  BL BR 0 0 VDD 0 st2_cell
XCELL2  BL BR 0 0 VDD 0 st2_cell
XCELL3  BL BR 0 0 VDD 0 st2_cell
XCELL4  BL BR 0 0 VDD 0 st2_cell
XCELL5  BL BR 0 0 VDD 0 st2_cell
XCELL6  BL BR 0 0 VDD 0 st2_cell
XCELL7  BL BR 0 0 VDD 0 st2_cell
XCELL8  BL BR 0 0 VDD 0 st2_cell
XCELL9  BL BR 0 0 VDD 0 st2_cell
XCELL10 BL BR 0 0 VDD 0 st2_cell
XCELL11 BL BR 0 0 VDD 0 st2_cell
XCELL12 BL BR 0 0 VDD 0 st2_cell
XCELL13 BL BR 0 0 VDD 0 st2_cell
XCELL14 BL BR 0 0 VDD 0 st2_cell
XCELL15 BL BR 0 0 VDD 0 st2_cell
XPRE    BL BR PCH_N VDD precharge
* wiring of the drawn array, largest extracted bitline (sram_array, C only,
* word lines strapped), of it 0.91 fF between BL and BR of the column
CW_BL   BL 0 10.0f
CW_BR   BR 0 10.0f
CW_BLBR BL BR 0.91f

XWD     D WDE WDE_N BL BR VDD 0 write_driver
XSA     BL BR SAE OUTP OUTN VDD 0 sense_amp
XSR     OUTN OUTP Q VDD 0 sr_latch
XBUFQ   QLOAD Q VDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Timer, replica row and enable drivers
* ----------------------------------------------------------------------------
XTIMER  WLE_TIMER SNE RWWL SAE RWL_LOW VDD 0 sense_timer
XREP0   RWWL VDD 0 replica_cell
XREP1   RWWL VDD 0 replica_cell
XREP2   RWWL VDD 0 replica_cell
XREP3   RWWL VDD 0 replica_cell
XREP4   RWWL VDD 0 replica_cell
XREP5   RWWL VDD 0 replica_cell
XREP6   RWWL VDD 0 replica_cell
XREP7   RWWL VDD 0 replica_cell
XREP8   RWWL VDD 0 replica_cell
XREP9   RWWL VDD 0 replica_cell
XREP10  RWWL VDD 0 replica_cell
XREP11  RWWL VDD 0 replica_cell
XREP12  RWWL VDD 0 replica_cell
XREP13  RWWL VDD 0 replica_cell
XREP14  RWWL VDD 0 replica_cell
XREP15  RWWL VDD 0 replica_cell
CW_RWWL RWWL 0 13.0f

XPCH    PCH RWL_LOW PCH_N VDD 0 pch_driver
XWDE    WDE_IN RWL_LOW WDE WDE_N VDD 0 wde_driver

* wire of the column-wide enables over the other 15 columns, 15/16 of the
* drawn strips' extracted lines (the column's own slice brings its share)
CW_SAE   SAE   0 45.1f
CW_WDE   WDE   0 19.4f
CW_WDE_N WDE_N 0 19.8f
CW_PCH_N PCH_N 0 9.8f

* ----------------------------------------------------------------------------
* Stored data
* ----------------------------------------------------------------------------
* Every cell of the column holds the complement of the written value, so the
* read sees the leakage of 15 cells on the bitline that must stay high. The
* output latch starts at that complement, so a read that fails keeps Q there.
.param held={vdd*(1-written)} flipped={vdd*written}
.ic v(xcell0.q)={held}  v(xcell0.qb)={flipped}  v(xcell1.q)={held}  v(xcell1.qb)={flipped}
.ic v(xcell2.q)={held}  v(xcell2.qb)={flipped}  v(xcell3.q)={held}  v(xcell3.qb)={flipped}
.ic v(xcell4.q)={held}  v(xcell4.qb)={flipped}  v(xcell5.q)={held}  v(xcell5.qb)={flipped}
.ic v(xcell6.q)={held}  v(xcell6.qb)={flipped}  v(xcell7.q)={held}  v(xcell7.qb)={flipped}
.ic v(xcell8.q)={held}  v(xcell8.qb)={flipped}  v(xcell9.q)={held}  v(xcell9.qb)={flipped}
.ic v(xcell10.q)={held} v(xcell10.qb)={flipped} v(xcell11.q)={held} v(xcell11.qb)={flipped}
.ic v(xcell12.q)={held} v(xcell12.qb)={flipped} v(xcell13.q)={held} v(xcell13.qb)={flipped}
.ic v(xcell14.q)={held} v(xcell14.qb)={flipped} v(xcell15.q)={held} v(xcell15.qb)={flipped}
.ic v(xsr.state)={held} v(xsr.stateb)={flipped}

.save v(VDD) v(BL) v(BR) v(SAE) v(OUTP) v(OUTN) v(Q) v(WL0) v(D) v(FLOATING)

.control
set num_threads=1
set failed = 0

* ----------------------------------------------------------------------------
* Write and read
* ----------------------------------------------------------------------------
* The run stops after the read, once WL0 is low, to connect the offset source.
* The internal step is capped at 5 ns rather than at the print step, so the
* quiet parts of the cycles take fewer points.
stop when time > 42n
tran 0.5n 91.5n 0 5n
let supply = vecmax(v(vdd))
let half = supply/2
set half_value = $&half

* A measure that fails leaves its vector at -1.
let tsae = -1
let bl_at_sae = -1
let br_at_sae = -1
let q_end = -1
let wl_low = -1
let data_level = -1
let floating_level = -1
meas tran tsae when v(sae)=$&half td=26n rise=1
if tsae > 0
  meas tran bl_at_sae find v(bl) at=$&tsae
  meas tran br_at_sae find v(br) at=$&tsae
end
meas tran q_end find v(q) at=39n
meas tran data_level find v(d) at=10n
meas tran floating_level find v(floating) at=10n
meas tran wl_low when v(wl0)=0.05 td=39.5n fall=1
if tsae < 0 or bl_at_sae < -0.5 or br_at_sae < -0.5
  echo error: SAE never rose in the read, or the bitlines were not found at it
  set failed = 1
end
if q_end < -0.5 or data_level < -0.5 or floating_level < -0.5
  echo error: Q, D or the floating setting was not found
  set failed = 1
end
if wl_low < 0 or wl_low > 42n
  echo error: WL0 was still high when the offset source was connected
  set failed = 1
end
let split = abs(bl_at_sae - br_at_sae)
let common_level = supply - 0.05
let written_one = data_level gt half
let float_lines = floating_level gt 0.5
let wrong = written_one*(q_end lt 0.8*supply) + (1 - written_one)*(q_end gt 0.2*supply)
set split_value = $&split
set common_value = $&common_level
set read_errors = $&wrong

* ----------------------------------------------------------------------------
* Offset search
* ----------------------------------------------------------------------------
* Bisection of the BL - BR difference at which BL starts to win, one SNE
* pulse a step, with the bitlines 50 mV below VDD as halfway through a read.
* Each step is judged by the sign of OUTP - OUTN just before SNE falls, because
* the losing output dips to about half VDD before it recovers. The next
* difference is set right after that sample, while SNE falls, so that its
* settling shares the time points of the reset.
*
* The search bisects the 128 mV bracket down to 4 mV, except that the 32 mV
* step after the first is taken for granted and tested only if the bracket
* still ends on it. That costs one pulse only where the offset lies beyond
* 28 mV. The offset is given as the middle of the last bracket, but the margin
* is taken at the end farther from zero, so the 4 mV step can only lower it.
* Ending at either end of the 128 mV bracket means the offset may lie outside
* it, so no figure is given.
let low = -0.064
let high = 0.064
let presumed = 0
let verifying = 0
let pulses = 0
let searching = 1
alter @roffbl[resistance] = 1e3
alter @roffbr[resistance] = 1e3
let sample_at = 45.4e-9
let stop_at = 45.45e-9
while searching > 0
  if pulses = 0
    let middle = 0
  else
    if high - low > 0.005
      let middle = (low + high)/2
    else
      if presumed = 0
        let searching = 0
      else
        let middle = presumed
        let verifying = 1
      end
    end
  end
  if searching > 0
    let level_bl = $common_value + middle/2
    let level_br = $common_value - middle/2
    if float_lines > 0
      let level_bl = supply - 0.5*(abs(middle) - middle)
      let level_br = supply - 0.5*(abs(middle) + middle)
      alter @roffbl[resistance] = 1e3
      alter @roffbr[resistance] = 1e3
    end
    alter @voffbl[dc] = $&level_bl
    alter @voffbr[dc] = $&level_br
    delete all
    if float_lines > 0
*     set levels, then let the bitlines float 0.2 ns before SNE rises
      let float_at = sample_at - 2.6e-9
      stop when time > $&float_at
      resume
      alter @roffbl[resistance] = 1e12
      alter @roffbr[resistance] = 1e12
      delete all
    end
    stop when time > $&stop_at
    resume
    let outn_end = -1
    let outp_end = -1
    meas tran outn_end find v(outn) at=$&sample_at
    meas tran outp_end find v(outp) at=$&sample_at
    if outn_end < -0.5 or outp_end < -0.5
      set failed = 1
    end
    let bl_wins = outn_end lt outp_end

*   presumed bound disproved: the rest of its side becomes the bracket
    if verifying > 0
      if bl_wins = 1 and presumed < 0
        let high = presumed
        let low = -0.064
      end
      if bl_wins = 0 and presumed > 0
        let low = presumed
        let high = 0.064
      end
      let presumed = 0
      let verifying = 0
    else
      if bl_wins = 1
        let high = middle
        if presumed > 0
          let presumed = 0
        end
      else
        let low = middle
        if presumed < 0
          let presumed = 0
        end
      end
    end

*   32 mV bound presumed after the first step
    if pulses = 0
      if bl_wins = 1
        let low = -0.032
      else
        let high = 0.032
      end
      let presumed = bl_wins*low + (1 - bl_wins)*high
    end

    let pulses = pulses + 1
    let sample_at = sample_at + 5e-9
    let stop_at = stop_at + 5e-9
    if pulses > 9
      let searching = 0
    end
  end
end
if low < -0.0635 or high > 0.0635 or high - low > 0.005
  echo error: the offset lies at or outside the 128 mV bracket
  set failed = 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $failed = 1
  echo error: sense margin not measured
else
  let split_mv = $split_value*1e3
  let offset_mv = (low + high)/2*1e3
  let far_end = abs(low)
  if abs(high) > far_end
    let far_end = abs(high)
  end
  let margin_mv = split_mv - far_end*1e3
  echo split_mv = $&split_mv
  echo offset_mv = $&offset_mv
  echo margin_mv = $&margin_mv
  echo read_errors = $read_errors
end
rusage all
.endc
.end
