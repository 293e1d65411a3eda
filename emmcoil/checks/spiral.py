# Spiral path check

import klayout.db as db

from ..draw import layers
from ..draw import spiral as spiral_drawing
from . import CheckError, read_layout, read_record
from . import main as main_of_checks

PATH_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2")


def _record(path):
    record = read_record(path)
    try:
        swept = spiral_drawing.regions(record.segments, record.vias)
    except (TypeError, ValueError, AttributeError) as error:
        raise CheckError(f"{path} is not a segment file: {error}") from None
    unknown = sorted(set(swept) - set(PATH_LAYERS))
    if unknown:
        raise CheckError(f"{path} draws {', '.join(unknown)}, which the check does not compare")
    return record, swept


def _scales(dbu):
    """Magnifications that take the layout's and the record's units to the finer of the two, and that unit.

    Every shape is compared on the finer grid, so both ratios must be whole numbers.
    """
    unit = min(dbu, spiral_drawing.DBU)
    drawn, swept = dbu / unit, spiral_drawing.DBU / unit
    if abs(drawn - round(drawn)) > 1e-9 or abs(swept - round(swept)) > 1e-9:
        raise CheckError(f"the layout's database unit {dbu:g} um is no whole multiple or fraction of "
                         f"{spiral_drawing.DBU:g} um")
    return db.ICplxTrans(round(drawn)), db.ICplxTrans(round(swept)), unit


def _record_marker(record):
    """The IND box (x1, y1, x2, y2) in um that the generator draws: the outer turn's sides and the leads' ends."""
    outlines = [segment.outline(layer) for segment in record.turn_segments for layer in segment.layers]
    bottom = min(point[1] for segment in record.segments for point in (segment.start, segment.end))
    box = (min(outline[0] for outline in outlines), bottom,
           max(outline[2] for outline in outlines), max(outline[3] for outline in outlines))
    return tuple(round(value, 6) for value in box)


def _um(box, unit):
    return tuple(round(value * unit, 6) for value in (box.left, box.bottom, box.right, box.top))


def _describe(values):
    return "({:.10g}, {:.10g}; {:.10g}, {:.10g}) um".format(*values)


def check(gds, cell, segments):
    """Faults of the spiral in a cell against its segment file: metal off the path and path metal missing.

    TopMetal2, TopMetal1 and TopVia2 are compared exactly inside the IND marker grown by one grid step, so
    that metal which touches the outer turn from beyond the marker is seen too.
    """
    layout, top = read_layout(gds, cell)
    record, swept = _record(segments)
    drawn_scale, swept_scale, unit = _scales(layout.dbu)

    # Find the one marker
    index = layout.find_layer(*layers.LAYERS["IND"])
    markers = [] if index is None else list(db.Region(top.begin_shapes_rec(index)).transformed(drawn_scale).each())
    if len(markers) != 1:
        raise CheckError(f"{cell} holds {len(markers)} IND marker polygons; "
                         f"the check takes a cell with exactly one spiral")
    marker = markers[0]
    faults = []
    expected = _record_marker(record)
    if not marker.is_box() or _um(marker.bbox(), unit) != expected:
        found = _describe(_um(marker.bbox(), unit))
        faults.append(f"IND: marker {found} is not the record's box {_describe(expected)}")
    window = db.Region(marker).sized(round(layers.GRID / unit))

    # Compare each layer
    for name in PATH_LAYERS:
        index = layout.find_layer(*layers.LAYERS[name])
        drawn = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).transformed(drawn_scale)
        drawn = (drawn & window).merged()
        path = (swept.get(name, db.Region()).transformed(swept_scale) & window).merged()
        print(f"  {name} in the marker: {drawn.area() * unit ** 2:.3f} um2 drawn, "
              f"{path.area() * unit ** 2:.3f} um2 on the path")
        for kind, pieces in (("metal not on the path", drawn - path), ("path metal missing", path - drawn)):
            for polygon in sorted(pieces.merged().each(), key=lambda polygon: _um(polygon.bbox(), unit)):
                faults.append(f"{name}: {kind}, {_describe(_um(polygon.bbox(), unit))}, "
                              f"{polygon.area() * unit ** 2:.6g} um2")
    return faults


def main(argv=None):
    main_of_checks(argv, "spiral", "Check drawn spirals against their segment files", check)


if __name__ == "__main__":
    main()
