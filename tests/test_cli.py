# Command line

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from emmcoil.draw import guard, inductor, layers, shield, spiral, via
from emmcoil.model import capacitance, greenhouse, neumann, quality, resistance, substrate
from emmcoil.segments import Spiral

SCRIPT = Path(sys.executable).parent / "emmcoil"
COMMANDS = {"module": [sys.executable, "-m", "emmcoil"], "script": [str(SCRIPT)]}
KEYS = {"l_greenhouse_nh", "l_neumann_nh", "terms", "rs_ohm", "cox_ff", "wl_over_r", "q", "srf_ghz"}


def geometry(turns=3, width=10, space=3, inner=60):
    return ["--turns", str(turns), "--width", f"{width:g}", "--space", f"{space:g}", "--inner", f"{inner:g}"]


def run(arguments, command="module", env=None):
    if command == "script":
        assert SCRIPT.is_file(), f"{SCRIPT} is missing: install the package into this Python"
    print(f"{command}: emmcoil {' '.join(arguments)}")
    result = subprocess.run([*COMMANDS[command], *arguments], capture_output=True, text=True, timeout=300, env=env)
    print(f"  exit {result.returncode}: {(result.stderr or result.stdout).strip().splitlines()[-1:]}")
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.strip().splitlines()) == 1, f"more than one line of JSON: {result.stdout}"
    return json.loads(result.stdout)


def library(kit, turns, width, space, inner, strap, freq, shielded=False):
    segments, vias, outer, edge = spiral.path(kit, turns, width, space, inner, strap=strap, freq=freq)
    record = Spiral("spiral", turns, width, space, inner, freq, segments, vias, {}, strap)
    marker = (-outer, edge, outer, outer)
    plate = shield.layout(segments, outer, edge, ring=guard.inner_box(marker)).record() if shielded else None
    series = resistance.series(record, kit, freq).total
    inductance = greenhouse.inductance(segments)
    branch = substrate.branch(segments, kit, plate, inductor.ring_taps(marker))
    plane = None if plate is None else substrate.plane(plate, kit)
    shunt = {"ls": inductance, "rs": series, "cs": capacitance.cs(segments, kit),
             "cox": capacitance.cox(segments, kit, plane), "rsi": branch.rsi, "csi": branch.csi}
    return {
        "l_greenhouse_nh": inductance * 1e9,
        "l_neumann_nh": neumann.inductance(segments) * 1e9,
        "terms": greenhouse.counts(greenhouse.terms(segments)),
        "rs_ohm": series,
        "cox_ff": shunt["cox"] * 1e15,
        "wl_over_r": 2 * math.pi * freq * inductance / series,
        "q": quality.q(freq, **shunt),
        "srf_ghz": quality.srf(**shunt) * 1e-9,
    }


def failed(result, message):
    # Expect a nonzero exit with the message and no traceback
    assert result.returncode != 0, f"exit 0 where it should fail: {result.stdout}"
    assert "Traceback" not in result.stderr, result.stderr
    assert message in result.stderr, f"{message!r} is not in {result.stderr!r}"
    assert not result.stdout


@pytest.mark.parametrize("command", ["module", "script"])
def test_json_keys_and_types(command):
    values = figures(run([*"spiral --json".split(), *geometry()], command))
    print(f"  {values}")
    assert set(values) == KEYS
    assert set(values["terms"]) == {"self", "positive", "negative"}
    assert all(type(count) is int for count in values["terms"].values())
    for key in KEYS - {"terms"}:
        assert type(values[key]) is float and values[key] > 0, f"{key} is {values[key]!r}"


@pytest.mark.parametrize("command, strap, freq, shielded", [
    ("module", False, None, False),
    ("script", True, None, False),
    ("module", True, 5e9, False),
    ("script", True, None, True),
])
def test_figures_equal_the_library(kit, command, strap, freq, shielded):
    turns = 3
    arguments = ["spiral", "--json", *geometry(turns)]
    if strap:
        arguments.append("--strap")
    if freq:
        arguments += ["--freq", f"{freq:g}"]
    if shielded:
        arguments.append("--shield")
    values = figures(run(arguments, command))
    expected = library(kit, turns, 10.0, 3.0, 60.0, strap, freq or spiral.DEFAULT_FREQ, shielded)
    for key in sorted(KEYS - {"terms"}):
        print(f"  {key}: {values[key]:.6g} against the library's {expected[key]:.6g}")
        assert values[key] == pytest.approx(expected[key], rel=1e-12, abs=0)
    assert values["terms"] == expected["terms"]
    assert values["terms"] == {"self": 4 * turns, "positive": 2 * turns * (turns - 1), "negative": 2 * turns ** 2}


def test_frequency_changes_rs_only():
    base = figures(run(["spiral", "--json", *geometry()]))
    high = figures(run(["spiral", "--json", *geometry(), "--freq", "10e9"]))
    assert high["l_greenhouse_nh"] == base["l_greenhouse_nh"] and high["cox_ff"] == base["cox_ff"]
    assert high["rs_ohm"] > base["rs_ohm"]


def test_shield_changes_q_and_cox():
    bare = figures(run(["spiral", "--json", *geometry(), "--strap"]))
    over = figures(run(["spiral", "--json", *geometry(), "--strap", "--shield"]))
    print(f"  bare: Cox {bare['cox_ff']:.2f} fF, Q {bare['q']:.3f}, self-resonance {bare['srf_ghz']:.2f} GHz; "
          f"shielded: Cox {over['cox_ff']:.2f} fF, Q {over['q']:.3f}, self-resonance {over['srf_ghz']:.2f} GHz")
    assert over["cox_ff"] > bare["cox_ff"]
    assert over["q"] != pytest.approx(bare["q"], rel=0.01, abs=0)
    assert over["srf_ghz"] < bare["srf_ghz"]
    for key in ("l_greenhouse_nh", "l_neumann_nh", "rs_ohm", "wl_over_r"):
        assert over[key] == bare[key]


def test_table_names_each_figure():
    result = run(["spiral", *geometry()], "script")
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    values = figures(run(["spiral", "--json", *geometry()], "script"))
    rows = {}
    for line in result.stdout.strip().splitlines():
        name, value, unit = re.fullmatch(r"(.+?)\s+([-+.\de]+)(?:\s+(\w+))?", line).groups()
        rows[name] = (float(value), unit or "")

    # Compare each row with its JSON figure to the printed digits
    expected = {
        "L, Greenhouse": (values["l_greenhouse_nh"], "nH", 3),
        "L, Neumann": (values["l_neumann_nh"], "nH", 3),
        "self terms": (values["terms"]["self"], "", 0),
        "positive terms": (values["terms"]["positive"], "", 0),
        "negative terms": (values["terms"]["negative"], "", 0),
        "Rs": (values["rs_ohm"], "ohm", 3),
        "Cox": (values["cox_ff"], "fF", 1),
        "wL/Rs": (values["wl_over_r"], "", 2),
        "Q": (values["q"], "", 2),
        "self-resonance": (values["srf_ghz"], "GHz", 2),
        "outer side": (60 + 2 * 3 * 10 + 2 * 2 * 3, "um", 0),
    }
    assert set(rows) == set(expected)
    for name, (value, unit, digits) in expected.items():
        assert rows[name] == (round(value, digits), unit), f"{name}: {rows[name]}"


def test_help():
    for arguments, word in ((["--help"], "spiral"), (["spiral", "--help"], "--inner")):
        result = run(arguments)
        assert result.returncode == 0 and word in result.stdout


def test_geometry_limits(kit):
    least_width = max(layers.rule("TM2_a"), layers.rule("TM1_a"), via.least_width(1))
    least_space = max(layers.rule("TM2_b"), layers.rule("TM1_b"))
    step = 2 * layers.GRID
    print(f"least width {least_width:g} um, least space {least_space:g} um, grid step {step:g} um")

    # Run one step past each limit
    cases = [
        (geometry(width=least_width - step, space=3, inner=60), "is under"),
        (geometry(width=10, space=least_space - step, inner=60), "is under"),
        (geometry(width=10, space=3, inner=2 * (10 + 3) + 10 - step), "inner diameter"),
        (geometry(width=10 + step / 2, space=3, inner=60), "not a multiple"),
        (geometry(width=10, space=3 + step / 2, inner=60), "not a multiple"),
        (geometry(turns=74, width=10, space=3, inner=82 + step), "do not fit"),
    ]
    for arguments, message in cases:
        result = run(["spiral", "--json", *arguments])
        failed(result, message)
        assert len(result.stderr.strip().splitlines()) == 1

    # Run exactly at each limit, with and without the strap
    least_inner = 2 * (least_width + least_space) + least_width
    for arguments in (geometry(1, least_width, least_space, least_inner), geometry(width=10, space=3, inner=36)):
        for strap in ([], ["--strap"]):
            values = figures(run(["spiral", "--json", *arguments, *strap]))
            print(f"  Ls {values['l_greenhouse_nh']:.4f} nH, Rs {values['rs_ohm']:.4f} ohm")


def test_resonance_above_the_search():
    # The least spiral that can be drawn resonates above 1 THz
    arguments = ["spiral", *geometry(1, 2, 2, 10)]
    values = figures(run([*arguments, "--json"]))
    result = run(arguments)
    print(f"  Q {values['q']:.4f}, srf_ghz {values['srf_ghz']!r}")
    assert values["srf_ghz"] is None and values["q"] > 0
    assert re.search(r"^self-resonance\s+over 1000  GHz$", result.stdout, re.M), result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["spiral", "--turns", "3", "--width", "10", "--space", "3"], "required: --inner"),
    (["spiral", *geometry()[:2], "--width", "abc", *geometry()[4:]], "'abc' is not a number"),
    (["spiral", "--turns", "2.5", *geometry()[2:]], "'2.5' is not a whole number"),
    (["spiral", "--turns", "0", *geometry()[2:]], "at least 1 turn"),
    (["spiral", *geometry()[:4], "--space", "-3", *geometry()[6:]], "must be positive"),
    (["spiral", *geometry(), "--freq", "nan"], "frequency must be positive and finite, not nan"),
    (["spiral", *geometry(), "--freq", "inf"], "frequency must be positive and finite, not inf"),
    (["spiral", *geometry(), "--freq", "-1"], "frequency must be positive and finite, not -1"),
    (["spiral", *geometry(), "--freq", "0"], "frequency must be positive and finite, not 0"),
    (["coil", *geometry()], "invalid choice: 'coil'"),
    ([], "required: command"),
])
def test_bad_arguments_fail(arguments, message):
    failed(run(arguments), message)


def test_tiny_frequency_gives_the_dc_resistance():
    values = [figures(run(["spiral", "--json", *geometry(), "--freq", freq]))["rs_ohm"] for freq in ("1e-300", "1")]
    print(f"Rs at 1e-300 Hz {values[0]:.6f} ohm, at 1 Hz {values[1]:.6f} ohm")
    assert values[0] == pytest.approx(values[1], rel=1e-4, abs=0)


@pytest.mark.parametrize("case, message", [
    ("unset", "PDK_ROOT is not set"),
    ("empty", "is not installed under"),
    ("garbled", "THICKNESS=three is not a number"),
])
def test_unreadable_stack_fails(tmp_path, case, message):
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    if case != "unset":
        env["PDK_ROOT"] = str(tmp_path)
    if case == "garbled":
        itf = tmp_path / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
        itf.parent.mkdir(parents=True)
        itf.write_text("CONDUCTOR TopMetal2 { THICKNESS=three }\n")
    result = run(["spiral", *geometry()], "script", env)
    failed(result, message)
    assert len(result.stderr.strip().splitlines()) == 1
