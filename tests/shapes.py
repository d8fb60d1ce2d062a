# ----------------------------------------------------------------------------
# shapes.py    Symmetry of drawn layers, for the tests
# ----------------------------------------------------------------------------

import klayout.db as db


def drawn_layers(canvas):
    return [layer for layer in canvas._index if not layer.endswith(".label")]


def turned(canvas):
    """180 degrees about the cell's centre."""
    centre = canvas.cell.bbox().center()
    return db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)


def flipped(canvas):
    """Mirror image about the cell's vertical axis."""
    return db.Trans(db.Trans.M90, 2 * canvas.cell.bbox().center().x, 0)


def difference(canvas, trans, outside=None):
    """Each drawn layer's XOR with its image, and the box outside which
    it is taken, if any."""
    found = {}
    for layer in drawn_layers(canvas):
        shapes = canvas.region(layer)
        xor = shapes ^ shapes.transformed(trans)
        if outside is not None:
            xor -= db.Region(db.Box(*outside))
        if not xor.is_empty():
            found[layer] = xor
    return found
