# The LNA's operating point on its schematic

import re
import subprocess

import pytest

from conftest import ROOT, need

# Corners where ngspice's direct Newton step once gave false operating points on the schematic (M1 off at
# ss_cold, IREF at -15 V and 37 mA in sample 11 at ff_hot_low); each is run with its 20 mismatch samples
CORNERS = ("ss_cold", "ff_hot_low")
BOUNDS = (3.0, 6.0)  # mA, far outside the design's 3.7 to 4.8 mA and far inside the false points


def supply_currents(corner):
    """The op bench's idd_ma on the schematic at one corner: nominal, and the least and greatest of its samples."""
    need("signoff", "ngspice")
    for built in ("build/netlists/op.spice", "build/netlists/lna.spice", "build/models/inductor2.lib"):
        assert (ROOT / built).is_file(), f"{built} is missing: run make views first"
    result = subprocess.run(["signoff", "sim", "signoff/lna.toml", "op", "--schematic", "--corner", corner],
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
    nominal = re.search(rf"^op {corner}: idd_ma=([-+.\de]+),", result.stdout, re.M)
    spread = re.search(rf"^op {corner} mismatch: idd_ma=([-+.\de]+)\.\.([-+.\de]+)\(", result.stdout, re.M)
    if not nominal or not spread:
        pytest.fail(f"signoff sim op at {corner} printed no idd_ma:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return float(nominal.group(1)), float(spread.group(1)), float(spread.group(2))


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_is_biased_on(corner):
    nominal, least, greatest = supply_currents(corner)
    print(f"{corner}: idd {nominal:.3f} mA, samples {least:.3f} to {greatest:.3f} mA")
    for current in (nominal, least, greatest):
        assert BOUNDS[0] < current < BOUNDS[1], f"the LNA draws {current:.3f} mA at {corner}, a false operating point"
