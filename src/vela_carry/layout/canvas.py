# ============================================================================
# canvas.py    Drawing primitives on klayout.db in micrometres
# ============================================================================

import klayout.db as db

from vela_carry import kit


class Canvas:

    def __init__(self, name, kit_paths=None):
        self.kit = kit_paths or kit.paths()
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / kit.DBU_PER_UM
        self.cell = self.layout.create_cell(name)
        self.rules = kit.rules(self.kit.root)
        self.indexes = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*kit.layer(name, purpose, self.kit))
        return self.indexes[key]

    def dbu(self, value):
        return int(round(value * kit.DBU_PER_UM))

    def box(self, layer, x1, y1, x2, y2, purpose="drawing"):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        shape = db.Box(self.dbu(left), self.dbu(bottom), self.dbu(right), self.dbu(top))
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise ValueError(f"empty {layer} box at {x1}, {y1}, {x2}, {y2}")
        self.cell.shapes(self.index(layer, purpose)).insert(shape)
        return (left, bottom, right, top)

    def text(self, layer, purpose, name, x, y, size=0.2):
        label = db.Text(name, db.Trans(self.dbu(x), self.dbu(y)))
        label.size = self.dbu(size)
        label.halign = db.HAlign.HAlignCenter
        label.valign = db.VAlign.VAlignCenter
        self.cell.shapes(self.index(layer, purpose)).insert(label)

    def contact(self, x, y):
        half = self.rules["Cnt.a"] / 2
        return self.box("Cont", x - half, y - half, x + half, y + half)

    def region(self, layer, purpose="drawing"):
        return db.Region(self.cell.shapes(self.index(layer, purpose))).merged()

    def write(self, path):
        self.layout.write(str(path))
