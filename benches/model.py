#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py   model parameters from block simulations, gain check
# ------------------------------------------------------------------
"""Simulate the blocks at the corner that signoff gives, write the model
parameters into the run folder, run the model and the transistors in the
loop fixture and print the open-loop DC gain difference, the difference
of OUT's limits with IN at each rail and the relative difference of the
wake-up times after a power-down."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "veriloga" / "slope_buffer.osdi"
FIXTURE = ROOT / "benches" / "fixture.spice"
TOP = ROOT / "spice" / "slope_buffer.spice"
MODEL_NAME = "slope_buffer_model"

sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError, NoFigure  # noqa: E402

# ------------------------------------------------------------------
# Extraction settings
# ------------------------------------------------------------------

LOW_FREQUENCY = 10.0          # Hz, taken as DC for the conductances
CAP_BAND = (1e3, 1e5)         # Hz, where node admittances are capacitive
COMP_CAP_FREQUENCY = 1e4      # Hz, Cc read where its reactance dominates
COMP_RES_FREQUENCY = 1e7      # Hz, Rz read above the Cc-Rz corner
STEER_SETTLED = 0.02          # share of the span left in the outer tenths of a sweep
X_KNEE_SHARE = 0.25           # of i2, carried by the X clamp at the middle of its knee
CLAMP_CONDUCTANCE = 1e-3      # S, the X limit conductance in the model
OUTPUT_FIT_SPAN = 0.4         # V of X - OUT about rest fitted to square law
BOUND_FIT = (0.2, 0.5)        # of the short-circuit current, range fitted to square law
BOUND_FIT_ERROR = 0.05        # largest relative miss of that fit
RAIL_TOLERANCE = 1e-3         # V, IN at the start and end of a rail sweep
# The model's enable state reaches WAKE_SHARE of its final value when NB
# first does in the bias block. NB rests near a fifth of its final value
# until the start-up releases it and then jumps; a third lies above that
# rest, and gives a time constant that also covers the recovery of the
# output stage, which the model leaves out.
WAKE_SHARE = 0.33             # of NB's final value, reached by the model's enable state with NB
WAKE_SETTLED = 0.01           # of NB's final value, its largest move over the last tenth
ENABLE_WIDTH = 0.01           # V, width of the EN and DVDD thresholds in the model
LOGIC_SUPPLY_MIN = 0.8        # V, DVDD below which the model stays off whatever EN is
OFF_CONDUCTANCE = 1e-9        # S, OUT to vout0 in the model, which alone holds OUT in power-down
OFF_WINDOW = 5e-6             # s before EN rises over which the power-down current is averaged
WAKE_BAND = measure.MEASURES["enable"][2]   # V between OUT and IN that ends the wake-up
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             "set ngbehavior=hsa")


# ------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------

def read(folder, name, columns):
    return measure.read_table(folder, name, columns, min_rows=1)


def at_frequency(table, frequency, *columns):
    """Values of the columns at the listed frequency nearest to the one asked."""
    k = int(np.argmin(np.abs(np.log(table["frequency"] / frequency))))
    if abs(math.log(table["frequency"][k] / frequency)) > 0.2:
        raise MeasureError(f"no point near {frequency:g} Hz")
    return [table[column][k] for column in columns]


def band(table, low, high):
    keep = (table["frequency"] >= low) & (table["frequency"] <= high)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three points from {low:g} to {high:g} Hz")
    return keep


# ------------------------------------------------------------------
# Extraction, one block at a time
# ------------------------------------------------------------------

def steered_span(sweep, current, name):
    """Half the change in current from one end of a steering sweep to the
    other, after checking that both ends have levelled off."""
    if sweep.size < 10:
        raise MeasureError(f"{name}: too few sweep points")
    span = current[-1] - current[0]
    if span == 0:
        raise MeasureError(f"{name}: the current does not move")
    edge = sweep.size // 10
    for inner, outer in ((current[edge], current[0]), (current[-1 - edge], current[-1])):
        if abs(outer - inner) > STEER_SETTLED * abs(span):
            raise MeasureError(f"{name}: the sweep does not reach full steering")
    return span / 2


def pair_parameters(inp, pair):
    """gm1 from a small INP step, itail from full steering."""
    ira, irb = at_frequency(inp, LOW_FREQUENCY, "ira", "irb")
    gm1 = irb - ira
    tail = steered_span(pair["v-sweep"], pair["ihb"] - pair["iha"], "pair sweep")
    if not gm1 > 0 or not tail > 0:
        raise MeasureError(f"pair: gm1 {gm1:g} S and itail {tail:g} A must be positive")
    return {"gm1": gm1, "itail": tail}


def lee_parameters(drive_a, drive_b):
    """Self and cross conductances of the Lee nodes, each held in turn.
    The hold source carries minus the current that the node draws."""
    ira_a, irb_a = at_frequency(drive_a, LOW_FREQUENCY, "ira", "irb")
    ira_b, irb_b = at_frequency(drive_b, LOW_FREQUENCY, "ira", "irb")
    own = -(ira_a + irb_b) / 2
    cross = -(irb_a + ira_b) / 2
    if not own > 0:
        raise MeasureError(f"Lee: self conductance {own:g} S must be positive")

    keep = band(drive_a, *CAP_BAND)
    capacitance = np.median(-drive_a["iia"][keep] / (2 * math.pi * drive_a["frequency"][keep]))
    if not capacitance > 0:
        raise MeasureError(f"Lee: node capacitance {capacitance:g} F must be positive")
    return {"g1dm": own - cross, "g1cm": own + cross, "c1": capacitance,
            "lee_ratio": cross / own}


def follower_parameters(drive_a, op_n1, op_fa):
    """Gain and pole of the N1A follower, and its level shift."""
    gain = at_frequency(drive_a, LOW_FREQUENCY, "rfa")[0]
    if not 0 < gain < 1.2:
        raise MeasureError(f"follower: gain {gain:g} out of range")
    response = drive_a["rfa"] + 1j * drive_a["ifa"]
    lag = -np.angle(response / gain)
    usable = (lag > math.radians(1)) & (lag < math.radians(60))
    if np.any(usable):
        pole = float(np.median(drive_a["frequency"][usable] / np.tan(lag[usable])))
    else:
        # no lag of a degree up to the last point: the pole sits at least
        # 57 times higher, and is put there
        pole = 57.0 * float(drive_a["frequency"][-1])
    return {"af": gain, "vf": op_n1 - op_fa, "ff": pole}


def stage_parameters(drive_a, drive_x, stage, op_x, op_current):
    """gm2 and the mirror pole from the N1A drive with X held, gx and cx
    from driving X, i2 from steering the stage."""
    follower = drive_a["rfa"] + 1j * drive_a["ifa"]
    into_x = -(drive_a["irx"] + 1j * drive_a["iix"])
    transconductance = into_x / follower
    k = int(np.argmin(np.abs(drive_a["frequency"] - LOW_FREQUENCY)))
    gm2 = float(transconductance.real[k])
    if not gm2 > 0:
        raise MeasureError(f"stage 2: gm2 {gm2:g} S must be positive")

    shape = transconductance / gm2
    frequency = drive_a["frequency"]

    def mismatch(log_pole):
        pole = 10 ** log_pole[0]
        guess = 0.5 + 0.5 / (1 + 1j * frequency / pole)
        return np.concatenate([(shape - guess).real, (shape - guess).imag])

    fit = least_squares(mismatch, [7.0], bounds=([4.0], [11.0]))
    if not fit.success:
        raise MeasureError("stage 2: the mirror pole fit did not converge")

    gx = -at_frequency(drive_x, LOW_FREQUENCY, "irx")[0]
    if not gx > 0:
        raise MeasureError(f"stage 2: X conductance {gx:g} S must be positive")
    keep = band(drive_x, *CAP_BAND)
    cx = float(np.median(-drive_x["iix"][keep] / (2 * math.pi * drive_x["frequency"][keep])))
    if not cx > 0:
        raise MeasureError(f"stage 2: X capacitance {cx:g} F must be positive")

    i2 = -steered_span(stage["v-sweep"], stage["ihx"], "stage sweep")
    if not i2 > 0:
        raise MeasureError(f"stage 2: tail current {i2:g} A must be positive")
    return {"gm2": gm2, "fm": 10 ** fit.x[0], "gx": gx, "cx": cx, "i2": i2,
            "vx0": op_x + op_current / gx}


def x_clamp(i2):
    """Knee width and conductance of the X limits in the model."""
    return {"vsoft": X_KNEE_SHARE * i2 / (math.log(2) * CLAMP_CONDUCTANCE),
            "glimit": CLAMP_CONDUCTANCE}


def sweep_from_rail(table, vdd, name):
    out = table["v-sweep"]
    if out.size < 10 or abs(out[0]) > RAIL_TOLERANCE or abs(out[-1] - vdd) > RAIL_TOLERANCE:
        raise MeasureError(f"{name}: OUT does not run from VSS to VDD")
    return out


def rising_branch(current, step, short, name):
    """Indices of the points fitted for a bound: from the point of least
    output current, one way along the sweep, those whose current lies in
    BOUND_FIT of the short-circuit current, until it leaves that range."""
    k = int(np.argmin(np.abs(current)))
    low, high = BOUND_FIT[0] * short, BOUND_FIT[1] * short
    picked = []
    while 0 <= k < current.size and current[k] <= high:
        if current[k] >= low:
            picked.append(k)
        k += step
    if len(picked) < 5:
        raise MeasureError(f"{name}: fewer than five points to fit")
    return np.array(picked)


def bound_fit(drive, current, name):
    """k and threshold of current = k (drive - threshold)^2, fitted to the
    square root of the current."""
    slope, intercept = np.polyfit(drive, np.sqrt(current), 1)
    if not slope > 0:
        raise MeasureError(f"{name}: the current does not rise with the drive")
    k, threshold = slope ** 2, -intercept / slope
    miss = np.max(np.abs(k * (drive - threshold) ** 2 / current - 1))
    if miss > BOUND_FIT_ERROR:
        raise MeasureError(f"{name}: the square law misses by {100 * miss:.1f} %")
    return k, threshold


def output_limits(low, high, vdd):
    """X limits, the bounds of M21 and M22 and the current limits, from OUT
    (and INN with it) swept rail to rail with IN at VSS (low) and at VDD
    (high). Each X limit is the mean of X over the points fitted for its
    bound."""
    out = sweep_from_rail(high, vdd, "upper limit sweep")
    isc_source = float(high["iho"][0])
    if not isc_source > 0:
        raise MeasureError(f"upper limit sweep: {isc_source:g} A into OUT at VSS")
    fit = rising_branch(high["iho"], -1, isc_source, "M21 with X at its upper limit")
    xhigh = float(np.mean(high["vx"][fit]))
    if not 0 < xhigh < vdd + RAIL_TOLERANCE:
        raise MeasureError(f"upper limit sweep: X at {xhigh:g} V lies outside the supply")
    k21, vt21 = bound_fit(xhigh - out[fit], high["iho"][fit], "M21 with X at its upper limit")

    out = sweep_from_rail(low, vdd, "lower limit sweep")
    sink = -low["iho"]
    isc_sink = float(sink[-1])
    if not isc_sink > 0:
        raise MeasureError(f"lower limit sweep: {isc_sink:g} A out of OUT at VDD")
    fit = rising_branch(sink, 1, isc_sink, "M22 with X at its lower limit")
    xlow = float(np.mean(low["vx"][fit]))
    if not 0 < xlow < xhigh:
        raise MeasureError(f"lower limit sweep: X at {xlow:g} V, upper limit {xhigh:g} V")
    k22, vt22 = bound_fit(out[fit], sink[fit], "M22 with X at its lower limit")
    return {"dxhigh": max(vdd - xhigh, 0.0), "dxlow": xlow, "k21": k21, "vt21": vt21,
            "k22": k22, "vt22": vt22, "isc_source": isc_source, "isc_sink": isc_sink}


def square_law(u, iqo, vovn, vovp):
    source = iqo * np.square(np.maximum(1 + u / vovn, 0))
    sink = iqo * np.square(np.maximum(1 - u / vovp, 0))
    return source, sink


def output_parameters(drive_x, drive_out, sweep, op_x, op_out, rest_supply):
    """Follower transconductance and output conductance from small
    signals; rest current and the two overdrive scales from the sweep of
    X - OUT, held to the measured transconductance."""
    go = at_frequency(drive_x, LOW_FREQUENCY, "iro")[0]
    yoo = -at_frequency(drive_out, LOW_FREQUENCY, "iro")[0]
    if not go > 0 or not yoo > 0:
        raise MeasureError(f"output: transconductance {go:g} S and conductance {yoo:g} S"
                           " must be positive")
    iio = at_frequency(drive_out, 1e6, "iio")[0]
    cout = max(-iio / (2 * math.pi * 1e6), 0.0)

    u, current, supply = sweep["v-sweep"], sweep["iho"], sweep["idd"]
    crossing = np.flatnonzero(np.diff(np.sign(current)) != 0)
    if crossing.size != 1:
        raise MeasureError("output sweep: the current must cross zero once")
    k = crossing[0]
    zero = u[k] - current[k] * (u[k + 1] - u[k]) / (current[k + 1] - current[k])

    # the supply minus its value with the source device off is the source current
    source_measured = supply - supply[0]
    keep = np.abs(u - zero) <= OUTPUT_FIT_SPAN
    shifted = u[keep] - zero

    def overdrives(iqo, vovn):
        reciprocal = go / (2 * iqo) - 1 / vovn
        return 1 / reciprocal if reciprocal > 0 else None

    def mismatch(guess):
        iqo, vovn = guess
        vovp = overdrives(iqo, vovn)
        if vovp is None:
            return np.full(2 * shifted.size, 1.0)
        source, sink = square_law(shifted, iqo, vovn, vovp)
        scale = np.max(np.abs(current[keep]))
        return np.concatenate([(source - sink - current[keep]) / scale,
                               (source - source_measured[keep]) / scale])

    start = [max(source_measured[np.argmin(np.abs(u - zero))], 1e-6), 4 * 1e-3 / go]
    fit = least_squares(mismatch, start, bounds=([1e-6, 0.01], [0.1, 5.0]))
    iqo, vovn = fit.x
    vovp = overdrives(iqo, vovn)
    if not fit.success or vovp is None:
        raise MeasureError("output: the square-law fit did not converge")
    return {"vs0": op_x + zero - op_out, "iqo": iqo, "vovn": vovn, "vovp": vovp,
            "goo": max(yoo - go, 0.0), "cout": cout, "vout0": op_out,
            "output_go": go, "output_rest": rest_supply}


def rail_outputs(folder, stem, vdd):
    """OUT with IN at VSS and with IN at VDD, the ends of the two sweeps
    from mid-supply that the deck stem wrote."""
    ends = []
    for side, rail in (("low", 0.0), ("high", vdd)):
        name = f"{stem}_{side}.dat"
        table = read(folder, name, ("vin", "vout"))
        vin = table["vin"]
        if abs(vin[0] - vdd / 2) > RAIL_TOLERANCE or abs(vin[-1] - rail) > RAIL_TOLERANCE:
            raise MeasureError(f"{name}: IN does not run from mid-supply to {rail:g} V")
        ends.append(float(table["vout"][-1]))
    return tuple(ends)


def clip_error(transistors, model):
    """Larger |model - transistors| of the low and the high limit of OUT."""
    return max(abs(model[0] - transistors[0]), abs(model[1] - transistors[1]))


def comp_parameters(comp):
    """Cc from the reactance well below the Cc-Rz corner, Rz above it."""
    admittance = comp["ir"] + 1j * comp["ii"]
    frequency = comp["frequency"]
    k = int(np.argmin(np.abs(np.log(frequency / COMP_CAP_FREQUENCY))))
    j = int(np.argmin(np.abs(np.log(frequency / COMP_RES_FREQUENCY))))
    cc = admittance[k].imag / (2 * math.pi * frequency[k])
    rz = (1 / admittance[j]).real
    if not cc > 0 or not rz > 0:
        raise MeasureError(f"comp: Cc {cc:g} F and Rz {rz:g} Ohm must be positive")
    return {"cc": cc, "rz": rz}


# ------------------------------------------------------------------
# Enable and power-down
# ------------------------------------------------------------------

def switch_level(sweep, output, high, name):
    """Input level where an output rises through half of high, once; the
    sweep runs upwards and the output starts low."""
    if sweep.size < 10 or np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{name}: the sweep does not run upwards")
    offset = output - 0.5 * high
    if not offset[0] < 0:
        raise MeasureError(f"{name}: the output does not start low")
    rising = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    falling = np.flatnonzero((offset[:-1] >= 0) & (offset[1:] < 0))
    if rising.size != 1 or falling.size != 0:
        raise MeasureError(f"{name}: the output rises {rising.size} and falls "
                           f"{falling.size} times, one rise is expected")
    k = rising[0]
    return measure.cross_at(sweep[k], sweep[k + 1], offset[k], offset[k + 1], 0.0)


def wake_constant(wake, share):
    """Time constant of a first-order state that reaches share of its
    final value when NB first does, counted from EN rising through half
    of DVDD."""
    time, en, nb = wake["time"], wake["en"], wake["nb"]
    measure.check_time(time, "bias_wake.dat")
    if not 0 < share < 1:
        raise MeasureError(f"wake share {share:g} must lie between 0 and 1")
    offset = en - 0.5 * wake["dvdd"]
    rising = np.flatnonzero((offset[:-1] <= 0) & (offset[1:] > 0))
    if rising.size != 1:
        raise MeasureError(f"bias_wake.dat: EN rises {rising.size} times, once is expected")
    k = rising[0]
    start = measure.cross_at(time[k], time[k + 1], offset[k], offset[k + 1], 0.0)

    final = float(nb[-1])
    tail = nb[time >= time[-1] - 0.1 * (time[-1] - time[0])]
    if not final > 0 or np.ptp(tail) > WAKE_SETTLED * final:
        raise MeasureError(f"bias_wake.dat: NB ends at {final:.4g} V and has not settled")
    after = time > start
    level = nb[after] - share * final
    up = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    if level[0] >= 0 or up.size == 0:
        raise MeasureError(f"bias_wake.dat: NB does not rise through {share:g} of "
                           f"{final:.4g} V after EN rises")
    j = up[0]
    span = time[after]
    reached = measure.cross_at(span[j], span[j + 1], level[j], level[j + 1], 0.0)
    return (reached - start) / math.log(1 / (1 - share))


def enable_parameters(off, en_sweep, wake, vdd, dvdd):
    """EN threshold as a share of DVDD, where EN_H rises through half of
    VDD in the bias block; the enable time constant from NB in the same
    block; the VDD current of the closed-loop operating point in
    power-down."""
    share = switch_level(en_sweep["en"], en_sweep["enh"], vdd, "EN sweep") / dvdd
    ioff = float(off["idd"][0])
    if not 0 < share < 1:
        raise MeasureError(f"EN sweep: EN_H switches at {share:g} of DVDD")
    if not 0 <= ioff < 1e-6:
        raise MeasureError(f"power-down: {ioff:g} A from VDD is no power-down current")
    return {"enshare": share, "dvddmin": LOGIC_SUPPLY_MIN, "enwidth": ENABLE_WIDTH,
            "tauen": wake_constant(wake, WAKE_SHARE), "ioff": ioff, "goff": OFF_CONDUCTANCE}


def wake_error(transistors, model):
    """|model - transistors| / transistors of the wake-up time."""
    if not transistors > 0 or not model >= 0:
        raise MeasureError(f"wake-up times {transistors:g} and {model:g} us: the "
                           f"transistors' must be positive and the model's not negative")
    return abs(model - transistors) / transistors


def off_current(table, name):
    """Mean VDD current over OFF_WINDOW before EN rises."""
    fall, rise = measure.logic_edges(table["time"], table["en"], table["dvdd"], name)
    if rise - fall < OFF_WINDOW:
        raise MeasureError(f"{name}: EN is low for {(rise - fall) * 1e6:.4g} us, "
                           f"shorter than the {OFF_WINDOW * 1e6:.4g} us window")
    span, (idd,) = measure.segment(table["time"], rise - OFF_WINDOW, rise, table["idd"])
    return measure.time_mean(span, idd)


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_DVDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def prepare(folder, env):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing, run make model")
    lines = list(SPICEINIT) + [f"osdi {OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "setup.inc").write_text(
        f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n.include {TOP}\n")
    (folder / "fixture.inc").write_text(f".include {FIXTURE}\n")
    for deck in DECKS.glob("*.sp"):
        shutil.copy(deck, folder / deck.name)


def simulate(folder, deck, outputs):
    log = folder / (Path(deck).stem + ".log")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        raise MeasureError(f"{deck} failed, see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{deck} wrote no {name}")


def write_parameters(folder, parameters, env):
    names = ("itail", "gm1", "g1dm", "g1cm", "v1", "c1", "af", "vf", "ff",
             "i2", "gm2", "fm", "gx", "vx0", "cx", "dxhigh", "dxlow", "vsoft", "glimit",
             "cc", "rz", "vs0", "iqo", "vovn", "vovp", "goo", "cout", "iq", "vout0",
             "k21", "vt21", "k22", "vt22", "isc_source", "isc_sink",
             "enshare", "dvddmin", "enwidth", "tauen", "ioff", "goff")
    lines = ["* model parameters from the block simulations of this run",
             f".param vdd = {float(env['SIGNOFF_VDD']):.6g}",
             f".param dvdd = {float(env['SIGNOFF_DVDD']):.6g}",
             f".temp {float(env['SIGNOFF_TEMP']):.6g}",
             f".model {MODEL_NAME} slope_buffer"]
    lines += [f"+ {name:<10} = {parameters[name]:.8g}" for name in names]
    (folder / "parameters.inc").write_text("\n".join(lines) + "\n")


def loop_gain(folder, deck):
    simulate(folder, deck, ["loop.dat"])
    frequency, magnitude, phase = measure.read_loop(folder, "loop.dat")
    (folder / "loop.dat").rename(folder / (Path(deck).stem + ".dat"))
    figures = {"gain_db": measure.dc_gain_db(magnitude),
               "dc_phase_deg": math.degrees(phase[0])}
    # a loop with positive feedback at DC has no crossing to measure
    if abs(phase[0]) < math.pi / 2:
        figures.update(measure.loop_figures(frequency, magnitude, phase))
    return figures


def rails(folder, deck, vdd):
    stem = Path(deck).stem
    simulate(folder, deck, ["rails_low.dat", "rails_high.dat"])
    for side in ("low", "high"):
        (folder / f"rails_{side}.dat").rename(folder / f"{stem}_{side}.dat")
    return rail_outputs(folder, stem, vdd)


def wake(folder, deck):
    """Wake-up time in us and mean power-down VDD current in A of one deck,
    timed as the enable bench times it."""
    name = Path(deck).stem + ".dat"
    simulate(folder, deck, ["wake.dat"])
    (folder / "wake.dat").rename(folder / name)
    table = measure.read_table(folder, name, measure.ENABLE_COLUMNS)
    figures = dict(measure.enable_figures(table, WAKE_BAND))
    return figures["wake_up_us"], off_current(table, name)


def measure_model(args):
    """The model bench's figures; the Lee ratio is printed as soon as it is known."""
    env = environment()
    folder = Path(args.dir)
    vdd, dvdd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_DVDD"])
    prepare(folder, env)

    # closed-loop operating point of the transistors, once they are alive
    simulate(folder, "op.sp", ["live.dat", "op.dat", "off.dat"])
    measure.require_alive(folder)
    op = read(folder, "op.dat", ("n1a", "n1b", "x", "out", "idd"))
    op_n1 = float(op["n1a"][0] + op["n1b"][0]) / 2
    op_x, op_out, rest_supply = float(op["x"][0]), float(op["out"][0]), float(op["idd"][0])
    (folder / "op.inc").write_text(
        f".param op_n1 = {op_n1:.9g}\n.param op_x = {op_x:.9g}\n.param op_out = {op_out:.9g}\n")

    # blocks
    simulate(folder, "core.sp", ["core_op.dat", "core_inp.dat", "core_n1a.dat", "core_n1b.dat",
                                 "core_x.dat", "core_pair.dat", "core_stage.dat"])
    simulate(folder, "output.sp", ["output_x.dat", "output_out.dat", "output_sweep.dat"])
    simulate(folder, "limits.sp", ["limits_low.dat", "limits_high.dat"])
    simulate(folder, "comp.sp", ["comp.dat"])
    simulate(folder, "bias.sp", ["bias_wake.dat", "bias_en.dat"])

    core_op = read(folder, "core_op.dat", ("fa", "fb", "iha", "ihb", "ihx"))
    inp = read(folder, "core_inp.dat", ("frequency", "ira", "iia", "irb", "irx"))
    drive_a = read(folder, "core_n1a.dat",
                   ("frequency", "ira", "iia", "irb", "rfa", "ifa", "rfb", "irx", "iix"))
    drive_b = read(folder, "core_n1b.dat", ("frequency", "ira", "irb", "iib", "rfb", "irx"))
    drive_x = read(folder, "core_x.dat", ("frequency", "irx", "iix"))
    pair = read(folder, "core_pair.dat", ("v-sweep", "iha", "ihb"))
    stage = read(folder, "core_stage.dat", ("v-sweep", "ihx"))
    output_x = read(folder, "output_x.dat", ("frequency", "iro"))
    output_out = read(folder, "output_out.dat", ("frequency", "iro", "iio"))
    output_sweep = read(folder, "output_sweep.dat", ("v-sweep", "idd", "iho"))
    limits_low = read(folder, "limits_low.dat", ("v-sweep", "vx", "iho"))
    limits_high = read(folder, "limits_high.dat", ("v-sweep", "vx", "iho"))
    comp = read(folder, "comp.dat", ("frequency", "ir", "ii"))
    off = read(folder, "off.dat", ("idd",))
    bias_wake = read(folder, "bias_wake.dat", ("time", "en", "dvdd", "nb"))
    bias_en = read(folder, "bias_en.dat", ("en", "enh"))

    op_current = float(core_op["ihx"][0])
    parameters = {"v1": vdd - op_n1, "iq": rest_supply}
    parameters.update(pair_parameters(inp, pair))
    parameters.update(lee_parameters(drive_a, drive_b))
    parameters.update(follower_parameters(drive_a, op_n1, float(core_op["fa"][0])))
    parameters.update(stage_parameters(drive_a, drive_x, stage, op_x, op_current))
    parameters.update(x_clamp(parameters["i2"]))
    parameters.update(output_limits(limits_low, limits_high, vdd))
    parameters.update(output_parameters(output_x, output_out, output_sweep, op_x, op_out,
                                        rest_supply))
    parameters.update(comp_parameters(comp))
    parameters.update(enable_parameters(off, bias_en, bias_wake, vdd, dvdd))
    write_parameters(folder, parameters, env)

    # the Lee ratio is printed first, so that a latching load still shows it
    print(f"lee_ratio = {parameters['lee_ratio']:.6g}", flush=True)

    # the same loop fixture around each
    transistors = loop_gain(folder, "loop_transistors.sp")
    model = loop_gain(folder, "loop_model.sp")
    figures = [("gain_db", transistors["gain_db"]),
               ("dc_phase_deg", transistors["dc_phase_deg"]),
               ("model_gain_db", model["gain_db"]),
               ("model_dc_phase_deg", model["dc_phase_deg"]),
               ("gain_error_db", abs(model["gain_db"] - transistors["gain_db"]))]
    figures += [(f"model_{name}", model[name]) for name in ("gbw_mhz", "pm_deg") if name in model]

    # OUT with IN at each rail, the same fixture around each
    limits = rails(folder, "rails_transistors.sp", vdd)
    model_limits = rails(folder, "rails_model.sp", vdd)
    figures += [("out_low_v", limits[0]), ("out_high_v", limits[1]),
                ("model_out_low_v", model_limits[0]), ("model_out_high_v", model_limits[1]),
                ("clip_error_mv", 1e3 * clip_error(limits, model_limits))]

    # wake-up after a power-down, the same fixture around each; an amplifier
    # that does not wake leaves the figures above standing
    try:
        wake_time, off_supply = wake(folder, "wake_transistors.sp")
        model_wake_time, model_off_supply = wake(folder, "wake_model.sp")
    except NoFigure as reason:
        print(f"wake-up: {reason}", file=sys.stderr)
        return figures
    figures += [("wake_up_us", wake_time), ("model_wake_up_us", model_wake_time),
                ("wake_error", wake_error(wake_time, model_wake_time)),
                ("off_ua", 1e6 * off_supply), ("model_off_ua", 1e6 * model_off_supply)]
    return figures


def main():
    args = argparse.Namespace(command="model", dir=os.environ.get("SIGNOFF_DIR"))
    return measure.report(measure_model, args)


if __name__ == "__main__":
    sys.exit(main())
