# Gate inductor cell lg

import math
from pathlib import Path

from emmcoil import schematic

ROOT = Path(__file__).resolve().parent.parent


def test_committed_schematic_is_current(lg_build):
    committed = (ROOT / "cells" / "lg" / "lg.sch").read_text()
    assert committed == schematic.text(lg_build, "lg"), "cells/lg/lg.sch is stale: run make schematics"
    assert (ROOT / "cells" / "lg" / "lg.sym").read_text() == schematic.SYMBOL


def test_lg_is_about_seven_nanohenry_with_margin(lg_build, kit):
    from emmcoil import segments as segmentfile
    from emmcoil.model import figures, resistance
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    values = figures(record, kit)
    hot = resistance.series(record, kit, record.freq, spiral=-1, temperature=85).total
    worst = 2 * math.pi * record.freq * values["ls"] / hot
    print(f"lg: {values['ls'] * 1e9:.2f} nH, wL/Rs {values['wl_over_r']:.2f} typical, {worst:.2f} at spiral -1 and 85 C")
    assert 6.5e-9 <= values["ls"] <= 7.5e-9
    assert worst >= 10


def test_extracted_lg_meets_its_target(lg_build, tmp_path):
    from conftest import need
    from emmcoil import extract
    from test_spice import series_impedance
    need("magic", "ngspice")
    netlist = lg_build / "netlists" / "lg.spice"
    netlist.parent.mkdir(exist_ok=True)
    if not netlist.is_file():
        netlist.write_text(".subckt lg LA LB VSS\n.ends\n")
    target = extract.extract(lg_build, "lg")
    lines = [f".include {lg_build / 'models' / 'inductor2.lib'}", f".include {target}",
             f".include {lg_build / 'extracted' / 'lg.coupling.spice'}", "XDUT a b 0 lg"]
    z = series_impedance(tmp_path, lines, 0, 27)
    print(f"extracted lg at the typical corner: {z.real:.3f} + j{z.imag:.2f} ohm, wL/Rs {z.imag / z.real:.2f}")
    assert z.imag / z.real >= 18
