# Salicide-blocked p+ poly resistor (rppd)

from . import layers
from .drawing import LONGEST, WIDEST, Drawing, SizeError, count, size, snap, snap_up, spread

MODEL = "rppd"


def least_space():
    """Closest bars: their heads' poly and their Metal1 apart."""
    return max(layers.rule("Gat_b"), layers.rule("M1_b"), layers.rule("M1_e"))


def most_bars():
    """Most bars in series: the kit's table allows an rppd at most rppd_maxB bends, read here as bars."""
    return int(layers.device("rppd_maxB"))


def bars(l, segments):
    """Body length of each bar of a resistor `l` um long in `segments` bars."""
    length = l / segments
    if abs(length / layers.GRID - round(length / layers.GRID)) > 1e-6:
        raise SizeError(f"{l:g} um does not split into {segments} bars on the {layers.GRID * 1000:g} nm grid")
    return snap(length)


def draw(cell, w=0.5, l=5.0, segments=1, space=0.5, origin=(0.0, 0.0)):
    """Draw an rppd of body width w and total body length l um, as `segments` equal bars in series.

    Each bar is a straight PolyRes body under SalBlock between two contacted GatPoly heads, and
    neighbouring bars are joined at alternate ends in Metal1, so the kit's LVS deck reads each bar as an
    rppd of w by l / segments with no bend. Bars are `space` um apart. Returns {"PLUS", "MINUS"} as
    ("Metal1", box) in um: PLUS at the bottom of the first bar, MINUS at the free end of the last.

    w runs from Rppd.a to WIDEST um, l up to LONGEST um with each bar at least Rppd.e long, segments up to
    most_bars() and space from least_space() to WIDEST um; a size outside raises SizeError.
    """
    w = size("w", w, layers.rule("Rppd_a"), WIDEST)
    l = size("l", l, None, LONGEST)
    segments = count("segments", segments, 1, most_bars())
    length = bars(l, segments)
    if length < layers.rule("Rppd_e") - 1e-9:
        raise SizeError(f"each bar must be at least {layers.rule('Rppd_e'):g} um long, not {length:g} um")
    space = size("space", space, least_space(), WIDEST)

    cut, cut_space, enclosure = layers.rule("Cnt_a"), layers.rule("Cnt_b"), layers.rule("Cnt_d")
    gap = layers.rule("Sal_e")  # SalBlock to contact, exactly
    head = gap + cut + enclosure
    end = layers.rule("M1_c1")
    pad = snap_up(max(cut + end, layers.rule("M1_d") / w))

    drawing = Drawing()
    pads = []
    for number in range(segments):
        left = number * (w + space)
        drawing.add("PolyRes", (left, 0.0, left + w, length))
        columns = spread(left, left + w, cut, cut_space, enclosure)
        ends = []
        for sign, base in ((-1, 0.0), (1, length)):
            drawing.add("GatPoly", (left, min(base, base + sign * head), left + w, max(base, base + sign * head)))
            near = base + sign * gap
            far = near + sign * cut
            for x in columns:
                drawing.add("Cont", (x, min(near, far), x + cut, max(near, far)))
            # Run the pad outward from the contacts far enough for the least Metal1 area.
            outer = near + sign * pad
            ends.append((left, min(near, outer), left + w, max(near, outer)))
        pads.append(ends)

    # Cover every bar with the blocks and the implant
    right = segments * w + (segments - 1) * space
    drawing.add("SalBlock", (-layers.rule("Sal_c"), 0.0, right + layers.rule("Sal_c"), length))
    margin = max(layers.rule("Rppd_b"), layers.rule("Rppd_d"), layers.rule("pSD_n"), layers.rule("Sal_c"))
    cover = (-margin, -head - margin, right + margin, length + head + margin)
    drawing.add("pSD", cover)
    drawing.add("EXTBlock", cover)

    # Join the bars in series at alternate ends
    for number in range(segments - 1):
        side = 1 if number % 2 == 0 else 0
        first, second = pads[number][side], pads[number + 1][side]
        drawing.add("Metal1", (first[0], first[1], second[2], first[3]))
    for ends in pads:
        for box in ends:
            drawing.add("Metal1", box)
    plus = pads[0][0]
    minus = pads[-1][1 if segments % 2 else 0]
    return drawing.place(cell, origin, {"PLUS": ("Metal1", plus), "MINUS": ("Metal1", minus)})
