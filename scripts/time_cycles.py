"""Time a 20-cycle macro transient at each corner, and estimate the ramp's run time from it.

python3 scripts/time_cycles.py [--cycles 20] [--out runs/cpu/cycles20.md]

The deck is benches/ramp.sp with its transient cut to the given number of clock cycles, run by
ngspice on one thread at each corner of signoff/bagra.limits.toml, with the kit's typical
models (no mismatch draw). Each run has a folder of its own under build/cycles/. The record
gives the CPU time of each run and the ramp's expected time, the CPU time scaled by the ramp's
transient length over the short one. Run `make build` first (the logic's co-simulation image).
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# kit library sections for each process corner: MOS, resistors, capacitors, HBT, diodes
SECTIONS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {models}/osdi/mosvar.osdi
osdi {models}/osdi/psp103.osdi
osdi {models}/osdi/psp103_nqs.osdi
osdi {models}/osdi/r3_cmc.osdi
"""


def corners():
    limits = tomllib.loads((ROOT / "signoff/bagra.limits.toml").read_text())
    return limits["corner"]


def deck(corner, stop_ns):
    mos, res, cap, hbt, dio = SECTIONS[corner["process"]]
    lib = MODELS / "models"
    header = "\n".join([
        f".lib {lib}/cornerMOSlv.lib {mos}",
        f".lib {lib}/cornerMOShv.lib {mos}",
        f".lib {lib}/cornerRES.lib {res}",
        f".lib {lib}/cornerCAP.lib {cap}",
        f".lib {lib}/cornerHBT.lib {hbt}",
        f".lib {lib}/cornerDIO.lib {dio}",
        f".include {STDCELL}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".param vref=0.85",
        ".param ibias=1e-05",
    ])
    leaf = "\n".join(f".include {path}" for path in sorted((ROOT / "circuits").glob("bagra_*.spice"))
                     if path.stem not in ("bagra_slice_array", "bagra_logic", "bagra_adc"))
    # ngspice leaves $ROOT in included files alone, so the logic's view gets a filled-in copy
    body = (ROOT / "benches/ramp.sp").read_text()
    body = body.replace("$ROOT/circuits/bagra_logic.spice", "bagra_logic.spice")
    body = body.replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    rest, count = re.subn(r"^tran 100p \S+", f"tran 100p {stop_ns}n", rest, flags=re.M)
    if count != 1:
        raise SystemExit("benches/ramp.sp: no single 'tran 100p STOP' line to cut")
    return f"{title}, cut to {stop_ns} ns\n{header}\n{leaf}\n{rest}", rest


def ramp_stop_ns():
    text = (ROOT / "benches/ramp.sp").read_text()
    match = re.search(r"^tran 100p (\S+)n", text, flags=re.M)
    if not match:
        raise SystemExit("benches/ramp.sp: no 'tran 100p STOPn' line")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=20)
    parser.add_argument("--out", default="runs/cpu/cycles20.md")
    args = parser.parse_args()
    stop_ns = args.cycles * 5
    ramp_ns = ramp_stop_ns()
    rows = []
    for corner in corners():
        folder = ROOT / "build/cycles" / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        text, _ = deck(corner, stop_ns)
        (folder / "run.sp").write_text(text)
        logic = (ROOT / "circuits/bagra_logic.spice").read_text().replace("$ROOT", str(ROOT))
        (folder / "bagra_logic.spice").write_text(logic)
        (folder / ".spiceinit").write_text(SPICEINIT.format(models=MODELS))
        load = os.getloadavg()[0]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = (folder / "run.log").read_text()
        if result.returncode != 0 or "wave.txt" not in os.listdir(folder) or "mismatched" in log:
            raise SystemExit(f"{corner['name']}: ngspice failed, see {folder / 'run.log'}")
        rows.append((corner["name"], cpu, cpu * ramp_ns / stop_ns, load))
        print(f"{corner['name']}: {cpu:.1f} s CPU for {stop_ns} ns, ramp ({ramp_ns:.0f} ns) "
              f"expected {cpu * ramp_ns / stop_ns / 60:.1f} min", flush=True)
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# {args.cycles}-cycle macro transient at each corner",
        "",
        f"Written by scripts/time_cycles.py: benches/ramp.sp cut to {stop_ns} ns "
        f"({args.cycles} clock cycles at 200 MHz), schematic netlists, typical models with no "
        "mismatch draw, ngspice on one thread, one run after another; the load average "
        "at each run's start says how busy the machine's other cores were. The expected ramp time scales the CPU time by the ramp's "
        f"{ramp_ns:.0f} ns over {stop_ns} ns; it leaves out the ramp's mismatch draw.",
        "",
        f"| Corner | CPU time, {args.cycles} cycles | Expected ramp CPU time | Load average at start |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {cpu:.1f} s | {ramp / 60:.1f} min | {load:.1f} |"
              for name, cpu, ramp, load in rows]
    out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
