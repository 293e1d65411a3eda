# Multi-finger sg13_lv_nmos

from . import layers
from .drawing import WIDEST, Drawing, SizeError, count, size, snap, snap_down, snap_up, spread
from .tap import least_side, tie

MODEL = "sg13_lv_nmos"
ENDS = ("top", "both")
TIES = (True, False, "ring")


def _rules():
    rule = layers.rule
    cut = rule("Cnt_a")
    return {
        "cut": cut, "space": rule("Cnt_b"), "active": rule("Cnt_c"), "poly": rule("Cnt_d"),
        "to_gate": rule("Cnt_f"), "to_active": rule("Cnt_e"), "endcap": rule("Gat_c"),
        "poly_space": rule("Gat_b"), "poly_active": rule("Gat_d"), "diffusion_space": rule("Act_b"),
        "metal_end": rule("M1_c1"), "metal_space": max(rule("M1_b"), rule("M1_e")),
        "strap": max(rule("M1_a"), cut + 2 * rule("M1_c")), "column": cut + 2 * rule("Cnt_f"),
        "implant": rule("pSD_c"), "implant_active": rule("pSD_d"), "implant_gate": rule("pSD_j"),
        "bar": cut + 2 * rule("Cnt_d"),
    }


def least_width():
    """Narrowest finger that holds a contact in its source and drain."""
    return layers.rule("Cnt_a") + 2 * layers.rule("Cnt_c")


def greatest():
    """Most fingers of one device, and its widest and longest finger in um, from the kit's device table.

    The table's nmos_maxW is read as the width of one finger, which is what w names here.
    """
    return int(layers.device("nmos_maxNG")), layers.device("nmos_maxW"), layers.device("nmos_maxL")


def units(owner, fingers):
    """Fingers of one device in pairs that share a drain, then any unpaired finger with its drain on the right.

    A unit is a list of columns (("S", None) or ("D", owner)) and fingers (owner) from left to right.
    """
    pair = [("S", None), owner, ("D", owner), owner, ("S", None)]
    result = [list(pair) for _ in range(fingers // 2)]
    if fingers % 2:
        result.append([("S", None), owner, ("D", owner)])
    return result


def dummy():
    return [("S", None), None, ("S", None)]


def islands(sequence):
    """Join units into runs of shared diffusion. Units meet on a common source column, and a drain at a meeting
    point breaks the diffusion."""
    result = []
    for unit in sequence:
        if result and result[-1][-1] == ("S", None) and unit[0] == ("S", None):
            result[-1].extend(unit[1:])
        else:
            result.append(list(unit))
    return result


def row(drawing, sequence, w, l, ends="top", ties=True, bus=0.5):
    """Draw a row of fingers, each of width w and length l, from units (see `units` and `dummy`).

    Every finger of a device has its gate on one GatPoly bar above the row (and one below it for
    ends="both"), contacted at both ends of the bar, where a Metal1 strip runs down each side of the row.
    Source straps run up over the bar to the source bus, and each device's drain straps run down to its
    own drain bus. The bus of a device whose drains lie inside another's span is drawn closer to the row.
    A dummy finger (None) has its gate contacted below the row and joined to its source straps.
    Returns ports G, S, B (unless ties is False) and D:owner, each (layer, box) in um.
    """
    rule = _rules()
    cut, column, strap, space = rule["cut"], rule["column"], rule["strap"], rule["metal_space"]
    runs = islands(sequence)
    has_dummy = any(item is None for unit in sequence for item in unit)

    # Place columns and fingers along x
    columns, fingers, actives = [], [], []
    x = 0.0
    for number, run in enumerate(runs):
        if number:
            x += rule["diffusion_space"]
        left = x
        for item in run:
            if isinstance(item, tuple):
                columns.append((x + column / 2, *item))
                x += column
            else:
                fingers.append((x, item))
                x += l
        actives.append((left, x))
    for left, right in actives:
        drawing.add("Activ", (left, 0.0, right, w))

    # Contact the source and drain columns
    rows = spread(0.0, w, cut, rule["space"], rule["active"])
    low, high = rows[0] - rule["metal_end"], rows[-1] + cut + rule["metal_end"]
    for centre, _, _ in columns:
        for y in rows:
            drawing.add("Cont", (centre - cut / 2, y, centre + cut / 2, y + cut))

    # Draw the gate bars and their side strips
    lift = max(rule["endcap"] + (rule["poly_space"] if has_dummy else 0.0),
               rule["to_active"] - rule["poly"], rule["poly_active"])
    top_bar = (w + lift, w + lift + rule["bar"])
    bottom_bar = (-lift - rule["bar"], -lift) if ends == "both" else None
    first, last = columns[0][0] - strap / 2, columns[-1][0] + strap / 2
    gate_inner = (first - space, last + space)
    gate_left = (gate_inner[0] - strap, gate_inner[0])
    gate_right = (gate_inner[1], gate_inner[1] + strap)
    bar_x = (gate_left[0] - rule["poly"], gate_right[1] + rule["poly"])
    for bar in filter(None, (top_bar, bottom_bar)):
        drawing.add("GatPoly", (bar_x[0], bar[0], bar_x[1], bar[1]))
        for side in (gate_left, gate_right):
            middle = snap((side[0] + side[1]) / 2)
            drawing.add("Cont", (middle - cut / 2, bar[0] + rule["poly"], middle + cut / 2, bar[1] - rule["poly"]))
    gate_top = top_bar[1] - rule["poly"] + rule["metal_end"]
    gate_bottom = bottom_bar[0] + rule["poly"] - rule["metal_end"] if bottom_bar else 0.0
    for side in (gate_left, gate_right):
        drawing.add("Metal1", (side[0], gate_bottom, side[1], gate_top))

    # Draw the fingers
    head_top = -max(rule["to_active"] - rule["poly"], rule["poly_active"])
    head_cut = (head_top - rule["poly"] - cut, head_top - rule["poly"])
    for left, owner in fingers:
        if owner is None:
            cut_left = snap_down(left + l / 2 - cut / 2)
            drawing.add("GatPoly", (left, head_top, left + l, w + rule["endcap"]))
            drawing.add("GatPoly", (min(left, cut_left - rule["poly"]), head_cut[0] - rule["poly"],
                                    max(left + l, cut_left + cut + rule["poly"]), head_top))
            drawing.add("Cont", (cut_left, head_cut[0], cut_left + cut, head_cut[1]))
            # Join the dummy's gate to the source straps on either side.
            drawing.add("Metal1", (left - column / 2 - strap / 2, head_cut[0], left + l + column / 2 + strap / 2,
                                   head_cut[1]))
        else:
            bottom = bottom_bar[1] if bottom_bar else -rule["endcap"]
            drawing.add("GatPoly", (left, bottom, left + l, top_bar[0]))

    # Join the sources above the top bar
    sources = [centre for centre, kind, _ in columns if kind == "S"]
    source_bus = (sources[0] - strap / 2, top_bar[1], sources[-1] + strap / 2, top_bar[1] + bus)
    drawing.add("Metal1", source_bus)
    for left, owner in fingers:
        if owner is None:
            for centre in (left - column / 2, left + l + column / 2):
                drawing.add("Metal1", (centre - strap / 2, head_cut[0], centre + strap / 2, low))
    for centre in sources:
        drawing.add("Metal1", (centre - strap / 2, low, centre + strap / 2, source_bus[3]))

    # Bus each device's drains below the row, inner spans first
    owners = []
    for _, kind, owner in columns:
        if kind == "D" and owner not in owners:
            owners.append(owner)
    spans = {owner: [centre for centre, kind, who in columns if kind == "D" and who == owner] for owner in owners}
    owners.sort(key=lambda owner: spans[owner][-1] - spans[owner][0])
    top = (bottom_bar[0] if bottom_bar else low - space)
    ports = {}
    for owner in owners:
        drains = spans[owner]
        box = (drains[0] - strap / 2, top - bus, drains[-1] + strap / 2, top)
        drawing.add("Metal1", box)
        for centre in drains:
            drawing.add("Metal1", (centre - strap / 2, top - bus, centre + strap / 2, high))
        ports[f"D:{owner}"] = ("Metal1", box)
        top -= bus + space
    lowest = top + space

    ports["G"] = ("Metal1", (gate_left[0], gate_bottom, gate_left[1], gate_top))
    ports["S"] = ("Metal1", source_bus)
    if ties:
        gates = (fingers[0][0], fingers[-1][0] + l)
        ports["B"] = ("Metal1", _ties(drawing, rule, ties, gates, actives, bar_x, gate_left, gate_right,
                                      (lowest, source_bus[3])))
    return ports


def _ties(drawing, rule, ties, gates, actives, bar_x, gate_left, gate_right, span):
    """Substrate ties left and right of the row, or a ring around it; returns the Metal1 box of the left or
    bottom tie."""
    width = least_side()
    reach = rule["implant"]
    inner = min(gate_left[0] - rule["metal_space"],
                bar_x[0] - max(rule["poly_active"], rule["to_gate"] - rule["active"]),
                gate_left[0] + (rule["strap"] - rule["cut"]) / 2 - rule["to_active"],
                actives[0][0] - rule["implant_active"] - reach,
                gates[0] - rule["implant_gate"] - reach)
    outer = max(gate_right[1] + rule["metal_space"],
                bar_x[1] + max(rule["poly_active"], rule["to_gate"] - rule["active"]),
                gate_right[1] - (rule["strap"] - rule["cut"]) / 2 + rule["to_active"],
                actives[-1][1] + rule["implant_active"] + reach,
                gates[1] + rule["implant_gate"] + reach)
    inner, outer = snap_down(inner), snap_up(outer)
    bottom, top = span
    if ties == "ring":
        bottom -= rule["metal_space"] + width
        top += rule["metal_space"] + width
    left = (inner - width, bottom, inner, top)
    right = (outer, bottom, outer + width, top)
    if ties != "ring":
        tie(drawing, right)
        return tie(drawing, left)
    lower = (left[0], bottom, right[2], bottom + width)
    upper = (left[0], top - width, right[2], top)
    tie(drawing, upper)
    ring = tie(drawing, lower)
    # Keep the side contacts a contact space clear of the top and bottom rows.
    clear = layers.rule("Cnt_b") - layers.rule("Cnt_c")
    for side in (left, right):
        tie(drawing, side, (side[0], bottom + width + clear - rule["active"], side[2],
                            top - width - clear + rule["active"]))
    return ring


def draw(cell, fingers=2, w=4.0, l=0.13, ends="top", ties=True, bus=0.5, origin=(0.0, 0.0)):
    """Draw an sg13_lv_nmos of `fingers` fingers, each w by l um, with its lower left corner at origin.

    Source and drain alternate along the row and share their diffusions. The gate is contacted at both
    ends of a GatPoly bar across the top of the fingers, and with ends="both" of a second bar across the
    bottom, where the side strips join both bars in Metal1. The source bus lies above the top bar and the
    drain bus below the row, so the drain straps cross the bottom bar when ends="both". Ties are p+
    substrate ties on both sides (True), a ring around the device ("ring") or none (False), in which case
    a substrate tie of the caller's must lie within the reach of rule LU.b. Returns
    {"G", "S", "D", "B"} as (layer, box) in um on Metal1; B is left out without ties, and a ring
    encloses the other ports in Metal1.

    Sizes run from one finger of least_width() by Gat.a to the kit's greatest() and a bus of at most
    WIDEST um; a size outside raises SizeError.
    """
    most, widest, longest = greatest()
    fingers = count("fingers", fingers, 1, most)
    w = size("w", w, least_width(), widest)
    l = size("l", l, layers.rule("Gat_a"), longest)
    bus = size("bus", bus, layers.rule("M1_a"), WIDEST)
    if ends not in ENDS:
        raise SizeError(f"ends must be one of {', '.join(ENDS)}, not {ends!r}")
    if ties not in TIES:
        raise SizeError(f"ties must be True, False or 'ring', not {ties!r}")

    drawing = Drawing()
    ports = row(drawing, units("M", fingers), w, l, ends, ties, bus)
    ports["D"] = ports.pop("D:M")
    return drawing.place(cell, origin, ports)
