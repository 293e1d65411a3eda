# Write doc/primitives.md, the device primitives' datasheet, from the case table and a sign-off report

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import primitives  # noqa: E402
from emmcoil.draw import drawing, layers, mim, mos, resistor, tap, via  # noqa: E402

REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"
CHECKS = ("drc", "lvs", "pex")

PRIMITIVES = {
    "mos": ("`emmcoil.draw.mos`", "sg13_lv_nmos with its fingers in pairs that share a drain, gate and source buses "
            "in Metal1, and substrate ties at its ends or in a ring, and within a row longer than these reach "
            "under LU.b, joined to them in Metal2"),
    "mirror": ("`emmcoil.draw.mirror`", "an sg13_lv_nmos mirror in one row, the reference fingers in the middle and "
               "dummy fingers at each end, with ties as mos"),
    "mim": ("`emmcoil.draw.mim`", "cap_cmim between Metal5 and TopMetal1"),
    "resistor": ("`emmcoil.draw.resistor`", "rppd in bars joined in Metal1"),
    "tap": ("`emmcoil.draw.tap`", "a ptap1 substrate tie or an ntap1 well tie"),
    "via": ("`emmcoil.draw.via`", "a via stack from Metal1 up to TopMetal2"),
}


def ports(kind, values):
    layout_ports = {"mos": "D, G, S and B (B left out without ties)", "mirror": "D_REF, D_OUT, G, S and B",
                    "mim": "PLUS (TopMetal1), MINUS (Metal5)", "resistor": "PLUS, MINUS", "tap": "TIE",
                    "via": "BOTTOM (Metal1), TOP (TopMetal2)"}
    return layout_ports[kind] + (" on Metal1" if kind in ("mos", "mirror", "resistor", "tap") else "")


def sizes(kind, values):
    um = lambda value: f"{value:g}"  # noqa: E731
    if kind == "mos":
        return (f"{values['fingers']} x {um(values['w'])} / {um(values['l'])}, ends {values['ends']}, "
                f"ties {values['ties']}, bus {um(values['bus'])}")
    if kind == "mirror":
        return (f"{values['n_ref']} : {values['n_out']} fingers of {um(values['w'])} / {um(values['l'])}, "
                f"{values['dummies']} dummy finger(s) at each end, ties {values['ties']}, bus {um(values['bus'])}")
    if kind == "mim":
        return f"{um(values['w'])} x {um(values['l'])}"
    if kind == "resistor":
        return (f"{um(values['w'])} wide, {um(values['l'])} long in {values['segments']} bar(s) "
                f"{um(values['space'])} apart")
    if kind == "tap":
        return f"{values['kind']}, {um(values['width'])} x {um(values['length'])}"
    return f"{values['lowest']} to {values['highest']}, {um(values['width'])} x {um(values['length'])}"


def partner_text(name):
    found = primitives.partner(name)
    if found is None:
        return "none"
    kind, values = found
    return {"mos": "an nmos, 1 x 1 / 0.13, without ties, its body on the tie",
            "resistor": "the default rppd" + (" in the tie's NWell" if primitives.arguments(name)[1].get("kind")
                                              == "ntap1" else ", its PLUS lifted by the stack")}[kind]


def read(path):
    try:
        report = json.loads(Path(path).read_text())
        figures, checks = report["figures"], report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path} is no readable sign-off report: {error}")
    return report, figures, checks


def verdicts(checks, name):
    """Each check's verdict on one cell, from the report's items."""
    found = {}
    for check in CHECKS:
        items = checks.get(check, {}).get("items", [])
        states = [item.get("status") for item in items if item.get("name") == name]
        if len(states) != 1:
            raise SystemExit(f"the report has {len(states)} {check} items for {name}, not one")
        found[check] = states[0]
    return found


def write(path, output, run):
    report, figures, checks = read(path)
    rows = []
    for name in primitives.CASES:
        kind, values = primitives.arguments(name)
        area = figures.get(f"{name}.area_um2")
        if not isinstance(area, (int, float)):
            raise SystemExit(f"the report holds no area for {name}")
        states = verdicts(checks, name)
        rows.append(f"| {name} | {sizes(kind, values)} | {partner_text(name)} | {area:.5g} | "
                    f"{', '.join(f'{check} {state}' for check, state in states.items())} |")
    most, widest, longest = mos.greatest()
    side, least, greatest = mim.limits()
    text = f"""# Device primitives

Written by `doc/primitives.py` from the case table `tests/cases/primitives.py` and the report of {run}
(signoff {report.get('version', '?')}, verdict {report['verdict']}). Do not edit by hand.

Every primitive is drawn by a generator of `emmcoil.draw` with `klayout.db` and signed off by `signoff` as a cell
of `signoff/primitives.toml`: the kit's DRC, LVS against the netlist that the case table writes, and Magic's
extraction. `make` writes each case's GDS and netlist under `build/primitives/`.

## Primitives

| primitive | generator | what it draws | ports |
|---|---|---|---|
""" + "\n".join(f"| {kind} | {module} | {what} | {ports(kind, {})} |" for kind, (module, what) in PRIMITIVES.items()) + f"""

## Limits

Each generator refuses a size outside these with a `SizeError` that names the size and its limit.

| primitive | least | greatest |
|---|---|---|
| mos | 1 finger, w {mos.least_width():.3g} um (a contact in its enclosure), l 0.13 um (Gat.a) | {most} fingers, w {widest:g} um, l {longest:g} um (the kit's nmos_maxNG, nmos_maxW, nmos_maxL); bus {drawing.WIDEST:g} um |
| mirror | 1 : 1, one dummy finger at each end, sizes as mos | {most} : {most}, {most // 2} dummy fingers at each end (the dummies are one device), sizes as mos |
| mim | side {side:g} um, area above {least:g} um2 (MIM.a, MIM.f) | area {greatest:g} um2 (MIM.g) |
| resistor | w 0.5 um (Rppd.a), each bar 0.5 um long (Rppd.e), bars {resistor.least_space():g} um apart | w {drawing.WIDEST:g} um, l {drawing.LONGEST:g} um, {resistor.most_bars()} bars (rppd_maxB), space {drawing.WIDEST:g} um |
| tap | side {tap.least_side():.3g} um, Activ area 0.122 um2 (Act.d) | {drawing.LONGEST:g} um along and {drawing.WIDEST:g} um across |
| via | side {via.least_side():g} um from Metal1 to TopMetal2 (TM2.a) | {drawing.LONGEST:g} um along and {drawing.WIDEST:g} um across |

The greatest widths of {drawing.WIDEST:g} um and lengths of {drawing.LONGEST:g} um of the resistor, taps and via
stacks are the library's own bounds (the kit's widest nmos finger and longest rppd), where the kit's table allows
more than a drawn cell needs.

## Cases

Each generator stands at its defaults, one other size and its least and greatest sizes; taps and via stacks,
whose only sizes are lengths, at their defaults and both ends (finding 39 of the design review). The mos also
stands at its most fingers at their least width and greatest length (`mos_long_thin`), where the ties within its
row are widened to the least areas of Activ and Metal1 (Act.d, M1.d). A tie or a via
stack is a wire that LVS cannot match alone, so its cell also holds the device that it ties or lifts, and the
area is the whole cell's. The ntap's partner is an rppd, whose bulk the LVS comparison does not hold, so the
ntap's contacts are not proved by LVS (`emmcoil:miss:ntap_tie` in `signoff/pending`).

The kit's DRC deck passes rule LU.b for a whole region of N+Activ once any part of it lies within
{layers.rule('LU_b'):g} um of a substrate tie, so a long row tied only at its ends passes it. The rule asks it of
each part: `emmcoil.checks.latchup` measures each part, and `tests/test_primitives.py` runs it on every case, where
any part out of reach fails the tests. The sign-off column below holds the kit's deck only.

| case | drawn sizes (um) | partner device | area (um2) | sign-off |
|---|---|---|---|---|
""" + "\n".join(rows) + "\n\nWhat the command left out, in its own notes:\n\n" + "\n".join(
        f"- {check}: {note}" for check in CHECKS for note in checks[check].get("notes", [])) + "\n"
    Path(output).write_text(text)
    return text


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__ or "Write the device primitives' datasheet")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--output", default=str(ROOT / "doc" / "primitives.md"))
    parser.add_argument("--run", help="the run that made the report, as the datasheet names it")
    given = parser.parse_args()
    run = given.run
    if not run:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                cwd=ROOT).stdout.strip()
        run = f"`signoff run signoff/primitives.toml` at commit {commit or 'unknown'}"
    write(given.report, given.output, run)
    print(f"wrote {given.output}")
