# ----------------------------------------------------------------------------
# canvas.py    Boxes and labels on a klayout.db cell
# ----------------------------------------------------------------------------

import klayout.db as db

from severn import tech


class OffGrid(ValueError):
    pass


class Canvas:
    def __init__(self, name, kit="sky130A"):
        self.tech = tech.load(kit)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def index(self, name):
        if name not in self._index:
            layer, datatype = self.tech.layer(name)
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def box(self, layer, x1, y1, x2, y2):
        for v in (x1, y1, x2, y2):
            if v % tech.GRID:
                raise OffGrid(f"{layer} box ({x1}, {y1}, {x2}, {y2}) is off the {tech.GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{layer} box ({x1}, {y1}, {x2}, {y2}) is empty")
        self.cell.shapes(self.index(layer)).insert(db.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def square(self, layer, x, y, size):
        half = size // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        if x % tech.GRID or y % tech.GRID:
            raise OffGrid(f"label {text} at ({x}, {y}) is off the grid")
        self.cell.shapes(self.index(metal + ".label")).insert(db.Text(text, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def bbox(self, layers=None):
        box = db.Box()
        for name in layers or self._index:
            if name.endswith(".label"):
                continue
            box += self.region(name).bbox()
        return box

    def write(self, path):
        self.layout.write(str(path))

    def child(self, name):
        """Another cell of the same layout, drawn on with the same calls."""
        other = Canvas.__new__(Canvas)
        other.tech, other.layout, other._index = self.tech, self.layout, self._index
        other.cell = self.layout.create_cell(name)
        return other
