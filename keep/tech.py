"""SG13G2 layers, grid and rules, read from the kit's own files."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KITS = {"ihp-sg13g2": "sg13g2"}


class TechError(ValueError):
    pass


def kit_root(kit):
    if kit not in KITS:
        raise TechError(f"unknown kit '{kit}': KEEP draws only for {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set: it must point at the folder holding ihp-sg13g2")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise TechError(f"kit '{kit}' not found under PDK_ROOT ({root})")
    return root


def _klayout_folder(kit):
    return kit_root(kit) / "libs.tech" / "klayout"


# SI prefixes of the kit's lengths, in um, and of its other values
MICRONS = {"m": 1e3, "u": 1.0, "n": 1e-3}
PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _scaled(value, prefixes, what):
    """'1.5m' -> 1.5 times the prefix's factor; a value with no known prefix is an error."""
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-z])\s*", str(value))
    if match and match.group(2) in prefixes:
        try:
            return float(match.group(1)) * prefixes[match.group(2)]
        except ValueError:
            pass
    raise TechError(f"kit value '{value}' is not {what}")


def _micron(value):
    """'0.30u' or 0.3 -> 0.3, '1m' -> 1000 (um)."""
    if isinstance(value, (int, float)):
        return float(value)
    return _scaled(value, MICRONS, "a length in um")


class Tech:
    def __init__(self, kit="ihp-sg13g2"):
        self.kit = kit
        folder = _klayout_folder(kit)
        self.layers = self._read_layers(folder / "tech" / f"{KITS[kit]}.lyp")
        self.rules = self._read_rules(folder / "python" / "sg13g2_pycell_lib")
        self.grid_nm = round(self.rules["grid"] * 1000)

    @staticmethod
    def _read_layers(path):
        if not path.is_file():
            raise TechError(f"layer properties file missing: {path}")
        layers = {}
        for entry in ElementTree.parse(path).getroot().iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source:
                continue
            match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
            if match:
                layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
        if "Activ.drawing" not in layers:
            raise TechError(f"no Activ.drawing layer in {path}")
        return layers

    @staticmethod
    def _read_rules(folder):
        rules = {}
        for name in ("sg13g2_tech.json", "sg13g2_tech_mod.json"):
            path = folder / name
            if not path.is_file():
                raise TechError(f"kit rule file missing: {path}")
            rules.update(json.loads(path.read_text())["techParams"])
        return rules

    def layer(self, name):
        """'Metal1' -> drawing layer; 'Metal1.pin' -> that purpose."""
        key = name if "." in name else f"{name}.drawing"
        if key not in self.layers:
            raise TechError(f"layer '{key}' is not in the kit's layer table")
        return self.layers[key]

    def _value(self, name):
        if name not in self.rules:
            raise TechError(f"rule '{name}' is not in the kit's rule table")
        return self.rules[name]

    def rule(self, name):
        """A rule value in um, e.g. rule('Cnt_a')."""
        return _micron(self._value(name))

    def quantity(self, name):
        """A value in SI units from its prefix, e.g. quantity('cmim_maxC') == 8e-12."""
        return _scaled(self._value(name), PREFIXES, "a value with an SI prefix")

    def nm(self, name):
        return round(self.rule(name) * 1000)

    def count(self, name):
        """A whole-number rule, e.g. count('nmosHV_maxNG')."""
        value = str(self._value(name)).strip()
        if not re.fullmatch(r"[0-9]+", value):
            raise TechError(f"kit value '{value}' of {name} is not a whole number")
        return int(value)


@lru_cache(maxsize=None)
def tech(kit="ihp-sg13g2"):
    return Tech(kit)
