#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet_plots.py   datasheet curves and their run record
# ------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, Rectangle

import printed
from rst import list_table, section
from datasheet_runs import CONFIG, LOADS, RUNS, SAMPLES, SUPPLIES, TEMPERATURES, WORK

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import is_number  # noqa: E402

FIGURE_SIZE    = (6.4, 4.2)
DPI            = 100
CORNERS        = ["tt", "ss_cold", "ff_hot"]
NOISE_PLOT_MAX = 10e6        # Hz
SOURCE         = "four cells extracted"
SI             = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class PlotError(Exception):
    pass


# ------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------

def read_manifest(work):
    path = work / "runs.json"
    if not path.is_file():
        raise PlotError(f"{path} is missing; run make datasheet-runs first")
    try:
        manifest = json.loads(path.read_text(encoding="utf-8"))
        runs = {entry["folder"]: entry for entry in manifest["runs"]}
        for key in ("commit", "started", "finished", "config"):
            manifest[key]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    if manifest["config"] != CONFIG:
        raise PlotError(f"{path} names {manifest['config']}, not {CONFIG}")

    missing = [folder for folder, *_ in RUNS if folder not in runs]
    if missing:
        raise PlotError(f"{path} has no run {', '.join(missing)}")
    failed = [folder for folder, entry in runs.items() if entry["exit"] != 0]
    if failed:
        raise PlotError(f"{path}: runs {', '.join(failed)} failed")
    return manifest, runs


def read_figures(folder):
    """Figures a post script printed in one run folder."""
    try:
        return printed.read_figures(folder)
    except printed.PrintedError as error:
        raise PlotError(str(error)) from None


def figure(figures, name, folder):
    if name not in figures:
        raise PlotError(f"{folder}/post.log has no {name}")
    return figures[name]


def read_data(path, columns):
    """Named columns of a wrdata table, every value finite."""
    try:
        return measure.read_table(path.parent, path.name, columns)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def read_values(path):
    """Rows of a spec/values.csv."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path} has another header")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5 or not is_number(fields[2]):
            raise PlotError(f"{path} line {number} cannot be read")
        rows.append({"row": fields[0], "where": fields[1], "value": float(fields[2]),
                     "netlist": fields[4]})
    return rows


def run_folders(work, folder, bench, count):
    """The per-run folders of one bench, exactly count of them."""
    base = work / folder / "spec" / bench
    found = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if len(found) != count:
        raise PlotError(f"{base} holds {len(found)} runs where {count} are expected")
    return found


def si_value(text):
    text = text.strip()
    scale = SI.get(text[-1:].lower(), 1.0)
    number = text[:-1] if text[-1:].lower() in SI else text
    return float(number) * scale


# ------------------------------------------------------------------
# Each curve
# ------------------------------------------------------------------

def loop_curves(work):
    curves = {}
    for corner in CORNERS:
        folder = work / "loop" / "spec" / "loop" / corner
        data = read_data(folder / "loop.dat", ["frequency", "lgmag", "lgph"])
        figures = read_figures(folder)
        curves[corner] = (data, {name: figure(figures, name, folder)
                                 for name in ("gain_db", "pm_deg", "gm_db", "gbw_mhz")})
    return curves


def load_sweep(work):
    points = []
    for folder in run_folders(work, "loadcap", "loadcap", len(LOADS)):
        path = folder / "cload.txt"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        words = path.read_text(encoding="utf-8").split()
        if len(words) != 2 or words[0] != "cload" or not is_number(words[1]):
            raise PlotError(f"{path} cannot be read")
        figures = read_figures(folder)
        points.append((float(words[1]), figure(figures, "pm_deg", folder),
                       figure(figures, "gbw_mhz", folder), figure(figures, "gm_db", folder)))
    points.sort()
    expected = sorted(si_value(load) for load in LOADS)
    if not np.allclose([point[0] for point in points], expected, rtol=1e-6):
        raise PlotError("the loadcap runs do not hold the planned load capacitances")
    return points


def input_edges(data, name):
    """Samples at which IN crosses its mid-level, one up and one down."""
    vin = data["vin"]
    level = 0.5 * (vin.min() + vin.max())
    edges = np.flatnonzero(np.diff(np.sign(vin - level)) != 0)
    if len(edges) != 2:
        raise PlotError(f"{name} has {len(edges)} input edges, not 2")
    return edges


def steps(work):
    folder = work / "slew" / "spec" / "slew" / "tt"
    data = {size: read_data(folder / f"{size}.dat", ["time", "vin", "vout"])
            for size in ("small", "large")}
    for size, table in data.items():
        input_edges(table, f"{size}.dat")
    figures = read_figures(folder)
    names = ("rise_ns", "fall_ns", "overshoot_pct", "slew_up_v_us", "slew_down_v_us")
    return data, {name: figure(figures, name, folder) for name in names}


def mismatch(work):
    found = {}
    for bench, name in (("cmrr", "cmrr_db"), ("offset", "vos_mv")):
        found[bench] = [figure(read_figures(folder), name, folder)
                        for folder in run_folders(work, "mismatch", bench, SAMPLES)]
    bounds = [row["value"] for row in read_values(work / "mismatch" / "spec" / "values.csv")
              if row["row"] == "offset_3sigma"]
    if len(bounds) != 2:
        raise PlotError(f"{WORK}/mismatch/spec/values.csv has {len(bounds)} offset 3-sigma "
                        f"bounds, not 2")
    return found["cmrr"], found["offset"], sorted(bounds)


def supply_sweep(work, folder, key, planned):
    rows = [row for row in read_values(work / folder / "spec" / "values.csv")
            if row["row"] == "quiescent"]
    points = {}
    for row in rows:
        found = re.fullmatch(rf"tt {key}=(\S+)", row["where"])
        if not found:
            raise PlotError(f"{WORK}/{folder}/spec/values.csv: cannot read '{row['where']}'")
        points[float(found.group(1))] = row["value"]
    if sorted(points) != sorted(float(value) for value in planned):
        raise PlotError(f"{WORK}/{folder} holds {key} points {sorted(points)}, "
                        f"not the planned {', '.join(planned)}")
    return sorted(points.items())


def psrr(work):
    folder = work / "psrr" / "spec" / "psrr" / "tt"
    data = {supply: read_data(folder / f"psrr_{supply}.dat", ["frequency", "gain"])
            for supply in ("vdd", "vss")}
    for supply, table in data.items():
        if np.any(table["gain"] <= 0):
            raise PlotError(f"psrr_{supply}.dat: supply gain must be positive")
    figures = read_figures(folder)
    names = [f"{supply}_{point}khz_db" for supply in ("vdd", "vss") for point in (1, 100)]
    return data, {name: figure(figures, name, folder) for name in names}


def noise(work):
    folder = work / "noise" / "spec" / "noise" / "tt"
    data = read_data(folder / "noise.dat", ["frequency", "inoise"])
    if np.any(data["inoise"] <= 0):
        raise PlotError("noise.dat: a noise density is zero or negative")
    figures = read_figures(folder)
    return data, {name: figure(figures, name, folder)
                  for name in ("en_1khz_nv", "en_100khz_nv", "vn_rms_uv")}


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, **options)


def save(figure_, path, note):
    figure_.text(0.01, 0.01, note, fontsize=7, color="dimgrey", ha="left", va="bottom")
    figure_.tight_layout(rect=(0, 0.04, 1, 1))
    figure_.savefig(path, dpi=DPI)
    plt.close(figure_)


def note(folder, corner="tt"):
    return f"{corner}, {SOURCE} (run {folder})"


def plot_open_loop(curves, path):
    figure_, (top, bottom) = new_figure(2, 1, sharex=True)
    for corner, (data, figures) in curves.items():
        phase = np.degrees(np.unwrap(data["lgph"]))
        phase -= 360 * np.round(phase[0] / 360)
        label = f"{corner} (PM {figures['pm_deg']:.1f} deg)"
        top.semilogx(data["frequency"], 20 * np.log10(data["lgmag"]), label=label)
        bottom.semilogx(data["frequency"], phase, label=corner)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    top.set_title("Open-loop gain and phase, unity-gain loop into 1 kOhm || 20 pF")
    top.legend(fontsize=8, loc="lower left")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure_, path, note("loop", "tt, ss_cold, ff_hot"))


def plot_load(points, path):
    figure_, axis = new_figure()
    load = np.array([point[0] for point in points]) * 1e12
    axis.semilogx(load, [point[1] for point in points], "o-", markersize=4)
    axis.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(20, color="grey", linestyle=":", linewidth=0.8)
    axis.text(21, 52, "specified load, 20 pF", fontsize=8)
    axis.set_xlabel("Load capacitance, in parallel with 1 kOhm (pF)")
    axis.set_ylabel("Phase margin (deg)")
    axis.set_title("Phase margin against load capacitance")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure_, path, note("loadcap"))


def plot_steps(data, size, title, path, window):
    figure_, axes = new_figure(1, 2, sharey=False)
    time, vin, vout = data["time"], data["vin"], data["vout"]
    for axis, edge in zip(axes, input_edges(data, f"{size}.dat")):
        start = time[edge]
        inside = (time >= start - 0.1 * window) & (time <= start + window)
        shift = (time[inside] - start) * 1e6
        axis.plot(shift, vin[inside], label="IN", linewidth=1.0)
        axis.plot(shift, vout[inside], label="OUT", linewidth=1.2)
        axis.set_xlabel("Time from the input edge (us)")
        axis.set_title("rising" if vin[edge + 1] > vin[edge] else "falling", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(fontsize=8, loc="best")
    figure_.suptitle(title, fontsize=10)
    save(figure_, path, note("slew"))


def plot_histogram(values, unit, title, limits, path, extra=()):
    figure_, axis = new_figure()
    axis.hist(values, bins=15, color="tab:blue", edgecolor="white")
    for value, label in limits:
        axis.axvline(value, color="tab:red", linestyle="--", linewidth=0.9)
        axis.text(value, axis.get_ylim()[1] * 0.95, f" {label}", fontsize=8, color="tab:red",
                  va="top")
    for value, label in extra:
        axis.axvline(value, color="grey", linestyle=":", linewidth=0.9)
        axis.text(value, axis.get_ylim()[1] * 0.85, f" {label}", fontsize=8, color="dimgrey",
                  va="top")
    axis.set_xlabel(unit)
    axis.set_ylabel("Seeds")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    save(figure_, path, note("mismatch", f"tt, {len(values)} mismatch seeds"))


def plot_supply(by_supply, by_temperature, path):
    figure_, (left, right) = new_figure(1, 2, sharey=True)
    left.plot([point[0] for point in by_supply], [point[1] for point in by_supply], "o-")
    left.set_xlabel("VDD (V), at 27 C")
    left.set_ylabel("Quiescent supply current (mA)")
    right.plot([point[0] for point in by_temperature], [point[1] for point in by_temperature], "o-")
    right.set_xlabel("Temperature (C), at 5.0 V")
    for axis in (left, right):
        axis.axhline(0.75, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    figure_.suptitle("Quiescent supply current, tt process, IN at mid-supply", fontsize=10)
    save(figure_, path, f"tt process, {SOURCE} (runs supply_vdd and supply_temp)")


def plot_psrr(data, path):
    figure_, axis = new_figure()
    for supply, label in (("vdd", "from VDD"), ("vss", "from VSS")):
        table = data[supply]
        axis.semilogx(table["frequency"], -20 * np.log10(table["gain"]), label=label)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Power-supply rejection, unity gain")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure_, path, note("psrr"))


def plot_noise(data, path):
    # Above the closed-loop bandwidth the input-referred density only shows the
    # falling gain, so the curve stops at 10 MHz.
    figure_, axis = new_figure()
    shown = data["frequency"] <= NOISE_PLOT_MAX
    axis.loglog(data["frequency"][shown], data["inoise"][shown] * 1e9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise density, unity gain, 50 Ohm source")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure_, path, note("noise"))


def plot_block_diagram(path):
    figure_, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.set_xlim(0, 100)
    axis.set_ylim(0, 66)
    axis.axis("off")

    def block(x, y, width, height, lines, colour="white"):
        axis.add_patch(Rectangle((x, y), width, height, facecolor=colour, edgecolor="black"))
        axis.text(x + width / 2, y + height / 2, "\n".join(lines), ha="center", va="center",
                  fontsize=7.5)

    def arrow(start, end, label=None, where=(0, 1.5)):
        axis.add_patch(FancyArrowPatch(start, end, arrowstyle="-|>", mutation_scale=10,
                                       linewidth=1.0, color="black"))
        if label:
            axis.text((start[0] + end[0]) / 2 + where[0], (start[1] + end[1]) / 2 + where[1],
                      label, ha="center", fontsize=7.5)

    # core boundary
    axis.add_patch(Rectangle((12, 24), 59, 30, facecolor="#eef3fb", edgecolor="tab:blue",
                             linestyle="--"))
    axis.text(13, 51.5, "sb_core", fontsize=8, color="tab:blue")

    block(15, 30, 16, 16, ["Input pair", "M1/M2", "Lee load", "M3 to M6"])
    block(36, 30, 13, 16, ["Followers", "M7/M8", "sinks", "M9/M10"])
    block(54, 30, 14, 16, ["Stage 2", "M11/M12", "mirror", "M13/M14"])
    block(77, 30, 18, 16, ["sb_output", "string", "M18 to M20", "push-pull", "M21/M22"])
    block(44, 6, 18, 9, ["sb_comp", "Cc 1.7 pF, Rz"])
    block(2, 4, 22, 11, ["sb_bias", "beta multiplier", "with start-up,", "NB to every current source"])

    arrow((1, 42), (15, 42), "INP", (-5, 1.5))
    arrow((1, 34), (15, 34), "INN", (-5, 1.5))
    arrow((31, 38), (36, 38), "N1A, N1B", (0, 9))
    arrow((49, 38), (54, 38))
    arrow((68, 38), (77, 38), "X", (0, 1.5))
    arrow((95, 38), (99.5, 38), "OUT", (0, 2.5))
    axis.plot([72.5, 72.5, 62], [38, 10.5, 10.5], color="black", linewidth=1.0)
    axis.plot([44, 28], [10.5, 10.5], color="black", linewidth=1.0)
    arrow((28, 10.5), (28, 30), "N1A", (3, 0))
    arrow((13, 15), (13, 24), "NB", (2.5, 0))
    axis.text(50, 62, "slope-buffer, unity-gain buffer (INN tied to OUT)", ha="center",
              fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path, dpi=DPI)
    plt.close(figure_)


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def write_record(path, manifest, runs, found, images):
    curves, points, (step_data, step), (cmrr, offset, bounds), by_supply, by_temperature, \
        (_, rejection), (_, density) = found
    commit = manifest["commit"][:7]

    text = ["..", "   " + "-" * 66, "   datasheet.rst   datasheet runs record", "   " + "-" * 66, ""]
    text += section("Datasheet runs", "=")
    text += [f"Written by tools/datasheet_plots.py (``make datasheet-plots``) from the runs "
             f"that tools/datasheet_runs.py (``make datasheet-runs``) made with "
             f"{CONFIG} on commit {commit}, from {manifest['started']} to "
             f"{manifest['finished']} UTC. "
             "Every figure comes from the four cells simulated from their extracted layouts "
             "(capacitance only), each cell extracted on its own. Every run is at tt (5.0 V, 27 C) with two "
             "exceptions. The open-loop curves also ran at ss_cold and ff_hot, and the supply "
             "sweeps vary VDD at 27 C and the temperature at 5.0 V, at tt process. The load "
             "sweep, steps, supply rejection, noise and mismatch runs were not made at the "
             "other corners.", ""]

    text += section("1. Runs")
    text += ["Each run is one ``signoff sim`` command with its own folder.", ""]
    text += list_table(["Folder", "Command", "Exit", "Time (s)"],
                       [[f"{WORK}/{entry['folder']}", f"``{' '.join(entry['command'])}``",
                         entry["exit"], entry["seconds"]] for entry in manifest["runs"]],
                       [14, 70, 6, 10])

    text += section("2. Open-loop gain")
    text += ["The loop bench breaks the unity-gain loop for AC at INN, with the 1 kOhm || 20 pF "
             "load.", ""]
    text += list_table(["Corner", "DC gain (dB)", "Phase margin (deg)", "Gain margin (dB)",
                        "GBW (MHz)"],
                       [[corner, f"{figures['gain_db']:.2f}", f"{figures['pm_deg']:.1f}",
                         f"{figures['gm_db']:.2f}", f"{figures['gbw_mhz']:.3g}"]
                        for corner, (_, figures) in curves.items()])

    text += section("3. Phase margin against load capacitance")
    text += ["The loadcap bench is the loop bench with the load capacitance replaced, the "
             "1 kOhm kept.", ""]
    text += list_table(["Load (pF)", "Phase margin (deg)", "Gain margin (dB)", "GBW (MHz)"],
                       [[f"{load * 1e12:g}", f"{margin:.1f}", f"{gain_margin:.2f}",
                         f"{bandwidth:.3g}"] for load, margin, bandwidth, gain_margin in points])

    text += section("4. Step response")
    text += ["The slew bench steps IN through 50 Ohm with 10 ns edges in unity gain, into "
             "1 kOhm || 20 pF. The small step is 100 mV about mid-supply and the large step "
             "2 V, from 1.5 V to 3.5 V. Times and rates are taken from 10 % to 90 % of the "
             "settled OUT step.", ""]
    text += list_table(["Figure", "Value", "Unit"],
                       [["Small step rise time", f"{step['rise_ns']:.1f}", "ns"],
                        ["Small step fall time", f"{step['fall_ns']:.1f}", "ns"],
                        ["Small step overshoot, larger edge", f"{step['overshoot_pct']:.2f}", "%"],
                        ["Slew rate up, large step", f"{step['slew_up_v_us']:.2f}", "V/us"],
                        ["Slew rate down, large step", f"{step['slew_down_v_us']:.2f}", "V/us"]])

    text += section("5. Supply rejection")
    text += ["The psrr bench puts an AC source in series with the amplifier's own VDD pin, then "
             "its VSS pin, while the load returns to a quiet mid-supply. PSRR is the supply "
             "change over the output change, which in unity gain is also the rejection "
             "referred to the input.",
             ""]
    text += list_table(["Frequency", "From VDD (dB)", "From VSS (dB)"],
                       [[f"{point} kHz", f"{rejection[f'vdd_{point}khz_db']:.1f}",
                         f"{rejection[f'vss_{point}khz_db']:.1f}"] for point in (1, 100)])

    text += section("6. Noise")
    text += ["The noise bench runs ``.noise`` from the signal source to OUT in unity gain, "
             "KLU off. The 50 Ohm source adds 0.9 nV/sqrt(Hz). The bench refuses a negative "
             "or NaN device share, a source resistor off its 4kTR, and an integral that "
             "differs from ngspice's own total by more than 2 %.", ""]
    text += list_table(["Figure", "Value", "Unit"],
                       [["Input noise density at 1 kHz", f"{density['en_1khz_nv']:.1f}",
                         "nV/sqrt(Hz)"],
                        ["Input noise density at 100 kHz", f"{density['en_100khz_nv']:.1f}",
                         "nV/sqrt(Hz)"],
                        ["Integrated input noise, 10 Hz to 1 MHz", f"{density['vn_rms_uv']:.1f}",
                         "uV rms"]])

    text += section("7. Quiescent supply current")
    text += ["The supply bench averages the supply current over the last 5 us of a supply "
             "start with IN at mid-supply, at tt process. The first table sweeps the supply "
             "at 27 C.", ""]
    text += list_table(["VDD (V), at 27 C", "Current (mA)"],
                       [[f"{vdd:g}", f"{current:.4f}"] for vdd, current in by_supply])
    text += ["The second table sweeps the temperature at 5.0 V.", ""]
    text += list_table(["Temperature (C), at 5.0 V", "Current (mA)"],
                       [[f"{temperature:g}", f"{current:.4f}"] for temperature, current in by_temperature])

    text += section("8. Mismatch")
    share = sum(value >= 90 for value in cmrr) / len(cmrr)
    text += [f"The cmrr and offset benches ran on {SAMPLES} fixed mismatch seeds at tt. The "
             f"3-sigma bounds are those of spec/values.csv of the same run.", ""]
    text += list_table(["Figure", "Value", "Unit"],
                       [["CMRR, least seed", f"{min(cmrr):.1f}", "dB"],
                        ["CMRR, median seed", f"{statistics.median(cmrr):.1f}", "dB"],
                        ["CMRR, greatest seed", f"{max(cmrr):.1f}", "dB"],
                        ["Share of seeds at 90 dB or more", f"{share:.2f}", ""],
                        ["Offset, mean", f"{statistics.mean(offset):.3f}", "mV"],
                        ["Offset, standard deviation", f"{statistics.stdev(offset):.3f}", "mV"],
                        ["Offset, least and greatest seed",
                         f"{min(offset):.3f} and {max(offset):.3f}", "mV"],
                        ["Offset, mean less and plus 3 sigma",
                         f"{bounds[0]:.3f} and {bounds[1]:.3f}", "mV"]])

    text += section("9. Figures")
    text += ["The script wrote these plots, each about 640 by 420 pixels. The block diagram "
             "is drawn by the script itself and reads no run.", ""]
    text += [f"- {image}" for image in images] + [""]
    path.write_text("\n".join(str(line) for line in text), encoding="utf-8")


def load_point(points, load):
    for point in points:
        if math.isclose(point[0], load, rel_tol=1e-6):
            return point
    raise PlotError(f"the loadcap runs hold no {load * 1e12:g} pF point")


def write_summary(path, manifest, found):
    """The figures of the record that the datasheet quotes, as a reST include."""
    curves, points, (_, step), (cmrr, offset, _), by_supply, by_temperature, \
        (_, rejection), (_, density) = found
    supply = dict(by_supply)
    temperature = dict(by_temperature)
    load = "unity gain, 1 kOhm || 20 pF"

    rows = [["Slew rate, rising", f"2 V step, {load}", f"{step['slew_up_v_us']:.2f}", "V/us", "slew"],
            ["Slew rate, falling", f"2 V step, {load}", f"{step['slew_down_v_us']:.2f}", "V/us", "slew"],
            ["Rise time, 10 % to 90 %", f"100 mV step, {load}", f"{step['rise_ns']:.1f}", "ns", "slew"],
            ["Fall time, 10 % to 90 %", f"100 mV step, {load}", f"{step['fall_ns']:.1f}", "ns", "slew"],
            ["Overshoot", f"100 mV step, {load}", f"{step['overshoot_pct']:.2f}", "%", "slew"]]
    for capacitance in (1e-12, 20e-12, 100e-12, 1e-9):
        margin = load_point(points, capacitance)[1]
        size = f"{capacitance * 1e12:g} pF" if capacitance < 1e-9 else f"{capacitance * 1e9:g} nF"
        rows.append(["Phase margin", f"load {size} || 1 kOhm",
                     f"{margin:.1f}", "deg", "loadcap"])
    for supply_name in ("vdd", "vss"):
        for point in (1, 100):
            rows.append([f"PSRR from {supply_name.upper()}", f"{point} kHz",
                         f"{rejection[f'{supply_name}_{point}khz_db']:.1f}", "dB", "psrr"])
    rows += [["Input noise density", "1 kHz", f"{density['en_1khz_nv']:.0f}", "nV/sqrt(Hz)", "noise"],
             ["Input noise density", "100 kHz", f"{density['en_100khz_nv']:.1f}", "nV/sqrt(Hz)", "noise"],
             ["Input noise, integrated", "10 Hz to 1 MHz", f"{density['vn_rms_uv']:.1f}", "uV rms", "noise"]]
    for vdd in (4.5, 5.5):
        if vdd not in supply:
            raise PlotError(f"the supply sweep holds no {vdd:g} V point")
        rows.append(["Quiescent supply current", f"VDD = {vdd:g} V, 27 C", f"{supply[vdd]:.3f}",
                     "mA", "supply_vdd"])
    for degrees in (-40.0, 85.0):
        if degrees not in temperature:
            raise PlotError(f"the temperature sweep holds no {degrees:g} C point")
        rows.append(["Quiescent supply current", f"VDD = 5.0 V, {degrees:g} C",
                     f"{temperature[degrees]:.3f}", "mA", "supply_temp"])
    rows += [["DC CMRR, median seed", f"{len(cmrr)} mismatch seeds", f"{statistics.median(cmrr):.1f}",
              "dB", "mismatch"],
             ["Input offset, standard deviation", f"{len(offset)} mismatch seeds",
              f"{statistics.stdev(offset):.2f}", "mV", "mismatch"]]

    text = ["..", "   " + "-" * 66, "   datasheet_figures.rst   generated figures of the datasheet runs",
            "   " + "-" * 66, "   Generated by tools/datasheet_plots.py. Do not edit.", "",
            f"The table was generated by tools/datasheet_plots.py from the datasheet runs of "
            f"commit {manifest['commit'][:7]} ({manifest['started']} UTC), each in the folder "
            f"under {WORK} that the last column names. Every figure is at tt (5.0 V, 27 C) "
            f"unless its conditions say otherwise, and comes from the four cells extracted.", ""]
    text += list_table(["Parameter", "Conditions", "Value", "Unit", "Run"],
                       [row[:4] + [f"``{row[4]}``"] for row in rows], [30, 34, 10, 12, 14])
    path.write_text("\n".join(text), encoding="utf-8")


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from build/datasheet.")
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--record", default="doc/runs/datasheet.rst")
    parser.add_argument("--summary", default="doc/datasheet_figures.rst")
    args = parser.parse_args(argv)

    work = ROOT / args.work
    try:
        manifest, runs = read_manifest(work)
        found = (loop_curves(work), load_sweep(work), steps(work), mismatch(work),
                 supply_sweep(work, "supply_vdd", "vdd", SUPPLIES),
                 supply_sweep(work, "supply_temp", "temp", TEMPERATURES),
                 psrr(work), noise(work))
        curves, points, (step_data, _), (cmrr, offset, bounds), by_supply, by_temperature, \
            (rejection, _), (density, _) = found

        images = ROOT / args.images
        images.mkdir(parents=True, exist_ok=True)
        plans = [
            ("ds_block_diagram.png", lambda path: plot_block_diagram(path)),
            ("ds_open_loop.png",     lambda path: plot_open_loop(curves, path)),
            ("ds_pm_load.png",       lambda path: plot_load(points, path)),
            ("ds_step_small.png",    lambda path: plot_steps(
                step_data["small"], "small", "100 mV steps, unity gain into 1 kOhm || 20 pF",
                path, 0.5e-6)),
            ("ds_step_large.png",    lambda path: plot_steps(
                step_data["large"], "large", "2 V steps, unity gain into 1 kOhm || 20 pF",
                path, 0.8e-6)),
            ("ds_cmrr_hist.png",     lambda path: plot_histogram(
                cmrr, "DC CMRR (dB)", "DC CMRR over the mismatch seeds",
                [(75, "75 dB")], path, [(90, "90 dB")])),
            ("ds_offset_hist.png",   lambda path: plot_histogram(
                offset, "Input offset (mV)", "Input offset over the mismatch seeds",
                [(-9, "-9 mV"), (9, "9 mV")], path,
                [(bounds[0], "mean - 3 sigma"), (bounds[1], "mean + 3 sigma")])),
            ("ds_iq.png",            lambda path: plot_supply(by_supply, by_temperature, path)),
            ("ds_psrr.png",          lambda path: plot_psrr(rejection, path)),
            ("ds_noise.png",         lambda path: plot_noise(density, path)),
        ]
        written = []
        for name, draw in plans:
            draw(images / name)
            written.append(f"{args.images}/{name}")
        write_record(ROOT / args.record, manifest, runs, found, written)
        write_summary(ROOT / args.summary, manifest, found)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 2

    print(f"datasheet_plots: wrote {len(written)} plots, {args.record} and {args.summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
