"""Figures of the converter benches from what their decks wrote (signoff's post step).

python3 -m bagra.post convert|kick|ramp|powerdown, run in $SIGNOFF_DIR after the deck, and
python3 -m bagra.post codes RUN_FOLDER CORNER, which prints the codes of a convert run.
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from bagra import measure, model, model_bench, stimulus
from bagra.measure import RecordError
from bagra.spice import ROOT, SpiceError, figures

BITS = ["d4", "d3", "d2", "d1", "d0"]
KICK_WINDOW = 1.6e-9


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def read_wave(path, names):
    """Columns of an ngspice wrdata file (time and value pairs), by the names given."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise RecordError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    wave = {"time": data[:, 0]}
    for index, name in enumerate(names):
        wave[name] = data[:, 2 * index + 1]
    if np.any(np.diff(wave["time"]) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return wave


def sample(wave, name, at):
    times = np.atleast_1d(at)
    if times.min() < wave["time"][0] or times.max() > wave["time"][-1]:
        raise RecordError(f"{name} sampled outside the record")
    return np.interp(times, wave["time"], wave[name])


def codes_at(wave, edges, vdd):
    """Output code for the sample taken at each clock edge, read mid-cycle after the latency."""
    at = np.array([stimulus.edge(k + stimulus.LATENCY) + stimulus.PERIOD / 2 for k in edges])
    code = np.zeros(len(at), dtype=int)
    for bit in BITS:
        level = sample(wave, bit, at)
        near_rail = np.abs(level - vdd / 2) > 0.4 * vdd
        if not np.all(near_rail):
            raise RecordError(f"{bit} is between the rails when read")
        code = 2 * code + (level > vdd / 2)
    return code


def crossing(wave, name, level):
    """The first time that a recorded signal rises through level."""
    times = measure.crossings(wave["time"], wave[name], level)
    if len(times) == 0:
        raise RecordError(f"{name} never rises through {level}")
    return float(times[0])


def kick(wave, edges):
    """Largest departure of the input node from the source in each decision window, in mV."""
    worst = 0.0
    for k in edges:
        start = stimulus.edge(k)
        inside = (wave["time"] >= start) & (wave["time"] <= start + KICK_WINDOW)
        if not np.any(inside):
            raise RecordError("no points in a kick window")
        worst = max(worst, float(np.max(np.abs(wave["vin_int"][inside] - wave["source"][inside]))))
    return worst * 1e3


def logic_power_mw(vcd, start):
    """Power of the synthesised logic from OpenSTA with the run's own VCD, from start (s) on,
    the start of the bench's own supply-current average."""
    script = ROOT / "scripts" / "logic_power.tcl"
    netlist = ROOT / "build" / "synth" / "bagra_logic.v"
    for needed in (script, netlist, Path(vcd)):
        if not Path(needed).exists():
            raise RecordError(f"{needed} is missing")
    env = dict(os.environ, BAGRA_VCD=str(vcd), BAGRA_NETLIST=str(netlist),
               BAGRA_VCD_START=f"{start:.6g}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, env=env, timeout=600, cwd=ROOT)
    (folder() / "logic_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"OpenSTA exit {result.returncode}")
    return figures(result.stdout, ["logic_mw"])["logic_mw"]


def run_log():
    log = folder() / "run.log"
    if not log.exists():
        raise RecordError("run.log is missing")
    text = log.read_text()
    # a missing co-simulation image is only a warning in ngspice, with the logic stuck
    if "mismatched XSPICE/co-simulator" in text:
        raise RecordError("the logic's co-simulation did not load")
    return text


def sampled_codes(wave, samples, vdd):
    """Output codes at the (edge, expected code) samples, and the expected codes."""
    codes = codes_at(wave, [k for k, _ in samples], vdd)
    return codes, np.array([code for _, code in samples])


def run_log_figure(name):
    return figures(run_log(), [name])[name]


def convert():
    vdd = supply()
    wave = read_wave(folder() / "wave.txt", BITS + ["source", "vin_int", "en"])
    samples = stimulus.convert_samples()
    codes, expected = sampled_codes(wave, samples, vdd)
    errors = int(np.sum(codes != expected))

    t_enable = crossing(wave, "en", vdd / 2)
    first = next(k for k in range(1000) if stimulus.edge(k) > t_enable + 0.5e-9)
    last = samples[0][0] - 2
    hold = list(range(first, last + 1))
    times = [stimulus.edge(k + stimulus.LATENCY) for k in hold]

    staircase_one = [k for k, code in samples if code == 1]
    kick_mv = max(kick(wave, hold[-4:]), kick(wave, staircase_one))

    analog = run_log_figure("power_analog_mw")
    logic = logic_power_mw(folder() / "bagra_logic.vcd", 220e-9)
    print(f"code_errors = {errors}")

    # A wake-up that the extractor refuses leaves wakeup_ns unprinted, so its row reads as
    # not measured while the other figures of the run still count.
    hold_codes = codes_at(wave, hold, vdd)
    try:
        wake, settled = measure.wakeup(times, hold_codes, t_enable, 0, stimulus.WAKE_CODE)
        print(f"settled_code = {settled}")
        print(f"wakeup_ns = {wake * 1e9:.3f}")
    except RecordError as error:
        wake = None
        print(f"wake-up not measured: {error}; codes after enable: "
              f"{' '.join(str(code) for code in hold_codes[:16])}", file=sys.stderr)
    if wake is not None:
        print(f"energy_wake_pj = {wake_energy(t_enable, wake, vdd) * 1e12:.2f}")
    print(f"vin_kick_mv = {kick_mv:.3f}")
    print(f"power_logic_mw = {logic:.4f}")
    print(f"power_mw = {analog + logic:.4f}")
    print(f"energy_conversion_pj = {(analog + logic) * 1e-3 / 200e6 * 1e12:.3f}")


def wake_energy(t_enable, wake, vdd):
    """Supply energy of the macro from enable to the first settled code."""
    record = read_wave(folder() / "wake.txt", ["vrefp", "idd"])
    inside = (record["time"] >= t_enable) & (record["time"] <= t_enable + wake)
    if np.count_nonzero(inside) < 2:
        raise RecordError("no points in the wake-up")
    return float(-np.trapezoid(record["idd"][inside], record["time"][inside]) * vdd)


def ramp():
    vdd = supply()
    run_log()
    wave = read_wave(folder() / "wave.txt", BITS)
    codes = codes_at(wave, stimulus.ramp_samples(), vdd)
    np.savetxt(folder() / "ramp_codes.txt", codes, fmt="%d")
    result = measure.ramp_figures(codes)
    print(f"dnl_max_lsb = {result['dnl_max_lsb']:.4f}")
    print(f"missing_codes = {result['missing_codes']}")
    print(f"nonmonotonic_steps = {result['nonmonotonic_steps']}")

    # The model with this draw's deviations, on the same samples. The specification compares
    # the two at the typical corner only, so the model's block runs are spent there alone.
    if os.environ.get("SIGNOFF_CORNER") != "tt":
        return
    draw = model_bench.read_draw(run_log())
    params, _, _ = model_bench.parameters(folder() / "model", draw=draw)
    inputs = measure.ramp_inputs()
    slope = (inputs[-1] - inputs[0]) / ((len(inputs) - 1) * stimulus.PERIOD)
    predicted = model.ramp_codes(params, inputs, slope)
    np.savetxt(folder() / "model_codes.txt", predicted, fmt="%d")
    model_result = measure.ramp_figures(predicted)
    print(f"model_dnl_max_lsb = {model_result['dnl_max_lsb']:.4f}")
    print(f"model_dnl_error_lsb = {measure.dnl_error(codes, predicted):.4f}")


def kick_bench():
    vdd = supply()
    wave = read_wave(folder() / "wave.txt", BITS + ["source", "vin_int"])
    samples = stimulus.kick_samples()
    codes, expected = sampled_codes(wave, samples, vdd)
    for (edge, want), got in zip(samples, codes):
        if got != want:
            print(f"edge {edge}: code {got}, expected {want}")
    print(f"kick_errors = {int(np.sum(codes != expected))}")


def powerdown():
    analog = run_log_figure("idd_analog_ua")
    logic = logic_power_mw(folder() / "bagra_logic.vcd", 100e-9)
    logic_ua = logic * 1e-3 / supply() * 1e6
    print(f"idd_logic_ua = {logic_ua:.4f}")
    print(f"idd_ua = {analog + logic_ua:.4f}")


def staircase_codes(run_folder, corner):
    """Print the convert staircase as read, expected code against output code."""
    limits = tomllib.loads((ROOT / "signoff" / "bagra.limits.toml").read_text())
    vdd = next(c["vdd"] for c in limits["corner"] if c["name"] == corner)
    wave = read_wave(Path(run_folder) / "wave.txt", BITS + ["source", "vin_int", "en"])
    samples = stimulus.convert_samples()
    codes, _ = sampled_codes(wave, samples, vdd)
    print("edge  input V  expected  code")
    for (edge, want), got in zip(samples, codes):
        level = float(sample(wave, "source", stimulus.edge(edge))[0])
        print(f"{edge:4d}  {level:.4f}  {want:8d}  {got:4d}{'' if got == want else '  wrong'}")


def main(argv):
    benches = {"convert": convert, "kick": kick_bench, "ramp": ramp, "powerdown": powerdown}
    if len(argv) == 4 and argv[1] == "codes":
        try:
            staircase_codes(argv[2], argv[3])
        except (RecordError, StopIteration) as error:
            print(f"codes failed: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m bagra.post {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (RecordError, SpiceError, KeyError, StopIteration) as error:
        print(f"post failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
