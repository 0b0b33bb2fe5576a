"""ngspice runs on the IHP SG13G2 kit: corner headers, one-thread batch runs, strict output reading."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bagra.limits.toml"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name, seed=None, extra_params=None):
    """Model libraries, temperature and parameters of one corner.

    With a seed the kit's mismatch sections are used, as signoff does for a sample.
    """
    corner = corners()[corner_name]
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    passives = {"tt": "typ"}.get(process, None)
    res = corner.get("res", passives or "typ")
    cap = corner.get("cap", passives or "typ")
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f"* {corner_name}: {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    params = dict(corner.get("params", {}))
    params.update(extra_params or {})
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = [f"osdi '{osdi / name}'" for name in names]
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout=1800):
    """Run one deck in batch mode in its own folder and return its log text.

    A non-zero exit, a time-out or an ngspice error line raises SpiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck}: time-out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise SpiceError(f"{deck}: {line.strip()}")
    return log


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def figures(log, names):
    """Read 'name = number' lines for each wanted name; the last value of a name counts.

    A name that is missing or whose value is not a number raises SpiceError.
    """
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise SpiceError(f"figure {name} missing from the output")
        try:
            values[name] = float(found[name])
        except ValueError as error:
            raise SpiceError(f"figure {name} is not a number: {found[name]!r}") from error
    return values
