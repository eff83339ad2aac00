"""Measurements and parameter fit of the channel model."""

import math
import re

import numpy as np

# edges of the settle bench and the block runs: name, start, end of its window
EDGES = (
    ("code_rise", 1.0e-6, 6.0e-6),
    ("code_fall", 6.0e-6, 11.0e-6),
    ("release_rise", 12.4e-6, 17.0e-6),
    ("release_fall", 18.4e-6, 23.0e-6),
)
CODE_EDGES = EDGES[:2]
RELEASE_EDGES = EDGES[2:]
SETTLE_FIGURES = tuple(f"settle_{name}_us" for name, _, _ in EDGES)

# the level is averaged over the last 150 ns of a window, as the settle bench does
FINAL_WINDOW = 0.15e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    pass


def string_node(code, instance="xdac"):
    """Name of the string node that tap `code` connects to, as in kimo_rdac."""
    if not 0 <= code <= 255:
        raise MeasureError(f"code {code} out of range")
    if code == 0:
        return "vrefl"
    if code == 255:
        return "vrefh"
    node = f"{instance}.xstring"
    base, half = 0, 128
    while True:
        if code == base + half - 1:
            return node + ".low_last"
        if code == base + half:
            return node + ".high_first"
        if code < base + half:
            node += ".xlow"
        else:
            node += ".xhigh"
            base += half
        half //= 2


def parse_prints(text, names):
    """Values of `name = number` lines; every name must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{name}: {len(found)} values in the log")
        value = float(found[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values[name] = value
    return values


def read_wave(path, columns):
    """wrdata output: time and the given number of signals, each after its own time column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise MeasureError(f"{path}: {data.shape} is not {columns} signals")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: garbled data")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def window(time, volts, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"no samples between {start} and {end}")
    return time[inside], volts[inside]


def final_level(time, volts, end):
    t, v = window(time, volts, end - FINAL_WINDOW, end)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def settle_time(time, volts, start, end, band):
    """Time from `start` until the signal last leaves `band` around its final level."""
    t, v = window(time, volts, start, end)
    error = np.abs(v - final_level(time, volts, end)) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"no settling before {end}")
    fraction = error[last] / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def crossing_time(time, volts, start, end, level):
    """First time after `start` that the signal crosses `level`, from `start`."""
    t, v = window(time, volts, start, end)
    side = np.sign(v - level)
    changes = np.nonzero(side[1:] != side[0])[0]
    if side[0] == 0:
        return 0.0
    if len(changes) == 0:
        raise MeasureError(f"{level} V not crossed between {start} and {end}")
    k = changes[0]
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - start)


def edge_features(time, volts, start, end, full_scale):
    """Crossings at 10, 50 and 90 % of an edge and its settling to 1 % and 0.1 % of full scale."""
    begin = float(np.interp(start, time, volts))
    final = final_level(time, volts, end)
    step = final - begin
    if abs(step) < 0.5 * full_scale:
        raise MeasureError(f"edge at {start} is {step} V, not full scale")
    features = {
        f"t{round(100 * share)}": crossing_time(time, volts, start, end, begin + share * step)
        for share in (0.1, 0.5, 0.9)
    }
    features["settle_1pct"] = settle_time(time, volts, start, end, 0.01 * full_scale)
    features["settle_01pct"] = settle_time(time, volts, start, end, 0.001 * full_scale)
    return features


def slew_rate(time, volts, start, end):
    """Mean rate between 20 and 80 % of an edge, in V/s, signed."""
    begin = float(np.interp(start, time, volts))
    step = final_level(time, volts, end) - begin
    t20 = crossing_time(time, volts, start, end, begin + 0.2 * step)
    t80 = crossing_time(time, volts, start, end, begin + 0.8 * step)
    if t80 <= t20:
        raise MeasureError(f"edge at {start} has no 20 to 80 % interval")
    return 0.6 * step / (t80 - t20)


# weights of the edge features in the fit: settling to 0.1 % is the compared figure
WEIGHTS = {"t10": 0.5, "t50": 1.0, "t90": 1.0, "settle_1pct": 1.0, "settle_01pct": 3.0}


def fit_cost(model, transistors):
    """Weighted squared timing error over the edges, relative to each edge's settling time."""
    cost = 0.0
    for name, features in transistors.items():
        scale = features["settle_01pct"]
        for key, weight in WEIGHTS.items():
            cost += weight * ((model[name][key] - features[key]) / scale) ** 2
    return cost


def nelder_mead(function, start, steps, evaluations):
    """Minimum of `function` from a simplex around `start`, with a fixed count of evaluations."""
    points = [np.array(start, dtype=float)]
    for k, step in enumerate(steps):
        point = np.array(start, dtype=float)
        point[k] += step
        points.append(point)
    values = [function(p) for p in points]
    used = len(points)
    while used < evaluations:
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        reflected_value = function(reflected)
        used += 1
        if reflected_value < values[0]:
            expanded = centre + 2.0 * (centre - points[-1])
            expanded_value = function(expanded)
            used += 1
            if expanded_value < reflected_value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            used += 1
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for k in range(1, len(points)):
                    points[k] = points[0] + 0.5 * (points[k] - points[0])
                    values[k] = function(points[k])
                    used += 1
    best = int(np.argmin(values))
    return points[best], values[best]


def leakage_conductances(leak_at_vss, leak_at_vdd2, vdd2):
    """The model's isolated leakage conductances from the pad currents at the two rails.

    leak_at_vss flows out of the pad held at 0 V and leak_at_vdd2 into the pad
    held at VDD2, so each is positive in a working circuit; a reading of zero
    or less means a wrong sign or a pad that is not connected."""
    if not math.isfinite(vdd2) or vdd2 <= 0:
        raise MeasureError(f"VDD2 is {vdd2} V")
    for name, value in (("leak_at_vss", leak_at_vss), ("leak_at_vdd2", leak_at_vdd2)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} is {value} A; an isolated pad held at a rail must leak away from it")
    return {"leak_to_vdd2": leak_at_vss / vdd2, "leak_to_vss": leak_at_vdd2 / vdd2}


def settle_error_pct(model, transistors):
    """Worst relative error of the model's settling times, over the edges, in percent."""
    worst = None
    for name in SETTLE_FIGURES:
        if transistors[name] <= 0:
            raise MeasureError(f"{name} of the transistors is not positive")
        error = 100.0 * abs(model[name] - transistors[name]) / transistors[name]
        worst = error if worst is None else max(worst, error)
    return worst


def ramp_settling(time, volts, releases, ends, band):
    """Settling time after each release, to `band` around the level at the end of its period."""
    if len(releases) != len(ends) or not len(releases):
        raise MeasureError("periods do not match")
    return [settle_time(time, volts, start, end, band) for start, end in zip(releases, ends)]


# the model's offset steps, as in kimo_channel.va: offset_low below code 86,
# offset_mid from 86 to 170, offset_high from 171
OFFSET_STEPS = (86, 171)


def expected_levels(table, offsets):
    """Tap plus offset for every code, the level that each period of the ramp must end at."""
    table = np.asarray(table, dtype=float)
    codes = np.arange(len(table))
    low, mid, high = (offsets[name] for name in ("offset_low", "offset_mid", "offset_high"))
    offset = np.where(codes < OFFSET_STEPS[0], low, np.where(codes < OFFSET_STEPS[1], mid, high))
    return table + offset


def levels_before(time, volts, moments):
    """Level just before each moment, averaged over the final window as the settling takes it."""
    if not len(moments):
        raise MeasureError("no periods")
    return np.array([final_level(time, volts, moment) for moment in moments])


def end_level_error(levels, expected):
    """Worst distance of the periods' end levels from their expected levels, and its code."""
    levels, expected = np.asarray(levels, dtype=float), np.asarray(expected, dtype=float)
    if levels.shape != expected.shape or not levels.size:
        raise MeasureError(f"{levels.size} end levels against {expected.size} expected")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("an end level is not finite")
    errors = np.abs(levels - expected)
    code = int(np.argmax(errors))
    return float(errors[code]), code


def shared_levels(column, neighbour):
    """Charge-shared level of two equal lines, one at each given level."""
    column, neighbour = np.asarray(column, dtype=float), np.asarray(neighbour, dtype=float)
    if column.shape != neighbour.shape:
        raise MeasureError(f"{column.size} column levels against {neighbour.size} neighbour levels")
    return (column + neighbour) / 2


def ramp_settling_summary(times):
    """Worst settling time over the ramp and the code that has it."""
    if not len(times):
        raise MeasureError("no periods")
    code = int(np.argmax(times))
    return float(times[code]), code
