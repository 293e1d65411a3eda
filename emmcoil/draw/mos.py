# Multi-finger sg13_lv_nmos

from . import layers
from .drawing import WIDEST, Drawing, SizeError, count, size, snap, snap_down, snap_up, spread
from .tap import least_side, tie

MODEL = "sg13_lv_nmos"
ENDS = ("top", "both")
TIES = (True, False, "ring")
TIE = "tie"  # a substrate tie within a row, between two units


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
    point breaks the diffusion, as does a substrate tie (TIE) between them, which stays a run of its own."""
    result = []
    for unit in sequence:
        if unit == TIE:
            result.append(TIE)
        elif result and result[-1] != TIE and result[-1][-1] == ("S", None) and unit[0] == ("S", None):
            result[-1].extend(unit[1:])
        else:
            result.append(list(unit))
    return result


def _tie_gap(rule):
    """Space from N+Activ of the row to the Activ of a substrate tie within it: pSD clears the N+Activ by pSD.d
    and encloses the tie's Activ by pSD.c."""
    return snap_up(max(rule["diffusion_space"], rule["implant_active"] + rule["implant"]))


def _stretch(sequence, first, last, l, rule, margins):
    """Length in um from the tie at boundary `first` to the tie at boundary `last` (boundary k lies before unit k;
    boundary 0 is the left side tie and len(sequence) the right one), with the units between placed as `_place`
    places them. `margins` are the spaces from the row's first and last Activ to the side ties."""
    gap = _tie_gap(rule)
    actives = _place(islands(sequence[first:last]), l, rule, 0.0)[2]
    return ((margins[0] if first == 0 else gap) + actives[-1][1] - actives[0][0]
            + (margins[1] if last == len(sequence) else gap))


def _greedy(sequence, l, rule, margins, reach):
    """Boundaries at which ties go, taken from the left so that each stretch holds as many units as fit in
    2 * reach."""
    result, first = [], 0
    while True:
        last = first + 1
        if _stretch(sequence, first, last, l, rule, margins) > 2 * reach:
            raise SizeError(f"one unit of the row is longer than twice the latch-up reach of {reach:g} um")
        while last < len(sequence) and _stretch(sequence, first, last + 1, l, rule, margins) <= 2 * reach:
            last += 1
        if last == len(sequence):
            return result
        result.append(last)
        first = last


def tie_breaks(sequence, l, rule, margins, reach):
    """Boundaries between units (see `_stretch`) at which substrate ties go into the row, so that no part of its
    N+Activ lies further than `reach` um from a tie, side ties included.

    Ties are taken from the left for the left half of the row and from the right for the right half, so that
    they lie symmetrically about the centre of a symmetric row; where the middle stretch is still too long,
    ties go at the centre (on both sides of a middle unit). Returns an empty list for a row that its side ties
    reach.
    """
    number = len(sequence)
    if _stretch(sequence, 0, number, l, rule, margins) <= 2 * reach:
        return []
    reverse = [unit[::-1] for unit in reversed(sequence)]
    left = [k for k in _greedy(sequence, l, rule, margins, reach) if 2 * k < number]
    right = [number - k for k in _greedy(reverse, l, rule, margins[::-1], reach) if 2 * (number - k) > number]
    inner = (left[-1] if left else 0, right[0] if right else number)
    middle = []
    if _stretch(sequence, *inner, l, rule, margins) > 2 * reach:
        middle = sorted({number // 2, (number + 1) // 2})
    breaks = sorted(set(left + middle + right))
    edges = [0] + breaks + [number]
    for first, last in zip(edges, edges[1:]):
        if _stretch(sequence, first, last, l, rule, margins) > 2 * reach:
            raise SizeError(f"no placement of substrate ties reaches every part of the row within {reach:g} um")
    return breaks


def row(drawing, sequence, w, l, ends="top", ties=True, bus=0.5):
    """Draw a row of fingers, each of width w and length l, from units (see `units` and `dummy`).

    Every finger of a device has its gate on one GatPoly bar above the row (and one below it for
    ends="both"), contacted at both ends of the bar, where a Metal1 strip runs down each side of the row.
    Source straps run up over the bar to the source bus, and each device's drain straps run down to its
    own drain bus. The bus of a device whose drains lie inside another's span is drawn closer to the row.
    A dummy finger (None) has its gate contacted below the row and joined to its source straps.
    With ties, where the side ties leave a part of the row's N+Activ further than the kit's LU.b distance
    away, substrate ties also stand within the row between units (see `tie_breaks`), each a break in the
    diffusion, and a Metal2 strip across the row joins them to the side ties.
    Returns ports G, S, B (unless ties is False) and D:owner, each (layer, box) in um.
    """
    rule = _rules()
    cut, column, strap, space = rule["cut"], rule["column"], rule["strap"], rule["metal_space"]
    has_dummy = any(item is None for unit in sequence for item in unit)

    # The rows of contacts, and the span of the source and drain straps within the row
    rows = spread(0.0, w, cut, rule["space"], rule["active"])
    low, high = rows[0] - rule["metal_end"], rows[-1] + cut + rule["metal_end"]
    # A tie within the row is as wide as a tie's contact needs, and wider where the row is too narrow for the
    # least Activ area of its diffusion or the least area of its Metal1
    tie_width = max(least_side(), snap_up(layers.rule("Act_d") / w), snap_up(layers.rule("M1_d") / (high - low)))

    # Place columns and fingers along x, then substrate ties within the row where the side ties do not reach
    columns, fingers, actives, inner_ties = _place(islands(sequence), l, rule, tie_width)
    if ties:
        inner, outer = _sides(rule, columns, fingers, actives, l)
        margins = (actives[0][0] - inner, outer - actives[-1][1])
        breaks = tie_breaks(sequence, l, rule, margins, layers.rule("LU_b"))
        if breaks:
            sequence = [part for index, unit in enumerate(sequence) for part in
                        ([TIE, unit] if index in breaks else [unit])]
            columns, fingers, actives, inner_ties = _place(islands(sequence), l, rule, tie_width)
    for left, right in actives:
        drawing.add("Activ", (left, 0.0, right, w))

    # Contact the source and drain columns
    for centre, _, _ in columns:
        for y in rows:
            drawing.add("Cont", (centre - cut / 2, y, centre + cut / 2, y + cut))

    # Draw the gate bars and their side strips
    lift = max(rule["endcap"] + (rule["poly_space"] if has_dummy else 0.0),
               rule["to_active"] - rule["poly"], rule["poly_active"])
    top_bar = (w + lift, w + lift + rule["bar"])
    bottom_bar = (-lift - rule["bar"], -lift) if ends == "both" else None
    gate_left, gate_right, bar_x = _frame(rule, columns)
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
        ports["B"] = ("Metal1", _ties(drawing, rule, ties, _sides(rule, columns, fingers, actives, l),
                                      inner_ties, w, (low, high), (lowest, source_bus[3])))
    return ports


def _place(runs, l, rule, width):
    """Columns (centre, kind, owner), fingers (left edge, owner), the Activ spans of the runs and those of the
    ties within the row, each `width` um wide, along x from 0."""
    column, gap = rule["column"], _tie_gap(rule)
    columns, fingers, actives, ties = [], [], [], []
    x, after_run = 0.0, False
    for run in runs:
        if run == TIE:
            x += gap
            ties.append((x, x + width))
            x += width + gap
            after_run = False
            continue
        if after_run:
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
        after_run = True
    return columns, fingers, actives, ties


def _frame(rule, columns):
    """The gate's Metal1 side strips and the x span of its GatPoly bars."""
    strap, space = rule["strap"], rule["metal_space"]
    first, last = columns[0][0] - strap / 2, columns[-1][0] + strap / 2
    gate_left = (first - space - strap, first - space)
    gate_right = (last + space, last + space + strap)
    bar_x = (gate_left[0] - rule["poly"], gate_right[1] + rule["poly"])
    return gate_left, gate_right, bar_x


def _sides(rule, columns, fingers, actives, l):
    """The inner edges (left, right) of the side ties' Activ, clear of the gate strips, the bars, the row's
    N+Activ and its gates."""
    gate_left, gate_right, bar_x = _frame(rule, columns)
    gates = (fingers[0][0], fingers[-1][0] + l)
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
    return snap_down(inner), snap_up(outer)


def _strap_ties(drawing, boxes, span):
    """Join the ties within the row to the side ties by a Metal2 strip across the middle of `span`, the height of
    the row's contacts, with a Via1 on each tie's Metal1."""
    cut = layers.rule("V1_a")
    height = snap_up(cut + 2 * layers.rule("Vn_c1"))
    middle = snap((span[0] + span[1]) / 2)
    for x1, _, x2, _ in boxes:
        centre = snap((x1 + x2) / 2)
        drawing.add("Via1", (centre - cut / 2, middle - cut / 2, centre + cut / 2, middle + cut / 2))
    drawing.add("Metal2", (boxes[0][0], middle - height / 2, boxes[-1][2], middle + height / 2))


def _ties(drawing, rule, ties, sides, inner_ties, w, straps, span):
    """Substrate ties left and right of the row, or a ring around it, and the ties within the row (with Metal1
    over `straps`, the span of the source straps within the row), which a Metal2 strip joins to the side ties;
    returns the Metal1 box of the left or bottom tie."""
    width = least_side()
    inner, outer = sides
    bottom, top = span
    # A tie within the row has contacts down the row's height, and Metal1 only as high as the source straps,
    # which keep clear of the drain bus.
    within = [tie(drawing, (left, 0.0, right, w), metal=(left, straps[0], right, straps[1]))
              for left, right in inner_ties]
    if ties == "ring":
        bottom -= rule["metal_space"] + width
        top += rule["metal_space"] + width
    left = (inner - width, bottom, inner, top)
    right = (outer, bottom, outer + width, top)
    if within:
        _strap_ties(drawing, [left] + within + [right], straps)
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
    a substrate tie of the caller's must lie within the reach of rule LU.b. A row longer than the side
    ties reach under LU.b (about 40 um) also has ties within it, joined to the side ties by a Metal2 strip
    across the row at the height of its contacts, which a caller's Metal2 must not cross. Returns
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
