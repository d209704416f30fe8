# ==============================================================================
# decks.py  runs the integrator benches outside sign-off
# ==============================================================================

import importlib.util
import pathlib
import re
import sys
import threading
from dataclasses import dataclass

from .sizing.sweep import corner_models

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"


_LOADING = threading.RLock()


def bench_module(name: str):
    """A bench script of benches/, which runs under the system python3 and is no package."""
    with _LOADING:
        # one thread loads it; the others wait rather than see it half run, and a bench that loads another
        # while it runs holds the lock already
        if name in sys.modules:
            return sys.modules[name]
        spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        try:
            sys.modules[name] = module
            spec.loader.exec_module(module)
        except BaseException:
            del sys.modules[name]
            raise
        return module


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    rescap: str = "typical"
    temp: float = 27.0
    vdd: float = 1.4
    seed: int | None = None

    @property
    def name(self) -> str:
        text = f"{self.process}_{self.rescap}_{self.temp:g}_{self.vdd:g}"
        return text if self.seed is None else f"{text}_seed{self.seed}"


def header(corner: Corner) -> str:
    """Models, temperature, supply and seed, as the sign-off command writes them."""
    models = corner_models(corner.process, corner.rescap)
    if corner.seed is not None:
        models = models.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return "\n".join([models, f".option seed={corner.seed or 1}", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ""])


def prepare(netlist: str, folder: pathlib.Path, corner: Corner) -> tuple[pathlib.Path, pathlib.Path]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(netlist)
    return folder / "header.spice", folder / "cells.spice"


def run(deck: str, netlist: str, folder: pathlib.Path, corner: Corner = Corner(),
        expect: tuple[str, ...] = (), warm: re.Pattern | None = None) -> dict[str, float]:
    """One deck at one corner, with the same convergence aids as under sign-off."""
    header_path, netlist_path = prepare(netlist, folder, corner)
    return bench_module("run_deck").simulate(deck, header_path, netlist_path, folder, expect, warm=warm)
