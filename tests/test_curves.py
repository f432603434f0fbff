# ------------------------------------------------------------------
# test_curves.py   known-answer checks of benches/curves.py
# ------------------------------------------------------------------

import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import curves  # noqa: E402
from bench_files import run_main, write_live, write_table  # noqa: E402

VDD = 5.0
MID = VDD / 2
KT4 = 4 * 1.380649e-23 * (27 + 273.15)


# ------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path):
    write_live(tmp_path, isup=0.45e-3, vin=MID + 0.3, vout=MID + 0.3)
    return tmp_path


@pytest.fixture
def run(capsys):
    return functools.partial(run_main, curves.main, capsys)


# ------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------

def step_response(time, edges, low, high, shape):
    """OUT after each input edge, from the level it had to the new one."""
    vout = np.full(time.size, low)
    for edge, target in edges:
        after = time >= edge
        start = np.interp(edge, time, vout)
        vout[after] = shape(time[after] - edge, start, target)
    return vout


def write_steps(folder, name, low, high, shape, up_first=True):
    time = np.arange(10001) * 1e-9
    first, second = 2e-6, 6e-6
    levels = (low, high) if up_first else (high, low)
    corners = [0, first - 5e-9, first + 5e-9, second - 5e-9, second + 5e-9, time[-1]]
    vin = np.interp(time, corners, [levels[0]] * 2 + [levels[1]] * 2 + [levels[0]] * 2)
    vout = step_response(time, [(first, levels[1]), (second, levels[0])],
                         levels[0], levels[1], shape)
    write_table(folder, name, {"time": time, "vin": vin, "vout": vout})


def exponential(tau):
    return lambda t, start, target: target + (start - target) * np.exp(-t / tau)


def ramp(rate_up, rate_down):
    """Slewing at a fixed rate in each direction, then at rest."""
    def shape(t, start, target):
        rate = rate_up if target > start else rate_down
        travel = np.minimum(rate * t, abs(target - start))
        return start + np.sign(target - start) * travel
    return shape


@pytest.mark.parametrize("up_first", [True, False])
@pytest.mark.parametrize("rate_up, rate_down", [(10e6, 5e6), (5e6, 10e6)])
def test_slew_rates(bench, run, up_first, rate_up, rate_down):
    write_steps(bench, "small.dat", MID - 0.05, MID + 0.05, exponential(30e-9), up_first)
    write_steps(bench, "large.dat", MID - 1, MID + 1, ramp(rate_up, rate_down), up_first)
    code, figures, _ = run(bench, "slew")
    assert code == 0
    assert figures["slew_up_v_us"] == pytest.approx(rate_up / 1e6, rel=1e-3)
    assert figures["slew_down_v_us"] == pytest.approx(rate_down / 1e6, rel=1e-3)
    assert figures["rise_ns"] == pytest.approx(30 * math.log(9), rel=2e-3)
    assert figures["fall_ns"] == pytest.approx(30 * math.log(9), rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_small_step_overshoot(bench, run):
    def ringing(t, start, target):
        height = target - start
        return target - height * np.exp(-t / 50e-9) * np.cos(2 * np.pi * t / 200e-9)
    write_steps(bench, "small.dat", MID - 0.05, MID + 0.05, ringing)
    write_steps(bench, "large.dat", MID - 1, MID + 1, ramp(8e6, 8e6))
    code, figures, _ = run(bench, "slew")
    t = np.arange(4001) * 1e-9
    peak = np.max(-np.exp(-t / 50e-9) * np.cos(2 * np.pi * t / 200e-9))
    assert code == 0 and peak > 0.1
    assert figures["overshoot_pct"] == pytest.approx(peak * 100, rel=1e-2)


@pytest.mark.parametrize("up_first", [True, False])
def test_wrong_way_move_at_next_edge_is_no_overshoot(bench, run, up_first):
    # OUT first moves 0.5 mV against the next input edge, from 1 ns after
    # that edge begins until its mid-point, as a fed-through edge does
    write_steps(bench, "small.dat", MID - 0.05, MID + 0.05, exponential(30e-9), up_first)
    write_steps(bench, "large.dat", MID - 1, MID + 1, ramp(8e6, 8e6), up_first)
    path = bench / "small.dat"
    lines = path.read_text().splitlines()
    rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    time, vout = rows[:, 0], rows[:, 2].copy()
    kick = np.interp(time, [6e-6 - 4e-9, 6e-6 - 1e-9, 6e-6], [0, 0.5e-3, 0])
    vout += kick if up_first else -kick
    write_table(bench, "small.dat", {"time": time, "vin": rows[:, 1], "vout": vout})
    code, figures, _ = run(bench, "slew")
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["rise_ns"] == pytest.approx(30 * math.log(9), rel=2e-3)


def test_step_against_edge_fails(bench, run):
    write_steps(bench, "small.dat", MID - 0.05, MID + 0.05, exponential(30e-9))
    write_steps(bench, "large.dat", MID - 1, MID + 1, ramp(8e6, 8e6))
    path = bench / "large.dat"
    lines = path.read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    flipped = [f" {row[0]} {row[1]} {2 * MID - float(row[2]): .10e}" for row in rows]
    path.write_text("\n".join([header] + flipped) + "\n")
    code, figures, err = run(bench, "slew")
    assert code == 2 and not figures and "against" in err


def test_step_not_settled_fails(bench, run):
    write_steps(bench, "small.dat", MID - 0.05, MID + 0.05, exponential(3e-6))
    write_steps(bench, "large.dat", MID - 1, MID + 1, ramp(8e6, 8e6))
    code, figures, err = run(bench, "slew")
    assert code == 2 and not figures and "still moves" in err


# ------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------

def write_psrr(folder, name, rejection_db, zero_hz):
    frequency = np.logspace(0, 8, 161)
    gain = 10 ** (-rejection_db / 20) * np.abs(1 + 1j * frequency / zero_hz)
    write_table(folder, name, {"frequency": frequency, "gain": gain})


def test_psrr_known_answer(bench, run):
    write_psrr(bench, "psrr_vdd.dat", 80, 1e3)
    write_psrr(bench, "psrr_vss.dat", 100, 1e5)
    code, figures, _ = run(bench, "psrr")
    assert code == 0
    assert figures["vdd_1khz_db"] == pytest.approx(80 - 10 * math.log10(2), abs=0.01)
    assert figures["vdd_100khz_db"] == pytest.approx(80 - 10 * math.log10(1 + 1e4), abs=0.01)
    assert figures["vss_1khz_db"] == pytest.approx(100 - 10 * math.log10(1 + 1e-4), abs=0.01)
    assert figures["vss_100khz_db"] == pytest.approx(100 - 10 * math.log10(2), abs=0.01)


def test_psrr_outside_sweep_fails(bench, run):
    write_psrr(bench, "psrr_vdd.dat", 80, 1e3)
    frequency = np.logspace(0, 4, 81)
    write_table(bench, "psrr_vss.dat", {"frequency": frequency, "gain": frequency * 0 + 1e-5})
    code, figures, err = run(bench, "psrr")
    assert code == 2 and not figures and "outside the sweep" in err


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

WHITE  = 20e-9     # V/sqrt(Hz)
CORNER = 10e3      # Hz, flicker corner


def noise_total(low, high):
    return WHITE * math.sqrt((high - low) + CORNER * math.log(high / low))


def write_noise(folder, density=None, parts=None):
    frequency = np.logspace(0, 8, 321)
    inoise = WHITE * np.sqrt(1 + CORNER / frequency) if density is None else density
    write_table(folder, "noise.dat", {"frequency": frequency, "onoise": inoise * 1.001,
                                      "inoise": inoise})
    source = math.sqrt(KT4 * 50 * (1e6 - 10))
    lines = {"inoise_total": noise_total(10, 1e6), "inoise_total_rsource": source,
             "inoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5": 1e-5}
    lines.update(parts or {})
    (folder / "noise_parts.txt").write_text(
        "".join(f"{key} = {value:.10e}\n" for key, value in lines.items()))


def test_noise_known_answer(bench, run):
    write_noise(bench)
    code, figures, _ = run(bench, "noise", "--temp", "27")
    assert code == 0
    assert figures["en_1khz_nv"] == pytest.approx(20 * math.sqrt(11), rel=1e-3)
    assert figures["en_100khz_nv"] == pytest.approx(20 * math.sqrt(1.1), rel=1e-3)
    assert figures["vn_rms_uv"] == pytest.approx(noise_total(10, 1e6) * 1e6, rel=2e-3)


@pytest.mark.parametrize("damage, message", [
    ({"inoise_total.m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5.id": -1e-8}, "negative"),
    ({"inoise_total.m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5.id": float("nan")}, "NaN"),
    ({"inoise_total": 2 * noise_total(10, 1e6)}, "integrates"),
    ({"inoise_total_rsource": 2e-6}, "4kTR"),
])
def test_noise_bad_parts_fail(bench, run, damage, message):
    write_noise(bench, parts=damage)
    code, figures, err = run(bench, "noise", "--temp", "27")
    assert code == 2 and not figures and message in err


def test_noise_negative_density_fails(bench, run):
    frequency = np.logspace(0, 8, 321)
    density = WHITE * np.sqrt(1 + CORNER / frequency)
    density[200] = -density[200]
    write_noise(bench, density=density)
    code, figures, err = run(bench, "noise", "--temp", "27")
    assert code == 2 and not figures and "negative" in err


def test_noise_needs_temperature(bench, run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write_noise(bench)
    code, figures, err = run(bench, "noise")
    assert code == 2 and not figures and "temperature" in err


# ------------------------------------------------------------------
# Broken data
# ------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["missing file", "garbled line", "missing column",
                                    "garbled parts", "no live.dat"])
def test_broken_data_fails(bench, run, damage):
    write_noise(bench)
    path = bench / "noise.dat"
    lines = path.read_text().splitlines()
    if damage == "missing file":
        path.unlink()
    elif damage == "garbled line":
        lines[40] = lines[40][:10] + "#x" + lines[40][12:]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "missing column":
        path.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    elif damage == "garbled parts":
        with open(bench / "noise_parts.txt", "a") as handle:
            handle.write("inoise_total.r.xdut.xcomp = twelve\n")
    elif damage == "no live.dat":
        (bench / "live.dat").unlink()
    code, figures, err = run(bench, "noise", "--temp", "27")
    assert code == 2 and not figures and err.startswith("error:")
