# ==============================================================================
# conftest.py  shared helpers of the tests
# ==============================================================================

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def model_library() -> pathlib.Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models can't be found"
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"no model library at {path}"
    return path


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset enable_noisy_r\n"


def run_ngspice(deck: pathlib.Path) -> str:
    """Runs one deck in batch mode on one thread and returns what it printed."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # res_xhigh_po is noiseless in ngspice without enable_noisy_r, so every deck sets it
    init = deck.parent / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def printed(output: str, name: str) -> float:
    """Value of the line 'name = value' that a deck printed; fails when there is none."""
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"the deck printed no {name}:\n{output[-2000:]}")


@pytest.fixture
def spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    return tmp_path
