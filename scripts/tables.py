#!/usr/bin/env python3
"""Build the gm/ID and inverter delay tables with ngspice at every corner (make tables)."""

import argparse
import csv
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bagra import spice  # noqa: E402

LENGTHS_UM = [0.13, 0.18, 0.26, 0.5, 1.0, 2.0]
DRAINS_V = [0.1, 0.2, 0.4, 0.6]
WIDTH_UM = 10.0
STEP_V = 0.01
INVERTERS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"]
LOADS_FF = [5, 10, 20, 50, 100, 200]
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]


def device_deck(corner, kind):
    # PMOS is swept with source and body at ground and negative terminals
    sign = -1 if kind == "pmos" else 1
    vdd = spice.corners()[corner]["vdd"]
    lines = [f"{kind} gm/ID sweep", spice.header(corner).rstrip()]
    lines += ["vd d 0 0", "vg g 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index} d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u")
    saves = " ".join(f"@n.x{i}.nsg13_lv_{kind}[{q}]" for i in range(len(LENGTHS_UM)) for q in QUANTITIES)
    lines += [".control", "set num_threads=1", f"save {saves}"]
    for drain in DRAINS_V + [vdd]:
        lines.append(f"alter vd dc = {sign * drain}")
        if sign > 0:
            lines.append(f"dc vg 0 {vdd} {STEP_V}")
        else:
            lines.append(f"dc vg {-vdd} 0 {STEP_V}")
        cols = " ".join(f"@n.x{i}.nsg13_lv_{kind}[{q}]" for i in range(len(LENGTHS_UM)) for q in QUANTITIES)
        lines.append(f"wrdata sweep_{drain:.2f}.txt {cols}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [d for d in DRAINS_V + [vdd]]


def device_table(corner, kind, folder):
    deck, drains = device_deck(corner, kind)
    spice.run(deck, folder, name=f"{kind}")
    rows = []
    for drain in drains:
        data = np.loadtxt(Path(folder) / f"sweep_{drain:.2f}.txt")
        # wrdata writes the sweep value before every column
        values = data[:, 1::2]
        gate = np.abs(data[:, 0])
        for index, length in enumerate(LENGTHS_UM):
            block = values[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]
            ids, gm, gds, cgg, cgsol, cgdol, vth = (np.abs(block[:, k]) for k in range(len(QUANTITIES)))
            for row in range(len(gate)):
                if ids[row] < 1e-12:
                    continue
                ctotal = cgg[row] + cgsol[row] + cgdol[row]
                rows.append({
                    "corner": corner, "kind": kind, "l_um": length, "vds": drain,
                    "vgs": round(gate[row], 4),
                    "id_per_um": ids[row] / WIDTH_UM,
                    "gm_id": gm[row] / ids[row],
                    "gm_gds": gm[row] / gds[row] if gds[row] > 0 else float("inf"),
                    "ft_ghz": gm[row] / (2 * np.pi * ctotal) / 1e9,
                    "vth": vth[row],
                })
    return rows


def inverter_deck(corner):
    lines = ["kit inverter delay", spice.header(corner).rstrip(),
             f".include {spice.pdk_root()}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)",
             "xdrv a in vdd 0 sg13g2_inv_4"]
    measures = []
    for cell in INVERTERS:
        for load in LOADS_FF:
            node = f"y_{cell}_{load}"
            lines.append(f"x_{cell}_{load} {node} a vdd 0 {cell}")
            lines.append(f"c_{cell}_{load} {node} 0 {load}f")
            measures.append((cell, load, node))
    lines += [".control", "set num_threads=1", "tran 2p 8n", "let half = v(vdd)[0]/2"]
    for cell, load, node in measures:
        lines.append(f"meas tran r_{cell}_{load} trig v(a) val=$&half fall=2 targ v({node}) val=$&half rise=2")
        lines.append(f"meas tran f_{cell}_{load} trig v(a) val=$&half rise=2 targ v({node}) val=$&half fall=2")
        lines.append(f"print r_{cell}_{load} f_{cell}_{load}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def inverter_table(corner, folder):
    deck, measures = inverter_deck(corner)
    log = spice.run(deck, folder, name="inverter")
    names = [f"{edge}_{cell}_{load}" for cell, load, _ in measures for edge in "rf"]
    values = spice.figures(log, names)
    return [{"corner": corner, "cell": cell, "load_ff": load,
             "rise_ps": values[f"r_{cell}_{load}"] * 1e12,
             "fall_ps": values[f"f_{cell}_{load}"] * 1e12} for cell, load, _ in measures]


def job(args):
    corner, what, folder = args
    if what == "inverter":
        return "inverter", corner, inverter_table(corner, folder)
    return what, corner, device_table(corner, what, folder)


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out)
    jobs = [(corner, what, out / "runs" / f"{corner}_{what}")
            for corner in spice.corners() for what in ("nmos", "pmos", "inverter")]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for what, corner, rows in pool.map(job, jobs):
            write(out / f"{corner}_{what}.csv", rows)
            print(f"{corner} {what}: {len(rows)} rows")


if __name__ == "__main__":
    main()
