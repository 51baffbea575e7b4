==========================
rawhide-store design notes
==========================

1 Design failures
=================

Each failure met while the first cut was designed is listed below with its cause and fix. Figures are from
the schematic, run with ``signoff sim`` at the corner given.

1.1 Precharge gap searched from CLK fall
---------------------------------------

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

Two block figures are over their share of the access budget at ss, 0.9 V, -40 C, while the whole read is well
inside it (section 2 of the README). The enable delay is 1.04 ns against 1.0 ns (row_decoder_tb), and SAE to Q
is 1.46 ns against 0.9 ns for the sense amplifier and latch together (sr_latch_tb). The sense timer fires with
about four times the split that a 4-sigma weak cell needs at ss (685 mV nominal against about 175 mV), which
is kept until the sense-margin bench exists and can trade it for speed.

The precharge devices are larger than they need to be: a written bitline is back within 10 mV of VDD in
0.66 ns at ss against the 5 ns target (a scratch bench of the cell work). They were left as they are, so the
timing that the other blocks were sized on does not move, and are to be reduced with the corner work.

1.14 First DRC of the drawn array
---------------------------------

The first ``signoff run signoff/rawhide_array.toml`` failed three kit rules. The 0.30 x 0.30 um Activ of the
precharge row's NWell tie was under the minimum area (Act.d) and is now 0.30 x 0.45 um. The PCH_N contact sat
on the 0.20 um poly bus without a pad, so its enclosure was 0.02 um against 0.07 um (Cnt.d), and a 0.30 um
poly pad was added. The two Via1 of each supply strap were 0.21 um apart against 0.22 um (V1.b) and are now
0.5 um apart.

1.15 Write driver bench stopped at ff and 1.32 V
-----------------------------------------------

At the crossing of fast transistors, 1.32 V and 85 C with the passives at their slow extreme, write_driver_tb
stopped 3 ns into the run with "timestep too small" at the inner node of the kit buffer that drives D, while
nothing switched. The bench drove its buffers straight from ideal sources. A 100 ohm source resistance in front
of each buffer let the same run through (``signoff sim benches/blocks/crossings.toml write_driver_tb --corner
ff_wcs``), with the same write times at ss as before to 1 ps.

1.16 Sense timer bench after the replica row moved
--------------------------------------------------

Once the replica row became a row of the array (review R15), sense_timer_tb still probed the timer's inner node
xtimer.rwwl and every crossing run failed its measures. The bench now probes the array port RWWL.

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
