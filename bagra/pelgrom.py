"""Pelgrom mismatch coefficients of the kit's sg13_lv devices, read from its ngspice mismatch library."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from bagra import spice

KINDS = ("nmos", "pmos")
PARAMETERS = ("delvto", "factuo", "w", "l")


class MismatchLibraryError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """One-sigma mismatch of one device kind.

    delvto (V um) and factuo (relative, um) scale as one over the square root of the gate
    area in um2; dw and dl (m) are absolute.
    """

    kind: str
    delvto: float
    factuo: float
    dw: float
    dl: float

    def sigmas(self, w, l, multiplier=1):
        area_um2 = multiplier * w * l * 1e12
        if not area_um2 > 0:
            raise ValueError(f"gate area must be positive, got w={w} l={l} m={multiplier}")
        root = math.sqrt(area_um2)
        return {"delvto": self.delvto / root, "factuo": self.factuo / root, "w": self.dw, "l": self.dl}

    def deviate(self, w, l, normals, multiplier=1):
        """Instance values for four standard-normal draws, in the order of PARAMETERS."""
        if len(normals) != len(PARAMETERS):
            raise ValueError(f"need {len(PARAMETERS)} draws per device, got {len(normals)}")
        sigma = self.sigmas(w, l, multiplier)
        delvto, factuo, dw, dl = (float(value) for value in normals)
        return {
            "delvto": sigma["delvto"] * delvto,
            "factuo": 1.0 + sigma["factuo"] * factuo,
            "w": w + sigma["w"] * dw,
            "l": l + sigma["l"] * dl,
        }


def models_folder():
    return spice.pdk_root() / "libs.tech" / "ngspice" / "models"


PARAM_LINE = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
AREA_SCALED = re.compile(r"(delvto|factuo)\s*=\s*'agauss\(\s*[01]\s*,\s*(\w+)\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)")
ABSOLUTE = re.compile(r"\b(w|l)\s*=\s*'agauss\(\s*(w|l)\s*,\s*(\w+)\s*,")


def _values(text):
    values = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def _subckt(text, kind):
    match = re.search(rf"^\.subckt\s+sg13_lv_{kind}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MismatchLibraryError(f"no subcircuit sg13_lv_{kind} in the mismatch model file")
    return match.group(1)


def _names(body, kind):
    """Parameter name used for each of delvto, factuo, w and l; every branch must agree."""
    names = {}
    for parameter, name in AREA_SCALED.findall(body):
        names.setdefault(parameter, set()).add(name)
    for parameter, nominal, name in ABSOLUTE.findall(body):
        if parameter != nominal:
            raise MismatchLibraryError(f"sg13_lv_{kind}: {parameter} varies around {nominal}")
        names.setdefault(parameter, set()).add(name)
    result = {}
    for parameter in PARAMETERS:
        found = names.get(parameter, set())
        if len(found) != 1:
            raise MismatchLibraryError(
                f"sg13_lv_{kind}: expected one coefficient for {parameter}, found {sorted(found) or 'none'}")
        result[parameter] = found.pop()
    return result


def parse(parameter_text, model_text, kind):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")
    names = _names(_subckt(model_text, kind), kind)
    values = _values(parameter_text)
    missing = [names[p] for p in PARAMETERS if names[p] not in values]
    if missing:
        raise MismatchLibraryError(f"sg13_lv_{kind}: no value for {', '.join(missing)}")
    coefficient = {p: values[names[p]] for p in PARAMETERS}
    for parameter, value in coefficient.items():
        if not (math.isfinite(value) and value > 0):
            raise MismatchLibraryError(f"sg13_lv_{kind}: {parameter} coefficient {value} is not positive")
    return Coefficients(kind, coefficient["delvto"], coefficient["factuo"],
                        coefficient["w"], coefficient["l"])


def read(kind, folder=None):
    folder = Path(folder) if folder else models_folder()
    parameter_text = (folder / "sg13g2_moslv_mismatch.lib").read_text()
    model_text = (folder / "sg13g2_moslv_mod_mismatch.lib").read_text()
    return parse(parameter_text, model_text, kind)
