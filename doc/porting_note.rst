============================
rawhide-store porting note
============================

1 The published cell and this one
=================================

The bitcell is the ten-transistor ST-2 Schmitt-trigger cell of "Ultralow-Voltage Schmitt-Trigger-Based SRAM
Design" (I. Penchala Reddy and Sandeep Kumar Reddy B., IJERT), section 3.2 and its mode table, which summarises
the work of J. P. Kulkarni and K. Roy in IEEE Transactions on VLSI Systems. Each half holds a pull-up P, two
series pull-downs N1 and N2, a feedback device NF and an access device AX. WL is asserted in a read and a write,
WWL in a write only, and both are low in hold.

That text gives no netlist and no widths for the ST-2 devices. Its only widths are those of the 6T cell that it
compares against, 100 nm, 100 nm and 200 nm for the pull-up, access and pull-down devices, and it states that
the ST cells take about twice the area of that cell. The connection of NF from the bitline to the node between
N1 and N2, gated by WL, is the project's reading of its statements that ST-2 takes its feedback from WL, draws
more read current than ST-1 and loads its bitlines more. AX connects the bitline to the storage node and is
gated by WWL. This reading is a porting decision and is listed here as one.

The project ports the cell to IHP SG13G2 with sg13_lv MOS only, whose smallest drawn channel is 0.13 um and
smallest width 0.15 um. The reference widths are below those limits, so no device keeps its published size.

2 Sizing changes
================

Every device of the half cell (cells/st2_half.sp) is given in the table below, with the reference width where
the published text has one, the size in this design and the reason for the change. Off-currents are at ff,
85 C and 0.7 V, on-currents at ss, -40 C and 0.9 V, both from the kit sweeps in tables/mos_lv.csv.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - published width
     - W / L here (um)
     - reason
   * - P
     - pull-up
     - 100 nm (6T cell)
     - 0.15 / 0.30
     - Minimum width of the kit. The long channel halves the current that AX must overcome in a write
       (6.1 uA against 12.4 uA at 0.13 um) and halves its off-current (0.23 nA against 0.45 nA).
   * - N1
     - upper pull-down, storage node to middle node
     - none given
     - 0.15 / 0.13
     - Carries no read current, because NF feeds the middle node, so it stays at the kit's minimum.
   * - N2
     - lower pull-down, middle node to VSS
     - 200 nm (6T pull-down)
     - 0.30 / 0.13
     - Twice NF, which holds the 0 node of a read at the NF to N2 divider. At 0.30 um it also leaks less than at
       0.15 um (0.36 nA against 0.39 nA), because of the kit's narrow-width effect.
   * - NF
     - feedback, bitline to middle node, gated by WL
     - none given
     - 0.15 / 0.13
     - Minimum size. It sets the read current and the read disturbance, and a wider NF loses read SNM.
   * - AX
     - access, bitline to storage node, gated by WWL
     - 100 nm (6T access)
     - 0.30 / 0.20
     - The kit's lv NMOS has a strong reverse short-channel effect, so the 0.20 um channel lowers Vth to
       0.48 V (0.57 V at 0.13 um) and AX writes from a higher bitline level at ss and -40 C. Its larger area
       cuts the Vth sigma to 16 mV (28 mV for a minimum device), which the write margin needs. Its 1.26 nA
       off-current is the largest single term of the array leakage.

The two halves are drawn as mirror images of one drawn half (layout/sram_array.py), so their devices match.
The cell pitch is 3.50 um by 3.065 um (10.73 um2).

3 Effect of the changes
=======================

The sizes were judged against the specification's rows, not against the published figures, which are for
another process and give no table of the cell's margins. The results of the CI run of commit 02d864d, on the
schematic cell with 100 fixed-seed mismatch samples at each corner, are given in the table below (mean less
4 sigma, worst corner sf).

.. list-table::
   :header-rows: 1

   * - figure
     - condition
     - result
     - limit
   * - read SNM
     - 0.9 V
     - 201 mV
     - 50 mV
   * - hold SNM
     - 0.7 V
     - 244 mV
     - 50 mV
   * - write margin
     - 0.9 V
     - 279 mV
     - 100 mV
   * - array leakage, extracted
     - ff, 0.7 V, 85 C
     - 234 nA
     - 500 nA

Note that the read trip point of the cell is high (about 0.64 V at 0.9 V and sf, datasheet section 7), which
is the Schmitt-trigger action that the cell is chosen for. The feedback of NF is weak at ss, -40 C and 0.9 V,
because its threshold with body effect is near 0.7 V, so at the slow corners most of the read margin comes
from the NF to N2 ratio.
