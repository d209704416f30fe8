# ==============================================================================
# design.py  design choices of sizing/design.toml, checked
# ==============================================================================

import math
import pathlib
import tomllib
from dataclasses import dataclass

from .. import tech

ROOT = pathlib.Path(__file__).resolve().parents[3]
DESIGN = ROOT / "sizing" / "design.toml"

KEYS = {
    "operating": ("vdd", "vdd_range", "vcmi", "vocm", "ibias", "source_drop"),
    "load": ("c_int", "c_next", "r_in", "r_d", "c_line", "c_summing", "rin_series"),
    "currents": ("input", "source", "booster_n", "follower", "booster_p", "cmfb", "cmfb_diode", "reference", "pbias",
                 "cascode_bias"),
    "compensation": ("booster_n", "booster_p"),
    "dac": ("vrefp", "vrefn", "fs", "switch_l", "finger_w", "ron_fraction", "settle_fraction", "driver_fanout"),
}
ROLES = ("input", "source", "cascode_p", "cascode_n", "sink", "booster_n", "follower", "booster_input",
         "booster_cascode", "cmfb_input", "cascode_bias")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Role:
    name: str
    device: str
    l: float
    gm_id: float | None = None
    id_w: float | None = None


@dataclass(frozen=True)
class Group:
    name: str
    devices: tuple[str, ...]
    pattern: int


@dataclass(frozen=True)
class Design:
    operating: dict
    load: dict
    currents: dict
    compensation: dict
    roles: dict[str, Role]
    dac: dict
    matched: dict[str, Group]


def number(section: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{section}.{key} = {value!r} is not a number")
    return float(value)


def load(path: pathlib.Path = DESIGN) -> Design:
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"no design file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from None

    sections = {}
    for section, keys in KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{path} has no [{section}] table")
        values = {}
        for key in keys:
            if key not in table:
                raise DesignError(f"{path} has no {section}.{key}")
            value = table[key]
            if key == "vdd_range":
                if not (isinstance(value, list) and len(value) == 2):
                    raise DesignError(f"{section}.{key} = {value!r} is not a pair of supplies")
                values[key] = tuple(number(section, key, item) for item in value)
            else:
                values[key] = number(section, key, value)
                if values[key] <= 0:
                    raise DesignError(f"{section}.{key} = {value!r} is not positive")
        unknown = set(table) - set(keys)
        if unknown:
            raise DesignError(f"{path} has unknown keys {', '.join(sorted(unknown))} in [{section}]")
        sections[section] = values

    roles = {}
    table = data.get("roles")
    if not isinstance(table, dict):
        raise DesignError(f"{path} has no [roles] tables")
    for name in ROLES:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{path} has no roles.{name}")
        device = entry.get("device")
        if device not in tech.MOS_DEVICES:
            raise DesignError(f"roles.{name}.device = {device!r} is not one of {', '.join(tech.MOS_DEVICES)}")
        if "l" not in entry:
            raise DesignError(f"{path} has no roles.{name}.l")
        given = [key for key in ("gm_id", "id_w") if key in entry]
        if len(given) != 1:
            raise DesignError(f"roles.{name} needs exactly one of gm_id and id_w")
        unknown = set(entry) - {"device", "l", "gm_id", "id_w"}
        if unknown:
            raise DesignError(f"roles.{name} has unknown keys {', '.join(sorted(unknown))}")
        roles[name] = Role(name, device, number(f"roles.{name}", "l", entry["l"]),
                           **{given[0]: number(f"roles.{name}", given[0], entry[given[0]])})
    return Design(sections["operating"], sections["load"], sections["currents"], sections["compensation"], roles,
                  sections["dac"], groups(path, data))


def groups(path: pathlib.Path, data: dict) -> dict[str, Group]:
    table = data.get("matched")
    if not isinstance(table, dict):
        raise DesignError(f"{path} has no [matched] tables")
    result, owner = {}, {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise DesignError(f"matched.{name} is not a table")
        unknown = set(entry) - {"devices", "pattern"}
        if unknown:
            raise DesignError(f"matched.{name} has unknown keys {', '.join(sorted(unknown))}")

        devices = entry.get("devices")
        if not isinstance(devices, list) or not devices or not all(
                isinstance(item, str) and len(item.split(".")) == 2 and all(item.split(".")) for item in devices):
            raise DesignError(f"matched.{name}.devices = {devices!r} is not a list of cell.device names")
        for item in devices:
            if item in owner:
                where = "twice in" if owner[item] == name else f"in both matched.{owner[item]} and"
                raise DesignError(f"{item} is {where} matched.{name}")
            owner[item] = name

        pattern = entry.get("pattern")
        if isinstance(pattern, bool) or not isinstance(pattern, int):
            raise DesignError(f"matched.{name}.pattern = {pattern!r} is not a whole number of fingers")
        if pattern < 1:
            raise DesignError(f"matched.{name}.pattern = {pattern} is under 1")
        result[name] = Group(name, tuple(devices), pattern)
    return result
