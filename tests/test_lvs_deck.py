# The kit's LVS deck on a shielded spiral

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, need

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import shielded_spiral  # noqa: E402

DECK = "libs.tech/klayout/tech/lvs/sg13g2.lvs"


def extracted(gds, folder):
    """The netlist that the kit's deck extracts from a layout, as signoff runs it."""
    need("klayout")
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / DECK
    target = folder / (gds.stem + ".cir")
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", "topcell=case",
               "-rd", f"target_netlist={target}", "-rd", f"report={folder / (gds.stem + '.lvsdb')}",
               "-rd", "log=/dev/null", "-rd", "run_mode=flat", "-rd", "thr=1", "-rd", "net_only=true",
               "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=300)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"the kit's LVS deck failed on {gds}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return target.read_text()


def inductors(netlist):
    return [line for line in netlist.splitlines()
            if not line.startswith(("*", ".")) and re.search(r"\sinductor\s", line)]


def test_deck_finds_no_inductor_over_the_shield(tmp_path):
    plain = extracted(shielded_spiral.build(tmp_path, False), tmp_path)
    shielded = extracted(shielded_spiral.build(tmp_path, True), tmp_path)
    print(f"without the shield the deck finds {inductors(plain)}")
    print(f"over the shield it finds {inductors(shielded)}")
    assert len(inductors(plain)) == 1
    assert inductors(shielded) == [], "the deck now reads a spiral over its shield; drop the tool: row of lna:lvs:lg"
