"""Test-mode bench: the controller's wake-up word, read back on the scan port as a tester does.

python3 -m bagra.testmode, which signoff runs from the project's root at each corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bagra import measure, post, stimulus
from bagra.measure import CODES, RecordError
from bagra.spice import ROOT, SpiceError, figures

DECK = ROOT / "benches" / "testmode.sp"
SIGNALS = post.BITS + ["en_analog", "scan_out", "scan_clk", "scan_en"]

# level of the idle vin pin in each case
CASES = {"low": "0", "high": "{vdd}"}

WINDOW = 8
TIMEOUT_COUNT = 255
CODE_BITS = 5
COUNT_BITS = 8
WORD_BITS = 1 + CODE_BITS + COUNT_BITS

# the tester reads scan_out this long before each rising edge of scan_clk
READ_AHEAD = 1e-9

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|(?i:timestep too small)|"
                     r"interrupted due to error|no such command|Unable to open|Undefined parameter|"
                     r"mismatched XSPICE|failed!|=\s*failed\s*$", re.MULTILINE)
INCLUDE = re.compile(r"(?m)^\.include\s+(\S+)\s*$")
TOKEN = re.compile(r"\$(SIGNOFF_HEADER|SIGNOFF_NETLIST|PDK_ROOT|ROOT)\b")
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)"')


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def pack(timeout, code, count):
    return (int(timeout) << (CODE_BITS + COUNT_BITS)) | (int(code) << COUNT_BITS) | int(count)


def unpack(word):
    """(timeout, code, count) of a scan word."""
    return word >> (CODE_BITS + COUNT_BITS) & 1, word >> COUNT_BITS & (CODES - 1), word & (2 ** COUNT_BITS - 1)


def expected_word(codes):
    """(timeout, code, count) that the controller must return for the codes d_0, d_1, ...

    The count is the first n whose eight codes d_n to d_(n+7) span at most one code with no
    0 and no 31, and the code is d_(n+7). With no such window starting by n = 255 the word
    is a time-out with count 255 and the code d_262, the last code of the window at n = 255.
    """
    codes = np.asarray(codes, dtype=int)
    for start in range(min(TIMEOUT_COUNT + 1, len(codes) - WINDOW + 1)):
        window = codes[start:start + WINDOW]
        if window.max() - window.min() <= 1 and window.min() > 0 and window.max() < CODES - 1:
            return 0, int(window[-1]), start
    if len(codes) < TIMEOUT_COUNT + WINDOW:
        raise RecordError(f"no settled window in the {len(codes)} codes after the enable edge, "
                          f"and too few codes to show a time-out")
    return 1, int(codes[TIMEOUT_COUNT + WINDOW - 1]), TIMEOUT_COUNT


def crossings(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level)


def logic_level(wave, name, at, vdd):
    value = post.sample(wave, name, at)
    if np.any(np.abs(value - vdd / 2) < 0.4 * vdd):
        raise RecordError(f"{name} is between the rails when read")
    return value > vdd / 2


def scan_word(wave, vdd):
    """The word on scan_out, MSB first, read just before each of the first 14 rising scan_clk edges."""
    edges = crossings(wave, "scan_clk", vdd / 2)
    if len(edges) < WORD_BITS:
        raise RecordError(f"scan_clk rises {len(edges)} times, {WORD_BITS} needed")
    word = 0
    for bit in logic_level(wave, "scan_out", edges[:WORD_BITS] - READ_AHEAD, vdd):
        word = 2 * word + int(bit)
    return word


def enable_edge(wave, vdd):
    """Index of the clock edge whose register raises en_analog, and en_analog's crossing of vdd/2."""
    rises = crossings(wave, "en_analog", vdd / 2)
    if len(rises) != 1:
        raise RecordError(f"en_analog rises {len(rises)} times, once expected")
    t_enable = float(rises[0])
    index = int((t_enable - stimulus.FIRST_EDGE) // stimulus.PERIOD)
    if index < 0 or t_enable - stimulus.edge(index) > stimulus.PERIOD / 2:
        raise RecordError(f"en_analog rises at {t_enable * 1e9:.3f} ns, away from a clock edge")
    return index, t_enable


def codes_after(wave, first_edge, vdd):
    """Codes on d mid-cycle after each clock edge from first_edge on, to the time-out or the record's end."""
    room = (wave["time"][-1] - stimulus.edge(first_edge) - stimulus.PERIOD / 2) // stimulus.PERIOD + 1
    count = int(min(room, TIMEOUT_COUNT + WINDOW))
    if count < WINDOW:
        raise RecordError(f"the record holds {max(count, 0)} cycles after the enable edge")
    at = stimulus.edge(first_edge + np.arange(count)) + stimulus.PERIOD / 2
    codes = np.zeros(count, dtype=int)
    for bit in post.BITS:
        codes = 2 * codes + logic_level(wave, bit, at, vdd)
    return codes


def case_figures(wave, vdd):
    """The scanned word's fields, the wake-up from the codes, and the case's scan errors."""
    first_edge, t_enable = enable_edge(wave, vdd)
    codes = codes_after(wave, first_edge, vdd)
    expected = pack(*expected_word(codes))
    word = scan_word(wave, vdd)
    timeout, code, count = unpack(word)
    errors = bin(word ^ expected).count("1") + timeout
    result = {"count": count, "code": code, "timeout": timeout, "word": word, "expected": expected,
              "codes": codes}

    # wake-up of the convert bench's measure on the codes that the controller judged
    judged = codes[:unpack(expected)[2] + WINDOW]
    times = stimulus.edge(first_edge + np.arange(len(judged)))
    try:
        wake, _ = measure.wakeup(times, judged, t_enable, 0, stimulus.WAKE_CODE)
        result["wakeup_ns"] = wake * 1e9
        cycles = round((wake + t_enable - stimulus.edge(first_edge)) / stimulus.PERIOD)
        errors += abs(count - cycles) > 1
    except RecordError as error:
        result["wakeup_refused"] = str(error)
        errors += 1

    # the converter must be powered down again before the shift
    scan_start = crossings(wave, "scan_en", vdd / 2)
    if len(scan_start) == 0:
        raise RecordError("scan_en never rises")
    powered_down = scan_start[0] > t_enable and not logic_level(wave, "en_analog", scan_start[0], vdd)
    errors += not powered_down
    result["errors"] = int(errors)
    return result


def check_log(text, name):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise SpiceError(f"{name}: {line.strip()}")


def spiceinit():
    osdi = sorted(Path(setting("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("the kit's OSDI models are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def resolve(text, folder):
    """The text with its paths filled in. An included file that names $ROOT is copied into the
    folder with the root filled in, and a co-simulation image it names is linked there."""
    paths = {"SIGNOFF_HEADER": setting("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": setting("SIGNOFF_NETLIST"),
             "PDK_ROOT": setting("PDK_ROOT"), "ROOT": str(ROOT)}

    def fill(body):
        return TOKEN.sub(lambda match: paths[match[1]], body)

    # ngspice lowers the case of a path in sim_args, so Icarus gets a link in the case folder
    def link(match):
        image = Path(match[2])
        if not image.exists():
            raise SpiceError(f"{image} is missing")
        place = folder / image.name
        place.unlink(missing_ok=True)
        place.symlink_to(image)
        return f'{match[1]}./{image.name}"'

    def include(match):
        path = Path(match[1])
        if not path.exists():
            raise SpiceError(f"{path} is missing")
        body = path.read_text()
        if "$ROOT" not in body:
            return match[0]
        (folder / path.name).write_text(SIM_ARGS.sub(link, fill(body)))
        return f".include {path.name}"

    return INCLUDE.sub(include, fill(text))


def case_deck(level, folder):
    text, found = re.subn(r"(?m)^\.param idle_level=0$", f".param idle_level={level}", DECK.read_text())
    if found != 1:
        raise SpiceError(f"{DECK} sets no idle_level")
    return resolve(text, folder)


def simulate(case, level, folder):
    """Run the case's deck in batch mode in its folder and return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wave.txt").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / DECK.name).write_text(case_deck(level, folder))
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{case}: ngspice exit {result.returncode}")
    check_log(log, case)
    return log


def main():
    results, off_rail = {}, 0
    try:
        vdd = float(setting("SIGNOFF_VDD"))
        run_folder = Path(setting("SIGNOFF_DIR"))

        # one case after the other, so the bench keeps to one core
        for case, level in CASES.items():
            folder = run_folder / case
            log = simulate(case, level, folder)
            off_rail += int(figures(log, ["q_off_rail"])["q_off_rail"])
            results[case] = case_figures(post.read_wave(folder / "wave.txt", SIGNALS), vdd)
    except (RecordError, SpiceError, OSError, ValueError) as error:
        print(f"testmode failed: {error}", file=sys.stderr)
        return 1

    for case, result in results.items():
        print(f"{case}: word {result['word']:014b}, expected {result['expected']:014b}, codes after the "
              f"enable edge {' '.join(str(code) for code in result['codes'][:40])}", file=sys.stderr)
        if "wakeup_refused" in result:
            print(f"{case}: wake-up not measured: {result['wakeup_refused']}", file=sys.stderr)
    for case, result in results.items():
        print(f"count_{case} = {result['count']}")
        print(f"code_{case} = {result['code']}")
        print(f"timeout_{case} = {result['timeout']}")
        if "wakeup_ns" in result:
            print(f"wakeup_ns_{case} = {result['wakeup_ns']:.3f}")
    print(f"q_off_rail = {off_rail}")
    print(f"scan_errors = {sum(result['errors'] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
