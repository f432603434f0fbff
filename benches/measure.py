#!/usr/bin/env python3
# ------------------------------------------------------------------
# measure.py   figures from the slope_buffer bench data
# ------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

LIVE_CURRENT_MIN = 0.2e-3    # A drawn from VDD, less what OUT sources into the load
LIVE_INPUT_AWAY  = 0.2       # V between IN and mid-supply
LIVE_FOLLOW_MAX  = 0.02      # V between OUT and IN
LIVE_FOLLOW_LEAD = 1e-6      # s before IN leaves its held level

SWING_FOLLOW_MAX = 0.010     # V between OUT and IN at each swing end

CMRR_FLAG_DB     = 90.0
CMRR_VCM_MIN     = 1e-3      # V
CMRR_VDIFF_MIN   = 1e-9      # V of differential move that the bench resolves
CMRR_HOLD_MAX    = 1e-3      # V of OUT drift between rows

LEE_LEVELS       = 501
LEE_LOW_SHARE    = 0.02
LEE_HIGH_SHARE   = 0.98
LEE_REVERSAL_MAX = 5e-6      # V at the input, 15 times its Newton tolerance in the bench
LEE_END_SLACK    = 0.01      # of the span that the down sweep may stop short

STEP_TAIL_SHARE  = 0.10      # end of each interval that sets the final value
STEP_LEAVE_SHARE = 0.01      # of the step height, marks where an edge begins

WINDOW_SLACK     = 1e-6      # relative, for a run that ends a hair short

SHORT_WINDOW     = 10e-6     # s at the end of each short that sets the current
SHORT_QUIET_MIN  = 5e-6      # s of IN at mid-supply before the shorts, the end of which sets the rest current
SHORT_QUIET_BAND = 0.010     # V between IN and mid-supply for the quiescent current
SHORT_RAIL_MAX   = 0.2       # V between OUT and the shorted rail
DRIVE_MIN        = 1e-3      # A that a live amplifier drives in IN's direction into OUT at the far rail
RANGE_END_MAX    = 0.01      # V between each end of the OUT sweep and its rail
RANGE_STEP_MAX   = 0.05      # V between samples of the OUT sweep
POWER_UP_WINDOW  = 10e-6     # s over which the power-up current is averaged
SUPPLY_FLAT      = 1e-3      # share of VDD that VDD may move by once settled

OFF_CURRENT_MAX  = 10e-6     # A of VDD current that ends the shut-down
LEAK_FORCE_BAND  = 0.010     # V between OUT and its forced level
RAIL_OFF_MAX     = 0.1       # V between EN_H, ENB_H or GP and its off rail
OUT_OFF_MAX      = 1e-6      # A in OUT with the logic supply absent
SWEEP_END_SHARE  = 0.05      # of DVDD that the EN sweep must come down to


class MeasureError(Exception):
    """Data that cannot give the figure."""


class NoFigure(Exception):
    """Valid data that shows the amplifier failed, with no figure to print."""


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def read_table(folder, name, columns, min_rows=2):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{name} is missing from {folder}")
    lines = [line.split() for line in
             path.read_text(encoding="utf-8", errors="replace").splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{name} is empty")

    header = [field.lower() for field in lines[0][1]]
    if all(is_number(field) for field in header):
        raise MeasureError(f"{name} has no line of column names")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{name} line {number} has {len(fields)} fields "
                               f"where the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{name} line {number} is not numeric: "
                               f"{' '.join(fields)[:80]}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{name} has {len(rows)} data rows, "
                           f"at least {min_rows} are needed")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name} holds NaN or infinite values")

    table = {}
    for column in columns:
        if column.lower() not in header:
            raise MeasureError(f"{name} has no column {column} "
                               f"(columns: {' '.join(header)})")
        table[column] = data[:, header.index(column.lower())]
    return table


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_time(time, name):
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{name}: time does not advance")


# ------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------

def cross_at(x0, x1, y0, y1, level):
    if y1 == y0:
        return x0
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


def segment(time, start, stop, *signals):
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    cut = [np.concatenate(([np.interp(start, time, signal)], signal[inside],
                           [np.interp(stop, time, signal)]))
           for signal in signals]
    return span, cut


def last_window(time, window, name, *signals):
    start = time[-1] - window
    if start < time[0] - WINDOW_SLACK * window:
        raise MeasureError(f"{name} spans {time[-1] - time[0]:.6g} s, "
                           f"shorter than the {window:.6g} s window")
    return segment(time, max(start, time[0]), time[-1], *signals)


def time_mean(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
                 / (time[-1] - time[0]))


def settle_exit(time, error, band):
    """Time the error last comes back inside the band, or None if never outside."""
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == len(error) - 1:
        raise MeasureError("the waveform ends outside the band")
    return cross_at(time[last], time[last + 1],
                    error[last], error[last + 1], band)


# ------------------------------------------------------------------
# Liveness
# ------------------------------------------------------------------

LIVE_COLUMNS = ("time", "vdd", "isup", "iload", "vin", "vout")


def follow_index(table):
    """Last sample at which IN is held away from mid-supply, or None."""
    away = np.flatnonzero(np.abs(table["vin"] - table["vdd"] / 2) >= LIVE_INPUT_AWAY)
    return int(away[-1]) if away.size else None


def follow_check_index(table, k):
    """Sample at which following is judged: a little before IN leaves its held
    level, because OUT lags IN on the return edge."""
    time = table["time"]
    j = int(np.searchsorted(time, time[k] - LIVE_FOLLOW_LEAD, side="right")) - 1
    return j if j >= 0 and abs(table["vin"][j] - table["vdd"][j] / 2) >= LIVE_INPUT_AWAY else None


def check_alive(table, name):
    """OUT must follow IN while IN is held away from mid-supply, and the quiescent
    current is judged at the last sample, after IN has come back to mid-supply.
    The load current that OUT sources comes through VDD too, so it is taken out.
    Returns the sample at which following was judged."""
    vdd     = table["vdd"][-1]
    current = table["isup"][-1] - max(table["iload"][-1], 0.0)
    last    = len(table["time"]) - 1
    k       = follow_index(table)
    j       = None if k is None else follow_check_index(table, k)

    reasons = []
    if k is None:
        reasons.append(f"IN never differs from mid-supply by {LIVE_INPUT_AWAY:.4g} V, "
                       f"so following cannot be shown")
    elif j is None:
        reasons.append(f"IN is held away from mid-supply for less than "
                       f"{LIVE_FOLLOW_LEAD * 1e6:.4g} us, so following cannot be shown")
    else:
        vin, vout = table["vin"][j], table["vout"][j]
        if abs(vout - vin) > LIVE_FOLLOW_MAX:
            reasons.append(f"OUT {vout:.4g} V is {abs(vout - vin):.4g} V from "
                           f"IN {vin:.4g} V (limit {LIVE_FOLLOW_MAX:.4g} V)")
        if k == last:
            reasons.append("IN does not come back to mid-supply, so the quiescent "
                           "current cannot be judged")
    if current < LIVE_CURRENT_MIN:
        reasons.append(f"supply current less load current {current * 1e3:.4g} mA "
                       f"is below {LIVE_CURRENT_MIN * 1e3:.4g} mA")
    if reasons:
        raise NoFigure(f"dead: {name} at VDD {vdd:.4g} V: " + ", and ".join(reasons))
    return j


def require_alive(folder):
    live = read_table(folder, "live.dat", LIVE_COLUMNS, min_rows=1)
    check_alive(live, "live.dat")


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def read_loop(folder, name):
    table = read_table(folder, name, ("frequency", "lgmag", "lgph"))
    order = np.argsort(table["frequency"], kind="stable")
    frequency, magnitude, phase = (table[key][order]
                                   for key in ("frequency", "lgmag", "lgph"))
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and distinct")
    if np.any(magnitude <= 0):
        raise MeasureError(f"{name}: loop-gain magnitude must be positive")
    return frequency, magnitude, phase


def dc_gain_db(magnitude):
    return 20 * math.log10(magnitude[0])


LOOP_POINTS = ("loop.dat", "loop_low.dat", "loop_high.dat")   # mid, mid - 0.5 V, mid + 0.5 V


def measure_loop(args):
    require_alive(args.dir)
    return loop_range_figures([loop_figures(*read_loop(args.dir, name), name=name)
                               for name in LOOP_POINTS])


def loop_range_figures(points):
    """Gain, GBW and phase margin at mid-supply (the first point), the lowest
    gain margin of all points and the lowest phase margin of all points."""
    mid = dict(points[0])
    return [("gain_db",      mid["gain_db"]),
            ("gbw_mhz",      mid["gbw_mhz"]),
            ("pm_deg",       mid["pm_deg"]),
            ("gm_db",        min(dict(point)["gm_db"] for point in points)),
            ("pm_range_deg", min(dict(point)["pm_deg"] for point in points))]


def loop_figures(frequency, magnitude, phase, name="loop.dat"):
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasureError(f"{name}: the loop gain never falls through 1")
    k = falling[0]

    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])

    # gain margin at the first fall of the phase through -180 degrees
    limit = -math.pi
    below = np.flatnonzero((phase[:-1] > limit) & (phase[1:] <= limit))
    if below.size == 0:
        raise MeasureError(f"{name}: the phase never falls through -180 degrees")
    j = below[0]
    share = (phase[j] - limit) / (phase[j] - phase[j + 1])
    log_m = math.log(magnitude[j]) + share * (math.log(magnitude[j + 1]) - math.log(magnitude[j]))

    return [("gain_db", dc_gain_db(magnitude)),
            ("gbw_mhz", math.exp(log_f) / 1e6),
            ("pm_deg",  180 + math.degrees(crossing_phase)),
            ("gm_db",   -20 * log_m / math.log(10))]


# ------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------

def measure_swing(args):
    require_alive(args.dir)
    gains = {end: dc_gain_db(read_loop(args.dir, f"swing_{end}.dat")[1])
             for end in ("lo", "hi")}
    point = read_table(args.dir, "swing_op.dat",
                       ("vin_lo", "vout_lo", "vin_hi", "vout_hi"), min_rows=1)

    misses = []
    for end, label in (("lo", "low"), ("hi", "high")):
        vin, vout = point[f"vin_{end}"][-1], point[f"vout_{end}"][-1]
        if abs(vout - vin) > SWING_FOLLOW_MAX:
            misses.append(f"OUT {vout:.4g} V is {abs(vout - vin) * 1e3:.4g} mV "
                          f"from IN {vin:.4g} V at the {label} end")
    if misses:
        raise NoFigure("swing end not reached: " + ", and ".join(misses)
                       + f" (limit {SWING_FOLLOW_MAX * 1e3:.4g} mV)")

    return [("gain_min_db", min(gains.values()))]


# ------------------------------------------------------------------
# Common-mode rejection
# ------------------------------------------------------------------

def measure_cmrr(args):
    require_alive(args.dir)
    table = read_table(args.dir, "cmrr.dat", ("vcm", "vdiff", "vout"))
    vcm, vdiff, vout = table["vcm"], table["vdiff"], table["vout"]

    vcm_step = vcm[-1] - vcm[0]
    vdiff_step = vdiff[-1] - vdiff[0]
    drift = vout.max() - vout.min()
    if abs(vcm_step) < CMRR_VCM_MIN:
        raise MeasureError(f"cmrr.dat: common mode moves only {abs(vcm_step):.3g} V")
    if drift > CMRR_HOLD_MAX:
        raise MeasureError(f"cmrr.dat: OUT moves {drift * 1e3:.4g} mV between rows, "
                           f"so the servo did not hold it")
    # The amplifier is alive and OUT held, so a differential move under the
    # bench's resolution means a CMRR above what the bench resolves: the
    # figure is then the lower bound at a move of CMRR_VDIFF_MIN, and
    # cmrr_bound says so.
    bound = abs(vdiff_step) < CMRR_VDIFF_MIN
    cmrr_db = 20 * math.log10(abs(vcm_step) / max(abs(vdiff_step), CMRR_VDIFF_MIN))
    return [("cmrr_db", cmrr_db),
            ("cmrr_over_90db", 1 if cmrr_db >= CMRR_FLAG_DB else 0),
            ("cmrr_bound", 1 if bound else 0)]


# ------------------------------------------------------------------
# Offset, supply current and tracking
# ------------------------------------------------------------------

def windowed(args, name, columns, signal):
    """Last --window seconds of one signal of a transient table."""
    require_alive(args.dir)
    table = read_table(args.dir, name, ("time",) + columns)
    check_time(table["time"], name)
    span, (values,) = last_window(table["time"], args.window, name, signal(table))
    return span, values


def measure_offset(args):
    span, error = windowed(args, "offset.dat", ("vin", "vout"),
                           lambda table: table["vout"] - table["vin"])
    return [("vos_mv", time_mean(span, error) * 1e3)]


def measure_supply(args):
    span, current = windowed(args, "supply.dat", ("isup",),
                             lambda table: table["isup"])
    return [("iq_ma", time_mean(span, current) * 1e3)]


def measure_track(args):
    _, error = windowed(args, "track.dat", ("vin", "vout"),
                        lambda table: table["vout"] - table["vin"])
    return [("err_mv", float(np.max(np.abs(error))) * 1e3)]


# ------------------------------------------------------------------
# First-stage hysteresis
# ------------------------------------------------------------------

def first_crossings(x, y, levels, chunk=64):
    """First x, in sweep order, where y meets each level."""
    found = []
    for start in range(0, len(levels), chunk):
        part = levels[start:start + chunk]
        offset = y[None, :] - part[:, None]
        before, after = offset[:, :-1], offset[:, 1:]
        meets = ((before <= 0) & (after >= 0)) | ((before >= 0) & (after <= 0))
        if not np.all(meets.any(axis=1)):
            raise MeasureError("a sweep does not cross every level")

        index = meets.argmax(axis=1)
        rows = np.arange(len(part))
        low, high = offset[rows, index], offset[rows, index + 1]
        rise = low - high
        share = np.divide(low, rise, out=np.zeros_like(low), where=rise != 0)
        found.append(x[index] + share * (x[index + 1] - x[index]))
    return np.concatenate(found)


def split_sweep(table, name):
    """Up and down halves of a transient triangle, split at its peak."""
    check_time(table["time"], name)
    vd, y = table["vd"], table["y"]
    peak = int(np.argmax(vd))
    if peak == 0 or peak == len(vd) - 1:
        raise MeasureError(f"{name}: the sweep does not run up and then down")
    span = vd[peak] - vd[0]
    if vd[-1] > vd[0] + LEE_END_SLACK * span:
        raise MeasureError(f"{name}: the down sweep stops at {vd[-1]:.4g} V, "
                           f"short of the {vd[0]:.4g} V where the up sweep began")
    return (vd[:peak + 1], y[:peak + 1]), (vd[peak:], y[peak:])


def trace_gap(up, down):
    """Largest input-referred gap between two traced curves, in V."""
    low = max(up[1].min(), down[1].min())
    high = min(up[1].max(), down[1].max())
    if not high > low:
        raise MeasureError("lee: the up and down sweeps share no output range")
    levels = np.linspace(low + LEE_LOW_SHARE * (high - low),
                         low + LEE_HIGH_SHARE * (high - low), LEE_LEVELS)
    gap = np.abs(first_crossings(*up, levels) - first_crossings(*down, levels))
    return float(gap.max())


def trace_distance(up, down):
    """Largest output distance between two traced curves at equal input, in V."""
    order = np.argsort(down[0], kind="stable")
    vd, y = down[0][order], down[1][order]
    inside = (up[0] >= vd[0]) & (up[0] <= vd[-1])
    if not inside.any():
        raise MeasureError("lee: the up and down sweeps share no input range")
    return float(np.max(np.abs(up[1][inside] - np.interp(up[0][inside], vd, y))))


def reversal(vd, y):
    """Largest move of the input against the direction from its first point
    to its last along the DC curve, which is swept in N1A - N1B, and the
    output where that move ends."""
    direction = np.sign(vd[-1] - vd[0])
    if direction == 0:
        raise MeasureError("lee_dc.dat: the input ends where it starts")
    falling = -direction * vd
    back = falling - np.minimum.accumulate(falling)
    k = int(np.argmax(back))
    return float(back[k]), float(y[k])


def lee_curves(folder):
    """Gap and distance of the traced curves, and the reversal of the DC curve."""
    traced = read_table(folder, "lee_tran.dat", ("time", "vd", "y"))
    dc = read_table(folder, "lee_dc.dat", ("vd", "y"))
    up, down = split_sweep(traced, "lee_tran.dat")
    back, where = reversal(dc["vd"], dc["y"])
    return {"gap": trace_gap(up, down), "distance": trace_distance(up, down),
            "reversal": back, "reversal_y": where}


def measure_lee(args):
    require_alive(args.dir)
    curves = lee_curves(args.dir)
    if curves["reversal"] > LEE_REVERSAL_MAX:
        raise NoFigure(f"lee: the input of the DC curve turns back by "
                       f"{curves['reversal'] * 1e6:.4g} uV up to "
                       f"N1A - N1B = {curves['reversal_y'] * 1e3:.4g} mV "
                       f"(limit {LEE_REVERSAL_MAX * 1e6:.4g} uV), so the first stage "
                       f"latches; the traced curves lie {curves['gap'] * 1e6:.4g} uV "
                       f"apart at the input and {curves['distance'] * 1e3:.4g} mV "
                       f"at N1A - N1B")
    return [("hysteresis_uv", curves["gap"] * 1e6)]


# ------------------------------------------------------------------
# Startup
# ------------------------------------------------------------------

def measure_startup(args):
    """The run holds IN at 0.55 VDD, then returns it to mid-supply for the
    current test; only the part up to that return is timed."""
    table = read_table(args.dir, "startup.dat", LIVE_COLUMNS)
    end = check_alive(table, "startup.dat") + 1
    time, vdd = table["time"][:end], table["vdd"][:end]
    check_time(time, "startup.dat")

    final = vdd[-1]
    if final <= 0:
        raise MeasureError(f"startup.dat: VDD ends at {final:.4g} V")
    k = int(np.argmax(vdd >= 0.99 * final))
    t99 = time[0] if k == 0 else cross_at(time[k - 1], time[k], vdd[k - 1], vdd[k],
                                          0.99 * final)

    error = np.abs(table["vout"][:end] - table["vin"][:end])
    if error[-1] > args.band:
        raise NoFigure(f"startup: OUT ends {error[-1] * 1e3:.4g} mV from IN, "
                       f"outside the {args.band * 1e3:.4g} mV band")
    t_exit = settle_exit(time, error, args.band)
    if t_exit is None:
        t_exit = 0.0

    return [("t_start_us", max(t_exit - t99, 0.0) * 1e6)]


# ------------------------------------------------------------------
# Step settling
# ------------------------------------------------------------------

def find_edges(time, vin):
    level = 0.5 * (vin.min() + vin.max())
    offset = vin - level
    rising = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    falling = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"step.dat: vin has {len(rising)} rising and "
                           f"{len(falling)} falling edges, one of each is expected")

    edges = [(cross_at(time[k], time[k + 1], vin[k], vin[k + 1], level), direction)
             for k, direction in ((rising[0], +1), (falling[0], -1))]
    return sorted(edges)


def edge_start(time, vin, after, before, plateau, tolerance, name="step.dat"):
    """Time vin leaves its plateau ahead of the edge at `before`."""
    distance = np.abs(vin - plateau)
    near = np.flatnonzero((time > after) & (time < before) & (distance <= tolerance))
    if near.size == 0:
        raise MeasureError(f"{name}: vin does not rest between the edges")
    k = near[-1]
    return cross_at(time[k], time[k + 1], distance[k], distance[k + 1], tolerance)


def response_ends(time, vin, edges, name="step.dat"):
    """End of OUT's response to each input edge: where vin begins the next
    edge, or the end of the run after the last one. OUT follows the next
    edge from its very start, so a window to that edge's mid-point would
    take in the start of the next response."""
    height = vin.max() - vin.min()
    ends = []
    for (edge, direction), following in zip(edges, edges[1:] + [None]):
        if following is None:
            ends.append(time[-1])
        else:
            plateau = vin.max() if direction > 0 else vin.min()
            ends.append(edge_start(time, vin, edge, following[0], plateau,
                                   STEP_LEAVE_SHARE * height, name))
    return ends


def settle_after(time, vout, edge, stop, band, label):
    tail_start = stop - STEP_TAIL_SHARE * (stop - edge)
    tail_time, (tail,) = segment(time, tail_start, stop, vout)
    final = time_mean(tail_time, tail)
    if tail.max() - tail.min() > band:
        raise MeasureError(f"step.dat: OUT still moves {(tail.max() - tail.min()) * 1e3:.4g} mV "
                           f"at the end of the {label} step, so it did not settle")

    span, (response,) = segment(time, edge, stop, vout)
    t_exit = settle_exit(span, np.abs(response - final), band)
    return 0.0 if t_exit is None else max(t_exit - edge, 0.0)


def measure_step(args):
    require_alive(args.dir)
    table = read_table(args.dir, "step.dat", ("time", "vin", "vout"))
    time, vin, vout = table["time"], table["vin"], table["vout"]
    check_time(time, "step.dat")

    edges = find_edges(time, vin)
    settles = []
    for (edge, direction), stop in zip(edges, response_ends(time, vin, edges)):
        label = "up" if direction > 0 else "down"
        settles.append(settle_after(time, vout, edge, stop, args.band, label))

    return [("settle_us", max(settles) * 1e6)]


# ------------------------------------------------------------------
# Output short
# ------------------------------------------------------------------

SHORT_COLUMNS = ("time", "vdd", "idd", "iss", "short_low", "short_high",
                 "vin", "vout", "vx", "vgp", "vsm")


def short_interval(time, control, label):
    """First and last sample at which a short control is high, in its one
    interval inside the run."""
    high = control > 0.5
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"short.dat: the short to {label} is not one interval "
                           f"inside the run")
    start, end = time[rises[0] + 1], time[falls[0]]
    if end - start < SHORT_WINDOW:
        raise MeasureError(f"short.dat: the short to {label} lasts "
                           f"{(end - start) * 1e6:.4g} us, shorter than the "
                           f"{SHORT_WINDOW * 1e6:.4g} us window")
    return start, end


def short_quiet(time, vin, vdd, first):
    """Last SHORT_QUIET_MIN of the stretch with IN at mid-supply that ends
    before the first short."""
    quiet = (time < first) & (np.abs(vin - vdd / 2) <= SHORT_QUIET_BAND)
    ends = np.flatnonzero(quiet)
    if ends.size:
        last = ends[-1]
        begin = last
        while begin > 0 and quiet[begin - 1]:
            begin -= 1
        if time[last] - time[begin] >= SHORT_QUIET_MIN:
            return time[last] - SHORT_QUIET_MIN, time[last]
    raise MeasureError(f"short.dat: IN is at mid-supply for less than "
                       f"{SHORT_QUIET_MIN * 1e6:.4g} us before the shorts")


def check_shorted(vout, vdd, rail, name):
    """OUT must sit within SHORT_RAIL_MAX of the rail it is shorted to."""
    miss = np.max(np.abs(vout - (vdd if rail == "VDD" else 0.0)))
    if miss > SHORT_RAIL_MAX:
        raise MeasureError(f"{name}: OUT is {miss:.4g} V from {rail} during the short to it, "
                           f"so it was not shorted")


def short_figures(table):
    """Own output current of each short, pin current less its quiescent
    current, and the largest excursion of the output nodes beyond a rail."""
    time = table["time"]
    check_time(time, "short.dat")
    low = short_interval(time, table["short_low"], "VSS")
    high = short_interval(time, table["short_high"], "VDD")
    first = min(low[0], high[0])
    quiet = short_quiet(time, table["vin"], table["vdd"], first)

    currents = {}
    for name, (start, end), pin, rail in (("source", low, "idd", "VSS"),
                                          ("sink", high, "iss", "VDD")):
        span, (current, vout, vdd) = segment(time, end - SHORT_WINDOW, end,
                                             table[pin], table["vout"], table["vdd"])
        check_shorted(vout, vdd, rail, "short.dat")
        quiet_span, (quiet_current,) = segment(time, *quiet, table[pin])
        rest = time_mean(quiet_span, quiet_current)
        currents[name] = time_mean(span, current) - rest

    after = time >= first
    excursion = max(float(np.max(np.maximum(table[node][after] - table["vdd"][after],
                                            -table[node][after])))
                    for node in ("vout", "vx", "vgp", "vsm"))
    return [("short_source_ma", currents["source"] * 1e3),
            ("short_sink_ma",   currents["sink"] * 1e3),
            ("short_ma",        max(abs(value) for value in currents.values()) * 1e3),
            ("excursion_v",     max(excursion, 0.0))]


def running_mean(time, values, window):
    """Mean of a piecewise-linear signal over each window [t - window, t]
    that fits in the run, for t at every sample from time[0] + window on."""
    if time[-1] - time[0] < window * (1 - WINDOW_SLACK):
        raise MeasureError(f"the run spans {(time[-1] - time[0]) * 1e6:.4g} us, "
                           f"shorter than the {window * 1e6:.4g} us window")
    step = np.diff(time)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * step)))
    last = np.flatnonzero(time >= time[0] + window * (1 - WINDOW_SLACK))
    starts = np.maximum(time[last] - window, time[0])
    k = np.clip(np.searchsorted(time, starts, side="right") - 1, 0, len(time) - 2)
    into = starts - time[k]
    slope = np.divide(values[k + 1] - values[k], step[k],
                      out=np.zeros(len(k)), where=step[k] > 0)
    before = charge[k] + values[k] * into + 0.5 * slope * into ** 2
    return time[last], (charge[last] - before) / (time[last] - starts)


POWER_UP_RUNS = (("up_1us_vss.dat", "VSS"), ("up_1us_vdd.dat", "VDD"),
                 ("up_1ms_vss.dat", "VSS"), ("up_1ms_vdd.dat", "VDD"))


def power_up_current(table, rail, name):
    """Largest POWER_UP_WINDOW mean of the current that the amplifier drives
    into a short to rail through a supply ramp: sourced into a short to VSS,
    sunk from a short to VDD. OUT must sit at the rail throughout, and at the
    end, with VDD settled, the amplifier must drive at least DRIVE_MIN."""
    time = table["time"]
    check_time(time, name)
    check_shorted(table["vout"], table["vdd"], rail, name)
    current = table["iout"] if rail == "VSS" else -table["iout"]
    _, (vdd,) = last_window(time, POWER_UP_WINDOW, name, table["vdd"])
    if vdd.max() - vdd.min() > SUPPLY_FLAT * vdd[-1]:
        raise MeasureError(f"{name}: VDD is still ramping in the last "
                           f"{POWER_UP_WINDOW * 1e6:.4g} us")
    means = running_mean(time, current, POWER_UP_WINDOW)[1]
    if means[-1] < DRIVE_MIN:
        raise NoFigure(f"short: the amplifier drives {means[-1] * 1e3:.4g} mA into the short "
                       f"to {rail} at the end of {name}, under {DRIVE_MIN * 1e3:.4g} mA")
    return float(np.max(means))


def power_up_figures(tables):
    """Largest power-up current into a short to each rail, over both ramps."""
    worst = {"VSS": 0.0, "VDD": 0.0}
    for (name, rail), table in zip(POWER_UP_RUNS, tables):
        worst[rail] = max(worst[rail], power_up_current(table, rail, name))
    return [("power_up_source_ma", worst["VSS"] * 1e3),
            ("power_up_sink_ma",   worst["VDD"] * 1e3),
            ("power_up_ma",        max(worst.values()) * 1e3)]


def measure_short(args):
    require_alive(args.dir)
    tables = [read_table(args.dir, name, ("time", "vdd", "vout", "iout"))
              for name, _ in POWER_UP_RUNS]
    return (short_figures(read_table(args.dir, "short.dat", SHORT_COLUMNS))
            + power_up_figures(tables))


def range_peak(table, far, name):
    """Largest current that the amplifier drives in IN's direction while OUT
    is swept from VSS to VDD, and the OUT level where it peaks. far is the
    rail IN is away from: sourced current counts with IN at VDD (far VSS),
    sunk current with IN at VSS (far VDD). At the far rail a live amplifier
    drives at least DRIVE_MIN."""
    vdd, vout = table["vdd"], table["vout"]
    if np.any(np.diff(vout) < 0) or np.max(np.diff(vout)) > RANGE_STEP_MAX:
        raise MeasureError(f"{name}: OUT must rise in steps of at most "
                           f"{RANGE_STEP_MAX:.4g} V")
    if abs(vout[0]) > RANGE_END_MAX or abs(vout[-1] - vdd[-1]) > RANGE_END_MAX:
        raise MeasureError(f"{name}: OUT runs from {vout[0]:.4g} to {vout[-1]:.4g} V, "
                           f"not from VSS to VDD {vdd[-1]:.4g} V")
    current = table["iout"] if far == "VSS" else -table["iout"]
    drive = current[0] if far == "VSS" else current[-1]
    if drive < DRIVE_MIN:
        raise NoFigure(f"short_range: the amplifier drives {drive * 1e3:.4g} mA with OUT "
                       f"at {far}, under {DRIVE_MIN * 1e3:.4g} mA, so it is not alive")
    k = int(np.argmax(current))
    return float(current[k]), float(vout[k])


RANGE_RUNS = (("range_source.dat", "VSS"), ("range_sink.dat", "VDD"),
              ("range_source_2v.dat", "VSS"), ("range_sink_2v.dat", "VDD"))


def range_figures(tables):
    """Largest current in IN's direction over the sweeps at each supply, on
    each side, and the OUT level and VDD where the larger side peaks."""
    peaks = {"VSS": (-math.inf, 0.0, 0.0), "VDD": (-math.inf, 0.0, 0.0)}
    for (name, far), table in zip(RANGE_RUNS, tables):
        current, level = range_peak(table, far, name)
        if current > peaks[far][0]:
            peaks[far] = (current, level, float(table["vdd"][-1]))
    worst = max(peaks.values())
    return [("range_source_ma", peaks["VSS"][0] * 1e3),
            ("range_sink_ma",   peaks["VDD"][0] * 1e3),
            ("range_ma",        worst[0] * 1e3),
            ("range_at_v",      worst[1]),
            ("range_vdd_v",     worst[2])]


def measure_short_range(args):
    return range_figures([read_table(args.dir, name, ("vdd", "vout", "iout"))
                          for name, _ in RANGE_RUNS])


# ------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------

ENABLE_COLUMNS = ("time", "vdd", "idd", "en", "dvdd", "vin", "vout")


def logic_edges(time, en, dvdd, name):
    """Falling and rising crossings of half of DVDD by EN, one of each."""
    offset = en - 0.5 * dvdd
    falling = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    rising = np.flatnonzero((offset[:-1] <= 0) & (offset[1:] > 0))
    if len(falling) != 1 or len(rising) != 1 or rising[0] < falling[0]:
        raise MeasureError(f"{name}: EN falls {len(falling)} and rises {len(rising)} "
                           f"times, one fall followed by one rise is expected")
    return [cross_at(time[k], time[k + 1], offset[k], offset[k + 1], 0.0)
            for k in (falling[0], rising[0])]


def enable_figures(table, band):
    """Shut-down time from EN falling until the VDD current stays under
    OFF_CURRENT_MAX, and wake-up time from EN rising until OUT stays within
    the band about IN."""
    time = table["time"]
    check_time(time, "enable.dat")
    fall, rise = logic_edges(time, table["en"], table["dvdd"], "enable.dat")
    distance = np.abs(table["vout"] - table["vin"])

    span, (idd, error) = segment(time, fall, rise, table["idd"], distance)
    if idd[0] < OFF_CURRENT_MAX:
        raise NoFigure(f"enable: the VDD current is {idd[0] * 1e6:.4g} uA as EN falls, "
                       f"so the amplifier was not running")
    high = np.flatnonzero(idd >= OFF_CURRENT_MAX)
    if high[-1] == len(idd) - 1:
        raise NoFigure(f"enable: the VDD current is still {idd[-1] * 1e6:.4g} uA when EN "
                       f"rises {(rise - fall) * 1e6:.4g} us after it fell")
    k = high[-1]
    shut = cross_at(span[k], span[k + 1], idd[k], idd[k + 1], OFF_CURRENT_MAX) - fall
    if error.max() <= band:
        raise NoFigure(f"enable: OUT stays within {band * 1e3:.4g} mV of IN in power-down, "
                       f"so the wake-up cannot be timed")

    span, (error,) = segment(time, rise, time[-1], distance)
    if error[-1] > band:
        raise NoFigure(f"enable: OUT ends {error[-1] * 1e3:.4g} mV from IN, "
                       f"outside the {band * 1e3:.4g} mV band")
    exit_time = settle_exit(span, error, band)
    wake = 0.0 if exit_time is None else exit_time - rise
    return [("shutdown_us", shut * 1e6), ("wake_up_us", wake * 1e6)]


def measure_enable(args):
    require_alive(args.dir)
    return enable_figures(read_table(args.dir, "enable.dat", ENABLE_COLUMNS), args.band)


def forced_current(time, vforce, vout, iout, stop, window, name):
    """Mean current into OUT over the window that ends at stop, where OUT
    must follow the forcing source."""
    span, (level, forced, current) = segment(time, stop - window, stop, vforce, vout, iout)
    if np.max(np.abs(forced - level)) > LEAK_FORCE_BAND:
        raise MeasureError(f"{name}: OUT is not held at the forced level "
                           f"in the {window * 1e6:.4g} us before {stop * 1e6:.4g} us")
    return abs(time_mean(span, current))


def power_down_figures(off, leak, window):
    """Supply current of both pins, and the largest current into OUT forced
    at each level of a staircase from near VSS to near VDD, each averaged
    over the window at the end of its level."""
    for table, name in ((off, "off.dat"), (leak, "leak.dat")):
        check_time(table["time"], name)
    span, (idd, idvdd) = last_window(off["time"], window, "off.dat",
                                     off["idd"], off["idvdd"])
    supply = time_mean(span, np.abs(idd)) + time_mean(span, np.abs(idvdd))

    time, vforce = leak["time"], leak["vforce"]
    if np.any(vforce[1:] < vforce[:-1]):
        raise MeasureError("leak.dat: the forcing source must rise in steps")
    moves = np.flatnonzero(vforce[1:] != vforce[:-1])
    starts = np.concatenate(([0], moves + 1))
    ends = np.concatenate((moves, [len(vforce) - 1]))
    levels = [(start, end) for start, end in zip(starts, ends) if end > start]
    if len(levels) < 2:
        raise MeasureError("leak.dat: the forcing source must step at least once")
    if any(time[end] - time[start] < window for start, end in levels):
        raise MeasureError(f"leak.dat: each forced level must last {window * 1e6:.4g} us")
    currents = [forced_current(time, vforce, leak["vout"], leak["iout"], time[end], window,
                               "leak.dat") for _, end in levels]
    return [("shutdown_ua", supply * 1e6), ("leakage_ua", max(currents) * 1e6)]


def measure_power_down(args):
    require_alive(args.dir)
    off = read_table(args.dir, "off.dat", ("time", "vdd", "idd", "idvdd"))
    leak = read_table(args.dir, "leak.dat", ("time", "vforce", "vout", "iout"))
    return power_down_figures(off, leak, args.window)


def threshold_figures(table):
    """EN as a share of DVDD where the VDD current crosses half of its
    enabled value, on the way down and on the way up."""
    time, idd, en, dvdd = (table[key] for key in ("time", "idd", "en", "dvdd"))
    check_time(time, "threshold.dat")
    turn = int(np.argmin(en))
    if en[turn] > SWEEP_END_SHARE * dvdd[turn] or turn == len(en) - 1:
        raise MeasureError("threshold.dat: EN does not come down to zero and back")
    start = np.flatnonzero(en[:turn] >= 0.99 * dvdd[:turn])
    if start.size == 0:
        raise MeasureError("threshold.dat: EN does not start at DVDD")
    level = 0.5 * idd[start[-1]]
    share = en / dvdd

    shares = []
    for first, last, crossed, label in ((start[-1], turn, idd < level, "off"),
                                        (turn, len(en) - 1, idd > level, "on")):
        found = np.flatnonzero(crossed[first:last + 1])
        if found.size == 0 or found[0] == 0:
            raise NoFigure(f"threshold: the amplifier does not switch {label} "
                           f"in the EN sweep")
        k = first + found[0]
        shares.append(cross_at(share[k - 1], share[k], idd[k - 1], idd[k], level))
    return [("fall_share", shares[0]), ("rise_share", shares[1])]


def measure_threshold(args):
    require_alive(args.dir)
    return threshold_figures(read_table(args.dir, "threshold.dat",
                                        ("time", "idd", "en", "dvdd")))


def vdd_first_figures(table, window):
    """VDD current at the end of a ramp with the logic supply absent,
    printed only where EN_H, ENB_H and GP sit at their off rails and OUT
    carries no current."""
    check_time(table["time"], "vdd_first.dat")
    span, (vdd, idd, iout, enh, enbh, gp) = last_window(
        table["time"], window, "vdd_first.dat",
        *(table[key] for key in ("vdd", "idd", "iout", "enh", "enbh", "gp")))
    if vdd.min() < 0.99 * vdd[-1]:
        raise MeasureError("vdd_first.dat: VDD is still ramping in the last window")

    reasons = []
    for node, value, rail in (("EN_H", enh, 0.0), ("ENB_H", enbh, vdd), ("GP", gp, vdd)):
        miss = np.max(np.abs(value - rail))
        if miss > RAIL_OFF_MAX:
            reasons.append(f"{node} is {miss:.4g} V from its off rail")
    if np.max(np.abs(iout)) > OUT_OFF_MAX:
        reasons.append(f"OUT carries {np.max(np.abs(iout)) * 1e6:.4g} uA")
    if reasons:
        raise NoFigure("vdd_first: not powered down: " + ", and ".join(reasons))
    return [("vdd_first_ua", time_mean(span, np.abs(idd)) * 1e6)]


def measure_vdd_first(args):
    require_alive(args.dir)
    return vdd_first_figures(read_table(args.dir, "vdd_first.dat",
                                        ("time", "vdd", "idd", "iout", "enh", "enbh", "gp")),
                             args.window)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

MEASURES = {
    "loop":    (measure_loop,    None,   None),
    "swing":   (measure_swing,   None,   None),
    "cmrr":    (measure_cmrr,    None,   None),
    "offset":  (measure_offset,  2e-6,   None),
    "lee":     (measure_lee,     None,   None),
    "startup": (measure_startup, None,   0.010),
    "supply":  (measure_supply,  5e-6,   None),
    "step":    (measure_step,    None,   0.010),
    "track":   (measure_track,   200e-6, None),
    "short":   (measure_short,   None,   None),
    "short_range": (measure_short_range, None, None),
    "enable":     (measure_enable,     None,   0.010),
    "power_down": (measure_power_down, 10e-6,  None),
    "threshold":  (measure_threshold,  None,   None),
    "vdd_first":  (measure_vdd_first,  10e-6,  None),
}


def positive(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def build_parser():
    parser = argparse.ArgumentParser(
        description="Print slope_buffer figures from the data files of one bench run.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, window, band) in MEASURES.items():
        command = commands.add_parser(name)
        command.add_argument("--dir", help="data folder (default: $SIGNOFF_DIR)")
        if window is not None:
            command.add_argument("--window", type=positive, default=window,
                                 help=f"seconds at the end of the run (default {window:g})")
        if band is not None:
            command.add_argument("--band", type=positive, default=band,
                                 help=f"settling band in V (default {band:g})")
    return parser


def report(measurement, args):
    """Run one measurement on args.dir and print its figures; the exit code."""
    try:
        if not args.dir:
            raise MeasureError("no data folder: give --dir or set SIGNOFF_DIR")
        if not Path(args.dir).is_dir():
            raise MeasureError(f"data folder {args.dir} does not exist")
        figures = measurement(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"error: {args.command}: {error}", file=sys.stderr)
        return 2
    except NoFigure as reason:
        print(reason, file=sys.stderr)
        return 0

    for name, value in figures:
        print(f"{name} = {value + 0.0:.6g}")
    return 0


def main(argv=None):
    args = build_parser().parse_args(argv)
    args.dir = args.dir or os.environ.get("SIGNOFF_DIR")
    return report(MEASURES[args.command][0], args)


if __name__ == "__main__":
    sys.exit(main())
