"""Sizing files: cells/NAME.toml holds a cell's PCell, function and device widths."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import nblock

ANT_DEVICES = ("N1", "N2", "N3", "N4", "P1", "P2", "P3")
PCELLS = ("AntGate", "Inverter", "Tap")


class SizingError(ValueError):
    pass


@dataclass
class Sizing:
    cell: str
    pcell: str
    function: str = ""
    widths: dict = field(default_factory=dict)
    sites: int = 0
    path: Path | None = None

    @property
    def inputs(self):
        if self.pcell == "AntGate":
            return ["CLK"] + nblock.leaves(nblock.parse(self.function))
        if self.pcell == "Inverter":
            return ["A"]
        return []

    @property
    def outputs(self):
        return ["Y"] if self.pcell in ("AntGate", "Inverter") else []

    @property
    def ports(self):
        return self.inputs + self.outputs + ["VDD", "VSS"]

    def expected_devices(self):
        if self.pcell == "AntGate":
            return list(ANT_DEVICES) + ["N" + pin for pin in nblock.leaves(nblock.parse(self.function))]
        if self.pcell == "Inverter":
            return ["N", "P"]
        return []

    def with_widths(self, overrides):
        widths = dict(self.widths)
        for device, value in overrides.items():
            if device not in widths:
                raise SizingError(f"{self.cell} has no device {device}; it has {', '.join(widths)}")
            widths[device] = value
        return Sizing(self.cell, self.pcell, self.function, widths, self.sites, self.path)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SizingError(f"{path}: not a readable sizing file: {err}") from None
    try:
        sizing = Sizing(cell=data["cell"], pcell=data["pcell"], function=data.get("function", ""),
                        widths={key: float(value) for key, value in data.get("widths", {}).items()},
                        sites=int(data.get("sites", 0)), path=path)
    except (KeyError, TypeError, ValueError) as err:
        raise SizingError(f"{path}: missing or bad entry {err}") from None
    if sizing.cell != path.stem:
        raise SizingError(f"{path}: names cell {sizing.cell}, not {path.stem}")
    if sizing.pcell not in PCELLS:
        raise SizingError(f"{path}: unknown pcell {sizing.pcell!r}")
    try:
        expected = sizing.expected_devices()
    except nblock.ExpressionError as err:
        raise SizingError(f"{path}: {err}") from None
    if sorted(sizing.widths) != sorted(expected):
        raise SizingError(f"{path}: widths are for {sorted(sizing.widths)}, the cell has {sorted(expected)}")
    return sizing


def load_cell(name, folder="cells"):
    return load(Path(folder) / f"{name}.toml")


def library(config="signoff/usher.toml"):
    """The library's cells and its tap cell, as the signoff configuration lists them."""
    try:
        data = tomllib.loads(Path(config).read_text())["library"]
        return list(data["cells"]), data["tap"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as err:
        raise SizingError(f"{config}: no [library] cells and tap ({err})") from None


def parse_overrides(items):
    overrides = {}
    for item in items or []:
        device, _, value = item.partition("=")
        device = device.strip()
        if device in overrides:
            raise SizingError(f"--w {item!r}: {device} is given twice")
        try:
            overrides[device] = float(value)
        except ValueError:
            raise SizingError(f"--w {item!r}: expected DEVICE=WIDTH in um") from None
    return overrides
