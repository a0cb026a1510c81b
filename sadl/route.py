"""Wires, contacts, vias and labelled pins. Coordinates are in um."""

import math

import klayout.db as db


def _snap(tech, value):
    steps = round(value / tech.grid)
    if abs(steps * tech.grid - value) > 1e-6:
        raise ValueError(f"{value} um is off the {tech.grid * 1000:.0f} nm drawing grid")
    return steps * tech.grid


def rect(cell, tech, layer, left, bottom, right, top):
    left, bottom, right, top = (_snap(tech, v) for v in (left, bottom, right, top))
    if right <= left or top <= bottom:
        raise ValueError(f"empty box on {layer}: {left}, {bottom}, {right}, {top}")
    index = cell.layout().layer(*tech.layer(layer))
    box = db.DBox(left, bottom, right, top)
    cell.shapes(index).insert(box)
    return box


def join(cell, tech, layer, first, second, axis="x"):
    """A bar covering both boxes: along x over their common height, along y over their
    common width."""
    if axis == "x":
        bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
        left, right = min(first.left, second.left), max(first.right, second.right)
    else:
        left, right = max(first.left, second.left), min(first.right, second.right)
        bottom, top = min(first.bottom, second.bottom), max(first.top, second.top)
    if top <= bottom or right <= left:
        raise ValueError(f"boxes {first} and {second} do not face each other along {axis}")
    return rect(cell, tech, layer, left, bottom, right, top)


def _pad(tech, cut, enclosure, area_rule):
    side = cut + 2 * enclosure
    side = max(side, tech.rule(area_rule) ** 0.5)
    return _snap_up(tech, side)


def _snap_up(tech, value):
    return math.ceil(value / tech.grid - 1e-6) * tech.grid


def gate_contact(cell, tech, gate, side="top"):
    """Poly head, contact and Metal1 pad at one end of a gate finger.

    The pad clears the device's Metal1 stripes, which end at the Activ edge, by the Metal1
    space, so it can sit right over the finger. Returns the Metal1 pad.
    """
    cut = tech.rule("Cnt_a")
    side_len = _pad(tech, cut, max(tech.rule("Cnt_d"), tech.rule("M1_c1")), "M1_d")
    activ_edge = gate.top - tech.rule("Gat_c") if side == "top" else gate.bottom + tech.rule("Gat_c")
    gap = tech.rule("M1_b")
    centre = _snap(tech, round((gate.left + gate.right) / 2 / tech.grid) * tech.grid)
    half = side_len / 2
    if side == "top":
        bottom = activ_edge + gap
        top = bottom + side_len
    else:
        top = activ_edge - gap
        bottom = top - side_len
    rect(cell, tech, "GatPoly", centre - half, bottom, centre + half, top)

    # neck from the finger end to the head
    if side == "top" and bottom > gate.top:
        rect(cell, tech, "GatPoly", gate.left, gate.top, gate.right, bottom)
    if side == "bottom" and top < gate.bottom:
        rect(cell, tech, "GatPoly", gate.left, top, gate.right, gate.bottom)

    middle = (bottom + top) / 2
    rect(cell, tech, "Cont", centre - cut / 2, middle - cut / 2, centre + cut / 2, middle + cut / 2)
    return rect(cell, tech, "Metal1", centre - half, bottom, centre + half, top)


def via1(cell, tech, x, y):
    """Via1 at (x, y) with Metal1 and Metal2 pads. Returns the two pads."""
    cut = tech.rule("V1_a")
    lower = _pad(tech, cut, tech.rule("V1_c1"), "M1_d")
    upper = _pad(tech, cut, tech.rule("Mn_c1"), "Mn_d")
    rect(cell, tech, "Via1", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    return (rect(cell, tech, "Metal1", x - lower / 2, y - lower / 2, x + lower / 2, y + lower / 2),
            rect(cell, tech, "Metal2", x - upper / 2, y - upper / 2, x + upper / 2, y + upper / 2))


STACK = [("Metal1", "Via1", "V1_a"), ("Metal2", "Via2", "Vn_a"), ("Metal3", "Via3", "Vn_a"), ("Metal4", None, None)]


def via_stack(cell, tech, x, y, top="Metal4"):
    """Vias from Metal1 up to top at (x, y), with square pads of the least area on the metals in
    between. Metal1 and the top metal are the caller's."""
    names = [metal for metal, _, _ in STACK]
    if top not in names[1:]:
        raise ValueError(f"a via stack reaches Metal2 to Metal4, not {top}")
    pad = _snap_up(tech, tech.rule("Mn_d") ** 0.5)
    for metal, via, rule in STACK[:names.index(top)]:
        if metal != "Metal1":
            rect(cell, tech, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        cut = tech.rule(rule)
        rect(cell, tech, via, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)


def pin(cell, tech, metal, box, name):
    """Pin shape and text label over drawn metal, in the cell given (the top cell)."""
    rect(cell, tech, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    index = cell.layout().layer(*tech.layer(f"{metal}.text"))
    cell.shapes(index).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


def fill_area(cell, tech, box, metal="Metal1", rule="M1_d", grow="down"):
    """Lengthens a metal box down or up until it meets the minimum area. Returns the new box."""
    if grow not in ("down", "up"):
        raise ValueError(f"fill_area grows down or up, not {grow}")
    area = tech.rule(rule)
    if box.width() * box.height() >= area - 1e-9:
        return box
    extra = _snap_up(tech, area / box.width()) - box.height()
    bottom, top = (box.bottom - extra, box.top) if grow == "down" else (box.bottom, box.top + extra)
    return rect(cell, tech, metal, box.left, bottom, box.right, top)
