#!/usr/bin/env python3
# ============================================================================
# sr_latch.py  Draws the column output latch and its strip
# ============================================================================
"""Write sr_latch.gds (one 3.5 um slice) and sr_latch_strip.gds (16 slices between two ends)."""

import argparse
import math
from pathlib import Path

import gdstk

from layers import (ACTIV, CONT, CONTACT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT_M1, TEXT_M2,
                    TEXT_M3, VIA, VIA1, VIA2, label, rect, square, write_column_block)
from sram_array import CELL_WIDTH, COLUMNS

HALF_WIDTH    = CELL_WIDTH / 2
HEIGHT        = 8.56
END_WIDTH     = 0.90
WELL_OVERHANG = 0.20
GATE_LENGTH   = 0.13

# ----------------------------------------------------------------------------
# Rows (um, from the slice's bottom edge)
# ----------------------------------------------------------------------------
# Lower row: input and output inverters, NMOS below the NWell, PMOS in it.
# Upper row: the NOR pair, flipped, so that both rows share the VDD rail.
VSS_LOW_Y     = 0.25
Q_VIA_Y       = 0.73
INVERTER_N_Y  = 1.04          # bottom of the inverter NMOS
INPUT_Y       = 1.93          # SN and RN onto the input gates
SET_VIA_Y     = 2.42          # SET and RESET up to the NOR gates
NWELL_Y       = (2.40, 6.40)
INVERTER_P_Y  = 2.75          # bottom of the inverter PMOS
VDD_Y         = 3.98
NOR_P_Y       = (4.61, 5.81)
PSD_Y         = ((2.40, 3.65), (4.31, 6.40))
OUT_JOG_Y     = 5.91
FEEDBACK_JOG_Y = 6.055
SET_PAD_Y     = 6.10
STATEB_Y      = 6.29
STATE_Y       = 6.77
NOR_N_Y       = 7.06          # bottom of the NOR NMOS
VSS_HIGH_Y    = 8.14

# Columns of the left (set) half
SOURCE_X      = 0.26
INPUT_GATE_X  = 0.45          # input inverter, and the NOR's SET gate above it
INPUT_DRAIN_X = 0.77
FEEDBACK_P_X  = 0.76          # STATE gate in the NOR PMOS stack
FEEDBACK_N_X  = 0.96          # and in the NOR NMOS pair
NOR_DRAIN_X   = 1.08
NOR_SOURCE_X  = 1.28
PAD_X         = 0.36          # input and SET pads, and the SET riser
SN_X          = 1.40
FEEDBACK_PAD_X = 1.35
SOURCE_OUT_X  = 1.495         # output inverter source and drain
DRAIN_OUT_X   = 2.005
Q_X           = 2.45
VSS_STRAP_X   = 0.40


def right(x):
    return CELL_WIDTH - x


def contact(cell, x, y):
    square(cell, CONT, x, y, CONTACT)


def strap(cell, x, y0, y1):
    rect(cell, METAL1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def poly_contact(cell, x, y):
    square(cell, GATPOLY, x, y, 0.30)
    contact(cell, x, y)


def via1(cell, x, y, height=0.32):
    """Via1 on a Metal1 pad; a pad of its own is made tall enough for the minimum area."""
    square(cell, VIA1, x, y, VIA)
    rect(cell, METAL1, x - 0.145, y - height / 2, x + 0.145, y + height / 2)


def via_stack(cell, x, y, metal2):
    """Metal1 to Metal3, with a Metal2 pad (x0, y0, x1, y1) that meets the minimum area."""
    via1(cell, x, y, 0.29)
    square(cell, VIA2, x, y, VIA)
    rect(cell, METAL2, *metal2)


def device(cell, x0, x1, y0, y1, contacts):
    """Diffusion with one contact at each listed x, centred in y."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    for x in contacts:
        contact(cell, x, (y0 + y1) / 2)


def ties(cell, y, pieces):
    for x0, x1, contacts in pieces:
        rect(cell, ACTIV, x0, y - 0.15, x1, y + 0.15)
        for x in contacts:
            contact(cell, x, y)


# ----------------------------------------------------------------------------
# Half slice: set side, the reset side is its mirror image
# ----------------------------------------------------------------------------
def half_slice():
    cell = gdstk.Cell("sr_latch_half")
    low_ties = [(0.11, 1.64, (0.30, 0.65, 1.00, 1.35))]
    ties(cell, VSS_LOW_Y, low_ties)
    ties(cell, VSS_HIGH_Y, low_ties)
    ties(cell, VDD_Y, [(0.40, 1.50, (0.60, 0.95, 1.30))])

    # Input inverter: NMOS 0.60, PMOS 0.30, gate SN
    n_top = INVERTER_N_Y + 0.60
    p_top = INVERTER_P_Y + 0.30
    device(cell, 0.11, 0.92, INVERTER_N_Y, n_top, (SOURCE_X, INPUT_DRAIN_X))
    device(cell, 0.11, 0.92, INVERTER_P_Y, p_top, (SOURCE_X, INPUT_DRAIN_X))
    rect(cell, GATPOLY, INPUT_GATE_X, INVERTER_N_Y - 0.18, INPUT_GATE_X + GATE_LENGTH, p_top + 0.18)
    strap(cell, SOURCE_X, VSS_LOW_Y, INVERTER_N_Y + 0.43)
    strap(cell, SOURCE_X, INVERTER_P_Y + 0.02, VDD_Y)
    strap(cell, INPUT_DRAIN_X, INVERTER_N_Y + 0.17, INVERTER_P_Y + 0.28)

    # SN down Metal2 onto the gate pad
    square(cell, GATPOLY, PAD_X, INPUT_Y, 0.30)
    rect(cell, GATPOLY, PAD_X, INPUT_Y - 0.15, INPUT_GATE_X + GATE_LENGTH, INPUT_Y + 0.15)
    contact(cell, PAD_X, INPUT_Y)
    via1(cell, PAD_X, INPUT_Y)
    rect(cell, METAL2, PAD_X - 0.145, INPUT_Y - 0.10, SN_X + 0.10, INPUT_Y + 0.10)
    rect(cell, METAL2, SN_X - 0.10, INPUT_Y - 0.10, SN_X + 0.10, HEIGHT)

    # SET up Metal2 to the NOR's SET gate
    rect(cell, METAL1, PAD_X - 0.145, SET_VIA_Y - 0.10, INPUT_DRAIN_X + 0.08, SET_VIA_Y + 0.10)
    via1(cell, PAD_X, SET_VIA_Y, 0.29)
    rect(cell, METAL2, PAD_X - 0.10, SET_VIA_Y - 0.145, PAD_X + 0.10, SET_PAD_Y + 0.145)
    via1(cell, PAD_X, SET_PAD_Y)
    square(cell, GATPOLY, PAD_X, SET_PAD_Y, 0.30)
    rect(cell, GATPOLY, PAD_X, SET_PAD_Y - 0.15, INPUT_GATE_X + GATE_LENGTH, SET_PAD_Y + 0.15)
    contact(cell, PAD_X, SET_PAD_Y)

    # NOR PMOS stack: VDD | SET | STATE | STATEB, W 1.20
    rect(cell, ACTIV, 0.11, NOR_P_Y[0], 1.23, NOR_P_Y[1])
    for index in range(3):
        for x in (SOURCE_X, NOR_DRAIN_X):
            contact(cell, x, NOR_P_Y[0] + 0.26 + 0.34 * index)
    strap(cell, SOURCE_X, VDD_Y, NOR_P_Y[0] + 1.07)
    strap(cell, NOR_DRAIN_X, NOR_P_Y[0] + 0.13, OUT_JOG_Y + 0.10)
    rect(cell, METAL1, INPUT_DRAIN_X - 0.08, OUT_JOG_Y - 0.10, NOR_DRAIN_X + 0.08, OUT_JOG_Y + 0.10)
    strap(cell, INPUT_DRAIN_X, OUT_JOG_Y - 0.10, NOR_N_Y + 0.28)

    # NOR NMOS pair: VSS | SET (W 0.60) | STATEB | STATE (W 0.30) | VSS
    rect(cell, ACTIV, 0.11, NOR_N_Y, 0.85, NOR_N_Y + 0.60)
    rect(cell, ACTIV, 0.62, NOR_N_Y, 1.43, NOR_N_Y + 0.30)
    contact(cell, SOURCE_X, NOR_N_Y + 0.30)
    contact(cell, INPUT_DRAIN_X, NOR_N_Y + 0.15)
    contact(cell, NOR_SOURCE_X, NOR_N_Y + 0.15)
    strap(cell, SOURCE_X, NOR_N_Y + 0.17, VSS_HIGH_Y)
    strap(cell, NOR_SOURCE_X, NOR_N_Y + 0.02, VSS_HIGH_Y)

    # SET gate straight through, STATE gate stepped between the stacks
    jog = (FEEDBACK_JOG_Y - 0.065, FEEDBACK_JOG_Y + 0.065)
    rect(cell, GATPOLY, INPUT_GATE_X, NOR_P_Y[0] - 0.18, INPUT_GATE_X + GATE_LENGTH, NOR_N_Y + 0.78)
    rect(cell, GATPOLY, FEEDBACK_P_X, NOR_P_Y[0] - 0.18, FEEDBACK_P_X + GATE_LENGTH, jog[1])
    rect(cell, GATPOLY, FEEDBACK_P_X, jog[0], FEEDBACK_N_X + GATE_LENGTH, jog[1])
    rect(cell, GATPOLY, FEEDBACK_N_X, jog[0], FEEDBACK_N_X + GATE_LENGTH, NOR_N_Y + 0.48)

    # VSS rails joined on Metal3
    x0, x1 = VSS_STRAP_X - 0.10, VSS_STRAP_X + 0.10
    via_stack(cell, VSS_STRAP_X, VSS_LOW_Y, (x0, VSS_LOW_Y - 0.145, x1, VSS_LOW_Y + 0.58))
    via_stack(cell, VSS_STRAP_X, VSS_HIGH_Y, (x0, VSS_HIGH_Y - 0.58, x1, VSS_HIGH_Y + 0.145))
    rect(cell, METAL3, x0, VSS_LOW_Y - 0.145, x1, VSS_HIGH_Y + 0.145)
    return cell


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
def wells(cell, width):
    rect(cell, NWELL, -WELL_OVERHANG, NWELL_Y[0], width + WELL_OVERHANG, NWELL_Y[1])
    for y in (VSS_LOW_Y, VSS_HIGH_Y):
        rect(cell, PSD, 0.0, y - 0.18, width, y + 0.18)
    for y0, y1 in PSD_Y:
        rect(cell, PSD, -WELL_OVERHANG, y0, width + WELL_OVERHANG, y1)
    for y in (VSS_LOW_Y, VDD_Y, VSS_HIGH_Y):
        rect(cell, METAL1, 0.0, y - 0.15, width, y + 0.15)


def sr_latch(half):
    cell = gdstk.Cell("sr_latch_slice")
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (CELL_WIDTH, 0), rotation=math.pi, x_reflection=True))
    wells(cell, CELL_WIDTH)

    # Output inverter, gate STATEB, on the centre line
    gate = HALF_WIDTH - GATE_LENGTH / 2
    device(cell, 1.345, 2.155, INVERTER_N_Y, INVERTER_N_Y + 0.30, (SOURCE_OUT_X, DRAIN_OUT_X))
    device(cell, 1.345, 2.155, INVERTER_P_Y, INVERTER_P_Y + 0.60, (SOURCE_OUT_X, DRAIN_OUT_X))
    rect(cell, GATPOLY, gate, INVERTER_N_Y - 0.18, gate + GATE_LENGTH, STATEB_Y)
    strap(cell, SOURCE_OUT_X, VSS_LOW_Y, INVERTER_N_Y + 0.28)
    strap(cell, SOURCE_OUT_X, INVERTER_P_Y + 0.17, VDD_Y)
    strap(cell, DRAIN_OUT_X, Q_VIA_Y - 0.10, INVERTER_P_Y + 0.43)

    # Q down Metal3 to the bottom edge
    rect(cell, METAL1, DRAIN_OUT_X - 0.08, Q_VIA_Y - 0.10, Q_X, Q_VIA_Y + 0.10)
    via_stack(cell, Q_X, Q_VIA_Y, (Q_X - 0.10, Q_VIA_Y - 0.33, Q_X + 0.10, Q_VIA_Y + 0.43))
    rect(cell, METAL3, Q_X - 0.10, 0.0, Q_X + 0.10, Q_VIA_Y + 0.145)

    # STATEB from the set half to the output gate, and by poly to the reset half's STATE gate
    poly_contact(cell, HALF_WIDTH, STATEB_Y)
    rect(cell, METAL1, INPUT_DRAIN_X, STATEB_Y - 0.10, HALF_WIDTH + 0.13, STATEB_Y + 0.10)
    feedback = right(FEEDBACK_N_X + GATE_LENGTH)
    rect(cell, GATPOLY, HALF_WIDTH, STATEB_Y + 0.01, feedback + GATE_LENGTH, STATEB_Y + 0.15)

    # STATE from the reset half to the set half's STATE gate
    rect(cell, GATPOLY, FEEDBACK_N_X, STATE_Y - 0.15, FEEDBACK_PAD_X, STATE_Y + 0.15)
    poly_contact(cell, FEEDBACK_PAD_X, STATE_Y)
    rect(cell, METAL1, FEEDBACK_PAD_X - 0.13, STATE_Y - 0.10, right(INPUT_DRAIN_X), STATE_Y + 0.10)
    return cell


def slice_labels(cell, x, suffix=""):
    label(cell, TEXT_M2, f"SN{suffix}", x + SN_X, HEIGHT - 0.20)
    label(cell, TEXT_M2, f"RN{suffix}", x + right(SN_X), HEIGHT - 0.20)
    label(cell, TEXT_M3, f"Q{suffix}", x + Q_X, 0.20)


def rail_labels(cell, x):
    label(cell, TEXT_M1, "VDD", x, VDD_Y)
    label(cell, TEXT_M1, "VSS", x, VSS_LOW_Y)


# ----------------------------------------------------------------------------
# Strip: an end, 16 slices, an end
# ----------------------------------------------------------------------------
def end_slice():
    """Rails, ties and the wells carried past the outer slices."""
    cell = gdstk.Cell("sr_latch_end")
    wells(cell, END_WIDTH)
    for y in (VSS_LOW_Y, VDD_Y, VSS_HIGH_Y):
        rect(cell, ACTIV, 0.225, y - 0.15, END_WIDTH - 0.225, y + 0.15)
        contact(cell, END_WIDTH / 2, y)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out-dir", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)

    write_column_block(out, "sr_latch", sr_latch(half_slice()), end_slice(), END_WIDTH, CELL_WIDTH, COLUMNS,
                       slice_labels, lambda cell: rail_labels(cell, 0.10))


if __name__ == "__main__":
    main()
