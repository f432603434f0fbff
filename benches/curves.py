#!/usr/bin/env python3
# ------------------------------------------------------------------
# curves.py   figures of the datasheet benches
# ------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import (MeasureError, check_time, cross_at, find_edges,
                     read_table, report, require_alive, response_ends, segment,
                     time_mean)

# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

STEP_LEVEL_SHARE = 0.10      # of each interval, at its end, that sets a level
STEP_GUARD_SHARE = 0.02      # of each interval, left out at its very end
STEP_SETTLE_MAX  = 0.02      # of the step height that OUT may still move there
SLEW_LOW         = 0.10
SLEW_HIGH        = 0.90

PSRR_POINTS      = (1e3, 100e3)

NOISE_POINTS     = (1e3, 100e3)
NOISE_BAND       = (10.0, 1e6)
NOISE_FLOOR      = 1e-9      # V/sqrt(Hz), far below any transistor in this circuit
NOISE_CEILING    = 1e-4      # V/sqrt(Hz)
NOISE_GAIN_SLACK = 0.05      # relative, OUT over IN noise at the lowest frequency
NOISE_SUM_SLACK  = 0.02      # relative, own integral against ngspice's total
NOISE_SOURCE     = "inoise_total_rsource"
SOURCE_OHMS      = 50.0
BOLTZMANN        = 1.380649e-23
KELVIN           = 273.15


# ------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------

def plateau(time, vout, start, stop):
    """Mean of OUT near the end of an interval, and how far it still moves.
    The window stops a little short, because the next input edge begins
    before its mid-point."""
    length = stop - start
    span, (values,) = segment(time, stop - (STEP_LEVEL_SHARE + STEP_GUARD_SHARE) * length,
                              stop - STEP_GUARD_SHARE * length, vout)
    return time_mean(span, values), float(values.max() - values.min())


def transition(time, vout, edge, stop, start_level, final_level):
    """10 % to 90 % times of OUT after an input edge, and the overshoot
    past the final level as a share of the step."""
    height = final_level - start_level
    if height == 0:
        raise MeasureError("OUT does not move across the step")
    span, (response,) = segment(time, edge, stop, vout)
    share = (response - start_level) / height

    times = []
    for level in (SLEW_LOW, SLEW_HIGH):
        above = np.flatnonzero(share >= level)
        if above.size == 0 or above[0] == 0:
            raise MeasureError(f"OUT never reaches {level * 100:.0f} % of the step")
        k = above[0]
        times.append(cross_at(span[k - 1], span[k], share[k - 1], share[k], level))
    overshoot = max(float(share.max()) - 1.0, 0.0)
    return times[0], times[1], overshoot


def step_edges(folder, name):
    """Each input edge of a step table with its OUT levels and 10-90 % times."""
    table = read_table(folder, name, ("time", "vin", "vout"))
    time, vin, vout = table["time"], table["vin"], table["vout"]
    check_time(time, name)

    edges = find_edges(time, vin)
    bounds = [time[0]] + [edge for edge, _ in edges] + [time[-1]]
    ends = response_ends(time, vin, edges, name)
    found = []
    for number, (edge, direction) in enumerate(edges):
        start, stop = bounds[number], bounds[number + 2]
        before, _ = plateau(time, vout, start, edge)
        after, ripple = plateau(time, vout, edge, stop)
        if np.sign(after - before) != direction:
            raise MeasureError(f"{name}: OUT moves against the input edge at "
                               f"{edge * 1e6:.4g} us")
        if ripple > STEP_SETTLE_MAX * abs(after - before):
            raise MeasureError(f"{name}: OUT still moves {ripple * 1e3:.4g} mV at the end "
                               f"of the step at {edge * 1e6:.4g} us")
        t_low, t_high, overshoot = transition(time, vout, edge, ends[number], before, after)
        found.append({"direction": direction, "height": abs(after - before),
                      "t_low": t_low, "t_high": t_high, "overshoot": overshoot})
    return found


def slew_rate(edge):
    """V/us between the 10 % and 90 % points."""
    return (SLEW_HIGH - SLEW_LOW) * edge["height"] / (edge["t_high"] - edge["t_low"]) * 1e-6


def measure_slew(args):
    require_alive(args.dir)
    small = {edge["direction"]: edge for edge in step_edges(args.dir, "small.dat")}
    large = {edge["direction"]: edge for edge in step_edges(args.dir, "large.dat")}
    return [("rise_ns",       (small[+1]["t_high"] - small[+1]["t_low"]) * 1e9),
            ("fall_ns",       (small[-1]["t_high"] - small[-1]["t_low"]) * 1e9),
            ("overshoot_pct", max(edge["overshoot"] for edge in small.values()) * 100),
            ("slew_up_v_us",   slew_rate(large[+1])),
            ("slew_down_v_us", slew_rate(large[-1]))]


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def read_spectrum(folder, name, column):
    table = read_table(folder, name, ("frequency", column))
    order = np.argsort(table["frequency"], kind="stable")
    frequency, values = table["frequency"][order], table[column][order]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and distinct")
    return frequency, values


def at_frequency(frequency, values, point, name):
    """Log-log interpolation at one frequency inside the sweep."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{name}: {point:g} Hz lies outside the sweep "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(values))))


def measure_psrr(args):
    require_alive(args.dir)
    figures = []
    for supply in ("vdd", "vss"):
        name = f"psrr_{supply}.dat"
        frequency, gain = read_spectrum(args.dir, name, "gain")
        if np.any(gain <= 0):
            raise MeasureError(f"{name}: supply gain must be positive")
        for point in PSRR_POINTS:
            figures.append((f"{supply}_{point / 1e3:g}khz_db",
                            -20 * math.log10(at_frequency(frequency, gain, point, name))))
    return figures


def integrated(frequency, density, low, high, name):
    """RMS over [low, high] of a density in V/sqrt(Hz), trapezoids on a log axis."""
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise MeasureError(f"{name}: the band {low:g} to {high:g} Hz lies outside the sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def read_noise(folder):
    name = "noise.dat"
    table = read_table(folder, name, ("frequency", "onoise", "inoise"))
    order = np.argsort(table["frequency"], kind="stable")
    frequency, onoise, inoise = (table[key][order] for key in ("frequency", "onoise", "inoise"))
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and distinct")

    # The kit gives a fully-on 5 V nfet negative thermal noise, which can pull
    # a density to zero or below; such a result is refused, not clipped.
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError(f"{name}: a noise density is zero or negative")
    if not (NOISE_FLOOR <= inoise.min() and inoise.max() <= NOISE_CEILING):
        raise MeasureError(f"{name}: input noise from {inoise.min():.3g} to "
                           f"{inoise.max():.3g} V/sqrt(Hz) lies outside "
                           f"{NOISE_FLOOR:g} to {NOISE_CEILING:g}")
    gain = onoise[0] / inoise[0]
    if abs(gain - 1) > NOISE_GAIN_SLACK:
        raise MeasureError(f"{name}: OUT over input noise is {gain:.4g} at "
                           f"{frequency[0]:g} Hz, where a unity-gain buffer gives 1")
    return frequency, inoise


def read_parts(folder):
    """Integrated noise of each device from ngspice's summary, in V rms."""
    name = "noise_parts.txt"
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{name} is missing from {folder}")
    parts = {}
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        try:
            if not equals:
                raise ValueError
            parts[key.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{name} line {number} is not 'name = number': {line[:80]}") from None

    bad = [key for key, value in parts.items() if not value >= 0]
    if bad:
        raise MeasureError(f"{name}: {len(bad)} noise sources are negative or NaN, "
                           f"first {bad[0]} = {parts[bad[0]]}")
    for key in ("inoise_total", NOISE_SOURCE):
        if key not in parts:
            raise MeasureError(f"{name} has no {key}")
    return parts


def check_source(parts, temperature):
    """The 50 Ohm source resistor must give its own 4kTR over the band."""
    expected = math.sqrt(4 * BOLTZMANN * (temperature + KELVIN) * SOURCE_OHMS
                         * (NOISE_BAND[1] - NOISE_BAND[0]))
    found = parts[NOISE_SOURCE]
    if abs(found / expected - 1) > NOISE_SUM_SLACK:
        raise MeasureError(f"noise_parts.txt: the source resistor gives {found * 1e6:.4g} uV "
                           f"where 4kTR over the band gives {expected * 1e6:.4g} uV")


def measure_noise(args):
    require_alive(args.dir)
    if args.temp is None:
        raise MeasureError("no temperature: give --temp or set SIGNOFF_TEMP")
    frequency, inoise = read_noise(args.dir)
    parts = read_parts(args.dir)
    check_source(parts, args.temp)

    total = integrated(frequency, inoise, *NOISE_BAND, "noise.dat")
    if abs(total / parts["inoise_total"] - 1) > NOISE_SUM_SLACK:
        raise MeasureError(f"noise.dat integrates to {total * 1e6:.4g} uV from "
                           f"{NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz, ngspice's total "
                           f"is {parts['inoise_total'] * 1e6:.4g} uV")

    figures = [(f"en_{point / 1e3:g}khz_nv", at_frequency(frequency, inoise, point, "noise.dat") * 1e9)
               for point in NOISE_POINTS]
    figures.append(("vn_rms_uv", total * 1e6))
    return figures


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

MEASURES = {
    "slew":  measure_slew,
    "psrr":  measure_psrr,
    "noise": measure_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print slope_buffer datasheet figures from one bench run.")
    parser.add_argument("command", choices=sorted(MEASURES))
    parser.add_argument("--dir", help="data folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="degrees C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    args.dir = args.dir or os.environ.get("SIGNOFF_DIR")
    if args.temp is None and os.environ.get("SIGNOFF_TEMP"):
        args.temp = float(os.environ["SIGNOFF_TEMP"])

    return report(MEASURES[args.command], args)


if __name__ == "__main__":
    sys.exit(main())
