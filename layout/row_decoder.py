#!/usr/bin/env python3
# ============================================================================
# row_decoder.py  Draws the 4-to-16 row decoder beside the array
# ============================================================================
"""Write build/gds/row_decoder.gds: row slices, tie slices, predecode lines and the foot."""

import argparse
from pathlib import Path

import gdstk

import sram_array
from layers import (ACTIV, CONT, CONTACT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT_M1, TEXT_M2,
                    VIA, VIA1, VIA2, label, rect, square)

ROWS = sram_array.ROWS
ROW_HEIGHT = sram_array.CELL_HEIGHT
TIE_HEIGHT = sram_array.TIE_HEIGHT

# ----------------------------------------------------------------------------
# Device pitches (um)
# ----------------------------------------------------------------------------
GATE_PITCH     = 0.52          # gate to gate with a contact column between
COLUMN_OFFSET  = 0.26          # gate centre to contact column
OUTPUT_OFFSET  = 0.40          # last gate to the output column, clear of its pad
ACTIVE_END     = 0.15          # contact column to the end of Activ
ACTIVE_GAP     = 0.25          # Activ to Activ between gates
ENDCAP         = 0.18
STRAP          = 0.21          # Metal1 over a contact column, wide enough for Via1
PAD_WIDTH      = 0.21          # Metal1 over a gate contact with Via1 above
PAD_HEIGHT     = 0.44          # keeps the pad above the Metal1 minimum area
BAR            = 0.20          # Metal1 output bar
TRACK          = 0.20          # Metal2 and Metal3 lines
TRACK_PITCH    = 0.45          # closest Metal2 lines that carry vias
CHANNEL_PITCH  = 0.90          # foot channels, spaced for less coupling
LINE_PITCH     = 0.90          # long predecode and enable lines, spaced for less coupling
LINE_MINIMUM   = 0.75          # shortest Metal2 riser, for the Metal2 minimum area


# ----------------------------------------------------------------------------
# Row styles
# ----------------------------------------------------------------------------
class Style:
    def __init__(self, height, rail, pin_y, join_y, p_bottom, p_top, nwell_top):
        self.height = height
        self.rail = rail
        self.n_bottom = 0.30
        self.pin_y = pin_y
        self.join_y = join_y
        self.p_bottom = p_bottom
        self.p_top = p_top
        self.nwell_bottom = p_bottom - 0.31
        self.nwell_top = nwell_top

    def output_span(self, low, high, nmos):
        """Contact range of an output column, whose strap must clear the rail."""
        if nmos:
            return max(low, self.rail + 0.16), high
        return low, min(high, self.height - self.rail - 0.16)


# Row slice: NMOS up to 0.90, PMOS fingers of 0.50
STRIP = Style(ROW_HEIGHT, 0.20, pin_y=1.45, join_y=1.95, p_bottom=2.265, p_top=ROW_HEIGHT - 0.30,
              nwell_top=ROW_HEIGHT)
# Foot row: NMOS up to 1.25, PMOS fingers up to 1.00
FOOT = Style(3.85, 0.30, pin_y=1.80, join_y=2.30, p_bottom=2.55, p_top=3.55, nwell_top=4.10)


# ----------------------------------------------------------------------------
# Placement frame
# ----------------------------------------------------------------------------
class Frame:
    """Draws in a row's own y, shifted to its origin and mirrored for odd rows."""

    def __init__(self, cell, origin, height, mirrored=False):
        self.cell = cell
        self.origin = origin
        self.height = height
        self.mirrored = mirrored

    def y(self, value):
        return self.origin + (self.height - value if self.mirrored else value)

    def rect(self, layer, x0, y0, x1, y1):
        ya, yb = sorted((self.y(y0), self.y(y1)))
        rect(self.cell, layer, min(x0, x1), ya, max(x0, x1), yb)

    def square(self, layer, x, y, size):
        square(self.cell, layer, x, self.y(y), size)


def via1(frame, x, y):
    frame.square(VIA1, x, y, VIA)
    frame.rect(METAL2, x - TRACK / 2, y - 0.145, x + TRACK / 2, y + 0.145)


def via2(frame, x, y):
    frame.square(VIA2, x, y, VIA)
    frame.rect(METAL2, x - TRACK / 2, y - 0.145, x + TRACK / 2, y + 0.145)
    frame.rect(METAL3, x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)


def riser(frame, x, y0, y1):
    """Metal2 from y0 to y1, covering a via at either end."""
    low, high = min(y0, y1) - 0.145, max(y0, y1) + 0.145
    if high - low < LINE_MINIMUM:
        low = high - LINE_MINIMUM
    frame.rect(METAL2, x - TRACK / 2, low, x + TRACK / 2, high)


def track(frame, y, x0, x1):
    frame.rect(METAL3, min(x0, x1) - 0.145, y - TRACK / 2, max(x0, x1) + 0.145, y + TRACK / 2)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def contact_column(frame, x, y0, y1):
    """Contacts up a column of Activ; returns the Metal1 span that covers them."""
    count = max(1, int((y1 - y0 - 0.30) / 0.34 + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        frame.square(CONT, x, first + index * 0.34, CONTACT)
    return first - 0.08 - 0.05, first + (count - 1) * 0.34 + 0.08 + 0.05


def strap(frame, x, y0, y1):
    frame.rect(METAL1, x - STRAP / 2, y0, x + STRAP / 2, y1)


def gate_pad(frame, x, y, via=False):
    frame.square(GATPOLY, x, y, 0.30)
    frame.square(CONT, x, y, CONTACT)
    half = PAD_HEIGHT / 2 if via else 0.13
    frame.rect(METAL1, x - PAD_WIDTH / 2, y - half, x + PAD_WIDTH / 2, y + half)
    if via:
        via1(frame, x, y)


class Gate:
    def __init__(self, left, right, pins, output_x, output_right):
        self.left = left
        self.right = right
        self.pins = pins                # (x, y) of each input pad, in input order
        self.output_x = output_x        # column that carries the output through the gap
        self.output_right = output_right


def inverter(frame, style, x0, n_fingers, n_height, p_fingers, p_height, input_at_pin):
    """Fingers share one poly bar; sources on even columns, output on odd ones."""
    fingers = max(n_fingers, p_fingers)
    columns = [x0 + GATE_PITCH * index for index in range(fingers + 1)]
    gates = [x0 + COLUMN_OFFSET + GATE_PITCH * index for index in range(fingers)]
    n_top = style.n_bottom + n_height
    p_bottom = style.p_top - p_height
    input_y = style.pin_y if input_at_pin else style.join_y

    # Activ and pSD
    frame.rect(ACTIV, x0 - ACTIVE_END, style.n_bottom, columns[n_fingers] + ACTIVE_END, n_top)
    frame.rect(ACTIV, x0 - ACTIVE_END, p_bottom, columns[p_fingers] + ACTIVE_END, style.p_top)
    frame.rect(PSD, x0 - ACTIVE_END - 0.20, p_bottom - 0.30, columns[p_fingers] + ACTIVE_END + 0.20,
               style.p_top + 0.30)

    # Fingers and their bar
    for index, x in enumerate(gates):
        low = style.n_bottom - ENDCAP if index < n_fingers else input_y - 0.065
        high = style.p_top + ENDCAP if index < p_fingers else input_y + 0.065
        frame.rect(GATPOLY, x - 0.065, low, x + 0.065, high)
    frame.rect(GATPOLY, x0, input_y - 0.15, gates[0] + 0.065, input_y + 0.15)
    frame.rect(GATPOLY, x0, input_y - 0.065, gates[-1] + 0.065, input_y + 0.065)
    gate_pad(frame, x0, input_y, via=input_at_pin)

    # Sources to the rails, outputs to the bar
    for index, x in enumerate(columns):
        if index <= n_fingers:
            if index % 2 == 0:
                low, high = contact_column(frame, x, style.n_bottom, n_top)
                strap(frame, x, 0.0, high)
            else:
                low, high = contact_column(frame, x, *style.output_span(style.n_bottom, n_top, True))
                strap(frame, x, low, style.join_y + BAR / 2)
        if index <= p_fingers:
            if index % 2 == 0:
                # The first source clears the input pad below it
                floor = style.join_y + 0.29 if index == 0 else p_bottom
                low, high = contact_column(frame, x, max(p_bottom, floor), style.p_top)
                strap(frame, x, low, style.height)
            else:
                low, high = contact_column(frame, x, *style.output_span(p_bottom, style.p_top, False))
                strap(frame, x, style.join_y - BAR / 2, high)
    outputs = [x for index, x in enumerate(columns) if index % 2 == 1]
    frame.rect(METAL1, outputs[0] - STRAP / 2, style.join_y - BAR / 2, outputs[-1] + STRAP / 2,
               style.join_y + BAR / 2)
    pins = [(x0, input_y)] if input_at_pin else []
    return Gate(x0 - ACTIVE_END, columns[-1] + ACTIVE_END, pins, columns[1], outputs[-1])


def nand(frame, style, x0, inputs, n_height, p_height):
    """Series NMOS from VSS (first input) to the output, parallel PMOS."""
    gates = [x0 + COLUMN_OFFSET + GATE_PITCH * index for index in range(inputs)]
    output = gates[-1] + OUTPUT_OFFSET
    p_columns = [x0] + [x + COLUMN_OFFSET for x in gates[:-1]] + [output]
    n_top = style.n_bottom + n_height
    p_bottom = style.p_top - p_height

    frame.rect(ACTIV, x0 - ACTIVE_END, style.n_bottom, output + ACTIVE_END, n_top)
    frame.rect(ACTIV, x0 - ACTIVE_END, p_bottom, output + ACTIVE_END, style.p_top)
    frame.rect(PSD, x0 - ACTIVE_END - 0.20, p_bottom - 0.30, output + ACTIVE_END + 0.20, style.p_top + 0.30)
    for x in gates:
        frame.rect(GATPOLY, x - 0.065, style.n_bottom - ENDCAP, x + 0.065, style.p_top + ENDCAP)
        gate_pad(frame, x, style.pin_y, via=True)

    # NMOS: VSS and output columns only
    low, high = contact_column(frame, x0, style.n_bottom, n_top)
    strap(frame, x0, 0.0, high)
    low, high = contact_column(frame, output, *style.output_span(style.n_bottom, n_top, True))
    strap(frame, output, low, style.join_y + BAR / 2)

    # PMOS: VDD on even columns, output on odd ones
    for index, x in enumerate(p_columns):
        if index % 2 == 0:
            low, high = contact_column(frame, x, p_bottom, style.p_top)
            strap(frame, x, low, style.height)
        else:
            low, high = contact_column(frame, x, *style.output_span(p_bottom, style.p_top, False))
            strap(frame, x, style.join_y - BAR / 2, high)
    first_output = p_columns[1] if inputs > 1 else output
    frame.rect(METAL1, first_output - STRAP / 2, style.join_y - BAR / 2, output + STRAP / 2,
               style.join_y + BAR / 2)
    return Gate(x0 - ACTIVE_END, output + ACTIVE_END, [(x, style.pin_y) for x in gates], output, output)


def ties(frame, style, x, width=0.80):
    """Substrate tie on the VSS rail and NWell tie on the VDD rail."""
    frame.rect(ACTIV, x - width / 2, 0.0, x + width / 2, style.rail)
    frame.rect(PSD, x - width / 2 - 0.03, -0.03, x + width / 2 + 0.03, style.rail + 0.03)
    frame.rect(ACTIV, x - width / 2, style.height - style.rail, x + width / 2, style.height)
    for offset in (-0.2, 0.2):
        frame.square(CONT, x + offset, style.rail / 2, CONTACT)
        frame.square(CONT, x + offset, style.height - style.rail / 2, CONTACT)


def rails(frame, style, x0, x1):
    frame.rect(METAL1, x0, 0.0, x1, style.rail)
    frame.rect(METAL1, x0, style.height - style.rail, x1, style.height)


# ----------------------------------------------------------------------------
# Strip floorplan (x in the decoder's own frame)
# ----------------------------------------------------------------------------
VSS_STRAP = (0.10, 0.70)
VDD_STRAP = (1.00, 1.60)
LINE_NAMES = ["PA0", "PA1", "PA2", "PA3", "WLE_LINE", "WWLE_LINE", "PB0", "PB1", "PB2", "PB3",
              "WWLE_DELAYED", "WLE_DELAYED"]
LINE_X = {name: round(2.40 + LINE_PITCH * index, 3) for index, name in enumerate(LINE_NAMES)}
TIE_X = round(LINE_X[LINE_NAMES[-1]] + 0.80, 3)
ROW_GATES_X = TIE_X + 1.20

# Row tracks on Metal3, in the unmirrored row; the WWL hop shares the WWLE track
PA_Y, PB_Y, WWLE_Y, WLE_Y, COPY_Y = 0.35, 0.90, 1.45, 2.05, 2.65

# Row slice at the seam: tie contacts sit on the seam, shared with the mirrored neighbour
SEAM_TIE = 0.80


def row_gates(frame):
    """Copy-line load, WWL gate and driver, WL gate and driver, left to right."""
    style = STRIP
    gates = []
    x = ROW_GATES_X
    for kind in ("nand", "nand", "wwl", "nand", "wl"):
        if kind == "nand":
            gate = nand(frame, style, x, 3, 0.90, 0.50)
        elif kind == "wwl":
            gate = inverter(frame, style, x, 1, 0.80, 4, 0.50, input_at_pin=False)
        else:
            gate = inverter(frame, style, x, 1, 0.60, 3, 0.50, input_at_pin=False)
        gates.append(gate)
        x = gate.right + ACTIVE_GAP + ACTIVE_END
    return gates


def right_edge():
    """Width of the strip: the WL driver plus room for the WWL landing."""
    wl_driver = row_gates(Frame(gdstk.Cell("probe"), 0.0, ROW_HEIGHT))[-1]
    return round(wl_driver.right + 0.35, 3)


def row_slice(cell, origin, mirrored, row):
    frame = Frame(cell, origin, ROW_HEIGHT, mirrored)
    style = STRIP

    # Seam ties: substrate on the VSS edge, NWell on the VDD edge
    frame.rect(ACTIV, TIE_X - SEAM_TIE / 2, -0.15, TIE_X + SEAM_TIE / 2, 0.15)
    frame.rect(PSD, TIE_X - SEAM_TIE / 2 - 0.03, -0.18, TIE_X + SEAM_TIE / 2 + 0.03, 0.18)
    frame.rect(ACTIV, TIE_X - SEAM_TIE / 2, ROW_HEIGHT - 0.15, TIE_X + SEAM_TIE / 2, ROW_HEIGHT + 0.15)
    for offset in (-0.2, 0.2):
        frame.square(CONT, TIE_X + offset, 0.0, CONTACT)
        frame.square(CONT, TIE_X + offset, ROW_HEIGHT, CONTACT)

    # Gates; the first is a load on a copied line, its other inputs on VSS
    copy_load, wwl_gate, wwl_driver, wl_gate, wl_driver = row_gates(frame)
    for driver, receiver in ((wwl_gate, wwl_driver), (wl_gate, wl_driver)):
        frame.rect(METAL1, driver.output_right, style.join_y - BAR / 2, receiver.left + ACTIVE_END,
                   style.join_y + BAR / 2)
    for pin_x, pin_y in copy_load.pins[1:]:
        via1(frame, pin_x, 0.0)
        riser(frame, pin_x, 0.0, pin_y)

    # Outputs at the right edge: WL on Metal1, WWL hopped over the WL gates on Metal3
    width = right_edge()
    edge_x = width - 0.30
    word_y = sram_array.WL_Y
    write_y = sram_array.WWL_Y
    frame.rect(METAL1, wl_driver.output_x - STRAP / 2, word_y - 0.10, width, word_y + 0.10)
    via1(frame, wwl_driver.output_x, WWLE_Y)
    via2(frame, wwl_driver.output_x, WWLE_Y)
    frame.rect(METAL2, wwl_driver.output_x - 0.145, WWLE_Y - 0.25, wwl_driver.output_x + 0.145, WWLE_Y + 0.25)
    track(frame, WWLE_Y, wwl_driver.output_x, edge_x)
    via2(frame, edge_x, WWLE_Y)
    via1(frame, edge_x, write_y)
    frame.rect(METAL2, edge_x - 0.145, write_y - 0.145, edge_x + 0.145, WWLE_Y + 0.145)
    frame.rect(METAL1, edge_x - 0.145, write_y - 0.145, width, write_y + 0.145)
    label(cell, TEXT_M1, f"WL{row}", width - 0.10, frame.y(word_y))
    label(cell, TEXT_M1, f"WWL{row}", width - 0.10, frame.y(write_y))

    # Inputs from the predecode lines; the copied lines load alternate rows
    pa, pb = f"PA{row % 4}", f"PB{row // 4}"
    copy = "WWLE_LINE" if row % 2 else "WLE_LINE"
    feeds = ((pa, PA_Y, [wwl_gate.pins[0], wl_gate.pins[0]]),
             (pb, PB_Y, [wwl_gate.pins[1], wl_gate.pins[1]]),
             ("WWLE_DELAYED", WWLE_Y, [wwl_gate.pins[2]]),
             ("WLE_DELAYED", WLE_Y, [wl_gate.pins[2]]),
             (copy, COPY_Y, [copy_load.pins[0]]))
    for name, y, pins in feeds:
        track(frame, y, LINE_X[name], pins[-1][0])
        via2(frame, LINE_X[name], y)
        for pin_x, pin_y in pins:
            via2(frame, pin_x, y)
            riser(frame, pin_x, y, pin_y)

    # Rails, NWell and pSD
    rails(frame, style, 0.0, width)
    frame.rect(NWELL, 0.0, style.nwell_bottom, width, ROW_HEIGHT)
    frame.rect(PSD, copy_load.left - 0.20, style.p_bottom - 0.30, wl_driver.right + 0.20, ROW_HEIGHT)


def tie_slice(cell, origin):
    """VSS half rails on both edges, a substrate tie and an NWell island with its tie."""
    frame = Frame(cell, origin, TIE_HEIGHT)
    width = right_edge()
    frame.rect(METAL1, 0.0, 0.0, width, 0.30)
    frame.rect(METAL1, 0.0, TIE_HEIGHT - 0.30, width, TIE_HEIGHT)

    frame.rect(NWELL, 0.60, 0.35, 2.00, 1.20)
    frame.rect(ACTIV, 0.90, 0.59, 1.70, 0.96)
    for x in (1.10, 1.50):
        frame.square(CONT, x, 0.775, CONTACT)
    frame.rect(METAL1, 0.90, 0.65, 1.70, 0.90)

    frame.rect(ACTIV, TIE_X - 0.40, 0.60, TIE_X + 0.40, 0.95)
    frame.rect(PSD, TIE_X - 0.43, 0.57, TIE_X + 0.43, 0.98)
    for offset in (-0.2, 0.2):
        frame.square(CONT, TIE_X + offset, 0.775, CONTACT)
    frame.rect(METAL1, TIE_X - 0.30, 0.0, TIE_X + 0.30, TIE_HEIGHT)


# ----------------------------------------------------------------------------
# Foot: address buffers, predecoders and the two enable delays
# ----------------------------------------------------------------------------
# Each entry: kind, instance, inputs (VSS-first for the NMOS stack), output.
# An input "<" comes from the gate on the left through the output bar.
TIE = ("tie",)


def copy_front(prefix, enable):
    """Address buffer copy and its loads."""
    copy1, copy2 = f"{prefix}_COPY1", f"{prefix}_COPY2"
    return [("address", f"{prefix}_BUFFER1", [enable], copy1),
            ("address", f"{prefix}_BUFFER2", ["<"], copy2),
            ("predecode_nand", f"{prefix}_LOAD1", ["VSS", copy1], None),
            ("predecode_nand", f"{prefix}_LOAD2", ["VSS", copy1], None),
            ("predecode_nand", f"{prefix}_LOAD3", ["VSS", copy2], None)]


def copy_predecoder(prefix, line):
    return [("predecode_nand", f"{prefix}_PREGATE", ["VDD", f"{prefix}_COPY2"], f"{prefix}_COPY3"),
            ("predecode_inverter", f"{prefix}_PREDRIVE", ["<"], line)]


def enable_and(prefix, enable, line, delayed):
    return [("enable_nand", f"{prefix}_GATE", [enable, line], f"{prefix}_GATED"),
            ("enable_driver", f"{prefix}_DRIVE", ["<"], delayed)]


def predecoder(group, low, high, index):
    first = f"A{low}_T" if index % 2 else f"A{low}_N"
    second = f"A{high}_T" if index // 2 else f"A{high}_N"
    return [("predecode_nand", f"P{group}GATE{index}", [second, first], f"P{group}{index}_N"),
            ("predecode_inverter", f"P{group}DRIVE{index}", ["<"], f"P{group}{index}")]


def foot_plan():
    """Two rows. The upper one drives every long line, so that each goes
    straight up to the strip; the lower one holds the address buffers and the
    copies' front ends, with gaps where their outputs climb to the upper row."""
    drivers = [TIE] + copy_predecoder("WWLE", "WWLE_LINE")
    for index in range(4):
        drivers += predecoder("A", 0, 1, index)
    drivers += [TIE] + copy_predecoder("WLE", "WLE_LINE")
    for index in range(4):
        drivers += predecoder("B", 2, 3, index)
    drivers += [TIE] + enable_and("WWLE", "WWLE", "WWLE_LINE", "WWLE_DELAYED")
    drivers += enable_and("WLE", "WLE", "WLE_LINE", "WLE_DELAYED") + [TIE]

    buffers = [TIE] + copy_front("WWLE", "WWLE")
    for bit in (0, 1):
        buffers += [("address", f"ABUF{bit}", [f"A{bit}"], f"A{bit}_N"),
                    ("address", f"ATRUE{bit}", ["<"], f"A{bit}_T")]
    buffers += [TIE, ("gap", ["WWLE_COPY2", "A0_N", "A0_T", "A1_N", "A1_T"]), TIE]
    for bit in (2, 3):
        buffers += [("address", f"ABUF{bit}", [f"A{bit}"], f"A{bit}_N"),
                    ("address", f"ATRUE{bit}", ["<"], f"A{bit}_T")]
    buffers += copy_front("WLE", "WLE")
    buffers += [TIE, ("gap", ["A2_N", "A2_T", "A3_N", "A3_T", "WLE_COPY2", "WWLE", "WLE"]), TIE]
    return [drivers, buffers]


PORTS = ["A0", "A1", "A2", "A3", "WLE", "WWLE"]
UPPER_TRACK_Y = {name: 1.80 - 0.35 - LINE_PITCH * index for index, name in enumerate(LINE_NAMES)}
FOOT_TOP = min(UPPER_TRACK_Y.values()) - 0.35
FOOT_RIGHT = -0.40
TIE_WIDTH = 1.80


def draw_gate(frame, kind, x0, first_at_pin):
    if kind == "address":
        return inverter(frame, FOOT, x0, 1, 0.50, 1, 1.00, first_at_pin)
    if kind == "predecode_inverter":
        return inverter(frame, FOOT, x0, 1, 1.00, 2, 1.00, first_at_pin)
    if kind == "enable_driver":
        return inverter(frame, FOOT, x0, 2, 1.25, 5, 1.00, first_at_pin)
    if kind == "predecode_nand":
        return nand(frame, FOOT, x0, 2, 0.80, 0.80)
    if kind == "enable_nand":
        return nand(frame, FOOT, x0, 2, 1.20, 0.80)
    return nand(frame, FOOT, x0, 3, 0.90, 0.50)


def gate_width(kind):
    """Activ extent of a gate, for placing a row from its right end."""
    gate = draw_gate(Frame(gdstk.Cell("probe"), 0.0, FOOT.height), kind, 0.0, True)
    return gate.right - gate.left


def foot_row(frame, plan, left, keep_out=()):
    """Gates left to right from x = left. A gap holds the Metal2 lines that
    climb to the row above, each kept clear of that row's pin risers."""
    pins, sources, band, previous = {}, {}, {}, None
    psd_runs, run_start = [], None
    x = left
    for entry in plan:
        if entry[0] in ("tie", "gap"):
            if run_start is not None:
                psd_runs.append((run_start, x - ACTIVE_GAP))
                run_start = None
        if entry[0] == "tie":
            ties(frame, FOOT, x + TIE_WIDTH / 2)
            x += TIE_WIDTH + ACTIVE_GAP
        elif entry[0] == "gap":
            line_x = x
            for net in entry[1]:
                while any(abs(line_x - other) < TRACK_PITCH for other in keep_out):
                    line_x += 0.05
                band[net] = round(line_x, 3)
                line_x += LINE_PITCH
            x = line_x - LINE_PITCH + TRACK_PITCH
        else:
            kind, name, inputs, output = entry
            gate = draw_gate(frame, kind, x + ACTIVE_END, inputs[0] != "<")
            if inputs[0] == "<":
                frame.rect(METAL1, previous.output_right, FOOT.join_y - BAR / 2, gate.left + ACTIVE_END,
                           FOOT.join_y + BAR / 2)
            for net, pin in zip([net for net in inputs if net != "<"], gate.pins):
                pins.setdefault(net, []).append(pin[0])
            if output:
                sources[output] = gate.output_x
            previous = gate
            if run_start is None:
                run_start = x
            x = gate.right + ACTIVE_GAP
    if run_start is not None:
        psd_runs.append((run_start, x - ACTIVE_GAP))
    right = x - ACTIVE_GAP
    assert right <= FOOT_RIGHT + 1e-6, "foot row runs into the supply column"

    # Rails, NWell, pSD and the supply column under the straps
    rails(frame, FOOT, left - 0.20, VDD_STRAP[1] + 0.20)
    frame.rect(NWELL, left - 0.40, FOOT.nwell_bottom, VDD_STRAP[1] + 0.60, FOOT.nwell_top)
    for x0, x1 in psd_runs:
        frame.rect(PSD, x0 - 0.20, FOOT.p_bottom - 0.30, x1 + 0.20, FOOT.height)
    ties(frame, FOOT, (VSS_STRAP[0] + VDD_STRAP[1]) / 2, width=1.20)
    frame.square(VIA1, sum(VSS_STRAP) / 2, FOOT.rail / 2, VIA)
    frame.square(VIA1, sum(VDD_STRAP) / 2, FOOT.height - FOOT.rail / 2, VIA)

    # Tied inputs drop onto their rails
    for x_pin in pins.pop("VSS", []):
        via1(frame, x_pin, FOOT.rail / 2)
        riser(frame, x_pin, FOOT.rail / 2, FOOT.pin_y)
    for x_pin in pins.pop("VDD", []):
        via1(frame, x_pin, FOOT.height - FOOT.rail / 2)
        riser(frame, x_pin, FOOT.pin_y, FOOT.height - FOOT.rail / 2)
    return pins, sources, band


def row_width(plan):
    widths = [TIE_WIDTH if entry[0] == "tie" else gate_width(entry[0]) for entry in plan]
    return sum(widths) + ACTIVE_GAP * (len(plan) - 1)


def channel_tracks(frame, pins, sources, band, direct):
    """Packs each multi-point net of a row onto a Metal3 track of its channel
    and drops the row's risers onto it; returns the tracks' y."""
    nets = []
    for net in set(pins) | set(sources):
        xs = list(pins.get(net, []))
        if net in direct and net not in band:
            xs.remove(direct[net])
        if net in sources and (net in pins or net in band):
            xs.append(sources[net])
        if net in band:
            xs.append(band[net])
        if len(xs) > 1:
            nets.append((min(xs), max(xs), net, xs))
    nets.sort()
    ends, track_y = [], {}
    for x0, x1, net, xs in nets:
        for slot, end in enumerate(ends):
            if end + 0.80 < x0:
                break
        else:
            slot = len(ends)
            ends.append(0.0)
        ends[slot] = x1
        y = -0.35 - CHANNEL_PITCH * slot
        track_y[net] = y
        track(frame, y, x0, x1)
        for x in xs:
            via2(frame, x, y)
            if x == direct.get(net):
                continue
            if x in pins.get(net, []):
                riser(frame, x, FOOT.pin_y, y)
            elif x == sources.get(net):
                via1(frame, x, FOOT.pin_y)
                riser(frame, x, FOOT.pin_y, y)
    return track_y, CHANNEL_PITCH * max(len(ends), 1) + 0.20


def foot(cell):
    """Upper row of line drivers, lower row of buffers, each over its own
    channel of Metal3 tracks."""
    drivers, buffers = foot_plan()
    left = FOOT_RIGHT - row_width(drivers)

    # Upper row, its lines straight up to the strip
    upper = FOOT_TOP - FOOT.height
    frame = Frame(cell, upper, FOOT.height)
    pins, sources, _ = foot_row(frame, drivers, left)
    risers = [x for xs in pins.values() for x in xs] + list(sources.values())
    band = foot_row(Frame(gdstk.Cell("probe"), 0.0, FOOT.height), buffers, left, risers)[2]
    upper_y, channel = channel_tracks(frame, pins, sources, band, {})
    for name in LINE_NAMES:
        x = sources[name]
        y = UPPER_TRACK_Y[name]
        via1(frame, x, FOOT.pin_y)
        rect(cell, METAL2, x - TRACK / 2, frame.y(FOOT.pin_y) - 0.145, x + TRACK / 2, y + 0.145)
        square(cell, VIA2, x, y, VIA)
        square(cell, VIA2, LINE_X[name], y, VIA)
        rect(cell, METAL3, x - 0.145, y - TRACK / 2, LINE_X[name] + 0.145, y + TRACK / 2)

    # Lower row; its ports run straight down to the bottom edge
    lower = upper - channel - FOOT.height
    frame = Frame(cell, lower, FOOT.height)
    lower_pins, lower_sources, band = foot_row(frame, buffers, left, risers)
    direct = {net: lower_pins[net][0] for net in PORTS}
    lower_y, lower_channel = channel_tracks(frame, lower_pins, lower_sources, band, direct)
    bottom = lower - lower_channel
    for net, x in direct.items():
        riser(frame, x, FOOT.pin_y, bottom - lower + 0.145)
        label(cell, TEXT_M2, net, x, bottom + 0.10)

    # Climbing lines from the lower channel to the upper one
    for net, x in band.items():
        top, low = upper + upper_y[net], lower + lower_y[net]
        rect(cell, METAL2, x - TRACK / 2, low - 0.145, x + TRACK / 2, top + 0.145)
    line_bottom = {name: UPPER_TRACK_Y[name] - 0.145 for name in LINE_NAMES}
    return line_bottom, bottom, lower


# ----------------------------------------------------------------------------
# Decoder
# ----------------------------------------------------------------------------
def row_decoder():
    library = gdstk.Library("rawhide", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("row_decoder")
    library.add(top)
    row_origin, tie_origin = sram_array.row_origins()
    width = right_edge()

    for row in range(ROWS):
        row_slice(top, row_origin[row], row % 2 == 1, row)
    for y in tie_origin:
        tie_slice(top, y)
    line_bottom, foot_bottom, lowest_row = foot(top)

    # Predecode lines along the strip, from the foot to the top of row 15
    line_top = row_origin[ROWS - 1] + ROW_HEIGHT
    for name, x in LINE_X.items():
        rect(top, METAL2, x - TRACK / 2, line_bottom[name], x + TRACK / 2, line_top)

    # Supply straps and their vias on every rail
    strap_bottom = lowest_row
    strap_top = tie_origin[-1] + TIE_HEIGHT
    for (x0, x1), name in ((VSS_STRAP, "VSS"), (VDD_STRAP, "VDD")):
        rect(top, METAL2, x0, strap_bottom, x1, strap_top)
        label(top, TEXT_M2, name, (x0 + x1) / 2, strap_top - 0.50)
    vss_x, vdd_x = sum(VSS_STRAP) / 2, sum(VDD_STRAP) / 2
    for y in supply_rails(row_origin, tie_origin)["VSS"]:
        square(top, VIA1, vss_x, y, VIA)
    for y in supply_rails(row_origin, tie_origin)["VDD"]:
        square(top, VIA1, vdd_x, y, VIA)

    # Rails of the empty replica slot
    slot = row_origin[ROWS]
    rect(top, METAL1, 0.0, slot, width, slot + 0.30)
    rect(top, METAL1, 0.0, slot + ROW_HEIGHT - 0.30, width, slot + ROW_HEIGHT)
    return library


def supply_rails(row_origin, tie_origin):
    """Centre of every Metal1 supply rail in the strip; seams share one rail."""
    rails = {"VSS": set(), "VDD": set()}
    for row in range(ROWS):
        low, high = row_origin[row], row_origin[row] + ROW_HEIGHT
        bottom, top = ("VDD", "VSS") if row % 2 else ("VSS", "VDD")
        rails[bottom].add(round(low, 4))
        rails[top].add(round(high, 4))
    for y in tie_origin:
        rails["VSS"].add(round(y, 4))
        rails["VSS"].add(round(y + TIE_HEIGHT, 4))
    # The strip's two outer rails are single, so their vias move inside
    rails["VSS"].discard(round(tie_origin[0], 4))
    rails["VSS"].add(round(tie_origin[0] + 0.15, 4))
    rails["VSS"].discard(round(tie_origin[-1] + TIE_HEIGHT, 4))
    rails["VSS"].add(round(tie_origin[-1] + TIE_HEIGHT - 0.15, 4))
    for y in tie_origin:
        rails["VDD"].add(round(y + 0.775, 4))
    slot = row_origin[ROWS]
    rails["VSS"].add(round(slot, 4))
    rails["VSS"].add(round(slot + ROW_HEIGHT, 4))
    return {name: sorted(ys) for name, ys in rails.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out-dir", default="build/gds")
    args = parser.parse_args()
    Path(args.out_dir).mkdir(parents=True, exist_ok=True)
    row_decoder().write_gds(str(Path(args.out_dir) / "row_decoder.gds"))


if __name__ == "__main__":
    main()
