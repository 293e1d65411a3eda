# Layer stack reader

import shutil

import pytest

from emmcoil import stack
from emmcoil.stack import StackError


def test_top_metal_heights(kit):
    top2, top1 = kit.conductor("TopMetal2"), kit.conductor("TopMetal1")
    print(f"TopMetal2 bottom {top2.bottom:.3f} um, TopMetal1 top {top1.top:.3f} um")
    assert top2.bottom == pytest.approx(11.63, abs=1e-6)
    assert kit.gap("TopMetal1", "TopMetal2") == pytest.approx(2.8, abs=1e-6)


def test_repeated_dielectric_is_merged_with_a_note(kit):
    assert any("oxTopMetal2" in note for note in kit.notes)
    assert [layer.name for layer in kit.dielectrics].count("oxTopMetal2") == 1


def test_top_metal_area_capacitance_against_catopmet2(kit):
    # Hand value: 8.854e-12 F/m * 4.1 / 2.8e-6 m = 12.96e-6 F/m2 = 12.96 aF/um2
    hand = 8.854e-12 * 4.1 / 2.8e-6 * 1e6
    value = kit.area_capacitance(kit.conductor("TopMetal1").top, kit.conductor("TopMetal2").bottom)
    print(f"TopMetal1 to TopMetal2: {value:.2f} aF/um2, hand {hand:.2f}, CATOPMET2 13 (10 to 16)")
    assert value == pytest.approx(hand, rel=0.005, abs=0)
    assert value == pytest.approx(13.0, rel=0.05, abs=0)


def test_specification_figures(kit):
    assert (kit.ranges["RSBLK"].low, kit.ranges["RSBLK"].target, kit.ranges["RSBLK"].high) == (37.5, 50, 62.5)
    assert kit.ranges["RSTM2"].target == pytest.approx(0.011, rel=1e-6, abs=0)
    assert kit.ranges["RSTM2"].high == pytest.approx(0.0145, rel=1e-6, abs=0)
    assert kit.ranges["RSTM1"].low == pytest.approx(0.015, rel=1e-6, abs=0)
    assert kit.coefficients["TC1RSTM2"] == pytest.approx(3.8e-3, rel=1e-6, abs=0)
    assert kit.coefficients["TC1RSTM1"] == pytest.approx(3.7e-3, rel=1e-6, abs=0)
    assert kit.epi == {"thickness": pytest.approx(3.75, rel=1e-6, abs=0), "permittivity": 11.9, "resistivity": 20.0}
    assert kit.bulk["resistivity"] == 50.0


def test_corner_sheet_resistance(kit):
    assert kit.sheet("TopMetal2", -1, 85) == pytest.approx(0.0145 * (1 + 3.8e-3 * 58), rel=1e-6, abs=0)
    assert kit.sheet("TopMetal2", 1) == pytest.approx(0.0075, rel=1e-6, abs=0)
    with pytest.raises(StackError, match="spiral must be"):
        kit.sheet("TopMetal2", 2)
    with pytest.raises(StackError, match="no sheet-resistance range"):
        kit.sheet("Metal1")


def test_missing_itf_fails(tmp_path):
    with pytest.raises(StackError, match="does not exist"):
        stack.read_itf(tmp_path / "none.itf")


def test_garbled_itf_line_fails(tmp_path):
    source = stack.kit_root() / stack.ITF
    garbled = tmp_path / "garbled.itf"
    garbled.write_text(source.read_text().replace("CONDUCTOR TopMetal1         {THICKNESS=2.0",
                                                  "CONDUCTOR TopMetal1         {THICKNESS=2,0"))
    with pytest.raises(StackError, match="does not parse|not a number"):
        stack.read_itf(garbled)


def test_itf_missing_field_fails(tmp_path):
    garbled = tmp_path / "short.itf"
    garbled.write_text("DIELECTRIC ox {THICKNESS=1.0}\n")
    with pytest.raises(StackError, match="missing ER"):
        stack.read_itf(garbled)


def test_wrong_kit_fails():
    with pytest.raises(StackError, match="nokit"):
        stack.load("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StackError, match="PDK_ROOT"):
        stack.load()


def test_missing_specification_fails(tmp_path):
    with pytest.raises(StackError, match="does not exist"):
        stack.load(itf=stack.kit_root() / stack.ITF, specification=tmp_path / "none.pdf")


def test_garbled_specification_fails():
    text = stack.specification_text(stack.kit_root() / stack.SPECIFICATION)
    figures, ranges, coefficients = stack.read_specification(text)
    assert ranges["RSTM2"].target == pytest.approx(0.011, rel=1e-6, abs=0)
    for old, new, message in (("RSTM2", "RSTMX", "no range for RSTM2"),
                              ("TC1RSTM1", "TC1RSTMX", "TC1RSTM1"),
                              ("Epi layer", "Epi film", "epitaxial")):
        with pytest.raises(StackError, match=message):
            stack.read_specification(text.replace(old, new))


def test_missing_pdftotext_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(StackError, match="poppler-utils"):
        stack.specification_text(stack.kit_root() / stack.SPECIFICATION)


def test_cache_round_trip(tmp_path, kit):
    first = stack.cached(tmp_path)
    assert (tmp_path / "stack.json").is_file()
    again = stack.cached(tmp_path)
    assert again.conductor("TopMetal2") == first.conductor("TopMetal2") == kit.conductor("TopMetal2")
    assert again.ranges == kit.ranges


def test_permittivity_outside_the_stack_fails(kit):
    top = kit.conductor("TopMetal2").bottom
    assert kit.permittivity(0.0, top) > 3.9
    with pytest.raises(StackError, match="no dielectric spans"):
        kit.permittivity(-0.1, top)
    with pytest.raises(StackError, match="no dielectric spans"):
        kit.permittivity(0.0, 100.0)
    with pytest.raises(StackError, match="no dielectric spans"):
        kit.permittivity(top, top)


def test_substrate_resistivity_by_corner(kit):
    assert [kit.substrate_resistivity(corner) for corner in (-1, 0, 1)] == [37.5, 50.0, 62.5]
    for corner in (2, True):
        with pytest.raises(StackError, match="spiral must be"):
            kit.substrate_resistivity(corner)


def test_series_permittivity_under_top_metal2(kit):
    # Hand value from the ITF: 11.63 um over 0.4/8.85 + 0.4/3.95 + 0.04/6.5 + 10.79/4.1 = 2.78433 um
    hand = 11.63 / (0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 10.79 / 4.1)
    value = kit.permittivity(0.0, kit.conductor("TopMetal2").bottom)
    print(f"series permittivity under TopMetal2: {value:.4f}, hand {hand:.4f}")
    assert value == pytest.approx(hand, rel=1e-4, abs=0)
    assert value == pytest.approx(4.177, abs=0.001)
