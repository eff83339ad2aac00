#!/usr/bin/env python3
"""Sizing tables of the sky130 g5v0d10v5 devices from ngspice sweeps."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

# the specification's corners: kit section, temperature and VDD2 of each
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "kimo.limits.toml"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 4.0
VGS_STEP = 0.01
DVDS = 0.05

TG_PAIRS_UM = ((0.42, 0.42), (1.0, 2.0), (2.0, 4.0), (5.0, 10.0))
TG_L_UM = 0.5
TG_DV = 0.005

INV_WN_UM = (0.42, 1.0, 2.0, 4.0)
INV_RATIO = 2.5
INV_L_UM = 0.5
INV_LOADS_F = (10e-15, 50e-15, 200e-15, 1e-12)
INV_EDGE = 0.2e-9
INV_RISE_AT = 2e-9
INV_HALF_PERIOD = 40e-9

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
NGSPICE_TIMEOUT_S = 600


class GmidError(RuntimeError):
    pass


# ngspice ASCII raw files

class Plot:
    def __init__(self, title, plotname, command, names, data):
        self.title = title
        self.plotname = plotname
        self.command = command
        self.names = names
        self.data = data
        self.index = {name.lower(): k for k, name in enumerate(names)}

    def __contains__(self, name):
        return name.lower() in self.index

    def vector(self, name):
        key = name.lower()
        if key not in self.index:
            raise GmidError(f"vector {name} missing from plot '{self.plotname}'")
        return self.data[:, self.index[key]]


def _header_value(line, key, path):
    if not line.startswith(key + ":"):
        raise GmidError(f"{path}: expected '{key}:' line, found {line.strip()!r}")
    return line[len(key) + 1:].strip()


def _header_int(text, key, path):
    try:
        value = int(text)
    except ValueError:
        raise GmidError(f"{path}: '{key}' is not an integer: {text!r}") from None
    if value < 1:
        raise GmidError(f"{path}: '{key}' is {value}")
    return value


def read_raw(path):
    """Every plot of an ngspice ASCII raw file, each checked for size and number format."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"missing ngspice output file: {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise GmidError(f"{path}: empty ngspice output file")

    plots = []
    pos = 0
    while pos < len(lines):
        if not lines[pos].strip():
            pos += 1
            continue
        if lines[pos].startswith("Binary:"):
            raise GmidError(f"{path}: binary raw file, expected ASCII (set filetype=ascii)")
        title = _header_value(lines[pos], "Title", path)
        fields = {}
        pos += 1
        while pos < len(lines) and not lines[pos].startswith("Variables:"):
            key, _, value = lines[pos].partition(":")
            fields[key.strip()] = value.strip()
            pos += 1
        if pos >= len(lines):
            raise GmidError(f"{path}: no 'Variables:' section in plot '{title}'")
        for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
            if key not in fields:
                raise GmidError(f"{path}: header line '{key}:' missing in plot '{title}'")
        if fields["Flags"].split()[0] != "real":
            raise GmidError(f"{path}: plot '{fields['Plotname']}' is {fields['Flags']}, expected real")
        nvars = _header_int(fields["No. Variables"], "No. Variables", path)
        npoints = _header_int(fields["No. Points"], "No. Points", path)
        pos += 1

        names = []
        for k in range(nvars):
            if pos >= len(lines):
                raise GmidError(f"{path}: variable list ends after {k} of {nvars}")
            parts = lines[pos].split()
            if len(parts) < 3 or parts[0] != str(k):
                raise GmidError(f"{path}: garbled variable line {pos + 1}: {lines[pos].strip()!r}")
            names.append(parts[1])
            pos += 1
        if pos >= len(lines) or lines[pos].strip() != "Values:":
            raise GmidError(f"{path}: expected 'Values:' at line {pos + 1}")
        pos += 1

        data = np.empty((npoints, nvars))
        for point in range(npoints):
            for k in range(nvars):
                while pos < len(lines) and not lines[pos].strip():
                    pos += 1
                if pos >= len(lines):
                    raise GmidError(
                        f"{path}: plot '{fields['Plotname']}' ends at point {point} of {npoints}")
                parts = lines[pos].split()
                if k == 0:
                    if len(parts) != 2 or parts[0] != str(point):
                        raise GmidError(f"{path}: garbled value line {pos + 1}: {lines[pos].strip()!r}")
                    text = parts[1]
                else:
                    if len(parts) != 1:
                        raise GmidError(f"{path}: garbled value line {pos + 1}: {lines[pos].strip()!r}")
                    text = parts[0]
                try:
                    value = float(text)
                except ValueError:
                    raise GmidError(f"{path}: not a number at line {pos + 1}: {text!r}") from None
                if not math.isfinite(value):
                    raise GmidError(f"{path}: {text} at line {pos + 1} ({names[k]}, point {point})")
                data[point, k] = value
                pos += 1
        plots.append(Plot(title, fields["Plotname"], fields.get("Command", ""), names, data))
    if not plots:
        raise GmidError(f"{path}: no plot found")
    return plots


def read_single_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise GmidError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]


# Table math

def sweep_axis(plot, name, start, stop, step):
    """The swept vector, checked against the sweep that was asked for."""
    x = plot.vector(name)
    expected = int(round((stop - start) / step)) + 1
    if len(x) != expected:
        raise GmidError(f"sweep {name} has {len(x)} points, expected {expected}")
    if abs(x[0] - start) > step * 1e-3 or abs(x[-1] - stop) > step * 1e-3:
        raise GmidError(f"sweep {name} runs {x[0]:g} to {x[-1]:g}, expected {start:g} to {stop:g}")
    if np.any(np.diff(x) <= 0):
        raise GmidError(f"sweep {name} is not increasing")
    return x


def gm_from_sweep(vgs, ids):
    """gm by central differences, taken on ln(ID) wherever ID is positive.

    On ln(ID) the 10 mV step is exact for an exponential and close to it in
    weak inversion, where a plain difference of ID reads several % low.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.shape != ids.shape or vgs.size < 3:
        raise GmidError("gm needs matching VGS and ID vectors of at least 3 points")
    gm = np.gradient(ids, vgs, edge_order=2)
    positive = ids > 0
    if np.all(positive):
        gm = ids * np.gradient(np.log(ids), vgs, edge_order=2)
    else:
        inner = positive[:-2] & positive[1:-1] & positive[2:]
        log_id = np.log(np.where(positive, ids, 1.0))
        slope = (log_id[2:] - log_id[:-2]) / (vgs[2:] - vgs[:-2])
        gm[1:-1] = np.where(inner, ids[1:-1] * slope, gm[1:-1])
    return gm


def device_names(device, k, l_um):
    """Instance, drain sources and cgg vector of length index k in the deck."""
    letter = device[0]
    inst = f"x{letter}{k}"
    return {
        "l_um": l_um,
        "nominal": f"i(vd{letter}{k}n)",
        "plus": f"i(vd{letter}{k}p)",
        "minus": f"i(vd{letter}{k}m)",
        "cgg": f"@m.{inst}n.msky130_fd_pr__{device}[cgg]",
    }


def device_table(plot, device, vdd2, lengths=LENGTHS_UM, width_um=WIDTH_UM, dvds=DVDS,
                 step=VGS_STEP):
    """Rows of l_um, vgs, id_per_w, gm_id, gm_gds, ft_hz for one device."""
    if device not in DEVICES:
        raise GmidError(f"unknown device {device}")
    vgs = sweep_axis(plot, "v(v-sweep)", 0.0, vdd2, step)

    # ngspice gives a source's current flowing in at its + node: the nfet
    # drain current leaves that node, the pfet one enters it.
    sign = -1.0 if device.startswith("n") else 1.0
    rows = []
    for k, l_um in enumerate(lengths):
        names = device_names(device, k, l_um)
        ids = sign * plot.vector(names["nominal"])
        ids_plus = sign * plot.vector(names["plus"])
        ids_minus = sign * plot.vector(names["minus"])
        cgg = plot.vector(names["cgg"])
        if ids[-1] <= 0:
            raise GmidError(f"{device} L={l_um}: drain current {ids[-1]:g} A at full VGS has the wrong sign")
        if np.any(cgg <= 0):
            raise GmidError(f"{device} L={l_um}: non-positive cgg in the sweep")
        gm = gm_from_sweep(vgs, ids)
        gds = (ids_plus - ids_minus) / (2.0 * dvds)
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(ids > 0, gm / ids, np.nan)
            gm_gds = np.where(gds > 0, gm / gds, np.nan)
        ft = gm / (2.0 * math.pi * cgg)
        for j in range(len(vgs)):
            rows.append((l_um, vgs[j], ids[j] / width_um, gm_id[j], gm_gds[j], ft[j]))
    return np.array(rows)


def tg_names(j):
    return f"i(vtg{j}p)", f"i(vtg{j}m)"


def tg_table(plot, vdd2, pairs=TG_PAIRS_UM, dv=TG_DV, step=VGS_STEP):
    """Rows of wn_um, wp_um, vin, ron_ohm.

    Each gate is measured twice, with its far end dv above and dv below vin.
    The difference of the two currents cancels the junction leakage.
    """
    vin = sweep_axis(plot, "v(v-sweep)", 0.0, vdd2, step)
    rows = []
    for j, (wn, wp) in enumerate(pairs):
        above, below = tg_names(j)
        # Current into the gate from its far end, positive from the node above vin.
        into_above = -plot.vector(above)
        into_below = -plot.vector(below)
        conductance = (into_above - into_below) / (2.0 * dv)
        if np.any(conductance <= 0):
            raise GmidError(f"gate {wn}/{wp}: non-positive conductance, check the source polarity")
        for k in range(len(vin)):
            rows.append((wn, wp, vin[k], 1.0 / conductance[k]))
    return np.array(rows)


def crossing(t, v, level, rising, after):
    """First time after `after` where v crosses level in the given direction."""
    t = np.asarray(t)
    v = np.asarray(v)
    start = int(np.searchsorted(t, after))
    for k in range(start + 1, len(t)):
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    edge = "rising" if rising else "falling"
    raise GmidError(f"no {edge} crossing of {level:g} V after {after:g} s")


def inverter_names(i, c):
    return f"v(inv{i}_{c})"


def inverter_table(plot, vdd2, wns=INV_WN_UM, loads=INV_LOADS_F, rise_at=INV_RISE_AT,
                   half_period=INV_HALF_PERIOD, edge=INV_EDGE):
    """Rows of wn_um, cload_f, tphl_s, tplh_s, both times from the 50% points."""
    t = plot.vector("time")
    vin = plot.vector("v(inv_in)")
    mid = vdd2 / 2.0
    fall_at = rise_at + edge + half_period
    in_rise = crossing(t, vin, mid, True, rise_at - edge)
    in_fall = crossing(t, vin, mid, False, fall_at - edge)
    rows = []
    for i, wn in enumerate(wns):
        for c, load in enumerate(loads):
            name = inverter_names(i, c)
            out = plot.vector(name)
            settled_low = np.interp(fall_at - edge, t, out)
            settled_high = np.interp(t[-1], t, out)
            if settled_low > 0.1 * vdd2 or settled_high < 0.9 * vdd2:
                raise GmidError(f"{name}: output does not reach the rails before the next edge")
            tphl = crossing(t, out, mid, False, in_rise - edge) - in_rise
            tplh = crossing(t, out, mid, True, in_fall - edge) - in_fall
            if tphl <= 0 or tplh <= 0:
                raise GmidError(f"{name}: output crosses before its input")
            rows.append((wn, load * 1e15, tphl, tplh))
    return np.array(rows)


# Deck

def junctions(w_um):
    area = w_um * 0.29
    perimeter = 2.0 * (w_um + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def fet(name, d, g, s, b, device, w_um, l_um):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{device} w={w_um:g} l={l_um:g} "
            f"{junctions(w_um)} nf=1")


def build_deck(lib_path, section, temp, vdd2, dc_raw, tran_raw):
    half = vdd2 / 2.0
    lines = [
        f"gm/ID, gate and inverter sweeps, {section}, {temp:g} C, VDD2 {vdd2:g} V",
        f".lib {lib_path} {section}",
        f".temp {temp:g}",
        ".options gmin=1e-15",
        "",
        f"Vdd vdd 0 {vdd2:g}",
        "Vsw sw 0 0",
        "Egp gp 0 vdd sw 1",
        "",
    ]
    saves = []

    offsets = {"n": 0.0, "p": DVDS, "m": -DVDS}
    for device in DEVICES:
        letter = device[0]
        for k, l_um in enumerate(LENGTHS_UM):
            for tag, offset in offsets.items():
                node = f"d{letter}{k}{tag}"
                inst = f"x{letter}{k}{tag}"
                if letter == "n":
                    lines.append(f"Vd{letter}{k}{tag} {node} 0 {half + offset:.6g}")
                    lines.append(fet(inst, node, "sw", "0", "0", device, WIDTH_UM, l_um))
                else:
                    lines.append(f"Vd{letter}{k}{tag} {node} 0 {half - offset:.6g}")
                    lines.append(fet(inst, node, "gp", "vdd", "vdd", device, WIDTH_UM, l_um))
                saves.append(f"i(vd{letter}{k}{tag})")
            saves.append(device_names(device, k, l_um)["cgg"])
    lines.append("")

    for j, (wn, wp) in enumerate(TG_PAIRS_UM):
        for tag, offset in (("p", TG_DV), ("m", -TG_DV)):
            node = f"tg{j}{tag}"
            lines.append(f"Vtg{j}{tag} {node} sw {offset:g}")
            lines.append(fet(f"xtgn{j}{tag}", node, "vdd", "sw", "0", DEVICES[0], wn, TG_L_UM))
            lines.append(fet(f"xtgp{j}{tag}", node, "0", "sw", "vdd", DEVICES[1], wp, TG_L_UM))
            saves.append(f"i(vtg{j}{tag})")
    lines.append("")

    lines.append(f"Vin inv_in 0 pulse(0 {vdd2:g} {INV_RISE_AT:g} {INV_EDGE:g} {INV_EDGE:g} "
                 f"{INV_HALF_PERIOD:g} {4 * INV_HALF_PERIOD:g})")
    tran_saves = ["v(inv_in)"]
    for i, wn in enumerate(INV_WN_UM):
        for c, load in enumerate(INV_LOADS_F):
            node = f"inv{i}_{c}"
            lines.append(fet(f"xinvn{i}_{c}", node, "inv_in", "0", "0", DEVICES[0], wn, INV_L_UM))
            lines.append(fet(f"xinvp{i}_{c}", node, "inv_in", "vdd", "vdd", DEVICES[1],
                             INV_RATIO * wn, INV_L_UM))
            lines.append(f"Cl{i}_{c} {node} 0 {load:g}")
            tran_saves.append(f"v({node})")
    lines.append("")

    stop = INV_RISE_AT + 2 * (INV_HALF_PERIOD + INV_EDGE) + 2e-9
    lines += [
        ".control",
        "set filetype=ascii",
        "option reltol=1e-6 abstol=1e-16 vntol=1e-9",
        "save v(sw) " + " ".join(saves),
        f"dc vsw 0 {vdd2:g} {VGS_STEP:g}",
        f"write {dc_raw} v(v-sweep) " + " ".join(saves),
        "destroy all",
        "delete all",
        "option reltol=1e-4 abstol=1e-14 vntol=1e-7",
        "save " + " ".join(tran_saves),
        f"tran 5p {stop:g} 0 10p",
        f"write {tran_raw} time " + " ".join(tran_saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Running

def limits_corners(path):
    """name -> (kit section, temperature in C, VDD2 in V) of each [[corner]] of a limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GmidError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as err:
        raise GmidError(f"{path}: {err}") from None
    corners = {}
    for corner in data.get("corner", []):
        try:
            corners[corner["name"]] = (str(corner["process"]), float(corner["temp"]), float(corner["vdd"]))
        except KeyError as err:
            raise GmidError(f"{path}: a corner has no {err.args[0]}") from None
        except (TypeError, ValueError) as err:
            raise GmidError(f"{path}: corner {corner.get('name')}: {err}") from None
    if not corners:
        raise GmidError(f"{path}: no [[corner]]")
    return corners


def kit_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise GmidError(f"kit library not found: {path} (set PDK_ROOT)")
    return path


def run_ngspice(deck_text, workdir, ngspice="ngspice", expected=(), timeout=NGSPICE_TIMEOUT_S):
    """Run one batch deck in workdir; fail on an error exit, an error line or a missing output."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / "sweep.sp"
    deck.write_text(deck_text)
    for name in expected:
        (workdir / name).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise GmidError(f"ngspice not found: {ngspice}") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice timed out after {timeout} s on {deck}") from None
    log = result.stdout + result.stderr
    (workdir / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise GmidError(f"ngspice exited with {result.returncode}, see {workdir / 'sweep.log'}")
    bad = [line for line in log.splitlines() if re.search(r"error|fatal|aborted", line, re.IGNORECASE)]
    if bad:
        raise GmidError(f"ngspice reported: {bad[0].strip()} (see {workdir / 'sweep.log'})")
    for name in expected:
        if not (workdir / name).is_file():
            raise GmidError(f"ngspice wrote no {name}, see {workdir / 'sweep.log'}")
    return log


# Output

def simulator_name(plot):
    match = re.match(r"(ngspice-\S+)", plot.command)
    return match.group(1).rstrip(",") if match else "ngspice"


def write_csv(path, header_lines, columns, rows, formats):
    if rows.ndim != 2 or rows.shape[1] != len(columns):
        raise GmidError(f"{path}: table has the wrong shape {rows.shape}")
    with open(path, "w") as out:
        for line in header_lines:
            out.write(f"# {line}\n")
        out.write(",".join(columns) + "\n")
        for row in rows:
            cells = []
            for value, fmt in zip(row, formats):
                cells.append("nan" if not math.isfinite(value) else format(value, fmt))
            out.write(",".join(cells) + "\n")


def write_tables(out_dir, tag, section, temp, vdd2, dc, tran):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    origin = (f"generated by tools/gmid.py from {simulator_name(dc)} sweeps of sky130A "
              f"(sky130.lib.spice section {section}), {temp:g} C, VDD2 {vdd2:g} V")
    written = []

    for device in DEVICES:
        rows = device_table(dc, device, vdd2)
        if device.startswith("n"):
            bias = f"VDS {vdd2 / 2:g} V, VSB 0, vgs swept 0 to {vdd2:g} V in 10 mV steps"
        else:
            bias = (f"VSD {vdd2 / 2:g} V, VBS 0, vgs is VSG swept 0 to {vdd2:g} V in 10 mV steps, "
                    "id_per_w is |ID|/W")
        header = [
            origin,
            f"sky130_fd_pr__{device}, W {WIDTH_UM:g} um, L in um, {bias}",
            "gm = ID d(ln ID)/dVGS, central differences of the drain-current sweep",
            f"gds = (ID(VDS + {DVDS * 1e3:g} mV) - ID(VDS - {DVDS * 1e3:g} mV))/{2 * DVDS * 1e3:g} mV, "
            "from two more instances in the same sweep",
            "cgg from the model's operating point (@m...[cgg]), ft_hz = gm/(2 pi cgg)",
        ]
        path = out_dir / f"{device}_{tag}.csv"
        write_csv(path, header, ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz"), rows,
                  ("g", ".3f", ".6e", ".5g", ".5g", ".5g"))
        written.append(path)

    rows = tg_table(dc, vdd2)
    header = [
        origin,
        f"transmission gate, nfet and pfet g5v0d10v5 at L {TG_L_UM:g} um, nfet gate at VDD2, "
        "pfet gate at 0, bodies at the rails",
        f"ron_ohm = 2 dv/(I(vin + dv) - I(vin - dv)) with dv {TG_DV * 1e3:g} mV, from two copies "
        "in the same sweep",
    ]
    path = out_dir / f"tg_ron_{tag}.csv"
    write_csv(path, header, ("wn_um", "wp_um", "vin", "ron_ohm"), rows, ("g", "g", ".3f", ".5g"))
    written.append(path)

    rows = inverter_table(tran, vdd2)
    header = [
        origin,
        f"inverter, nfet Wn and pfet {INV_RATIO:g} Wn g5v0d10v5 at L {INV_L_UM:g} um, "
        f"input edge {INV_EDGE * 1e9:g} ns (0 to 100%) from an ideal source",
        "tphl and tplh from the input's 50% point to the output's, linear interpolation "
        "between time points (step at most 10 ps)",
    ]
    path = out_dir / f"inv_delay_{tag}.csv"
    write_csv(path, header, ("wn_um", "cload_f", "tphl_s", "tplh_s"), rows,
              ("g", "g", ".5g", ".5g"))
    written.append(path)
    return written


def plot_gmid(dc, vdd2, label, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as err:
        raise GmidError(f"--plot needs matplotlib ({err}); install it with pip install matplotlib") from None

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, device in zip(axes, DEVICES):
        rows = device_table(dc, device, vdd2)
        for l_um in LENGTHS_UM:
            part = rows[(rows[:, 0] == l_um) & (rows[:, 2] > 1e-10)]
            axis.semilogx(part[:, 2], part[:, 3], label=f"L {l_um:g} um", linewidth=1.2)
        axis.set_title(f"sky130_fd_pr__{device}", fontsize=9)
        axis.set_xlabel("ID/W (A/um)")
        axis.set_xlim(1e-10, 1e-3)
        axis.grid(True, which="major", linewidth=0.4)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].set_ylim(0, 30)
    axes[1].legend(fontsize=8)
    figure.suptitle(f"gm/ID, W 4 um, |VDS| VDD2/2, {label}. Generated by tools/gmid.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose [[corner]] list is used")
    parser.add_argument("--corner", default="tt", help="a corner of the limits file")
    parser.add_argument("--list-corners", action="store_true", help="print the limits file's corners and stop")
    parser.add_argument("--temp", type=float, help="override the corner's temperature (C)")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--plot", help="also draw gm/ID against ID/W to this PNG")
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    try:
        corners = limits_corners(args.limits)
        if args.list_corners:
            print(" ".join(corners))
            return 0
        if args.corner not in corners:
            raise GmidError(f"no corner {args.corner} in {args.limits}; it has {', '.join(corners)}")
        section, temp, vdd2 = corners[args.corner]
        tag = args.corner
        if args.temp is not None:
            temp = args.temp
            tag = f"{args.corner}_{'m' if temp < 0 else ''}{abs(temp):g}c"
        if args.plot:
            try:
                import matplotlib  # noqa: F401
            except ImportError as err:
                raise GmidError(f"--plot needs matplotlib ({err}); install it with pip install matplotlib") from None
        lib = kit_library()
        out_dir = Path(args.out)
        out_dir.mkdir(parents=True, exist_ok=True)
        workdir = out_dir / f"run_{tag}"
        deck = build_deck(lib, section, temp, vdd2, "dc.txt", "tran.txt")
        run_ngspice(deck, workdir, args.ngspice, expected=("dc.txt", "tran.txt"))
        dc = read_single_plot(workdir / "dc.txt")
        tran = read_single_plot(workdir / "tran.txt")
        for path in write_tables(out_dir, tag, section, temp, vdd2, dc, tran):
            print(f"wrote {path}")
        if args.plot:
            plot_gmid(dc, vdd2, f"{args.corner}, {temp:g} C, VDD2 {vdd2:g} V", args.plot)
            print(f"wrote {args.plot}")
    except GmidError as err:
        print(f"gmid: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
