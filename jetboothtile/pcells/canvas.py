"""Drawing canvas"""

import klayout.db as db

from ..tech import LAYERS, dbu


class Canvas:
    """Boxes, labels and layer lookup on one cell, with an optional mirror in y."""

    def __init__(self, layout, cell, mirror_height=None):
        self.layout = layout
        self.cell = cell
        self.mirror_height = mirror_height

    def layer(self, name):
        if name not in LAYERS:
            raise ValueError(f"unknown layer {name!r}")
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def mirrored(self, height):
        return Canvas(self.layout, self.cell, height)

    def _y(self, y):
        return y if self.mirror_height is None else self.mirror_height - y

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self._y(y1), self._y(y2)
        lo_x, hi_x = sorted((x1, x2))
        lo_y, hi_y = sorted((y1, y2))
        if hi_x - lo_x <= 0 or hi_y - lo_y <= 0:
            raise ValueError(f"empty box on {layer}: {x1} {y1} {x2} {y2}")
        shape = db.Box(dbu(lo_x), dbu(lo_y), dbu(hi_x), dbu(hi_y))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(dbu(x), dbu(self._y(y)))))
