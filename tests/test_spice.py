# ngspice library of the spirals

import math
import re
import subprocess

import pytest

from conftest import need, ngspice_failed, run_ngspice
from emmcoil import segments as segmentfile
from emmcoil.model import figures, resistance, spice


def ac_impedance(deck, title, deck_lines, corner, temperature, sources, impedance, freq):
    """One impedance at one frequency from an ngspice AC run of a deck that this writes, on one thread."""
    need("ngspice")
    deck.write_text("\n".join([
        title,
        *deck_lines,
        f".param spiral={corner}",
        f".temp {temperature}",
        *sources,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {freq} {freq}",
        f"let z = {impedance}",
        "let zr = real(z)",
        "let zi = imag(z)",
        "echo zr = $&zr",
        "echo zi = $&zi",
        ".endc",
        ".end", ""]))
    result, values = run_ngspice(deck, ("zr", "zi"), timeout=60)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or len(values) != 2 or "error" in text or "warning" in text:
        ngspice_failed(deck, result)
    return complex(float(values["zr"]), float(values["zi"]))


def series_impedance(folder, deck_lines, corner, temperature, freq=2.4e9):
    """-1/Y21 of a two-port X1 a b 0 at one frequency, from an ngspice AC run."""
    return ac_impedance(folder / f"ac_{corner}_{temperature}.cir", "* series branch of a spiral model", deck_lines,
                        corner, temperature, ["V1 a 0 dc 0 ac 1", "V2 b 0 dc 0"], "v(a)/i(v2)", freq)


def expected(ls, rs, cs, freq=2.4e9):
    omega = 2 * math.pi * freq
    branch = rs + 1j * omega * ls
    return branch / (1 + 1j * omega * cs * branch)


def test_library_never_defines_spiral(lg_build):
    text = (lg_build / "models" / "inductor2.lib").read_text()
    assert not re.search(r"^\s*\.param\s+spiral", text, re.I | re.M)
    assert "spiral" in text
    assert ".subckt inductor2 p m sub" in text


def test_library_without_spiral_fails(lg_build, tmp_path):
    need("ngspice")
    deck = tmp_path / "nospiral.cir"
    deck.write_text(f"* no corner\n.include {lg_build / 'models' / 'lg.lib'}\nX1 a 0 0 lg_model\nV1 a 0 dc 0 ac 1\n"
                    ".control\nac lin 1 2.4e9 2.4e9\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert "spiral" in (result.stdout + result.stderr).lower() and ("error" in (result.stdout + result.stderr).lower())


def test_standalone_subcircuit_matches_python(lg_build, kit, tmp_path):
    values = figures(segmentfile.load(lg_build / "spirals" / "lg.json"), kit)
    z = series_impedance(tmp_path, [f".include {lg_build / 'models' / 'lg.lib'}", "X1 a b 0 lg_model"], 0, 27)
    want = expected(values["ls"], values["rs"], values["cs"])
    omega = 2 * math.pi * 2.4e9
    print(f"ngspice {z.real:.4f} + j{z.imag:.3f} ohm, Python {want.real:.4f} + j{want.imag:.3f} ohm "
          f"(Ls {values['ls'] * 1e9:.3f} nH, Rs {values['rs']:.3f} ohm)")
    assert z.real == pytest.approx(want.real, rel=0.02, abs=0)
    assert z.imag == pytest.approx(want.imag, rel=0.02, abs=0)
    assert z.imag / omega == pytest.approx(values["ls"], rel=0.03, abs=0)


def test_corner_resistance_follows_equation_1(lg_build, kit, tmp_path):
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    values = figures(record, kit)
    instance = spice.instance_parameters(values, record.readings, shunt=0)
    lines = [f".include {lg_build / 'models' / 'inductor2.lib'}", f"X1 a b 0 inductor2 {instance}"]
    typical = series_impedance(tmp_path, lines, 0, 27)
    hot = series_impedance(tmp_path, lines, -1, 85)
    hand = resistance.series(record, kit, 2.4e9, spiral=-1, temperature=85).total
    want = expected(values["ls"], hand, values["cs"])
    linear = kit.sheet("TopMetal2", -1, 85) / kit.sheet("TopMetal2", 0, 27)
    print(f"ss_hot: ngspice {hot.real:.4f} ohm, equation (1) {want.real:.4f} ohm; typical {typical.real:.4f} ohm; "
          f"ratio {hot.real / typical.real:.3f}, {hand / values['rs']:.3f} by hand, {linear:.3f} if scaled linearly")
    assert hot.real == pytest.approx(want.real, rel=0.02, abs=0)
    assert hot.real / typical.real == pytest.approx(hand / values["rs"], rel=0.02, abs=0)
    assert abs(hot.real / typical.real - linear) > 0.1


def test_instance_parameters_need_every_figure(lg_build):
    readings = {"w": 10, "s": 3, "d": 100, "nr_r": 2}
    with pytest.raises(ValueError, match="lacks ls"):
        spice.instance_parameters({"rs": 1}, readings)
    with pytest.raises(ValueError, match="readings lack s, d"):
        spice.instance_parameters({}, {"w": 10, "nr_r": 2})


def test_plain_spiral_corner_resistance(kit, tmp_path):
    from emmcoil.draw import spiral
    from emmcoil.segments import Spiral
    from emmcoil.draw import inductor
    segments, vias, outer, edge = spiral.path(kit, 4, 18.0, 3.0, 210.0)
    record = Spiral("plain", 4, 18.0, 3.0, 210.0, 2.4e9, segments, vias, {"w": 18, "s": 3, "d": 294, "nr_r": 2})
    record.ring = inductor.ring_taps((-outer, edge, outer, outer))
    values = figures(record, kit)
    instance = spice.instance_parameters(values, record.readings, shunt=0)
    (tmp_path / "inductor2.lib").write_text(spice.library(kit))
    lines = [f".include {tmp_path / 'inductor2.lib'}", f"X1 a b 0 inductor2 {instance}"]
    typical = series_impedance(tmp_path, lines, 0, 27)
    hot = series_impedance(tmp_path, lines, -1, 85)
    want = expected(values["ls"], values["rs"], values["cs"])
    print(f"plain spiral: ngspice {typical.real:.4f} ohm, Python {want.real:.4f} ohm; "
          f"ss_hot ratio {hot.real / typical.real:.3f}")
    assert values["rsp"] == 0
    assert typical.real == pytest.approx(want.real, rel=0.02, abs=0)
    assert hot.real / typical.real == pytest.approx(1.41, abs=0.03)


def shunt_impedance(folder, deck_lines, corner, freq=2.4e9):
    """Z of both shunt branches together at one frequency: p and m tied to a 1 V source, sub grounded."""
    return ac_impedance(folder / f"shunt_{corner}.cir", "* shunt branches of a spiral model", deck_lines, corner,
                        27, ["V1 a 0 dc 0 ac 1"], "-v(a)/i(v1)", freq)


def branch_by_hand(values, kit, corner, freq=2.4e9):
    """Cox in series with RSi in parallel with CSi, the bulk share of RSi at the corner's RSBLK."""
    omega = 2 * math.pi * freq
    spread = kit.ranges["RSBLK"]
    resistivity = {-1: spread.low, 0: spread.target, 1: spread.high}[corner]
    rsi = values["rsi"] * (1 - values["bulk"] + values["bulk"] * resistivity / spread.target)
    return 1 / (1j * omega * values["cox"]) + rsi / (1 + 1j * omega * rsi * values["csi"])


@pytest.mark.parametrize("shielded", [False, True])
def test_corner_moves_the_bulk_only(lg_build, kit, tmp_path, shielded):
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    if not shielded:
        record.shield = None
    values = figures(record, kit)
    instance = spice.instance_parameters(values, record.readings)
    (tmp_path / "inductor2.lib").write_text(spice.library(kit))
    lines = [f".include {tmp_path / 'inductor2.lib'}", f"X1 a a 0 inductor2 {instance}"]
    found = {}
    for corner in (-1, 0, 1):
        found[corner] = shunt_impedance(tmp_path, lines, corner)
        want = branch_by_hand(values, kit, corner)
        print(f"{'shielded' if shielded else 'bare'} lg, spiral = {corner:+d}: ngspice {found[corner].real:.5g} "
              f"{found[corner].imag:+.5g}j ohm, by hand {want.real:.5g} {want.imag:+.5g}j ohm")
        assert found[corner].real == pytest.approx(want.real, rel=0.02, abs=0)
        assert found[corner].imag == pytest.approx(want.imag, rel=0.02, abs=0)
    if shielded:
        assert found[-1].real == pytest.approx(found[0].real, rel=1e-4, abs=0)
        assert found[1].real == pytest.approx(found[0].real, rel=1e-4, abs=0)
    else:
        assert found[-1].real < 0.95 * found[0].real
        assert found[0].real < found[1].real


def test_zero_rsi_simulates(lg_build, kit, tmp_path):
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    values = {**figures(record, kit), "rsi": 0.0, "csi": 0.0, "bulk": 0.0}
    (tmp_path / "inductor2.lib").write_text(spice.library(kit))
    lines = [f".include {tmp_path / 'inductor2.lib'}",
             f"X1 a a 0 inductor2 {spice.instance_parameters(values, record.readings)}"]
    found = shunt_impedance(tmp_path, lines, 0)
    want = 1 / (2 * math.pi * 2.4e9 * values["cox"])
    print(f"rsi = 0: ngspice {found.real:.3g} {found.imag:+.5g}j ohm, Cox alone -{want:.5g}j ohm")
    assert abs(found.real) < 1e-5
    assert -found.imag == pytest.approx(want, rel=1e-4, abs=0)


@pytest.mark.parametrize("corner, temperature", [(0, 27), (-1, 85)])
def test_routes_add_in_series(kit, tmp_path, corner, temperature):
    """A route of 0.4 nH and 0.5 ohm of TopMetal2 at each port adds to the series branch, its resistance scaled as
    the spiral's TopMetal2."""
    values = {"ls": 2e-9, "rs": 1.0, "rs1": 0.0, "rsv": 0.0, "rsp": 0.0, "share": 1.0, "cs": 0.0, "cox": 0.0,
              "rsi": 0.0, "csi": 0.0, "bulk": 0.0, "tie": 0.0, "plate": 0.0, "rsub": 0.0, "csub": 0.0, "subbulk": 0.0,
              "turns": 2, "din": 50.0, "freq": 2.4e9}
    instance = spice.instance_parameters(values, {"w": 10, "s": 3, "d": 100, "nr_r": 2}, shunt=0)
    (tmp_path / "inductor2.lib").write_text(spice.library(kit))
    plain = series_impedance(tmp_path, [f".include {tmp_path / 'inductor2.lib'}", f"X1 a b 0 inductor2 {instance}"],
                             corner, temperature)
    routed = series_impedance(tmp_path, [f".include {tmp_path / 'inductor2.lib'}",
                                         f"X1 a b 0 inductor2 {instance} la=0.4n ra2=0.5 lb=0.4n rb2=0.5"],
                              corner, temperature)
    omega = 2 * math.pi * 2.4e9
    scale = plain.real / values["rs"]
    print(f"corner {corner} at {temperature} C: plain {plain:.4f}, routed {routed:.4f} ohm, TopMetal2 scale {scale:.3f}")
    assert (routed - plain).imag == pytest.approx(2 * omega * 0.4e-9, rel=1e-3)
    assert (routed - plain).real == pytest.approx(2 * 0.5 * scale, rel=1e-3)
