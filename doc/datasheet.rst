==========================================
rawhide-store 16 x 16 SRAM macro datasheet
==========================================

1 Description
=============

rawhide-store is a 256-bit synchronous SRAM macro, 16 words of 16 bits, for IHP SG13G2 with sg13_lv MOS only.
It is built on the ten-transistor ST-2 Schmitt-trigger bitcell, whose feedback devices raise the read trip
point and whose separate write word line (WWL) is asserted only in a write. It reads and writes at 40 MHz from
0.9 V to 1.32 V and from -40 C to 85 C, and keeps its data at 0.7 V in retention. It is meant as the scratchpad
and retention RAM of a microcontroller that lowers its core supply in sleep.

One row holds one word, so there is no column multiplexer. A cycle controller, synthesised from SystemVerilog
into the kit's standard cells, makes the precharge, word-line, write and sense enables from CLK and the
strobes. The array with its precharge row (3,540 um2 with the replica and tie rows), the row decoder and the
column periphery (write drivers, sense amplifiers and output latches) are drawn, in brackets below, and
simulated from their extracted layouts. The control blocks (sense timer, precharge driver and write-enable
driver) are given as transistor schematics. The drawn blocks are not yet assembled into one core.

.. code-block:: text

    CLK RST_N RET RD WR A[3:0] D[15:0]
      |
    rawhide_ctrl ---- PCH WLE WWLE WDE SNE, registered A and D --->
      |
      +--> pch_driver ---- PCH_N ----> [precharge row (16 x precharge and equalize)]
      +--> [row_decoder] - WL[15:0], WWL[15:0] --> [array (16 x 16 ST-2 cells, replica row)]
      +--> wde_driver ---- WDE, WDE_N --> [16 x tri-state write driver] --> BL/BR[15:0]
      +--> sense_timer --- SAE --> [16 x StrongARM sense amplifier] --> [16 x SR latch] --> Q[15:0]
                \--------- RWL_LOW (replica word line low) --> pch_driver, wde_driver

2 Pins
======

The macro has the pins given in the table below. Inputs are sampled on the rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - edge or level
     - function
   * - CLK
     - input
     - rising edge
     - clock, 40 MHz, 50 % duty cycle
   * - RST_N
     - input
     - low level, asynchronous assertion
     - controller reset; accesses resume at the third rising edge after RST_N rises
   * - RET
     - input
     - high level, synchronised to CLK
     - retention: precharge off, bitlines floating, strobes ignored
   * - RD
     - input
     - rising edge
     - read strobe
   * - WR
     - input
     - rising edge
     - write strobe; wins over RD
   * - A[3:0]
     - input
     - rising edge
     - word address
   * - D[15:0]
     - input
     - rising edge
     - write data
   * - Q[15:0]
     - output
     - valid one access time after the CLK rise of a read
     - read data, held by the SR latches until the next read
   * - BIST_EN
     - input
     - rising edge
     - self-test enable; while the sampled value is high, the March C- engine drives RD, WR, A and D in place
       of the pins
   * - BIST_DONE
     - output
     - rising edge
     - high from the edge that compares the last read of a test until the second rising edge after BIST_EN falls
   * - BIST_FAIL
     - output
     - rising edge
     - set at the first read that differs from its expected word; cleared when a test starts and while the
       controller is not ready
   * - BIST_ADDR[3:0]
     - output
     - rising edge
     - address of the first failing read, cleared as BIST_FAIL
   * - VDD, VSS
     - supply
     -
     - 0.9 V to 1.32 V in operation, 0.7 V or more in retention

3 Operation
===========

Each rising edge of CLK accepts at most one access, which runs for the high phase of CLK. The bitlines are
precharged in the low phase. What the macro does at a rising edge is given in the table below, where ready is
the controller's state after reset and ret_sync is RET after its two synchronising flip-flops.

.. list-table::
   :header-rows: 1

   * - RST_N
     - ready
     - ret_sync
     - WR
     - RD
     - action at the rising edge
   * - 0
     - x
     - x
     - x
     - x
     - nothing; every enable is low and precharge is on
   * - 1
     - 0
     - x
     - x
     - x
     - nothing; ready is set at the second rising edge after RST_N rises
   * - 1
     - 1
     - 1
     - x
     - x
     - nothing; retention, precharge off
   * - 1
     - 1
     - 0
     - 1
     - x
     - write of D into word A
   * - 1
     - 1
     - 0
     - 0
     - 1
     - read of word A onto Q
   * - 1
     - 1
     - 0
     - 0
     - 0
     - nothing; Q keeps the last word read

RST_N clears ready at once, so a reset can end an access early but never starts one. It does not touch the
array or Q. Q is not reset, and its value after power-up is unknown until the first read.

Retention is entered and left as follows. RET passes two flip-flops clocked by CLK before it acts, so the two
rising edges after RET rises still accept a strobe, and such an access completes normally. CLK must then stop
low, and only then may VDD fall to 0.7 V. VDD must be back at 0.9 V or more before RET falls. After RET falls,
the first two rising edges accept no strobe, the bitlines precharge in the cycle that the second one starts,
and the third rising edge is the first access. RET may change at any time relative to CLK.

RST_N should stay high in retention. A reset clears the RET synchroniser, so precharge comes back on while RET
is still high. The data is kept, but the array then leaks with its bitlines precharged, which the leakage
figure does not cover.

The self-test is a March C- engine in front of the controller. While the sampled BIST_EN is high, the engine's
strobes, address and data replace those of the pins, and it runs the six elements given in the table below,
ten operations a word.

.. list-table::
   :header-rows: 1

   * - element
     - address order
     - operations
   * - 1
     - up
     - write 0
   * - 2
     - up
     - read 0, write 1
   * - 3
     - up
     - read 1, write 0
   * - 4
     - down
     - read 0, write 1
   * - 5
     - down
     - read 1, write 0
   * - 6
     - up
     - read 0

The engine steps only at the rising edges at which the controller accepts an access (ready high, ret_sync low),
so a test is never shifted against the controller after a reset or a retention exit. Q is compared with the
expected word (all zeros or all ones) at the rising edge after each read, and an unknown Q counts as a
mismatch. A test of the 16 words is 160 accepted cycles. With the controller ready and RET low, BIST_DONE rises
at the 161st rising edge after the one that samples BIST_EN high, 4.03 us at 40 MHz, and BIST_FAIL and
BIST_ADDR are final at the same edge.

A test waits while RET is high, so BIST_EN may be raised in retention or held high across a retention exit.
RET raised during a test, a reset, or BIST_EN falling ends the test with BIST_DONE low. Every access that the
controller has accepted still runs its whole high phase, so no enable is cut short by the engine. With BIST_EN
still high the test starts again from its first write at the next accepted edge, and BIST_FAIL and BIST_ADDR
keep the result of the ended test until then.

4 Timing
========

The waveforms below show a write followed by a read. Inputs must be stable from the setup time before to the
hold time after each rising edge of CLK. Q changes one access time after the CLK rise of a read.

.. code-block:: text

                      write                       read
                     ______________              ______________
    CLK   __________|              |____________|              |_______
                    :                           :
    A     =====X==== 5 ====X=============X===== 5 ====X=================
    D     =====X=== data ==X=======================================
    WR    _____/            \___________________________________________
    RD    _____________________________/              \_________________
    Q     ================== old =========================X== data ====
               |<-->|<-->|                      |<------->|
               setup hold                       access time

The waveforms below show the start and the end of a self-test on a ready controller with RET low. Edge 0
samples BIST_EN, the engine's operations are accepted at edges 1 to 160, and edge 161 compares the last read.

.. code-block:: text

                    0     1     2    ...    159   160   161
    CLK           __/^^\__/^^\__/^^\ ...  __/^^\__/^^\__/^^\__
    BIST_EN       _/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
    operation           w0@0  w0@1   ...  r0@14 r0@15
    BIST_DONE     ______________________________________/^^^^^
    BIST_FAIL     ========X 0 ====== ...  ==============X=====

The timing figures at the pins are given in the table below, for 40 MHz and 0.9 V at the slowest corner
unless stated.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - condition
     - source
   * - clock period
     - 25 ns
     - 40 MHz, 50 % duty cycle
     - specification
   * - access time, CLK to valid Q
     - 6.59 ns at most
     - ss, 0.9 V, -40 C
     - extracted array and drawn periphery, schematic control blocks, controller as kit-cell transistors (section 6.1)
   * - access time of the slowest bit, fastest corner
     - 1.77 ns
     - ff, 1.32 V, 85 C
     - as above
   * - output hold, CLK to the earliest Q change
     - 1.18 ns at least
     - ff, 1.32 V, 85 C, earliest bit of every read; every corner in section 6.2
     - extracted array and drawn periphery, controller delay left out
   * - input setup / hold at the controller's pins
     - 1.10 / 0.28 ns
     - kit's slow Liberty corner (1.08 V, 125 C)
     - OpenSTA on the routed controller, 5 % derate (section 6.6)
   * - input setup / hold at 0.9 V
     - 1.19 / -0.17 ns
     - ss, 0.9 V, -40 C, worst input (RD setup, RET hold)
     - synthesized controller as kit-cell transistors, no clock tree (ctrl_setup_hold bench, section 6.6)
   * - RET
     - any time relative to CLK
     - synchronised by two flip-flops
     - controller RTL

5 Operating conditions
======================

The macro is specified over the conditions in the table below.

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
   * - VDD in operation
     - 0.9 V
     - 1.2 V
     - 1.32 V
   * - VDD in retention (RET high, CLK stopped low)
     - 0.7 V
     -
     - 1.32 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - clock frequency
     -
     - 40 MHz
     - 40 MHz

Every figure is given at the five corners of the table below, which combine process, supply and temperature.
The ss and ff corners also take the kit's worst-case and best-case resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS process
     - VDD
     - temperature
   * - tt
     - typical
     - 1.2 V
     - 27 C
   * - ss
     - slow NMOS, slow PMOS
     - 0.9 V
     - -40 C
   * - ff
     - fast NMOS, fast PMOS
     - 1.32 V
     - 85 C
   * - sf
     - slow NMOS, fast PMOS
     - 0.9 V
     - -40 C
   * - fs
     - fast NMOS, slow PMOS
     - 0.9 V
     - 85 C

6 Characteristics
=================

6.1 Sources
-----------

Every figure below names its source and the run that made it. "extracted" is the drawn array with its replica
and precharge rows, the drawn row decoder and the drawn write drivers, sense amplifiers and output latches,
each simulated from its extracted layout (capacitance only), beside the schematic control blocks (sense
timer, precharge driver and write-enable driver) and the controller; "schematic" is the SPICE netlists of
cells/ alone; "model" is the real-number SystemVerilog model of section 6.5; "layout" is the drawn blocks
themselves. CI is ``.ci/run`` on a fresh clone with an empty
HOME, which runs ``make check``; the figures of this datasheet are from its run on commit de31b1f unless a
section names another run. The CI run of 5d9508f, whose pattern bench uses a looser truncation tolerance, gave
the same pass and fail results and access times up to 1.1 % longer (6.62 ns at ss, README section 3). Each access time is CLK to Q of the macro plus the controller's read start at the
same point (section 6.6), or 0.5 ns where that is larger. Statistical figures are the mean less 4 sigma of 100
fixed-seed mismatch samples. No figure depends on a trim, because the macro has none (section 9).

6.2 Function and access time
----------------------------

The pattern test writes a checkerboard, its inverse and address-in-data into every word at 40 MHz, and reads
each back. Its results are given in the table below (extracted array and periphery, CI run of de31b1f).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - limit
   * - bit errors, own supply
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bit errors, 0.9 V
     - 0
     - (0.9 V)
     - 0
     - (0.9 V)
     - (0.9 V)
     - 0
   * - read access, own supply (ns)
     - 2.26
     - 6.59
     - 1.77
     - 4.72
     - 4.40
     - 8 at 0.9 V
   * - read access, 0.9 V (ns)
     - 4.49
     - 6.59
     - 3.25
     - 4.72
     - 4.40
     - 8
   * - earliest Q change after CLK, own supply (ns)
     - 1.61
     - 4.71
     - 1.18
     - 3.37
     - 3.17
     - 
   * - earliest Q change after CLK, 0.9 V (ns)
     - 3.21
     - 4.71
     - 2.33
     - 3.37
     - 3.17
     - 
   * - smallest gap, far-end WWL low to precharge on (ns)
     - 0.82
     - 2.15
     - 0.66
     - 1.66
     - 1.59
     - 0.1 at least (project)
   * - smallest gap, precharge off to write drive on and write drive off to precharge on (ns)
     - 0.21
     - 0.37
     - 0.20
     - 0.34
     - 0.36
     - 0.1 at least (project)
   * - highest WL or WWL of a row not accessed (% of VDD)
     - 3.9
     - 3.7
     - 5.1
     - 4.4
     - 3.4
     - 10 at most (project)

At tt and 0.8 V (a stretch row) the pattern test has no bit error and the access time is 6.52 ns. Read access is
the time from CLK at the pin to the last Q bit past half the supply, plus the controller's read start
(section 6.6). The earliest Q change is the first expected Q crossing of half the supply after CLK over every
read and bit, with the controller's delay left out, so a real controller can only make it later. It is the
output hold that an integrator can rely on at the macro's pins. The gap between precharge and write drive is
taken with PCH_N at VDD less the precharge PMOS threshold and WDE at the write driver's enable NMOS threshold.

6.3 Bitcell margins
-------------------

The margins of the schematic cell are given in the table below as mean less 4 sigma of 100 samples, with the
mean and sigma beside it (CI run of de31b1f). The read butterfly is taken with the bitlines clamped at VDD,
which is the worst case of read disturbance, and the hold butterfly with the bitlines at VDD and at VSS, the
smaller being kept.

.. list-table::
   :header-rows: 1

   * - figure (mV)
     - tt
     - ss
     - ff
     - sf
     - fs
     - limit
   * - read SNM, 0.9 V
     - 223 (266, 10.9)
     - 225 (269, 11.1)
     - 210 (255, 11.1)
     - 201 (247, 11.6)
     - 209 (259, 12.5)
     - 50
   * - hold SNM, 0.7 V
     - 282 (305, 5.6)
     - 278 (308, 7.5)
     - 260 (283, 5.6)
     - 244 (280, 9.1)
     - 266 (291, 6.2)
     - 50
   * - write margin, 0.9 V
     - 367 (433, 16.4)
     - 283 (350, 16.7)
     - 437 (499, 15.6)
     - 279 (348, 17.1)
     - 445 (509, 16.0)
     - 100
   * - read SNM, 0.8 V (stretch)
     - 190 (234, 10.9)
     - 193 (238, 11.0)
     - 179 (223, 11.1)
     - 168 (215, 11.6)
     - 176 (226, 12.6)
     - 26

6.4 Supply current and leakage
------------------------------

Supply current and leakage are given in the table below (CI run of de31b1f).

.. list-table::
   :header-rows: 1

   * - figure
     - condition
     - value
     - limit
     - source
   * - mean supply current, alternating checkerboard read and write, controller excluded
     - tt, 1.2 V, 27 C, 40 MHz
     - 75.2 uA
     - 150 uA
     - extracted
   * - leakage of array and precharge row, word lines low, precharge off
     - ff, 0.7 V, 85 C
     - 234 nA
     - 500 nA
     - extracted
   * - leakage of array and precharge row, word lines low, precharge off
     - ff, 0.7 V, 85 C
     - 235 nA
     - 500 nA
     - schematic

6.5 Model
---------

The real-number SystemVerilog model (model/rawhide_model.sv) has the macro's pins and a real supply input. It
contains the controller's RTL, so every rule of section 3 holds in it, and it models the core by its equations:
the access time is the controller's read start plus the decode and word line, the bitline split to the sense
threshold (set by the sense timer), the sense amplifier and the latch, each scaled in supply by an alpha-power
law. A read below the read failure supply gives an unknown Q, a write below the write failure supply stores an
unknown word, and the stored data becomes unknown below the hold failure supply. Its parameters come from block
simulations at each corner (scripts/characterize.py), which CI makes again at tt and ss in the model_check
bench. Its figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - source
   * - model access against the transistors, read timing sequence
     - 0.04 % (model 2.243 ns, transistors 2.242 ns)
     - 15 %
     - model against extracted array and periphery, model_check bench at tt, CI run of de31b1f
   * - model access
     - 6.59 ns
     - 8 ns (stretch row)
     - model, ss, 0.9 V, model_check bench at ss, CI run of de31b1f

The model's failure supplies are the supplies at which the cell's read SNM, hold SNM and write margin, taken as
mean less 4 sigma of 100 mismatch samples, reach zero. Below them the model returns an unknown read, loses every
stored word, or stores an unknown word on a write. They are given in the table below (schematic cell, the
characterize bench at each corner, ``make model-params`` on the sources of this datasheet, design notes 8.2).

.. list-table::
   :header-rows: 1

   * - failure supply
     - tt
     - ss
     - ff
     - sf
     - fs
   * - read
     - 0.212 V
     - 0.216 V
     - 0.241 V
     - 0.284 V
     - 0.274 V
   * - hold (retention)
     - 0.146 V
     - 0.167 V
     - 0.160 V
     - 0.232 V
     - 0.223 V
   * - write
     - 0.278 V
     - 0.466 V
     - 0.160 V
     - 0.464 V
     - 0.223 V

A write is kept only where the cell also holds, so the write failure supply is never below the hold failure
supply. The model also gives an unknown read below the highest fitted threshold of its read path (0.57 V at tt,
0.63 V at ss, from the parameters characterized with the drawn periphery, ``make model-params``), which comes
from its fit between 0.9 V and 1.32 V. None of these is an operating limit of the
macro, which is set by the periphery and given in section 5.

6.6 Controller
--------------

The controller is synthesised into the kit's standard cells by the stock OpenROAD flow (scripts/ctrl_flow.sh)
at 40 MHz, and its timing is checked at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a 5 % derate. Its figures are given in the table below (ctrl_flow bench, CI run of de31b1f; the
cell count and the pin setup and hold from OpenSTA on the routed database of an earlier run of the same flow,
design notes 7.1).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - route violations
     - 0
     - 0
   * - worst setup slack, slow / fast
     - 6.02 / 6.82 ns
     - 0 ns at least
   * - worst hold slack, slow / fast
     - 0.49 / 0.15 ns
     - 0 ns at least
   * - cells and area, routed
     - 223 cells, 3,264 um2
     -
   * - input setup and hold at its pins, slow / fast Liberty
     - 1.10 / 0.50 ns and 0.28 / 0.18 ns
     -

The kit has no Liberty below 1.08 V, so the controller's delay at the macro's corners is taken from its
synthesized netlist simulated as kit-cell transistors, with the core's input blocks as its loads (the ctrl_delay
bench). Its read start, the time from the CLK rise of a read to its last leading enable edge, is given in the
table below (tables/controller_delay.csv, generated by ``make controller-table``). It is added to every access
time in this datasheet, or the 0.5 ns reserve where that is larger.

.. list-table::
   :header-rows: 1

   * - point
     - tt
     - ss
     - ff
     - sf
     - fs
   * - own supply
     - 0.55 ns
     - 1.61 ns
     - 0.39 ns (0.5 ns added)
     - 1.16 ns
     - 1.07 ns
   * - 0.9 V
     - 1.10 ns
     - 1.61 ns
     - 0.79 ns
     - 1.16 ns
     - 1.07 ns

The routed netlist, with its clock tree and port buffers, took 0.57 ns more at ss in one run (design notes
section 7.2), which the figures above leave out. With it, the slowest access (ss) would still be 1.5 ns inside
the 8 ns limit.

The controller's input setup and hold at the macro's 0.9 V corners are given in the table below, measured on
the same synthesized netlist as kit-cell transistors by bisection of each input's edge against the CLK rise
(``make ctrl-setup-hold``, the ctrl_setup_hold bench, run outside CI, design notes 7.4). A negative hold means
that the input may change before the CLK rise. The netlist has no clock tree, and the routed clock (about
0.3 ns at the slow Liberty corner) adds about that much to each hold and takes it from each setup.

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
   * - A[3:0], D[15:0]
     - 0.92 / -0.44 ns
     - 0.69 / -0.31 ns
     - 0.55 / -0.39 ns
   * - RET
     - 0.34 / -0.17 ns
     - 0.27 / -0.16 ns
     - 0.20 / -0.17 ns

6.7 Self-test
-------------

The March C- engine of section 3 and the controller go through the stock flow together, with the controller's
clock, port constraints and Liberty corners (march_flow bench). The figures of both flows are given in the
table below (``signoff sim`` of the march_flow and ctrl_flow benches, design notes 9.2). The engine's share is
the difference of the two.

.. list-table::
   :header-rows: 1

   * - figure
     - controller with the engine
     - controller alone
     - limit
   * - route violations
     - 0
     - 0
     - 0
   * - worst setup slack, slow / fast
     - 6.12 / 6.86 ns
     - 6.02 / 6.82 ns
     - 0 ns at least
   * - worst hold slack, slow / fast
     - 0.45 / 0.12 ns
     - 0.49 / 0.15 ns
     - 0 ns at least
   * - cells and area, routed
     - 467 cells, 6,505 um2
     - 228 cells, 3,300 um2
     -
   * - die at 25 % core utilization
     - 30,973 um2
     - 17,558 um2
     -

The engine is checked around the model in Icarus on a good array and on five planted array defects (stuck-at
0, stuck-at 1, a cell that cannot go from 0 to 1, two words that alias in the decoder, and a write to one word
that inverts a bit of its neighbour). Each defect is reported with its own address, and the same bench and
defects serve a 64-word array (design notes 9.1). On the transistor macro at ss, 0.9 V and -40 C, with the
array and drawn periphery extracted, the engine and controller ran the whole test to BIST_DONE at edge 161 with
BIST_FAIL low, and every one of the 1,280 bits read matched its expected value (``make march-run`` on commit
5d9508f, outside CI, design notes 9.3).

6.8 Project figures
-------------------

The project's own benches cover findings of the design review that no row of the specification reaches. Their
results are given in the table below (CI run of de31b1f).

.. list-table::
   :header-rows: 1

   * - figure
     - condition
     - value
     - limit
     - source
   * - bit errors with opposite-value reads, write after read, retention at 0.7 V and every word read back
     - ss / ff
     - 0 / 0
     - 0
     - extracted
   * - read access of the first read after retention
     - ss / ff
     - 6.57 / 1.74 ns
     - 8 ns
     - extracted
   * - read access, one write and two reads
     - ss, 0.9 V, -40 C / 85 C
     - 6.56 / 5.84 ns
     - 8 ns
     - extracted
   * - bitline split at SAE less the sense amplifier offset, mean less 4 sigma
     - ss / sf / fs
     - 254 / 250 / 437 mV
     - 50 mV
     - column with the extracted write driver, sense amplifier and latch, schematic cells and control blocks, extracted wire loads of the strapped array and the drawn decoder's enable lines, CI run of 0323962
   * - sense amplifier input offset, sigma
     - ss / sf / fs
     - 14.2 / 13.8 / 12.8 mV
     -
     - extracted sense amplifier, CI run of 0323962
   * - smallest precharge gap / highest unselected WL or WWL, retention included
     - ss and ff
     - 0.66 ns / 5.1 % of VDD
     - 0.1 ns at least / 10 % at most
     - extracted

7 Curves
========

The read and hold butterflies of the nominal cell at sf, the corner with the smallest mean less 4 sigma of
both, are shown below (``make datasheet-plots``, generated by scripts/plot_datasheet.py from the read_snm and
hold_snm benches, schematic cell). The read trip point sits at about 0.64 V of 0.9 V, the Schmitt-trigger
action of the cell.

.. image:: datasheet_butterflies.png

The read access time against supply at each corner, from the model with the parameters characterized at that
corner, is shown below (``make datasheet-plots``, generated by scripts/plot_datasheet.py from the sweep of
scripts/model_records.py). The parameters were characterized with ``make model-params`` on the extracted array
and drawn periphery, and model/rawhide_tt.params is the copy at tt. Each corner keeps its process and
temperature while the supply is swept. At 0.9 V the model gives 6.59 ns at ss and 4.48 ns at tt, where the
pattern runs of the transistor macro in the CI run of de31b1f gave 6.59 and 4.49 ns, and at 1.2 V it gives
2.24 ns at tt against 2.26 ns. Below 0.9 V the model extrapolates its fit. At ss the access stays within 8 ns
down to 0.86 V.

.. image:: datasheet_access.png

The drawn array is shown below (``make layout-plot``, generated by scripts/plot_layout.py from the GDS that
layout/sram_array.py writes).

.. image:: sram_array_layout.png

The drawn blocks placed by abutment are shown below (``make core-plot``, generated by scripts/plot_layout.py
from the placement that layout/core_view.py writes). The array is at the upper right, the write driver, sense
amplifier and latch strips are below it, and the row decoder is to its left, with its predecoders and enable
delays in the foot at the lower left. The blocks are not yet joined, and the control blocks are not drawn.

.. image:: core_layout.png

8 Layout
========

The drawn array is given in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - cell pitch
     - 3.50 um x 3.065 um (10.73 um2)
     - layout
   * - array with replica, precharge and tie rows
     - 3,540 um2
     - layout
   * - word lines
     - poly, strapped in Metal3 at both ends and in mid-array; RWWL labelled at both ends
     - layout
   * - DRC in the kit's deck
     - 0 errors
     - layout, CI run of de31b1f
   * - LVS against cells/sram_array.sp
     - match
     - layout, CI run of de31b1f

The drawn periphery is given in the table below. Each area is signoff's figure for the block's cell, which
includes the wells that reach past the block's edges (layout, CI run of de31b1f). Each block passed DRC in
the kit's deck and LVS against its schematic in its own configuration, signoff/rawhide_NAME.toml, the column
blocks also as a strip of 16 slices between end slices. The control blocks (sense timer, precharge driver and
write-enable driver) are not drawn, and their area is not given.

.. list-table::
   :header-rows: 1

   * - block
     - drawn as
     - area
   * - write drivers
     - 16 slices of 3.50 x 6.90 um with end slices
     - 402 um2
   * - sense amplifiers
     - 16 slices of 3.50 x 9.93 um between dummy slices
     - 628 um2
   * - output latches
     - 16 slices of 3.50 x 8.56 um with end slices
     - 498 um2
   * - row decoder
     - 25.7 um strip of 16 row slices and 3 tie slices beside the array, and a 53.9 x 32.2 um foot
     - 6,890 um2 (bounding box)

The row of each drawn block is given in the table below, on the block alone at tt, ss and ff (extracted, CI
run of de31b1f).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - write driver, WDE to the low bitline at 10 % of VDD
     - 0.173 ns
     - 0.507 ns
     - 0.140 ns
     - 1.0 ns
   * - sense amplifier, SAE to the falling output with 100 mV of split
     - 0.207 ns
     - 0.447 ns
     - 0.183 ns
     - 0.5 ns
   * - output latch, largest move of a kept Q
     - 1.97 mV
     - 1.32 mV
     - 2.24 mV
     - 50 mV
   * - output latch, sense-amplifier output to Q (stretch)
     - 0.338 ns
     - 1.132 ns
     - 0.246 ns
     - 0.4 ns, missed at ss
   * - row decoder, WLE or WWLE to WL15 or WWL15 at 90 % of VDD
     - 0.619 ns
     - 1.919 ns
     - 0.438 ns
     - 2.0 ns

9 Trim, stability, start-up and noise
=====================================

No trim applies. The macro has no trim input, fuse or calibration, and every figure of this datasheet is
untrimmed.

The macro holds no feedback amplifier and no self-biased block. The StrongARM sense amplifier is clocked by SAE
and reset in every low phase, and every other block is static logic or a switch, so no stability or start-up
figure applies.

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of the clocked
sense amplifier is an estimate from .noise. The amplifier is linearised at the start of its decision (SAE high,
inputs and outputs at VDD), and its input-referred density in the flat band is taken over the noise bandwidth
of a 0.1 ns integration, which is shorter than its resolve time, so the estimate is high. The estimate is given
in the table below (benches/blocks/sense_amp_noise.sp, ``make block BENCH=sense_amp_noise``, schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - input-referred density at 10 MHz (nV/rtHz)
     - 20
     - 18
     - 24
     - 18
     - 26
   * - input-referred noise, estimate (mV rms)
     - 1.4
     - 1.3
     - 1.7
     - 1.2
     - 1.8

The estimate is about a tenth of the offset sigma (13 mV) and below 1 % of the smallest sense margin, so it
takes no share of the read budget.
