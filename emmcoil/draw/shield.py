# Patterned ground shield

import dataclasses
import math

import klayout.db as db

from . import layers, via

DBU = 0.001  # um
STRIP = 1.5  # um
SLOT = 0.5  # um
WIDEST_STRIP = 3.0  # um; wider strips carry eddy currents of their own
OVERHANG = 2.0  # um past the marker
FRAME = 3.0  # um
ROWS = 3  # contact rows at a strip's end
CUT = 2.0  # um
TIE = 3.0  # um
# side: (axis of the strips' length, sign of the outer end)
QUADRANTS = {"bottom": (1, -1), "right": (0, 1), "top": (1, 1), "left": (0, -1)}
# where the frame is tied: to the guard ring, or up to the outer lead LA through a via stack
TIES = ("ring", "LA")
# A frame tied to LA at one point is stacked from Metal1 up to TopMetal1, so its own resistance stays small
STACKED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
MARGIN = 0.15  # um between the cuts of touching frame boxes


class ShieldError(ValueError):
    pass


@dataclasses.dataclass
class Shield:
    """What the shield generator draws, in um: strips tied at one end, the frame, its contacts and the tie."""

    strip: float
    slot: float
    strips: list  # (x1, y1, x2, y2, side of the frame that the strip's outer end is tied to)
    frame: list  # Metal1 boxes
    contacts: list  # Cont boxes
    contacts_per_strip: int
    box: tuple  # the inner edge of the frame
    width: float  # of the frame
    cut: tuple  # (x1, x2) of the frame's cut in its top side
    ties: list  # Metal1 boxes from the frame to the ring
    points: list  # where each tie meets the frame's centre line
    tie: str = "ring"
    ladder: dict = dataclasses.field(default_factory=dict)  # via stack boxes by layer, with the tie to LA
    layers: tuple = ("Metal1",)  # of the frame

    def record(self):
        """The part that the model reads, kept in the spiral's segment file."""
        half = self.width / 2
        line = (self.box[0] - half, self.box[1] - half, self.box[2] + half, self.box[3] + half)
        return {"layer": "GatPoly", "strip": self.strip, "slot": self.slot,
                "strips": [list(strip) for strip in self.strips], "contacts_per_strip": self.contacts_per_strip,
                "box": list(self.box),
                "frame": {"layer": "Metal1", "layers": list(self.layers), "width": self.width, "line": list(line),
                          "cut": list(self.cut), "ties": [list(point) for point in self.points]},
                "tie": self.tie}


def _grid(value, up=False):
    steps = value / layers.GRID
    steps = math.ceil(steps - 1e-9) if up else round(steps)
    return round(steps * layers.GRID, 4)


def _keepouts(segments, bottom, clearance):
    """Boxes where no GatPoly may lie: under the leads, the underpass and the return stub, grown by the clearance.

    The outer lead and the return stub carry on past the marker to the ports, so their boxes run down
    past the frame.
    """
    boxes = []
    for index, segment in enumerate(segments):
        if segment.kind == "turn":
            continue
        outlines = [segment.outline(layer) for layer in segment.layers]
        x1, y1 = min(box[0] for box in outlines) - clearance, min(box[1] for box in outlines) - clearance
        x2, y2 = max(box[2] for box in outlines) + clearance, max(box[3] for box in outlines) + clearance
        if index in (0, len(segments) - 1):
            y1 = bottom
        boxes.append((x1, y1, x2, y2))
    return boxes


def _step(segments):
    """How far the lower left corners of the turns lie above the diagonal y = x.

    Each turn steps in by one pitch where its left side ends, so the bottom side of the next turn starts
    under the left side of the turn outside it. The slot between the bottom and left quadrants runs
    through those corners, on the line y = x + step, so that no turn body lies over strips parallel to it.
    """
    ends = [min((segment.start, segment.end), key=lambda point: point[1])
            for segment in segments if segment.kind == "turn" and segment.side == "left"]
    return max([0.0, *(y - x for x, y in ends)])


def _inner_end(side, low, high, slot, step):
    """Where a strip across (low, high) stops short of its quadrant's slots, on its own axis.

    The top and right quadrants lie beyond the diagonals y = |x| and x = |y|. The bottom quadrant lies
    under y = -x and y = x + step, the left one beyond x = -y and x = y - step.
    """
    clear = slot / math.sqrt(2)
    if side in ("top", "right"):
        return _grid(max(abs(low), abs(high)) + clear, up=True)
    if side == "bottom":
        return -_grid(-(min(-high, low + step) - clear), up=True)
    return -_grid(-(min(low - step, -high) - clear), up=True)


def _contacts(strip, side, frame):
    """A block of contacts at the outer end of a strip, under the frame band."""
    size = layers.rule("Cnt_a")
    space = max(layers.rule("Cnt_b"), layers.rule("Cnt_b1"))
    enclosure = max(layers.rule("Cnt_d"), layers.rule("M1_c1"))
    x1, y1, x2, y2 = strip[:4]
    along, sign = QUADRANTS[side]
    across = (x1, x2) if along == 1 else (y1, y2)
    end = (y1, y2) if along == 1 else (x1, x2)
    end = (end[1] - frame, end[1]) if sign > 0 else (end[0], end[0] + frame)
    pitch = size + space
    found = []
    spans = []
    for low, high, most in ((*across, None), (*end, ROWS)):
        count = math.floor((high - low - 2 * enclosure + space) / pitch + 1e-9)
        if count < 1:
            raise ShieldError(f"a {high - low:g} um strip end holds no contact")
        count = count if most is None else min(count, most)
        start = _grid(low + (high - low - count * pitch + space) / 2)
        spans.append([start + index * pitch for index in range(count)])
    for first in spans[0]:
        for second in spans[1]:
            x, y = (first, second) if along == 1 else (second, first)
            found.append((round(x, 4), round(y, 4), round(x + size, 4), round(y + size, 4)))
    return found


def _ties(inner, frame, ring):
    """Metal1 ties from the frame out to the ring's inner box, and where each meets the frame's centre line.

    Ties at the corners, in the middle of the bottom and the sides, and at a quarter of the top on either
    side of the cut keep the frame's own resistance small. Each pair of ties closes a loop through frame and
    ring, but none of these loops goes round the spiral.
    """
    x1, y1, x2, y2 = inner
    outside = (x1 - frame, y1 - frame, x2 + frame, y2 + frame)
    if not (ring[0] < outside[0] and ring[1] < outside[1] and ring[2] > outside[2] and ring[3] > outside[3]):
        raise ShieldError("the ring must lie outside the shield's frame")
    # Reach into the ring's metal by the width of the narrowest ring that holds a contact
    reach = layers.rule("Cnt_a") + 2 * layers.rule("Cnt_c")
    middle = frame / 2
    centre = ((x1 + x2) / 2, (y1 + y2) / 2)
    quarter = (x2 - x1) / 4
    boxes, points = [], []

    # Tie the four corners
    for sign_x, sign_y in ((-1, -1), (1, -1), (1, 1), (-1, 1)):
        corner_x = outside[2] if sign_x > 0 else outside[0]
        corner_y = outside[3] if sign_y > 0 else outside[1]
        ring_x = ring[2] + reach if sign_x > 0 else ring[0] - reach
        ring_y = ring[3] + reach if sign_y > 0 else ring[1] - reach
        xs = sorted((corner_x - sign_x * TIE, ring_x))
        ys = sorted((corner_y - sign_y * TIE, ring_y))
        boxes.append((xs[0], ys[0], xs[1], ys[1]))
        points.append((corner_x - sign_x * middle, corner_y - sign_y * middle))

    # Tie the middles of the sides and the top on either side of the cut
    for x in (centre[0] - quarter, centre[0] + quarter):
        boxes.append((x - TIE / 2, outside[3] - TIE, x + TIE / 2, ring[3] + reach))
        points.append((x, outside[3] - middle))
    boxes.append((centre[0] - TIE / 2, ring[1] - reach, centre[0] + TIE / 2, outside[1] + TIE))
    points.append((centre[0], outside[1] + middle))
    for sign in (-1, 1):
        x = outside[2] if sign > 0 else outside[0]
        xs = sorted((x - sign * TIE, ring[2] + reach if sign > 0 else ring[0] - reach))
        boxes.append((xs[0], centre[1] - TIE / 2, xs[1], centre[1] + TIE / 2))
        points.append((x - sign * middle, centre[1]))
    return [tuple(_grid(value) for value in box) for box in boxes], [tuple(_grid(value) for value in point)
                                                                      for point in points]


def _ladder(segments, edge, bottom, frame, bands):
    """The frame stacked up to TopMetal1, and TopVia2 up to the outer lead LA where the lead crosses its bottom band.

    The lead's port end runs one lead width past the marker's bottom edge, as the spiral generator draws it.
    """
    metal = next((layer for layer in segments[0].layers if layer.name == "TopMetal2"), None)
    if metal is None:
        raise ShieldError("the outer lead has no TopMetal2, so the frame cannot be tied to LA")
    x1, _, x2, _ = segments[0].outline(metal)
    if edge - (x2 - x1) > bottom - frame + 1e-9:
        raise ShieldError(f"the outer lead ends {edge - (x2 - x1) - (bottom - frame):g} um above the bottom of the "
                          "frame, so the frame cannot be tied to LA")
    box = (x1, bottom - frame, x2, bottom)
    shapes = {}
    try:
        for band in bands:
            for name, boxes in via.ladder(band, STACKED[0], STACKED[-1], MARGIN).items():
                shapes.setdefault(name, []).extend(boxes)
        shapes["TopVia2"] = via.ladder(box, "TopMetal1", "TopMetal2")["TopVia2"]
    except ValueError as error:
        raise ShieldError(f"the frame cannot be tied to LA: {error}") from None
    return shapes, ((x1 + x2) / 2, bottom - frame / 2)


def layout(segments, outer, edge, strip=STRIP, slot=SLOT, overhang=OVERHANG, frame=FRAME, cut=CUT, ring=None,
           tie="ring"):
    """The shield under a spiral centred on the origin whose marker box is (-outer, edge, outer, outer).

    Diagonal slots split it into four quadrants, and each quadrant's strips run at right angles to the
    turn sides above them, from the diagonal out to a Metal1 frame just outside the marker. The frame is
    cut once at the top middle. No GatPoly lies under the leads, the underpass or the return stub, and a
    strip that such a gap cuts keeps only the part joined to its outer end. With `tie` "ring", Metal1 ties
    join the frame to the guard ring, whose inner box `ring` is, when one is given. With "LA", the frame
    is left off the ring and joins the outer lead through a via stack where the lead crosses its bottom band,
    so the shield sits on LA's net.
    """
    if tie not in TIES:
        raise ShieldError(f"the shield is tied to one of {', '.join(TIES)}, not {tie!r}")
    least = max(layers.rule("Gat_a"), 2 * max(layers.rule("Cnt_d"), layers.rule("M1_c1")) + layers.rule("Cnt_a"))
    if not least <= strip <= WIDEST_STRIP:
        raise ShieldError(f"strips must be {least:g} to {WIDEST_STRIP:g} um wide, not {strip}")
    if slot < layers.rule("Gat_b"):
        raise ShieldError(f"slots must be at least {layers.rule('Gat_b'):g} um, the GatPoly space")
    if cut < layers.rule("M1_b"):
        raise ShieldError(f"the frame's cut must be at least {layers.rule('M1_b'):g} um")
    if overhang < 0 or frame <= 0:
        raise ShieldError("the overhang must not be negative and the frame must have a width")
    for value in (strip, slot, overhang, frame, cut):
        if abs(value / (2 * layers.GRID) - round(value / (2 * layers.GRID))) > 1e-6:
            raise ShieldError(f"{value} um is not a multiple of {2 * layers.GRID * 1000:g} nm")

    half = outer + overhang
    bottom = edge - overhang
    inner = (-half, bottom, half, half)
    reach = {"bottom": bottom - frame, "right": half + frame, "top": half + frame, "left": -half - frame}
    keepouts = _keepouts(segments, reach["bottom"] - 1.0, slot)
    step = _step(segments)
    pitch = strip + slot

    strips = []
    for side, (along, sign) in QUADRANTS.items():
        offset = cut / 2
        while offset + strip <= half + 1e-9:
            for low, high in ((offset, offset + strip), (-offset - strip, -offset)):
                start = _inner_end(side, low, high, slot, step)
                far = reach[side]
                # Stop the strip at the first gap that it meets on its way in from the frame
                for box in keepouts:
                    span = (box[0], box[2]) if along == 1 else (box[1], box[3])
                    length = (box[1], box[3]) if along == 1 else (box[0], box[2])
                    if span[1] <= low or span[0] >= high:
                        continue
                    if sign > 0 and length[0] < far and length[1] > start:
                        start = max(start, length[1])
                    if sign < 0 and length[1] > far and length[0] < start:
                        start = min(start, length[0])
                # Keep a strip that still reaches under the shield by at least its own width
                edge_of_shield = {"bottom": bottom, "right": half, "top": half, "left": -half}[side]
                if sign * (edge_of_shield - start) < strip:
                    continue
                ends = sorted((start, far))
                box = (low, ends[0], high, ends[1]) if along == 1 else (ends[0], low, ends[1], high)
                strips.append((*(round(value, 4) for value in box), side))
            offset += pitch

    contacts, per_strip = [], None
    for item in strips:
        found = _contacts(item, item[4], frame)
        per_strip = len(found) if per_strip is None else min(per_strip, len(found))
        contacts.extend(found)

    outside = (-half - frame, bottom - frame, half + frame, half + frame)
    bands = [(outside[0], outside[1], outside[2], bottom),            # bottom
             (half, outside[1], outside[2], outside[3]),               # right
             (cut / 2, half, outside[2], outside[3]),                  # top, right of the cut
             (outside[0], half, -cut / 2, outside[3]),                 # top, left of the cut
             (outside[0], outside[1], -half, outside[3])]              # left
    ladder, stacked = {}, ("Metal1",)
    if tie == "LA":
        # Split the frame into boxes that only touch, one stack each
        pieces = [bands[0], (half, bottom, outside[2], outside[3]), (cut / 2, half, half, outside[3]),
                  (-half, half, -cut / 2, outside[3]), (outside[0], bottom, -half, outside[3])]
        ladder, point = _ladder(segments, edge, bottom, frame, pieces)
        ties, points, stacked = [], [tuple(_grid(value) for value in point)], STACKED
    else:
        ties, points = _ties(inner, frame, ring) if ring is not None else ([], [])
    return Shield(strip, slot, strips, bands, contacts, per_strip or 0, inner, frame, (-cut / 2, cut / 2), ties, points,
                  tie, ladder, stacked)


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*(round(value / DBU) for value in box[:4])))
    return region.merged()


def draw(cell, record, outer, edge, ring, tie="ring", **sizes):
    """Draw the shield under a drawn spiral, tied to its guard ring or to LA, and record it on the spiral's record.

    `ring` is the inner box (x1, y1, x2, y2) of the guard ring's metal in um. Returns the Shield.
    """
    shield = layout(record.segments, outer, edge, ring=ring, tie=tie, **sizes)
    layout_ = cell.layout()
    cell.shapes(layout_.layer(*layers.LAYERS["GatPoly"])).insert(_region(shield.strips))
    cell.shapes(layout_.layer(*layers.LAYERS["Cont"])).insert(_region(shield.contacts))
    cell.shapes(layout_.layer(*layers.LAYERS["Metal1"])).insert(_region(shield.frame + shield.ties))
    for name, boxes in shield.ladder.items():
        if name != "Metal1":
            cell.shapes(layout_.layer(*layers.LAYERS[name])).insert(_region(boxes))
    record.shield = shield.record()
    return shield
