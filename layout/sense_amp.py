#!/usr/bin/env python3
# ============================================================================
# sense_amp.py  Draws the StrongARM sense amplifier slice and strip
# ============================================================================
"""Write sense_amp.gds (one column slice) and sense_amp_strip.gds (16 slices between dummy ends)."""

import argparse
from pathlib import Path

import gdstk

from layers import (ACTIV, CONT, CONTACT, GATPOLY, METAL1, METAL2, NWELL, PSD, TEXT_M1, TEXT_M2, VIA, VIA1,
                    label, rect, square, write_column_block)
from sram_array import BITLINE_WIDTH, BITLINE_X, CELL_WIDTH, COLUMNS

HEIGHT = 9.93

# ----------------------------------------------------------------------------
# Columns of the left half (um); the right half is their mirror image
# ----------------------------------------------------------------------------
OUT_X       = 0.39             # OUTN contacts
CROSS_X     = 0.73             # cross-coupled gates
DRAIN_X     = 1.07             # DRAINN contacts, VDD in the PMOS rows
INPUT_X     = 1.41             # input gate
TAIL_X      = CELL_WIDTH / 2   # TAIL contacts
RESET_X     = 0.73             # reset gates, L 0.13
DRAIN_M2_X  = 0.98
OUTN_M2_X   = 1.40
CROSSOVER_X = 1.57

# ----------------------------------------------------------------------------
# Rows (um, from the bottom edge)
# ----------------------------------------------------------------------------
BAR_Y        = (0.10, 0.40)   # reset gates' poly bar
RESET_D_Y    = (0.58, 0.88)   # XRESETDN, 0.15 um wide under the gate
VDD_RAIL_Y   = (1.06, 1.36)
RESET_Y      = (1.52, 1.82)   # XRESETN
CROSS_P_Y    = (2.36, 2.96)   # XLATCHPN
LOWER_Y      = 3.18           # cross wires to the outputs
MIDDLE_Y     = 3.66           # crossover
UPPER_Y      = 4.10           # cross gate contacts
NWELL_TOP    = 3.60
PSD_TOP      = 3.35
CROSS_N_Y    = (4.38, 5.38)   # XLATCHNN, 1.00 um finger
INPUT_Y      = (5.63, 7.63)   # XINPUTL and XLATCHNN, 2.00 um fingers
INPUT_GATE_Y = 7.85
TAIL_Y       = (8.10, 9.14)
SAE_POLY_Y   = (8.47, 8.77)
SAE_LINE_Y   = (8.51, 8.73)
VSS_RAIL_Y   = (9.42, 9.72)
TIE_Y        = (9.35, 9.65)


def right(x):
    return CELL_WIDTH - x


def pair(cell, layer, x0, y0, x1, y1):
    """A rectangle and its mirror about the slice centre."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, layer, right(x1), y0, right(x0), y1)


def pair_square(cell, layer, x, y, size):
    square(cell, layer, x, y, size)
    square(cell, layer, right(x), y, size)


def contact_rows(y0, y1, count):
    pitch = 0.34
    first = (y0 + y1) / 2 - pitch * (count - 1) / 2
    return [first + index * pitch for index in range(count)]


CROSS_N_CONTACTS = contact_rows(*CROSS_N_Y, 3)
INPUT_CONTACTS   = contact_rows(*INPUT_Y, 5)


# ----------------------------------------------------------------------------
# Devices, wells and ties (shared by the slice and its dummy)
# ----------------------------------------------------------------------------
def devices(cell, dummy):
    """Every device of the slice. A dummy keeps its poly clear of its neighbour and its N and P gates apart."""
    # Wells and implants
    rect(cell, NWELL, -0.10, 0.0, CELL_WIDTH + 0.10, NWELL_TOP)
    pair(cell, PSD, 0.0, 0.16, 1.40, PSD_TOP)
    rect(cell, PSD, 0.0, TIE_Y[0] - 0.03, CELL_WIDTH, TIE_Y[1] + 0.03)

    # Ties under the rails
    rect(cell, ACTIV, 1.45, VDD_RAIL_Y[0], 2.05, VDD_RAIL_Y[1])
    square(cell, CONT, TAIL_X, sum(VDD_RAIL_Y) / 2, CONTACT)
    rect(cell, ACTIV, 0.11, TIE_Y[0], right(0.11), TIE_Y[1])
    for x in (0.50, 1.00, 1.50, 2.00, 2.50, 3.00):
        square(cell, CONT, x, sum(TIE_Y) / 2, CONTACT)

    # Reset devices: XRESETDN is narrowed to 0.15 um under its gate only
    pair(cell, ACTIV, 0.24, RESET_D_Y[0], 0.595, RESET_D_Y[1])
    pair(cell, ACTIV, 0.595, 0.655, 0.865, 0.805)
    pair(cell, ACTIV, 0.865, RESET_D_Y[0], 1.22, RESET_D_Y[1])
    pair(cell, ACTIV, 0.24, RESET_Y[0], 1.22, RESET_Y[1])
    for y in (sum(RESET_D_Y) / 2, sum(RESET_Y) / 2):
        pair_square(cell, CONT, OUT_X, y, CONTACT)
        pair_square(cell, CONT, DRAIN_X, y, CONTACT)
    pair(cell, GATPOLY, RESET_X - 0.065, BAR_Y[0], RESET_X + 0.065, RESET_Y[1] + 0.18)

    # Cross-coupled PMOS
    pair(cell, ACTIV, 0.24, CROSS_P_Y[0], 1.22, CROSS_P_Y[1])
    pair_square(cell, CONT, OUT_X, sum(CROSS_P_Y) / 2, CONTACT)
    pair_square(cell, CONT, DRAIN_X, sum(CROSS_P_Y) / 2, CONTACT)

    # Cross-coupled NMOS (a 1.00 um and a 2.00 um finger) and input pair
    pair(cell, ACTIV, 0.24, CROSS_N_Y[0], 1.22, CROSS_N_Y[1])
    rect(cell, ACTIV, 0.24, INPUT_Y[0], right(0.24), INPUT_Y[1])
    for x, rows in ((OUT_X, CROSS_N_CONTACTS + INPUT_CONTACTS), (DRAIN_X, CROSS_N_CONTACTS + INPUT_CONTACTS),
                    (TAIL_X, INPUT_CONTACTS)):
        for y in rows:
            pair_square(cell, CONT, x, y, CONTACT)
    pair(cell, GATPOLY, INPUT_X - 0.15, INPUT_Y[0] - 0.18, INPUT_X + 0.15, INPUT_GATE_Y + 0.15)
    pair_square(cell, CONT, INPUT_X, INPUT_GATE_Y, CONTACT)

    # Cross gates run from the PMOS through the NMOS. A dummy cuts them
    # between the wells, so that each half can be shorted to its own rail.
    top = INPUT_Y[1] + 0.18
    if dummy:
        pair(cell, GATPOLY, CROSS_X - 0.15, CROSS_P_Y[0] - 0.18, CROSS_X + 0.15, LOWER_Y + 0.15)
        pair(cell, GATPOLY, CROSS_X - 0.15, UPPER_Y - 0.15, CROSS_X + 0.15, top)
        pair_square(cell, CONT, CROSS_X, LOWER_Y, CONTACT)
    else:
        pair(cell, GATPOLY, CROSS_X - 0.15, CROSS_P_Y[0] - 0.18, CROSS_X + 0.15, top)
    pair_square(cell, CONT, CROSS_X, UPPER_Y, CONTACT)

    # Tail, its gate on the SAE poly line
    rect(cell, ACTIV, 1.50, TAIL_Y[0], 2.00, TAIL_Y[1])
    square(cell, CONT, TAIL_X, TAIL_Y[0] + 0.15, CONTACT)
    square(cell, CONT, TAIL_X, TAIL_Y[1] - 0.15, CONTACT)

    # Poly lines of SAE. The slice's lines run into its neighbours; a dummy's
    # stop 0.18 um short of them.
    sae_y = sum(SAE_POLY_Y) / 2
    if dummy:
        rect(cell, GATPOLY, 0.33, SAE_POLY_Y[0], right(0.33), SAE_POLY_Y[1])
        rect(cell, GATPOLY, 0.33, BAR_Y[0], right(0.33), BAR_Y[1])
        pair_square(cell, CONT, 1.10, sae_y, CONTACT)
        square(cell, CONT, TAIL_X, sum(BAR_Y) / 2, CONTACT)
    else:
        rect(cell, GATPOLY, -0.15, SAE_POLY_Y[0], CELL_WIDTH + 0.15, SAE_POLY_Y[1])
        rect(cell, GATPOLY, -0.15, BAR_Y[0], CELL_WIDTH + 0.15, BAR_Y[1])
        pair_square(cell, CONT, 0.40, sae_y, CONTACT)
        for x in (0.0, CELL_WIDTH):
            square(cell, CONT, x, sum(BAR_Y) / 2, CONTACT)


def rails(cell):
    rect(cell, METAL1, 0.0, VDD_RAIL_Y[0], CELL_WIDTH, VDD_RAIL_Y[1])
    rect(cell, METAL1, 0.0, VSS_RAIL_Y[0], CELL_WIDTH, VSS_RAIL_Y[1])
    rect(cell, METAL1, 1.62, TAIL_Y[1] - 0.23, 1.88, VSS_RAIL_Y[0])


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
def via(cell, x, y):
    square(cell, VIA1, x, y, VIA)


def slice_cell():
    cell = gdstk.Cell("sense_amp_slice")
    devices(cell, dummy=False)
    rails(cell)

    # PMOS sources to VDD, DRAINN pad
    pair(cell, METAL1, 0.31, 0.60, 0.47, VDD_RAIL_Y[0])
    pair(cell, METAL1, 0.84, 0.57, 1.15, 0.875)
    pair(cell, METAL1, 0.99, VDD_RAIL_Y[1], 1.15, 2.79)

    # OUTN, DRAINN and TAIL columns
    column_top = INPUT_CONTACTS[-1] + 0.13
    between = (CROSS_N_Y[1] + INPUT_Y[0]) / 2
    pair(cell, METAL1, 0.31, sum(RESET_Y) / 2 - 0.13, 0.47, column_top)
    pair(cell, METAL1, 0.99, CROSS_N_CONTACTS[0] - 0.13, 1.15, column_top)
    pair(cell, METAL1, 0.875, between - 0.145, 1.15, between + 0.145)
    rect(cell, METAL1, 1.67, INPUT_CONTACTS[0] - 0.13, 1.83, TAIL_Y[0] + 0.23)
    rect(cell, METAL1, 1.62, TAIL_Y[0] + 0.07, 1.88, TAIL_Y[0] + 0.23)

    # DRAINN down to its reset device on Metal2
    for y in (sum(RESET_D_Y) / 2, between):
        via(cell, DRAIN_M2_X, y)
        via(cell, right(DRAIN_M2_X), y)
    pair(cell, METAL2, DRAIN_M2_X - 0.10, sum(RESET_D_Y) / 2 - 0.145, DRAIN_M2_X + 0.10, between + 0.145)

    # Cross coupling. Each gate's wire runs on the upper track on its own
    # side and on the lower track on the far side, so that both outputs see
    # the same neighbours. Keep the crossover balanced: 0.01 fF more on one
    # output, to a drain or to a well, shifts the offset by about 1 mV.
    pair(cell, METAL1, 0.65, UPPER_Y - 0.13, OUTN_M2_X + 0.145, UPPER_Y + 0.13)
    pair(cell, METAL1, 0.31, LOWER_Y - 0.13, OUTN_M2_X + 0.145, LOWER_Y + 0.13)

    # OUTP crosses on Metal1
    rect(cell, METAL1, CROSSOVER_X - 0.08, MIDDLE_Y - 0.13, right(CROSSOVER_X) + 0.08, MIDDLE_Y + 0.13)
    rect(cell, METAL1, CROSSOVER_X - 0.08, MIDDLE_Y, CROSSOVER_X + 0.08, UPPER_Y + 0.13)
    rect(cell, METAL1, right(CROSSOVER_X) - 0.08, LOWER_Y - 0.13, right(CROSSOVER_X) + 0.08, MIDDLE_Y)

    # OUTN crosses under it on poly, and OUTP's poly pads match its area
    rect(cell, GATPOLY, right(OUTN_M2_X) - 0.065, MIDDLE_Y - 0.065, right(OUTN_M2_X) + 0.065, UPPER_Y)
    rect(cell, GATPOLY, OUTN_M2_X - 0.065, MIDDLE_Y - 0.065, right(OUTN_M2_X) + 0.065, MIDDLE_Y + 0.065)
    rect(cell, GATPOLY, OUTN_M2_X - 0.065, LOWER_Y, OUTN_M2_X + 0.065, MIDDLE_Y + 0.065)
    square(cell, GATPOLY, right(OUTN_M2_X), UPPER_Y, 0.30)
    square(cell, GATPOLY, OUTN_M2_X, LOWER_Y, 0.30)
    rect(cell, GATPOLY, 1.15, MIDDLE_Y + 0.245, OUTN_M2_X + 0.15, UPPER_Y + 0.15)
    rect(cell, GATPOLY, right(OUTN_M2_X) - 0.15, LOWER_Y - 0.15, right(1.15), MIDDLE_Y - 0.245)
    for y in (UPPER_Y, LOWER_Y):
        pair_square(cell, CONT, OUTN_M2_X, y, CONTACT)

    # Outputs down to the bottom edge
    for x in (OUTN_M2_X, right(OUTN_M2_X)):
        via(cell, x, LOWER_Y)
    pair(cell, METAL2, OUTN_M2_X - 0.10, 0.0, OUTN_M2_X + 0.10, LOWER_Y + 0.145)

    # Bitlines to the input gates
    pair(cell, METAL1, 0.415, INPUT_GATE_Y - 0.13, 1.49, INPUT_GATE_Y + 0.13)
    for x in (BITLINE_X, right(BITLINE_X)):
        via(cell, x, INPUT_GATE_Y)
    pair(cell, METAL2, BITLINE_X - BITLINE_WIDTH / 2, INPUT_GATE_Y - 0.145, BITLINE_X + BITLINE_WIDTH / 2, HEIGHT)

    # SAE line, and its links down the slice edges to the reset gates
    rect(cell, METAL1, -0.145, SAE_LINE_Y[0], CELL_WIDTH + 0.145, SAE_LINE_Y[1])
    for x in (0.0, CELL_WIDTH):
        rect(cell, METAL1, x - 0.16, BAR_Y[0], x + 0.16, BAR_Y[1])
        via(cell, x, sum(BAR_Y) / 2)
        via(cell, x, sum(SAE_LINE_Y) / 2)
        rect(cell, METAL2, x - 0.10, sum(BAR_Y) / 2 - 0.145, x + 0.10, sum(SAE_LINE_Y) / 2 + 0.145)
    return cell


# ----------------------------------------------------------------------------
# Dummy end: NMOS shorted to VSS, PMOS to VDD
# ----------------------------------------------------------------------------
def dummy_cell():
    cell = gdstk.Cell("sense_amp_dummy")
    devices(cell, dummy=True)
    rails(cell)
    rect(cell, METAL1, 1.00, BAR_Y[0], 2.50, 0.55)
    rect(cell, METAL1, 0.31, 0.55, right(0.31), VDD_RAIL_Y[0])
    rect(cell, METAL1, 0.31, VDD_RAIL_Y[1], right(0.31), LOWER_Y + 0.13)
    rect(cell, METAL1, 0.31, UPPER_Y - 0.13, right(0.31), INPUT_GATE_Y + 0.23)
    rect(cell, METAL1, 1.00, INPUT_GATE_Y + 0.23, 2.50, VSS_RAIL_Y[0])
    return cell


# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------
def port_labels(cell, x, suffix=""):
    label(cell, TEXT_M2, f"BL{suffix}", x + BITLINE_X, HEIGHT - 0.15)
    label(cell, TEXT_M2, f"BR{suffix}", x + right(BITLINE_X), HEIGHT - 0.15)
    label(cell, TEXT_M2, f"OUTN{suffix}", x + OUTN_M2_X, 0.15)
    label(cell, TEXT_M2, f"OUTP{suffix}", x + right(OUTN_M2_X), 0.15)


def rail_labels(cell, x):
    label(cell, TEXT_M1, "SAE", x + 1.0, sum(SAE_LINE_Y) / 2)
    label(cell, TEXT_M1, "VDD", x + TAIL_X, sum(VDD_RAIL_Y) / 2)
    label(cell, TEXT_M1, "VSS", x + 1.0, sum(VSS_RAIL_Y) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out-dir", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)

    write_column_block(out, "sense_amp", slice_cell(), dummy_cell(), CELL_WIDTH, CELL_WIDTH, COLUMNS, port_labels,
                       lambda cell: rail_labels(cell, 0.0))


if __name__ == "__main__":
    main()
