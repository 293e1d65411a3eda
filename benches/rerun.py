# Running a signoff run folder again

import os
import shutil
import subprocess
from pathlib import Path

MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(folder):
    """Load the kit's compiled device models in a run folder, as signoff does for its own runs, and hold
    ngspice to one thread, because several runs share the cores."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (Path(folder) / ".spiceinit").write_text("".join(f"osdi {models / name}\n" for name in MODELS)
                                             + "set num_threads=1\n")


def copied(folder, suffix, change):
    """A copy of a run folder beside it, named with a suffix, with its cells changed by `change`."""
    folder = Path(folder)
    copy = folder.with_name(f"{folder.name}.{suffix}")
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(folder, copy)
    (copy / "cells.spice").write_text(change((folder / "cells.spice").read_text()))
    return copy


def ngspice(folder, deck="run.sp", timeout=300):
    """One batch run of a deck in a run folder, with the kit's device models loaded."""
    spiceinit(folder)
    return subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder, timeout=timeout,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
