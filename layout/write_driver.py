#!/usr/bin/env python3
# ============================================================================
# write_driver.py  Draws the column write driver and its strip
# ============================================================================
"""Write write_driver.gds (one 3.5 um slice) and write_driver_strip.gds (16 slices between two ends)."""

import argparse
import math
from pathlib import Path

import gdstk

from layers import (ACTIV, CONT, CONTACT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT_M1, TEXT_M2,
                    TEXT_M3, VIA, VIA1, VIA2, label, rect, square, write_column_block)
from sram_array import BITLINE_WIDTH, BITLINE_X, CELL_WIDTH, COLUMNS

HALF_WIDTH   = CELL_WIDTH / 2
HEIGHT       = 6.90
END_WIDTH    = 0.90
WELL_OVERHANG = 0.20          # NWell and pSD past the sides, for the outer PMOS

# ----------------------------------------------------------------------------
# Rows (um, from the slice's bottom edge)
# ----------------------------------------------------------------------------
VSS_Y        = 0.25           # substrate ties under the VSS rail
INVERTER_N_Y = 0.88           # inverter NMOS, 0.30 um high
NMOS_Y       = (1.24, 2.24)   # enable and data stack, W 1.00
BL_N_VIA_Y   = 2.24
WDE_Y        = 2.67
WDE_N_Y      = 3.15
NWELL_Y      = 2.98
BL_P_VIA_Y   = 3.575
PMOS_Y       = (3.72, 4.32)   # enable and data stack, W 0.60
PSD_Y        = (3.42, 5.43)
INVERTER_P_Y = 4.83           # inverter PMOS, 0.60 um high
VDD_Y        = 5.76           # NWell ties under the VDD rail
D_N_Y        = 6.24
D_Y          = 6.68

# Stack columns of the left half: source contact, data gate, enable gate, bitline contact
SOURCE_X     = 0.26
DATA_GATE_X  = 0.45
ENABLE_GATE_X = 0.76
DRAIN_X      = 1.08
STACK_X      = (0.11, 1.23)
GATE_LENGTH  = 0.13

# Inverter on the slice's centre line, gate along y
INVERTER_X   = (1.345, 2.155)
D_N_X        = 1.495          # drains, and the D_N riser on Metal2
INVERTER_SOURCE_X = 2.005
D_X          = 1.05
D_FEED_X     = HALF_WIDTH     # D leaves on the slice centre, where its feed over the sense amplifier couples both halves alike


def right(x):
    return CELL_WIDTH - x


def contact(cell, x, y):
    square(cell, CONT, x, y, CONTACT)


def poly_contact(cell, x, y):
    square(cell, GATPOLY, x, y, 0.30)
    contact(cell, x, y)


def via1(cell, x, y, pad=(0.29, 0.35)):
    """Via1 with a Metal1 pad that also meets the Metal1 minimum area."""
    square(cell, VIA1, x, y, VIA)
    rect(cell, METAL1, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def contact_column(cell, x, y0, y1, count):
    """Contacts spaced 0.34 um up a diffusion, from its lower end, with their Metal1 strap."""
    for index in range(count):
        contact(cell, x, y0 + 0.15 + 0.34 * index)
    rect(cell, METAL1, x - 0.08, y0 + 0.02, x + 0.08, y0 + 0.28 + 0.34 * (count - 1))


# ----------------------------------------------------------------------------
# Half slice: BL side, the BR side is its mirror image
# ----------------------------------------------------------------------------
def half_slice():
    cell = gdstk.Cell("write_driver_half")

    # Substrate ties under the VSS rail
    rect(cell, ACTIV, 0.11, VSS_Y - 0.15, 1.64, VSS_Y + 0.15)
    for x in (0.30, 0.65, 1.00, 1.35):
        contact(cell, x, VSS_Y)

    # NMOS stack: VSS | data gate | enable gate (WDE) | BL
    rect(cell, ACTIV, STACK_X[0], NMOS_Y[0], STACK_X[1], NMOS_Y[1])
    contact_column(cell, SOURCE_X, NMOS_Y[0], NMOS_Y[1], 2)
    rect(cell, METAL1, SOURCE_X - 0.08, VSS_Y, SOURCE_X + 0.08, NMOS_Y[0] + 0.62)
    contact_column(cell, DRAIN_X, NMOS_Y[0], NMOS_Y[1], 3)
    rect(cell, METAL1, DRAIN_X - 0.08, NMOS_Y[0] + 0.02, DRAIN_X + 0.08, BL_N_VIA_Y + 0.10)
    rect(cell, METAL1, BITLINE_X, BL_N_VIA_Y - 0.10, DRAIN_X + 0.08, BL_N_VIA_Y + 0.10)
    via1(cell, BITLINE_X, BL_N_VIA_Y, (0.29, 0.29))

    # PMOS stack: VDD | data gate | enable gate (WDE_N) | BL
    rect(cell, ACTIV, STACK_X[0], PMOS_Y[0], STACK_X[1], PMOS_Y[1])
    middle = (PMOS_Y[0] + PMOS_Y[1]) / 2
    contact(cell, SOURCE_X, middle)
    rect(cell, METAL1, SOURCE_X - 0.08, middle - 0.13, SOURCE_X + 0.08, VDD_Y)
    contact(cell, DRAIN_X, middle)
    rect(cell, METAL1, DRAIN_X - 0.08, BL_P_VIA_Y - 0.10, DRAIN_X + 0.08, middle + 0.13)
    rect(cell, METAL1, BITLINE_X, BL_P_VIA_Y - 0.10, DRAIN_X + 0.08, BL_P_VIA_Y + 0.10)
    via1(cell, BITLINE_X, BL_P_VIA_Y, (0.29, 0.29))

    # Enable gates end on pads under the WDE and WDE_N lines
    enable = ENABLE_GATE_X + GATE_LENGTH
    pad_x = ENABLE_GATE_X + 0.15
    rect(cell, GATPOLY, ENABLE_GATE_X, NMOS_Y[0] - 0.18, enable, WDE_Y)
    poly_contact(cell, pad_x, WDE_Y)
    rect(cell, GATPOLY, ENABLE_GATE_X, WDE_N_Y, enable, PMOS_Y[1] + 0.18)
    poly_contact(cell, pad_x, WDE_N_Y)

    # Data gate runs from the NMOS up past the VDD rail to its pad
    rect(cell, GATPOLY, DATA_GATE_X, NMOS_Y[0] - 0.18, DATA_GATE_X + GATE_LENGTH, D_N_Y)

    # NWell ties under the VDD rail, clear of the gates that cross it
    rect(cell, ACTIV, 0.70, VDD_Y - 0.15, 1.20, VDD_Y + 0.15)
    contact(cell, 0.95, VDD_Y)

    # Bitline through the slice
    rect(cell, METAL2, BITLINE_X - BITLINE_WIDTH / 2, 0.0, BITLINE_X + BITLINE_WIDTH / 2, HEIGHT)
    return cell


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
def wells(cell, width):
    rect(cell, NWELL, -WELL_OVERHANG, NWELL_Y, width + WELL_OVERHANG, HEIGHT)
    rect(cell, PSD, 0.0, VSS_Y - 0.18, width, VSS_Y + 0.18)
    rect(cell, PSD, -WELL_OVERHANG, PSD_Y[0], width + WELL_OVERHANG, PSD_Y[1])


def write_driver(half):
    cell = gdstk.Cell("write_driver_slice")
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (CELL_WIDTH, 0), rotation=math.pi, x_reflection=True))

    # Wells, implant and rails
    wells(cell, CELL_WIDTH)
    for y in (VSS_Y, VDD_Y):
        rect(cell, METAL1, 0.0, y - 0.15, CELL_WIDTH, y + 0.15)
    for y in (WDE_Y, WDE_N_Y):
        rect(cell, METAL1, 0.0, y - 0.10, CELL_WIDTH, y + 0.10)

    # Data inverter: NMOS above the VSS rail, PMOS above the PMOS stack
    gate = (HALF_WIDTH - GATE_LENGTH / 2, HALF_WIDTH + GATE_LENGTH / 2)
    rect(cell, ACTIV, INVERTER_X[0], INVERTER_N_Y - 0.15, INVERTER_X[1], INVERTER_N_Y + 0.15)
    rect(cell, ACTIV, INVERTER_X[0], INVERTER_P_Y - 0.30, INVERTER_X[1], INVERTER_P_Y + 0.30)
    rect(cell, GATPOLY, gate[0], INVERTER_N_Y - 0.33, gate[1], D_Y)
    for y in (INVERTER_N_Y, INVERTER_P_Y):
        contact(cell, D_N_X, y)
        via1(cell, D_N_X, y)
        contact(cell, INVERTER_SOURCE_X, y)
    rect(cell, METAL1, INVERTER_SOURCE_X - 0.08, VSS_Y, INVERTER_SOURCE_X + 0.08, INVERTER_N_Y + 0.13)
    rect(cell, METAL1, INVERTER_SOURCE_X - 0.08, INVERTER_P_Y - 0.13, INVERTER_SOURCE_X + 0.08, VDD_Y)
    rect(cell, METAL2, D_N_X - 0.10, INVERTER_N_Y - 0.145, D_N_X + 0.10, D_N_Y + 0.145)

    # D_N to the BL side's data gate
    via1(cell, D_N_X, D_N_Y, (0.35, 0.29))
    poly_contact(cell, DATA_GATE_X + 0.15, D_N_Y)
    rect(cell, METAL1, DATA_GATE_X + 0.02, D_N_Y - 0.10, D_N_X, D_N_Y + 0.10)

    # D from Metal3 to the inverter and the BR side's data gate
    data_gate = right(DATA_GATE_X)
    rect(cell, GATPOLY, data_gate - GATE_LENGTH, D_N_Y, data_gate, D_Y)
    poly_contact(cell, data_gate - 0.15, D_Y)
    poly_contact(cell, HALF_WIDTH, D_Y)
    square(cell, VIA1, D_X, D_Y, VIA)
    square(cell, VIA2, D_X, D_Y, VIA)
    rect(cell, METAL1, D_X - 0.145, D_Y - 0.11, data_gate - 0.02, D_Y + 0.11)
    rect(cell, METAL2, D_X - 0.10, D_Y - 0.59, D_X + 0.10, D_Y + 0.145)
    rect(cell, METAL3, D_X - 0.10, D_Y - 0.145, D_FEED_X + 0.10, D_Y + 0.145)
    rect(cell, METAL3, D_FEED_X - 0.10, 0.0, D_FEED_X + 0.10, D_Y + 0.145)
    return cell


def slice_labels(cell, x, suffix=""):
    label(cell, TEXT_M3, f"D{suffix}", x + D_FEED_X, 0.40)
    label(cell, TEXT_M2, f"BL{suffix}", x + BITLINE_X, 1.00)
    label(cell, TEXT_M2, f"BR{suffix}", x + right(BITLINE_X), 1.00)


def rail_labels(cell, x):
    label(cell, TEXT_M1, "WDE", x, WDE_Y)
    label(cell, TEXT_M1, "WDE_N", x, WDE_N_Y)
    label(cell, TEXT_M1, "VDD", x, VDD_Y)
    label(cell, TEXT_M1, "VSS", x, VSS_Y)


# ----------------------------------------------------------------------------
# Strip: an end, 16 slices, an end
# ----------------------------------------------------------------------------
def end_slice():
    """Rails, ties and the wells carried past the outer slices."""
    cell = gdstk.Cell("write_driver_end")
    wells(cell, END_WIDTH)
    for y in (VSS_Y, VDD_Y):
        rect(cell, ACTIV, 0.225, y - 0.15, END_WIDTH - 0.225, y + 0.15)
        contact(cell, END_WIDTH / 2, y)
        rect(cell, METAL1, 0.0, y - 0.15, END_WIDTH, y + 0.15)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out-dir", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)

    write_column_block(out, "write_driver", write_driver(half_slice()), end_slice(), END_WIDTH, CELL_WIDTH, COLUMNS,
                       slice_labels, lambda cell: rail_labels(cell, HALF_WIDTH))


if __name__ == "__main__":
    main()
