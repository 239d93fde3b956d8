# ---------------------------------------------------------------------------
# table.py      device and size table of a cell
# ---------------------------------------------------------------------------

import pathlib
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent

TYPES = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BULK  = {"n": "VSS", "p": "VDD"}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    d: str
    g: str
    s: str
    w: float
    l: float

    @property
    def model(self):
        return TYPES[self.type]

    @property
    def bulk(self):
        return BULK[self.type]


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.d, device.g, device.s, device.bulk))
        return found


def table_path(cell, root=ROOT):
    return pathlib.Path(root) / "cells" / f"{cell}.toml"


def read(path):
    """The TOML of a size table."""
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such size table")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def load(path):
    path = pathlib.Path(path)
    data = read(path)

    for key in ("cell", "ports", "device"):
        if key not in data:
            raise TableError(f"{path}: no '{key}'")

    devices = []
    for name, entry in data["device"].items():
        missing = {"type", "d", "g", "s", "w", "l"} - set(entry)
        if missing:
            raise TableError(f"{path}: device {name} lacks {', '.join(sorted(missing))}")
        if entry["type"] not in TYPES:
            raise TableError(f"{path}: device {name} has type {entry['type']!r}, not n or p")
        for key in ("w", "l"):
            value = entry[key]
            if not isinstance(value, (int, float)) or value <= 0:
                raise TableError(f"{path}: device {name} has {key} = {value!r}")
        devices.append(Device(name, entry["type"], entry["d"], entry["g"], entry["s"],
                              float(entry["w"]), float(entry["l"])))

    return Cell(data["cell"], tuple(data["ports"]), tuple(devices))
