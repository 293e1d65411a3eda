# Two placed spirals: one coupling file for both netlists, and the size of the coupling

import math
import sys

import pytest

from conftest import ROOT, need, ngspice_failed, run_ngspice
from emmcoil import extract, placement

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import two_spirals  # noqa: E402

FREQ = 2.4e9


@pytest.fixture(scope="module")
def pair(lg_build, tmp_path_factory):
    """The two-spiral case drawn from its floorplan, extracted, with the floorplan's own coupling file."""
    need("magic")
    folder = tmp_path_factory.mktemp("pair")
    two_spirals.build(folder, lg_build)
    (folder / "models").joinpath("inductor2.lib").write_text((lg_build / "models" / "inductor2.lib").read_text())
    extract.extract(folder, two_spirals.CELL, floorplan=two_spirals.FLOORPLAN)
    return folder


def s21(folder, name, netlists, coupling):
    """S21 between the two spirals' outer leads (inner leads grounded), 50 ohm ports, at 2.4 GHz."""
    need("ngspice")
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join([
        "* S21 between the two spirals of the pair",
        f".include {folder / 'models' / 'inductor2.lib'}",
        *(f".include {path}" for path in netlists),
        *([f".include {coupling}"] if coupling else []),
        ".param spiral=0",
        ".temp 27",
        "XDUT a1 0 a2 0 0 pair",
        "V1 s1 0 dc 0 ac 1",
        "R1 s1 a1 50",
        "R2 a2 0 50",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQ} {FREQ}",
        "let wave = 2*v(a2)/v(s1)",
        "let part = real(wave)",
        "let other = imag(wave)",
        "echo s21_re = $&part",
        "echo s21_im = $&other",
        ".endc",
        ".end", ""]))
    result, values = run_ngspice(deck, ("s21_re", "s21_im"))
    text = (result.stdout + result.stderr).lower()
    return result, values, text


def run(folder, name, netlists, coupling):
    result, values, text = s21(folder, name, netlists, coupling)
    if result.returncode != 0 or len(values) != 2 or "error" in text:
        ngspice_failed(folder / f"{name}.cir", result)
    wave = complex(float(values["s21_re"]), float(values["s21_im"]))
    # Two spirals with nothing between them but ground give no S21 at all
    size = 20 * math.log10(abs(wave)) if abs(wave) > 0 else -math.inf
    return size, math.degrees(math.atan2(wave.imag, wave.real))


def netlists(folder):
    schematic = [folder / "netlists" / "lg.spice", folder / "netlists" / f"{two_spirals.CELL}.spice"]
    return {"schematic": schematic, "extracted": [folder / "extracted" / f"{two_spirals.CELL}.spice"]}


def test_floorplan_and_layout_give_one_coupling_file(pair):
    from_layout = (pair / "extracted" / "pair.coupling.spice").read_text()
    placed = placement.from_floorplan(two_spirals.FLOORPLAN, pair)
    from_plan = placement.coupling_text("pair", placed, placement.couplings(placed), "the floorplan")
    print(from_layout)
    assert from_layout.splitlines()[2:] == from_plan.splitlines()[2:]
    assert len([line for line in from_layout.splitlines() if line.startswith("K")]) == 1


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
def test_one_coupling_file_serves_both_netlists(pair, kind):
    # The K line names L.XDUT.XLG1.XL1.L1, which both netlists must hold
    size, turn = run(pair, f"both_{kind}", netlists(pair)[kind], pair / "extracted" / "pair.coupling.spice")
    print(f"{kind} netlist with the coupling file: S21 {size:.2f} dB at {turn:.1f} degrees")
    assert -60 < size < -10


def test_netlist_without_the_coupling_file_stops(pair):
    result, values, text = s21(pair, "without", netlists(pair)["extracted"], None)
    print(f"without the coupling file ngspice exits {result.returncode}: "
          f"{[line for line in (result.stdout + result.stderr).splitlines() if 'lg_coupling' in line][:1]}")
    assert result.returncode != 0 or "error" in text
    assert "lg_coupling" in text and not values


def test_size_and_sign_of_the_coupling(pair):
    coupling = (pair / "extracted" / "pair.coupling.spice").read_text()
    line = next(line for line in coupling.splitlines() if line.startswith("K"))
    k = float(line.split()[-1])

    # Write the same file with no K line, and with the sign of k reversed
    guard_only = pair / "guard_only.spice"
    guard_only.write_text("\n".join(line for line in coupling.splitlines() if not line.startswith("K")) + "\n")
    reversed_sign = pair / "reversed.spice"
    reversed_sign.write_text(coupling.replace(line, " ".join([*line.split()[:-1], repr(-k)])))
    found = {}
    for name, path in (("coupled", pair / "extracted" / "pair.coupling.spice"), ("uncoupled", guard_only),
                       ("reversed", reversed_sign)):
        found[name] = run(pair, name, netlists(pair)["extracted"], path)
        print(f"{name}: S21 {found[name][0]:.2f} dB at {found[name][1]:.1f} degrees")
    print(f"k = {k:.5f}; without it the spirals share only ground, so S21 is {found['uncoupled'][0]} dB")
    assert k < 0, "two equal spirals side by side in the same orientation couple negatively"
    assert found["coupled"][0] - found["uncoupled"][0] > 40
    assert found["reversed"][0] == pytest.approx(found["coupled"][0], rel=0, abs=0.01)
    turned = (found["reversed"][1] - found["coupled"][1]) % 360
    assert turned == pytest.approx(180, rel=0, abs=1)
