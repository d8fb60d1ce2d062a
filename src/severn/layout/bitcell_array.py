# ----------------------------------------------------------------------------
# bitcell_array.py    Bitcells in mirrored rows and abutted columns
# ----------------------------------------------------------------------------

import klayout.db as db

from severn import params
from severn.layout import bitcell
from severn.layout.canvas import Canvas
from severn.layout.route import VIA1_PAD, pad
from severn.tech import rule

STRAP = 260                 # met2 strap beside the array
STRAP_GAP = 400             # from the array's edge to the strap's near edge


def place(array: params.BitcellArray, p):
    """(x centre, y origin, mirrored) of every cell, row by row. Odd rows
    are mirrored so that each pair of rows shares a rail."""
    spots = {}
    for row in range(array.rows):
        mirrored = row % 2 == 1
        y = (row + 1) * p.height if mirrored else row * p.height
        for column in range(array.columns):
            x = (2 * column - (array.columns - 1)) * p.half_width
            spots[(row, column)] = (x, y, mirrored)
    return spots


def rails(array, p):
    """y centre of every rail by net; a rail at the array's edge is half as wide."""
    found = {"VSS": [], "VDD": []}
    for edge in range(array.rows + 1):
        net = "VSS" if edge % 2 == 0 else "VDD"
        found[net].append(edge * p.height)
    return found


def strap(canvas, net, x_edge, side, ys, half_rail):
    """Joins the rails of one net by a met2 strap beside the array."""
    x = x_edge + side * (STRAP_GAP + STRAP // 2)
    outer = x + side * (STRAP // 2 + rule("m1_enclose_via"))
    for y in ys:
        low = max(y - half_rail, ys[0])
        high = min(y + half_rail, ys[-1])
        canvas.box("met1", min(x_edge, outer), low, max(x_edge, outer), high)
        centre = (low + high) // 2
        pad(canvas, "met1", x, centre, VIA1_PAD)
        canvas.square("via", x, centre, rule("via_size"))
        pad(canvas, "met2", x, centre, VIA1_PAD)
    canvas.box("met2", x - STRAP // 2, ys[0], x + STRAP // 2, ys[-1])


def build(name, array: params.BitcellArray, kit="sky130A"):
    canvas = Canvas(name, kit)
    unit = canvas.child("bitcell_unit")
    p = bitcell.draw(unit, array.cell)

    spots = place(array, p)
    for x, y, mirrored in spots.values():
        trans = db.Trans(db.Trans.M0, x, y) if mirrored else db.Trans(x, y)
        canvas.cell.insert(db.CellInstArray(unit.cell.cell_index(), trans))
    canvas.cell.flatten(True)

    # rails of one net meet only through the strap, so it is drawn once a net
    half_rail = params.COLUMN.nm("rail_width") // 2
    left = -array.columns * p.half_width
    for net, side in (("VSS", -1), ("VDD", 1)):
        ys = rails(array, p)[net]
        if len(ys) > 1:
            strap(canvas, net, -side * left, side, ys, half_rail)

    # labels
    wordline_y = sum(p.wordline) // 2
    for column in range(array.columns):
        x = spots[(0, column)][0]
        canvas.label("met2", f"BL{column}", x - p.bitline_x, p.height // 2)
        canvas.label("met2", f"BLB{column}", x + p.bitline_x, p.height // 2)
    for row in range(array.rows):
        _, y, mirrored = spots[(row, 0)]
        canvas.label(params.COLUMN.wordline_layer, f"WL{row}", left + 200,
                     y - wordline_y if mirrored else y + wordline_y)
    canvas.label("met1", "VSS", 0, half_rail // 2)
    canvas.label("met1", "VDD", 0, p.height)
    return canvas
