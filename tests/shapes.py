# ----------------------------------------------------------------------------
# shapes.py    Symmetry and labels of drawn layers, for the tests
# ----------------------------------------------------------------------------

import klayout.db as db

from severn.params import COLUMN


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


def labels(canvas):
    """(layer, point) of every text, by text."""
    found = {}
    for name in canvas._index:
        if name.endswith(".label"):
            for shape in canvas.cell.shapes(canvas.index(name)).each():
                found[shape.text.string] = (name[:-len(".label")], shape.text.trans.disp)
    return found


def piece_under(canvas, layer, point):
    """The merged shape of a layer that holds a point."""
    spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    for polygon in canvas.region(layer).each():
        if not (db.Region(polygon) & spot).is_empty():
            return polygon
    return None


def bitline_is_on_its_track(canvas, x):
    """met2 covers the track from the bottom edge to the top one, and the
    ends that meet the next cell hold the track alone."""
    box = canvas.cell.bbox()
    half = COLUMN.nm("bitline_width") // 2
    metal = canvas.region("met2")
    if not (db.Region(db.Box(x - half, box.bottom, x + half, box.top)) - metal).is_empty():
        return False
    for y in (box.bottom, box.top - 10):
        end = metal & db.Region(db.Box(x - 1000, y, x + 1000, y + 10))
        if not (end ^ db.Region(db.Box(x - half, y, x + half, y + 10))).is_empty():
            return False
    return True
