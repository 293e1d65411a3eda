# Current mirror row of sg13_lv_nmos fingers

from . import layers, mos
from .drawing import WIDEST, Drawing, SizeError, count, size


def sequence(n_ref, n_out, dummies):
    """Units of the row from left to right: dummies, half the output fingers, the reference fingers, the rest of
    the output fingers, dummies. Unpaired output fingers turn their drains toward the centre."""
    left = n_out // 2
    ends = [mos.dummy() for _ in range(dummies)]
    return (ends + mos.units("OUT", left) + mos.units("REF", n_ref)
            + mirrored(mos.units("OUT", n_out - left)) + ends)


def mirrored(units):
    return [unit[::-1] for unit in reversed(units)]


def order(n_ref, n_out, dummies=1):
    """The owner of each finger from left to right (None for a dummy)."""
    return [item for unit in sequence(n_ref, n_out, dummies) for item in unit if not isinstance(item, tuple)]


def draw(cell, n_ref=2, n_out=4, w=2.0, l=0.5, dummies=1, ties=True, bus=0.5, origin=(0.0, 0.0)):
    """Draw a mirror of two sg13_lv_nmos, a reference of n_ref fingers and an output of n_out fingers, each
    finger w by l um, in one row that shares the gate and the source.

    The reference fingers lie at the centre and the output fingers are split between both sides of them,
    with `dummies` dummy fingers at each end whose gate, source and drain are all on the source net.
    Fingers of one device pair up on a shared drain, and an unpaired finger's drain ends its diffusion, so
    the row breaks there. With an even n_out the order of fingers is symmetric about the centre, and so are
    the breaks and the fingers' places, so both devices share a centroid, unless n_ref is odd while
    n_out / 2 is even. The unpaired reference finger then ends the reference group with a break on its
    right only, which moves every finger right of it by one diffusion space. With an odd n_out the right
    side has one output finger more.

    The source bus is above the row, the reference drain bus below it and the output drain bus below
    that. Where output fingers lie on both sides of the reference, D_OUT closes D_REF in on Metal1, so
    D_REF must then be reached from Metal2. With ties, a row longer than the side ties reach under LU.b
    also has ties within it, placed symmetrically about the centre of a symmetric row and joined by a
    Metal2 strip across the row (see mos.row). Returns {"G", "S", "D_REF", "D_OUT", "B"} as (layer, box) in
    um on Metal1; B is left out without ties, and a ring encloses the other ports in Metal1.

    Each device takes 1 to mos.greatest() fingers, and so do the dummies of both ends together; w, l and bus
    are bounded as in mos.draw. A size outside raises SizeError.
    """
    most, widest, longest = mos.greatest()
    n_ref = count("n_ref", n_ref, 1, most)
    n_out = count("n_out", n_out, 1, most)
    dummies = count("dummies", dummies, 1, most // 2)
    w = size("w", w, mos.least_width(), widest)
    l = size("l", l, layers.rule("Gat_a"), longest)
    bus = size("bus", bus, layers.rule("M1_a"), WIDEST)
    if ties not in mos.TIES:
        raise SizeError(f"ties must be True, False or 'ring', not {ties!r}")

    drawing = Drawing()
    ports = mos.row(drawing, sequence(n_ref, n_out, dummies), w, l, "top", ties, bus)
    ports["D_REF"] = ports.pop("D:REF")
    ports["D_OUT"] = ports.pop("D:OUT")
    return drawing.place(cell, origin, ports)
