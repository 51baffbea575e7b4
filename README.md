# rawhide-store

rawhide-store is a 256-bit synchronous SRAM macro, 16 words of 16 bits, for IHP SG13G2 with sg13_lv MOS
only. It is built on the ten-transistor ST-2 Schmitt-trigger bitcell, whose feedback devices raise the read
trip point and whose separate write word line (WWL) is asserted only in a write. The macro reads and writes at
0.9 V to 1.32 V and 40 MHz from -40 C to 85 C, and keeps its data at 0.7 V in retention. It is meant as the
scratchpad and retention RAM of a microcontroller that lowers its core supply in sleep.

## 1 Block diagram

The macro is a cycle controller in SystemVerilog with a March C- self-test engine in front of it, cosimulated
in ngspice through d_cosim and Verilator, and a transistor core (rawhide_core). One row is one word, so there is no column multiplexer. The blocks in brackets
are drawn, and every macro bench simulates them from their extracted layouts. The others are SPICE schematics
(the control blocks) or logic (the engine and the controller).

```
 CLK RST_N RET RD WR A[3:0] D[15:0] BIST_EN           BIST_DONE BIST_FAIL BIST_ADDR[3:0]
   |                                                    ^
 rawhide_march (March C- engine, SystemVerilog) -------+  <-- Q[15:0]
   |
 rawhide_ctrl (SystemVerilog, d_cosim, kit buffers) --PCH WLE WWLE WDE SNE A D-->
   |
   +--> pch_driver ---- PCH_N ----> [precharge row (16 x precharge)]
   +--> [row_decoder] - WL[15:0], WWL[15:0] --> [sram_array (16 x 16 st2_cell)]
   +--> wde_driver ---- WDE, WDE_N --> [16 x write_driver] --> BL/BR[15:0]
   +--> sense_timer --- SAE --> [16 x sense_amp] --> [16 x sr_latch] --> Q[15:0]
             \--------- RWL_LOW (replica word line low) --> pch_driver, wde_driver
```

The drawn blocks are placed by abutment in the picture below (doc/core_layout.png, `make core-plot`, generated
by scripts/plot_layout.py from the placement that layout/core_view.py writes): the array at the upper right,
the write driver, sense amplifier and latch strips below it, and the row decoder to its left with its
predecoders and enable delays in the foot at the lower left. Nothing joins them yet. The core's assembly, its
straps and its LEF, and the drawn control blocks are later work.

![drawn blocks placed by abutment](doc/core_layout.png)

## 2 Ports and operation

The macro has the ports in the table below. Inputs are sampled on the rising edge of CLK.

| port | direction | edge or level | function |
|---|---|---|---|
| CLK | in | rising edge | clock, 40 MHz, 50 % duty |
| RST_N | in | low level, asynchronous | reset of the controller; accesses resume at the third rising edge after it rises |
| RET | in | high level, synchronised | retention: precharge off, bitlines float, strobes ignored |
| RD, WR | in | rising edge | read and write strobes; WR wins when both are high |
| A[3:0] | in | rising edge | word address |
| D[15:0] | in | rising edge | write data |
| Q[15:0] | out | | read data, held by the SR latches until the next read |
| BIST_EN | in | rising edge | self-test: while high, the March C- engine drives RD, WR, A and D in place of the pins |
| BIST_DONE | out | | high from the edge that compares the last read of a test until the second rising edge after BIST_EN falls |
| BIST_FAIL | out | | set at the first read that differs from its expected word; cleared when a test starts and while ready is low |
| BIST_ADDR[3:0] | out | | address of the first failing read; cleared as BIST_FAIL |
| VDD, VSS | supply | | 0.9 V to 1.32 V in operation, 0.7 V in retention |

What the macro does at a rising edge of CLK is given in the table below, where ready is the controller's state
after reset and ret_sync is RET after its two synchronising flops.

| RST_N | ready | ret_sync | WR | RD | action at the rising edge |
|---|---|---|---|---|---|
| 0 | x | x | x | x | nothing; every enable low, precharge on |
| 1 | 0 | x | x | x | nothing; ready is set at the second rising edge after RST_N rises |
| 1 | 1 | 1 | x | x | nothing; retention, precharge off |
| 1 | 1 | 0 | 1 | x | write of D into word A |
| 1 | 1 | 0 | 0 | 1 | read of word A onto Q |
| 1 | 1 | 0 | 0 | 0 | nothing; Q keeps the last word read |

An access runs for the high phase of CLK and the bitlines precharge in the low phase. RST_N clears ready at once,
so a reset can end an access early but never starts one. It touches neither the array nor Q, and Q is unknown
after power-up until the first read.

RET passes two flops clocked by CLK before it acts. The two rising edges after RET rises still accept a strobe,
and such an access completes normally. CLK must then stop low, and only then may VDD fall to 0.7 V. VDD must be
back at 0.9 V or more before RET falls. After RET falls, the first two rising edges accept no strobe, the
bitlines precharge in the cycle that the second one starts, and the third rising edge is the first access. RET may change at any
time relative to CLK.

RST_N should stay high in retention. A reset clears the RET synchroniser, so precharge comes back on while RET
is still high. The data is kept, but the array then leaks with its bitlines precharged, which the leakage
figure does not cover.

### Self-test

A March C- engine (rtl/rawhide_march.sv) sits in front of the controller. BIST_EN is sampled at each rising
edge, and while the sampled value is high the engine's read and write strobes, address and data replace those
of the pins. The engine runs the six elements in the table below, ten operations a word, so a test of the 16
words takes 160 accepted cycles. It steps only at the edges where the controller accepts an access (ready high
and ret_sync low, the two conditions of the operation table), and it compares Q with the expected word at the
rising edge after each read.

| element | order | operations |
|---|---|---|
| 1 | up | write 0 |
| 2 | up | read 0, write 1 |
| 3 | up | read 1, write 0 |
| 4 | down | read 0, write 1 |
| 5 | down | read 1, write 0 |
| 6 | up | read 0 |

With the controller ready and RET low, the first operation is accepted at the edge after the one that samples
BIST_EN high, and BIST_DONE rises at the 161st rising edge after that sampling edge (4.03 us at 40 MHz), with
BIST_FAIL and BIST_ADDR final at the same edge. A test waits while RET is high, so BIST_EN may be raised in
retention or held across a retention exit. RET raised during a test, a reset, or BIST_EN falling ends the
test with BIST_DONE low, and each access that the controller accepted still runs its whole high phase. With
BIST_EN still high the test starts again from its first write once the controller accepts again.

## 3 Results

The figures below are from `.ci/run` of 2026-12-27 on a fresh clone of commit 5d9508f with an empty HOME, which
runs `make check`: `signoff run` on signoff/rawhide.toml, with the array's, the schematic's and the four drawn
blocks' configurations beside it. Every configuration ended in SIGNOFF PASS. The pattern bench of that commit
runs at a truncation tolerance of 2, which puts every Q edge up to about 0.1 ns later than a tight reference and
so lengthens the access figures by up to 2 % (design notes 2.7). In the source column, "extracted" means the drawn 16 x 16 array with its replica and precharge rows,
the drawn row decoder and the drawn write drivers, sense amplifiers and output latches, each simulated from its
extracted layout (capacitance only), beside the schematic control blocks and the cosimulated controller;
"schematic" means the SPICE netlists of cells/ alone; "model" means the real-number model; "routed" means the
controller after the stock OpenROAD flow. Corners are those of the specification: tt (1.2 V, 27 C), ss (0.9 V,
-40 C), ff (1.32 V, 85 C), sf (0.9 V, -40 C) and fs (0.9 V, 85 C). Statistical figures are the mean less 4
sigma of 100 fixed-seed mismatch samples.

Every access time is CLK to Q of the macro bench plus the controller's read start: the time from the CLK rise
of a read to its last leading enable edge, measured on the synthesized controller as kit-cell transistors (the
ctrl_delay bench) and kept in tables/controller_delay.csv, or 0.5 ns where that is larger (design notes 7.3).

The main function, the pattern test, is given in the table below.

| figure | condition | result | limit | source |
|---|---|---|---|---|
| bit errors, 768 bits read and 16 re-read after an idle cycle | every corner, and tt and ff at 0.9 V | 0 | 0 | extracted |
| bit errors (stretch) | tt, 0.8 V | 0 | 0 | extracted |
| read access, CLK to Q plus the controller's read start | tt / ff | 2.27 / 1.78 ns | none | extracted |
| read access | ss / sf / fs, 0.9 V | 6.62 / 4.75 / 4.42 ns | 8 ns | extracted |
| read access | tt / ff, 0.9 V | 4.52 / 3.28 ns | 8 ns | extracted |
| read access (stretch) | tt, 0.8 V | 6.59 ns | none | extracted |
| earliest Q change after CLK (output hold), controller delay left out | ff / tt / fs / sf / ss | 1.19 / 1.61 / 3.18 / 3.38 / 4.74 ns | none | extracted |
| smallest gap, far-end WWL below 10 % to precharge on | worst, ff | 0.66 ns | at least 0.1 ns (project) | extracted |
| smallest gap between precharge and write drive, both edges of every write | worst, ff | 0.19 ns | at least 0.1 ns (project) | extracted |
| highest WL or WWL of a row not accessed | worst, ff | 4.92 % of VDD | at most 10 % (project) | extracted |
| expected Q transitions that never came | every run | 0 | 0 (project) | extracted |
| largest dip of a kept Q bit | worst, ff | 3.50 mV | none | extracted |

The project's own macro and column benches, which cover findings of the design review, are given in the table
below.

| figure | condition | result | limit | source |
|---|---|---|---|---|
| bit errors: opposite-value reads, write after read, retention at 0.7 V, every word read back | ss / ff | 0 / 0 | 0 | extracted |
| read access of the first read after retention | ss / ff | 6.57 / 1.74 ns | 8 ns | extracted |
| smallest precharge gap / highest unselected WL or WWL, retention included | worst, ff | 0.66 ns / 5.06 % of VDD | at least 0.1 ns / at most 10 % | extracted |
| read access, one write and two reads | ss, 0.9 V, -40 C / 85 C | 6.56 / 5.84 ns | 8 ns | extracted |
| bitline split at SAE less the sense amplifier offset, mean less 4 sigma | ss / sf / fs | 254 / 250 / 437 mV | 50 mV | column with the extracted write driver, sense amplifier and latch, schematic cells and control, extracted wire loads |
| read of the opposite value just written, every sample | ss / sf / fs | 0 errors | 0 | as above |
| sense amplifier input offset, sigma | ss / sf / fs | 14.2 / 13.8 / 12.8 mV | none | extracted sense amplifier |

The other rows of the specification are given in the table below.

| figure | condition | result | limit | source |
|---|---|---|---|---|
| mean supply current, alternating read and write, controller excluded | tt, 1.2 V, 40 MHz | 75.2 uA | 150 uA | extracted |
| leakage of array and precharge row, precharge off | ff, 0.7 V, 85 C | 234 nA | 500 nA | extracted |
| leakage of array and precharge row, precharge off | ff, 0.7 V, 85 C | 235 nA | 500 nA | schematic |
| read SNM, mean less 4 sigma | 0.9 V, tt / worst (sf) | 223 / 201 mV | 50 mV | schematic |
| read SNM (stretch), mean less 4 sigma | 0.8 V, tt / worst (sf) | 190 / 168 mV | 26 mV | schematic |
| hold SNM, mean less 4 sigma | 0.7 V, tt / worst (sf) | 282 / 244 mV | 50 mV | schematic |
| write margin, mean less 4 sigma | 0.9 V, tt / worst (sf) | 367 / 279 mV | 100 mV | schematic |
| array DRC in the kit's deck / LVS against cells/sram_array.sp | | 0 errors / match | 0 / match | layout |
| array area, with replica, precharge and tie rows, word lines strapped in Metal3 | | 3,540 um2 | none | layout |

The model, the controller and the planted faults that come with them are given in the table below, from the
same CI run.

| figure | condition | result | limit | source |
|---|---|---|---|---|
| model access against transistors, read timing sequence | tt | 0.04 % (model 2.243 ns, transistors 2.242 ns) | 15 % | model against extracted (design notes 8.3) |
| model access (stretch) | ss, 0.9 V | 6.59 ns | 8 ns | model (design notes 8.3) |
| model failure supplies, read / hold / write, mean less 4 sigma of 100 samples reaching zero | tt / ss | 0.21 / 0.15 / 0.28 V and 0.22 / 0.17 / 0.47 V | none | model parameters from the schematic cell, read path from the extracted core (design notes 8.2) |
| controller input setup / hold at 0.9 V, worst input | ss | 1.19 / -0.17 ns | none | synthesized controller as kit-cell transistors, outside CI (design notes 7.4) |
| controller bench: failures / unknown outputs after reset | Icarus, seed 1597, 4,000 random cycles and the review's cases | 0 / 0 | 0 / 0 | RTL and model (design notes 6) |
| controller, stock OpenROAD flow: route violations | | 0 | 0 | routed (design notes 7.1) |
| controller setup / hold slack, slow and fast Liberty, 5 % derate | worst | 6.02 / 0.15 ns | at least 0 | routed (design notes 7.1) |
| controller CLK to slowest enable, synthesized netlist as kit cells | tt / ss / ff / sf / fs | 0.62 / 1.82 / 0.44 / 1.29 / 1.24 ns | none | schematic (design notes 7.2) |
| controller read start against tables/controller_delay.csv | every macro bench point | 0 ns short | 0 (project) | schematic (design notes 7.3) |
| self-test bench: failures / unknown outputs / planted array defects missed | Icarus, a good array, the mode changes and five array defects | 0 / 0 / 0 (5 of 5 caught at their addresses) | 0 / 0 / 0 (project) | RTL and model (design notes 9.1) |
| controller with the self-test, stock OpenROAD flow: route violations | | 0 | 0 (project) | routed (design notes 9.2) |
| controller with the self-test, setup / hold slack, slow and fast Liberty, 5 % derate | worst | 6.12 / 0.12 ns | at least 0 (project) | routed (design notes 9.2) |
| whole March C- by the engine on the transistor macro: BIST_DONE / BIST_FAIL / Q bit errors | ss, 0.9 V, -40 C | high at edge 161 / low / 0 of 1,280 | none | extracted array and drawn periphery, `make march-run` on commit 5d9508f, outside CI (design notes 9.3) |
| planted slips caught: sense enable from RWL_LOW / write enable not gated by ready / address register not cleared / self-test compare skipped in its last element | | model_access / ctrl_bench / ctrl_reset / march_bench | caught | fault runs (design notes 6, 8.5 and 9.1) |

The drawn blocks' own rows are given in the table below, each on the block alone from its own configuration
(extracted, CI runs of de31b1f and 5d9508f, which gave the same figures).

| figure | tt / ss / ff | limit | configuration |
|---|---|---|---|
| write driver, WDE to the low bitline at 10 % of VDD | 0.173 / 0.507 / 0.140 ns | 1.0 ns | signoff/rawhide_write_driver.toml |
| sense amplifier, SAE to the falling output with 100 mV of split | 0.207 / 0.447 / 0.183 ns | 0.5 ns | signoff/rawhide_sense_amp.toml |
| output latch, largest move of a kept Q | 1.97 / 1.32 / 2.24 mV | 50 mV | signoff/rawhide_sr_latch.toml |
| output latch, sense-amplifier output to Q (stretch) | 0.338 / 1.132 / 0.246 ns | 0.4 ns, missed at ss | signoff/rawhide_sr_latch.toml |
| row decoder, WLE or WWLE to WL15 or WWL15 at 90 % of VDD | 0.619 / 1.919 / 0.438 ns | 2.0 ns | signoff/rawhide_row_decoder.toml |

In the CI run of 5d9508f every configuration ended in SIGNOFF PASS and `.ci/run` exited 0. The
configurations are signoff/rawhide.toml (every row of the
specification and of the project, the goals and four planted faults), signoff/rawhide_array.toml (DRC, LVS,
extraction, the extracted leakage row and the planted layout slip, caught by LVS),
signoff/rawhide_schematic.toml (the schematic leakage row and the planted pull-up bulk slip, caught by the
leakage row) and the four configurations of the drawn periphery (DRC and LVS of each block and of its strip,
extraction and the block's row). That run took 115 minutes and 839 CPU-minutes, over the 90-minute target and inside the 120-minute landing
limit, on a machine that ran the unchanged benches 17 to 87 % slower than in the run of de31b1f (94.4 minutes,
design notes 2.8). signoff/pending lists the
project's own targets that are not met: the block budget of the sense amplifier and latch at slow and cold,
the run time of the pattern bench, of the sense-margin bench and of the whole CI (design notes, sections 1.13,
2.1 to 2.8), each with its recorded attempts, and the decoder of the column bench, which is a cut of
the schematic decoder with the drawn lines' extracted wire (design notes 2.6). It also lists the own-script
measurement of two kit rules, declined because signoff's drc runs the kit's deck with both (design review
R23), and the far end of RWWL, which is labelled as the same port and not as a pin of its own (design notes
1.29). The datasheet (doc/datasheet.rst) gives every figure by corner.

## 4 Quick start

A fresh machine needs the tools named in section 5. `make all` builds the kit tables, the netlists, the
stimulus files, the controller's co-simulation library and the array's GDS. The commands below are the usual
ones, with the time that each took on this machine (8 cores; one ngspice thread a run).

| command | what it does | time |
|---|---|---|
| `make test` | the Python tests of the measurements, generators and scripts | 15 s |
| `make pattern` | the pattern test of the whole macro at typical (1.2 V, 27 C, 40 MHz) | 40 to 50 min, one core |
| `make check` | the Python tests, then the whole sign-off: signoff/rawhide.toml, with the array's, the schematic's and the four periphery blocks' configurations beside it | 94 to 115 min on 8 cores |
| `make block BENCH=name CORNER=corner` | one block bench of benches/blocks/ at one corner, for the design notes | 1 s to 4 min |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI | about 15 min on 2 cores of an idle machine |
| `make ctrl-bench` | the controller's self-checking testbench around the model, in Icarus | 1 s |
| `make ctrl-flow` | the controller through the stock OpenROAD flow, with slack at slow and fast | 70 s |
| `make march-bench` | the March C- self-test around the model, on a good array and on each planted array defect, in Icarus | 2 s |
| `make march-flow` | the controller with the self-test engine through the stock OpenROAD flow | 2 min |
| `make march-run` | the whole March C- by the engine and controller on the transistor macro at ss, 0.9 V, -40 C, outside CI | about 100 min, one core |
| `make ctrl-delay CORNER=corner` | CLK to each enable of the synthesized controller as kit-cell transistors | 2 min |
| `make controller-table` | remakes tables/controller_delay.csv from nine ctrl_delay runs | 11 min on 2 cores |
| `make -j2 model-params` | characterizes the model at every corner into build/model/, and copies tt to model/rawhide_tt.params | 6 min on 2 cores |
| `make model-sweep` | the model's access time against supply at each corner (build/model/access_vs_supply.csv) | 10 s once the parameters exist |
| `make model-random` | 200,000 random cycles of the model against a scoreboard, seed 2026 | 4 s |
| `make datasheet-plots` | the butterflies and the access against supply of the datasheet | 6 s once the model parameters exist |
| `make layout-plot` | the array layout plot of the datasheet | 2 s |
| `make core-plot` | the plot of the drawn blocks placed together | 3 s |

`make check` runs the Python tests and then `signoff run signoff/rawhide.toml` (the macro, with the drawn array,
row decoder and column blocks simulated from their extracted layouts, the model check, the controller's bench,
flow and delay, and the self-test's bench and flow). Beside it, in the background, it runs `signoff run signoff/rawhide_array.toml` (DRC, LVS,
extraction and the leakage row of the drawn array), `signoff run signoff/rawhide_schematic.toml` (the schematic
array against the same leakage limit, with the planted pull-up bulk slip) and, one after another, the four
configurations of the drawn periphery, signoff/rawhide_write_driver.toml, rawhide_sense_amp.toml,
rawhide_sr_latch.toml and rawhide_row_decoder.toml (DRC and LVS of the block and of its strip, extraction and
the block's own row at tt, ss and ff), whose logs it prints afterwards. It ends with the last line of each
configuration under "verdicts", also when a step before failed. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its best figure and
reason.

A block bench prints figures for the design notes and judges no row (benches/blocks/blocks.toml lists them).

The real-number model (model/rawhide_model.sv, design notes section 8) takes its parameters from the block
simulations at a corner. `make model-params` characterizes every corner through signoff and writes
build/model/rawhide_CORNER.params, `make model-sweep` writes the model's access time against supply at each
corner to build/model/access_vs_supply.csv, and `make model-random` runs a long random sequence of reads, writes
and retention on the model against a scoreboard with a fixed seed. All three run outside CI.

## 5 Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the
specification. It also needs ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog 13, GNU make, a
C++ compiler, KLayout, Magic and Netgen (which signoff calls for DRC, extraction and LVS of the drawn blocks),
Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the stock flow of the controller), the kit in
`$PDK_ROOT/ihp-sg13g2`, and Python 3 with numpy, scipy, pytest, gdstk and matplotlib (requirements.txt).
`.ci/run` installs the packages that are missing, stops with a message when one of the tools, the kit or the
flow is missing, and runs `make check`.

## 6 Layout of the repository

The table below lists the folders.

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; sram_array.sp, rawhide_core.sp and the column strips (NAME_strip.sp) are typed out by scripts/gen_netlists.py |
| layout/ | one gdstk script a drawn block (sram_array.py, row_decoder.py, write_driver.py, sense_amp.py, sr_latch.py), their shared layer table layers.py, and core_view.py, which places them for the picture |
| rtl/ | the controller, the March C- engine, the two joined, and their d_cosim wrappers |
| tb/ | the self-checking testbenches of the controller and of the self-test around the model, run in Icarus |
| model/ | the real-number SystemVerilog model of the macro and its characterized parameters at tt (generated) |
| flow/ | the configurations and constraints of the controller, alone and with the engine, for the stock OpenROAD flow |
| benches/ | the ngspice decks that the rows name; benches/blocks/ holds block benches used while sizing |
| scripts/ | the kit tables, netlist and stimulus generators and the measurements |
| tables/ | gm/ID, on and off current and inverter delay tables from kit sweeps, and the controller's read start at every macro bench point (generated) |
| tests/ | pytest tests of the measurements; tests/cases/ holds inputs written for the project, tests/faults/ the planted test bugs |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| mk/ | the Makefile parts that build the controller's co-simulation library and the drawn blocks' GDS |
| doc/ | datasheet, porting note, design review findings, design notes, and the plots with their generators in scripts/ |
