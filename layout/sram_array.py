#!/usr/bin/env python3
# ============================================================================
# sram_array.py  Draws the 16 x 16 ST-2 array in SG13G2
# ============================================================================
"""Write build/gds/sram_array.gds: bitcells, replica row, precharge row, ties and word-line straps."""

import argparse
import math
from pathlib import Path

import gdstk

from layers import (ACTIV, CONT, CONTACT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT_M1, TEXT_M2,
                    VIA, VIA1, VIA2, label, rect, square)

ROWS = 16
COLUMNS = 16

# ----------------------------------------------------------------------------
# Pitches (um)
# ----------------------------------------------------------------------------
HALF_WIDTH       = 1.75           # bitline edge to cell centre
CELL_WIDTH       = 2 * HALF_WIDTH
CELL_HEIGHT      = 3.065
PRECHARGE_HEIGHT = 1.80
TIE_HEIGHT       = 1.55

# Bitlines, from the cell's left edge
BITLINE_X        = 0.56
BITLINE_WIDTH    = 0.20
BITLINE_VIA_Y    = 0.825

# Word lines and their Metal3 straps, in cell coordinates. The WWL strap runs
# 1.68 um from the WL straps on either side, because over its own poly it lay
# 0.375 um from the WL strap and added 8.8 fF of coupling to both lines. The
# WWL contact in mid-array sits below its poly, clear of the PMOS and of the
# Metal1 OUT link at y = 1.33.
WL_Y             = 0.54
WWL_Y            = 1.115
WWL_STRAP_Y      = 2.22
WWL_CONTACT_Y    = 0.98
STRAP_WIDTH      = 0.20

# Far-end contacts, from the array's right edge
FAR_CONTACT_X    = 0.30           # poly to Metal1, before the supply straps
FAR_STACK_X      = 3.30           # Via1 and Via2, beyond them


# ----------------------------------------------------------------------------
# Half cell
# ----------------------------------------------------------------------------
def st2_half():
    """XP, XN1, XN2, XNF and XAX of one side; its bitline edge is at x = 0."""
    cell = gdstk.Cell("st2_half")

    # NMOS strip: MID' | NF (WL) | BL | AX (WWL) | OUT | N1 (IN) | MID | N2 (IN) | VSS.
    # The 0.15 um devices narrow the strip 0.07 um clear of their gates (Gat.d).
    rect(cell, ACTIV, 0.41, 0.105, 0.71, 0.405)
    rect(cell, ACTIV, 0.41, 0.405, 0.56, 0.675)
    rect(cell, ACTIV, 0.41, 0.675, 0.71, 1.585)
    rect(cell, ACTIV, 0.41, 1.585, 0.56, 1.855)
    rect(cell, ACTIV, 0.41, 1.855, 0.71, 2.96)
    for y in (0.255, 0.825, 1.435, 2.005, 2.81):
        square(cell, CONT, 0.56, y, CONTACT)

    # PMOS strip: OUT | P (IN) | VDD
    rect(cell, ACTIV, 1.33, 1.285, 1.63, 1.585)
    rect(cell, ACTIV, 1.33, 1.585, 1.48, 2.025)
    rect(cell, ACTIV, 1.33, 2.025, 1.63, 2.57)
    for y in (1.435, 2.42):
        square(cell, CONT, 1.48, y, CONTACT)
    rect(cell, NWELL, 1.02, 0.0, HALF_WIDTH, CELL_HEIGHT)
    rect(cell, PSD, 1.02, 0.0, HALF_WIDTH, CELL_HEIGHT)

    # Word lines run through the cell on poly
    rect(cell, GATPOLY, 0.0, 0.475, HALF_WIDTH, 0.605)
    rect(cell, GATPOLY, 0.0, 1.015, HALF_WIDTH, 1.215)

    # Input poly: N1, N2, P and their contact
    rect(cell, GATPOLY, 0.23, 1.655, 1.66, 1.785)
    rect(cell, GATPOLY, 1.13, 1.655, 1.66, 1.955)
    rect(cell, GATPOLY, 0.78, 1.655, 0.91, 2.365)
    rect(cell, GATPOLY, 0.23, 2.235, 0.91, 2.365)
    rect(cell, GATPOLY, 0.83, 1.655, 1.13, 2.135)
    square(cell, CONT, 0.98, 1.985, CONTACT)

    # Metal1: MID link, bitline pad, OUT link, input pad, rails
    rect(cell, METAL1, 0.09, 0.125, 0.64, 0.385)
    rect(cell, METAL1, 0.09, 0.125, 0.25, 2.135)
    rect(cell, METAL1, 0.09, 1.875, 0.64, 2.135)
    rect(cell, METAL1, 0.43, 0.645, 0.69, 1.005)
    square(cell, VIA1, BITLINE_X, BITLINE_VIA_Y, VIA)
    rect(cell, METAL1, 0.43, 1.33, 1.61, 1.54)
    rect(cell, METAL1, 0.83, 1.825, 1.13, 2.135)
    rect(cell, METAL1, 0.0, 2.315, HALF_WIDTH, 2.525)
    rect(cell, METAL1, 0.0, 2.705, HALF_WIDTH, 2.915)
    return cell


def mirrored_pair(name, half):
    """Left half as drawn, right half mirrored about the cell centre."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (CELL_WIDTH, 0), rotation=math.pi, x_reflection=True))
    return cell


def right(x):
    return CELL_WIDTH - x


# ----------------------------------------------------------------------------
# Bitcell and replica cell
# ----------------------------------------------------------------------------
def st2_cell(half):
    cell = mirrored_pair("st2_cell", half)

    # QB: left input poly to right OUT on Metal1
    rect(cell, METAL1, 1.13, 1.905, right(1.40), 2.065)
    rect(cell, METAL1, right(1.56), 1.435, right(1.40), 2.065)

    # Q: right input poly to left OUT on Metal2, over the QB wire
    square(cell, VIA1, right(0.98), 1.985, VIA)
    rect(cell, METAL2, right(1.08), 1.84, right(0.88), 2.13)
    rect(cell, METAL2, 1.10, 1.885, right(0.88), 2.085)
    rect(cell, METAL2, 1.10, 1.29, 1.30, 2.085)
    square(cell, VIA1, 1.20, 1.435, VIA)
    return cell


def replica_cell(half):
    cell = mirrored_pair("replica_cell", half)

    # Left input to VSS over Metal2, right input to VDD on Metal1
    square(cell, VIA1, 0.98, 1.985, VIA)
    rect(cell, METAL2, 0.88, 1.84, 1.08, 2.955)
    square(cell, VIA1, 0.98, 2.81, VIA)
    rect(cell, METAL1, right(1.13), 2.135, right(0.83), 2.315)

    # Bitline stubs: left to VDD, right to VSS
    rect(cell, METAL2, BITLINE_X - 0.10, 0.68, BITLINE_X + 0.10, 2.565)
    square(cell, VIA1, BITLINE_X, 2.42, VIA)
    rect(cell, METAL2, right(BITLINE_X) - 0.10, 0.68, right(BITLINE_X) + 0.10, 2.955)
    square(cell, VIA1, right(BITLINE_X), 2.81, VIA)
    return cell


# ----------------------------------------------------------------------------
# Precharge and equalize
# ----------------------------------------------------------------------------
def precharge():
    """VDD | XPL | BL | XEQ | BR | XPR | VDD on one strip, gates on PCH_N."""
    cell = gdstk.Cell("precharge")
    rect(cell, NWELL, 0.0, 0.0, CELL_WIDTH, PRECHARGE_HEIGHT)
    rect(cell, PSD, 0.585, 0.30, 2.915, 1.50)
    rect(cell, ACTIV, 0.765, 0.60, 2.735, 1.20)

    # Gates: XPL and XPR 0.20 um, XEQ 0.13 um, joined by the PCH_N bus
    rect(cell, GATPOLY, 0.0, 0.30, CELL_WIDTH, 0.50)
    for x0, x1 in ((1.105, 1.305), (1.685, 1.815), (2.195, 2.395)):
        rect(cell, GATPOLY, x0, 0.30, x1, 1.38)

    # Sources to the VDD rail
    rect(cell, METAL1, 0.0, 0.15, CELL_WIDTH, 0.43)
    for x in (0.915, 2.585):
        square(cell, CONT, x, 0.90, CONTACT)
        rect(cell, METAL1, x - 0.08, 0.15, x + 0.08, 1.03)

    # Drains up to the bitlines
    for x, bitline in ((1.495, BITLINE_X), (2.005, right(BITLINE_X))):
        square(cell, CONT, x, 0.90, CONTACT)
        rect(cell, METAL1, x - 0.08, 0.77, x + 0.08, 1.66)
        rect(cell, METAL1, min(x - 0.08, bitline - 0.145), 1.44, max(x + 0.08, bitline + 0.145), 1.66)
        square(cell, VIA1, bitline, 1.55, VIA)

    # NWell tie
    rect(cell, ACTIV, 0.10, 0.675, 0.40, 1.125)
    square(cell, CONT, 0.25, 0.90, CONTACT)
    rect(cell, METAL1, 0.17, 0.15, 0.33, 1.03)
    return cell


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
def row_origins():
    """Lower edges of rows 0-16 (16 is the replica row) and of the three tie rows."""
    rows, ties = [], []
    y = PRECHARGE_HEIGHT
    for row in range(ROWS + 1):
        if row in (0, ROWS // 2):
            ties.append(y)
            y += TIE_HEIGHT
        rows.append(y)
        y += CELL_HEIGHT
    ties.append(y)
    return rows, ties


def tie_row(cell, y, width):
    """Substrate ties between the NWell stripes, NWell ties inside them."""
    for boundary in range(COLUMNS + 1):
        x = boundary * CELL_WIDTH
        rect(cell, ACTIV, x - 0.78, y + 0.35, x + 0.78, y + 0.65)
        rect(cell, PSD, x - 0.81, y + 0.32, x + 0.81, y + 0.68)
        for offset in (-0.5, 0.0, 0.5):
            square(cell, CONT, x + offset, y + 0.50, CONTACT)
    for column in range(COLUMNS):
        x = column * CELL_WIDTH
        rect(cell, NWELL, x + 1.02, y, x + right(1.02), y + TIE_HEIGHT)
        rect(cell, ACTIV, x + 1.26, y + 0.90, x + right(1.26), y + 1.20)
        for offset in (1.50, 2.00):
            square(cell, CONT, x + offset, y + 1.05, CONTACT)
    rect(cell, METAL1, -0.78, y + 0.40, width, y + 0.60)
    rect(cell, METAL1, 0.0, y + 0.95, width, y + 1.15)
    return [y + 0.50], [y + 1.05]


def word_line_pad(cell, name, y):
    """Poly end of a row line, contacted to a labelled Metal1 pad."""
    rect(cell, GATPOLY, -0.65, y - 0.065, 0.0, y + 0.065)
    square(cell, GATPOLY, -0.50, y, 0.30)
    square(cell, CONT, -0.50, y, CONTACT)
    square(cell, METAL1, -0.50, y, 0.30)
    label(cell, TEXT_M1, name, -0.50, y)


def poly_contact(cell, x, y):
    square(cell, GATPOLY, x, y, 0.30)
    square(cell, CONT, x, y, CONTACT)
    square(cell, METAL1, x, y, 0.30)


def via_stack(cell, x, y, y_strap):
    """Metal1 to Metal3, Via1 under Via2, and a Metal3 riser to the strap."""
    square(cell, METAL1, x, y, 0.30)
    square(cell, VIA1, x, y, VIA)
    rect(cell, METAL2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    square(cell, VIA2, x, y, VIA)
    rect(cell, METAL3, x - 0.145, min(y, y_strap) - 0.10, x + 0.145, max(y, y_strap) + 0.10)


def strapped_line(cell, name, y_line, y_strap, y_middle, x_middle, poly_width):
    """Decoder-side pad, a Metal3 strap, and contacts in mid-array and at the far end.

    The far end's poly contact sits just past the last column, and Metal1
    carries it under the supply straps to the Via2 stack beyond them,
    because the Metal2 straps leave no room for a via landing in between.
    """
    width = COLUMNS * CELL_WIDTH
    word_line_pad(cell, name, y_line)
    via_stack(cell, -0.50, y_line, y_strap)
    poly_contact(cell, x_middle, y_middle)
    via_stack(cell, x_middle, y_middle, y_strap)

    x_far, x_stack = width + FAR_CONTACT_X, width + FAR_STACK_X
    rect(cell, GATPOLY, width, y_line - poly_width / 2, x_far, y_line + poly_width / 2)
    poly_contact(cell, x_far, y_line)
    rect(cell, METAL1, x_far, y_line - 0.10, x_stack, y_line + 0.10)
    via_stack(cell, x_stack, y_line, y_strap)
    rect(cell, METAL3, -0.65, y_strap - STRAP_WIDTH / 2, x_stack + 0.15, y_strap + STRAP_WIDTH / 2)
    return x_stack


def rail_to_strap(cell, y, x_strap):
    """Metal1 rail extended to a strap with two vias."""
    rect(cell, METAL1, COLUMNS * CELL_WIDTH, y - 0.105, x_strap + 1.0, y + 0.105)
    for offset in (0.25, 0.75):
        square(cell, VIA1, x_strap + offset, y, VIA)


def sram_array():
    library = gdstk.Library("rawhide", unit=1e-6, precision=1e-9)
    half = st2_half()
    bitcell = st2_cell(half)
    replica = replica_cell(half)
    precharge_cell = precharge()
    top = gdstk.Cell("sram_array")
    library.add(half, bitcell, replica, precharge_cell, top)

    width = COLUMNS * CELL_WIDTH
    vss_strap = width + 0.40
    vdd_strap = width + 1.80
    wl_middle = (COLUMNS // 2 - 1) * CELL_WIDTH + HALF_WIDTH
    wwl_middle = wl_middle + CELL_WIDTH
    vss_rails, vdd_rails = [], []

    # Precharge row
    for column in range(COLUMNS):
        top.add(gdstk.Reference(precharge_cell, (column * CELL_WIDTH, 0)))
    rect(top, NWELL, -0.90, 0.0, vdd_strap + 1.0, PRECHARGE_HEIGHT)
    rect(top, GATPOLY, -0.65, 0.30, 0.0, 0.50)
    square(top, GATPOLY, -0.50, 0.40, 0.30)
    square(top, CONT, -0.50, 0.40, CONTACT)
    square(top, METAL1, -0.50, 0.40, 0.30)
    label(top, TEXT_M1, "PCH_N", -0.50, 0.40)
    vdd_rails.append(0.29)

    # Rows 0-7, a tie row, rows 8-15 and the replica row; odd rows are mirrored
    row_origin, tie_origin = row_origins()
    for y in tie_origin:
        ties = tie_row(top, y, width)
        vss_rails += ties[0]
        vdd_rails += ties[1]
    height = tie_origin[-1] + TIE_HEIGHT

    for row, origin in enumerate(row_origin):
        cell = replica if row == ROWS else bitcell
        mirrored = row % 2 == 1

        def local(y_cell):
            return origin + (CELL_HEIGHT - y_cell if mirrored else y_cell)

        for column in range(COLUMNS):
            if mirrored:
                top.add(gdstk.Reference(cell, (column * CELL_WIDTH, origin + CELL_HEIGHT), x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (column * CELL_WIDTH, origin)))
        vdd_rails.append(local(2.42))
        vss_rails.append(local(2.81))

        if row == ROWS:
            # RWWL is labelled at both ends, so that the detector can take the far one.
            # It stays one port, because lvs refuses two port names on one net.
            x_far = strapped_line(top, "RWWL", local(WWL_Y), local(WWL_STRAP_Y), local(WWL_CONTACT_Y), wwl_middle, 0.20)
            label(top, TEXT_M1, "RWWL", x_far, local(WWL_Y))

            # Replica WL held at VSS through the far end
            rect(top, GATPOLY, width, local(WL_Y) - 0.065, vss_strap + 0.25, local(WL_Y) + 0.065)
            square(top, GATPOLY, vss_strap + 0.25, local(WL_Y), 0.30)
            square(top, CONT, vss_strap + 0.25, local(WL_Y), CONTACT)
            square(top, METAL1, vss_strap + 0.25, local(WL_Y), 0.30)
            square(top, VIA1, vss_strap + 0.25, local(WL_Y), VIA)
        else:
            strapped_line(top, f"WL{row}", local(WL_Y), local(WL_Y), local(WL_Y), wl_middle, 0.13)
            strapped_line(top, f"WWL{row}", local(WWL_Y), local(WWL_STRAP_Y), local(WWL_CONTACT_Y), wwl_middle, 0.20)

    # Bitlines on Metal2, from the precharge row to the last row
    bitline_top = row_origin[ROWS - 1] + CELL_HEIGHT - BITLINE_VIA_Y + VIA / 2 + 0.05
    for column in range(COLUMNS):
        for name, x in ((f"BL{column}", BITLINE_X), (f"BR{column}", right(BITLINE_X))):
            x += column * CELL_WIDTH
            rect(top, METAL2, x - BITLINE_WIDTH / 2, 1.405, x + BITLINE_WIDTH / 2, bitline_top)
            label(top, TEXT_M2, name, x, PRECHARGE_HEIGHT + TIE_HEIGHT / 2)

    # Supply straps at the far end
    for x_strap, rails, name in ((vss_strap, vss_rails, "VSS"), (vdd_strap, vdd_rails, "VDD")):
        rect(top, METAL2, x_strap, 0.0, x_strap + 1.0, height)
        for y_rail in rails:
            rail_to_strap(top, y_rail, x_strap)
        label(top, TEXT_M2, name, x_strap + 0.5, height / 2)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/sram_array.gds")
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    sram_array().write_gds(args.out)


if __name__ == "__main__":
    main()
