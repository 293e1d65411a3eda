# Coupling table of a floorplan

import sys

import pytest

from conftest import ROOT
from emmcoil.draw import spiral
from emmcoil.segments import Spiral

sys.path.insert(0, str(ROOT / "benches"))
import couplings  # noqa: E402

HEADER = "instance,cell,x,y,rotation,mirror"


@pytest.fixture(scope="module")
def build(kit, tmp_path_factory):
    """A build folder with lg's segments only, as the table needs no layout."""
    folder = tmp_path_factory.mktemp("table")
    segments, arrays, _, _ = spiral.path(kit, 5, 12.0, 3.0, 142.0, strap=True)
    Spiral("lg", 5, 12.0, 3.0, 142.0, 2.4e9, segments, arrays, {}, True).write(folder / "spirals" / "lg.json")
    print(f"wrote lg's segments into {folder}")
    return folder


def floorplan(folder, name, rows):
    path = folder / name
    path.write_text(HEADER + "\n" + "\n".join(rows) + "\n")
    return path


def test_spirals_moved_apart_couple_less(build, tmp_path, capsys):
    near = floorplan(tmp_path, "near.csv", ["XLG1,lg,0,0,0,0", "XLG2,lg,400,0,0,0"])
    far = floorplan(tmp_path, "far.csv", ["XLG1,lg,0,0,0,0", "XLG2,lg,700,0,0,0"])
    (_, _, _, close), = couplings.main(["--build", str(build), str(near)])
    (_, _, _, apart), = couplings.main(["--build", str(build), str(far)])
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count("XLG1    XLG2") == 2
    assert 0 < abs(apart) < abs(close) < 1


def test_table_has_a_row_a_pair(build, tmp_path):
    path = floorplan(tmp_path, "three.csv", ["XLG1,lg,0,0,0,0", "XLG2,lg,400,0,90,0", "XLG3,lg,0,400,180,1"])
    rows = couplings.table(path, build)
    print(couplings.text(rows))
    assert [(first, second) for first, second, _, _ in rows] == [("XLG1", "XLG2"), ("XLG1", "XLG3"), ("XLG2", "XLG3")]


def test_missing_floorplan_fails(build, tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        couplings.main(["--build", str(build), str(tmp_path / "none.csv")])


@pytest.mark.parametrize("row, message", [
    ("XLG2,lg,four hundred,0,0,0", "does not parse"),
    ("XLG2,lg,400,0", "exactly the 6 columns"),
    ("XLG2,nokit,400,0,0,0", "does not exist"),
], ids=["bad number", "short row", "no segments"])
def test_garbled_row_fails(build, tmp_path, row, message):
    path = floorplan(tmp_path, "garbled.csv", ["XLG1,lg,0,0,0,0", row])
    with pytest.raises(SystemExit, match=message):
        couplings.main(["--build", str(build), str(path)])


def test_lone_spiral_fails(build, tmp_path):
    path = floorplan(tmp_path, "one.csv", ["XLG1,lg,0,0,0,0"])
    with pytest.raises(SystemExit, match="no pair"):
        couplings.main(["--build", str(build), str(path)])
