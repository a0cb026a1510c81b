"""Drawing helpers shared by the hand-drawn cells of dac8 (switch_layout.py, bias_layout.py):
shapes snapped to the drawing grid, lines and vias of the project's track width."""

from dataclasses import dataclass

import klayout.db as db

from sadl import primitives

TRACK = 0.2
LINE_END = 0.15


class LayoutError(ValueError):
    pass


@dataclass
class Mos:
    """A placed PCell: Activ, stripes left to right and gates, in the cell's frame."""

    activ: db.DBox
    stripes: list
    gates: list


class CellDrawing:
    def __init__(self, cell, tech):
        self.cell, self.tech = cell, tech
        self.draw = primitives._Drawing(cell, tech)
        self.grid = tech.grid

    def g(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def rect(self, layer, left, bottom, right, top):
        return self.draw.rect(layer, self.g(left), self.g(bottom), self.g(right), self.g(top))

    def box(self, layer, x, y, width, height):
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x1, x2, y, width=TRACK, end=LINE_END):
        return self.draw.hbar(layer, x1, x2, y, width, end)

    def vline(self, layer, x, y1, y2, width=TRACK, end=LINE_END):
        return self.draw.vbar(layer, x, y1, y2, width, end)

    def via(self, number, x, y):
        cut = self.tech.rule("V1_a" if number == 1 else "Vn_a")
        self.box(f"Via{number}", x, y, cut, cut)
