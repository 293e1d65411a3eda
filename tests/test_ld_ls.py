# Drain and source inductors of the LNA

import json
import math

import pytest

from conftest import load_layout, need

# name: (least wL/Rs of the extracted cell at the typical corner, nH range of Ls)
TARGETS = {"ld": (16.0, (5.5, 7.0)), "ls": (12.0, (0.6, 0.9))}


@pytest.fixture(scope="module")
def spiral_build(tmp_path_factory):
    from emmcoil import model
    folder = tmp_path_factory.mktemp("spirals")
    for name in TARGETS:
        load_layout(name).build(folder)
    model.build(folder, list(TARGETS))
    (folder / "netlists").mkdir()
    for name in TARGETS:
        (folder / "netlists" / f"{name}.spice").write_text(f".subckt {name} LA LB VSS\n.ends\n")
    return folder


@pytest.mark.parametrize("name", list(TARGETS))
def test_extracted_spiral_meets_its_target(spiral_build, tmp_path, name):
    # Ld carries the gain at ss_hot, so it needs a typical wL/Rs of 16; Ls is budgeted by its loss instead
    from emmcoil import extract
    from test_spice import series_impedance
    need("magic", "ngspice")
    least, (low, high) = TARGETS[name]
    target = extract.extract(spiral_build, name)
    lines = [f".include {spiral_build / 'models' / 'inductor2.lib'}", f".include {target}",
             f".include {spiral_build / 'extracted' / f'{name}.coupling.spice'}", f"XDUT a b 0 {name}"]
    z = series_impedance(tmp_path, lines, 0, 27)

    # Take away the shunt branch that a shield tied to LA puts across the spiral, from LB back to LA
    figures = json.loads((spiral_build / "models" / f"{name}.json").read_text())["figures"]
    if figures["tie"]:
        omega = 2 * math.pi * 2.4e9
        across = 1 / (2 * figures["rsi"] + 1 / (1j * omega * figures["cox"] / 2))
        print(f"{name}: the shield on LA puts {across:.5f} S across the spiral")
        z = 1 / (1 / z - across)
    inductance = z.imag / (2 * math.pi * 2.4e9) * 1e9
    print(f"extracted {name} at the typical corner: {z.real:.3f} + j{z.imag:.2f} ohm, {inductance:.3f} nH, "
          f"wL/Rs {z.imag / z.real:.2f}")
    assert z.imag / z.real >= least
    assert low <= inductance <= high
