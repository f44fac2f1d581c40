"""The ihp-sg13g2 kit as usher sees it: rule values, layer numbers, device and model names."""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MODEL_LIB = "cornerMOSlv.lib"
LENGTH_UM = 0.13

LAYER_NAMES = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD", "prBoundary")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    purpose: str
    number: int
    datatype: int


class Kit:
    def __init__(self, root=None, name=KIT_NAME):
        if name != KIT_NAME:
            raise KitError(f"unknown kit {name!r}: usher knows only {KIT_NAME}")
        if root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set")
            root = Path(pdk_root) / name
        self.root = Path(root)
        if not self.root.is_dir():
            raise KitError(f"kit root {self.root} does not exist")
        self.name = name
        self._rules = self._read_rules()
        self._layers = self._read_layers()

    # files
    @property
    def tech_json(self):
        return self.root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

    @property
    def layer_properties(self):
        return self.root / "libs.tech/klayout/tech/sg13g2.lyp"

    @property
    def spiceinit(self):
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def model_lib(self):
        return self.root / "libs.tech/ngspice/models" / MODEL_LIB

    @property
    def tech_lef(self):
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

    def _read_rules(self):
        path = self.tech_json
        if not path.is_file():
            raise KitError(f"kit rule file {path} does not exist")
        try:
            params = json.loads(path.read_text())["techParams"]
        except (ValueError, KeyError) as err:
            raise KitError(f"kit rule file {path} has no techParams: {err}") from err
        return params

    def _read_layers(self):
        path = self.layer_properties
        if not path.is_file():
            raise KitError(f"kit layer map {path} does not exist")
        text = path.read_text()
        layers = {}
        for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
            match = re.fullmatch(r"(\w+)\.(\w+)\s+(\d+)/(\d+)(@\d+)?", name.strip() + " " + source.strip())
            if match:
                layer, purpose, number, datatype = match.group(1, 2, 3, 4)
                layers[(layer, purpose)] = Layer(layer, purpose, int(number), int(datatype))
        return layers

    # rules, in um
    def rule(self, key):
        try:
            value = self._rules[key]
        except KeyError:
            raise KitError(f"rule {key} is missing from {self.tech_json}") from None
        try:
            return float(value)
        except (TypeError, ValueError):
            raise KitError(f"rule {key} in {self.tech_json} is not a number: {value!r}") from None

    def __getitem__(self, key):
        return self.rule(key)

    def layer(self, name, purpose="drawing"):
        try:
            return self._layers[(name, purpose)]
        except KeyError:
            raise KitError(f"layer {name}.{purpose} is missing from {self.layer_properties}") from None

    @property
    def grid(self):
        return self.rule("grid")

    def snap(self, value):
        grid = self.grid
        return round(round(value / grid) * grid, 6)

    def spice_library(self, corner):
        return f".lib {self.model_lib} mos_{corner}"


_default = None


def default_kit():
    global _default
    if _default is None:
        _default = Kit()
    return _default
