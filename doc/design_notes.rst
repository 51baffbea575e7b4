==========================
rawhide-store design notes
==========================

1 Design failures
=================

Each failure met while the first cut was designed is listed below with its cause and fix. Figures are from
the schematic, run with ``signoff sim`` at the corner given.

1.1 Precharge gap searched from CLK fall
----------------------------------------

The pattern measurement first looked for the far-end WWL fall and the precharge-on edge only after the CLK
fall. A precharge that turned on before the CLK fall was then never seen, and the write was reported as having
no precharge edge instead of a negative gap. The known-answer test with precharge 0.6 ns ahead of the word line
showed it. Both edges are now searched from the rising edge of the write cycle, where PCH_N and WWL are both
known to be on their way up.

1.2 Core netlist typed out by a script
--------------------------------------

rawhide_core is sixteen identical columns around the array, so it is typed out by scripts/gen_netlists.py
beside sram_array instead of being written by hand. It is a generated file and says so in its banner.

1.3 Write margin bench stopped at the flip
------------------------------------------

With gear integration and reltol 1e-4, a few of 500 mismatch samples of write_margin stopped with "timestep
too small" at the instant the cell flipped. Trapezoidal integration with the same tolerance ran every sample
with the same trip voltages, so the bench uses it.

1.4 Hold SNM read as zero
-------------------------

scripts/snm.py first reported 0 mV on a good hold butterfly, because the stable point at the rail lay 91 nV
outside the other curve's sweep and no crossing was found there. Curves that come within 1e-5 of the supply
span now count as crossing.

1.5 Sense amplifier offset
--------------------------

The first StrongARM cut had an offset sigma of 33 mV at tt (30 samples, bench sense_amp_offset), and one sample
stopped near metastability. Turning mismatch off one device group at a time showed the cross-coupled NMOS pair
to dominate. Longer, narrow latch devices made it worse by loading the inner nodes. A 3/0.3 latch NMOS pair, a
2/0.3 input pair and a 0.5/0.3 tail gave 12.3 mV (4 sigma 49.3 mV, at the 50 mV target rather than under it).

1.6 SR latch speed
------------------

The first latch took 1.61 ns from SAE to Q at ss (sr_latch_tb). Stronger input inverter PMOS (0.30/0.13) and
NOR2 devices twice as wide gave 1.46 ns with no glitch on a kept bit. This is still over the 0.9 ns given to the
sense amplifier and latch together. Most of it is the StrongARM's slow full swing with the weak tail kept for
offset, and the low-trip inverter, which waits for the output to fall well below VDD/2.

1.7 Cosimulation build
----------------------

``ngspice vlnggen -- --timing`` failed at the link, asking for a timing object that Verilator builds only for a
design with delays. The controller has none, so the option is dropped. vlnggen exits 0 when it fails, so the
make rule checks that the library exists. A d_cosim delay of 1 ps gave "output scheduled with impossible
delay" at start-up, so the delay is 10 ps.

1.8 Row decoder bench step and the stall at -40 C
-------------------------------------------------

The first decoder bench forced a 10 ps maximum step through its print step and took 10.8 minutes at tt. At ss
with real bitcell rows it hit the 30 minute limit, and a 10 ns slice took over 600 s, while the same slice
without cells took 5 s. The cells' stack nodes float with almost no leakage at -40 C and stall the solver. A
1 Tohm shunt on every node (``rshunt=1e12``) fixed it, a full ss run then taking 3.5 minutes. The shunt adds at
most 1 pA a node and is kept to the block benches. In the macro benches it made the controller's kit buffer
stop with "timestep too small" at tt and ss, and the supply_current bench at ss ran without it in 5.4 minutes
with KLU, so the macro benches do not use it.

1.9 Sense timer cell file
-------------------------

signoff reported that sense_timer used subcircuits that its file did not define. The file now includes
row_decoder.sp and st2_half.sp, and ngspice only warns about the repeated definitions in rawhide_core.

1.10 Replica row drew current in every access
---------------------------------------------

The first supply_current run at tt gave 359 uA against 150 uA, while the idle current was 0.09 uA. The replica
row of the sense timer held each dummy half's bitline at VDD, so the access device of every half that stores
0 fought its pull-down whenever the replica word line was high, in every read and write. The bitline of those
halves is now tied to VSS, the level that the node stores.

1.11 Pattern bench run time
---------------------------

The first supply_current run (15 cycles) took 17 minutes of CPU. ngspice's own statistics showed 1,332 time
points for 105 ns with 179 s of 316 s spent factoring a matrix with 127,706 fill-ins. KLU cut that run to 67 s.
The print step of 0.1 ns also capped the internal step, and 0.5 ns brought it to 37 s with the same supply
current to 0.1 %.

1.12 Controller buffer stopped the ff run at 0.9 V
--------------------------------------------------

The pattern bench at ff and 0.9 V stopped 1.2 ns into the run with "timestep too small" at the inner node of
the kit buffer on PCH, twice in the same place, while a 30 ns cut of the same deck ran through. The XSPICE
output bridges drove the buffer gates as ideal ramps. A 100 ohm resistance between each bridge and its buffer,
standing for the output resistance of the controller's flip-flops, let the same run pass the start.

The first try named the new analog nodes after the digital nets of the bridges with a different case (PCH_D
beside pch_d). ngspice folds case, so the two collided, every controller output stayed at 0 and the macro never
left precharge. The analog nodes are now named PCH_R and so on, and the controller block bench passes again.

1.13 Block budgets still over
-----------------------------

Two block figures were over their share of the access budget at ss, 0.9 V, -40 C, while the whole read is well
inside it (section 2 of the README). The enable delay was 1.04 ns against 1.0 ns (row_decoder_tb), and SAE to Q
is 1.46 ns against 0.9 ns for the sense amplifier and latch together (sr_latch_tb). Each was given at most three
attempts. The enable delay now meets its budget, and SAE to Q does not. The sense timer fires with
about four times the split that a 4-sigma weak cell needs at ss (685 mV nominal against about 175 mV). The
sense-margin bench gives the split less the offset at 259 to 442 mV (mean less 4 sigma, ss, sf and fs) against
50 mV, so part of the split could be traded for speed. It has not been, because a smaller split slows the
StrongARM, whose SAE to Q is already over its budget, and the whole read is inside its own.

Every figure below is from the schematic at ss, 0.9 V, -40 C, run with ``signoff sim benches/blocks/blocks.toml
BENCH --corner ss -j 1`` (what ``make block`` runs) or with ``signoff sim signoff/rawhide.toml sense_margin
--corner ss --samples 20 -j 1``. The CPU time of a run was 1.4 to 2.2 s for sr_latch_tb, sense_amp_tb and
sense_amp_offset, 207 to 215 s for row_decoder_tb, 908 to 1,046 s for sense_timer_tb and 426 to 492 s for the
20 samples of sense_margin. supply_current ran at tt with ``signoff sim signoff/rawhide.toml supply_current
--corner tt -j 1`` (schematic array, 356 and 362 s). Twenty samples give the offset sigma to about 16 %, so only large moves of it
count.

**Enable delay.** The rising enable crosses the copy of the address path in 0.59 ns and the NAND2 and driver
behind it in 0.45 ns (a scratch copy of row_decoder_tb that also saves the inner nodes and predecode lines). The copied
address edge entered the NAND2 at the bottom of its stack, so it had to discharge the middle node as well, and
the driver worked at a fanout of 8. One attempt was made and kept, as given in the table below.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - enable_delay_ns
     - other figures
   * - committed cells
     - NAND2 NMOS 0.80 um with the copied edge (B) next to VSS, driver 1.5/3.0 um
     - 1.043
     - wl_rise_ns 0.532, unselected_peak_mv 0.49. sense_timer_tb: wle_to_sae_ns 2.477, split_at_sae_mv 489,
       pch_gap_ns 1.329, wde_gap_ns 1.512, wle_fall_to_rwl_low_ns 1.939. sense_margin: split 496 mV mean.
       supply_current at tt: 61.05 uA, access_ns 2.009, unselected_peak_mv 21.2
   * - 1, kept
     - B moved next to the output, NAND2 NMOS 1.20 um, driver 2.5/5.0 um (fanout 5)
     - 0.990
     - wl_rise_ns 0.507, unselected_peak_mv 0.64. sense_timer_tb: wle_to_sae_ns 2.405, split_at_sae_mv 491,
       pch_gap_ns 1.325, wde_gap_ns 1.509, wle_fall_to_rwl_low_ns 2.014. sense_margin: split 500 mV mean,
       offset as before. supply_current at tt: 62.55 uA, access_ns 1.990, unselected_peak_mv 22.1

The copy itself is unchanged, so the enable still follows the address path. In the committed cells the last
real predecode line crossed VDD/2 at most 0.63 ns after WLE, and the delayed enable came 0.41 ns after it at
least. With attempt 1 it comes 0.36 ns after it at least, and no unselected row rose above 0.64 mV. RWL_LOW
now comes 75 ps later after WLE falls, since the NAND2's PMOS, which release the enable, drive the larger
driver. The replica moves with the real word lines, so the precharge gap is unchanged. The supply current
rose by 1.5 uA at tt, to 62.55 uA against the 150 uA limit.

**SAE to Q.** The three attempts are given in the table below. Each one builds on the one before. The kept-bit
figures are those of sr_latch_tb (the dip of a kept 1 on Q, the rise of a kept 0, the loser's dip with a 20 mV
split, and the peak of the input inverter that must stay low). Resolve is the StrongARM's time from SAE to its
output at VDD/2 with 100 mV of input (sense_amp_tb), and the offset is that of the nominal devices
(sense_amp_offset) and then the mean and sigma of 20 sense_margin samples. The sense_margin runs of attempts 2
and 3 already had the decoder of the enable-delay attempt, which moves the split but not the offset.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - SAE to Q, rise / fall
     - kept bit: Q dip, Q rise, loser, inverter
     - resolve, offset
   * - committed cells
     - low-trip inverters, NOR2 latch, output inverter
     - 1.290 / 1.456 ns
     - 0.32 mV, 0.34 mV, 0.423 V, 6.5 mV
     - 0.415 ns, -8.5 mV, 1.6 / 13.8 mV
   * - 1
     - NOR2 pair replaced by NMOS set and reset pull-downs (0.60/0.20) into a weak cross-coupled pair (PMOS
       0.15/0.30, NMOS 0.30/0.13), and Q from a NOR2 of STATEB and RESET, so a read of 0 goes from RESET to Q
       in one stage
     - 1.113 / 1.275 ns
     - 1.15 mV, 2.42 mV, 0.423 V, 13.2 mV
     - not run, StrongARM unchanged
   * - 2
     - as 1, StrongARM PMOS pair 1.20/0.30 instead of 0.60/0.30, Q pull-down on RESET 0.45/0.20
     - 1.109 / 1.202 ns
     - 1.00 mV, 3.80 mV, 0.443 V, 11.3 mV
     - 0.425 ns, -4.2 mV, 2.1 / 12.3 mV
   * - 3
     - as 2, both input inverters twice as wide at the same ratio (PMOS 0.60/0.13, NMOS 1.20/0.13)
     - 1.003 / 1.004 ns
     - 1.03 mV, 4.98 mV, 0.465 V, 12.2 mV
     - 0.432 ns, -3.2 mV, 2.9 / 10.5 mV

None of the attempts met the 0.9 ns, and each raised the kept-bit figures on Q and at the inverter, so the cells
stay as committed. The best figure is 1.00 ns (attempt 3), with the offset and the kept loser's dip somewhat
better than now.

The time is lost between the StrongARM's output at VDD/2 and the latch's set edge. At ss and -40 C both outputs
fall together to about 0.6 V before they part, and the loser of a 100 mV input still falls to 0.5 V. Only the
NMOS pair regenerates there (threshold 0.42 V for L 0.30 in the kit tables at ss and -40 C), and its gate drive
is the loser's voltage, while the PMOS pair does little until the winner is below about 0.4 V. The regeneration time constant at this corner is about 0.36 ns (1.17).
With 100 mV of input the winner crosses VDD/2 0.41 to 0.43 ns after SAE, inside the 0.5 ns given to the sense
amplifier, but it reaches 0.3 V only after 0.57 ns and 0.2 V after 0.69 to 0.72 ns. The loser of a kept bit
dips to 0.42 to 0.47 V, so the input inverter must not act near VDD/2. Its PMOS gives 1.1 uA for each 0.30 um at
an input of 0.3 V and 3.9 uA at 0.2 V (kit tables, ss, -40 C), and the set edge crossed VDD/2 when the winner
was near 0.07 V in the committed cells and near 0.15 V in attempt 3 (0.95 and 0.77 ns after SAE). The latch and
output stage then take another 0.24 ns at least. These edges are from sr_latch_tb run with a 10 ps print step,
which gave 1.464 ns for the committed cells and 1.021 ns for attempt 3. The bench's own 0.1 ns step then gave
figures 0.5 to 1.7 % lower, because it lets the steps across the latch's edges grow to 0.1 ns and the measure
interpolates between them. The bench now prints at 10 ps (``.tran 10p 105n``), and ``make crossings`` gave
1.4636 ns at ss with it. A budget of 0.9 ns would need the set edge within about 0.6 ns, when the winner has
only just passed the kept loser's dip. Wider input inverters help, but they load the outputs that already carry
the 0.9 um2 gates of the NMOS pair, and they raise the kept-bit figures. The budget can be met only by a sense
amplifier whose loser dips less or that regenerates at a higher common mode, or by giving the sense amplifier
and latch more of the read budget, which the whole read (5.9 ns against 8 ns) allows.

The precharge devices are larger than they need to be: a written bitline is back within 10 mV of VDD in
0.66 ns at ss against the 5 ns target (a scratch bench of the cell work). They were left as they are, so the
timing that the other blocks were sized on does not move, and were not reduced in the corner work either.

1.14 First DRC of the drawn array
---------------------------------

The first ``signoff run signoff/rawhide_array.toml`` failed three kit rules. The 0.30 x 0.30 um Activ of the
precharge row's NWell tie was under the minimum area (Act.d) and is now 0.30 x 0.45 um. The PCH_N contact sat
on the 0.20 um poly bus without a pad, so its enclosure was 0.02 um against 0.07 um (Cnt.d), and a 0.30 um
poly pad was added. The two Via1 of each supply strap were 0.21 um apart against 0.22 um (V1.b) and are now
0.5 um apart.

1.15 Write driver bench stopped at ff and 1.32 V
------------------------------------------------

At the crossing of fast transistors, 1.32 V and 85 C with the passives at their slow extreme, write_driver_tb
stopped 3 ns into the run with "timestep too small" at the inner node of the kit buffer that drives D, while
nothing switched. The bench drove its buffers straight from ideal sources. A 100 ohm source resistance in front
of each buffer let the same run through (``signoff sim benches/blocks/crossings.toml write_driver_tb --corner
ff_wcs``), with the same write times at ss as before to 1 ps.

1.16 Sense timer bench after the replica row moved
--------------------------------------------------

Once the replica row became a row of the array (review R15), sense_timer_tb still probed the timer's inner node
xtimer.rwwl and every crossing run failed its measures. The bench now probes the array port RWWL.

1.17 Sense-margin bench, first cuts
-----------------------------------

The bench reads one column with the timer under mismatch, then measures the same sense amplifier's offset
(``signoff sim signoff/rawhide.toml sense_margin --corner ss``). Its first cut searched the offset with
``alterparam`` and ``reset``, which parses the deck again (3.2 s) and solves a new operating point each time, so
a sample took 61 s. One transient that stops with ``stop when``, changes the source with ``alter`` and resumes
now keeps the mismatch draw and parses once. At the read's common mode (0.58 V at SAE) the StrongARM had not
decided 1.3 ns after SNE at ss, so the offset is measured with the bitlines 50 mV below VDD, as in the
sense_amp_offset block bench. The losing output dips to 0.39 to 0.45 V for over 1 ns at ss, so a decision is
read from the sign of OUTP less OUTN 2.4 ns after SNE, not from one output crossing VDD/2. The decision takes
1.9 ns at 32 mV of input and 3.1 ns at 1 mV at ss, a regeneration time constant of about 0.36 ns.

The first cut also had 12.8 fF on each bitline and none of the other 15 sense amplifiers on SAE, which gave a
split of 420 mV against 712 mV with the loads corrected. The relative tolerance moves SAE: the split was 468,
434, 420 and 416 mV at reltol 1e-3, 3e-4, 1e-4 and 1e-5 (first-cut loads), so the bench keeps 1e-4. A reltol
option set while the transient is stopped has no effect after ``resume``. The column's wire loads are now those
of the extracted array (9.8 fF a bitline and PCH_N, 6.9 fF a word line).

Both bitlines rise about 45 mV above VDD at ss when PCH_N releases, from the precharge devices' gate overlap.
This is common mode and does not change the split.

1.18 Pull-up bulk slip hidden by the extracted array
----------------------------------------------------

The planted slip ties the pull-up bulk of st2_half to VSS in the schematic. Once the macro configuration
simulated the array from its extracted layout, the slip no longer reached the leakage bench there: the layout
still ties the bulk to the NWell, LVS no longer matches, the extracted nets get coordinate names, and the bench's
``.ic`` lines fail, which signoff counts as an error and not as a caught fault (a one-row test configuration
showed "no item of spec:leakage went from pass to fail"). Tying the NWell ties to VSS in the layout as well
shorts VDD to VSS, because the cell NWell stripes join the precharge row's NWell. The slip is therefore planted
in signoff/rawhide_schematic.toml, which holds the schematic array to the same 500 nA at ff, 0.7 V and 85 C. The
slip takes it from 234.5 nA to 99,303 nA there.

1.19 Sequences bench stopped at ss on the extracted array
---------------------------------------------------------

In the CI run of commit 6cd9b2a the sequences bench at ss stopped 11 ns in with "timestep too small" at
xctrl.qd5_b, a controller output that does not move then; the other 12 whole-macro runs passed. A 30 ns cut of
the same deck stopped at 10.1 ns, now naming xctrl.pch_b. Written out at 10.09 ns, the controller outputs were
steady and every one of the 256 cells sat near its metastable point (Q 0.55 V, QB 0.38 V), drifting together:
the operating point starts the symmetric cells there, they resolve slowly at -40 C, and all of them tip over at
once. The pattern bench at ss had passed through the same event by the luck of its time steps.

A real array powers up into a random state set by its mismatch. The stimulus generator now adds ``.ic`` lines
that start every cell in a state drawn with a fixed seed (``POWER_UP_SEED`` in scripts/rawhide_pattern.py), so
that a first write flips about half the cells; all four macro benches take it. The lines name the extracted
storage nets (xrRcC_q), because signoff renames schematic probes only under a layout cell placed at the deck's
top level, and here the array sits inside rawhide_core. With them the 40 ns cut ran through (153 steps, 38 s),
and read_timing at ss gave 4.78 ns at -40 C and 4.28 ns at 85 C (``signoff sim signoff/rawhide.toml
read_timing --corner ss``) against 4.78 and 4.26 ns without them. The whole sequences bench at ss then ran
with no bit error and 4.79 ns for the first read after retention, in 25.0 CPU-minutes (``signoff sim
signoff/rawhide.toml sequences --corner ss``, on cores shared with a CI run).

1.20 Netlist reader took every second cell
------------------------------------------

The first ``signoff sim signoff/rawhide.toml ctrl_delay --corner tt`` stopped with "port ret reaches no cell".
The pattern that read the cell instances of the Yosys netlist started each match at the semicolon that
closed the one before, so every second instance went unread, the flop ret_meta among them. Instances are now
matched from the start of their line, the converted netlist holds all 119 cells, and a test checks that every
port of the controller reaches a cell.

1.21 Print step capped the controller delay run
-----------------------------------------------

The first ctrl_delay run at tt took 11 minutes for 205 ns. Its ``.tran`` print step of 10 ps also capped the
internal step, so ngspice wrote 20,703 points. With a 0.5 ns print step the same deck took 128 s, and 110 s
with KLU for 1,946 accepted points. Every enable delay moved by less than 1 ps (0.6191 against 0.6196 ns for
PCH).

1.22 Butterflies swept in supply lost their last point
------------------------------------------------------

The first characterization swept the read and hold butterflies from 0.05 V to 0.8 V in 10 mV steps, each DC sweep
stepping the input by VDD/900. At every other supply the rounded step left the last point short of VDD, the stable point on the rail fell outside the sweep, and the margin
read as 0 mV, so the eye seemed lost at 0.8 V. Each sweep now stops a tenth of a step past the supply, and the
margins rise smoothly from 0 mV below 0.08 V (``signoff sim signoff/rawhide.toml characterize --corner tt``).

1.23 Parameter file in Icarus
-----------------------------

The first cut of the model's parameter reader kept the names it had seen in an associative array and chose the
parameter with a ``case`` on the name. Icarus 13 rejects the associative array and compares a ``case`` on a
string with the wrong width, so every name after the first read as given twice. The reader now uses an
``if`` chain and a bit for each parameter.

1.24 Read path operating point
------------------------------

The read path deck of the characterization first solved an operating point. With the whole extracted array it
needs dynamic gmin stepping and took 28 s of the 63 s of a run at tt and 1.2 V. Setting every floating stack node
of the cells by ``.ic`` made it slower (76 s). The run now starts from its ``.ic`` state with ``uic`` and the
supplies on at time 0, which took 30 s and gave the same stage delays to 1 ps (CLK to Q 1.4567 ns against
1.4575 ns).

1.25 Faster SR latch louder on a kept bit
-----------------------------------------

A ratioed SR latch (NMOS set and reset pull-downs into a weak cross-coupled pair, Q from a NOR2 of STATEB and
RESET), a wider StrongARM PMOS pair and wider low-trip inverters brought SAE to Q from 1.46 to 1.00 ns at ss, but
not to the 0.9 ns budget (1.13). Every step raised the kept-bit figures of sr_latch_tb, to 5.0 mV on a kept 0
and 12 mV at the inverter against 0.34 and 6.5 mV. The cause is that the latch can only fire once the winning
output is well below the loser's dip, which at ss and -40 C the StrongARM reaches late. The cells were left
as they are, and the block budget stays in signoff/pending.

1.26 Presumed offset bound tested twice
---------------------------------------

The shortened offset search of the sense-margin bench (section 2.3) takes the 32 mV bound after its first step
for granted and tests it only if the last bracket still ends on it. Its first cut tested it whenever a bound
had been presumed, also when a later step had already moved that end of the bracket, so every sample took six
pulses as before (``signoff sim signoff/rawhide.toml sense_margin --corner ss``, sample 1). The presumption is now
dropped as soon as the bracket leaves it, and samples 1 to 5 took five pulses with the same figures.

1.27 Crossings without the drawn array
--------------------------------------

On a fresh checkout ``make crossings CROSSING_BENCHES="sense_timer_tb sr_latch_tb"`` failed every
sense_timer_tb run with "there is no file build/gds/sram_array.gds", because sense_timer_tb simulates the
replica row of the extracted array and the crossings and block targets did not build the layout. Both targets
now depend on it, and the five sense_timer_tb runs then completed (section 5).

1.28 Depth of the StrongARM output dip
--------------------------------------

The design review of the plan (R8) put the dip of both StrongARM outputs before one regenerates at about 0.3 V
at ss, and the comment of cells/sr_latch.sp at 0.42 V. The sr_latch_tb bench at ss (``signoff sim
benches/blocks/blocks.toml sr_latch_tb --corner ss``, schematic, kept bits read with a 20 mV split) gives a
lowest losing output of 0.426 V on both sides (outp_dip and outn_dip), with the low-trip inverters of the
latch peaking at 7.6 mV. The cell comment is right, and the review table now gives the measured figure. A
smaller split lets both outputs fall further before one wins, and 20 mV is well under the splits that the
sense-margin rows measure at SAE, so this is a deep case.

1.29 Far end of RWWL as its own pin
-----------------------------------

RWWL_FAR was tried as a second port of sram_array on the far-end label of RWWL. With nothing between the two
ports in the schematic, lvs reported "the ports RWWL and RWWL_FAR are shorted". A ptap1 between them passed,
because the comparison takes a tie as a plain connection, but the schematic would then name a substrate tie that
is not drawn, and ngspice would put the kit's 262.8 ohm tie resistor between the pins. It was not kept. RWWL is
labelled at both ends as one port, and the detector is to be wired to the far label.

1.30 Far-end strap contact on the supply strap
----------------------------------------------

The first far-end contact stacked Cont, Via1 and Via2 0.2 um past the last column, where its Metal2 landing
touched the VSS strap. lvs reported every word line shorted to the substrate's net, and drc found the Metal1
landing 0.14 um from the cell's MID link (M1.b). The poly contact was moved to 0.3 um past the column with
Metal1 only, and the via stack beyond the VDD strap.

1.31 Straps over their own poly
-------------------------------

With the WWL strap over its poly, 0.375 um from the WL strap, the extraction gave 8.8 fF between the two straps
and 18.3 fF of wiring on WL5 against 6.1 fF unstrapped. The WWL strap was moved to 1.68 um from the WL straps on
either side, which gives 13.8 fF.

1.32 Line charge on the whole extracted array
---------------------------------------------

The charge of one word line was first measured on the whole extracted array at -40 C without the 1 Tohm shunt,
and the run stalled (17 CPU-minutes, stopped), as in 1.8. One row of schematic cells with the shunt gave the gate
charge in 10 s.

1.33 Mismatch samples in one ngspice session
--------------------------------------------

A ``.control`` loop over seeds wrote its files with ``wrdata s$s_left.txt``, and ngspice read ``$s_left`` and
``$s.txt`` as variable names ("no such variable"). The characterization now writes every sample's commands out
in full. With ``set wr_vecnames`` in the butterfly sessions, scripts/snm.py refused the name line of each curve,
so the names are set only in the write session. All 100 write samples then gave the same trip (sigma 0 mV),
because the signoff header's ``.option seed=1`` is applied again at every ``reset`` and undid ``setseed``. The
seed option is removed from the mismatch header, after which seeds 1 to 3 at tt and 0.9 V gave 260.383,
273.500 and 262.358 mV, the figures of signoff's own samples 1 to 3 of read_snm.

1.34 Write boundary outside the first grid
------------------------------------------

The first grid ran from 0.08 V to 0.48 V for every bench. At ss (-40 C) the write margin was still at or under
zero at 0.48 V (10 seeds), and the run stopped. At ff (85 C) it was above zero at every supply down to 0.08 V,
with a mean of 58.7 mV and a sigma of 6.4 mV at 0.08 V, because the cell no longer holds there. The write grid
now reaches 0.72 V, a write margin that passes at the bottom of the grid is checked there with every seed, and
``write_fail_v`` is bounded by the hold boundary. The slowest corner then took 9.25 CPU-minutes, close to its
10, so the hold and write checks against the rows were dropped and the read and hold grids shortened (8.0
CPU-minutes at ss).

1.35 Precharge against write drive
----------------------------------

At the start of a write WDE came two stages after WDE_IN and the release of PCH_N three stages after PCH, and
at its end WDE fell and PCH_N fell three stages after RWL_LOW each, so the write drivers and the precharge row
conducted together at both edges (design review R24). The gap is taken from WDE at the threshold of the write
driver's enable NMOS (W 1.0 um, L 0.13 um) and PCH_N at VDD less that of the precharge PMOS (W 0.6 um, L 0.20
um), both vth_v of tables/mos_lv.csv at the corner's process and temperature. A negative gap is an overlap. The
write_overlap_tb block bench drives PCH, WDE_IN and the other enables through 100 ohm and kit buffers, all
switching at one instant, with RWL_LOW from the sense timer, the extracted array, the row decoder and 16
columns. Each driver now waits two long-channel stages, WDE_IN in wde_driver (L 0.60 um) and RWL_LOW in
pch_driver (L 0.70 um). The gaps are given in the table below (``signoff sim benches/blocks/blocks.toml
write_overlap_tb --corner X -j 1``, extracted array, 6 to 12 CPU-minutes a run).

.. list-table::
   :header-rows: 1

   * - corner
     - start, before
     - start, after
     - end, before
     - end, after
   * - ss, 0.9 V, -40 C
     - -0.078 ns
     - 0.544 ns
     - -0.226 ns
     - 0.378 ns
   * - ff, 1.32 V, 85 C
     - -0.082 ns
     - 0.244 ns
     - -0.125 ns
     - 0.210 ns

The crowbar current is bounded by the smaller of the array's supply current and the write drivers' ground
current, in a write that flips no cell. At the end of a write it fell from 103 uA and 9.4 fC to 13 uA and
4.6 fC at ss, and from 895 uA and 44 fC to 53 uA and 7.8 fC at ff, for 16 columns. At the start the same bound
reads about 25 fC at ss before and after the change, which is the coupling of the falling bitline to the array
supply, so the start crowbar is below what the bench resolves. The supply charge of the write cycle fell by 24
fC at ff and rose by 14.5 fC at ss, where the new stages cost more than the overlap did. At ss the WDE set
delay went from 0.37 to 1.00 ns (wde_driver_tb) and precharge-on from 0.48 to 1.11 ns (pch_driver_tb), while
sense_timer_tb moved by less than 3 mV of split and 0.03 ns of every delay except the precharge gap, which rose
from 1.41 to 2.06 ns. The smallest gap over both edges of every write is a project row on the pattern bench at
every corner and at 0.9 V (``write_precharge_gap``, at least 0.1 ns, as the gap of R1).

The crowbar bound was first taken over the whole 12 ns of each write, with cells flipping, and counted their
supply current. Windows of 0.5 ns around the two crossings and a write that flips no cell removed that part.
The cell delays were first taken from a separate sweep of the new stages, which gave 0.44 and 0.53 ns, and the
block benches then measured 0.63 and 0.62 ns; the device comments give the bench figures.

1.36 Sense-margin read stopped before WL0 fell
----------------------------------------------

With the strapped word-line loads in the sense-margin column (13.8 fF on WL0 against 6.9 fF), WL0 fell below
50 mV at 40.97 to 41.04 ns, and the read part of the run stopped at 41 ns to connect the offset sources. Two of
three samples at ss failed with "WL0 was still high when the offset source was connected" (``signoff sim
signoff/rawhide.toml sense_margin --corner ss --samples 3``). The read now stops at 42 ns, still 1 ns before the
first SNE pulse of the offset search, and samples 1 to 3 at ss, sf and fs then ran.

1.37 First DRC of the write driver and the latch
------------------------------------------------

The outer PMOS of both blocks lay 0.11 um from the slice side, inside the NWell and pSD enclosures (NW.c,
pSD.c), so both layers now reach 0.20 um past the sides. The driver's inverter NMOS gate was 0.22 um from the
tie implant against 0.30 um (pSD.j), and every row above the VSS rail moved up 0.08 um. The D_N via pad lay
0.175 um from the D track (M1.b), and the track moved up 0.01 um. Lone Via1 pads of 0.29 um were under the
Metal1 minimum area (M1.d) and are now 0.29 x 0.32 um. A 0.11 um poly notch beside the latch's STATE pad
(Gat.b) was filled by drawing its stub at the full pad height. The end slices' ties were 0.09 um2 against
0.122 um2 (Act.d) and were widened to 0.45 um. LVS passed at the first run for both blocks.

1.38 Latch tie against the sense amplifier's NWell
--------------------------------------------------

A scratch stack of the array, the driver strip, the sense amplifier strip and the latch strip failed NW.f
(0.21 um against 0.24 um) between the latch's top substrate tie and the NWell at the sense amplifier's bottom
edge. The latch grew from 8.50 to 8.56 um, so that its top tie stays 0.27 um below the edge, and the stack then
passed the kit's DRC. In the same way the sense amplifier's tie implant first ran to its top edge, 0.07 um from
the write driver's (pSD.b, 0.31 um), and now stops 0.25 um below the edge. XRESETDN's drain pad was 0.080 um2
of Metal1 against 0.09 um2 (M1.d) and was widened.

1.39 Offset of the drawn cross coupling
---------------------------------------

The first drawn sense amplifier ran each cross-coupling wire along its own track, one beside the DRAINN
contacts and one beside the PMOS sources, and the extracted slice showed 8 to 12 mV of systematic offset at tt
against none on the schematic (bisection on the split of sense_amp_delay, seven runs a point). Averaging
mirrored capacitor pairs in the extracted netlist traced it to the coupling of each output to the drains and
to the wells, about 1 mV for each 0.01 fF of imbalance. Each wire now runs on the upper track on its own side
and on the lower track on the far side. A Metal2 bridge for OUTP left 5 mV, because it lay near the DRAINN
Metal2, and a poly crossing for OUTN alone gave 9.4 mV, because of its extra poly over the wells. The drawn
slice crosses OUTP on Metal1 over OUTN on poly, with OUTP's poly pads widened to the same area, and gives 1.3
to 1.5 mV at tt and ff and 1.7 to 1.9 mV at ss. DRAINN tracks nearer the slice edge balanced the drains better
but coupled SAE into them, and the ss delay rose to 0.509 ns against the row's 0.5 ns, so they were not kept.

1.40 D feed over the sense amplifier
------------------------------------

The first floorplan reserved Metal3 at x = 0.85 to 1.25 um of each column slice for the D feed from the macro's
bottom edge to the write driver. A scratch Metal3 line there over the drawn sense amplifier coupled 0.092 fF to
DRAINN against 0.017 fF to DRAINP, and the extracted offset rose from 1.4 mV to 5.1 mV with D static and to 11
mV with D rising at the SAE edge. The same line over the slice centre (x = 1.65 to 1.85 um) coupled 0.041 fF to
each drain, and the offset stayed within 0.2 mV with D rising at SAE. The write driver now brings D out on
Metal3 at the slice centre, and the sense amplifier and the latch keep Metal3 free there.

1.41 Comparisons in ngspice control blocks
------------------------------------------

In a ``let`` line ngspice reads ``>`` as an output redirection, so the first direction check of
sense_amp_delay stopped with "No such file or directory" and the first row_decoder_delay run was voided. Both
benches compare with ``lt``, ``gt`` and ``and``.

1.42 First DRC of the drawn row decoder
---------------------------------------

The first drc of the decoder passed lvs and failed four rules. pSD enclosed the PMOS Activ in NWell by 0.15 um
against 0.18 um (pSD.c) and now encloses it by 0.20 um. The input pad's poly left a 0.045 um notch beside the
first finger (Gat.b), so the pad's bar now runs at full height to that finger. Output straps came within 0.10
um of the rails (M1.b), so output contacts keep 0.18 um clear. The WL output ran 0.14 um from a 0.30 um rail
(M1.e), so each slice's rail is now 0.20 um and two meet on a 0.40 um seam. Two further runs found an input pad
under the first PMOS source strap (M1.b) and NWell ending 0.25 um beyond the WL driver's PMOS (NW.c). The pad
at the join height lost its via, and the right edge moved to 0.35 um beyond the driver. A folded foot first
left the long lines open at their lower ends, for want of Via2 (lvs).

1.43 Row decoder enable path after extraction
---------------------------------------------

The enable-to-word-line row of the drawn decoder allows 2.0 ns at ss, against 1.51 ns on the schematic. With a
flat foot 128 um wide and the long lines at a 0.45 um pitch, the extracted figure was 2.20 ns, because
neighbouring lines coupled 17 fF each and the enable lines ran up to 97 um across the foot. A three-row foot
that took the copies' row loads through a band of lines gave 2.47 ns, with 67.7 fF on WLE_LINE. The lines were
spread to 0.90 um and the copies' loads moved into the row slices, which gave 2.21 ns, and a two-row foot whose
lower row passes its outputs up through gaps gave 2.04 ns. Timing each stage at ss showed that the copies'
address inverters lost 0.10 to 0.14 ns each to foot wiring. Foot channels of 0.65 um gave 1.943 ns and of 0.90
um 1.919 ns, the drawn figure (``signoff sim signoff/rawhide_row_decoder.toml row_decoder_delay --corner ss``).

1.44 Decoder wire against its estimates
---------------------------------------

The schematic decoder carried 3.2 fF of wire on every predecode line and delayed enable, and the sense timer's
copy of the enable delay the same. The drawn lines run the 55 um of the strip at a 0.90 um pitch and carry 31 to
49 fF each (section 3.2). With the extracted decoder beside a timer that kept 3.2 fF, the replica row would rise
some 0.4 ns before a real word line at ss, and SAE would fire on a smaller split. The timer's copied line and
delayed enable now carry the drawn decoder's extracted 32.7 fF and 45.6 fF, and the column bench's cut of the
decoder carries the drawn lines' own values. The first read_timing run at ss with every drawn block extracted
(``signoff sim signoff/rawhide.toml read_timing --corner ss``) read without error in 6.56 ns at -40 C and 5.84
ns at 85 C, against 5.86 ns and 5.18 ns before. The same run with the column blocks as schematics, whose SAE
then carried no wire at all, read in 6.22 ns, and with the decoder as schematic and the columns extracted in
6.53 ns. The drawn columns therefore add about 0.3 ns. Their own benches account for about 0.1 ns of it
(section 3.3), and the rest is most likely the SAE line, which carries 48 fF of wire across the strip against
the 5.6 fF estimated before, but no run separated the two.

1.45 Sense-margin sample stopped on the drawn amplifier
-------------------------------------------------------

In the CI run of de31b1f, sample 52 of sense_margin at sf stopped with "timestep too small" on OUTP at 49.78 ns,
inside an offset decision of the search, so the sf rows and the goals on them had no figure. The column then
carried the extracted sense amplifier, write driver and latch. The same 52 samples were run again with
``signoff sim signoff/rawhide.toml sense_margin --corner sf --samples 52 -j 3``, once as committed, where sample
52 stopped again at the same point, and once with the trapezoidal rule damped (``xmu=0.4`` against the default
0.5), where all 52 ran. The 51 samples that ran both ways moved by 1.0 mV on average and by 4.8 mV at most, one
step of the 4 mV bisection, for the same CPU (805 s against 798 s for the 52). The bench now runs with
``xmu=0.4``.

1.46 Controller read start over its table
-----------------------------------------

The same CI run measured the controller's read start at tt and 0.9 V as 1.1021 ns against 1.102 ns in
tables/controller_delay.csv, so controller_table_0v9 failed by 0.1 ps. The ctrl_delay bench loads the
synthesized controller with the row decoder, the sense timer and the enable drivers, which now carry the drawn
decoder's extracted netlist and the timer's heavier copied lines (1.44). The table was made again with ``make
controller-table`` (nine ctrl_delay runs, rounded up to the next picosecond).

1.47 Verdicts compared as whole lines
------------------------------------

In the CI run of 0323962 every configuration ended in SIGNOFF PASS, and ``.ci/run`` still exited 2. The verdict
loop of ``make check`` compared each log's last line with "SIGNOFF PASS", while signoff writes the verdict
followed by the configuration's name and counts. The loop now accepts a line that starts with "SIGNOFF PASS ".
Run alone on the seven logs of that CI run it returned 0, and with a failing verdict appended to one log, or
with one log removed, it returned non-zero. No further CI run was made before the session ended.

1.48 Controller library after the new outputs
---------------------------------------------

Once rawhide_ctrl had the outputs ready and open_cycle, Verilator stopped on PINMISSING in the d_cosim wrapper
rtl/rawhide_ctrl_cosim.v, which did not name them, and ``make all`` failed. The wrapper now lists both pins
unconnected. The macro benches still cosimulate the controller alone, with the pin order of before.

1.49 Cosimulated input vector wider than 32 bits
------------------------------------------------

A one-vector wrapper of the controller with the engine needs 42 inputs (the controller's 25, BIST_EN and
Q[15:0]). The Verilator shim that vlnggen links sets each input bit with a shift of a 32-bit int, so the bits
above 31 would be wrong. This was found in the shim's source before any run. rtl/rawhide_ctrl_bist_cosim.v
takes two input vectors, din[24:0] as before and tin[16:0] for BIST_EN and Q, and one 31-bit output vector.
Verilator keeps ports of one width class in declaration order, and the make rule reads the generated port list
and deletes the library when the order differs. That check first expected the size field of a 32-bit port,
which vlnggen leaves empty, and failed on a good build; it now compares the names and bit ranges only.

1.50 First runs of the self-test bench
--------------------------------------

The first cuts of tb/rawhide_march_tb.sv and its defect patches had five slips, each fixed before the bench
was kept. The transition-fault patch named a variable ``before``, a SystemVerilog keyword that Icarus refuses,
and Icarus accepts no output arguments on functions, so the March reference step became a task. The bench
expected a reset in the middle of a test to cut one enable, while a write's reset ends three (wle, wwle and
wde). The least number of enable pulses was set from the good run and failed the defect runs, which run one
test, so it is now twice the operations. Icarus pads both results of a string ``?:`` to one width, so the
access names are made by a small function.


2 Run time
==========

One pattern run (100 cycles, about 3,400 PSP devices, one ngspice thread) took 42.4 minutes of CPU at ss,
41.4 at sf, 41.3 at ff and 37.8 at fs (``signoff sim signoff/rawhide.toml pattern --corner X``, before the
bridge resistances of 1.12 were added). The first tt run, still with a 0.1 ns print step and the old replica
row, took 47.9 minutes. The plan expected about 15 minutes, so a run is nearly three times over.

After KLU, 89 % of the analysis time is the evaluation of the PSP devices (transient load time), and the 256
cells of the array are three quarters of them. The time a cycle is set by the number of time points each edge
needs, not by the matrix. What would bring it down, none of it tried yet:

* splitting the pattern bench into its three patterns, run side by side, which cuts the wall time of CI by
  three but not the CPU time (it needs a change of the locked figure's bench, so it is not open to the
  project);
* a lighter replica row and enable-delay copies in the sense timer and decoder (about 700 devices);
* a coarser relative tolerance, which would have to be shown not to move the access time.

The whole CI run (``.ci/run`` on a fresh clone, with an empty HOME) took 2,397 s of wall time, 40 minutes,
and 300.6 minutes of user CPU on 8 cores. The plan expected 30 minutes. The eight pattern runs start together
and set the wall time, so CI takes about as long as the slowest pattern run plus a minute of build and tests.

The run of 2026-12-25 (``.ci/run`` on a fresh clone of commit 6009f1e, empty HOME, same design) took 3,030 s,
50.5 minutes. Its eight pattern runs shared the eight cores with the 2,000 SNM and write-margin samples and
ended 43 to 47 minutes after the start, and supply_current found no free core until then and took 6 minutes
after them. Starting supply_current with the pattern runs would save those 6 minutes, but the order is set
by signoff and is not open to the project.

2.1 Solver study on a 16-cycle cut
----------------------------------

The cut of the pattern bench at ss (3 idle cycles, 4 writes, 4 reads, 2 writes, 2 reads, 1 idle) was run
through ``signoff sim`` with each setting below, one ngspice thread, 0 bit errors in every run that finished.
CPU times on the loaded machine vary by about 15 % for identical work (290 s and 330 s), so the Newton
iteration count is the steadier figure.

A tight reference at reltol 1e-4 fails its operating point: the matrix is singular at an internal noise node of
the PSP model in an array device, and dynamic gmin, true gmin and source stepping all fail, even from a
``.nodeset`` of the converged solution. It runs with a two-step start and the circuit unchanged: the operating
point at reltol 1e-3 (dynamic gmin stepping, 214 iterations), written out with ``wrnodev`` as ``.ic`` values for
1,923 nodes, then the transient with ``uic`` at reltol 1e-4. The first access is at 180 ns, long after the
PSP internal nodes that start at 0 have settled.

The table below gives each attempt.

.. list-table::
   :header-rows: 1

   * - attempt
     - CPU s
     - accepted / rejected
     - iterations
     - clk_to_q
     - against reference
   * - reference, gear, reltol 1e-4, two-step start
     - 608
     - 5,758 / 2,056
     - 27,014
     - 4.2130 ns
     -
   * - committed, gear, KLU, reltol 1e-3
     - 290
     - 2,958 / 697
     - 13,374
     - 4.2501 ns
     - +0.88 %
   * - 1: ``set xtrtol=7``
     - 187
     - 1,879 / 209
     - 8,252
     - 4.5676 ns
     - +8.4 %, fails
   * - 2: trapezoidal, each bridge output through 1 kohm with 10 fF
     - 253
     - 2,425 / 468
     - 10,981
     - 4.2667 ns
     - +0.84 % against its own reference (4.2312 ns)
   * - 3: as 2 with ``set xtrtol=3``
     - stopped
     - 234 / 21
     - 2,309
     -
     - timestep too small at 69.1 ns, xctrl.wde_b
   * - 4: gear, ``maxord=3``
     - 330
     - as committed
     - 13,374
     - 4.2501 ns
     - option not taken (maxorder stays 2)

What the runs showed:

* The XSPICE bridges make ngspice force trtol to 1, so ``.options trtol`` has no effect. Only ``set xtrtol``
  changes it. With xtrtol 7 the rejected points fell from 697 to 209, so most rejections come from the
  truncation-error test, not from Newton failures.
* The error of clk_to_q grows about in line with reltol times trtol, about 50 ps per 1e-3 at ss (37 ps at the
  committed 1e-3, 146 ps at 3e-3, 355 ps at 7e-3). The committed settings are within 1 % of the reference, and
  22 of their 37 ps are already in the word-line rise.
* The 10 fs steps do not set the cost. Only 33 of 2,958 steps are under 1 ps, one about 81 ps after each clock
  edge where the output bridges start their ramps. The cost is 2,185 ordinary steps of 20 to 50 ps through the
  active part of each cycle, at about 19 ms of device evaluation each.
* The controller sees the clock edge at the first accepted time point after its crossing, up to 20 ps late,
  and this lag is inside clk_to_q.
* Trapezoidal integration stops with a Newton failure in a quiet cycle, with no controller output moving.

Attempt 2 saves 18 % of the iterations at the same accuracy, far from the factor 2.3 needed, and trapezoidal
integration has no five-corner coverage, so the committed settings stay. The target of 20 CPU-minutes a pattern
run is not met after four recorded attempts, and it stays listed in signoff/pending with the best figure.

Two more attempts were run on the extracted array, on the first 24 cycles of the pattern bench at ss (3 idle
cycles, the 16 checkerboard writes and the first 5 reads), each a copy of the deck that ``signoff sim
signoff/rawhide.toml pattern --corner ss`` writes with the stop time cut to 605 ns, three runs side by side on
one thread each. Neither changes the cost.

.. list-table::
   :header-rows: 1

   * - attempt
     - CPU s
     - accepted / rejected
     - iterations
   * - committed, gear, KLU, reltol 1e-3
     - 592
     - 4,575 / 1,053
     - 20,491
   * - 5: looser convergence, ``vntol=1e-5 abstol=1e-10``
     - 590
     - 4,573 / 1,054
     - 20,112
   * - 6: 1 Tohm shunt on every node (``rshunt=1e12``), for the floating stack nodes of idle cells
     - 610
     - 4,574 / 1,053
     - 20,591
   * - 7: internal step capped at 5 ns instead of the 0.5 ns print step (``.tran 0.5n 605n 0 5n``)
     - 521, run beside seven others
     - 3,956 / 1,065
     - 19,186
   * - 8: as 7, with a 1 mV PWL mark through 1 Gohm 10 ps after the start of each CLK edge, as breakpoints
     - 636, run beside eight others
     - 4,471 / 1,013
     - 20,034

The step count of attempts 5 and 6 is that of the committed settings, so the steps are set by the
truncation-error test through the active part of each cycle, and neither the convergence test nor the idle
cells' stack nodes add to it. The device evaluation (474 of 600 s) stays the cost. Attempt 7 removes steps
from the quiet part of each cycle only, and it made one read of five 0.36 ns late, because the controller saw
the CLK edge late (section 2.3). Attempt 8 keeps the edge exact, and saves only 2 %. The clk_to_q of the other
reads, against the committed settings, moved by less than 9 ps in attempts 5, 6 and 7, except 51 ps on the
last read in attempt 6, and by 8 to 13 ps either way in attempt 8.

2.2 Run time with the drawn array
---------------------------------

With the array simulated from its extracted layout (11,716 capacitors added to the array), one pattern run took
the CPU times in the table below (ngspice's ``rusage`` total analysis time, eight pattern runs side by side on
eight cores). The first column is from the CI run of commit 02d864d (``.ci/run`` on a fresh clone, empty HOME),
with the power-up state of design note 1.19; the second from the pattern runs of commit 52da6e5, whose CI run
was cut off by a machine shutdown after they had finished; the third from ``signoff sim`` on the schematic
array (section 2). The access figures of the two extracted runs agree to 0.01 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - CPU, extracted, 02d864d
     - CPU, extracted, 52da6e5
     - CPU, schematic array
     - clk_to_q, 02d864d
   * - tt, 1.2 V
     - 43.4 min
     - 47.8 min
     - 47.9 min (first run, 0.1 ns print step)
     - 1.48 ns
   * - ss
     - 44.1 min
     - 48.1 min
     - 42.4 min
     - 4.30 ns
   * - ff, 1.32 V
     - 42.6 min
     - 45.9 min
     - 41.3 min
     - 1.12 ns
   * - sf
     - 43.7 min
     - 47.8 min
     - 41.4 min
     - 3.15 ns
   * - fs
     - 40.6 min
     - 44.2 min
     - 37.8 min
     - 2.83 ns
   * - tt, 0.9 V
     - 43.1 min
     - 47.4 min
     -
     - 2.93 ns
   * - ff, 0.9 V
     - 40.3 min
     - 43.2 min
     -
     - 2.15 ns
   * - tt, 0.8 V
     - 41.2 min
     - 44.8 min
     -
     - 4.28 ns

The extracted array costs about 10 % more a run than the schematic one. The runs with the power-up state took 7
to 9 % less than those without, which is within the spread of CPU times on a loaded machine (section 2.1), so
no saving is claimed for it. Every run is still more than
twice the target of 20 CPU-minutes, so that target stays open (signoff/pending). In the same CI run the
sequences bench took 22.7 CPU-minutes at ss and at ff against its target of 20, the sense-margin bench 32.6,
35.6 and 31.4 CPU-minutes for 100 samples at ss, sf and fs against its target of 10 (in its first cut, 6 offset
decisions a sample took 60 % of it), read_timing 2.3 and 2.6 CPU-minutes at -40 C and 85 C, and supply_current 5.9.

That CI run took 4,980 s of wall time (83 minutes) and 29,840 s of user CPU (497 minutes) with 139 s of system
time, by ``/usr/bin/time``; for its first 25 minutes one more ngspice run (the sequences bench at ss, design
note 1.19) shared the eight cores. The earlier run of commit 6cd9b2a stopped at the failed sequences bench after
4,715 s and 473 CPU-minutes, and the last full CI before the drawn array, 2,397 s and 301 CPU-minutes
(section 2). The whole CI is 2.5 times over its target of 200 CPU-minutes: on 2 cores it would need about
250 minutes, more than twice the 120-minute limit. It stays listed in signoff/pending (bench_cost).

The CI run of commit c628079, which added the model check, the controller's bench, flow and delay runs and
their faults, took 5,253 s of wall time (88 minutes) and 32,788 s of user CPU (546 minutes), by
``/usr/bin/time``, with the machine otherwise idle. The new benches added about 50 CPU-minutes: ctrl_delay at
nine points (about 2 CPU-minutes each), model_check at tt and ss, the model fault's rerun of model_check, and
the flow. Its verdicts were SIGNOFF PASS for all three configurations.

The CI run of commit 4f2983d, which changed documents only, took 5,479 s of wall time (91 minutes) and 567
minutes of user CPU, with the same verdicts and figures. The whole CI is 2.8 times over its target of 200
CPU-minutes. The eight pattern runs alone took 339 CPU-minutes in the run of 02d864d (table above).

The previous session ran CI twice on the decoder change of 1.13, the sense-margin bench of section 2.3 and the
sequences bench, first at its old 0.5 ns cap (5,102 s of wall time and 516 minutes of user CPU) and then with
its 5 ns step cap (4,765 s and 501 minutes), both with SIGNOFF PASS for all three configurations. Its machine
was shut down before those commits landed, and the same sources went in as commit a3287b4.

The CI run of commit a3287b4, on another machine with eight cores, took 5,169 s of wall time (86 minutes) and
31,145 s of user CPU (519 minutes) with 168 s of system time, by ``/usr/bin/time``, with SIGNOFF PASS for all
three configurations and every figure of the README equal to the earlier runs'. For its first 37 minutes two
more ngspice runs (the crossings of section 5) shared the eight cores, and its eight pattern runs took 45.4 to
51.3 CPU-minutes each.

The CI run of commit f358a0b, which shares one harness among the model's testbenches and changes block benches
outside CI and documents, took 5,022 s of wall time (84 minutes) and 32,377 s of user CPU (540 minutes), with
the machine otherwise idle, SIGNOFF PASS for all three configurations and the values of every row equal to
those of the run of a3287b4. Its eight pattern runs took 41.4 to 47.3 CPU-minutes each (ngspice's total
analysis time: tt 46.3, ss 46.1, ff 44.4, sf 47.3, fs 43.9, tt at 0.9 V 45.9, ff at 0.9 V 41.4, tt at 0.8 V
43.6), 359 CPU-minutes together, the sequences bench 19.3 and 18.4 CPU-minutes at ss and ff, inside its
target of 20, and the sense-margin bench 24.6, 20.9 and 19.1 at ss, sf and fs. The whole CI is 2.7 times
over its target of 200 CPU-minutes, and the pattern bench alone is 1.8 times over it.

2.3 Cost of the sense-margin and sequences benches
--------------------------------------------------

Both benches were changed in their stimulus, search and solver settings only, with the macro's circuits and
every check kept. CPU times below are ngspice's ``rusage`` total for one run on one thread, or
``/usr/bin/time`` for a whole ``signoff sim`` command, on a machine shared with other runs. The Newton
iteration count is the steadier figure (section 2.1).

**Sense margin.** A sample of the committed bench at ss took 23 s: about 2 s to parse, 8.3 s for the write and
the read to 41 ns (419 accepted and 144 rejected points, 2,318 iterations) and 2.1 s for each of the six SNE
pulses of the offset search (about 100 accepted points and 530 iterations), read with ``rusage`` after each
stop. A pulse costs its edges and not its length. The SNE edge and the timer take about 30 points up to the
rise of SAE, the regeneration 20, and the fall of SNE and SAE with the reset about 45, at steps of 20 to 50 ps.
The 0.5 ns cap of the print step held the quiet parts of the write and the read to about 50 points.

Running the offset search as a second transient at reltol 1e-3 was ruled out first. The whole bench at 1e-3
took 12.6 s a sample, but the offset moved by 2 to 4 mV on samples 1 to 3 at ss. As a reference, the committed
bench was run with gear at reltol 1e-5 on samples 1 to 5 at ss, 1 to 3 at sf and 1, 4 and 5 at fs (about 45 s a
sample).

Each attempt was run on samples 1 to 5 at ss, sf and fs (``signoff sim signoff/rawhide.toml sense_margin
--corner X --samples 5 -j 1``) and compared sample by sample with the CI run of 4f2983d, which holds the
committed bench's 300 samples. The attempts are given in the table below, with the mean of each corner.

.. list-table::
   :header-rows: 1

   * - attempt
     - iterations a sample, ss / sf / fs
     - time a sample, ``rusage``, ss / sf / fs
     - margin against the committed bench
     - margin against the 1e-5 reference
   * - committed: gear, six pulses, 2 mV bracket
     - 5,376 / 5,871 / 5,333
     - 24.0 / 24.9 / 21.9 s (CI, 8 runs side by side)
     -
     - +3.2 to +7.4 mV
   * - 1: the 32 mV step taken for granted, next difference set at the sample
     - 4,751 / 5,150 / 4,688
     - 20.8 / 21.5 / 20.8 s
     - equal on all 15 samples
     - as committed
   * - 2: as 1, trapezoidal integration
     - 3,667 / 3,915 / 3,403
     - 16.8 / 20.5 / 14.8 s
     - -5.1 to +0.4 mV
     - +1.1 to +5.2 mV
   * - 3: as 2, 4 mV bracket with the margin at its far end, internal step capped at 5 ns
     - 3,166 / 3,347 / 2,913
     - 13.3 / 14.5 / 13.1 s
     - -6.5 to -0.6 mV
     - -1.7 to +4.2 mV (+11.2 mV on sample 12 at fs)

What the runs showed:

* Attempt 1 gives the bisection's own result. The 32 mV step after the first is tested only if the last
  bracket still ends on it, which needs one more pulse where the offset lies beyond 30 mV, and a full search of
  that side where it lies beyond 32 mV. Sample 74, the only one of 100 beyond 30 mV (43 mV at ss, 39 mV at fs),
  took ten pulses and gave the committed figures. Setting the next difference at the sample rather than 0.5 ns
  after SNE starts to fall saved only about two points a pulse.
* Trapezoidal integration cut the iterations by a third and brought the split closer to the reference on 10
  of the 11 samples (1.1 to 6.3 mV above it, against 4.3 to 7.4 mV). Its offsets moved by one 2 mV step on 5
  of the 15 samples, in both directions, and matched the reference on 7 of 11 against 10 of 11. It is not
  better on every sample: at fs, sample 12 of the runs below put the split 14.2 mV above the reference against
  6.4 mV for gear at 1e-4.
* The 4 mV bracket saves one pulse. The offset is still the middle of the last bracket, but the margin is taken
  at the end of the bracket farther from zero, so the coarser step can only lower it. The 5 ns cap on the
  internal step removes about 40 points from the quiet parts of the write and the read.

Attempt 3 is committed. Its run of 100 samples at ss (``signoff sim signoff/rawhide.toml sense_margin --corner
ss --samples 100 -j 1``) took 22.0 CPU-minutes (1,317 s of user and system time by ``/usr/bin/time``). The
committed bench took 23.2 s a sample on samples 1 to 5 on the same machine (38.7 minutes for 100), and 32.6
CPU-minutes for 100 samples in the CI run of c628079. Of the 100 samples, 98 took four pulses, one five and
sample 74 eight. The figures of the 100 samples are given in the
table below, against the CI run of 4f2983d.

.. list-table::
   :header-rows: 1

   * - figure at ss, 100 samples
     - attempt 3
     - committed bench
   * - margin, mean less 4 sigma
     - 260.1 mV
     - 263.7 mV
   * - margin, mean / sigma
     - 486.4 / 56.6 mV
     - 490.6 / 56.7 mV
   * - margin against the committed bench, each sample
     - -9.1 to +1.1 mV
     -
   * - offset, mean / sigma
     - 0.4 / 12.8 mV
     - 0.1 / 13.0 mV
   * - read errors
     - 0
     - 0
   * - CPU a sample
     - 13.2 s
     - 23.6 s (CI)

Samples 1 to 20 at sf and fs gave a mean less 4 sigma of 251.8 and 433.0 mV against 256.1 and 433.8 mV from the
same samples of the committed bench, no read error, and 13.1 and 12.0 s a sample. The margin of each sample
moved by -6.5 to -0.6 mV at sf and by -5.6 to +4.8 mV at fs, where the rise is that of sample 12.

At 13 s a sample the bench still takes about 22 CPU-minutes a corner, more than twice the target of 10. Of
the 13.4 s of sample 1 at ss, 2.5 s is parsing, 5.7 s the write and the read (275 accepted points) and 0.9 to
1.5 s each of the four pulses. The write and the read stay at reltol 1e-4, because a looser tolerance raises
the split (design note 1.17), and the offset needs four or five binary decisions to reach 2 to 4 mV in a
spread of 13 mV sigma. In the CI run of a3287b4, with eight runs side by side, the 100 samples took 25.8, 23.5
and 21.0 CPU-minutes at ss, sf and fs (ngspice's total elapsed time; 22.7, 20.9 and 18.4 minutes of total
analysis time), against 32.6, 35.6 and 31.4 in the CI run of c628079, and gave a mean less 4 sigma of 267, 264
and 451 mV. The target is not met after three
attempts, and it stays listed in signoff/pending (bench_cost).

**Sequences.** In the CI run of 4f2983d the bench at ss took 1,415 s of analysis (15,029 accepted and 2,082
rejected points, 51,955 iterations). Of the accepted points, 6,021 fell in the 3 us sleep, exactly two a
nanosecond: the 0.5 ns print step also caps the internal step, and the supply ramps need far fewer. A write
cycle took 197 points, a read 226 and an idle cycle 71. The one attempt capped the internal step at 5 ns
(``.tran 0.5n 4205n 0 5n``), with the print step unchanged. The runs (``signoff sim signoff/rawhide.toml
sequences --corner X -j 1``) are given in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - accepted points
     - iterations
     - analysis time, ``rusage``
     - analysis time, committed bench (CI of 4f2983d)
   * - ss
     - 8,429 (sleep 624)
     - 38,715
     - 18.5 min
     - 23.6 min (51,955 iterations)
   * - ff
     - 8,396
     - 36,825
     - 16.8 min
     - 23.1 min (50,550 iterations)

Every figure stayed within 2 ps or 0.3 mV of the committed bench: at ss the first read after retention took
5.9056 ns against 5.9057 ns, CLK to Q 4.2941 ns against 4.2942 ns, the precharge gap 1.3204 ns against
1.3186 ns and the highest unselected word line 12.71 mV against 12.68 mV, and at ff 1.5952, 1.0976, 0.2678 ns
and 31.94 mV against 1.5950, 1.0976, 0.2677 ns and 31.66 mV. Bit errors and missing transitions stayed at 0.
The sleep now takes 624 points, and a write cycle 172, a read 206 and an idle cycle 34 (18.3 and 16.8 minutes
of user time for the whole ``signoff sim`` command by ``/usr/bin/time``).

The same cap was then tried on the pattern bench, on the 24-cycle cut at ss of section 2.1 (attempt 7 there).
It saved 13 % of the accepted points and 6 % of the iterations, but the last read of the cut (cycle 23)
came 0.36 ns late on every bit (4.41 against 4.21 ns from CLK), while the other four reads moved by less than
9 ps. After the long steps of the quiet part the first step after the CLK edge was 0.41 ns long, and the
controller's input bridge sees an edge only at an accepted time point, so the controller started the cycle
0.41 ns after CLK. The pattern stimulus gives CLK as a PULSE source, whose edge end did not limit that first
step (0.1 of the step before it, 50 ps under the 0.5 ns cap). The sequences stimulus gives CLK as a PWL source
with both corners of each edge as breakpoints: in the two runs above, each of the 193 CLK corners was a time
point and the step after it was 10 ps at most, so the sequences bench keeps the cap. With 1 mV marks 10 ps
after the start of each CLK edge of the pattern cut (attempt 8 in section 2.1) the late read went away, but the
saving fell to 2 %, because the pattern bench has no long quiet stretch.

2.4 Per-run limits and the order of the runs
--------------------------------------------

Two CI runs of commit 96b38ca on one 8-core machine left CI no margin. With the machine otherwise idle the eight
pattern runs took 2,982 to 3,400 s of wall time, the slowest 3.3 minutes inside the bench's 60-minute per-run
limit, and CI took 6,103 s (102 minutes, 661 CPU-minutes). With two more ngspice runs on the same cores every
pattern run reached that limit and every pattern row was voided. The limit is wall-clock time, so a loaded
machine voids a run that is merely slow.

Each long bench now has a per-run limit of at least twice its wall time on an idle machine, in the table below.
The other benches keep signoff's 30 minutes, more than three times their longest run (supply_current, 8.7
CPU-minutes in the CI run of af04634).

.. list-table::
   :header-rows: 1

   * - bench
     - longest run, idle machine
     - per-run limit
   * - pattern
     - 72 min (ss, 71.9 minutes of wall time in the CI run of 5d9508f, section 2.8)
     - 150 min
   * - sequences
     - 35.5 min (ss, CI run of 5d9508f)
     - 75 min
   * - model_check
     - 8.1 min (ss, CI run of 5d9508f, with the characterization of section 8.2)
     - 40 min
   * - characterize (outside CI)
     - 12.7 CPU-minutes at ss (section 8.2)
     - 30 min
   * - march (outside CI)
     - 125 min (ss, section 9.3)
     - 260 min

The limits of pattern, sequences and march were raised from 120, 60 and 240 minutes after the CI run of
5d9508f, in which the slower machine of section 2.8 brought the pattern and sequences runs to 1.7 times inside
their limits. A limit only ends a run that has not finished, so no figure of a finished run depends on it.

signoff starts runs in the order of the rows, the locked rows first and then the configuration's own. In the
idle run the two sequences runs started after the 300 sense-margin samples and ran alone on two of the eight
cores for about 20 minutes. signoff/rawhide.toml now lists its rows with the long runs first: sequences,
read_timing, model_check, ctrl_delay, then the rows on the pattern runs (already started by the locked rows) and
the sense-margin samples last, so the short samples fill the cores behind the long runs. ``make check`` also
starts signoff/rawhide_array.toml and signoff/rawhide_schematic.toml in the background beside the macro's
configuration, prints their logs after it, and ends with the verdict of each configuration even when a step
before failed. The fault reruns of signoff/rawhide.toml follow its other checks inside signoff, which the
project cannot change; the longest is the model slip's model_check at tt.


The CI run of commit af04634 (``.ci/run`` on a fresh clone with an empty HOME, the machine otherwise idle) took
5,136 s of wall time, 85.6 minutes (1:25:40 by ``/usr/bin/time``), and 36,695 s of user CPU (612 minutes) with
205 s of system time, and ended in SIGNOFF PASS for all three configurations. Inside signoff/rawhide.toml the
spec check took 4,549 s and the fault reruns 535 s after it; signoff/rawhide_array.toml and
signoff/rawhide_schematic.toml ran beside it in its first minutes. The CPU of its runs is given in the table
below (ngspice's total analysis time a run), with the array extracted and the periphery still schematic.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a run
   * - pattern
     - tt 50.7, ss 49.5, ff 48.8, sf 49.9, fs 46.7, tt at 0.9 V 48.6, ff at 0.9 V 46.7, tt at 0.8 V 46.4
       minutes, 387 together
   * - sequences
     - ss 24.5, ff 22.8 minutes
   * - read_timing
     - ss at -40 C 4.3, at 85 C 4.1 minutes
   * - supply_current
     - tt 8.7 minutes
   * - sense_margin, 100 samples
     - ss 24.7, sf 26.1, fs 34.8 minutes
   * - model_check
     - tt 10.3 minutes with the characterization of section 8.2, about 5 before it (``signoff sim``)

The new rows of this change (``write_precharge_gap``, ``q_hold`` and the model's failure supplies) read runs that
CI made already and add none. The sense-margin bench at fs took 34.8 CPU-minutes against 19.1 in the CI run of
f358a0b, with the same samples and a read that now flips cell 0 from a set state; ss and sf moved by 0 and
5 minutes. The block benches of this change run outside CI: write_overlap_tb 6 to 12 CPU-minutes a corner,
ctrl_setup_hold 23 to 26 and characterize 6.2 to 8.0.

2.5 Sense margin on both read sides and on floating bitlines
------------------------------------------------------------

The sense-margin bench reads the 1 written into row 0 and finds the sense amplifier's offset with both
bitlines held through 1 kohm, 50 mV below VDD. In a read the bitlines float from precharge, one stays near VDD
and the read of a 0 is the other side. Two settings of the bench deck (``written`` and ``floating``, both left
at the read of a 1 with held bitlines in the sign-off rows) let the same deck read a 0, with every other cell
holding 1, and let the bitlines float from their set levels 0.2 ns before each SNE pulse, the higher one at
VDD and the lower one below it by the tested difference. Cell 0 now starts from the complement of the written
value, so the write always flips it. The bitline load now carries the extracted 0.91 fF between BL and BR of a
column as a capacitor between them, out of the 9.8 fF of the largest extracted bitline (the 2.41 fF to the
neighbouring column's bitline stays a load to ground).

Each setting was run on samples 1 to 20 at ss, sf and fs (``signoff sim signoff/rawhide.toml sense_margin
--corner ss,sf,fs --samples 20 --at written=W --at floating=F -j 2``, schematic column with the extracted wire
loads of the array before its word lines were strapped, about 35 minutes of wall time for the four settings on
two cores beside other runs). The bench now carries the strapped loads (section 3), which lower the split. The figures are
given in the table below, as mean less 4 sigma of the margin over the 20 samples, and the sigma of the offset.

.. list-table::
   :header-rows: 1

   * - setting
     - margin ss
     - margin sf
     - margin fs
     - offset sigma ss / sf / fs
   * - read of 1, held bitlines (sign-off rows)
     - 256.6 mV
     - 254.0 mV
     - 428.2 mV
     - 13.1 / 14.0 / 13.8 mV
   * - read of 1, floating bitlines
     - 256.8 mV
     - 253.7 mV
     - 424.3 mV
     - 14.1 / 13.9 / 14.6 mV
   * - read of 0, held bitlines
     - 275.6 mV
     - 279.3 mV
     - 454.3 mV
     - 13.1 / 14.0 / 13.8 mV
   * - read of 0, floating bitlines
     - 274.5 mV
     - 280.0 mV
     - 454.4 mV
     - 14.0 / 13.9 / 14.3 mV

Floating bitlines moved the offset sigma by 1 mV at most and the margin by 4 mV at most, and the read of a 0
has 19 to 26 mV more margin than the read of a 1, so the sign-off rows keep the read of a 1 with held bitlines,
which is the smaller margin in every case. Each setting costs what the committed bench costs, so running both
sides in CI would double the bench's 19 to 25 CPU-minutes a corner for no smaller figure.

2.6 Run time with the drawn periphery
-------------------------------------

With the row decoder and the column blocks extracted, every macro run got slower. The CPU of each macro bench
in the CI run of af04634 (schematic periphery) and in that of de31b1f (drawn periphery, same eight-core
machine, otherwise idle) is given in the table below, as ngspice's analysis time.

.. list-table::
   :header-rows: 1

   * - bench
     - af04634
     - de31b1f
   * - pattern, each of the eight runs
     - 46.4 to 50.7 CPU-min
     - 56.0 to 64.4 CPU-min
   * - pattern, all eight
     - 387 CPU-min
     - 482 CPU-min
   * - sequences, ss / ff
     - 24.5 / 22.8 CPU-min
     - 24.9 / 24.2 CPU-min
   * - supply_current, tt
     - 8.7 CPU-min
     - 11.8 CPU-min
   * - read_timing, ss at -40 C / 85 C
     - 4.3 / 4.1 CPU-min
     - 6.0 / 4.9 CPU-min
   * - sense_margin, ss / sf / fs, 100 samples
     - 24.7 / 26.1 / 34.8 CPU-min
     - 25.9 / 22.7 / 24.1 CPU-min

The two read_timing runs at ss were also made alone on one thread each (``signoff sim signoff/rawhide.toml
read_timing --corner ss``, a lightly loaded machine): 185.5 and 183.9 s before, 225.9 and 207.5 s after. The
circuit grew from 14,535 to 14,931 equations and took 9 % more Newton iterations (5,741 against 5,268 on
average). Runs with only the decoder drawn and with only the columns drawn took 15 % and 8 % more iterations.
The drawn decoder is 572 device instances against the schematic's 496 (its wide devices are folded into
fingers) with 2,223 extracted capacitors, and the sense amplifier slice has 13 instances against 11.

The column bench sense_margin simulates the drawn write driver, sense amplifier and latch of its column
extracted, but keeps its cut of the decoder (the enable delays and row 0's gates as schematics), now with the
drawn lines' extracted wire on the delayed enables and copied lines and 15/16 of the drawn strips' SAE, WDE and
WDE_N lines for the other columns. The whole extracted decoder would add its 572 device instances to each of
the 300 samples of a bench that is already over its CPU target, so the cut stays and is listed in
signoff/pending (sense_margin_decoder).

The new benches are short. The four configurations of the drawn blocks take 20 to 40 s of wall time each on
one or two cores (``signoff run signoff/rawhide_NAME.toml``), about 2 CPU-minutes together, and run beside the
macro's configuration in ``make check``. The model_check bench now gives its block simulations two jobs beside
the transistor read, so the planted fault's lone rerun of it after the spec took 250 s against 535 s before.

CI on a fresh clone of de31b1f took 5,663 s of wall time (94.4 minutes) and 41,215 s of user CPU (687
CPU-minutes), with the spec 5,354 s and the fault reruns 250 s after it. The spec is bound by its CPU: 687
CPU-minutes on eight cores are 86 minutes. CI is therefore 4.4 minutes over its 90-minute target, and it stays
listed in signoff/pending (bench_cost) with these figures. The xtrtol study of section 2.1 suggests a way back:
at ``set xtrtol=7`` a pattern cut took 38 % fewer iterations, but moved clk_to_q by 8 %, and no value between 1
and 7 has been run with gear integration.

2.7 Truncation tolerance of the pattern bench
---------------------------------------------

The next attempt on the CI time was a truncation tolerance between the committed 1 and the 7 of section 2.1,
with gear integration. The 24-cycle cut of the pattern bench at ss (section 2.1) was made from the deck that
``signoff sim signoff/rawhide.toml pattern --corner ss`` writes, now with the drawn periphery, and run with
ngspice directly, one thread each, four runs side by side. A reference ran at reltol 1e-4 from the operating
point at reltol 1e-3, written out with ``wrnodev`` as ``.ic`` values (1,923 nodes) and started with ``uic``.
Each run's 72 Q transitions were compared with those of the reference, as the time from the CLK rise to the Q
crossing of half the supply. The results are given in the table below (ngspice's total analysis time, four runs
on a loaded machine).

.. list-table::
   :header-rows: 1

   * - setting
     - CPU
     - accepted / rejected
     - iterations
     - Q edges against the reference, mean (range)
   * - reference, reltol 1e-4
     - 1,855 s
     - 10,898 / 4,306
     - 52,627
     -
   * - committed, trtol 1
     - 977 s
     - 5,344 / 1,463
     - 25,268
     - +34 ps (+23 to +45 ps)
   * - ``set xtrtol=2``
     - 820 s
     - 4,399 / 1,073
     - 21,060
     - +80 ps (+44 to +102 ps)
   * - ``set xtrtol=3``
     - 762 s
     - 3,949 / 870
     - 18,911
     - +111 ps (+53 to +171 ps)

Every Q edge comes late against the reference, and the error grows with the tolerance. At 2 the slowest read of
the cut moved from 4.915 to 4.980 ns (4.880 ns in the reference), 2.0 % late, for 16 % less CPU. A late Q makes
the access figures pessimistic and the output hold optimistic by the same amount, and the hold has no limit.
benches/pattern.sp now sets ``xtrtol=2``. The whole pattern bench was then run at ss, ff, ff at 0.9 V, fs and
tt at 0.8 V (``signoff sim signoff/rawhide.toml pattern --corner X --at vdd=V -j 1``, five runs beside the
self-test's transistor run and a controller table run, so their CPU says little). Its figures are given in the
table below against the CI run of de31b1f, which had the same circuits and trtol 1.

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - ff
     - ff, 0.9 V
     - fs
     - tt, 0.8 V
   * - access, de31b1f / xtrtol 2
     - 6.59 / 6.62 ns
     - 1.77 / 1.78 ns
     - 3.25 / 3.28 ns
     - 4.40 / 4.42 ns
     - 6.52 / 6.59 ns
   * - bit errors, missing Q transitions
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - accepted / rejected time points
     - 19,536 / 5,101
     - 20,683 / 5,173
     - 18,972 / 4,186
     - 18,896 / 4,286
     - 18,303 / 4,476
   * - CPU, loaded machine
     - 63.5 min
     - 60.4 min
     - 56.9 min
     - 58.8 min
     - 59.2 min

At ff, where the gaps are smallest, the far-end WWL to precharge gap was 0.657 ns (0.66 in de31b1f), the gap
between precharge and write drive 0.191 ns (0.20), the output hold 1.186 ns (1.18) and the highest unselected
word line 4.92 % of VDD (5.07 %). Every figure stays on the same side of its limit with the same margin to a
few percent.


2.8 CI with the self-test and the looser truncation tolerance
-------------------------------------------------------------

CI on a fresh clone of 5d9508f (empty HOME, started with the self-test's transistor run of section 9.3 still
on one core for its first 18 minutes, then otherwise idle) ended in SIGNOFF PASS for all seven configurations,
with 57 of 57 spec items, 18 goals and 4 faults in signoff/rawhide.toml. It took 6,881 s of wall time inside
``.ci/run`` (1:55:04 with the install, by ``/usr/bin/time``), 50,356 s of user CPU (839 CPU-minutes) and 307 s
of system time. The spec took 6,410 s and the fault reruns 357 s. The CPU of its macro benches is given in the
table below against the CI run of de31b1f (ngspice's analysis time; the sense-margin bench as the sum of its
samples' elapsed time).

.. list-table::
   :header-rows: 1

   * - bench
     - de31b1f
     - 5d9508f
     - circuit or deck changed
   * - pattern, each of the eight runs
     - 56.0 to 64.4 CPU-min
     - 61.7 to 71.5 CPU-min
     - xtrtol 2
   * - pattern, all eight
     - 482 CPU-min
     - 534 CPU-min
     - xtrtol 2
   * - sequences, ss / ff
     - 24.9 / 24.2 CPU-min
     - 35.2 / 34.4 CPU-min
     - no
   * - supply_current, tt
     - 11.8 CPU-min
     - 13.8 CPU-min
     - no
   * - read_timing, ss at -40 C / 85 C
     - 6.0 / 4.9 CPU-min
     - 7.2 / 6.5 CPU-min
     - no
   * - sense_margin, ss / sf / fs, 100 samples
     - 25.9 / 22.7 / 24.1 CPU-min
     - 36.5 / 42.5 / 38.6 CPU-min
     - no

The benches whose decks did not change took 17 to 87 % more CPU than in the run of de31b1f, and the whole CI
22 % more CPU, so the machine ran each simulation markedly slower than in the earlier sessions, most of all
for the short runs at the end, when all eight cores were busy. The pattern runs took 11 % more, so against
the unchanged benches the looser tolerance saved CPU as the cut of section 2.7 said (16 % fewer iterations),
but no run here measures the saving on the full bench on one machine state. The new benches are small: the
self-test bench around the model takes about 1 CPU-second for its six Icarus runs, the march_flow bench 144 s
of CPU (117 s of wall time), and the planted engine slip's rerun of the bench a few seconds.

CI is therefore 25 minutes over its 90-minute target and 5 minutes inside the 120-minute landing limit on this
machine. The target stays in signoff/pending (bench_cost) with these figures. The pattern bench is 67 % of the
CPU, and its cost is set by the truncation-error steps of a whole-core PSP evaluation (section 2.1), which a
looser tolerance trades against accuracy at about 1 % of access time for 16 % of CPU.

3 Drawn layout
==============

layout/sram_array.py draws st2_half once and places it twice in st2_cell, the second copy mirrored about the
cell centre, so the two halves match. The cell pitch is 3.50 um by 3.065 um (10.73 um2), and the array with
its replica, precharge and tie rows covers 3,540 um2 (3,496 um2 before the word-line straps). Bitlines run on
Metal2, word lines on poly strapped in Metal3, and rails on Metal1. Q crosses to the other half on Metal2 and QB on Metal1, so the two storage nodes carry slightly
different wiring (1.11 fF against 1.02 fF at row 0, column 0). From the bottom the rows are the precharge row,
a tie row, rows 0 to 7, a tie row, rows 8 to 15, the replica row and a tie row, with odd rows mirrored. The
replica cells use the same half with their inputs tied to the rails and their bitline stubs tied to VDD and
VSS, off the column bitlines.

The extracted wiring, capacitance only, is given in the table below against the estimate that the schematic
carried before. It is the sum of the capacitors on each net in the extracted netlist that ``signoff sim
signoff/rawhide.toml sequences --corner ff`` simulated.

.. list-table::
   :header-rows: 1

   * - net
     - extracted
     - estimate before
   * - BL, BR
     - 8.7 to 9.8 fF
     - 3.2 fF
   * - WL
     - 6.0 to 6.4 fF
     - 6.4 fF
   * - WWL, RWWL
     - 6.7 to 6.9 fF
     - 6.4 fF
   * - PCH_N
     - 9.8 fF
     - 6.4 fF

The bitlines carry three times the estimate, because Metal2 runs beside the neighbouring column's bitline over
its whole length.

Every WL, WWL and RWWL is strapped in Metal3 and contacted to its poly at the decoder-side pad, once in
mid-array and just past the last column (design review R20). The WL strap runs over its poly. The WWL and RWWL
straps run 1.68 um from the WL straps on either side, because over their own poly they lay 0.375 um from the WL
strap and coupled 8.8 fF into it (1.31). Each contact is a stack of Cont, Via1 and Via2. The mid-array contact of
WL sits at the centre of column 7, and that of WWL and RWWL at the centre of column 8, below its poly and clear
of the PMOS. At the far end the poly contact is carried on Metal1 under the supply straps to a via stack beyond
them (1.30), which widens the array to 3,540 um2. RWWL is labelled at both ends as one port (1.29), and the sense
timer's detector is to be wired to the far label when the control blocks are drawn.

The extracted wiring of the strapped array, capacitance only, is given in the table below against the array
without straps (``signoff extract signoff/rawhide_array.toml sram_array``).

.. list-table::
   :header-rows: 1

   * - net
     - without straps
     - strapped
   * - BL, BR
     - 8.7 to 9.8 fF
     - 9.9 to 10.9 fF
   * - WL
     - 6.0 to 6.4 fF
     - 11.8 to 13.8 fF
   * - WWL
     - 6.8 to 6.9 fF
     - 14.3 fF
   * - RWWL
     - 6.7 fF
     - 13.0 fF

Most of the added load is coupling between neighbouring straps. The far-end lag to 90 % was computed on an RC
ladder of 0.25 um sections driven by a step at the decoder-side pad. The poly is 7.0 ohm a square (rsil,
typical, from the kit's ngspice resistor corners). Metal3 is 88 mohm a square, and a Cont, Via1 and Via2 are 15,
9 and 9 ohm (typical values of the kit's Magic extraction rules). The line capacitance is the extracted wiring
of the worst row plus the gate charge of one row at ss (WL 5.6 fF, WWL 13.1 fF, RWWL 15.9 fF, from a one-row
schematic deck at 0.9 V and -40 C with 1 Tohm shunts, 1.32). The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - line
     - poly resistance
     - capacitance without and with strap
     - far-end lag without strap
     - far-end lag with strap
     - slowest cell with strap
   * - WL
     - 3,042 ohm
     - 11.9 and 19.3 fF
     - 38.1 ps
     - 1.9 ps
     - 3.8 ps
   * - WWL
     - 1,987 ohm
     - 20.0 and 27.4 fF
     - 42.1 ps
     - 2.6 ps
     - 4.1 ps
   * - RWWL
     - 1,987 ohm
     - 22.7 and 28.9 fF
     - 47.8 ps
     - 2.9 ps
     - 4.6 ps

With the worst-case sheet resistance at 85 C (7.98 ohm a square, 3,100 ppm/K) and the high contact values (20
ohm) the slowest cell lags by 7.0 ps at most, under the 10 ps target. The closed form 1.02 RC agrees with the
ladder without strap to 4 %. The plan's 74 ps for WWL assumed 38 fF of load. The gate charge measured on one row
gives 20 fF, so about 42 ps.

The added load slows the read. In sense_timer_tb at ss (``make block BENCH=sense_timer_tb CORNER=ss``, extracted
array, the strap alone on the committed cells) WL5 rises 83 ps later, SAE 50 ps later and the split at SAE falls
from 491 mV to 451 mV, against the 5 to 9 mV that the plan expected from 5.6 fF a strap. RWL_LOW comes 183 ps
later after WLE falls, so the precharge gap grows from 1.32 ns to 1.41 ns. read_timing at ss rose from 5.83 ns
to 5.87 ns at -40 C and from 5.15 ns to 5.17 ns at 85 C, with no bit error (``signoff sim signoff/rawhide.toml
read_timing --corner ss``).

3.1 Column periphery
--------------------

The column periphery is three strips of pitch-matched slices below the precharge row, from the top the write
drivers, the sense amplifiers and the output latches, one slice a column, stepped without mirroring at the
array's 3.50 um. Each script draws one slice and writes it twice: alone under a labelled top cell (the cell
that the macro benches simulate extracted, sixteen times) and as a strip of an end slice, 16 slices and an end
slice (the cell NAME_strip of signoff/rawhide_NAME.toml, whose drc and lvs judge the abutment). The bitlines
continue on Metal2 at x = 0.56 and 2.94 um of each slice through the write driver into the sense amplifier,
the outputs OUTN and OUTP reach the latch on Metal2 at 1.40 and 2.10 um, Q leaves the latch on Metal3 at 2.45
um, and D leaves the write driver on Metal3 at the slice centre, where the assembly's feed over the sense
amplifier and latch couples both halves alike (1.40). The enables cross each slice on Metal1. The strips'
sizes are given in the table below, from signoff's area figures of the CI run of de31b1f, which include the
wells that reach 0.20 um past the strips' ends.

.. list-table::
   :header-rows: 1

   * - block
     - slice height
     - strip width
     - strip area
   * - write_driver
     - 6.90 um
     - 57.8 um
     - 401.6 um2
   * - sense_amp
     - 9.93 um
     - 63.0 um
     - 627.6 um2
   * - sr_latch
     - 8.56 um
     - 57.8 um
     - 498.2 um2

layout/write_driver.py and layout/sr_latch.py each draw one half of their block (the BL side of the driver,
the set side of the latch) and place it twice in the slice, the second copy mirrored about the slice centre.
The data inverter of the driver and the output inverter of the latch sit on the centre line with their gates
along y. The driver holds, from the bottom, the VSS rail, the inverter NMOS, the NMOS stacks, the WDE and
WDE_N lines, the PMOS stacks, the inverter PMOS and the VDD rail, and its NWell runs up to its top edge and
joins the precharge row's. The latch has its input and output inverters in a lower row and the NOR pair in an
upper, flipped row that shares the VDD rail. Its two VSS rails are joined on Metal3 at x = 0.40 and 3.10 um.
Both strips end in a 0.90 um end slice of rails and ties.

layout/sense_amp.py draws every gate of the StrongARM vertically, and each device of a matched pair is the
mirror image of its partner about the slice centre, with the same gate orientation and surroundings. From the
top the slice holds the substrate tie under the VSS rail, the tail under the SAE line, one diffusion strip with
the input pair and a 2.00 um finger of the NMOS cross pair, which share TAIL at the centre, then the 1.00 um
finger of the cross pair, the cross-coupling tracks, and in the NWell the PMOS cross pair, the reset devices
and the VDD rail. The end slices of its strip are dummies that repeat every device with its terminals on its
own rail, so that every real pair has neighbours of the same pattern, and lvs drops them. The extracted slice
has 1.3 to 1.9 mV of systematic offset (1.39).

The extracted wiring of one slice, capacitance only, is given in the table below, as the sum of the capacitors
on each net in the netlists of each configuration's pex, with the figure across the 16 slices of the strip.
The schematic periphery carried 5.6 fF on each of SAE, WDE and WDE_N for the whole row of columns.

.. list-table::
   :header-rows: 1

   * - net
     - one slice
     - across the strip
   * - SAE
     - 3.80 fF
     - 48.1 fF
   * - WDE, WDE_N
     - 1.30 fF, 1.33 fF
     - 20.7 fF, 21.1 fF
   * - OUTN, OUTP
     - 3.09 fF, 3.10 fF
     - 3.2 fF a column
   * - whole slice: write_driver, sr_latch
     - 7.12 fF, 7.50 fF
     - 107.9 fF, 117.1 fF

3.2 Row decoder
---------------

layout/row_decoder.py draws the decoder of cells/row_decoder.sp as one flat cell whose right edge is placed
1.20 um left of the array, in the array's own vertical frame. Beside the array there is one 3.065 um row slice
for each of rows 0 to 15 at the array's row origins, odd rows mirrored about their centre, and a 1.55 um tie
slice at each of the array's three tie rows, so that every row's WL and WWL leave on Metal1 at the heights of
the array's own lines. The replica row's slot holds only rails, for the sense timer's replica driver. A row
slice holds, from the left, a NAND3 that loads a copied line, the WWL NAND3 and driver, and the WL NAND3 and
driver. VSS runs at the bottom edge and VDD at the top, so a mirrored pair shares one 0.40 um rail, with the
ties on the seams. The eight predecode lines, the two copied lines and the two delayed enables run on Metal2 at
a 0.90 um pitch from the foot to row 15, and each row takes its inputs from them on Metal3. WLE_LINE loads the
even rows and WWLE_LINE the odd ones, so each copy carries its eight NAND3 inputs along the strip as a real
predecode line does. The foot below the strip holds the address inverters, the predecoders and the two enable
delays in two rows of gates over channels of Metal3 tracks, with A0 to A3, WLE and WWLE at its bottom edge.

The strip is 25.74 um wide from y = 1.80 to 58.56 um, the foot 53.9 by 32.2 um, and the cell covers 6,890 um2
(signoff's area figure, CI run of de31b1f). The extracted wiring of the long lines is given in the table below.

.. list-table::
   :header-rows: 1

   * - net
     - extracted
     - estimate before
   * - PA0 to PA3, PB0 to PB3
     - 30.5 to 34.0 fF
     - 3.2 fF
   * - WLE_LINE, WWLE_LINE
     - 32.7 fF, 35.5 fF
     - 3.2 fF
   * - WLE_DELAYED, WWLE_DELAYED
     - 45.6 fF, 49.4 fF
     - 3.2 fF

With the address changing from row 0 to row 15 together with the enables (a scratch bench, not committed), the
copied line settled 83 ps before the slowest predecode line (PB3) at ss on the extracted layout and 21 ps
before it on the schematic, and the delayed enable followed PB3 by 0.34 ns at ss and 73 ps at ff. The margin of
the enable delay therefore comes from its AND's two stages, not from the copy. The old row's WL stayed below
0.03 % and its WWL below 0.44 % of VDD.

3.3 Block rows
--------------

Each drawn block has a configuration of its own, signoff/rawhide_NAME.toml, with drc, lvs and extraction of
its cells and one row on the block alone at tt, ss and ff, from a short bench that drives it through kit
buffers or 1 kohm and loads it with its next stage. The figures are given in the table below, from the CI run
of de31b1f (extracted) and from ``signoff sim signoff/rawhide_NAME.toml BENCH --corner X --schematic`` before the
layouts (schematic).

.. list-table::
   :header-rows: 1

   * - configuration, row
     - tt schematic / extracted
     - ss schematic / extracted
     - ff schematic / extracted
     - limit
   * - rawhide_write_driver, bitline_low (WDE to the low bitline at 10 % of VDD)
     - 0.167 / 0.173 ns
     - 0.478 / 0.507 ns
     - 0.135 / 0.140 ns
     - 1.0 ns
   * - rawhide_sense_amp, sae_to_output (SAE to the falling output, 100 mV)
     - 0.197 / 0.207 ns
     - 0.413 / 0.447 ns
     - 0.176 / 0.183 ns
     - 0.5 ns
   * - rawhide_sr_latch, q_disturb (move of a kept Q)
     - 0.96 / 1.97 mV
     - 0.96 / 1.32 mV
     - 0.78 / 2.24 mV
     - 50 mV
   * - rawhide_sr_latch, input_to_q (stretch, output to Q)
     - 0.324 / 0.338 ns
     - 1.070 / 1.132 ns
     - 0.239 / 0.246 ns
     - 0.4 ns (stretch)
   * - rawhide_row_decoder, enable_to_word_line (WLE or WWLE to row 15 at 90 %)
     - 0.515 / 0.619 ns
     - 1.510 / 1.919 ns
     - 0.377 / 0.438 ns
     - 2.0 ns

The write driver's bench loads its column with 16 schematic cells, the precharge device and the largest
extracted bitline wiring of the drawn array (9.8 fF a bitline, 6.9 fF on WWL). The latch's bench drives it from a
schematic sense amplifier with SAE through sg13g2_buf_2, and its row is the move of a kept Q with a 20 mV split.
Its delay from the sense amplifier's output to Q is printed as a stretch row against its 0.4 ns budget, which
the schematic already missed (1.13, signoff/pending block_budgets). The decoder's bench holds the address on
row 15, the row farthest from the foot, with sixteen schematic cells and 13.8 fF and 14.3 fF of strap wire on
WL15 and WWL15, and 20 fF and 28 fF on every other line (the charge one row of cells drew in a schematic run,
plus the wire). It fails the row if an unselected line rises above 10 % of VDD.

4 Leakage budget
================

The leakage row is met at ff, 0.7 V and 85 C with 234.3 nA on the extracted array (234.5 nA on the schematic)
against 500 nA (``signoff run signoff/rawhide_array.toml``). That is 0.86 nA for each of the 272 cells,
replica row included, with the precharge off and the bitlines floating. The plan's 1.3 nA for each cell assumed
that floating bitlines remove the AX and NF paths of the 0 side. They do not remove the AX path, because in a
checkerboard column the bitline is shared: current flows from the 1-side AX of half the cells, through the
bitline, into the 0-side AX of the other half. By the estimate of review R17 that path carries about 60 % of
the array leakage (not measured separately here), so a wider or shorter AX raises it directly. The replica row
added 5 nA when it moved into the array (229 nA before on the same bench, CI run of commit 5c9e61f).

5 Crossings of the ranges
=========================

Each block's shortest bench was run once at the crossings that the ranges allow, outside CI, with ``make
crossings`` (benches/blocks/crossings.toml, one ngspice thread a run, the schematic blocks and the extracted
array). Slow and cold is ss (0.9 V, -40 C). Fast and hot is ff at 85 C, at 0.9 V and at the retention supply
of 0.7 V. The passives were set against the transistors in two corners, ss_bcs (ss transistors, fast
passives) and ff_wcs (ff transistors at 1.32 V, slow passives). The table below gives the main figure of each
bench. Every run completed and every bench did its job at every crossing, after the write driver bench was
mended (1.15).

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss
     - ff, 0.9 V
     - ff, 0.7 V
     - ss_bcs
     - ff_wcs
     - budget
   * - controller_tb, CLK to WLE
     - 0.28 ns
     - 0.19 ns
     - 0.27 ns
     - 0.28 ns
     - 0.14 ns
     - 0.3 ns with the buffers
   * - pch_driver_tb, precharge release
     - 0.52 ns
     - 0.26 ns
     - 0.50 ns
     - 0.52 ns
     - 0.13 ns
     -
   * - row_decoder_tb, enable delay, first run
     - 1.04 ns
     - 0.52 ns
     - 1.02 ns
     - 1.04 ns
     - 0.25 ns
     - 1.0 ns
   * - row_decoder_tb, enable delay, after the resize of 1.13
     - 0.99 ns
     - 0.49 ns
     - 0.96 ns
     - 0.99 ns
     - 0.24 ns
     - 1.0 ns
   * - sense_amp_tb, resolve 100 mV
     - 0.41 ns
     - 0.28 ns
     - 0.42 ns
     - 0.41 ns
     - 0.18 ns
     - 0.5 ns
   * - sense_timer_tb, split at SAE
     - 489 mV
     - 535 mV
     - 419 mV
     - 489 mV
     - 728 mV
     -
   * - sense_timer_tb, precharge gap
     - 1.33 ns
     - 0.61 ns
     - 1.26 ns
     - 1.33 ns
     - 0.27 ns
     - above 0.1 ns
   * - sense_timer_tb, split at SAE, after the resize of 1.13
     - 491 mV
     - 535 mV
     - 419 mV
     - 491 mV
     - 726 mV
     -
   * - sense_timer_tb, precharge gap, after the resize of 1.13
     - 1.32 ns
     - 0.61 ns
     - 1.26 ns
     - 1.32 ns
     - 0.27 ns
     - above 0.1 ns
   * - sr_latch_tb, SAE to Q
     - 1.46 ns
     - 0.74 ns
     - 1.29 ns
     - 1.46 ns
     - 0.41 ns
     - 0.9 ns with the sense amplifier
   * - sr_latch_tb, SAE to Q, 10 ps print step (1.13)
     - 1.46 ns
     - 0.74 ns
     - 1.28 ns
     - 1.46 ns
     - 0.41 ns
     - 0.9 ns with the sense amplifier
   * - wde_driver_tb, WDE release
     - 0.75 ns
     - 0.37 ns
     - 0.71 ns
     - 0.75 ns
     - 0.19 ns
     -
   * - write_driver_tb, bitline to 10 %
     - 0.40 ns
     - 0.23 ns
     - 0.46 ns
     - 0.40 ns
     - 0.12 ns
     - 1.0 ns

The controller block bench gave the same sequence at every crossing: the write with RET 100 ps before its edge
stored address 5 with every address bit changed, no enable rose in retention, and precharge returned 45 ns
after RET fell. The macro contains no kit resistor or capacitor, so the passive corners move nothing (ss_bcs
equals ss to the last digit). At 0.7 V, which is a retention supply and not an operating one, every block
still works, at about the speed of ss at 0.9 V.

Two block budgets were missed at slow and cold in this run, as at the first landing (1.13): the enable delay by
4 % and SAE to Q by 0.56 ns. The whole read stayed at 4.8 ns against 8 ns (pattern and read_timing, extracted
array, with the 0.5 ns controller reserve of that time), so neither was mended in this pass. With the
controller's measured read start (7.3) the whole read is 5.9 ns at ss. The enable delay was later brought to 0.99 ns at ss by resizing
its last two stages (1.13). row_decoder_tb was then run again at the five crossings (``make crossings
CROSSING_BENCHES=row_decoder_tb JOBS=1``), with the figures of the second row above, the highest unselected
word line at 1.5 mV or less, and no failed run. sense_timer_tb, which holds copies of the enable path, was run
again at the five crossings in the same way (``make crossings CROSSING_BENCHES=sense_timer_tb JOBS=2``), with
no failed run. The split at SAE moved by 2 mV at most and the precharge gap by 0.01 ns at most (the rows after
the resize above). sr_latch_tb was run again at the crossings with its 10 ps print step (1.13), and SAE to Q
moved by 0.01 ns at most. The macro benches were not run at the crossings. SAE to Q stays listed in
signoff/pending.

6 Controller testbench
======================

tb/rawhide_tb.sv drives the real-number model of the macro in Icarus, and through it the controller that the
model contains. The clock runs at 40 MHz and stops low for retention, VDD is a real number at 1.2 V that is
ramped to 0.7 V in retention, and the inputs change a quarter period (6.25 ns) before each rising edge. RET is
moved near an edge only where a case asks for it.

At each rising edge the bench predicts from the port rules of the README (section 2) whether the edge must,
may or must not accept a strobe: the third edge after RST_N rises is the first access, RET acts through two
flops, and WR wins over RD. Where RET changes at the edge itself, either capture is correct, so the following
edge may go either way and the scoreboard takes what the controller did. One picosecond after the edge the
enables, a_q and d_q are compared with the prediction. A scoreboard holds every word, and Q is compared 0.1 ns
before the next rising edge, with the word read in a read cycle and with the last read in every other cycle.

Three monitors run through the whole run:

* every pulse on wle, wwle, wde and sne is measured. A pulse that rises while ready is low, rises away from
  a CLK rise, falls away from a CLK fall or is shorter than the high phase less 0.1 ns is a failure;
* twice a cycle, 3 ns after each half-period mark, an enable in the CLK low phase or while ready is low,
  precharge off with no enable and no retention, and precharge on during an enable or in retention are
  failures;
* from the time ready is high after a reset, the same samples count every X or Z on q, pch, wle, wwle, wde,
  sne, a_q and d_q in ``unknown_outputs``.

RST_N clears ready at once, so a reset in the high phase of a write ends its enables early. Such a pulse is
not counted as a runt when it ends at the instant RST_N falls. The bench expects exactly three of them (wle,
wwle and wde of the one write that R5 cuts) and writes that word again, since a real array may hold it
half-written. The bench also fails when fewer reads were checked than accepted, or when too few reads and
pulses were checked to trust a clean result.

The cases are given in the table below, in the order in which they run.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - case
     - stimulus
     - checked beyond the monitors
   * - reset
     - three cycles in reset, writes at the first two edges after RST_N rises, then every word written and read
     - the first two edges accept nothing, the third does
   * - rd_wr
     - RD and WR together, twice, after a read of another word
     - the write lands, no sense enable, Q keeps the last read
   * - ret_rules
     - RET raised a quarter period before two accesses and two more strobes, lowered with the clock stopped,
       then raised and lowered with the clock running and three strobes after it
     - the two edges after RET rises accept, later ones do not; the first two edges after RET falls accept
       nothing, precharge returns in the cycle that the second starts, the third accepts
   * - C1
     - RET rises 5 ns into the high phase of a write, then a write, a read and a refused write; clock
       stopped, VDD ramped to 0.7 V over 1 us, held 2 us and ramped back
     - full-width write enables, the word read back after retention with every other word
   * - R13
     - RET rising, then falling, at -100, -50, -10, 0, +10, +50 and +100 ps from a rising edge, with a write
       at every edge alternating between a row and its complement, so all four address bits change (14 runs)
     - acceptance at each edge, every word read back after each run
   * - R5
     - reset after an odd number of writes with the clock running, after three writes with the clock
       stopped, after an odd number of reads, and 5 ns into the high phase of a write
     - first access at the third edge, every word read back
   * - random
     - 4,000 cycles from seed 1597 (``$random``): 6 % idle, 8 % RD and WR together, the rest reads and
       writes in equal parts, random address and data
     - scoreboard, then every word read back

In zero-delay simulation RET at the edge only decides which capture happens, and never goes metastable. The
R13 case therefore shows that both captures give whole writes to the addressed rows and that the acceptance
rules hold. The resolution time of the synchroniser is a matter of the synthesized flops.

The bench runs with ``make ctrl-bench`` or, as the rows ``ctrl_bench`` and ``ctrl_reset`` read it, with
``signoff sim signoff/rawhide.toml ctrl_bench --corner tt``. Both call scripts/ctrl_bench.sh, which compiles
with ``iverilog -g2012`` and runs ``vvp`` with ``+model_params=model/rawhide_tt.params``, and which exits
non-zero when Icarus fails or when either figure is missing. The figures in the table below are from
``make ctrl-bench`` on the model of commit c628079 with model/rawhide_tt.params as characterized at tt. The first
runs, on the model as first written with a parameter file of typical values written for them, gave the same
counts, which do not depend on the model's access time while it stays under 24.9 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - failures
     - 0
   * - unknown_outputs
     - 0
   * - reads checked against the scoreboard
     - 1,999
   * - writes seen
     - 2,120
   * - enable pulses measured
     - 10,358
   * - CPU time, compile and run
     - 0.25 s

The two planted controller slips were applied to a copy of the project and run through the same command.
With ready no longer gating the write enable, the bench gave 20 failures. The write enable was unknown at the
two edges in reset at power-up, three of the four resets of case R5 raised wle, wwle and wde for a high phase
while ready was low, those writes put 0 into word 0, and no enable was cut by the reset in the
high phase of a write. With the
address and data registers not cleared while ready is low, it gave 4 unknown outputs (a_q and d_q, in the two
samples between ready and the first access) and no failure, so that slip is aimed at ``ctrl_reset``.

7 Controller flow and clock to enable
=====================================

7.1 Stock flow
--------------

rtl/rawhide_ctrl.sv is run through the stock OpenROAD flow scripts of the machine on ihp-sg13g2, from Yosys
synthesis to the routed and filled database, by scripts/ctrl_flow.sh (``make ctrl-flow``, or the ``ctrl_flow``
bench in a folder of its own). The settings are in flow/rawhide_ctrl and are given in the table below.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - clock
     - 25 ns (40 MHz), 0.1 ns uncertainty
   * - input and output delay
     - 5 ns, a fifth of the period
   * - input drive, output load
     - sg13g2_buf_2, 20 fF
   * - Liberty corners repaired
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
   * - hold margin
     - 0.15 ns
   * - core utilization, placement density
     - 25 %, 0.60
   * - clock tree
     - clusters of 8 sinks, buffers every 100 um
   * - routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - fill cells
     - sg13g2_fill_1 and sg13g2_fill_2, no decap
   * - cores
     - 2

After the flow, setup and hold are timed again from the final database and its extracted parasitics, once with
each Liberty corner loaded alone, with a 5 % derate on every cell and net delay (early 0.95, late 1.05). The
results are given in the table below (``signoff sim signoff/rawhide.toml ctrl_flow --corner tt -j 1``).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - setup slack
     - 6.02 ns
     - 6.82 ns
   * - hold slack
     - 0.49 ns
     - 0.15 ns

The detailed router ended with 0 violations. The worst setup path runs from the falling-edge flop write_fall
through the precharge logic to PCH, so it has half a period less its output delay. The final database holds 223
standard cells in 3,264 um2: 28 flip-flops, 6 clock buffers and 2 clock inverters, 85 buffers from port
buffering and timing repair (24 of them for hold), 2 inverters and 100 logic gates. Synthesis alone gives 119
cells in 2,368 um2. The
die is 17,509 um2, because the platform keeps a 17.5 um margin around a core of 9,163 um2 for its power rings.
One run took 69 s of wall time and 102 s of CPU.

Note that the kit has no Liberty below 1.08 V, so the flow's timing says nothing about the macro's 0.9 V
corners. There the controller is measured as transistors (7.2).

The setup and hold that the controller asks of its input pins were read once from the routed database of
``make ctrl-flow``, with OpenSTA, the same SPEF and derate and one Liberty corner at a time, by reporting the
worst paths from the inputs (``report_checks -from [all_inputs -no_clocks]``) with the 5 ns input delay of the
constraints. Setup at the pins is the period less the input delay less the slack, and hold is the hold
requirement less the shortest input path. They are 1.10 ns of setup and 0.28 ns of hold at the slow corner, and
0.50 ns and 0.18 ns at the fast corner, with the d_q flops the worst setup endpoints and ret_meta the worst hold
endpoint. No such figure exists at 0.9 V.

7.2 Clock to enable
-------------------

scripts/ctrl_delay.sh synthesizes the controller with the flow's own Yosys step, and scripts/ctrl_delay.py
turns the gate netlist into a subcircuit of the kit's standard-cell SPICE netlists and simulates it at the
corner that signoff gives (the ``ctrl_delay`` bench). Each output drives a kit sg13g2_buf_2 as in the
cosimulated controller, and the enables then drive the blocks of rawhide_core that they drive in the macro:
pch_driver, row_decoder, wde_driver and sense_timer, joined by RWL_LOW as in the core. Every input comes
through 50 ohm with 100 ps edges. After reset the controller takes a write, a read, a write and a read, so
each toggle flop switches both ways. Each delay is taken at half VDD from the CLK edge that switches the
enable: the CLK rise for the leading edge, and the CLK fall for the trailing one. The run fails if an enable
switches more or less often than the accesses ask.

The worst delay of each enable is given in the table below (``signoff sim signoff/rawhide.toml ctrl_delay
--corner X -j 1``, schematic blocks, about 2 CPU-minutes a corner).

.. list-table::
   :header-rows: 1

   * - corner
     - PCH
     - WLE
     - WWLE
     - WDE
     - SNE
   * - tt, 1.2 V, 27 C
     - 0.62 ns
     - 0.56 ns
     - 0.56 ns
     - 0.50 ns
     - 0.49 ns
   * - ss, 0.9 V, -40 C
     - 1.82 ns
     - 1.62 ns
     - 1.68 ns
     - 1.50 ns
     - 1.46 ns
   * - ff, 1.32 V, 85 C
     - 0.44 ns
     - 0.40 ns
     - 0.39 ns
     - 0.35 ns
     - 0.34 ns
   * - sf, 0.9 V, -40 C
     - 1.29 ns
     - 1.16 ns
     - 1.21 ns
     - 1.08 ns
     - 1.05 ns
   * - fs, 0.9 V, 85 C
     - 1.24 ns
     - 1.11 ns
     - 1.10 ns
     - 0.99 ns
     - 0.96 ns

PCH is the slowest enable at every corner, and its slowest edge is the return of precharge at the CLK fall.
At the CLK rise, which starts a read, WLE takes 1.54 ns and PCH 1.64 ns at ss. The 0.5 ns that
scripts/pattern_check.py adds to every access for the controller covers the measured delay only at ff. It is
short by 0.12 ns at tt and by 1.32 ns at ss. Part of the measured delay is already in the macro benches, whose
cosimulated path from CLK to WLE through the bridges and kit buffers gave 0.28 ns at ss (section 5).

The synthesized netlist has no clock tree and none of the flow's port buffers, so CLK reaches the 28 flops
straight from its 50 ohm source. In the routed database the clock passes two sg13g2_buf_4 first, 0.26 to
0.32 ns at the slow Liberty corner with the derate (timing log of the same ctrl_flow run). The routed netlist
of that run (6_final.v, 223 cells, wires left out) gave 2.39 ns for PCH and 2.21 ns for WLE at ss, with the kit
buffers still behind its own output buffers (scripts/ctrl_delay.py run by hand on it, with the header and cells
of the ss run above). That is 0.57 ns more than the synthesized netlist, from the clock tree, the port buffers
and the extra buffer stage.

7.3 Controller share of the access time
---------------------------------------

The macro benches cosimulate the controller, so every access that pattern, sequences and read_timing measure
starts at CLK through a controller with no clock-to-output delay. scripts/pattern_check.py now adds the
controller's read start to each of them: the time from the CLK rise of a read to the last of its leading
enable edges (PCH off, WLE and SNE on), measured by the ctrl_delay bench on the synthesized netlist as kit-cell
transistors. Where that is below the 0.5 ns reserve, the reserve stays. The read start of every process, supply
and temperature that a macro bench runs at is kept in tables/controller_delay.csv, generated by
scripts/controller_table.py (``make controller-table``, nine ``signoff sim`` runs of ctrl_delay, 2 at a time,
11 minutes of wall time), and given in the table below.

.. list-table::
   :header-rows: 1

   * - point
     - read start
     - added to each access
   * - tt, 1.2 V, 27 C
     - 0.549 ns
     - 0.549 ns
   * - ss, 0.9 V, -40 C
     - 1.612 ns
     - 1.612 ns
   * - ff, 1.32 V, 85 C
     - 0.389 ns
     - 0.5 ns (reserve)
   * - sf, 0.9 V, -40 C
     - 1.163 ns
     - 1.163 ns
   * - fs, 0.9 V, 85 C
     - 1.072 ns
     - 1.072 ns
   * - tt, 0.9 V, 27 C
     - 1.103 ns
     - 1.103 ns
   * - ff, 0.9 V, 85 C
     - 0.789 ns
     - 0.789 ns
   * - tt, 0.8 V, 27 C
     - 1.607 ns
     - 1.607 ns
   * - ss, 0.9 V, 85 C
     - 1.413 ns
     - 1.413 ns

The ctrl_delay bench runs at each of these points in CI and prints reserve_shortfall_ns, its read start less
the table's, and the project rows controller_table hold it at zero, so a change of the controller or its
loads that is not carried into the table fails CI. The macro benches thus count part of the controller's
path twice, because their cosimulated path from CLK through the bridges and kit buffers already gave 0.28 ns at
ss (section 5), and the read start carries the same kit buffers. The figures err on the slow side by that much.
The routed netlist of the flow would add about 0.57 ns at ss (section 7.2), which the table leaves out, as the
read start is taken from the synthesized netlist. With both, the slowest read access at ss would still be
about 1.5 ns inside the specification's 8 ns (4.30 ns CLK to Q in the CI run of 02d864d, plus 1.61 and 0.57 ns).

7.4 Input setup and hold at 0.9 V
---------------------------------

scripts/ctrl_setup_hold.py synthesizes the controller with the flow's Yosys step and simulates four copies of
its gate netlist as kit-cell transistors at the corner (the ``ctrl_setup_hold`` bench of
benches/blocks/blocks.toml, ``make ctrl-setup-hold``, outside CI). The copies test A and D with WR held high, WR
alone, RD alone and RET alone, with every input through 50 ohm with 100 ps edges and every output into a kit
sg13g2_buf_2. The registered value is read 10 ns after the CLK rise on a_q, d_q, WDE and SNE, and on PCH one
edge later for RET, and counts only above 80 % or below 20 % of VDD. Each round toggles every tested input once
a cycle for four cycles, with a setup and a hold edge for each value, and all pins of a class must pass. Nine
rounds bisect each edge from 4 ns either side of CLK to 15.6 ps, at reltol 1e-3. The setup and the hold of a
class are the worse of its two values, and are given in the table below (``signoff sim
benches/blocks/blocks.toml ctrl_setup_hold --corner X -j 1``, 23 to 26 CPU-minutes a corner). A negative hold
means that the input may change before the CLK rise.

.. list-table::
   :header-rows: 1

   * - input
     - ss setup / hold
     - sf setup / hold
     - fs setup / hold
   * - RD
     - 1.19 / -0.75 ns
     - 0.86 / -0.47 ns
     - 0.75 / -0.47 ns
   * - WR
     - 1.05 / -0.94 ns
     - 0.77 / -0.42 ns
     - 0.66 / -0.48 ns
   * - A[3:0]
     - 0.92 / -0.44 ns
     - 0.69 / -0.31 ns
     - 0.55 / -0.39 ns
   * - D[15:0]
     - 0.92 / -0.44 ns
     - 0.69 / -0.31 ns
     - 0.55 / -0.39 ns
   * - RET
     - 0.34 / -0.17 ns
     - 0.27 / -0.16 ns
     - 0.20 / -0.17 ns

A rising input sets every class figure except RET at fs. The synthesized netlist has no clock tree, so the
routed controller, whose clock passes two buffers first, needs about 0.3 ns more hold and less setup. The first
cut bisected every input bit four times at reltol 1e-4 and took 373 CPU-seconds a round, about three CPU-hours
for the three corners. One edge time for each class, reltol 1e-3 as in the macro benches and nine rounds
brought a round to 155 to 175 s. The deck first read the process and temperature from the environment, which
ngspice does not expand in a control section, and now reads the kit parameter of the process and the
temperature through two B-sources.

8 Real-number model
===================

model/rawhide_model.sv is a real-number SystemVerilog model of the macro for long runs outside CI and for the
controller's bench. It instantiates the controller rtl/rawhide_ctrl.sv unchanged, so WR over RD, the RET
synchroniser, reset and ready behave as in the product, and it models the core from the controller's enables.
It runs in Icarus 13 (``iverilog -g2012``). The supply is the real input ``vdd`` and the parameters are read at
time zero from the file named by ``+model_params=PATH``, with one name and value a line and ``#`` comments. A
missing file and a missing, repeated, unknown or unreadable parameter stop the run with ``$fatal``.

8.1 Behaviour
-------------

The model's behaviour is given in the table below.

.. list-table::
   :header-rows: 1

   * - event
     - model
   * - time zero
     - Q is 0000 and every word unknown. The transistor SR latches and cells power up at random, so an
       unknown Q after reset means a fault.
   * - write (WWLE rises)
     - the word at the registered address takes the registered data, or becomes unknown when VDD is below
       ``write_fail_v``
   * - read (SNE rises)
     - Q takes the word at the registered address ``access(vdd)`` after the CLK rise, and holds it until the
       next read
   * - read below ``read_fail_v`` or below a stage threshold
     - Q becomes unknown at once, and the stored word is kept
   * - VDD below ``hold_fail_v``, at any time
     - every stored word becomes unknown; Q keeps its value

The access time is the controller's share, the fixed delay of the cosimulation's output bridge and five
stages, each scaled in supply by the alpha-power law from its delay at the reference supply Vref = 1.2 V:

.. math::

   t_{access}(V) = \max\left(t_{reserve},\; t_{ctrl}(V_c)\,
   \frac{V / (V - V_{t,c})^{\alpha_c}}{V_c / (V_c - V_{t,c})^{\alpha_c}}\right) + t_{bridge}
   + \sum_s t_s(V_{ref})\,
   \frac{V / (V - V_{t,s})^{\alpha_s}}{V_{ref} / (V_{ref} - V_{t,s})^{\alpha_s}}

The stages are given in the table below. The controller's share is what the pattern and read timing benches
add for the controller's clock to output, which the cosimulated controller does not have (review R10, section
7.3): its read start t_ctrl, measured by the ctrl_delay bench on the synthesized netlist at the corner's own
supply Vc and held in tables/controller_delay.csv, or the 0.5 ns reserve where that is larger, so the model and
the transistor benches measure the same thing. Its law in supply (V_t,c and alpha_c) is fitted to the table's
three supplies at tt and 27 C (1.2, 0.9 and 0.8 V), the only process and temperature measured at three, and is
taken for every corner: 0.47 V and 1.85. At ff it gives 0.94 ns at 0.9 V against the table's 0.79 ns at ff and
0.9 V, so the model's access at ff below its own supply is high by up to 0.15 ns.

.. list-table::
   :header-rows: 1

   * - stage
     - from
     - to
   * - controller
     - CLK at the controller, ``controller_ns`` at ``controller_v``, at least ``controller_reserve_ns``
     - the last leading enable edge of a read
   * - bridge (``bridge_ns``, fixed)
     - CLK at the pin
     - the WLE buffer's input, driven by the cosimulation's output bridge
   * - enable
     - the WLE buffer's input
     - WLE at the core, through the kit buffer
   * - decode
     - WLE
     - the selected WL
   * - split
     - WL
     - SAE, set by the sense timer's replica
   * - sense
     - SAE
     - the first sense amplifier output below VDD/2
   * - latch
     - that output
     - Q

All edges are taken at VDD/2, and the stages of the bit whose Q arrives last are kept, so they add up to CLK
to Q of the read.

8.2 Characterization
--------------------

scripts/characterize.py runs the block simulations at the corner that signoff gives, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, two ngspice runs at a time. Its read path deck wires the blocks
itself (the cosimulated controller, the extracted array, row decoder, sense timer, precharge and write enable
drivers, 16 write drivers, sense amplifiers and SR latches, and one standard-cell input on each Q) and does
not use rawhide_core. It reads row 10, holding A5C3, once at 0.9, 1.0, 1.1, 1.2 and 1.32 V and at the corner's
own supply, with every latch holding the complement so that each bit moves. Each stage is fitted to the
alpha-power law by least squares on the relative error, and the fit must stay within 5 % at every supply. The bench
``characterize`` (no row) runs it alone, and ``make model-params`` writes build/model/rawhide_CORNER.params for
each corner and copies the tt file to model/rawhide_tt.params.

The read, hold and write failure supplies are statistical (design review R21). Each is the supply at which the
mean less 4 sigma of 100 mismatch samples of the read SNM, hold SNM or write margin reaches zero. The samples
are drawn as signoff draws those of the rows. The corner's header is switched to the mismatch section of every
model library that has one, its seed option is dropped, and each sample sets its seed (1 to 100) with
``setseed`` before ``alterparam vdd`` and ``reset`` parse the deck again. The circuits and analyses are those of
the benches read_snm.sp, hold_snm.sp and write_margin.sp, and the SNM is taken with scripts/snm.py. A closed
butterfly scores 0 mV, and so does a write that never flips the cell. One ngspice session runs every sample of
a bench at all of its supplies. Seeds 1 to 10 on a coarse grid in 40 mV steps (0.08 V to 0.48 V for read and
hold, to 0.72 V for write) place each boundary. All 100 seeds then run at three supplies 20 mV apart around it,
and three steps lower or higher until a failing supply has a passing one above it (three rounds at most). The
boundary is interpolated linearly between the highest failing supply and the next one above it.

A write is kept only where the cell also holds, so ``write_fail_v`` is the higher of the write and hold
boundaries. At ff and fs (85 C) the write margin stays positive with all 100 seeds at 0.08 V, below the hold
boundary, because a cell that no longer holds has no state to defend against the write. There
``write_fail_v`` is the hold boundary.

The read session also runs the read_snm rows' supply of 0.9 V, and its mean and sigma match those of the rows
(CI run of a3287b4) at every corner: 266.33 and 10.94 mV at tt, 269.45 and 11.06 mV at ss, 254.65 and 11.13 mV
at ff, 246.99 and 11.61 mV at sf, and 259.27 and 12.51 mV at fs. An earlier cut of the characterization also
ran the hold and write rows' supplies, and gave 304.71 and 5.57 mV (hold, 0.7 V) and 432.88 and 16.35 mV
(write, 0.9 V) at tt, and 307.81 and 7.50 mV and 349.83 and 16.74 mV at ss, again the rows' figures. Those two
points were then dropped to keep the slowest corner inside 10 CPU-minutes.

The failure supplies at every corner are given in the table below (``make -j4 model-params``, which runs ``signoff sim signoff/rawhide.toml characterize --corner X``
at each corner, on the sources committed with this table, schematic cell). The nominal
cell's butterflies, which the first cut used, lost their eye at 82 mV (read) and 75 mV (hold) at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - read_fail_v
     - hold_fail_v
     - write_fail_v
     - write margin boundary
     - CPU of the characterization
   * - tt, 1.2 V, 27 C
     - 0.212 V
     - 0.146 V
     - 0.278 V
     - 0.278 V
     - 7.4 min
   * - ss, 0.9 V, -40 C
     - 0.216 V
     - 0.167 V
     - 0.466 V
     - 0.466 V
     - 8.0 min
   * - ff, 1.32 V, 85 C
     - 0.241 V
     - 0.160 V
     - 0.160 V
     - below 0.08 V
     - 6.5 min
   * - sf, 0.9 V, -40 C
     - 0.284 V
     - 0.232 V
     - 0.464 V
     - 0.464 V
     - 8.0 min
   * - fs, 0.9 V, 85 C
     - 0.274 V
     - 0.223 V
     - 0.223 V
     - below 0.08 V
     - 6.2 min

The CPU column is the characterization's own ``cpu_minutes`` (ngspice's rusage of every run it makes), inside
the 10 CPU-minutes a corner. A retention supply of 0.3 V keeps the data at every corner, and the highest hold
boundary is 0.232 V at sf.

The enable stage is timed from the WLE buffer's input, which the controller's output bridge drives with its
fixed 100 ps edge through 100 ohm. The bridge itself, from CLK at the pin to that input, is carried as
``bridge_ns``: 81.3 ps at tt, with a spread of 0.06 ps over the five supplies, and 81.2 to 81.3 ps at every
corner. Its fit then gives Vt 0.571 V and alpha 1.32 at tt (0.61 V and 0.87 with the bridge inside it), and
0.641, 0.460, 0.606 and 0.544 V at ss, ff, sf and fs. The enable stage still has the highest fitted threshold
at every corner (split follows at 0.55 V at tt), so the model's read cut-off moves only from 0.61 V to 0.57 V
at tt and from 0.68 V to 0.64 V at ss. That cut-off lies far above the statistical read boundary. It comes from
fitting Vt and alpha, which trade against each other, on supplies from 0.9 V to 1.32 V only, and is an
extrapolation rather than a property of the circuit.

The parameters at tt and ss are given in the table below (the same ``make -j4 model-params`` run, extracted
array and schematic periphery). The largest fit residual was 0.19 % at tt and 0.59 % at ss.

.. list-table::
   :header-rows: 1

   * - stage
     - tt, delay at 1.2 V
     - tt, Vt / alpha
     - ss, delay at 1.2 V
     - ss, Vt / alpha
   * - bridge (fixed)
     - 0.081 ns
     -
     - 0.081 ns
     -
   * - enable
     - 0.082 ns
     - 0.57 V / 1.32
     - 0.095 ns
     - 0.64 V / 1.34
   * - decode
     - 0.457 ns
     - 0.52 V / 1.75
     - 0.538 ns
     - 0.60 V / 1.80
   * - split
     - 0.351 ns
     - 0.55 V / 1.64
     - 0.413 ns
     - 0.60 V / 1.77
   * - sense
     - 0.189 ns
     - 0.47 V / 1.70
     - 0.209 ns
     - 0.55 V / 1.73
   * - latch
     - 0.290 ns
     - 0.52 V / 1.84
     - 0.358 ns
     - 0.60 V / 1.94
   * - read failure supply
     - 0.212 V
     -
     - 0.216 V
     -
   * - hold failure supply
     - 0.146 V
     -
     - 0.167 V
     -
   * - write failure supply
     - 0.278 V
     -
     - 0.466 V
     -

Below the highest fitted stage Vt (0.57 V at tt, 0.64 V at ss) the model also gives an unknown read. The model
is fitted from 0.9 V to 1.32 V and is an extrapolation outside that range.

The figures above are from the schematic periphery. With the row decoder and the column blocks drawn and
extracted, ``make -j2 model-params`` was run again (two corners at a time, beside one transistor run) and its
tt copy committed as model/rawhide_tt.params. The failure supplies are unchanged, because they come from the
cell benches. The read-path stages grew: at tt the enable, decode, split, sense and latch delays at 1.2 V are
0.090, 0.604, 0.386, 0.229 and 0.305 ns (0.082, 0.457, 0.351, 0.189 and 0.290 ns before), and the fitted
access at 0.9 V is 6.59 ns at ss (model_access_ns of the characterization) against 6.59 ns in the pattern runs
of the CI run of de31b1f. The highest fitted threshold, the model's read cut-off, is 0.57 V at tt and 0.63 V at
ss. The characterization now takes 10.2 to 12.7 CPU-minutes a corner (11.9 at tt, 12.7 at ss) by its own
``cpu_minutes``, over the 10 that it kept before, because each block run carries the extracted periphery.

8.3 Model against transistors
-----------------------------

The model_check bench characterizes at the corner, runs the model in Icarus on the read timing sequence (two
writes and two reads, model/rawhide_model_read_tb.sv) at the corner's supply, and runs the transistor macro on
the same sequence with the read timing deck and measurement (extracted array, schematic periphery). Both add
the controller's read start of the corner from tables/controller_delay.csv (section 7.3). The transistor run
is made at tt only, where the specification compares them, and the bench prints the model's figures at every
corner that a row names. The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - model
     - transistors
     - error
     - run
   * - tt, 1.2 V
     - 1.998 ns
     - 2.010 ns
     - 0.60 %
     - model_check at tt in the CI run of af04634 (10.3 CPU-minutes in ``signoff sim signoff/rawhide.toml
       model_check --corner tt``, with the characterization of section 8.2)
   * - tt, 0.9 V
     - 3.987 ns
     - 4.012 ns (access of the pattern bench at tt and 0.9 V in the same CI run)
     - 0.6 %
     - same run
   * - ss, 0.9 V
     - 5.846 ns
     - 5.861 ns (read_timing at ss and -40 C in the same CI run)
     - 0.3 %
     - model_check at ss in the same CI run, no transistor run

The first cut of the model added the fixed 0.5 ns reserve on both sides, and gave 1.959 ns against 1.969 ns
(0.52 %) at tt.

A scratch configuration holding only model_check with the model_access row at tt and the stretch row at ss
passed ``signoff run --only spec`` (4.8 minutes of wall time, 8.8 CPU-minutes), so signoff accepts a bench
that prints access_error_pct at tt only.

8.4 Records made with the model
-------------------------------

``make model-sweep`` ran the model's read timing sequence from 0.70 V to 1.32 V in 20 mV steps with the
parameters of each corner (``make -j4 model-params``, five corners characterized in 10 minutes of wall time, on
the sources of commit af04634). The table below gives part of build/model/access_vs_supply.csv, with the
transistor figures where one exists (CLK to Q of the pattern bench in the CI run of af04634, extracted array,
plus the controller's read start of tables/controller_delay.csv). A read that gives no valid Q within 12 ns of
the CLK rise, inside the 12.5 ns high phase, is marked as failing.

.. list-table::
   :header-rows: 1

   * - supply
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0.74 V
     - 8.26 ns
     - fails
     - 5.36 ns
     - 9.90 ns
     - 7.32 ns
   * - 0.80 V
     - 5.94 ns (transistors 5.84)
     - 10.04 ns
     - 4.19 ns
     - 6.70 ns
     - 5.51 ns
   * - 0.90 V
     - 3.99 ns (4.01)
     - 5.85 ns (5.88)
     - 3.06 ns (2.93)
     - 4.25 ns (4.29)
     - 3.87 ns (3.89)
   * - 1.20 V
     - 2.00 ns (2.03)
     - 2.50 ns
     - 1.75 ns
     - 1.98 ns
     - 2.04 ns
   * - 1.32 V
     - 1.72 ns
     - 2.03 ns
     - 1.59 ns (1.62)
     - 1.66 ns
     - 1.79 ns

Every model figure lies within 2.1 % of the transistor figure that exists, except ff at 0.9 V, which is 4.4 %
high because the controller's law in supply is taken from tt (section 8.1). The pattern bench times the worst of
48 reads and the model was fitted on one. At ss the model's access stays under the specification's 8 ns down to
0.84 V, and no read completes in the high phase at 0.76 V and below. Below 0.9 V the model extrapolates its
fit.

``make model-random`` ran 200,000 cycles at 0.9 V with the tt parameters and seed 2026, again with the
parameters of commit af04634 (49,562 reads, 73,600 writes, 3,750 retention episodes with VDD at 0.7 V), with no
mismatch and no unknown Q. The
scoreboard was checked against the model with a stage made longer than the clock period (62 mismatches in 300
cycles) and at 0.5 V, below the stage thresholds (every read unknown).

8.5 Planted slip that moves the model figure
--------------------------------------------

The read is self-timed: SAE follows the sense timer's replica of the enable path and word line, not the
selected word line, so most slips in the core's wiring either break a read or leave the access time where it
was. The candidates below were each written into the read timing deck of the transistor macro at tt and
1.2 V, run once with the model_check deck and measured with scripts/read_timing_check.py, against 1.969 ns for
the committed core. These runs added the 0.5 ns reserve of that time for the controller, not its read start.

.. list-table::
   :header-rows: 1

   * - slip in rawhide_core
     - reads
     - access
   * - sense amplifiers enabled by SNE instead of SAE
     - 2 bit errors
     -
   * - sense amplifiers enabled by PCH_N
     - 1 bit error
     -
   * - precharge driver fed RWL_LOW on both inputs, so precharge holds until the replica rises
     - correct
     - 1.965 ns
   * - array's replica row and PCH_N ports swapped
     - correct
     - 2.062 ns (+4.7 %)
   * - sense amplifiers enabled by the replica word line RWWL
     - correct
     - 1.733 ns (-12 %)
   * - sense amplifiers enabled by RWL_LOW, the timer's other output
     - correct
     - 14.43 ns, the reads resolve after the clock falls

The last one is planted (tests/faults/sense_enable_from_rwl_low.patch, a one-word change of the column loop of
scripts/gen_netlists.py, rebuilt by ``make netlists``). The characterization wires the timer to the sense
amplifiers itself and does not see it. In a copy with the patch, ``signoff run signoff/rawhide.toml --only
faults`` gave model_access = 86.4 % against the limit of 15 %. That run then started the whole specification on
a clean copy (the pattern bench first) and was stopped after 11 minutes, so the faults check itself did not
finish here.

9 Self-test
===========

rtl/rawhide_march.sv is a March C- engine in front of the controller, joined to it in rtl/rawhide_ctrl_bist.sv.
BIST_EN is sampled at each rising edge, and while the sampled value is high the engine's strobes, address and
data replace those of the pins. The engine steps only at the edges where the controller accepts an access. The
controller exports that condition as ``open_cycle`` (ready and the synchronised RET low) together with
``ready``, so the engine never looks at the RET pin (review S1). A test under way ends when ``open_cycle`` is
low with ``ready`` high, which can only be the synchronised RET, or when the sampled BIST_EN falls, and with
BIST_EN still high it starts again from its first write at the next accepted edge. Every register of the engine
is cleared by RST_N and stays clear while ready is low.

The engine reads a word in one cycle and compares Q with the expected word at the next rising edge, when the
read's latched Q has been valid for most of a period (6.6 ns after CLK at ss in the pattern runs). The compare
is written so that an unknown Q fails it. The address width is the controller's parameter ADDR_WIDTH (4 for
the core), and the data backgrounds are all zeros and all ones, so a test is 10 x 2^ADDR_WIDTH accepted cycles.

9.1 Bench around the model
--------------------------

The model instantiates rawhide_ctrl_bist in place of the bare controller, with its own Q fed back to the engine,
and its array has 2^ADDR_WIDTH words. tb/rawhide_march_tb.sv drives it in Icarus at 40 MHz and 1.2 V with the
inputs a quarter period before each edge, as the controller's bench does (section 6). It predicts the March C-
operation at each accepted edge and compares the controller's registered strobe, address and data with it,
checks every enable pulse against the high phase, counts each read's compare, and checks BIST_DONE at exactly
161 edges after the sampling edge and BIST_FAIL low on a good array. The cases run on a good array are given in
the table below.

.. list-table::
   :header-rows: 1

   * - case
     - what is checked
   * - reset
     - every engine output and BIST port known after reset; state, BIST_FAIL and BIST_ADDR clear while ready is low
   * - whole test
     - 160 operations in March C- order, address and data; BIST_DONE at edge 161, BIST_FAIL low
   * - BIST_EN raised in retention
     - nothing accepted while RET is high; the test starts after the exit and passes
   * - BIST_EN held across a retention exit
     - the first write is accepted at the controller's first open edge; no false fail at address 0
   * - RET raised during a test
     - BIST_DONE low, no enable cut; the test starts again from its first write and passes
   * - RST_N during a test
     - the enables of the access under way end at once (three for a write), everything clears; the test starts
       again after ready and passes
   * - BIST_EN dropped in the middle
     - the engine lets the pins have the controller at the next edge, BIST_DONE low; a new test passes
   * - upset in the last element
     - a stored bit of word WORDS-2 flipped by the bench after the last element (r0 up) has started; caught at
       that address, and only by that element's compares

scripts/march_bench.py runs the bench on the good model, then once on a copy of the model with each array
defect of tests/faults/array_*.patch applied, and prints failures, unknown outputs and the defects caught and
missed. A defect counts as caught only when BIST_FAIL is high with the expected BIST_ADDR, which each patch
states in its first lines as a word relative to the array size. The defects and the addresses at which they
were caught are given in the table below, for the 16-word core and for the same bench and patches compiled at
ADDR_WIDTH 6 (review S2).

.. list-table::
   :header-rows: 1

   * - defect
     - place
     - first failing read
     - BIST_ADDR, 16 / 64 words
   * - stuck-at 0
     - word WORDS-3, bit 5
     - r1 of element 3
     - 13 / 61
   * - stuck-at 1
     - word WORDS-7, bit 12
     - r0 of element 2
     - 9 / 57
   * - transition fault, the cell cannot go from 0 to 1
     - word WORDS-5, bit 0
     - r1 of element 3
     - 11 / 59
   * - decoder alias, address WORDS-2 selects word WORDS-10
     -
     - r0 of element 2 at the aliased address
     - 14 / 62
   * - coupling, a write to word WORDS-9 inverts bit 7 of word WORDS-8
     -
     - r0 of the victim in element 2
     - 8 / 56

The good model and the five defects take 0.9 s of CPU at 4 bits, compiles included, and 1.7 s at 6 bits. The
planted slip tests/faults/march_last_compare_skipped.patch drops the compares of the last element. The good
array and the five defects still pass with it, because each defect is found in element 2 or 3, and only the
upset case fails, which is why that case is in the bench.

9.2 Flow
--------

rtl/rawhide_ctrl_bist.sv goes through the same stock flow as the controller (section 7.1), with the settings of
flow/rawhide_ctrl_bist, which are the controller's with the new top, by ``scripts/ctrl_flow.sh DIR
rawhide_ctrl_bist`` (the ``march_flow`` bench). Setup and hold are timed again from the final database with each
Liberty corner loaded alone and the 5 % derate. The figures of both flows are given in the table below
(``signoff sim signoff/rawhide.toml march_flow --corner tt -j 1`` and the same for ``ctrl_flow``, the
controller with its two new outputs).

.. list-table::
   :header-rows: 1

   * - figure
     - controller with the engine
     - controller alone
     - engine, the difference
   * - route violations
     - 0
     - 0
     -
   * - setup slack, slow / fast
     - 6.12 / 6.86 ns
     - 6.02 / 6.82 ns
     -
   * - hold slack, slow / fast
     - 0.45 / 0.12 ns
     - 0.49 / 0.15 ns
     -
   * - cells and area, final database
     - 467, 6,505 um2
     - 228, 3,300 um2
     - 239, 3,204 um2
   * - cells and area, synthesis
     - 310, 4,970 um2
     - 120, 2,377 um2
     - 190, 2,593 um2
   * - die (core)
     - 30,973 um2 (19,138 um2)
     - 17,558 um2 (9,163 um2)
     - 13,415 um2 (9,976 um2)
   * - wall and CPU of the bench
     - 117 s, 144 s
     - 79 s, 92 s
     -

The final database with the engine holds 50 flip-flops (22 of them the engine's), 10 clock buffers, 8 clock
inverters, 133 buffers from port buffering and repair (36 for hold), 13 inverters and 253 logic gates. The worst
setup path is still read_fall to PCH, and the worst hold path at the fast corner runs from the engine's
check_addr to BIST_ADDR. Q reaches BIST_FAIL 1.71 ns after its input delay at the slow corner with the derate,
so Q may settle up to about 23 ns after CLK, against the 6.6 ns access at ss.

The controller's two new outputs changed its synthesized netlist from 119 to 120 cells (a NOR2 drives
open_cycle, and one buffer grew), so tables/controller_delay.csv was made again with ``make controller-table
JOBS=2`` (18 minutes of wall time, 31 CPU-minutes). Only the point at tt and 0.9 V moved, from 1.103 to 1.102
ns, and ctrl_delay at tt, ss and ff then gave a shortfall of 0 at every point. ctrl_delay loads the
controller's enables and not ready and open_cycle, which drive the engine in the macro. Neither is on the path
from CLK to an enable in an access, because ready is steady while the controller runs and open_cycle feeds only
the registers that the next edge loads.

9.3 Transistor run
------------------

The engine and the controller drive the transistor macro through the whole March C- at ss, 0.9 V and -40 C in
the ``march`` bench (``make march-run``, outside CI). rtl/rawhide_ctrl_bist.sv is cosimulated through d_cosim as
the controller is in the pattern bench, with the same bridges, 100 ohm output resistors and kit buffers, and
the BIST outputs leave it the same way, each loaded by a kit buffer. The macro's Q nodes come back into the
engine through an input bridge at half the supply. The core is that of the pattern bench, with the array and
the drawn periphery extracted and the control blocks as schematics. The pins are driven through 50 ohm with
100 ps edges, RD, WR, A and D are held low, and BIST_EN rises after the reset. The deck keeps the pattern
bench's gear integration at trtol 1, as the pattern bench had it when the run was made. scripts/march_check.py
reads the BIST outputs at the end of the run and each read's Q at the edge where the engine compares it.

The run of ``make march-run`` on the sources of commit 5d9508f (started at 04:46 and ended at 06:51, beside
helper runs and five pattern runs for most of its time) gave the figures in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - BIST_DONE at the end
     - high, at rising edge 161 after the edge that sampled BIST_EN
   * - BIST_FAIL / BIST_ADDR
     - low / 0
   * - Q against the expected word at each of the 80 reads
     - 0 bit errors of 1,280 compared
   * - time points, accepted / rejected
     - 37,370 / 10,825 (178,820 iterations)
   * - CPU
     - 117.6 minutes of ngspice analysis time, 2 h 5 min of wall time

The test therefore passes on the transistor macro at its slowest corner, with BIST_DONE at the same edge as
around the model. The plan estimated some 75 CPU-minutes. The run took 117.6, about 43 s a cycle, against 35 s
a cycle in its first cuts, which ran on a less loaded machine.
