# Shared fixtures

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells" / "lg"))


@pytest.fixture(scope="session")
def kit():
    from emmcoil import stack
    return stack.load()


@pytest.fixture(scope="session")
def lg_build(tmp_path_factory):
    """A build folder holding lg's layout, segments and model, made afresh for the tests."""
    import layout as lg_layout
    from emmcoil import model
    folder = tmp_path_factory.mktemp("build")
    print(f"drawing lg into {folder}")
    lg_layout.build(folder)
    model.build(folder, ["lg"])
    return folder


def load_layout(name):
    """The layout script of a cell under cells/, loaded as a module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def need(*tools):
    missing = [tool for tool in tools if not shutil.which(tool)]
    if missing:
        pytest.fail(f"the test needs {', '.join(missing)} on PATH")


def run_ngspice(deck, names, timeout=120):
    """Run a deck in batch in its own folder; returns the run and the values it echoed as NAME = number."""
    import re
    import subprocess
    need("ngspice")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent,
                            timeout=timeout)
    pattern = "|".join(re.escape(name) for name in names)
    return result, dict(re.findall(rf"^({pattern}) = (\S+)", result.stdout, re.M))


def ngspice_failed(deck, result):
    pytest.fail(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
