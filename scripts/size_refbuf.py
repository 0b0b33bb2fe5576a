#!/usr/bin/env python3
"""Particle-swarm sizing of bagra_refbuf with a fixed-seed mismatch yield estimate.

The flow follows "A Hybrid Sampling Method for the Automatic Design of Analog Integrated Circuits
Considering Yield Optimization": the cost with a yield term of section 2.3 (equation 2.3), the
sizing flow of chapter 3, the swarm of chapter 4, and section 6.2 for Latin hypercube samples in
the early iterations, simple random ones later, and a yield estimate for feasible candidates
only. The standard error of a sampled yield is the one of "Automatic Design of Analog Integrated
Circuits Under Process Parameter Variability", sections 2.1 and 2.2.
"""

import argparse
import math
import queue
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bagra import pelgrom, pso, spice, yieldest  # noqa: E402

ROOT = spice.ROOT
CORNERS = ("ss_cold", "tt", "ff_hot")
LSB_HALF_MV = 9.375
VREF = 0.85

# specification limits and the design targets below them
PM_LIMIT, PM_TARGET = 60.0, 65.0
STARTUP_LIMIT_NS, STARTUP_TARGET_NS = 150.0, 90.0
OFFSET_3SIGMA_MV = 4.7
SYSTEMATIC_TARGET_MV = 2.0
POWER_BUDGET_MW = 0.9

# cost weights of equation 2.3: objectives, constraint penalties, yield
WEIGHTS = {"startup": 0.5, "power": 0.5, "pm": 10.0, "systematic": 2.0, "late": 2.0, "yield": 5.0}
FAILED_COST = 100.0

VARIABLES = [
    pso.Variable("win", 2e-6, 20e-6, log=True),
    pso.Variable("lin", 0.5e-6, 8e-6, log=True),
    pso.Variable("wld", 5e-6, 60e-6, log=True),
    pso.Variable("lld", 0.3e-6, 3e-6, log=True),
    pso.Variable("wout", 100e-6, 600e-6, log=True),
    pso.Variable("lout", 0.13e-6, 0.5e-6, log=True),
    pso.Variable("ntail", 2.0, 8.0),
    pso.Variable("nsink", 4.0, 30.0),
    pso.Variable("cc", 0.4e-12, 4e-12, log=True),
]

# hand starts: the headroom study at ss_cold (narrow input fingers, short load), and the
# matching study after the first 8 x 6 swarm, whose best lost its offset to a small load
HAND_STARTS = [
    {"win": 8e-6, "lin": 3e-6, "wld": 40e-6, "lld": 0.5e-6, "wout": 200e-6,
     "lout": 0.2e-6, "ntail": 4.0, "nsink": 20.0, "cc": 1.5e-12},
    {"win": 10.38e-6, "lin": 3.4e-6, "wld": 40e-6, "lld": 1.2e-6, "wout": 450.56e-6,
     "lout": 0.36e-6, "ntail": 3.0, "nsink": 21.75, "cc": 1.5e-12},
]

# devices that take mismatch: instance, kind, and their w and l from the sizes
MISMATCH_DEVICES = {
    "xm1": ("nmos", lambda s: (s["win"], s["lin"])),
    "xm2": ("nmos", lambda s: (s["win"], s["lin"])),
    "xm3": ("pmos", lambda s: (s["wld"], s["lld"])),
    "xm4": ("pmos", lambda s: (s["wld"], s["lld"])),
    "xm5": ("pmos", lambda s: (s["wout"], s["lout"])),
    "xmta": ("nmos", lambda s: (s["ntail"] * 4e-6, 0.5e-6)),
    "xmtb": ("nmos", lambda s: (s["ntail"] * 1e-6, 0.5e-6)),
    "xmsa": ("nmos", lambda s: (s["nsink"] * 4e-6, 0.5e-6)),
    "xmsb": ("nmos", lambda s: (s["nsink"] * 1e-6, 0.5e-6)),
}


def snapped(sizes):
    """Sizes on the drawing grid: 10 nm for w and l, 0.01 pF, quarter steps for the copies."""
    result = {}
    for name, value in sizes.items():
        if name in ("ntail", "nsink"):
            result[name] = round(value * 4) / 4
        elif name == "cc":
            result[name] = round(value * 1e14) / 1e14
        else:
            result[name] = round(value * 1e8) / 1e8
    return result


def spice_options():
    with open(ROOT / "signoff" / "bagra.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def instance_parameters(sizes):
    return " ".join(f"{name}={value:.6g}" for name, value in sizes.items())


def ladder():
    lines = []
    for unit in range(1, 137):
        top = "vrefp" if unit == 136 else f"lad{unit}"
        bottom = "0" if unit == 1 else f"lad{unit - 1}"
        lines.append(f"xlad{unit} {top} {bottom} 0 rppd w=10u l=1u b=0")
    return "\n".join(lines)


def circuit(corner, sizes, seed=None):
    """Bias, buffer and ladder with the bench's sources; en is high at the operating point."""
    return f"""* bagra_refbuf sizing run
{spice.header(corner, seed=seed)}.options {spice_options()}
.include {ROOT}/circuits/bagra_bias.spice
.include {ROOT}/circuits/bagra_refbuf.spice
vsup vdd 0 dc {{vdd}}
vrefsrc vrefsrc 0 dc {{vref}}
rvref vrefsrc vref 1k
ib vdd ibias dc {{ibias}}
ven enraw 0 dc {{vdd}} pulse(0 {{vdd}} 10n 100p 100p 1 2)
ren enraw en 100
xbias ibias en nbias pbias vwell vdd 0 bagra_bias
xbuf vref vrefp en nbias vdd 0 bagra_refbuf {instance_parameters(sizes)}
vinj xbuf.fb vrefp dc 0 ac 1
{ladder()}
"""


PHASE_MARGIN = """ac dec 20 1 3e9
let loopgain = -v(vrefp)/v(xbuf.fb)
let loopmag = mag(loopgain)
let loopphase = cph(loopgain)*180/pi
let {name} = -1
if (loopmag[0] > 1) & (loopmag[length(loopmag)-1] < 1) & (abs(loopphase[0]) < 20)
  meas ac ugf when loopmag=1 fall=1
  meas ac phaseatugf find loopphase at=ugf
  let {name} = 180 + phaseatugf
end
print {name}
"""


def corner_deck(corner, sizes):
    band = LSB_HALF_MV * 1e-3
    return circuit(corner, sizes) + f""".control
op
let vop = v(vrefp)
let errmv = (v(vrefp) - v(vref))*1e3
let iddua = -i(vsup)*1e6
let lowband = vop - {band}
let highband = vop + {band}
print vop errmv iddua
{PHASE_MARGIN.format(name="pmdeg")}
tran 50p 210n
let vop = op1.vop
let lowband = op1.lowband
let highband = op1.highband
let halfsupply = v(vdd)[0]/2
let wave = v(vrefp)
let last = wave[length(wave)-1]
let startupns = -1
if abs(last - vop) < {band}
  meas tran ten when v(en)=$&halfsupply rise=1
  meas tran tlow when v(vrefp)=$&lowband cross=last
  let tsettle = tlow
  if vecmax(wave) > highband
    meas tran thigh when v(vrefp)=$&highband cross=last
    if thigh > tlow
      let tsettle = thigh
    end
  end
  let startupns = (tsettle - ten)*1e9
end
print startupns
.endc
.end
"""


def evaluate_corner(corner, sizes, folder, name):
    log = spice.run(corner_deck(corner, sizes), folder, name=name)
    values = spice.figures(log, ["vop", "errmv", "iddua", "pmdeg", "startupns"])
    started = values["startupns"] >= 0
    return {
        "err_mv": values["errmv"],
        "idd_ua": values["iddua"],
        "pm_deg": values["pmdeg"] if values["pmdeg"] >= 0 else float("nan"),
        "startup_ns": values["startupns"] if started else float("inf"),
    }


def yield_deck(sizes, points):
    """One operating point and loop gain per sample, deviations applied with alter."""
    coefficients = {kind: pelgrom.read(kind) for kind in pelgrom.KINDS}
    body = [".control"]
    for sample, normals in enumerate(points):
        draws = normals.reshape(len(MISMATCH_DEVICES), len(pelgrom.PARAMETERS))
        for (instance, (kind, geometry)), draw in zip(MISMATCH_DEVICES.items(), draws):
            w, l = geometry(sizes)
            values = coefficients[kind].deviate(w, l, draw)
            device = f"@n.xbuf.{instance}.nsg13_lv_{kind}"
            body += [f"alter {device}[{parameter}]={values[parameter]:.9g}" for parameter in pelgrom.PARAMETERS]
        body += ["op", f"let offset{sample} = (v(vrefp) - v(vref))*1e3", f"print offset{sample}",
                 PHASE_MARGIN.format(name=f"pm{sample}"), "destroy all"]
    body += [".endc", ".end", ""]
    return circuit("tt", sizes) + "\n".join(body)


def yield_of(sizes, folder, count, seed, mode):
    """Yield at tt: reference error within its 3-sigma target and phase margin at its limit."""
    dimension = len(MISMATCH_DEVICES) * len(pelgrom.PARAMETERS)
    offsets = []

    def passes(points):
        log = spice.run(yield_deck(sizes, points), folder, name="yield")
        names = [f"offset{k}" for k in range(len(points))] + [f"pm{k}" for k in range(len(points))]
        values = spice.figures(log, names)
        offset = np.array([values[f"offset{k}"] for k in range(len(points))])
        margin = np.array([values[f"pm{k}"] for k in range(len(points))])
        offsets.extend(offset)
        return (np.abs(offset) <= OFFSET_3SIGMA_MV) & (margin >= PM_LIMIT)

    value, error = yieldest.estimate(passes, dimension, count, seed, mode=mode, batch=True)
    return value, error, float(np.std(offsets, ddof=1)), float(np.mean(offsets))


def cost_of(result):
    """Equation 2.3: weighted objectives, constraint penalties and the yield term."""
    if not result["feasible"]:
        if not math.isfinite(result.get("pm_min", float("nan"))):
            return FAILED_COST
        cost = FAILED_COST / 2
        cost += WEIGHTS["pm"] * max(0.0, (PM_LIMIT - result["pm_min"]) / PM_LIMIT)
        late = min(result["startup_max"], 10 * STARTUP_LIMIT_NS)
        return cost + WEIGHTS["late"] * max(0.0, (late - STARTUP_LIMIT_NS) / STARTUP_LIMIT_NS)
    cost = WEIGHTS["startup"] * result["startup_max"] / STARTUP_TARGET_NS
    cost += WEIGHTS["power"] * result["power_mw"] / POWER_BUDGET_MW
    cost += WEIGHTS["pm"] * max(0.0, (PM_TARGET - result["pm_min"]) / PM_TARGET)
    cost += WEIGHTS["systematic"] * max(0.0, (result["err_max"] - SYSTEMATIC_TARGET_MV) / SYSTEMATIC_TARGET_MV)
    cost += WEIGHTS["late"] * max(0.0, (result["startup_max"] - STARTUP_TARGET_NS) / STARTUP_TARGET_NS)
    cost += WEIGHTS["yield"] * (1.0 - result["yield"])
    return cost


class Sizer:
    def __init__(self, scratch, workers, samples, seeds, lhs_iterations):
        self.scratch = Path(scratch)
        self.slots = queue.Queue()
        for worker in range(workers):
            self.slots.put(worker)
        self.workers = workers
        self.samples = samples
        self.seeds = seeds
        self.lhs_iterations = lhs_iterations
        self.results = []

    def candidate(self, iteration, index, sizes):
        worker = self.slots.get()
        try:
            folder = self.scratch / f"worker{worker}"
            tag = f"i{iteration}p{index}"
            result = {"iteration": iteration, "particle": index, **sizes}
            try:
                corners = {c: evaluate_corner(c, sizes, folder, f"{tag}_{c}") for c in CORNERS}
            except spice.SpiceError as error:
                result.update(feasible=False, error=str(error).splitlines()[0][-160:])
                result["cost"] = cost_of(result)
                return result
            for corner, figures in corners.items():
                for key, value in figures.items():
                    result[f"{key}_{corner}"] = value
            result["pm_min"] = min(c["pm_deg"] for c in corners.values())
            result["startup_max"] = max(c["startup_ns"] for c in corners.values())
            result["err_max"] = max(abs(c["err_mv"]) for c in corners.values())
            result["power_mw"] = corners["tt"]["idd_ua"] * 1.2e-3
            result["feasible"] = bool(result["pm_min"] >= PM_LIMIT and result["startup_max"] <= STARTUP_LIMIT_NS)
            if result["feasible"]:
                mode = "lhs" if iteration < self.lhs_iterations else "random"
                value, error, sigma, mean = yield_of(sizes, folder, self.samples[mode], self.seeds[mode], mode)
                result.update(mode=mode, samples=self.samples[mode], **{"yield": value},
                              yield_error=error, offset_sigma_mv=sigma, offset_mean_mv=mean)
            result["cost"] = cost_of(result)
            return result
        finally:
            self.slots.put(worker)

    def evaluate(self, iteration, positions):
        sizes = [snapped(p) for p in positions]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            results = list(pool.map(lambda item: self.candidate(iteration, *item), enumerate(sizes)))
        self.results.extend(results)
        for result in results:
            print(summary(result), flush=True)
        return [result["cost"] for result in results]


def summary(result):
    head = f"i{result['iteration']} p{result['particle']} cost {result['cost']:.3f}"
    if "pm_min" not in result:
        return f"{head} failed: {result.get('error', '')}"
    text = (f"{head} pm_min {result['pm_min']:.1f} startup_max {result['startup_max']:.1f} ns"
            f" err_max {result['err_max']:.2f} mV power {result['power_mw']:.3f} mW")
    if "yield" in result:
        text += (f" yield {result['yield']:.3f}+-{result['yield_error']:.3f} ({result['mode']} {result['samples']})"
                 f" sigma {result['offset_sigma_mv']:.2f} mV")
    return text


def kit_mismatch_sigma(sizes, folder, seeds):
    """Offset spread with the kit's own mismatch draws, as a check on the Pelgrom draws."""
    offsets = []
    for seed in seeds:
        deck = circuit("tt", sizes, seed=seed) + """.control
op
let offsetmv = (v(vrefp) - v(vref))*1e3
print offsetmv
.endc
.end
"""
        offsets.append(spice.figures(spice.run(deck, folder, name=f"kit{seed}"), ["offsetmv"])["offsetmv"])
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1))


def fmt(value, unit=""):
    return f"{value:.4g}{unit}"


def write_record(out, args, best, final, kit, cpu, wall, results):
    out.mkdir(parents=True, exist_ok=True)
    keys = ["iteration", "particle", "cost", "feasible"] + [v.name for v in VARIABLES] + [
        "pm_min", "startup_max", "err_max", "power_mw", "yield", "yield_error", "offset_sigma_mv", "mode"]
    with open(out / "history.csv", "w") as handle:
        handle.write(",".join(keys) + "\n")
        for result in results:
            handle.write(",".join(str(result.get(key, "")) for key in keys) + "\n")

    lines = [
        "bagra_refbuf particle-swarm sizing",
        "",
        f"command: python3 scripts/size_refbuf.py --particles {args.particles} --iterations {args.iterations}"
        f" --seed {args.seed} --workers {args.workers}",
        f"particles {args.particles}, iterations {args.iterations}, candidates {len(results)}",
        f"swarm seed {args.seed}; yield seeds lhs {args.lhs_seed}, random {args.random_seed}",
        f"yield samples: lhs {args.lhs_samples} in iterations 0 to {args.lhs_iterations - 1},"
        f" random {args.random_samples} after; final check random {args.final_samples} (seed {args.random_seed + 1})",
        f"feasible candidates (pm >= {PM_LIMIT} deg and start-up <= {STARTUP_LIMIT_NS} ns at every corner):"
        f" {sum(1 for r in results if r.get('feasible'))}",
        f"load: 136 rppd units w=10u l=1u (the array's unit) from vrefp to ground, 10 pF decoupling in the cell",
        "",
        "best candidate",
    ]
    for variable in VARIABLES:
        value = best[variable.name]
        unit = {"ntail": " x 10 uA", "nsink": " x 10 uA", "cc": " F"}.get(variable.name, " m")
        lines.append(f"  {variable.name:6s} {value:.6g}{unit}")
    lines.append(f"  cost {best['cost']:.4f}")
    lines.append("")
    lines.append("corner    pm_deg  startup_ns  error_mV  idd_uA")
    for corner in CORNERS:
        lines.append(f"{corner:8s}  {best[f'pm_deg_{corner}']:6.1f}  {best[f'startup_ns_{corner}']:10.1f}"
                     f"  {best[f'err_mv_{corner}']:8.2f}  {best[f'idd_ua_{corner}']:6.1f}")
    lines += [
        "",
        f"yield in the swarm: {best['yield']:.3f} +- {best['yield_error']:.3f} ({best['mode']}, {best['samples']} samples)",
        f"final yield at tt: {final[0]:.3f} +- {final[1]:.3f} (random, {args.final_samples} samples),"
        f" offset mean {final[3]:.2f} mV, sigma {final[2]:.2f} mV, 3 sigma {3 * final[2]:.2f} mV"
        f" (target {OFFSET_3SIGMA_MV} mV)",
        f"kit mismatch library, {len(kit[2])} seeds {kit[2][0]} to {kit[2][-1]}: offset mean {kit[0]:.2f} mV,"
        f" sigma {kit[1]:.2f} mV",
        "",
        f"CPU time {cpu:.0f} s (ngspice and Python), wall time {wall:.0f} s, {args.workers} workers",
    ]
    (out / "record.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--particles", type=int, default=10)
    parser.add_argument("--iterations", type=int, default=8)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--lhs-seed", type=int, default=101)
    parser.add_argument("--random-seed", type=int, default=202)
    parser.add_argument("--lhs-samples", type=int, default=50)
    parser.add_argument("--random-samples", type=int, default=100)
    parser.add_argument("--final-samples", type=int, default=200)
    parser.add_argument("--kit-seeds", type=int, default=20)
    parser.add_argument("--workers", type=int, default=2, choices=[1, 2])
    parser.add_argument("--out", default=str(ROOT / "runs" / "size_refbuf"))
    parser.add_argument("--scratch", default=str(ROOT / "build" / "refbuf" / "size"))
    args = parser.parse_args()
    args.lhs_iterations = args.iterations // 2

    start = time.time()
    sizer = Sizer(args.scratch, args.workers, {"lhs": args.lhs_samples, "random": args.random_samples},
                  {"lhs": args.lhs_seed, "random": args.random_seed}, args.lhs_iterations)
    pso.minimise(sizer.evaluate, VARIABLES, args.particles, args.iterations, args.seed,
                 initial=HAND_STARTS)

    feasible = [r for r in sizer.results if r.get("feasible")]
    if not feasible:
        raise SystemExit("no feasible candidate: nothing to record")
    best = min(feasible, key=lambda r: r["cost"])
    sizes = {v.name: best[v.name] for v in VARIABLES}
    folder = Path(args.scratch) / "final"
    final = yield_of(sizes, folder, args.final_samples, args.random_seed + 1, "random")
    seeds = list(range(1, args.kit_seeds + 1))
    kit = (*kit_mismatch_sigma(sizes, folder, seeds), seeds)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    write_record(Path(args.out), args, best, final, kit, cpu, time.time() - start, sizer.results)


if __name__ == "__main__":
    main()
