# Substrate and well ties

from . import layers
from .drawing import LONGEST, WIDEST, Drawing, SizeError, contacts, size, snap, snap_up

KINDS = ("ptap1", "ntap1")
LABELS = {"ptap1": "sub!", "ntap1": "well"}


def least_side():
    """Narrowest side of a tie that holds a contact."""
    return layers.rule("Cnt_a") + 2 * layers.rule("Cnt_c")


def tie(drawing, box, cuts=None, metal=None):
    """p+ Activ under pSD over a box, contacts in `cuts` and Metal1 over `metal` (both the whole box by default).

    Returns the Metal1 box. By default the metal covers the Activ, which encloses every contact by more than
    the Metal1 endcap; a caller's `metal` must enclose the contacts itself.
    """
    enclosure = layers.rule("pSD_c")
    drawing.add("Activ", box)
    drawing.add("pSD", (box[0] - enclosure, box[1] - enclosure, box[2] + enclosure, box[3] + enclosure))
    contacts(drawing, box if cuts is None else cuts, layers.rule("Cnt_c"))
    return drawing.add("Metal1", box if metal is None else metal)


def draw(cell, kind="ptap1", width=1.0, length=1.0, origin=(0.0, 0.0)):
    """Draw a ptap1 (substrate) or ntap1 (NWell) tie whose Activ is width by length um.

    The device is marked for the kit's LVS deck: a ptap1 under Substrate with the label sub!, an ntap1 in
    NWell with the label well. Returns {"TIE": ("Metal1", box)}.

    Each side runs from least_side() to LONGEST um, one side at most WIDEST um (a strip), with at least the
    Activ area Act.d; a size outside raises SizeError.
    """
    if kind not in KINDS:
        raise SizeError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    least = least_side()
    width = size("width", width, least, LONGEST)
    length = size("length", length, least, LONGEST)
    if min(width, length) > WIDEST + 1e-9:
        raise SizeError(f"a {width:g} by {length:g} um tie is wider than {WIDEST:g} um both ways; draw a strip")
    if width * length < layers.rule("Act_d") - 1e-9:
        raise SizeError(f"a {width:g} by {length:g} um tie is under the least Activ area of "
                        f"{layers.rule('Act_d'):g} um2")

    drawing = Drawing()
    box = (0.0, 0.0, width, length)
    middle = (snap(width / 2), snap(length / 2))
    if kind == "ptap1":
        metal = tie(drawing, box)
        drawing.add("Substrate", box)
    else:
        drawing.add("Activ", box)
        contacts(drawing, box, layers.rule("Cnt_c"))
        metal = drawing.add("Metal1", box)
        # Keep the well at least its least width around a small tie.
        margin = max(layers.rule("NW_e"), snap_up((layers.rule("NW_a") - min(width, length)) / 2))
        drawing.add("NWell", (-margin, -margin, width + margin, length + margin))
    drawing.label("TEXT", LABELS[kind], middle)
    return drawing.place(cell, origin, {"TIE": ("Metal1", metal)})
