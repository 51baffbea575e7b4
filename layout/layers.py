# ============================================================================
# layers.py  SG13G2 layer table and drawing primitives
# ============================================================================
import gdstk

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
TEXT_M1  = (8, 25)
TEXT_M2  = (10, 25)
TEXT_M3  = (30, 25)

CONTACT  = 0.16
VIA      = 0.19


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Port labels go in the top cell, on the port's own metal: lvs ignores text in
# a subcell or on the TEXT layer.
def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


# ----------------------------------------------------------------------------
# Column strips
# ----------------------------------------------------------------------------
def write_column_block(folder, name, body, end, end_width, pitch, columns, port_labels, rail_labels):
    """NAME.gds: one slice under a labelled top cell. NAME_strip.gds: an end, the slices, an end.

    body is the unlabelled slice, drawn from x = 0, and end the end slice, drawn
    from x = 0 to end_width. port_labels(cell, x, suffix) labels one column's
    ports and rail_labels(cell) the shared lines.
    """
    single = gdstk.Library("rawhide", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(body))
    port_labels(top, 0.0, "")
    rail_labels(top)
    single.add(top, *top.dependencies(True))
    single.write_gds(f"{folder}/{name}.gds")

    strip = gdstk.Library("rawhide", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(f"{name}_strip")
    top.add(gdstk.Reference(end, (-end_width, 0.0)))
    for column in range(columns):
        top.add(gdstk.Reference(body, (column * pitch, 0.0)))
        port_labels(top, column * pitch, str(column))
    top.add(gdstk.Reference(end, (columns * pitch, 0.0)))
    rail_labels(top)
    strip.add(top, *top.dependencies(True))
    strip.write_gds(f"{folder}/{name}_strip.gds")
