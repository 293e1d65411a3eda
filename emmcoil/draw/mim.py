# MIM capacitor (cap_cmim)

from . import layers
from .drawing import Drawing, SizeError, size, snap, spread

MODEL = "cap_cmim"


def limits():
    """Least side, least area and greatest area of one MIM in um and um2."""
    return layers.rule("Mim_a"), layers.rule("Mim_f"), layers.rule("Mim_g")


def draw(cell, w=10.0, l=10.0, origin=(0.0, 0.0)):
    """Draw a cap_cmim whose MIM is w by l um, with the lower left corner of its Metal5 at origin.

    The bottom plate is Metal5 around the MIM, the top plate TopMetal1 over an array of Vmim cuts inside
    it. Returns {"PLUS": ("TopMetal1", box), "MINUS": ("Metal5", box)} in um.
    """
    side, least, greatest = limits()
    w = size("w", w, side)
    l = size("l", l, side)
    area = w * l
    if area < least - 1e-9:
        raise SizeError(f"a {w:g} by {l:g} um MIM is under the least area of {least:g} um2")
    if area > greatest + 1e-9:
        raise SizeError(f"a {w:g} by {l:g} um MIM ({area:g} um2) is over the greatest area of {greatest:g} um2")

    drawing = Drawing()
    drawing.add("MIM", (0.0, 0.0, w, l))
    margin = layers.rule("Mim_c")
    bottom = drawing.add("Metal5", (-margin, -margin, w + margin, l + margin))

    # Fill the MIM with cuts at its enclosure
    cut, space, inset = layers.rule("TV1_a"), layers.rule("TV1_b"), layers.rule("Mim_d")
    columns = spread(0.0, w, cut, space, inset)
    rows = spread(0.0, l, cut, space, inset)
    if not columns or not rows:
        raise SizeError(f"a {w:g} by {l:g} um MIM holds no Vmim cut")
    for x in columns:
        for y in rows:
            drawing.add("Vmim", (x, y, x + cut, y + cut))

    # Centre the top plate over the cuts
    enclosure, least_width = layers.rule("TV1_d"), layers.rule("TM1_a")
    plate = []
    for first, last, extent in ((columns[0], columns[-1] + cut, w), (rows[0], rows[-1] + cut, l)):
        low, high = first - enclosure, last + enclosure
        if high - low < least_width:
            middle = snap(extent / 2)
            low, high = middle - least_width / 2, middle + least_width / 2
        plate += [low, high]
    top = drawing.add("TopMetal1", (plate[0], plate[2], plate[1], plate[3]))
    return drawing.place(cell, origin, {"PLUS": ("TopMetal1", top), "MINUS": ("Metal5", bottom)})
