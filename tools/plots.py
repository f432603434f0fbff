#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py   loop, step, start-up and wake-up plots
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE_SIZE = (6.4, 4.8)
DPI         = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------
# Data reading
# ------------------------------------------------------------------

def read_table(path, columns):
    """Read a wrdata table with a header row and return the named columns."""
    file = Path(path)
    if not file.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line for line in file.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: missing column {', '.join(missing)} (found {' '.join(header)})")

    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: unreadable number ({error})")
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(header):
        raise PlotError(f"{path}: expected at least two rows of {len(header)} numbers")
    return {name: data[:, header.index(name)] for name in columns}


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def unity_crossing(frequency, gain_db, phase_deg):
    """Frequency and phase at the first downward 0 dB crossing, or None."""
    for index in range(len(gain_db) - 1):
        if gain_db[index] >= 0 > gain_db[index + 1]:
            low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
            share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
            crossing = 10 ** (low + share * (high - low))
            phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
            return crossing, phase
    return None


def engineering(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def plot_bode(data, title):
    frequency = data["frequency"]
    gain_db = 20 * np.log10(np.maximum(np.abs(data["lgmag"]), 1e-30))

    # The phase is unwrapped and shifted so the first point lies within +-180 deg.
    phase_deg = np.degrees(np.unwrap(data["lgph"]))
    phase_deg -= 360 * np.round(phase_deg[0] / 360)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    top.semilogx(frequency, gain_db, color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    bottom.semilogx(frequency, phase_deg, color="tab:red")
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")

    crossing = unity_crossing(frequency, gain_db, phase_deg)
    if crossing is None:
        top.text(0.98, 0.9, "no 0 dB crossing", transform=top.transAxes, ha="right", va="top")
    else:
        unity, phase = crossing
        margin = 180 + phase
        for axis in (top, bottom):
            axis.axvline(unity, color="grey", linestyle="--", linewidth=0.8)
        top.plot([unity], [0], "o", color="black", markersize=4)
        top.annotate(f"fu = {engineering(unity)}", (unity, 0), xytext=(6, 8),
                     textcoords="offset points")
        bottom.plot([unity], [phase], "o", color="black", markersize=4)
        bottom.annotate(f"PM = {margin:.1f} deg", (unity, phase), xytext=(6, 8),
                        textcoords="offset points")

    top.set_title(title)
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    return figure


# ------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------

def plot_traces(data, traces, title):
    time_us = data["time"] * 1e6
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for name, label in traces:
        axis.plot(time_us, data[name], label=label, linewidth=1.2)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_xlim(time_us[0], time_us[-1])
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="best")
    return figure


def plot_step(data, title):
    return plot_traces(data, [("vin", "IN"), ("vout", "OUT")], title)


def plot_startup(data, title):
    return plot_traces(data, [("vdd", "VDD"), ("vin", "IN"), ("vout", "OUT")], title)


def plot_wake(data, title):
    """EN, IN and OUT above the VDD current, from 1 us before the last rise
    of EN to 2 us after it."""
    time, en = data["time"], data["en"]
    half = 0.5 * en.max()
    rises = np.flatnonzero((en[:-1] < half) & (en[1:] >= half))
    if rises.size == 0:
        raise PlotError("EN never rises")
    edge = time[rises[-1]]
    keep = (time >= edge - 1e-6) & (time <= edge + 2e-6)
    time_us = (time[keep] - edge) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for name, label in (("en", "EN"), ("vin", "IN"), ("vout", "OUT")):
        top.plot(time_us, data[name][keep], label=label, linewidth=1.2)
    top.set_ylabel("Voltage (V)")
    top.legend(loc="best")
    bottom.plot(time_us, data["idd"][keep] * 1e3, color="tab:red", linewidth=1.2)
    bottom.set_ylabel("VDD current (mA)")
    bottom.set_xlabel("Time from EN rising (us)")
    bottom.set_xlim(time_us[0], time_us[-1])
    top.set_title(title)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    return figure


PLOTS = {
    "bode":    (["frequency", "lgmag", "lgph"], plot_bode),
    "step":    (["time", "vin", "vout"],        plot_step),
    "startup": (["time", "vdd", "vin", "vout"], plot_startup),
    "wake":    (["time", "en", "idd", "vin", "vout"], plot_wake),
}


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="README plots from wrdata tables")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("--data", required=True, metavar="FILE")
    parser.add_argument("--out", required=True, metavar="FILE.png")
    parser.add_argument("--title", required=True)
    options = parser.parse_args(argv)

    columns, draw = PLOTS[options.kind]
    try:
        data = read_table(options.data, columns)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2

    try:
        figure = draw(data, options.title)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2
    figure.tight_layout()
    figure.savefig(options.out, dpi=DPI)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
