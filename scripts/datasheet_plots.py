"""Datasheet plots from the run folders of a sign-off run (or of signoff sim runs).

    python3 scripts/datasheet_plots.py --ramp RUN --convert RUN --model RUN --out doc

Each RUN is a bench's folder, for example build/signoff/bagra/spec/ramp/tt_sample_1.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bagra import measure, model, post, spice, stimulus  # noqa: E402

STYLE = {"figure.figsize": (6.0, 3.2), "figure.dpi": 110, "font.size": 8}


def printed(folder, *logs):
    values = {}
    for name in logs:
        path = Path(folder) / name
        if not path.exists():
            raise SystemExit(f"{path} is missing")
        for line in path.read_text().splitlines():
            match = spice.FIGURE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return values


def ramp_dnl(folder, out):
    codes = np.loadtxt(Path(folder) / "ramp_codes.txt", dtype=int)
    predicted = np.loadtxt(Path(folder) / "model_codes.txt", dtype=int)
    transistor = measure.ramp_figures(codes)["dnl"]
    behavioural = measure.ramp_figures(predicted)["dnl"]
    code = np.arange(1, measure.CODES - 1)
    figure, axis = plt.subplots()
    axis.bar(code - 0.2, transistor, 0.4, label="transistors, extracted slices")
    axis.bar(code + 0.2, behavioural, 0.4, label="model, same draw")
    axis.axhline(0.85, color="grey", lw=0.6, ls="--")
    axis.axhline(-0.85, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(Path(out) / "ramp_dnl.png")


def wakeup(folder, out, vdd):
    wave = post.read_wave(Path(folder) / "wave.txt", post.BITS + ["source", "vin_int", "en"])
    wake = post.read_wave(Path(folder) / "wake.txt", ["vrefp", "idd"])
    t_enable = post.crossing(wave, "en", vdd / 2)
    edges = [k for k in range(70) if stimulus.edge(k) > t_enable + 0.5e-9]
    codes = post.codes_at(wave, edges, vdd)
    shown = stimulus.edge(edges[-1] + stimulus.LATENCY)
    figure, left = plt.subplots()
    inside = wake["time"] <= shown
    left.plot((wake["time"][inside] - t_enable) * 1e9, wake["vrefp"][inside], lw=1)
    left.set_xlabel("time after enable (ns)")
    left.set_ylabel("vrefp (V)")
    right = left.twinx()
    times = [(stimulus.edge(k + stimulus.LATENCY) - t_enable) * 1e9 for k in edges]
    right.step(times, codes, where="post", color="tab:red", lw=1)
    right.set_ylabel("output code", color="tab:red")
    right.set_ylim(-1, 32)
    figure.tight_layout()
    figure.savefig(Path(out) / "wakeup.png")


def spectrum(folder, out):
    codes = np.loadtxt(Path(folder) / "sine_codes.txt", dtype=float)
    frequency, _, _ = model.sine_record(len(codes))
    window = np.hanning(len(codes))
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    bins = np.fft.rfftfreq(len(codes), 1 / model.RATE)
    bits = model.enob(codes, frequency)
    figure, axis = plt.subplots()
    axis.plot(bins / 1e6, power_db, lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB below the carrier)")
    axis.set_ylim(-120, 5)
    axis.set_title(f"model, {frequency / 1e6:.3f} MHz at -1 dBFS, ENOB {bits:.2f} bit")
    figure.tight_layout()
    figure.savefig(Path(out) / "model_spectrum.png")


def burst_energy(figures, out):
    """Energy of one duty-cycled burst: wake-up, N conversions and the two cycles of latency."""
    counts = np.unique(np.round(np.logspace(0, 4, 60)).astype(int))
    figure, axis = plt.subplots()
    for corner, values in figures.items():
        per_conversion = values["energy_conversion_pj"]
        total = values["energy_wake_pj"] + (counts + stimulus.LATENCY) * per_conversion
        axis.loglog(counts, total / counts, label=corner)
    axis.set_xlabel("conversions in the burst, N")
    axis.set_ylabel("energy per conversion (pJ)")
    axis.legend()
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "burst_energy.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp", required=True)
    parser.add_argument("--convert", required=True, nargs="+",
                        help="convert run folders, tt first, named by their corner")
    parser.add_argument("--model", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plt.rcParams.update(STYLE)

    ramp_dnl(args.ramp, args.out)
    figures = {Path(folder).name: printed(folder, "post.log") for folder in args.convert}
    corners = {corner["name"]: corner for corner in post.tomllib.loads(
        (post.ROOT / "signoff" / "bagra.limits.toml").read_text())["corner"]}
    first = Path(args.convert[0])
    wakeup(first, args.out, corners[first.name]["vdd"])
    spectrum(args.model, args.out)
    burst_energy(figures, args.out)


if __name__ == "__main__":
    main()
