# ==============================================================================
# tables.py  gm/ID table reader with checked interpolation
# ==============================================================================

import itertools
import math
import pathlib
from dataclasses import dataclass

import numpy as np

from .sweep import COLUMNS

AXES = ("l", "temp", "vsb", "vds")
UNITS = {"l": "um", "temp": "C", "vsb": "V", "vds": "V", "gm_id": "1/V", "id_w": "A/um", "vgs": "V"}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Query:
    device: str
    corner: str
    l: float
    temp: float
    vsb: float
    vds: float

    def where(self) -> str:
        return (f"{self.device} at {self.corner}, L = {self.l:g} um, {self.temp:g} C, "
                f"Vsb = {self.vsb:g} V, Vds = {self.vds:g} V")


def rising_run(key: np.ndarray) -> np.ndarray:
    """Indices of the longest run of finite, strictly rising values."""
    best, start = (0, 0), 0
    for index in range(1, len(key) + 1):
        ends = index == len(key) or not (np.isfinite(key[index]) and np.isfinite(key[index - 1])
                                          and key[index] > key[index - 1])
        if ends:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = index
    return np.arange(*best)


class Segment:
    """One step of a gate sweep, each column a monotone cubic (PCHIP) in Vgs.

    Straight lines between points 25 mV apart miss gm/ID and ID/W by more than
    one percent in moderate inversion; the cubic keeps both within a fraction
    of a percent. ID/W is interpolated as its logarithm.
    """

    def __init__(self, curve: np.ndarray, index: int):
        self.curve, self.index = curve, index
        vgs = curve[:, COLUMNS.index("vgs")]
        self.start, self.span = vgs[index], vgs[index + 1] - vgs[index]
        # the ends and end slopes of each column, kept for the bisections
        self.ends: dict[str, tuple[float, float, list[float], bool]] = {}

    def values(self, column: str) -> np.ndarray:
        values = self.curve[:, COLUMNS.index(column)]
        if column == "id_w":
            with np.errstate(divide="ignore", invalid="ignore"):
                values = np.log(values)
        return values

    def at(self, column: str, t: float) -> float:
        if column not in self.ends:
            values, j = self.values(column), self.index
            y0, y1, slopes = values[j], values[j + 1], [self.slope(values, k) for k in (j, j + 1)]
            self.ends[column] = (y0, y1, slopes, bool(all(np.isfinite([y0, y1] + slopes))))
        y0, y1, slopes, finite = self.ends[column]
        if not finite:
            result = y0 + t * (y1 - y0)
        else:
            h = self.span
            result = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * h * slopes[0]
                      + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * h * slopes[1])
        return math.exp(result) if column == "id_w" else result

    def slope(self, values: np.ndarray, k: int) -> float:
        h = self.span
        before = (values[k] - values[k - 1]) / h if k > 0 else None
        after = (values[k + 1] - values[k]) / h if k + 1 < len(values) else None
        if before is None or after is None:
            return after if before is None else before
        if before * after <= 0:
            return 0.0
        return 2 / (1 / before + 1 / after)


def solve(function, low: float, high: float) -> float:
    """Root of a function that changes sign over [low, high], by bisection."""
    at_low = function(low)
    if at_low == 0:
        return low
    for _ in range(60):
        middle = (low + high) / 2
        at_middle = function(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return (low + high) / 2


class DeviceTable:
    """One device at one corner on its full grid of L, temperature, Vsb, Vds and Vgs."""

    def __init__(self, path: pathlib.Path):
        self.path = path
        if not path.is_file():
            raise TableError(f"no table {path}; make tables writes it")
        rows = []
        names = None
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split(",")
            if names is None:
                if tuple(words) != COLUMNS:
                    raise TableError(f"{path}:{number}: the column line is not {','.join(COLUMNS)}")
                names = words
                continue
            if len(words) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(words)} values, not {len(COLUMNS)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise TableError(f"{path}:{number}: {error}") from None
        if names is None or not rows:
            raise TableError(f"{path} holds no column line or no rows")

        data = np.array(rows)
        self.axes = {name: np.unique(data[:, COLUMNS.index(name)]) for name in AXES + ("vgs",)}
        shape = tuple(len(self.axes[name]) for name in AXES + ("vgs",))
        if data.shape[0] != math.prod(shape):
            raise TableError(f"{path} holds {data.shape[0]} rows, not the {math.prod(shape)} of a full grid")
        order = np.lexsort([data[:, COLUMNS.index(name)] for name in reversed(AXES + ("vgs",))])
        self.grid = data[order].reshape(shape + (len(COLUMNS),))
        check = np.stack(np.meshgrid(*(self.axes[name] for name in AXES + ("vgs",)), indexing="ij"), axis=-1)
        keys = [COLUMNS.index(name) for name in AXES + ("vgs",)]
        if not np.array_equal(self.grid[..., keys], check):
            raise TableError(f"{path} repeats some grid points and misses others")

    # ------------------------------------------------------------------------------
    # Axes
    # ------------------------------------------------------------------------------

    def bracket(self, name: str, value: float, query: Query) -> list[tuple[int, float]]:
        """Grid indices around a value with their weights; refuses values off the swept range."""
        axis = self.axes[name]
        low, high = axis[0], axis[-1]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise TableError(f"{name} {value:g} {UNITS[name]} is outside the swept range "
                             f"{low:g} to {high:g} {UNITS[name]} of {query.device} at {query.corner}")
        upper = int(np.searchsorted(axis, value - 1e-9))
        if abs(axis[upper] - value) <= 1e-9 or upper == 0:
            return [(upper, 1.0)]
        a, b = axis[upper - 1], axis[upper]
        if name == "l":
            a, b, value = math.log(a), math.log(b), math.log(value)
        share = (value - a) / (b - a)
        return [(upper - 1, 1.0 - share), (upper, share)]

    # ------------------------------------------------------------------------------
    # Along the gate sweep
    # ------------------------------------------------------------------------------

    def along(self, curve: np.ndarray, column: str, target: str, value: float, query: Query) -> float:
        """A column where gm_id, id_w or vgs of one gate sweep reaches a value."""
        vgs = curve[:, COLUMNS.index("vgs")]
        if target == "vgs":
            key = vgs
        elif target == "id_w":
            with np.errstate(divide="ignore", invalid="ignore"):
                key = np.log(curve[:, COLUMNS.index("id_w")])
            value = math.log(value) if value > 0 else -math.inf
        else:
            # gm/ID falls with Vgs from its weak-inversion peak on
            key = -curve[:, COLUMNS.index("gm_id")]
            value = -value
        usable = rising_run(key)

        points = key[usable]
        if len(points) < 2:
            raise TableError(f"{target} does not rise or fall over the gate sweep of {query.where()}")
        if not points[0] - 1e-12 <= value <= points[-1] + 1e-12:
            shown = sorted(abs(math.exp(point)) if target == "id_w" else abs(point) for point in points[[0, -1]])
            given = math.exp(value) if target == "id_w" else abs(value)
            raise TableError(f"{target} {given:g} {UNITS[target]} is outside the swept range "
                             f"{shown[0]:.4g} to {shown[1]:.4g} {UNITS[target]} of {query.where()}")

        step = max(min(int(np.searchsorted(points, value)), len(points) - 1), 1)
        segment = Segment(curve, int(usable[step - 1]))
        if target == "vgs":
            share = (value - segment.start) / segment.span
        elif target == "id_w":
            share = solve(lambda t: math.log(segment.at("id_w", t)) - value, 0.0, 1.0)
        else:
            share = solve(lambda t: value + segment.at("gm_id", t), 0.0, 1.0)
        return segment.at(column, share)

    def lookup(self, query: Query, column: str, target: str, value: float) -> float:
        if column not in COLUMNS:
            raise TableError(f"no column {column}; the tables hold {', '.join(COLUMNS)}")
        if target not in ("gm_id", "id_w", "vgs"):
            raise TableError(f"a point on the gate sweep is given by gm_id, id_w or vgs, not {target}")
        if target == "vgs":
            self.bracket("vgs", value, query)
        brackets = [self.bracket(name, getattr(query, name), query) for name in AXES]
        result = 0.0
        for corner in itertools.product(*brackets):
            weight = math.prod(share for _, share in corner)
            if weight == 0:
                continue
            curve = self.grid[tuple(index for index, _ in corner)]
            result += weight * self.along(curve, column, target, value, query)
        return result


class Tables:
    """All tables of a folder, read when first asked for."""

    def __init__(self, folder: pathlib.Path | str = "build/tables"):
        self.folder = pathlib.Path(folder)
        self.loaded: dict[tuple[str, str], DeviceTable] = {}

    def table(self, device: str, corner: str) -> DeviceTable:
        if (device, corner) not in self.loaded:
            self.loaded[device, corner] = DeviceTable(self.folder / f"{device}_{corner}.csv")
        return self.loaded[device, corner]

    def at(self, device: str, corner: str, l: float, temp: float, vsb: float, vds: float, column: str,
           gm_id: float | None = None, id_w: float | None = None, vgs: float | None = None) -> float:
        """Column value of a device where its gm/ID, current density or Vgs has the given value."""
        given = {name: value for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs))
                 if value is not None}
        if len(given) != 1:
            raise TableError("give exactly one of gm_id, id_w and vgs")
        (target, value), = given.items()
        query = Query(device, corner, l, temp, vsb, vds)
        return self.table(device, corner).lookup(query, column, target, value)
