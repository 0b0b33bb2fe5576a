"""Reduced extraction of a drawn leaf cell, for the converter's long transients.

usage: python scripts/layout/reduce.py CELL MAGIC_NETLIST OUTPUT [--keep-fF 0.3] [--schematic PATH]

The devices are the schematic's own instances, so every half of a matched pair keeps its
own mismatch draw. Each transistor gets the drain and source areas and perimeters that
Magic extracted for its fingers, shared out by width, and pre_layout=0, so the model drops the
edge capacitance that the extraction already holds. Magic's wiring capacitors are kept
where they reach a rail or couple two nets by at least keep-fF. A smaller coupling is
folded into capacitance to vss at both of its nets, so the netlist holds at least all of
Magic's capacitance. Capacitance on a node inside a series resistor chain goes to the
chain's two ends in equal parts.
"""
import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

RAILS = ("vdd", "vss")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
INVERTER = {"sg13_lv_pmos": 1.12, "sg13_lv_nmos": 0.74}   # sg13g2_inv_1 widths in um


def read_magic(path):
    """Transistors, resistors and capacitors of a flat Magic netlist."""
    transistors, resistors, capacitors = [], [], []
    for text in netlist.lines(path):
        words = text.split()
        head = words[0]
        if head.lower().startswith((".subckt", ".ends")) or head.startswith("Rfloat"):
            continue
        if head.startswith("C"):
            capacitors.append((words[1], words[2], netlist.number(words[3])))
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = {key: value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        model = nets.pop()
        if model in MOS:
            transistors.append({"model": model, "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                                "w": netlist.number(params["w"]) * 1e6, "l": netlist.number(params["l"]) * 1e6,
                                "ad": netlist.number(params["ad"]), "as": netlist.number(params["as"]),
                                "pd": netlist.number(params["pd"]), "ps": netlist.number(params["ps"])})
        elif model == "rppd":
            resistors.append((nets[0], nets[1]))
        elif model != "cap_cmim":
            raise ValueError(f"{path}: {head} is a {model}, which this reduction does not know")
    return transistors, resistors, capacitors


def chain_ends(known, resistors):
    """For each node not in the schematic, the schematic nets that its resistor chain ends on."""
    neighbours = defaultdict(set)
    for a, b in resistors:
        neighbours[a].add(b)
        neighbours[b].add(a)
    ends = {}
    for start in neighbours:
        if start in known:
            continue
        seen, stack, found = {start}, [start], set()
        while stack:
            node = stack.pop()
            for other in neighbours[node]:
                if other in known:
                    found.add(other)
                elif other not in seen:
                    seen.add(other)
                    stack.append(other)
        ends[start] = sorted(found)
    return ends


def group_key(model, l, gate, bulk, drain, source):
    return (model, round(l, 4), gate, bulk, frozenset((drain, source)))


def junctions(cell, magic_transistors):
    """Drain and source area and perimeter for each schematic transistor, from Magic's fingers."""
    fingers = defaultdict(list)
    for finger in magic_transistors:
        if len({finger["d"], finger["g"], finger["s"], finger["b"]}) == 1:
            continue   # shorted dummy
        key = group_key(finger["model"], finger["l"], finger["g"], finger["b"], finger["d"], finger["s"])
        fingers[key].append(finger)

    groups = defaultdict(list)
    for name, kind, w, l, ng, drain, gate, source, bulk in cell.transistors:
        groups[group_key(f"sg13_lv_{kind}", l, gate, bulk, drain, source)].append((name, w, drain, source))

    result = {}
    for key, members in groups.items():
        found = fingers.pop(key, None)
        if not found:
            raise ValueError(f"{cell.name}: no extracted fingers for {[m[0] for m in members]}")
        drawn = sum(finger["w"] for finger in found)
        wanted = sum(member[1] for member in members)
        if abs(drawn - wanted) > 0.01 * wanted:
            raise ValueError(f"{cell.name}: {[m[0] for m in members]} drawn {drawn:.3f} um wide, "
                             f"schematic {wanted:.3f} um")
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger in found:
            area[finger["d"]] += finger["ad"]
            perimeter[finger["d"]] += finger["pd"]
            area[finger["s"]] += finger["as"]
            perimeter[finger["s"]] += finger["ps"]
        for name, w, drain, source in members:
            share = w / wanted
            if drain == source:
                share /= 2
            result[name] = {"ad": area[drain] * share, "pd": perimeter[drain] * share,
                            "as": area[source] * share, "ps": perimeter[source] * share}

    # what is left must be the kit inverters' devices
    inverter_pins = {(net_in, output) for _, net_in, output in cell.inverters}
    for key, found in fingers.items():
        model, _, gate, _, terminals = key
        rail = "vdd" if model == "sg13_lv_pmos" else "vss"
        outputs = set(terminals) - {rail}
        fits = len(outputs) == 1 and (gate, next(iter(outputs))) in inverter_pins
        if not fits or any(abs(finger["w"] - INVERTER[model]) > 1e-3 for finger in found):
            raise ValueError(f"{cell.name}: extracted {model} on gate {gate}, {sorted(terminals)} "
                             "matches no schematic device")
    return result


def capacitance(cell, resistors, capacitors, keep):
    """Capacitors of the reduced netlist, as {(net, net): farad}, vss last in each pair."""
    known = set(cell.ports) | {n for row in cell.transistors for n in row[5:]}
    known |= {n for row in cell.resistors for n in row[3:]} | {n for row in cell.capacitors for n in row[3:]}
    known |= {n for row in cell.inverters for n in row[1:]}
    ends = chain_ends(known, resistors)

    def spread(net):
        if net in ("0", "gnd"):
            return [("vss", 1.0)]
        if net in known:
            return [(net, 1.0)]
        targets = ends.get(net, [])
        return [(target, 1.0 / len(targets)) for target in targets]

    result = defaultdict(float)
    for a, b, value in capacitors:
        sides_a, sides_b = spread(a), spread(b)
        if not sides_a and not sides_b:
            continue   # between two floating pieces
        if not sides_a or not sides_b:
            for net, part in sides_a or sides_b:
                if net != "vss":
                    result[(net, "vss")] += value * part   # a floating piece, taken as ground
            continue
        for net_a, part_a in sides_a:
            for net_b, part_b in sides_b:
                c = value * part_a * part_b
                if net_a == net_b:
                    continue
                pair = tuple(sorted((net_a, net_b), key=lambda n: (n == "vss", n)))
                if pair[1] in RAILS or pair[0] in RAILS or c >= keep:
                    result[pair] += c
                else:
                    result[(net_a, "vss")] += c
                    result[(net_b, "vss")] += c
    return result


def schematic_lines(path, cell):
    """The schematic's device lines for one subcircuit, comments dropped."""
    inside, kept = False, []
    for text in netlist.lines(path):
        words = text.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return kept
        if inside:
            kept.append(words)
    raise ValueError(f"{path}: no subcircuit {cell}")


def kit_cell(name):
    """Device lines of a kit standard cell, with its ports, from the PDK's SPICE library."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ports, body = None, []
    for text in netlist.lines(path):
        words = text.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
        elif ports is not None and words[0].lower().startswith(".ends"):
            return ports, body
        elif ports is not None:
            body.append(words)
    raise ValueError(f"{path}: no cell {name}")


def flattened(words, cell_ports, cell_body):
    """A kit cell instance written out as its devices, named after the instance."""
    nets = dict(zip(cell_ports, words[1:1 + len(cell_ports)]))
    for device in cell_body:
        yield [f"{words[0]}_{device[0]}"] + [nets.get(word, word) for word in device[1:]]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("magic")
    parser.add_argument("output")
    parser.add_argument("--keep-fF", type=float, default=0.3)
    parser.add_argument("--schematic", help="default circuits/CELL.spice")
    args = parser.parse_args()

    schematic = Path(args.schematic or netlist.ROOT / "circuits" / f"{args.cell}.spice")
    cell = netlist.read(args.cell, schematic)
    transistors, resistors, capacitors = read_magic(args.magic)
    areas = junctions(cell, transistors)
    caps = capacitance(cell, resistors, capacitors, args.keep_fF * 1e-15)

    out = [f"* {args.cell}, reduced extraction: written by scripts/layout/reduce.py from {args.magic}",
           f".subckt {args.cell} {' '.join(cell.ports)}"]
    inverter = kit_cell("sg13g2_inv_1")
    for words in schematic_lines(schematic, args.cell):
        if words[-1] == "sg13g2_inv_1":
            out.extend(" ".join(device) + " pre_layout=0" for device in flattened(words, *inverter))
            continue
        text = " ".join(words)
        if words[0] in areas:
            junction = areas[words[0]]
            text += " " + " ".join(f"{key}={junction[key]:.4g}" for key in ("ad", "as", "pd", "ps"))
            text += " pre_layout=0"
        out.append(text)
    for index, ((a, b), value) in enumerate(sorted(caps.items())):
        out.append(f"Cx{index} {a} {b} {value:.4g}")
    out.append(f".ends {args.cell}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(out) + "\n")

    magic_total = sum(value for _, _, value in capacitors)
    print(f"{args.cell}: {len(caps)} capacitors, {sum(caps.values()) * 1e15:.1f} fF "
          f"(Magic {len(capacitors)}, {magic_total * 1e15:.1f} fF)")


if __name__ == "__main__":
    main()
