=====================================
rawhide-store design review findings
=====================================

1 Scope
=======

The plan of the macro was read against the specification before design work started, looking for cases that
break it at the worst corner with real loads. A second reading of the plan and the specification added three
cases (C1 to C3). The macro as first landed, every block as first-cut transistors, was then read again with its
CI run on a fresh clone, which added R13 to R18. R19 came from the controller testbench. The signed-off macro
(every row met, the array drawn and extracted, the model, the controller's bench and flow, the datasheet) was
read once more, which added R20 to R28. Each finding below names its failing case, its severity, the fix taken
into the design and the bench or run that covers it. Severity is serious (a wrong bit or a broken row), moderate (a hole in the checks
that could hide a serious fault) or minor.

2 Findings
==========

The table below lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Write of 1 over 0 at ss, 0.9 V, -40 C. Precharge and equalize turned on at a fixed time after the
       enable fell, while the far end of WWL was still high, so the written cell was read through its
       access device like a 6T cell.
     - serious
     - Precharge-on and the release of the write drivers wait for a replica far-end word line in the sense
       timer to fall below 10 % of VDD (RWL_LOW). The enable delay acts on the rising edge only.
     - rows ``precharge_gap`` (pattern, every corner) and ``sequences_precharge_gap``; sense_margin writes the
       opposite value before each read
   * - R2
     - Read of row 4, then write of row 5. The enable reached the row gates before the predecoded address
       had settled, so row 4 got a runt WWL pulse while the drivers carried row 5's data.
     - serious
     - The enable delay copies the address path (buffer, predecoder, predecode wire with eight NAND3 loads)
       and adds two stages.
     - rows ``unselected_rows`` (pattern, every corner) and ``sequences_unselected_rows``
   * - R3
     - Write margin at ss and sf, -40 C, 0.9 V. AX conducts into the 1 node only below VDD less its
       threshold, and a minimum AX has about 28 mV of threshold sigma, so mean less 4 sigma of a minimum cell
       falls far under 100 mV.
     - serious
     - AX is sized against P at ss and sf, -40 C, before anything else, and both write paths are in the
       write_margin bench. The limit is kept. A longer P (0.30 um) and AX (0.20 um) give 279 mV at sf
       (schematic, CI run), so the predicted ceiling did not hold: the second write path adds margin.
     - write_margin rows at every corner
   * - R4
     - Leakage at ff, 85 C, 0.7 V with precharge on. A cell leaks about 1.4 nA through P, AX and NF of its 0
       side, so a widened AX takes the array over 500 nA.
     - serious
     - Retention input RET turns precharge off and lets the bitlines float toward VSS, which removes the AX
       and NF paths of the 0 side. The first cycle after RET falls precharges.
     - leakage row, bench run with precharge off
   * - R5
     - Asynchronous reset after an odd number of writes clears the toggle pair with unequal delays, and the
       XOR makes runt enables that can disturb a stored word.
     - moderate
     - A ready flop, cleared at once by RST_N, gates every enable. The toggle pairs clear synchronously and
       ready returns two cycles after RST_N rises.
     - ``ctrl_bench`` case R5 (reset after odd numbers of writes and reads, with the clock running and
       stopped, and in the high phase of a write; every enable pulse measured) and its reset test (row
       ``ctrl_reset``)
   * - R6
     - Sense margin at sf, -40 C, 0.9 V. No row measures the split at SAE against the sense amplifier
       offset, so a timer that fires too early passes every row.
     - moderate
     - A project bench holds mean less 4 sigma of split less offset to 50 mV at ss, sf and fs. Each sample
       first writes the opposite value into the cell that it reads (the dynamic side of R1).
     - sense_margin rows and goals, 100 samples at ss, sf and fs
   * - R7
     - Read at ss, 0.9 V, 85 C. Near the zero-temperature-coefficient point the slow corner can be slower hot,
       and no corner of the table is slow and hot.
     - moderate
     - A project bench runs one read at ss at -40 C and 85 C against 8 ns.
     - read_timing rows
   * - R8
     - Read at ss, -40 C, 0.9 V. Both StrongARM outputs dip before one regenerates, below a NAND2 trip point,
       so a kept bit glitches on Q. The review estimated the dip at about 0.3 V. The sr_latch_tb bench at ss
       gives 0.43 V with a 20 mV split (design notes 1.28), as cells/sr_latch.sp states.
     - minor
     - The SR latch takes the outputs through low-trip inverters. Access is timed on expected transitions.
     - row ``q_transitions``; pattern prints ``kept_q_dip_mv``
   * - R9
     - Read of a 0. With P off no current flows in N1, so the 0 node sits at the NF to N2 divider and carries
       the whole read disturbance. Upsizing NF for read current lowers read SNM.
     - minor
     - NF against N2 is sized on the read SNM bench.
     - read_snm rows
   * - R10
     - The cosimulated controller has no flip-flop delay, so the access time leaves out clock to output.
     - minor
     - The synthesized controller is simulated as kit-cell transistors from CLK to each enable (ctrl_delay),
       and its read start replaces the 0.5 ns reserve in every access time where it is larger (1.612 ns at ss,
       0.5 ns kept at ff). tables/controller_delay.csv holds it for every point of the macro benches.
     - ctrl_delay at every corner; rows ``controller_table``; pattern, sequences and read_timing
       ``access_ns``; model_check
   * - R11
     - The row driver had 1 ns in the block table and 0.7 ns in the access split.
     - minor
     - The split gives 1 ns to the row driver, taken from the split and timer margin.
     - pattern: ``access_ns``
   * - R12
     - A planted slip inside a block moves the model and the transistors together, so model_check does not
       catch it.
     - note
     - The fault that must move a model figure is placed where the block simulations and the assembled macro
       differ, such as a top-level connection.
     - fault ``sense_enable_from_rwl_low`` on the row ``model_access`` (design notes 8.5)
   * - C1
     - RET rises in the high phase of a write that was sampled with RET low. The enables fall at once, WWL
       never rises or gives a runt pulse, and the word keeps old or mixed data through retention.
     - serious
     - RET blocks new accesses at once but ends a running access only at its CLK fall. CLK must stop low in
       retention.
     - controller block bench (benches/blocks/controller_tb.sp); ``ctrl_bench`` case C1 (RET 5 ns into the
       high phase of a write, retention at 0.7 V, every word read back). Since R13, RET reaches nothing before
       its two synchroniser flops, so it cannot end an enable.
   * - C2
     - The read access row counts from the clock edge, but the cosimulated controller has no clock-to-enable
       delay, so a macro 0.3 ns over 8 ns could pass.
     - serious
     - ``access_ns`` adds 0.5 ns of controller clock to enable to the simulated clock to Q before it is judged,
       until the synthesized controller is measured at the same corner.
     - pattern: ``access_ns`` and ``clk_to_q_ns``; tests/test_pattern_check.py
   * - C3
     - A NAND2 SR latch after the low-trip inverters sees 0 on both inputs whenever SAE is low, so Q is lost at
       every CLK fall, and a compare in the high phase would not notice.
     - serious
     - The latch is NOR2 after the inverters, so both inputs low holds. The pattern bench compares Q 0.3 ns
       before the next CLK rise, and again after an idle cycle.
     - pattern: ``bit_errors``; sr_latch block bench
   * - R13
     - RET rises inside the setup and hold window of the CLK edge of a write that changes all four address
       bits. RET went straight into the acceptance logic, so the write enable could toggle while part of the
       address register kept its old value, and the data landed in a third row just before retention.
     - serious
     - RET passes two flops clocked by CLK, cleared by RST_N, before it gates acceptance and precharge. An
       access accepted at the edge where the synchronised RET rises started on precharged bitlines and runs to
       its clock fall; precharge then stays off. The edge at which it falls accepts nothing, so the first
       access after retention follows a full precharge cycle. The RET timing is in the README's port table.
     - controller block bench: write at 305 ns with RET 100 ps before its edge and all four address bits
       changing (``ret_at_edge_address`` = 5, full ``ret_at_edge_wwle_ns``); ``ctrl_bench`` case R13 (RET rising
       and falling from 100 ps before to 100 ps after an edge, and at the edge itself, every word read back)
   * - R14
     - The figures that cover R1, R2 and R8 were printed by the pattern bench but gated nothing, and the
       smallest precharge gap was already 0.27 ns at ff with nominal devices.
     - moderate
     - Project rows on the pattern bench at every corner and at 0.9 V: precharge gap at least 0.1 ns, every
       unselected WL and WWL below 10 % of VDD (``unselected_peak_pct``), no missing Q transition.
     - rows ``precharge_gap``, ``unselected_rows``, ``q_transitions`` and their 0.9 V twins
   * - R15
     - The replica row in the sense timer carried a fixed 6.4 fF wire load, while the real word lines carry
       their drawn capacitance (the WWL gate load alone is about 31 fF). Once drawn, the replica would no longer
       track the rows that it times, and the precharge gap and the split at SAE would both shrink.
     - moderate
     - The replica row is a row of the array (16 replica cells on RWWL at its far edge), driven and detected by
       the sense timer, so it gets the same wiring as the rows that it times.
     - pattern, sequences, read_timing and supply_current rows, all on the extracted array with the replica row
       drawn at its far edge
   * - R16
     - Retention was never entered on the macro: RET was tied low in both macro benches, and the leakage bench
       is the array alone with precharge held off.
     - serious
     - The sequences bench raises RET, stops CLK, ramps VDD to 0.7 V and back over 3 us, lowers RET and reads
       every word at ss and ff.
     - rows ``sequences``, ``sequences_transitions``, ``retention_access``
   * - R17
     - Several sizing comments were wrong: the replica fall ratio, the WWL gate load, the sense amplifier load on
       SAE, the WDE load, and the path of the AX off-current, which in a checkerboard column runs from the
       1-side AX of some cells through the 0-side AX of others (about 60 % of the array leakage).
     - minor
     - The comments and the leakage budget in the design notes are corrected.
     - cells/ comments; design notes section 3
   * - R18
     - The pattern never read a row right after writing the opposite value into it, and never wrote right after
       a read of another row.
     - minor
     - The sequences bench writes the opposite value into rows 5 and 10 and reads each in the next cycle, and
       writes row 4 right after a read of row 3.
     - row ``sequences``
   * - R19
     - RST_N asserted in retention, with CLK stopped and RET high. Reset clears the RET synchroniser, so
       precharge turns on at once and the bitlines are pulled to VDD. The data is kept, but the array leaks
       with precharge on, which the leakage row does not cover. Found while the controller testbench was
       written.
     - minor
     - None in the logic, because a precharge cut-off taken from RET directly while ready is low races the
       synchroniser as ready returns. The datasheet and README state that RST_N should stay high in
       retention.
     - none; the controller testbench does not flag it
   * - R20
     - WL, WWL and RWWL are silicided poly across 56 um (about 3 kohm and 2 kohm), driven from one end, and the
       capacitance-only extraction makes near and far end one node, so the precharge-gap rows and the sense
       timer's detector claim the far end but see the near end.
     - moderate
     - Every word line is strapped in Metal3 with contacts at both ends and in mid-array. The far-end lag
       computed from the kit's sheet resistances and the extracted capacitance fell from 38 to 48 ps to under
       3 ps (7 ps with worst-case resistance at 85 C). RWWL is labelled at its far end too, as the same port,
       because lvs takes no two port names on one net; the detector is to be wired to the far label when the
       control blocks are drawn.
     - design notes section 3 (lag before and after); rawhide_array drc and lvs; precharge-gap rows on the
       strapped array
   * - R21
     - The model's read and hold failure supplies (82 and 75 mV at tt) were where the butterflies of nominal
       devices close, its read cut-off in practice was the fitted threshold of the enable stage (0.61 V),
       shaped by the bridges' 100 ps edges, and it had no write boundary. A user lowering VDD to 0.3 V in
       retention was told that the data is kept.
     - serious
     - The read, hold and write failure supplies are the supplies at which mean less 4 sigma of 100 mismatch
       samples reaches zero, drawn with the rows' seeds on the rows' benches at each corner. A write below
       ``write_fail_v`` stores an unknown word. The enable stage is fitted from the WLE buffer's input, and
       the bridge's fixed 81 ps is carried apart.
     - characterize and model_check benches (rows ``model_read_fail``, ``model_hold_fail``,
       ``model_write_fail`` at tt and ss); tests/cases/model_boundary_tb.sv through tests/test_model.py
   * - R22
     - The datasheet's shortest access time at ff was the slowest bit at ff. An integrator closing hold on Q
       needs the earliest Q change after CLK.
     - moderate
     - pattern_check prints the earliest expected Q crossing over every read and bit (``clk_to_q_min_ns``),
       and the datasheet gives it as the output hold at each corner.
     - rows ``q_hold`` and ``q_hold_0v9`` (recorded); tests/test_pattern_check.py
   * - R23
     - The specification's own-script measurement of LU.b and the wide-metal spacing was declined in this
       table but missing from the pending list.
     - minor
     - Listed in signoff/pending under ``kit_rule_script`` with the reason (section 3).
     - signoff/pending
   * - R24
     - At the start of a write WDE came two stages after its input and the release of PCH_N three stages after
       PCH, and at the end WDE fell after PCH_N turned on, so the precharge devices and the write drivers
       conducted together: 0.08 ns at the start at ss and ff, 0.23 ns (ss) and 0.13 ns (ff) at the end, with up
       to 895 uA for 16 columns at ff (PCH_N below VDD less the precharge PMOS threshold while WDE is above the
       enable NMOS threshold).
     - moderate
     - The write enable driver waits two long-channel stages before it sets WDE, and the precharge driver
       waits two before it turns precharge back on. The gaps are now 0.54 and 0.38 ns at ss and 0.24 and
       0.21 ns at ff (design notes 1.35).
     - rows ``write_precharge_gap`` and ``write_precharge_gap_0v9`` on the pattern bench, every corner;
       write_overlap_tb block bench (gap and crowbar current at ss and ff)
   * - R25
     - The sense-margin offset was found with both bitlines held through 1 kohm at VDD less 50 mV, on the read
       of a 1 only, and without the extracted coupling between BL and BR.
     - minor
     - Both read sides and floating bitlines were measured on 20 samples at ss, sf and fs. Floating moved the
       margin by 4 mV at most, and the read of a 0 has more margin, so the rows keep the read of a 1 with held
       bitlines. The 0.91 fF between BL and BR is in the column load.
     - sense_margin rows; design notes 2.5
   * - R26
     - The StrongARM output dip was 0.42 V at ss in cells/sr_latch.sp and about 0.3 V in R8.
     - minor
     - Measured at 0.43 V (sr_latch_tb at ss, 20 mV split); R8 is corrected.
     - design notes 1.28
   * - R27
     - The sizing comment of the predecode NAND2 called it as strong as the 1.0 um inverter, but two 0.8 um
       devices in series are about one 0.4 um device.
     - minor
     - The comment is corrected. The sizing is kept, because the decoder meets its rows with it (precharge
       gap and unselected word lines at every corner).
     - cells/row_decoder.sp
   * - R28
     - The controller's input setup and hold at 0.9 V were not characterized.
     - minor
     - Measured on the synthesized controller as kit-cell transistors at ss, sf and fs by bisection of each
       input's edge against CLK (design notes 7.4).
     - ctrl_setup_hold block bench, a make target outside CI; datasheet section 4

3 Kit rules measured by the project
===================================

The specification asks for an own-script measurement of two kit rules, the latch-up tie distance (LU.b) and the
wide-metal spacing (M1.e and M2.e). Both are rules of the kit's KLayout deck, which signoff's drc runs on the
drawn array, and the project writes no check that signoff makes. The script is therefore not written, and these
two rules are judged only by the kit's deck.
