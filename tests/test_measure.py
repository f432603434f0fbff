# ------------------------------------------------------------------
# test_measure.py   known-answer checks of benches/measure.py
# ------------------------------------------------------------------

import functools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402
from bench_files import run_main, write_live, write_table  # noqa: E402

VDD = 5.0
MID = VDD / 2


# ------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path):
    write_live(tmp_path)
    return tmp_path


@pytest.fixture
def run(capsys):
    return functools.partial(run_main, measure.main, capsys)


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def loop_gain(frequency, dc, poles):
    response = dc / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    return {"frequency": frequency, "lgmag": np.abs(response),
            "lgph": np.unwrap(np.angle(response))}


def write_loop(folder, mid, low=None, high=None):
    """The three loop points; low and high default to the mid-supply one."""
    for name, table in (("loop.dat", mid), ("loop_low.dat", low), ("loop_high.dat", high)):
        write_table(folder, name, mid if table is None else table)


def test_loop_two_pole(bench, run):
    # a third pole far out gives the phase its -180 degree crossing
    dc, p1, p2 = 1e4, 1e3, 10e6
    write_loop(bench, loop_gain(np.logspace(0, 12, 601), dc, (p1, p2, 1e11)))

    # |T| = 1 solved as a quadratic in f squared
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))

    code, figures, _ = run(bench, "loop")
    assert code == 0
    assert figures["gain_db"] == pytest.approx(80.0, abs=1e-3)
    assert figures["gbw_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert 45 < margin < 60


def test_loop_gain_margin_three_poles(bench, run):
    # three equal poles: the phase is -180 degrees at sqrt(3) p, where |T| = dc / 8
    dc, pole = 3.0, 1e6
    write_loop(bench, loop_gain(np.logspace(3, 9, 601), dc, (pole,) * 3))
    code, figures, _ = run(bench, "loop")
    assert code == 0
    assert figures["gm_db"] == pytest.approx(20 * math.log10(8 / dc), abs=0.02)
    assert figures["pm_range_deg"] == pytest.approx(figures["pm_deg"], abs=1e-9)


THREE_POLES = np.logspace(3, 9, 601)


@pytest.mark.parametrize("point", ["low", "high"])
def test_loop_range_takes_lowest_gain_margin(bench, run, point):
    # the range point with dc 4 has 6.02 dB, the others with dc 2 have 12.04 dB;
    # gain and GBW stay those of mid-supply
    mid = loop_gain(THREE_POLES, 2.0, (1e6,) * 3)
    write_loop(bench, mid, **{point: loop_gain(THREE_POLES, 4.0, (1e6,) * 3)})
    code, figures, _ = run(bench, "loop")
    assert code == 0
    assert figures["gm_db"] == pytest.approx(20 * math.log10(8 / 4), abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("point", ["low", "high"])
def test_loop_range_takes_lowest_phase_margin(bench, run, point):
    # a second pole at 2 MHz against 20 MHz elsewhere lowers that point's margin
    frequency = np.logspace(0, 12, 601)
    mid = loop_gain(frequency, 1e4, (1e3, 20e6, 1e11))
    worse = loop_gain(frequency, 1e4, (1e3, 2e6, 1e11))
    write_loop(bench, mid, **{point: worse})
    code, figures, _ = run(bench, "loop")
    assert code == 0
    worse_figures = dict(measure.loop_figures(*(worse[key] for key in ("frequency", "lgmag", "lgph"))))
    assert figures["pm_range_deg"] == pytest.approx(worse_figures["pm_deg"], abs=1e-3)
    assert figures["pm_range_deg"] < figures["pm_deg"] - 20


@pytest.mark.parametrize("missing", ["loop_low.dat", "loop_high.dat"])
def test_loop_range_point_missing(bench, run, missing):
    write_loop(bench, loop_gain(THREE_POLES, 3.0, (1e6,) * 3))
    (bench / missing).unlink()
    code, figures, err = run(bench, "loop")
    assert code == 2 and not figures and missing in err


def test_loop_range_point_garbled(bench, run):
    write_loop(bench, loop_gain(THREE_POLES, 3.0, (1e6,) * 3))
    (bench / "loop_high.dat").write_text(" frequency lgmag lgph\n 1e3 0.5 x\n")
    code, figures, err = run(bench, "loop")
    assert code == 2 and not figures and "loop_high.dat" in err


def test_loop_gain_margin_needs_phase_crossing(bench, run):
    write_loop(bench, loop_gain(np.logspace(0, 9, 451), 1e4, (1e3, 10e6)))
    code, figures, err = run(bench, "loop")
    assert code == 2 and not figures and "-180" in err


def test_loop_without_unity_crossing(bench, run):
    write_loop(bench, loop_gain(np.logspace(0, 4, 41), 1e4, (1e3,)))
    code, figures, err = run(bench, "loop")
    assert code == 2 and not figures and "falls through 1" in err


# ------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------

def write_swing(folder, gain_lo_db, gain_hi_db, miss_lo=0.002, miss_hi=-0.003):
    frequency = np.logspace(0, 8, 81)
    for end, gain_db in (("lo", gain_lo_db), ("hi", gain_hi_db)):
        write_table(folder, f"swing_{end}.dat",
                    loop_gain(frequency, 10 ** (gain_db / 20), (1e3,)))
    write_table(folder, "swing_op.dat",
                {"index": 0, "vin_lo": MID - 0.5, "vout_lo": MID - 0.5 + miss_lo,
                 "vin_hi": MID + 0.5, "vout_hi": MID + 0.5 + miss_hi})


@pytest.mark.parametrize("gain_lo_db, gain_hi_db", [(55, 65), (65, 55)])
def test_swing_reports_worse_end(bench, run, gain_lo_db, gain_hi_db):
    write_swing(bench, gain_lo_db, gain_hi_db)
    code, figures, _ = run(bench, "swing")
    assert code == 0
    assert figures["gain_min_db"] == pytest.approx(55.0, abs=1e-3)


@pytest.mark.parametrize("miss_lo, miss_hi", [(0.02, 0.0), (0.0, -0.015)])
def test_swing_end_not_reached(bench, run, miss_lo, miss_hi):
    write_swing(bench, 60, 60, miss_lo, miss_hi)
    code, figures, err = run(bench, "swing")
    assert code == 0 and not figures
    assert "not reached" in err


# ------------------------------------------------------------------
# Common-mode rejection
# ------------------------------------------------------------------

def write_cmrr(folder, cmrr_db, vout_drift=0.2e-3, vcm_step=0.1):
    vcm = MID + np.array([-0.5, 0.0, 0.5]) * vcm_step
    gain = 0.0 if cmrr_db is None else 10 ** (-cmrr_db / 20)
    write_table(folder, "cmrr.dat",
                {"vcm": vcm, "vdiff": 1.3e-3 - gain * (vcm - MID),
                 "vout": MID + np.array([0.0, vout_drift, 0.0])})


@pytest.mark.parametrize("cmrr_db, flag", [(95.0, 1), (80.0, 0)])
def test_cmrr(bench, run, cmrr_db, flag):
    write_cmrr(bench, cmrr_db)
    code, figures, _ = run(bench, "cmrr")
    assert code == 0
    assert figures["cmrr_db"] == pytest.approx(cmrr_db, abs=1e-3)
    assert figures["cmrr_over_90db"] == flag


@pytest.mark.parametrize("cmrr_db, printed, bound", [
    (None, 160.0, 1),           # no move at all: the bound at 1 nV for 0.1 V
    (20 * math.log10(0.1 / 0.5e-9), 160.0, 1),
    (20 * math.log10(0.1 / 2e-9), 20 * math.log10(0.1 / 2e-9), 0),
])
def test_cmrr_under_resolution_prints_lower_bound(bench, run, cmrr_db, printed, bound):
    write_cmrr(bench, cmrr_db)
    code, figures, _ = run(bench, "cmrr")
    assert code == 0
    assert figures["cmrr_db"] == pytest.approx(printed, abs=1e-3)
    assert figures["cmrr_bound"] == bound


def test_cmrr_dead_amplifier_without_move_prints_no_figure(tmp_path, run):
    # a dead amplifier does not move the differential input either
    write_live(tmp_path, vout=MID)
    write_cmrr(tmp_path, None)
    code, figures, err = run(tmp_path, "cmrr")
    assert code == 0 and not figures and "dead" in err


def test_cmrr_out_not_held_without_move_fails(bench, run):
    write_cmrr(bench, None, vout_drift=2e-3)
    code, figures, err = run(bench, "cmrr")
    assert code == 2 and not figures and "servo" in err


@pytest.mark.parametrize("drift, step", [(2e-3, 0.1), (0.0, 0.5e-3)])
def test_cmrr_bad_bench(bench, run, drift, step):
    write_cmrr(bench, 90.0, vout_drift=drift, vcm_step=step)
    code, figures, _ = run(bench, "cmrr")
    assert code == 2 and not figures


# ------------------------------------------------------------------
# Offset, supply current and tracking
# ------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [3.0, -2.5])
def test_offset_sign(bench, run, offset_mv):
    time = np.linspace(0, 10e-6, 1001)
    error = np.where(time < 7.9e-6, -10e-3, offset_mv * 1e-3)
    vin = MID - 0.7 + 0.1 * np.sin(2 * np.pi * time / 3e-6)
    write_table(bench, "offset.dat", {"time": time, "vin": vin, "vout": vin + error})
    code, figures, _ = run(bench, "offset")
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_offset_window_longer_than_run(bench, run):
    time = np.linspace(0, 1e-6, 101)
    write_table(bench, "offset.dat", {"time": time, "vin": time * 0 + 2, "vout": time * 0 + 2})
    code, figures, err = run(bench, "offset")
    assert code == 2 and not figures and "window" in err


def test_supply_time_weighted_mean(bench, run):
    # Dense samples near the end pull a plain sample mean toward 0.6 mA.
    early = np.linspace(0, 14.9e-6, 50)
    late = 15e-6 + 5e-6 * np.sqrt(np.linspace(0, 1, 200))
    time = np.concatenate((early, late))
    isup = np.concatenate((np.full(early.size, 2e-3),
                           0.5e-3 + 0.1e-3 * (late - 15e-6) / 5e-6))
    write_table(bench, "supply.dat", {"time": time, "isup": isup})
    code, figures, _ = run(bench, "supply")
    assert code == 0
    assert figures["iq_ma"] == pytest.approx(0.55, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_track_largest_error(bench, run, sign):
    time = np.linspace(0, 300e-6, 3001)
    vin = MID + 0.5 * np.sin(2 * np.pi * 10e3 * time)
    ripple = 1e-3 + 4e-3 * np.cos(2 * np.pi * 10e3 * time)
    error = sign * (20e-3 * np.exp(-time / 10e-6) + ripple)
    write_table(bench, "track.dat", {"time": time, "vin": vin, "vout": vin + error})
    code, figures, _ = run(bench, "track")
    assert code == 0
    assert figures["err_mv"] == pytest.approx(5.0, abs=0.01)


# ------------------------------------------------------------------
# First-stage hysteresis
# ------------------------------------------------------------------

LEE_WIDTH = 2e-4


def write_lee(folder, up, down, sign=1, dc=None, stop=-1e-3):
    """A triangle from -1 mV to 1 mV and back to stop, and a DC curve swept in
    the output whose input defaults to the inverse of a sound stage."""
    rise = np.linspace(-1e-3, 1e-3, 2001)
    fall = np.linspace(1e-3, stop, 2001)[1:]
    time = np.arange(rise.size + fall.size) * 1e-3
    y = np.concatenate((up(rise), down(fall)))
    write_table(folder, "lee_tran.dat", {"time": time, "vd": np.concatenate((rise, fall)),
                                         "y": sign * y})
    output = np.linspace(-0.99, 0.99, 2001)
    vd = dc(output) if dc else -LEE_WIDTH * np.arctanh(output)
    write_table(folder, "lee_dc.dat", {"vd": vd, "y": sign * output})


def shifted(shift):
    return lambda vd: -np.tanh((vd - shift(vd)) / LEE_WIDTH)


def sided(left, right):
    """Shift of left on the negative side and right on the positive side."""
    return lambda vd: left + (right - left) * 0.5 * (1 + np.tanh(vd / 1e-4))


def s_curve(reversal):
    """Input vd = A (p y - y^3) with p = 0.3 turns back by 0.4 sqrt(0.1) A
    between the bends at y = -0.316 and 0.316, and falls overall."""
    amplitude = reversal / (0.4 * math.sqrt(0.1))
    return lambda y: amplitude * (0.3 * y - y ** 3)


def test_lee_identical_curves(bench, run):
    curve = shifted(lambda vd: 0.0)
    write_lee(bench, curve, curve)
    code, figures, _ = run(bench, "lee")
    assert code == 0
    assert abs(figures["hysteresis_uv"]) < 1e-3


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("lag", [15e-6, -15e-6])
def test_lee_shifted_curves(bench, run, sign, lag):
    write_lee(bench, shifted(lambda vd: lag), shifted(lambda vd: -lag), sign)
    code, figures, _ = run(bench, "lee")
    assert code == 0
    assert figures["hysteresis_uv"] == pytest.approx(30.0, abs=0.5)

    curves = measure.lee_curves(bench)
    assert curves["distance"] == pytest.approx(2 * math.tanh(15e-6 / LEE_WIDTH), rel=1e-3)
    assert curves["reversal"] == 0.0


@pytest.mark.parametrize("left, right", [(10e-6, 40e-6), (40e-6, 10e-6)])
def test_lee_worst_side(bench, run, left, right):
    write_lee(bench, shifted(sided(left, right)), shifted(lambda vd: 0.0))
    code, figures, _ = run(bench, "lee")
    assert code == 0
    assert figures["hysteresis_uv"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_lee_fold(bench, run, sign):
    width = 200e-6
    write_lee(bench, lambda vd: 50 * vd + np.where(vd > width / 2, 1.0, -1.0),
              lambda vd: 50 * vd + np.where(vd < -width / 2, -1.0, 1.0), sign)
    code, figures, _ = run(bench, "lee")
    assert code == 0
    assert figures["hysteresis_uv"] == pytest.approx(200.0, abs=3.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_lee_reversal_known(bench, sign):
    curve = shifted(lambda vd: 0.0)
    write_lee(bench, curve, curve, sign, dc=s_curve(20e-6))
    curves = measure.lee_curves(bench)
    assert curves["reversal"] == pytest.approx(20e-6, rel=1e-3)
    assert curves["reversal_y"] == pytest.approx(sign * math.sqrt(0.1), abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_lee_reversing_dc_curve_prints_no_figure(bench, run, sign):
    curve = shifted(lambda vd: 0.0)
    write_lee(bench, curve, curve, sign, dc=s_curve(20e-6))
    code, figures, err = run(bench, "lee")
    assert code == 0 and not figures
    assert "latches" in err and "turns back by 20 uV" in err


def test_lee_small_reversal_passes(bench, run):
    curve = shifted(lambda vd: 0.0)
    write_lee(bench, curve, curve, dc=s_curve(2e-6))
    code, figures, _ = run(bench, "lee")
    assert code == 0 and "hysteresis_uv" in figures


@pytest.mark.parametrize("damage", ["no tran file", "no dc file", "garbled line", "no down sweep",
                                    "short down sweep", "time backwards", "flat dc curve"])
def test_lee_broken_data_fails(bench, run, damage):
    curve = shifted(lambda vd: 0.0)
    write_lee(bench, curve, curve, stop=0.5e-3 if damage == "short down sweep" else -1e-3,
              dc=(lambda y: 0 * y) if damage == "flat dc curve" else None)
    traced = bench / "lee_tran.dat"
    lines = traced.read_text().splitlines()
    if damage == "no tran file":
        traced.unlink()
    elif damage == "no dc file":
        (bench / "lee_dc.dat").unlink()
    elif damage == "garbled line":
        lines[300] = lines[300][:20] + "x#" + lines[300][22:]
    elif damage == "no down sweep":
        lines = lines[:2002]
    elif damage == "time backwards":
        lines[300], lines[301] = lines[301], lines[300]
    if damage in ("garbled line", "no down sweep", "time backwards"):
        traced.write_text("\n".join(lines) + "\n")

    code, figures, err = run(bench, "lee")
    assert code == 2 and not figures and err.startswith("error:")


# ------------------------------------------------------------------
# Startup
# ------------------------------------------------------------------

def write_startup(folder, error_end=None, vin_share=0.3, vout=None, glitch=False):
    time = np.linspace(0, 60e-6, 6001)
    vdd = VDD * (1 - np.exp(-time / 1.5e-6))
    vin = vin_share * vdd
    error = np.where(time < 20e-6, 1.0, np.exp(-(time - 20e-6) / 2e-6))
    if glitch:
        error = error + 0.05 * np.exp(-(((time - 40e-6) / 1e-6) ** 2))
    if error_end is not None:
        error = error + error_end
    vout = vin - error if vout is None else vout(vdd)

    # IN back at mid-supply for the current test; OUT follows 1 us late, so a
    # figure that took the tail in would read about 60 us
    tail = np.linspace(60.01e-6, 80e-6, 200)
    tail_out = np.where(tail < 61e-6, vout[-1], vdd[-1] / 2)
    tail_in = np.full(tail.size, vdd[-1] / 2)
    tail_in[0] = 0.5 * (vin[-1] + vdd[-1] / 2) if vin_share < 0.45 else vin[-1]
    write_table(folder, "startup.dat",
                {"time": np.concatenate((time, tail)),
                 "vdd": np.concatenate((vdd, np.full(tail.size, vdd[-1]))),
                 "isup": np.full(time.size + tail.size, 0.4e-3),
                 "iload": np.zeros(time.size + tail.size),
                 "vin": np.concatenate((vin, tail_in)),
                 "vout": np.concatenate((vout, tail_out))})


def test_startup_time(tmp_path, run):
    write_startup(tmp_path)
    code, figures, _ = run(tmp_path, "startup")
    assert code == 0
    expected = 20 + 2 * math.log(100) - 1.5 * math.log(100)
    assert figures["t_start_us"] == pytest.approx(expected, abs=0.01)


def test_startup_counts_last_return_to_band(tmp_path, run):
    write_startup(tmp_path, glitch=True)
    code, figures, _ = run(tmp_path, "startup")
    assert code == 0
    expected = 40 + math.sqrt(math.log(5)) - 1.5 * math.log(100)
    assert figures["t_start_us"] == pytest.approx(expected, abs=0.01)


def test_startup_out_of_band_at_end(tmp_path, run):
    write_startup(tmp_path, error_end=0.015)
    code, figures, err = run(tmp_path, "startup")
    assert code == 0 and not figures
    assert "band" in err and not err.startswith("dead")


def test_startup_dead_bias(tmp_path, run):
    write_startup(tmp_path, vin_share=0.55, vout=lambda vdd: vdd / 2)
    code, figures, err = run(tmp_path, "startup")
    assert code == 0 and not figures
    assert err.startswith("dead:")


# ------------------------------------------------------------------
# Step settling
# ------------------------------------------------------------------

def write_step(folder, up_first, tau_up, tau_down, low=2.0, high=3.0):
    time = np.arange(12001) * 1e-9
    first, second = 1e-6, 6.5e-6
    levels = (low, high) if up_first else (high, low)
    corners = [0, first - 5e-9, first + 5e-9, second - 5e-9, second + 5e-9, time[-1]]
    vin = np.interp(time, corners, [levels[0]] * 2 + [levels[1]] * 2 + [levels[0]] * 2)

    vout = np.full(time.size, levels[0])
    for edge, target in ((first, levels[1]), (second, levels[0])):
        tau = tau_up if target == high else tau_down
        after = time >= edge
        start = np.interp(edge, time, vout)
        vout[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
    write_table(folder, "step.dat", {"time": time, "vin": vin, "vout": vout})


@pytest.mark.parametrize("up_first", [True, False])
@pytest.mark.parametrize("tau_up, tau_down", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_step_slower_edge(bench, run, up_first, tau_up, tau_down):
    write_step(bench, up_first, tau_up, tau_down)
    code, figures, _ = run(bench, "step")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(100), rel=2e-3)


def test_step_wider_band(bench, run):
    write_step(bench, True, 0.2e-6, 0.1e-6)
    code, figures, _ = run(bench, "step", "--band", "0.05")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(20), rel=2e-3)


def test_step_not_settled(bench, run):
    write_step(bench, True, 0.1e-6, 3e-6)
    code, figures, err = run(bench, "step")
    assert code == 2 and not figures and "settle" in err


def test_step_needs_one_edge_each_way(bench, run):
    time = np.arange(3001) * 1e-9
    vin = 2.0 + (time > 1e-6) - (time > 2e-6) + (time > 2.5e-6)
    write_table(bench, "step.dat", {"time": time, "vin": vin, "vout": vin})
    code, figures, err = run(bench, "step")
    assert code == 2 and not figures and "edges" in err


# ------------------------------------------------------------------
# Output short
# ------------------------------------------------------------------

REST = 0.5e-3          # quiescent current in each supply pin


def write_short(folder, source=6e-3, sink=4e-3, early=20e-3, kicks=(), rest_step=0.0):
    """Shorts to VSS from 35 to 55 us and to VDD from 75 to 95 us, as the
    bench runs them. The pin current is early for the first 10 us of each
    short and source or sink for the last 10 us, over REST. kicks are
    (node, time, value) spikes. rest_step adds to both pin currents before
    25 us, outside the 25 to 30 us that sets the rest current."""
    time = np.round(np.arange(15e-6, 110e-6 + 1e-9, 10e-9), 12)
    vdd = np.full(time.size, VDD)
    short_low = ((time >= 35e-6) & (time < 55e-6)).astype(float)
    short_high = ((time >= 75e-6) & (time < 95e-6)).astype(float)
    vin = np.where(time < 20e-6, MID + 0.3,
                   np.where(time < 30e-6, MID, np.where(time < 70e-6, MID + 0.5, MID - 0.5)))
    vout = np.where(short_low > 0, 0.003, np.where(short_high > 0, VDD - 0.003, vin))
    rest = REST + np.where(time < 25e-6, rest_step, 0.0)
    idd = rest + np.where(short_low > 0, np.where(time < 45e-6, early, source), 0.0)
    iss = rest + np.where(short_high > 0, np.where(time < 85e-6, early, sink), 0.0)
    nodes = {"vout": vout.copy(), "vx": vout + 1.0, "vgp": vout - 1.0, "vsm": vout.copy()}
    nodes["vx"] = np.minimum(nodes["vx"], VDD - 0.5)
    nodes["vgp"] = np.maximum(nodes["vgp"], 0.5)
    for node, at, value in kicks:
        nodes[node][np.argmin(np.abs(time - at))] = value
    write_table(folder, "short.dat",
                {"time": time, "vdd": vdd, "idd": idd, "iss": iss,
                 "short_low": short_low, "short_high": short_high,
                 "vin": vin, **nodes})
    write_power_up(folder)


UP_END = 4.5e-3        # current into the short once the supply has settled


def write_power_up(folder, pulses=None, end=UP_END, rail_miss=0.002):
    """The four power-up runs of the short bench: VDD ramped in 1 us (run
    60 us) or 1 ms (run 1060 us), OUT at its rail. The current into the short
    rises with VDD to end; pulses maps a file name to (height, start, width),
    a current step added on top. Sourced current is positive in iout, so the
    runs into VDD carry it negated."""
    pulses = pulses or {}
    for name, rail in measure.POWER_UP_RUNS:
        ramp, stop, step = (1e-6, 60e-6, 20e-9) if "1us" in name else (1e-3, 1060e-6, 100e-9)
        time = np.round(np.arange(0, stop + step / 2, step), 12)
        vdd = VDD * np.minimum(time / ramp, 1)
        current = end * np.minimum(time / ramp, 1)
        if name in pulses:
            height, start, width = pulses[name]
            current = current + np.where((time >= start) & (time < start + width), height, 0.0)
        vout = np.full(time.size, rail_miss) if rail == "VSS" else vdd - rail_miss
        iout = current if rail == "VSS" else -current
        write_table(folder, name, {"time": time, "vdd": vdd, "vout": vout, "iout": iout})


def test_short_known_answer(bench, run):
    # the 20 mA of the first 10 us of each short and the supply start's
    # current before 25 us do not count
    write_short(bench, rest_step=1e-3)
    code, figures, _ = run(bench, "short")
    assert code == 0
    assert figures["short_source_ma"] == pytest.approx(6.0, abs=0.02)
    assert figures["short_sink_ma"] == pytest.approx(4.0, abs=0.02)
    assert figures["short_ma"] == pytest.approx(6.0, abs=0.02)
    assert figures["excursion_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("source, sink", [(6e-3, 4e-3), (4e-3, 6e-3)])
def test_short_takes_larger_side(bench, run, source, sink):
    write_short(bench, source=source, sink=sink)
    code, figures, _ = run(bench, "short")
    assert code == 0
    assert figures["short_ma"] == pytest.approx(6.0, abs=0.02)


@pytest.mark.parametrize("kicks, excursion", [
    ((("vgp", 35.01e-6, -0.25), ("vsm", 55.01e-6, VDD + 0.1)), 0.25),
    ((("vgp", 35.01e-6, -0.1), ("vx", 95.01e-6, VDD + 0.4)), 0.4),
    ((("vout", 75.01e-6, VDD + 0.05),), 0.05),
])
def test_short_excursion_either_rail(bench, run, kicks, excursion):
    write_short(bench, kicks=kicks)
    code, figures, _ = run(bench, "short")
    assert code == 0
    assert figures["excursion_v"] == pytest.approx(excursion, abs=1e-9)


def test_short_excursion_before_shorts_not_counted(bench, run):
    # the supply start before the first short is not judged here
    write_short(bench, kicks=(("vgp", 16e-6, -0.5),))
    code, figures, _ = run(bench, "short")
    assert code == 0 and figures["excursion_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    ("not shorted", "not shorted"),
    ("one short", "not one interval"),
    ("no quiet", "mid-supply"),
    ("missing file", "missing"),
    ("garbled line", "not numeric"),
    ("missing column", "no column"),
])
def test_short_broken_data_fails(bench, run, damage, message):
    write_short(bench)
    path = bench / "short.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    if damage == "missing file":
        path.unlink()
    else:
        rows = [line.split() for line in lines[1:]]
        if damage == "not shorted":
            for row in rows:
                if float(row[header.index("short_high")]) > 0:
                    row[header.index("vout")] = "4.0"
        elif damage == "one short":
            for row in rows:
                row[header.index("short_low")] = "0"
        elif damage == "no quiet":
            for row in rows:
                if float(row[0]) < 35e-6 and float(row[0]) >= 20e-6:
                    row[header.index("vin")] = str(MID + 0.1)
        elif damage == "garbled line":
            rows[100][2] = "1.2.3"
        elif damage == "missing column":
            header = header[:-1]
            rows = [row[:-1] for row in rows]
        path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")
    code, figures, err = run(bench, "short")
    assert code == 2 and not figures and message in err


def test_running_mean_known_answers():
    time = np.array([0.0, 1.0, 3.0, 4.0, 10.0, 11.0, 20.0])
    ends, means = measure.running_mean(time, 2.0 * time, 4.0)
    # a ramp 2 t averages to 2 t - 4 over [t - 4, t]
    assert list(ends) == [4.0, 10.0, 11.0, 20.0]
    assert means == pytest.approx(2.0 * ends - 4.0)
    ends, means = measure.running_mean(time, np.ones(time.size), 4.0)
    assert means == pytest.approx(np.ones(ends.size))


def test_running_mean_window_longer_than_run():
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.running_mean(np.array([0.0, 1.0, 2.0]), np.ones(3), 5.0)


def test_power_up_known_answer(bench, run):
    # 15 mA for 5 us over the 4.5 mA end current averages 12 mA over 10 us;
    # 20 us of 9 mA extra in the sink run averages 13.5 mA
    write_short(bench)
    write_power_up(bench, {"up_1ms_vss.dat": (15e-3, 1020e-6, 5e-6),
                           "up_1us_vdd.dat": (9e-3, 20e-6, 20e-6)})
    code, figures, _ = run(bench, "short")
    assert code == 0
    assert figures["power_up_source_ma"] == pytest.approx(4.5 + 7.5, abs=0.05)
    assert figures["power_up_sink_ma"] == pytest.approx(13.5, abs=0.05)
    assert figures["power_up_ma"] == pytest.approx(13.5, abs=0.05)


@pytest.mark.parametrize("source_run, sink_run", [
    ("up_1us_vss.dat", "up_1ms_vdd.dat"), ("up_1ms_vss.dat", "up_1us_vdd.dat")])
@pytest.mark.parametrize("source, sink", [(8e-3, 3e-3), (3e-3, 8e-3)])
def test_power_up_takes_worst_run(bench, run, source_run, sink_run, source, sink):
    write_short(bench)
    write_power_up(bench, {source_run: (source, 1020e-6 if "1ms" in source_run else 20e-6, 20e-6),
                           sink_run: (sink, 1020e-6 if "1ms" in sink_run else 20e-6, 20e-6)})
    code, figures, _ = run(bench, "short")
    assert code == 0
    assert figures["power_up_source_ma"] == pytest.approx(4.5 + source * 1e3, abs=0.05)
    assert figures["power_up_sink_ma"] == pytest.approx(4.5 + sink * 1e3, abs=0.05)
    assert figures["power_up_ma"] == pytest.approx(12.5, abs=0.05)


def test_power_up_wrong_direction_does_not_count(bench, run):
    # current sunk from a short to VSS is not what IN asks for
    write_short(bench)
    write_power_up(bench, {"up_1ms_vss.dat": (-30e-3, 1020e-6, 20e-6)})
    code, figures, _ = run(bench, "short")
    assert code == 0 and figures["power_up_source_ma"] == pytest.approx(4.5, abs=0.05)


@pytest.mark.parametrize("end", [0.2e-3, -4.5e-3])
def test_power_up_amplifier_not_driving_prints_no_figure(bench, run, end):
    write_short(bench)
    write_power_up(bench, end=end)
    code, figures, err = run(bench, "short")
    assert code == 0 and not figures and "drives" in err


@pytest.mark.parametrize("kind, message", [
    ("not shorted", "not shorted"),
    ("still ramping", "still ramping"),
    ("missing file", "missing"),
    ("missing column", "no column"),
    ("garbled line", "not numeric"),
])
def test_power_up_broken_data_fails(bench, run, kind, message):
    write_short(bench)
    if kind == "not shorted":
        write_power_up(bench, rail_miss=0.5)
    elif kind == "still ramping":
        # VDD still 0.6 V short of 5 V and rising when the run ends
        time = np.linspace(0, 1060e-6, 1001)
        write_table(bench, "up_1ms_vdd.dat", {
            "time": time, "vdd": VDD * time / 1.2e-3, "vout": VDD * time / 1.2e-3,
            "iout": np.full(1001, -UP_END)})
    else:
        damage(bench / "up_1us_vdd.dat", kind)
    code, figures, err = run(bench, "short")
    assert code == 2 and not figures and message in err


# ------------------------------------------------------------------
# Output current with OUT forced across its range
# ------------------------------------------------------------------

RANGE_END = 4.5e-3     # current with OUT at the far rail


def write_range(folder, bumps=None, far=RANGE_END, points=501):
    """The four sweeps of the short-range bench, OUT from VSS to VDD, at 5 V
    and at 2 V. The amplifier drives far in IN's direction; bumps maps a
    file name to (height, OUT level) of a bump added there. At the near
    rail the current turns the other way, as the bench shows with OUT at IN."""
    bumps = bumps or {}
    for name, far_rail in measure.RANGE_RUNS:
        vdd = 2.0 if "2v" in name else VDD
        vout = np.linspace(0, vdd, points)
        height, at = bumps.get(name, (0.0, 1.0))
        bump = height * np.exp(-((vout - at) / 0.1) ** 2)
        near = vout if far_rail == "VSS" else vdd - vout
        sign = 1 if far_rail == "VSS" else -1
        current = (far + bump) * np.clip((vdd - 0.05 - near) / 0.5, -1, 1)
        write_table(folder, name, {"vdd": np.full(points, vdd), "vout": vout,
                                   "iout": sign * current})


def test_range_known_answer(tmp_path, run):
    write_range(tmp_path, {"range_source.dat": (6.5e-3, 3.1), "range_sink.dat": (1e-3, 1.8)})
    code, figures, _ = run(tmp_path, "short_range")
    assert code == 0
    assert figures["range_source_ma"] == pytest.approx(11.0, abs=0.01)
    assert figures["range_sink_ma"] == pytest.approx(5.5, abs=0.01)
    assert figures["range_ma"] == pytest.approx(11.0, abs=0.01)
    assert figures["range_at_v"] == pytest.approx(3.1, abs=0.01)
    assert figures["range_vdd_v"] == pytest.approx(5.0)


@pytest.mark.parametrize("bumps, at, vdd", [
    ({"range_source.dat": (6.5e-3, 3.1), "range_sink.dat": (2e-3, 1.8)}, 3.1, 5.0),
    ({"range_source.dat": (2e-3, 3.1), "range_sink.dat": (6.5e-3, 1.8)}, 1.8, 5.0),
    ({"range_source.dat": (2e-3, 3.1), "range_source_2v.dat": (6.5e-3, 0.6)}, 0.6, 2.0),
    ({"range_sink_2v.dat": (2e-3, 1.2), "range_sink.dat": (6.5e-3, 4.2)}, 4.2, 5.0),
])
def test_range_takes_worst_run(tmp_path, run, bumps, at, vdd):
    write_range(tmp_path, bumps)
    code, figures, _ = run(tmp_path, "short_range")
    assert code == 0
    assert figures["range_ma"] == pytest.approx(11.0, abs=0.01)
    assert figures["range_at_v"] == pytest.approx(at, abs=0.01)
    assert figures["range_vdd_v"] == pytest.approx(vdd)


def test_range_current_against_in_does_not_count(tmp_path, run):
    # near the rail IN sits at, the current turns; a large turned current
    # there is not what IN asks for
    write_range(tmp_path, {"range_source.dat": (-20e-3, 4.95),
                           "range_sink_2v.dat": (-20e-3, 0.05)})
    code, figures, _ = run(tmp_path, "short_range")
    assert code == 0 and figures["range_ma"] == pytest.approx(4.5, abs=0.01)


@pytest.mark.parametrize("far", [0.5e-3, -4.5e-3])
def test_range_dead_amplifier_prints_no_figure(tmp_path, run, far):
    write_range(tmp_path, far=far)
    code, figures, err = run(tmp_path, "short_range")
    assert code == 0 and not figures and "not alive" in err


@pytest.mark.parametrize("kind, message", [
    ("short sweep", "not from VSS"),
    ("coarse sweep", "steps"),
    ("missing file", "missing"),
    ("missing column", "no column"),
    ("garbled line", "not numeric"),
])
def test_range_broken_data_fails(tmp_path, run, kind, message):
    write_range(tmp_path, points=51 if kind == "coarse sweep" else 501)
    path = tmp_path / "range_sink_2v.dat"
    if kind == "short sweep":
        write_table(tmp_path, "range_sink_2v.dat", {
            "vdd": np.full(101, 2.0), "vout": np.linspace(0, 1.5, 101),
            "iout": np.full(101, -RANGE_END)})
    elif kind != "coarse sweep":
        damage(path, kind)
    code, figures, err = run(tmp_path, "short_range")
    assert code == 2 and not figures and message in err


# ------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------

DVDD    = 1.8
IDD_ON  = 0.5e-3       # VDD current of the running amplifier
FALL    = 40e-6        # EN edges of the enable bench with off_us 10
RISE    = 50e-6


def damage(path, kind):
    """Remove a data file, drop its last column or spoil one number."""
    if kind == "missing file":
        path.unlink()
        return
    lines = path.read_text().splitlines()
    if kind == "missing column":
        lines = [line.rsplit(None, 1)[0] for line in lines]
    elif kind == "garbled line":
        lines[3] = lines[3].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")


def logic_low(time, start, stop, edge=10e-9):
    return np.interp(time, [start - edge / 2, start + edge / 2, stop - edge / 2, stop + edge / 2],
                     [0, 1, 1, 0])


def write_enable(folder, drop=1e-6, tau=2e-6, sign=1, on=IDD_ON, off=0.0, parked=0.25,
                 end_error=0.0, glitch=0.0, lows=((FALL, RISE),)):
    """IN at 0.55 VDD. The VDD current falls linearly from on to off over drop
    after EN falls, and OUT, parked away from IN in power-down, comes back
    with the time constant tau after EN rises."""
    time = np.linspace(30e-6, 65e-6, 3501)
    en = DVDD * (1 - sum(logic_low(time, start, stop) for start, stop in lows))
    idd = np.interp(time, [FALL, FALL + drop, RISE, RISE + 0.5e-6], [on, off, off, on])
    idd += glitch * np.interp(time, [FALL + 3e-6 - 20e-9, FALL + 3e-6, FALL + 3e-6 + 20e-9],
                              [0, 1, 0])
    error = parked * np.where(time < FALL, 0, np.where(time < RISE, 1,
                                                       np.exp(-(time - RISE) / tau)))
    vin = np.full(time.size, 0.55 * VDD)
    write_table(folder, "enable.dat",
                {"time": time, "vdd": np.full(time.size, VDD), "idd": idd, "en": en,
                 "dvdd": np.full(time.size, DVDD), "vin": vin,
                 "vout": vin - sign * (error + end_error)})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("drop, tau", [(1e-6, 2e-6), (3e-6, 0.5e-6)])
def test_enable_times(bench, run, drop, tau, sign):
    write_enable(bench, drop, tau, sign)
    code, figures, _ = run(bench, "enable")
    assert code == 0
    assert figures["shutdown_us"] == pytest.approx(0.98 * drop * 1e6, rel=1e-4)
    assert figures["wake_up_us"] == pytest.approx(tau * math.log(25) * 1e6, rel=1e-3)


def test_enable_wider_band(bench, run):
    write_enable(bench)
    code, figures, _ = run(bench, "enable", "--band", "0.05")
    assert code == 0
    assert figures["wake_up_us"] == pytest.approx(2 * math.log(5), rel=1e-3)


def test_enable_shutdown_counts_last_crossing(bench, run):
    # a 30 uA spike 3 us after EN falls comes back under 10 uA 13.3 ns later
    write_enable(bench, glitch=30e-6)
    code, figures, _ = run(bench, "enable")
    assert code == 0
    assert figures["shutdown_us"] == pytest.approx(3 + 0.02 * 2 / 3, abs=1e-4)


@pytest.mark.parametrize("fault, message", [
    ({"on": 5e-6}, "not running"),
    ({"off": 20e-6}, "still"),
    ({"parked": 0.0}, "stays within"),
    ({"end_error": 0.02}, "ends"),
])
def test_enable_prints_no_figure(bench, run, fault, message):
    write_enable(bench, **fault)
    code, figures, err = run(bench, "enable")
    assert code == 0 and not figures and message in err


@pytest.mark.parametrize("lows", [((32e-6, 35e-6), (FALL, RISE)), ((0.0, 35e-6), (45e-6, 1.0))],
                         ids=["two pulses", "rise first"])
def test_enable_edge_count(bench, run, lows):
    write_enable(bench, lows=lows)
    code, figures, err = run(bench, "enable")
    assert code == 2 and not figures and "one fall followed by one rise" in err


LEAK_STEP = np.arange(1601)
LEAK_LOW  = LEAK_STEP <= 800       # OUT forced at 0.5 V to 80 us


FORCED = np.where(LEAK_LOW, 0.5, VDD - 0.5)


def write_power_down(folder, idd=0.3e-6, idvdd=-0.1e-6, low=-30e-9, high=10e-9, vout=FORCED,
                     vforce=FORCED):
    """Pin currents settle at 40 us, and OUT draws 2 uA for the first 10 us of
    each forced level, all of which the 10 us windows leave out."""
    time = np.linspace(0, 60e-6, 601)
    early = time < 40e-6
    write_table(folder, "off.dat", {"time": time, "vdd": np.full(time.size, VDD),
                                    "idd": np.where(early, 50e-6, idd),
                                    "idvdd": np.where(early, 5e-6, idvdd)})

    time = LEAK_STEP * 0.1e-6
    settling = (LEAK_STEP < 100) | ((LEAK_STEP > 800) & (LEAK_STEP < 900))
    write_table(folder, "leak.dat",
                {"time": time, "vforce": vforce, "vout": vout,
                 "iout": np.where(LEAK_LOW, low, high) + np.where(settling, 2e-6, 0.0)})


@pytest.mark.parametrize("idd, idvdd", [(0.3e-6, -0.1e-6), (-0.1e-6, 0.3e-6)])
@pytest.mark.parametrize("low, high", [(-30e-9, 10e-9), (10e-9, -30e-9)])
def test_power_down_currents(bench, run, idd, idvdd, low, high):
    write_power_down(bench, idd, idvdd, low, high)
    code, figures, _ = run(bench, "power_down")
    assert code == 0
    assert figures["shutdown_ua"] == pytest.approx(0.4, rel=1e-6)
    assert figures["leakage_ua"] == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("vforce, vout, message", [
    (FORCED, np.where(LEAK_LOW, 0.5, VDD - 0.3), "not held"),
    (FORCED, np.where(LEAK_LOW, 0.7, VDD - 0.5), "not held"),
    (FORCED, np.where(LEAK_LOW, np.where(LEAK_STEP > 750, 0.6, 0.5), VDD - 0.5), "not held"),
    (np.where(LEAK_LOW | (LEAK_STEP % 200 < 100), 0.5, VDD - 0.5), FORCED, "rise in steps"),
    (FORCED[::-1], FORCED[::-1], "rise in steps"),
    (np.full(LEAK_STEP.size, 0.5), np.full(LEAK_STEP.size, 0.5), "step at least once"),
    (np.where(LEAK_STEP <= 50, 0.5, VDD - 0.5), np.where(LEAK_STEP <= 50, 0.5, VDD - 0.5),
     "must last"),
], ids=["high level missed", "low level missed", "low level lost at end", "down and up",
        "step down", "no step", "low level too short"])
def test_power_down_out_not_forced(bench, run, vforce, vout, message):
    write_power_down(bench, vout=vout, vforce=vforce)
    code, figures, err = run(bench, "power_down")
    assert code == 2 and not figures and message in err


@pytest.mark.parametrize("middle", [-80e-9, 80e-9])
def test_power_down_staircase_takes_largest_level(bench, run, middle):
    # four levels of 40 us; the third draws most, in either sign
    steps = np.minimum(LEAK_STEP // 400, 3)
    levels = 0.5 + steps * (VDD - 1.0) / 3
    write_power_down(bench, vout=levels, vforce=levels)
    leak = measure.read_table(bench, "leak.dat", ("time", "vforce", "vout", "iout"))
    current = np.choose(steps, [-30e-9, 10e-9, middle, 20e-9])
    write_table(bench, "leak.dat", {"time": leak["time"], "vforce": levels, "vout": levels,
                                    "iout": current})
    code, figures, _ = run(bench, "power_down")
    assert code == 0 and figures["leakage_ua"] == pytest.approx(0.08, rel=1e-6)


def test_power_down_window_longer_than_run(bench, run):
    write_power_down(bench)
    code, figures, err = run(bench, "power_down", "--window", "100e-6")
    assert code == 2 and not figures and "window" in err


def write_threshold(folder, fall=0.4, rise=0.6, dvdd=DVDD, top=1.0, bottom=0.0, stop=450e-6):
    """EN from top down to bottom and back to DVDD, as shares of DVDD. The
    VDD current crosses half of IDD_ON at share fall on the way down and at
    rise on the way up, with a ramp 0.02 wide about each."""
    time = np.arange(0, stop + 1e-9, 0.5e-6)
    share = np.interp(time, [40e-6, 240e-6, 440e-6], [top, bottom, 1.0])
    level = np.where(time <= 240e-6, fall, rise)
    write_table(folder, "threshold.dat",
                {"time": time, "idd": IDD_ON * np.clip((share - level) / 0.02 + 0.5, 0, 1),
                 "en": share * dvdd, "dvdd": np.full(time.size, dvdd)})


@pytest.mark.parametrize("fall, rise, dvdd", [(0.4, 0.6, 1.8), (0.55, 0.45, 3.3)])
def test_threshold_shares(bench, run, fall, rise, dvdd):
    write_threshold(bench, fall, rise, dvdd)
    code, figures, _ = run(bench, "threshold")
    assert code == 0
    assert figures["fall_share"] == pytest.approx(fall, abs=1e-6)
    assert figures["rise_share"] == pytest.approx(rise, abs=1e-6)


@pytest.mark.parametrize("fall, rise, message", [(-1.0, -1.0, "switch off"),
                                                 (0.4, 2.0, "switch on")])
def test_threshold_no_switching(bench, run, fall, rise, message):
    write_threshold(bench, fall, rise)
    code, figures, err = run(bench, "threshold")
    assert code == 0 and not figures and message in err


@pytest.mark.parametrize("sweep", [{"top": 0.9}, {"bottom": 0.2}, {"stop": 240e-6}])
def test_threshold_bad_sweep(bench, run, sweep):
    write_threshold(bench, **sweep)
    code, figures, err = run(bench, "threshold")
    assert code == 2 and not figures and "threshold.dat: EN does not" in err


def write_vdd_first(folder, idd=0.25e-6, ramp=20e-6, enh=0.0, enbh=0.0, gp=0.0, iout=0.0):
    """VDD ramps over ramp, and the VDD current settles at 30 us. enbh and
    gp are distances below VDD."""
    time = np.linspace(0, 50e-6, 501)
    vdd = VDD * np.minimum(time / ramp, 1)
    flat = np.zeros(time.size)
    write_table(folder, "vdd_first.dat",
                {"time": time, "vdd": vdd, "idd": np.where(time < 30e-6, 40e-6, idd),
                 "iout": flat + iout, "enh": flat + enh, "enbh": vdd - enbh, "gp": vdd - gp})


@pytest.mark.parametrize("idd", [0.25e-6, -0.25e-6])
def test_vdd_first_current(bench, run, idd):
    write_vdd_first(bench, idd, enh=0.05, enbh=-0.05, gp=0.05, iout=-0.5e-6)
    code, figures, _ = run(bench, "vdd_first")
    assert code == 0
    assert figures["vdd_first_ua"] == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("fault, message", [
    ({"enh": 0.3}, "EN_H"), ({"enbh": 0.3}, "ENB_H"), ({"gp": -0.3}, "GP"),
    ({"iout": 2e-6}, "OUT carries"), ({"iout": -2e-6}, "OUT carries"),
])
def test_vdd_first_not_powered_down(bench, run, fault, message):
    write_vdd_first(bench, **fault)
    code, figures, err = run(bench, "vdd_first")
    assert code == 0 and not figures and message in err


def test_vdd_first_still_ramping(bench, run):
    write_vdd_first(bench, ramp=45e-6)
    code, figures, err = run(bench, "vdd_first")
    assert code == 2 and not figures and "ramping" in err


POWER_DOWN_WRITERS = {"enable": write_enable, "power_down": write_power_down,
                      "threshold": write_threshold, "vdd_first": write_vdd_first}


@pytest.mark.parametrize("kind", ["missing file", "missing column", "garbled line"])
@pytest.mark.parametrize("command, name", [
    ("enable", "enable.dat"), ("power_down", "off.dat"), ("power_down", "leak.dat"),
    ("threshold", "threshold.dat"), ("vdd_first", "vdd_first.dat"),
])
def test_power_down_broken_files(bench, run, command, name, kind):
    POWER_DOWN_WRITERS[command](bench)
    damage(bench / name, kind)
    code, figures, err = run(bench, command)
    assert code == 2 and not figures and name in err


# ------------------------------------------------------------------
# Liveness
# ------------------------------------------------------------------

# the start-up bench judges its own supply start, and the short-range bench
# shows a live amplifier by the current it drives at the far rail
@pytest.mark.parametrize("command", [name for name in measure.MEASURES
                                     if name not in ("startup", "short_range")])
@pytest.mark.parametrize("fault", [{"isup": 0.05e-3},
                                   {"isup": 0.35e-3, "iload": 0.3e-3},
                                   {"vin": 1.5, "vout": 1.5 - 0.03},
                                   {"vin": 1.5, "vout": MID}])
def test_dead_amplifier_prints_no_figure(tmp_path, run, command, fault):
    write_live(tmp_path, **fault)
    code, figures, err = run(tmp_path, command)
    assert code == 0 and not figures
    assert err.startswith("dead:") and len(err.strip().splitlines()) == 1


def test_live_requires_input_back_at_mid_supply(tmp_path, run):
    write_live(tmp_path, back=False)
    code, figures, err = run(tmp_path, "offset")
    assert code == 0 and not figures and "come back" in err


def test_live_requires_input_away_from_mid_supply(tmp_path, run):
    write_live(tmp_path, vin=MID + 0.1, vout=MID + 0.1)
    code, figures, err = run(tmp_path, "offset")
    assert code == 0 and not figures and err.startswith("dead:")


# ------------------------------------------------------------------
# Broken data
# ------------------------------------------------------------------

def write_offset(folder):
    time = np.linspace(0, 4e-6, 41)
    write_table(folder, "offset.dat", {"time": time, "vin": time * 0 + 1.5,
                                       "vout": time * 0 + 1.501})


@pytest.mark.parametrize("damage", ["missing file", "missing column", "garbled line",
                                    "short line", "nan", "header only", "no live.dat"])
def test_broken_data_fails(bench, run, damage):
    write_offset(bench)
    path = bench / "offset.dat"
    lines = path.read_text().splitlines()
    if damage == "missing file":
        path.unlink()
    elif damage == "missing column":
        path.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    elif damage == "garbled line":
        lines[7] = lines[7][:20] + "x#" + lines[7][22:]
    elif damage == "short line":
        lines[7] = lines[7][:30]
    elif damage == "nan":
        lines[7] = lines[7].rsplit(None, 1)[0] + " nan"
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "no live.dat":
        (bench / "live.dat").unlink()
    if damage not in ("missing file", "missing column", "no live.dat"):
        path.write_text("\n".join(lines) + "\n")

    code, figures, err = run(bench, "offset")
    assert code == 2 and not figures and err.startswith("error:")


def test_no_data_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["supply"]) == 2
    out, err = capsys.readouterr()
    assert not out and "SIGNOFF_DIR" in err


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_line_reads_signoff_dir(bench):
    write_offset(bench)
    environment = dict(os.environ, SIGNOFF_DIR=str(bench))
    done = subprocess.run([sys.executable, str(SCRIPT), "offset"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout == "vos_mv = 1\n"

    (bench / "offset.dat").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), "offset"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""
