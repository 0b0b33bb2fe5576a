"""Device lists of a slice, read from its schematic in circuits/."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip())
    if match is None:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def microns(text):
    """A length in um, as an int where it is whole, so names and PCell values read as written."""
    value = round(number(text) * 1e6, 6)
    return int(value) if value == int(value) else value


class Slice:
    """Ports and devices of one subcircuit, grouped by the kind of device."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.transistors = []      # name, kind, w, l, ng, drain, gate, source, bulk
        self.resistors = []        # name, w, l, end, end (rppd, bulk on vss)
        self.capacitors = []       # name, w, l, top plate, bottom plate (cap_cmim)
        self.inverters = []        # name, input, output (sg13g2_inv_1)

    def device(self, name):
        for table in (self.transistors, self.resistors, self.capacitors, self.inverters):
            for row in table:
                if row[0] == name:
                    return row
        raise KeyError(f"{self.name}: no device {name}")


def lines(path):
    """Logical lines without comments, continuation lines joined."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:]
        else:
            joined.append(text.strip())
    return joined


def read(cell, path=None):
    path = Path(path) if path else ROOT / "circuits" / f"{cell}.spice"
    found = None
    for text in lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            found = Slice(cell, words[2:])
            continue
        if found is None:
            continue
        if keyword.startswith(".ends"):
            return found
        if not keyword.startswith("x"):
            raise ValueError(f"{path}: {cell} holds {words[0]}, which the layout cannot draw")

        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nets.pop()
        name = words[0]
        if "m" in params:
            raise ValueError(f"{path}: {name} has m=, which the layout would not repeat")
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = model.split("_")[-1]
            found.transistors.append((name, kind, microns(params["w"]), microns(params["l"]),
                                      int(params.get("ng", 1)), *nets))
        elif model == "rppd":
            if params.get("b", "0") != "0":
                raise ValueError(f"{path}: {name} is bent, and the layout draws straight bars")
            found.resistors.append((name, microns(params["w"]), microns(params["l"]), nets[0], nets[1]))
        elif model == "cap_cmim":
            found.capacitors.append((name, microns(params["w"]), microns(params["l"]), nets[0], nets[1]))
        elif model == "sg13g2_inv_1":
            output, net_in = nets[0], nets[1]
            found.inverters.append((name, net_in, output))
        else:
            raise ValueError(f"{path}: {name} is a {model}, which the layout does not draw")
    raise ValueError(f"{path}: no subcircuit {cell}")


def ports(cell, path=None):
    """The port order of a subcircuit, whatever it instantiates."""
    path = Path(path) if path else ROOT / "circuits" / f"{cell}.spice"
    for text in lines(path):
        words = text.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path}: no subcircuit {cell}")
