# The extracted LNA without its wiring

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import bare_devices  # noqa: E402
from stab_probe import ProbeError, block  # noqa: E402

CELLS = """.subckt lg LA LB VSS la=0 ra2=0 ra1=0 lb=0 rb2=0 rb1=0
XL1 LA LB VSS inductor2 ls=7.3e-09 la={la} lb={lb}
Clg_ox1 LA lg_ox1 2.2e-13
.ends lg
.subckt lna RFIN RFOUT VDD VSS IREF
C0 VDD XLPO_LB 0.0106f
C12 XLG_LB a_76672_n42790# 1.49216f
X8 XLPI_LB XLG_LA cap_cmim l=50u w=50u
XLG XLG_LA XLG_LB VSS lg la=1.29307e-10 ra2=0.0294851 ra1=0.46778 lb=3.82666e-10 rb2=0.852487 rb1=0.152568
Rfloat1 a_219040_n46874# VSS 1e+12
.ends lna
"""


def test_bare_takes_out_magic_wiring_and_routes_only():
    changed = bare_devices.bare(CELLS)
    lna = block(changed, "lna")
    print(lna)
    assert "C0 " not in lna and "C12 " not in lna
    assert "X8 XLPI_LB XLG_LA cap_cmim l=50u w=50u" in lna and "Rfloat1 " in lna
    assert "XLG XLG_LA XLG_LB VSS lg la=0 ra2=0 ra1=0 lb=0 rb2=0 rb1=0" in lna
    assert block(changed, "lg") == block(CELLS, "lg")


def test_bare_refuses_a_schematic_and_a_missing_block():
    with pytest.raises(ProbeError, match="no wiring capacitor"):
        bare_devices.bare(bare_devices.bare(CELLS))
    unrouted = CELLS.replace(" la=1.29307e-10 ra2=0.0294851 ra1=0.46778 lb=3.82666e-10 rb2=0.852487 rb1=0.152568", "")
    with pytest.raises(ProbeError, match="no route parameters"):
        bare_devices.bare(unrouted)
    with pytest.raises(ProbeError, match="no subcircuit lna"):
        bare_devices.bare(CELLS.replace(".subckt lna ", ".subckt lnx "))


def test_figures_must_be_whole_and_finite():
    text = "s11_db = -18.1\ns21_db = 15.57\ns12_db = -28.7\n"
    assert bare_devices.figures(text, "run") == {"s11_db": -18.1, "s21_db": 15.57, "s12_db": -28.7}
    with pytest.raises(ProbeError, match="printed no s12_db"):
        bare_devices.figures("s11_db = -18.1\ns21_db = 15.57\n", "run")
    with pytest.raises(ProbeError, match="not finite"):
        bare_devices.figures(text.replace("15.57", "nan"), "run")
    with pytest.raises(ProbeError, match="not a number"):
        bare_devices.figures(text.replace("15.57", "15.5.7"), "run")


def test_difference_just_past_the_tolerance_fails_in_both_senses():
    schematic = {"s11_db": -18.0, "s21_db": 15.5, "s12_db": -28.7}
    inside = {"s11_db": -18.29, "s21_db": 15.79, "s12_db": -28.7}
    assert bare_devices.compare(schematic, inside) == {}
    for shift in (0.31, -0.31):
        apart = dict(schematic, s21_db=15.5 + shift)
        assert list(bare_devices.compare(schematic, apart)) == ["s21_db"]
        assert list(bare_devices.compare(apart, schematic)) == ["s21_db"]


def test_missing_folders_fail(tmp_path):
    with pytest.raises(SystemExit, match="is not a run folder"):
        bare_devices.main([str(tmp_path / "extracted"), str(tmp_path / "schematic")])
