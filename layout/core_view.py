#!/usr/bin/env python3
# ============================================================================
# core_view.py  Places the array and its drawn periphery for a picture
# ============================================================================
"""Write build/gds/core_view.gds: the array with the column strips below it and the row decoder to its left.

The blocks are placed by abutment and nothing joins them, so this is a floorplan
view for the datasheet, not the assembled core.
"""

import argparse
from pathlib import Path

import gdstk

import sense_amp
import sr_latch
import write_driver

COLUMN_STRIPS = (write_driver, sense_amp, sr_latch)          # from the precharge row down
DECODER_EDGE  = -1.20                                         # decoder's right edge in the array frame


def top_cell(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"core_view: {path} has {len(tops)} top cells")
    return library, tops[0]


def first_slice(strip, name):
    """Lower left corner of the leftmost real slice in a strip."""
    origins = [reference.origin for reference in strip.references if reference.cell.name == f"{name}_slice"]
    if not origins:
        raise SystemExit(f"core_view: {strip.name} holds no {name} slice")
    return min(origins)


def area(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) * (y1 - y0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/gds/core_view.gds")
    args = parser.parse_args()
    folder = Path(args.gds)

    view = gdstk.Library("rawhide_core_view", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("core_view")
    cells = {}

    def add(path):
        library, cell = top_cell(path)
        for each in library.cells:
            if each.name not in cells:
                cells[each.name] = each
                view.add(each)
        return cell

    array = add(folder / "sram_array.gds")
    top.add(gdstk.Reference(array, (0, 0)))
    print(f"core_view: sram_array {area(array):9.1f} um2")

    y = 0.0
    for script in COLUMN_STRIPS:
        name = script.__name__
        strip = add(folder / f"{name}_strip.gds")
        slice_x, slice_y = first_slice(strip, name)
        y -= script.HEIGHT
        top.add(gdstk.Reference(strip, (-slice_x, y - slice_y)))
        print(f"core_view: {name}_strip {area(strip):9.1f} um2, slice {script.HEIGHT:.3f} um high")

    decoder = add(folder / "row_decoder.gds")
    right = decoder.bounding_box()[1][0]
    top.add(gdstk.Reference(decoder, (DECODER_EDGE - right, 0)))
    print(f"core_view: row_decoder {area(decoder):9.1f} um2")

    view.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core_view: wrote {args.out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
