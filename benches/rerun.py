# Running a signoff run folder again

import os
from pathlib import Path

MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(folder):
    """Load the kit's compiled device models in a run folder, as signoff does for its own runs."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (Path(folder) / ".spiceinit").write_text("".join(f"osdi {models / name}\n" for name in MODELS))
