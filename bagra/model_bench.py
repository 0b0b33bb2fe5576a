"""Parameters of the behavioural model from block simulations at the corner, and the model
bench (python3 -m bagra.model_bench), which prints the model's ENOB for signoff.

The blocks run with the corner's own header and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
The nominal blocks take the header's model sections without their mismatch, and the draw
is read from an operating point of the ramp deck's netlist, so a seed gives the model the
same comparators as the transistor ramp.
"""

import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from bagra import measure, model
from bagra.measure import CODES, RecordError
from bagra.spice import ROOT, SpiceError, figures, pdk_root, run

P_DEVICES = ["xm1a", "xm1b", "xm2a", "xm2b", "xk1", "xk2", "xq1", "xq2"]
N_DEVICES = ["xm1a", "xm1b", "xm2a", "xm2b", "xc1", "xc2"]
UNITS = ["xr1", "xr2", "xr3"]
MOS_STEPS = {"delvto": 1e-3, "factuo": 1e-2, "w": 1e-2, "l": 1e-2}
UNIT_STEPS = ["nsmm_rsh", "nsmm_w", "nsmm_l"]
LEVELS = np.linspace(0.25, 0.85, 7)
FREQUENCY = 1e6
WIRE_VIN = 40e-15

# the slice pair bench: P slice at tap 15, N slice at tap 16
KINDS = {
    "p": {"slice": "xslice15", "cell": "bagra_slice_p", "device": "sg13_lv_pmos",
          "source": "vinp", "plus": "pb", "minus": "pa", "devices": P_DEVICES, "tap": 85},
    "n": {"slice": "xslice16", "cell": "bagra_slice_n", "device": "sg13_lv_nmos",
          "source": "vinn", "plus": "dtap", "minus": "dvin", "devices": N_DEVICES, "tap": 88},
}

# the buffer's input pair and mirror, whose mismatch moves vrefp
BUFFER_DEVICES = {"xm1": "sg13_lv_nmos", "xm2": "sg13_lv_nmos", "xm3": "sg13_lv_pmos",
                  "xm4": "sg13_lv_pmos"}
BUFFER_STEPS = {"delvto": 1e-3, "factuo": 1e-2}

# slice k's devices as (k, device, parameter), the buffer's as (0, device, parameter)
DRAW = re.compile(r"^@n\.xadc\.(?:xarray\.xslice(\d+)|xrefbuf)\.(\w+)\.(?:nsg13_lv_[np]mos|nr1)"
                  r"\[(\w+)\]\s*=\s*(\S+)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set")
    return value


def signoff_files():
    """The corner's header text and the cells' netlist. A deck bench's post step has no header
    file, so there the header is read from the top of the deck that signoff ran."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not netlist.exists():
        raise RecordError(f"{netlist} is missing")
    if header.exists():
        return header.read_text(), netlist
    deck_run = Path(environment("SIGNOFF_DIR")) / "run.sp"
    if not deck_run.exists():
        raise RecordError(f"neither {header} nor {deck_run} exists")
    lines = deck_run.read_text().splitlines()[1:]
    end = next((i for i, line in enumerate(lines) if line.strip() == ".include cells.spice"), None)
    if end is None:
        raise RecordError(f"{deck_run} has no header before its cells")
    return "\n".join(lines[:end]) + "\n", netlist


def spice_options():
    """The options that signoff gives every deck of the configuration."""
    config = tomllib.loads((ROOT / "signoff" / "bagra.toml").read_text())
    return config["spice"]["options"]


def nominal(header):
    """The corner's header with the model sections that carry no mismatch."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\b", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def cells(netlist):
    stdcells = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return f".include {stdcells}\n.include {netlist}\n"


def deck(title, header, netlist, body):
    options = f".option {spice_options()}\n"
    return f"{title}\n{header}{options}{cells(netlist)}{body.replace('$ROOT', str(ROOT))}\n.end\n"


def body_of(path):
    """A committed deck without its title line and .end."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def instance_sizes(netlist, cell, names):
    """w and l in metres of the named instances of a cell in the netlist."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise RecordError(f"{cell} is not in {netlist}")
    sizes = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[words[0].lower()] = {key: spice_number(params[key]) for key in ("w", "l")}
    missing = set(names) - set(sizes)
    if missing:
        raise RecordError(f"{cell} lacks {sorted(missing)}")
    return sizes


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise RecordError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# slices: gains, static sensitivities, lag, input capacitance, mux resistance, noise

def slices_control(taps, sizes):
    lines = [".control", "set num_threads=1"]

    def difference(kind):
        spec = KINDS[kind]
        return f"v({spec['slice']}.{spec['plus']}) - v({spec['slice']}.{spec['minus']})"

    def read(name):
        lines.append("op")
        for kind in KINDS:
            lines.append(f"let {kind}_{name} = {difference(kind)}")
            lines.append(f"print {kind}_{name}")

    for kind, spec in KINDS.items():
        lines.append(f"alter @{spec['source']}[dc] = {taps[kind]:.6f}")
    read("base")
    for kind, spec in KINDS.items():
        lines.append(f"alter @{spec['source']}[dc] = {taps[kind] + 1e-3:.6f}")
    read("up")
    for kind, spec in KINDS.items():
        lines.append(f"alter @{spec['source']}[dc] = {taps[kind]:.6f}")

    # one device parameter moved at a time, both kinds at once
    for index in range(max(len(P_DEVICES), len(N_DEVICES))):
        for parameter, step in MOS_STEPS.items():
            moved = []
            for kind, spec in KINDS.items():
                if index >= len(spec["devices"]):
                    continue
                device = spec["devices"][index]
                base = {"delvto": 0.0, "factuo": 1.0}.get(parameter)
                if base is None:
                    base = sizes[kind][device][parameter]
                    value = base * (1 + step)
                else:
                    value = base + step
                path = f"@n.{spec['slice']}.{device}.n{spec['device']}[{parameter}]"
                lines.append(f"alter {path} = {value:.9g}")
                moved.append((path, base))
            lines.append("op")
            for kind, spec in KINDS.items():
                if index < len(spec["devices"]):
                    name = f"{kind}_{spec['devices'][index]}_{parameter}"
                    lines.append(f"let {name} = {difference(kind)}")
                    lines.append(f"print {name}")
            for path, base in moved:
                lines.append(f"alter {path} = {base:.9g}")

    # small-signal: preamplifier bandwidth at the tap, then the input path at each level
    for kind, spec in KINDS.items():
        other = [k for k in KINDS if k != kind][0]
        lines.append(f"alter @{spec['source']}[acmag] = 1")
        lines.append(f"alter @{KINDS[other]['source']}[acmag] = 0")
        lines.append("ac dec 40 1e5 1e10")
        lines.append(f"let gain = abs({difference(kind)})")
        lines.append(f"wrdata {kind}_gain.txt gain")
        for number, level in enumerate(LEVELS):
            lines.append(f"alter @{spec['source']}[dc] = {level:.4f}")
            lines.append(f"alter @v{kind}cap[dc] = {level:.4f}")
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            for part, expression in (("path", f"i({spec['source']})"),
                                     ("slice", f"i(v{kind}cap)"), ("rest", "i(vrestcap)")):
                lines.append(f"let {kind}_{part}_re_{number} = real({expression})")
                lines.append(f"let {kind}_{part}_im_{number} = imag({expression})")
                lines.append(f"print {kind}_{part}_re_{number} {kind}_{part}_im_{number}")
        lines.append(f"alter @{spec['source']}[dc] = {taps[kind]:.6f}")
        lines.append(f"alter @{spec['source']}[acmag] = 0")

    # output noise of each preamplifier at its tap, referred to the input by its gain
    for kind, spec in KINDS.items():
        lines.append(f"noise v({spec['slice']}.{spec['plus']}, {spec['slice']}.{spec['minus']}) "
                     f"{spec['source']} dec 20 1e3 1e11")
        lines.append(f"let {kind}_onoise = onoise_total")
        lines.append(f"print {kind}_onoise")
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


SLICES_EXTRA = """
* input capacitance probes: one more slice of each kind on its own source, and the rest-of-array
* capacitor alone
vpcap pcapsrc 0 0.4 ac 1
xpcap pcapsrc tap14 tap15 clkp clkn en ptail vwell qpcap vdd 0 bagra_slice_p
vncap ncapsrc 0 0.7 ac 1
xncap ncapsrc tap15 tap16 clkp clkn en ntail qncap vdd 0 bagra_slice_n
vrestcap restsrc 0 0.55 ac 1
xrestcap restsrc 0 cap_cmim w=30u l=30u
"""


def slice_parameters(folder, header, netlist, vref):
    taps = {kind: vref * spec["tap"] / 136 for kind, spec in KINDS.items()}
    sizes = {kind: instance_sizes(netlist, spec["cell"], spec["devices"])
             for kind, spec in KINDS.items()}
    body = (".include $ROOT/benches/slice_pair.inc\n" + SLICES_EXTRA + "\n"
            + slices_control(taps, sizes))
    log = run(deck("bagra model: slice pair, nominal", nominal(header), netlist, body),
              folder, "slices")

    names = []
    for kind, spec in KINDS.items():
        names += [f"{kind}_base", f"{kind}_up", f"{kind}_onoise"]
        names += [f"{kind}_{d}_{p}" for d in spec["devices"] for p in MOS_STEPS]
        for number in range(len(LEVELS)):
            names += [f"{kind}_{part}_{axis}_{number}" for part in ("path", "slice", "rest")
                      for axis in ("re", "im")]
    values = figures(log, names)

    result = {}
    omega = 2 * np.pi * FREQUENCY
    for kind, spec in KINDS.items():
        base, gain = values[f"{kind}_base"], (values[f"{kind}_up"] - values[f"{kind}_base"]) / 1e-3
        if gain <= 0:
            raise RecordError(f"{kind} preamplifier gain {gain:.3g} is not positive")
        sensitivity = {}
        for device in spec["devices"]:
            for parameter, step in MOS_STEPS.items():
                moved = values[f"{kind}_{device}_{parameter}"] - base
                unit = step * sizes[kind][device][parameter] if parameter in ("w", "l") else step
                sensitivity[(device, parameter)] = -moved / gain / unit

        path, slice_c, ron = [], [], []
        for number in range(len(LEVELS)):
            def current(part):
                return complex(values[f"{kind}_{part}_re_{number}"],
                               values[f"{kind}_{part}_im_{number}"])
            impedance = -1 / current("path")
            ron.append(impedance.real - model.SOURCE_OHM)
            path.append(-1 / (omega * impedance.imag))
            slice_c.append(abs(current("slice").imag) / omega)
        rest = abs(complex(values[f"{kind}_rest_re_0"], values[f"{kind}_rest_im_0"]).imag) / omega

        response = np.loadtxt(Path(folder) / f"{kind}_gain.txt", ndmin=2)
        frequency, magnitude = response[:, 0], response[:, 1]
        below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
        if len(below) == 0:
            raise RecordError(f"{kind} preamplifier bandwidth not found")
        corner = frequency[below[0]]
        result[kind] = {
            "gain": gain,
            "static_mv": -base / gain * 1e3,
            "sensitivity": sensitivity,
            "lag": 1 / (2 * np.pi * corner),
            "noise": values[f"{kind}_onoise"] / gain,
            "ron": np.array(ron),
            "mux_c": np.array(path) - np.array(slice_c) - rest,
            "slice_c": np.array(slice_c),
        }
    return result


def kind_shifts(folder, header, netlist):
    """Each kind's threshold against its tap, nominal, from the offset deck's bisection."""
    body = body_of(ROOT / "benches" / "slice_offset.sp")
    log = run(deck("bagra model: slice thresholds, nominal", nominal(header), netlist, body),
              folder, "shifts")
    values = figures(log, ["offset_p_mv", "offset_n_mv"])
    return {"p": values["offset_p_mv"] * 1e-3, "n": values["offset_n_mv"] * 1e-3}


def reference(folder, header, netlist):
    """vrefp's wake-up with the array as load, its settled level and its dip at decisions."""
    body = body_of(ROOT / "benches" / "model_buffer.sp")
    log = run(deck("bagra model: reference wake-up, nominal", nominal(header), netlist, body),
              folder, "buffer")
    settled = figures(log, ["vrefp_settled"])["vrefp_settled"]
    data = np.loadtxt(Path(folder) / "buffer.txt", ndmin=2)
    if data.shape[1] != 6:
        raise RecordError("buffer.txt does not hold vrefp, clk and en")
    time, vrefp, clock, enable = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if settled <= 0:
        raise RecordError("vrefp did not come up")
    vdd = float(environment("SIGNOFF_VDD"))
    enables = measure.crossings(time, enable, vdd / 2)
    if len(enables) == 0:
        raise RecordError("en never rises in the reference deck")
    t_enable = enables[0]

    # dip: vrefp just before each clock edge against its low in the 1.6 ns after it
    edges = measure.crossings(time, clock, vdd / 2)
    if len(edges) < 3:
        raise RecordError("the reference deck's clock did not run")
    dips = []
    for at in edges[1:]:
        before = np.interp(at - 0.1e-9, time, vrefp)
        window = (time >= at) & (time <= at + 1.6e-9)
        dips.append(before - vrefp[window].min())
    start = time >= t_enable
    awake = (time >= t_enable) & (time < 200e-9)
    outside = np.nonzero(np.abs(vrefp[awake] - settled) > model.LSB / 2)[0]
    startup = time[awake][outside[-1]] - t_enable if len(outside) else 0.0
    return {
        "vrefp": settled,
        "startup": startup,
        "settle_times": time[start] - t_enable,
        "settle": vrefp[start] / settled,
        "dip": float(np.mean(dips)) / settled,
    }


def unit_slopes(folder, header, netlist):
    """Relative change of one ladder unit per standard deviation of each mismatch number."""
    lines = ["vtest top 0 1", "xunit top 0 0 rppd w=10u l=1u b=0", ".control", "op"]
    for number in UNIT_STEPS:
        lines.append(f"alter @n.xunit.nr1[{number}] = 1")
    lines += ["op", "let unit_base = -1/i(vtest)", "print unit_base"]
    for number in UNIT_STEPS:
        lines += [f"alter @n.xunit.nr1[{number}] = 2", "op",
                  f"let unit_{number} = -1/i(vtest)", f"print unit_{number}",
                  f"alter @n.xunit.nr1[{number}] = 1"]
    lines.append(".endc")
    log = run(deck("bagra model: ladder unit", header, netlist, "\n".join(lines)), folder, "unit")
    values = figures(log, ["unit_base"] + [f"unit_{n}" for n in UNIT_STEPS])
    base = values["unit_base"]
    return {number: values[f"unit_{number}"] / base - 1 for number in UNIT_STEPS}


def buffer_sensitivity(folder, header, netlist):
    """vrefp's shift for each buffer device's threshold and current factor, nominal, with
    the ladder's current as load."""
    lines = ["vdd vdd 0 {vdd}", "vref vref 0 {vref}", "iibias vdd ibias {ibias}",
             "* enable held high by a kit cell", "xenable en 0 vdd 0 sg13g2_inv_1",
             "xbias ibias en nbias pbias vwell ntail ptail vdd 0 bagra_bias",
             "xrefbuf vref vrefp en nbias vdd 0 bagra_refbuf",
             "* the 136 ladder units as one bar of the same material and squares",
             "xladder vrefp 0 0 rppd w=10u l=136u b=0",
             ".control", "op", "let buffer_base = v(vrefp)", "print buffer_base"]
    for device, kind in BUFFER_DEVICES.items():
        for parameter, step in BUFFER_STEPS.items():
            base = {"delvto": 0.0, "factuo": 1.0}[parameter]
            path = f"@n.xrefbuf.{device}.n{kind}[{parameter}]"
            lines += [f"alter {path} = {base + step:.9g}", "op",
                      f"let buffer_{device}_{parameter} = v(vrefp)",
                      f"print buffer_{device}_{parameter}", f"alter {path} = {base:.9g}"]
    lines.append(".endc")
    log = run(deck("bagra model: buffer offset, nominal", nominal(header), netlist,
                   "\n".join(lines)), folder, "offset")
    names = ["buffer_base"] + [f"buffer_{d}_{p}" for d in BUFFER_DEVICES for p in BUFFER_STEPS]
    values = figures(log, names)
    return {(d, p): (values[f"buffer_{d}_{p}"] - values["buffer_base"]) / step
            for d in BUFFER_DEVICES for p, step in BUFFER_STEPS.items()}


def buffer_offset(draw, sensitivity):
    nominal_value = {"delvto": 0.0, "factuo": 1.0}
    return sum(value * (draw[(0, device, parameter)] - nominal_value[parameter])
               for (device, parameter), value in sensitivity.items())


def read_draw(log):
    """Deviations printed by benches/model_draw.inc: {(slice, device, parameter): value}."""
    draw = {}
    for line in log.splitlines():
        match = DRAW.match(line.strip())
        if match:
            k, device, parameter, value = match.groups()
            try:
                draw[(int(k or 0), device, parameter)] = float(value)
            except ValueError as error:
                raise RecordError(f"unreadable deviation: {line.strip()}") from error
    expected = (15 * len(P_DEVICES) * 4 + 16 * len(N_DEVICES) * 4 + 31 * len(UNITS) * 3
                + len(BUFFER_DEVICES) * len(BUFFER_STEPS))
    if len(draw) != expected:
        raise RecordError(f"{len(draw)} deviations read, expected {expected}")
    return draw


def draw_of_ramp(folder, header, netlist):
    """An operating point of the ramp deck's netlist, which prints the draw's deviations."""
    text = body_of(ROOT / "benches" / "ramp.sp")
    netlist_part = text[:text.index(".control")]
    body = netlist_part + ".control\nop\n.endc\n.include $ROOT/benches/model_draw.inc\n"
    log = run(deck("bagra model: draw of the ramp deck", header, netlist, body), folder, "draw")
    return read_draw(log)


def offsets(draw, slices, sizes):
    """Each comparator's static offset: its devices' deviations times their sensitivities."""
    values = np.zeros(CODES - 1)
    for k in range(1, CODES):
        kind = "p" if k in model.P_TAPS else "n"
        for (device, parameter), sensitivity in slices[kind]["sensitivity"].items():
            value = draw[(k, device, parameter)]
            nominal_value = {"delvto": 0.0, "factuo": 1.0}.get(parameter)
            if nominal_value is None:
                nominal_value = sizes[kind][device][parameter]
            values[k - 1] += sensitivity * (value - nominal_value)
    return values


def ladder_units(draw, slopes):
    units = []
    for k in range(1, CODES):
        for unit in UNITS:
            units.append(1 + sum(slopes[n] * (draw[(k, unit, n)] - 1) for n in UNIT_STEPS))
    return np.array(units)


def parameters(folder, draw=None):
    """Every parameter of the model at this corner, and for this seed's draw."""
    header, netlist = signoff_files()
    folder = Path(folder)
    vref = float(environment("SIGNOFF_VREF"))
    slices = slice_parameters(folder / "slices", header, netlist, vref)
    shifts = kind_shifts(folder / "shifts", header, netlist)
    buffer = reference(folder / "buffer", header, netlist)
    slopes = unit_slopes(folder / "unit", header, netlist)
    moves = buffer_sensitivity(folder / "offset", header, netlist)
    if draw is None:
        draw = draw_of_ramp(folder / "draw", header, netlist)
    sizes = {kind: instance_sizes(netlist, spec["cell"], spec["devices"])
             for kind, spec in KINDS.items()}

    cin = (slices["p"]["mux_c"] + 15 * slices["p"]["slice_c"] + 16 * slices["n"]["slice_c"]
           + WIRE_VIN)
    params = model.Parameters(
        taps=model.ladder_taps(buffer["vrefp"] + buffer_offset(draw, moves),
                               ladder_units(draw, slopes)),
        offsets=offsets(draw, slices, sizes),
        p=model.Kind(shift=shifts["p"], lag=slices["p"]["lag"], noise=slices["p"]["noise"]),
        n=model.Kind(shift=shifts["n"], lag=slices["n"]["lag"], noise=slices["n"]["noise"]),
        levels=LEVELS,
        ron=slices["p"]["ron"],
        cin=cin,
        settle_times=buffer["settle_times"],
        settle=buffer["settle"],
        dip=buffer["dip"],
    )
    return params, slices, buffer


def report(params, slices, buffer):
    for kind in KINDS:
        print(f"{kind}_gain = {slices[kind]['gain']:.3f}")
        print(f"{kind}_lag_ns = {slices[kind]['lag'] * 1e9:.3f}")
        print(f"{kind}_noise_mv = {slices[kind]['noise'] * 1e3:.4f}")
        print(f"{kind}_shift_mv = {params.kind(1 if kind == 'p' else 31).shift * 1e3:.3f}")
    print(f"offset_rms_mv = {np.sqrt(np.mean(params.offsets ** 2)) * 1e3:.3f}")
    print(f"vrefp_v = {buffer['vrefp']:.5f}")
    print(f"startup_ns = {buffer['startup'] * 1e9:.2f}")
    print(f"vrefp_dip_mv = {buffer['dip'] * buffer['vrefp'] * 1e3:.3f}")
    print(f"ron_max_ohm = {params.ron.max():.1f}")
    print(f"cin_pf = {params.cin.min() * 1e12:.3f}")


def write_draw(path=ROOT / "benches" / "model_draw.inc"):
    """Type out the deviation prints of every slice device and ladder unit that the model reads."""
    lines = ["* Generated by bagra/model_bench.py (python3 -m bagra.model_bench draw); do not edit.",
             "* Device deviations of the mismatch draw, printed for the behavioural model", ".control"]
    for k in range(1, CODES):
        kind = "p" if k in model.P_TAPS else "n"
        for device in KINDS[kind]["devices"]:
            name = f"@n.xadc.xarray.xslice{k}.{device}.n{KINDS[kind]['device']}"
            lines.append("print " + " ".join(f"{name}[{p}]" for p in MOS_STEPS))
        for unit in UNITS:
            name = f"@n.xadc.xarray.xslice{k}.{unit}.nr1"
            lines.append("print " + " ".join(f"{name}[{n}]" for n in UNIT_STEPS))
    for device, kind in BUFFER_DEVICES.items():
        name = f"@n.xadc.xrefbuf.{device}.n{kind}"
        lines.append("print " + " ".join(f"{name}[{p}]" for p in BUFFER_STEPS))
    lines.append(".endc")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    if sys.argv[1:] == ["draw"]:
        write_draw()
        return 0
    folder = Path(environment("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    try:
        params, slices, buffer = parameters(folder)
        report(params, slices, buffer)
        bits, codes = model.sine_enob(params, seed=seed)
        np.savetxt(folder / "sine_codes.txt", codes, fmt="%d")
    except (RecordError, SpiceError, KeyError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print(f"enob_bits = {bits:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
