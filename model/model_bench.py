"""kimo model bench: block runs for the model's parameters, the transistor and
model settle runs, and the model over the full code ramp, at one corner."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import fit

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
DECKS = MODEL / "decks"
SETTLE_DECK = ROOT / "benches" / "settle.sp"

PERIOD = 5e-6
RELEASE = 1.4e-6
CODES = 256
# settling band of the ramp, as a share of full scale, and the tolerance on
# each period's end level and shared level
BAND_SHARE = 0.001
# The settle bench's release after a long isolation is printed beside the
# four edges that the fit and the agreement figure use.
LONG_RELEASE = ("settle_release_long_us",)
# model evaluations allowed to each stage of the fit
CODE_FIT_EVALUATIONS = 120
RELEASE_FIT_EVALUATIONS = 40


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vdd_logic": float(os.environ["SIGNOFF_VDD_LOGIC"]),
    }


def render(template, path, **values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("$&", ""):
        leftover = [word for word in text.split() if word.startswith("@")]
        if leftover:
            raise BenchError(f"{path.name}: unfilled {leftover[0]}")
    path.write_text(text)
    return path


def ngspice(deck, work):
    """Runs one deck in the work folder; any ngspice error fails the bench."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: exit {result.returncode}, {errors[:1]}")
    return text


def prepare(env):
    work = env["dir"]
    osdi = work / "kimo_channel.osdi"
    result = subprocess.run(["openvaf", str(MODEL / "kimo_channel.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf: {result.stdout}{result.stderr}")
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"osdi {osdi}\n")


# block runs

def block_operating_points(env):
    taps = [f"tap_{code:03d}" for code in range(CODES)]
    prints = "\n".join(f"let {name} = v({fit.string_node(code)})\nprint {name}"
                       for code, name in enumerate(taps))
    deck = render((DECKS / "blocks_op.sp").read_text(), env["dir"] / "blocks_op.sp",
                  HEADER=env["header"], NETLIST=env["netlist"], ROOT=ROOT, TAP_PRINTS=prints)
    text = ngspice(deck, env["dir"])
    values = fit.parse_prints(text, taps + ["offset_low", "offset_mid", "offset_high",
                                            "leak_at_vss", "leak_at_vdd2", "share_resistance"])
    table = np.array([values[name] for name in taps])
    if np.any(np.diff(table) <= 0):
        raise BenchError("string table is not monotonic")
    return table, values


def block_step(env, table):
    wave = env["dir"] / "blocks_step.txt"
    deck = render((DECKS / "blocks_step.sp").read_text(), env["dir"] / "blocks_step.sp",
                  HEADER=env["header"], NETLIST=env["netlist"], ROOT=ROOT,
                  TAP_LOW=table[0], TAP_HIGH=table[-1], WAVE=wave)
    ngspice(deck, env["dir"])
    time, (near, far) = fit.read_wave(wave, 2)
    return time, near, far


def edge_set(time, far, edges, full_scale):
    return {name: fit.edge_features(time, far, start, end, full_scale)
            for name, start, end in edges}


# the model

def write_model(path, table, parameters):
    lines = ["* kimo_channel as its behavioural model; written by model/model_bench.py",
             ".subckt kimo_channel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr"
             " vrefh vrefl ibias vdd vdd2 vss",
             "Nmodel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vdd vdd2 vss"
             " kimo_model",
             ".ends kimo_channel",
             ".model kimo_model kimo_channel_va"]
    lines += [f"+ tap{code:03d}={volts:.9g}" for code, volts in enumerate(table)]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def model_step(env, table, parameters, tag):
    work = env["dir"]
    model = work / f"model_{tag}.spice"
    wave = work / f"model_{tag}.txt"
    write_model(model, table, parameters)
    deck = render((DECKS / "model_step.sp").read_text(), work / f"model_{tag}.sp",
                  MODEL=model, ROOT=ROOT, VDD=env["vdd"], VDD_LOGIC=env["vdd_logic"], WAVE=wave)
    ngspice(deck, work)
    time, (_, far) = fit.read_wave(wave, 2)
    return time, far


# fitted parameters: name, transform to the model's value, start, simplex step
CODE_FIT = (
    ("slew_base_ratio", "share", 0.4, 1.0),
    ("boost_threshold", "log", 0.3, 0.5),
    ("boost_tau", "log", 100e-9, 0.5),
    ("input_range", "log", 0.2, 0.5),
    ("pole_tau", "log", 50e-9, 0.5),
)
RELEASE_FIT = (
    ("dead_tau_rise", "log", 100e-9, 0.7),
    ("dead_tau_fall", "log", 20e-9, 0.7),
)


def to_model(kind, x):
    return 1.0 / (1.0 + np.exp(-x)) if kind == "share" else float(np.exp(x))


def from_model(kind, value):
    return float(np.log(value / (1.0 - value))) if kind == "share" else float(np.log(value))


def fit_stage(env, table, parameters, spec, edges, target, evaluations, full_scale):
    def cost(x):
        trial = dict(parameters)
        for (name, kind, _, _), value in zip(spec, x):
            trial[name] = to_model(kind, value)
        try:
            time, far = model_step(env, table, trial, "fit")
            features = edge_set(time, far, edges, full_scale)
        except (BenchError, fit.MeasureError):
            return 1e6
        return fit.fit_cost(features, target)

    start = [from_model(kind, value) for _, kind, value, _ in spec]
    steps = [step for _, _, _, step in spec]
    best, value = fit.nelder_mead(cost, start, steps, evaluations)
    fitted = dict(parameters)
    for (name, kind, _, _), x in zip(spec, best):
        fitted[name] = to_model(kind, x)
    return fitted, value


# settle runs

def settle_deck(env, path, model=None):
    """The settle bench with the transistors, or with the model and the
    supply parameters that signoff's header would set."""
    text = SETTLE_DECK.read_text()
    replacements = {
        ".include ../cells/kimo_channel.spice\n":
            (f".param vdd={env['vdd']} vdd_logic={env['vdd_logic']}\n.include {model}\n" if model else
             f".include {env['header']}\n.include {env['netlist']}\n"
             f".include {ROOT}/cells/kimo_channel.spice\n"),
        ".include lib/buffer_start.sp\n": "" if model else f".include {ROOT}/benches/lib/buffer_start.sp\n",
        ".include lib/": f".include {ROOT}/benches/lib/",
    }
    for old, new in replacements.items():
        if old not in text:
            raise BenchError(f"settle deck has no line {old.strip()!r}")
        text = text.replace(old, new)
    path.write_text(text)
    return fit.parse_prints(ngspice(path, env["dir"]), fit.SETTLE_FIGURES + LONG_RELEASE)


# full code ramp

def neighbour_levels(table):
    """The neighbour's driven level in each period: the full-scale end opposite the code's half."""
    return np.where(np.arange(CODES) < CODES // 2, table[-1], table[0])


def ramp_sources(table):
    def pwl(points):
        return " ".join(f"{t:.10g} {v:.6g}" for t, v in points)

    edge = 0.2e-9
    bits = [[(0.0, 0.0)] for _ in range(8)]
    iso, cs, neighbour = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, table[-1])]
    for code in range(CODES):
        start = code * PERIOD
        for bit in range(8):
            level = (code >> bit) & 1
            bits[bit] += [(start, bits[bit][-1][1]), (start + edge, level)]
        iso += [(start, 0), (start + edge, 1), (start + RELEASE, 1), (start + RELEASE + edge, 0)]
        cs += [(start + 0.2e-6, 0), (start + 0.2e-6 + edge, 1), (start + 1.2e-6, 1),
               (start + 1.2e-6 + edge, 0)]
        neighbour += [(start, neighbour[-1][1]), (start + edge, neighbour_levels(table)[code])]
    sources = {f"K{bit}": pwl(points[1:] if points[1][0] == 0 else points)
               for bit, points in enumerate(bits)}
    sources.update(KISO=pwl(iso[1:]), KCS=pwl(cs), NEIGHBOUR=pwl(neighbour[1:]))
    return sources


def model_ramp(env, model, table, parameters):
    """Settling after each release, the worst end level against tap plus offset, and
    the worst shared level against the mean of column and neighbour."""
    work = env["dir"]
    wave = work / "model_ramp.txt"
    deck = render((DECKS / "model_ramp.sp").read_text(), work / "model_ramp.sp",
                  MODEL=model, ROOT=ROOT, VDD=env["vdd"], VDD_LOGIC=env["vdd_logic"],
                  WAVE=wave, STOP=f"{CODES * PERIOD:.10g}", **ramp_sources(table))
    ngspice(deck, work)
    time, (far,) = fit.read_wave(wave, 1)
    releases = [code * PERIOD + RELEASE for code in range(CODES)]
    ends = [(code + 1) * PERIOD - 10e-9 for code in range(CODES)]
    band = BAND_SHARE * (table[-1] - table[0])
    settling = fit.ramp_settling(time, far, releases, ends, band)
    levels = fit.levels_before(time, far, ends)
    error, code = fit.end_level_error(levels, fit.expected_levels(table, parameters))
    shared = fit.levels_before(time, far, releases[1:])
    share_error, share_code = fit.end_level_error(shared, fit.shared_levels(levels[:-1], neighbour_levels(table)[:-1]))
    print(f"ramp: far end at release from {shared.min():.3f} to {shared.max():.3f} V")
    return settling, (error, code, band), (share_error, share_code + 1)


def check_level(what, error, code, tolerance, lsb):
    line = (f"ramp: worst {what} {error * 1e3:.3g} mV ({error / lsb:.2g} LSB) at code {code},"
            f" tolerance {tolerance * 1e3:.3g} mV")
    print(line)
    if not error <= tolerance:
        raise BenchError(f"{line}: over the tolerance")


def main():
    env = environment()
    prepare(env)

    # block runs
    table, values = block_operating_points(env)
    full_scale = table[-1] - table[0]
    time, near, far = block_step(env, table)
    target = edge_set(time, far, fit.EDGES, full_scale)
    parameters = {
        "offset_low": values["offset_low"],
        "offset_mid": values["offset_mid"],
        "offset_high": values["offset_high"],
        "slew_rise": fit.slew_rate(time, near, *fit.EDGES[0][1:]),
        "slew_fall": -fit.slew_rate(time, near, *fit.EDGES[1][1:]),
        "share_resistance": values["share_resistance"],
    }
    parameters.update(fit.leakage_conductances(values["leak_at_vss"], values["leak_at_vdd2"], env["vdd"]))
    parameters.update({name: start for name, _, start, _ in CODE_FIT + RELEASE_FIT})
    for name in ("slew_rise", "slew_fall", "share_resistance"):
        if parameters[name] <= 0:
            raise BenchError(f"{name} is {parameters[name]}")

    # fit: code edges, then the release edges' dead time
    code_target = {name: target[name] for name, _, _ in fit.CODE_EDGES}
    release_target = {name: target[name] for name, _, _ in fit.RELEASE_EDGES}
    parameters, code_cost = fit_stage(env, table, parameters, CODE_FIT, fit.CODE_EDGES,
                                      code_target, CODE_FIT_EVALUATIONS, full_scale)
    parameters, release_cost = fit_stage(env, table, parameters, RELEASE_FIT, fit.RELEASE_EDGES,
                                         release_target, RELEASE_FIT_EVALUATIONS, full_scale)
    print(f"fit cost: code edges {code_cost:.4g}, release edges {release_cost:.4g}")
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")
    print(f"string table: tap 0 {table[0]:.6f} V, tap 255 {table[-1]:.6f} V")
    print(f"isolated leakage, buffer and open share switch: {values['leak_at_vss'] * 1e9:.4g} nA"
          f" out of the pad at 0 V, {values['leak_at_vdd2'] * 1e9:.4g} nA into it at VDD2")

    # transistors and model on the settle bench's stimulus
    model = env["dir"] / "model_channel.spice"
    write_model(model, table, parameters)
    transistors = settle_deck(env, env["dir"] / "settle_transistors.sp")
    behaviour = settle_deck(env, env["dir"] / "settle_model.sp", model)
    for name in fit.SETTLE_FIGURES:
        print(f"edge {name[7:-3]}: transistors {transistors[name]:.4f} us,"
              f" model {behaviour[name]:.4f} us")
    for name in LONG_RELEASE:
        print(f"edge {name[7:-3]}, not in the figure: transistors {transistors[name]:.4f} us,"
              f" model {behaviour[name]:.4f} us")

    # the same model without its dead time, as a fit on code edges alone leaves it
    undelayed = env["dir"] / "model_undelayed.spice"
    write_model(undelayed, table, dict(parameters, dead_tau_rise=1e-12, dead_tau_fall=1e-12))
    without = settle_deck(env, env["dir"] / "settle_undelayed.sp", undelayed)
    for name in fit.SETTLE_FIGURES[2:]:
        error = 100 * (without[name] - transistors[name]) / transistors[name]
        print(f"edge {name[7:-3]} without dead time: model {without[name]:.4f} us, {error:+.1f} %")

    # full code ramp
    times, (error, code, band), (share_error, share_code) = model_ramp(env, model, table, parameters)
    settling = fit.ramp_settling_summary(times)
    print(f"ramp: worst settling at code {settling[1]}")

    # The settling is taken against the level that each period ends at, so a
    # model that settles onto a wrong level would pass it. Once settled the
    # model holds its tap plus offset to well under a microvolt, and a period
    # leaves 3.6 us for the settling, so an end level further than the
    # settling band from it is a fault of the model or the stimulus. One tap
    # is 3.9 bands.
    lsb = full_scale / (CODES - 1)
    check_level("end level from tap plus offset", error, code, band, lsb)

    # Both lines are 50 pF and share for 1 us through about 4.5 kohm, so the
    # far end reaches their mean to a few microvolts (1 mV at code 128, where
    # the neighbour's source steps as its switch opens). A share that never
    # happens leaves it 1.1 V or more away.
    check_level("shared level from the mean of column and neighbour", share_error, share_code, band, lsb)

    print(f"slew_rise_vus = {parameters['slew_rise'] * 1e-6:.4f}")
    print(f"slew_fall_vus = {parameters['slew_fall'] * 1e-6:.4f}")
    print(f"slew_vus = {min(parameters['slew_rise'], parameters['slew_fall']) * 1e-6:.4f}")
    print(f"ramp_settle_us = {settling[0] * 1e6:.4f}")
    print(f"settle_error_pct = {fit.settle_error_pct(behaviour, transistors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
