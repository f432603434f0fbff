# ------------------------------------------------------------------
# test_model.py   model parameter extraction on known signals
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(1, 8, 71)


def flat(value):
    return np.full(FREQUENCY.size, value)


# ------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------

def pair_tables(gm1=68e-6, tail=20e-6):
    inp = {"frequency": FREQUENCY, "ira": flat(-gm1 / 2), "iia": flat(0.0),
           "irb": flat(gm1 / 2), "irx": flat(0.0)}
    sweep = np.linspace(-0.75, 0.75, 151)
    difference = np.clip(gm1 * sweep, -tail, tail)
    pair = {"v-sweep": sweep, "iha": -difference / 2, "ihb": difference / 2}
    return inp, pair


def test_pair_gives_gm1_and_tail():
    found = model.pair_parameters(*pair_tables())
    assert found["gm1"] == pytest.approx(68e-6, rel=1e-6)
    assert found["itail"] == pytest.approx(20e-6, rel=1e-3)


def test_pair_with_swapped_holds_fails():
    inp, pair = pair_tables()
    inp["ira"], inp["irb"] = inp["irb"], inp["ira"]
    with pytest.raises(MeasureError):
        model.pair_parameters(inp, pair)


def test_pair_not_steered_fails():
    inp, pair = pair_tables(gm1=68e-6, tail=200e-6)
    with pytest.raises(MeasureError, match="full steering"):
        model.pair_parameters(inp, pair)


# ------------------------------------------------------------------
# Lee load
# ------------------------------------------------------------------

def lee_table(own, cross, held, capacitance=0.9e-12):
    """Hold currents with one Lee node driven; held is 'a' or 'b'."""
    reactive = -2 * math.pi * FREQUENCY * capacitance
    table = {"frequency": FREQUENCY}
    if held == "a":
        table.update(ira=flat(-own), iia=reactive, irb=flat(-cross))
    else:
        table.update(ira=flat(-cross), irb=flat(-own), iib=reactive)
    return table


def test_lee_conductances_and_ratio():
    found = model.lee_parameters(lee_table(42e-6, 38e-6, "a"), lee_table(42e-6, 38e-6, "b"))
    assert found["g1dm"] == pytest.approx(4e-6, rel=1e-6)
    assert found["g1cm"] == pytest.approx(80e-6, rel=1e-6)
    assert found["lee_ratio"] == pytest.approx(38 / 42, rel=1e-6)
    assert found["c1"] == pytest.approx(0.9e-12, rel=1e-6)


def test_lee_averages_the_halves_in_either_order():
    first = model.lee_parameters(lee_table(40e-6, 36e-6, "a"), lee_table(44e-6, 40e-6, "b"))
    second = model.lee_parameters(lee_table(44e-6, 40e-6, "a"), lee_table(40e-6, 36e-6, "b"))
    assert first["lee_ratio"] == pytest.approx(38 / 42, rel=1e-6)
    assert second["lee_ratio"] == pytest.approx(38 / 42, rel=1e-6)


def test_reversed_lee_ratio_is_above_one():
    found = model.lee_parameters(lee_table(38e-6, 42e-6, "a"), lee_table(38e-6, 42e-6, "b"))
    assert found["lee_ratio"] > 1
    assert found["g1dm"] < 0


# ------------------------------------------------------------------
# Followers and second stage
# ------------------------------------------------------------------

def drive_a_table(gain=0.97, pole=400e6, gm2=200e-6, mirror=80e6):
    follower = gain / (1 + 1j * FREQUENCY / pole)
    into_x = gm2 * follower * (0.5 + 0.5 / (1 + 1j * FREQUENCY / mirror))
    return {"frequency": FREQUENCY, "rfa": follower.real, "ifa": follower.imag,
            "irx": -into_x.real, "iix": -into_x.imag}


def test_follower_gain_pole_and_shift():
    found = model.follower_parameters(drive_a_table(), op_n1=3.79, op_fa=2.98)
    assert found["af"] == pytest.approx(0.97, rel=1e-3)
    assert found["ff"] == pytest.approx(400e6, rel=0.02)
    assert found["vf"] == pytest.approx(0.81, rel=1e-6)


def stage_tables(gx=1e-6, cx=0.2e-12, tail=40e-6):
    drive_x = {"frequency": FREQUENCY, "irx": flat(-gx),
               "iix": -2 * math.pi * FREQUENCY * cx}
    sweep = np.linspace(-0.5, 0.5, 101)
    stage = {"v-sweep": sweep, "ihx": -np.clip(200e-6 * 0.97 * sweep, -tail, tail)}
    return drive_x, stage


def test_stage_gm2_mirror_pole_and_x_node():
    drive_x, stage = stage_tables()
    found = model.stage_parameters(drive_a_table(), drive_x, stage, op_x=3.36, op_current=0.3e-6)
    assert found["gm2"] == pytest.approx(200e-6, rel=1e-3)
    assert found["fm"] == pytest.approx(80e6, rel=0.02)
    assert found["gx"] == pytest.approx(1e-6, rel=1e-6)
    assert found["cx"] == pytest.approx(0.2e-12, rel=1e-6)
    assert found["i2"] == pytest.approx(40e-6, rel=1e-3)
    assert found["vx0"] == pytest.approx(3.66, rel=1e-6)


def test_stage_with_inverted_drive_fails():
    drive_x, stage = stage_tables()
    table = drive_a_table()
    table["irx"], table["iix"] = -table["irx"], -table["iix"]
    with pytest.raises(MeasureError, match="gm2"):
        model.stage_parameters(table, drive_x, stage, op_x=3.36, op_current=0.0)


def test_x_limits_found_on_both_sides():
    vx = np.linspace(0, 5, 501)
    line = 1e-7 - 1e-6 * (vx - 3.4)
    bend = np.where(vx > 4.8, -1e-4 * (vx - 4.8), 0) + np.where(vx < 1.7, 1e-4 * (1.7 - vx), 0)
    sweep = {"vx": vx, "ihx": line + bend}
    found = model.x_limits(sweep, op_x=3.4, op_current=1e-7, gx=1e-6, i2=40e-6, vdd=5.0)
    assert found["vxmax"] == pytest.approx(4.9, abs=0.011)
    assert found["vxmin"] == pytest.approx(1.6, abs=0.011)


def test_x_limits_missing_side_fails():
    vx = np.linspace(0, 5, 501)
    sweep = {"vx": vx, "ihx": -1e-6 * (vx - 3.4)}
    with pytest.raises(MeasureError, match="no limit"):
        model.x_limits(sweep, op_x=3.4, op_current=0.0, gx=1e-6, i2=40e-6, vdd=5.0)


# ------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------

def output_tables(iqo=0.3e-3, vovn=0.15, vovp=0.18, offset=0.02, string=40e-6):
    go = 2 * iqo / vovn + 2 * iqo / vovp
    u = np.arange(-0.6, 0.6001, 0.005)
    source, sink = model.square_law(u - offset, iqo, vovn, vovp)
    sweep = {"v-sweep": u, "iho": source - sink, "idd": string + source}
    drive_x = {"frequency": FREQUENCY, "iro": flat(go)}
    drive_out = {"frequency": FREQUENCY, "iro": flat(-(go + 0.2e-3)), "iio": flat(0.0)}
    return drive_x, drive_out, sweep, go


def test_output_square_law_recovered():
    drive_x, drive_out, sweep, go = output_tables()
    found = model.output_parameters(drive_x, drive_out, sweep, op_x=3.36, op_out=2.5,
                                    rest_supply=0.43e-3)
    assert found["vs0"] == pytest.approx(0.88, abs=1e-3)
    assert found["iqo"] == pytest.approx(0.3e-3, rel=0.03)
    assert found["vovn"] == pytest.approx(0.15, rel=0.03)
    assert found["vovp"] == pytest.approx(0.18, rel=0.03)
    assert found["goo"] == pytest.approx(0.2e-3, rel=1e-6)
    assert 2 * found["iqo"] * (1 / found["vovn"] + 1 / found["vovp"]) == pytest.approx(go)


def test_output_without_zero_crossing_fails():
    drive_x, drive_out, sweep, _ = output_tables()
    sweep["iho"] = np.abs(sweep["iho"]) + 1e-6
    with pytest.raises(MeasureError, match="cross zero"):
        model.output_parameters(drive_x, drive_out, sweep, 3.36, 2.5, 0.43e-3)


# ------------------------------------------------------------------
# Compensation
# ------------------------------------------------------------------

def test_comp_series_rc_recovered():
    frequency = np.logspace(3, 9, 61)
    admittance = 1 / (1700 + 1 / (2j * math.pi * frequency * 1.9e-12))
    found = model.comp_parameters({"frequency": frequency, "ir": admittance.real,
                                   "ii": admittance.imag})
    assert found["cc"] == pytest.approx(1.9e-12, rel=1e-3)
    assert found["rz"] == pytest.approx(1700, rel=0.01)


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def test_no_point_near_the_frequency_fails():
    table = {"frequency": np.array([1e3, 1e4]), "ira": np.array([1.0, 1.0])}
    with pytest.raises(MeasureError, match="no point near"):
        model.at_frequency(table, 10.0, "ira")


def test_garbled_data_file_fails(tmp_path):
    (tmp_path / "core_inp.dat").write_text(" frequency ira\n 1.0 oops\n")
    with pytest.raises(MeasureError, match="not numeric"):
        model.read(tmp_path, "core_inp.dat", ("frequency", "ira"))


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.read(tmp_path, "comp.dat", ("frequency", "ir", "ii"))


def test_parameter_card_lists_every_parameter(tmp_path):
    names = ("itail", "gm1", "g1dm", "g1cm", "v1", "c1", "af", "vf", "ff", "i2", "gm2", "fm",
             "gx", "vx0", "cx", "vxmax", "vxmin", "vsoft", "glimit", "cc", "rz", "vs0", "iqo",
             "vovn", "vovp", "goo", "cout", "iq", "vout0")
    parameters = {name: 1.0 + index for index, name in enumerate(names)}
    model.write_parameters(tmp_path, parameters, {"SIGNOFF_VDD": "4.5", "SIGNOFF_TEMP": "-40"})
    text = (tmp_path / "parameters.inc").read_text()
    assert ".param vdd = 4.5" in text and ".temp -40" in text
    assert f".model {model.MODEL_NAME} slope_buffer" in text
    for name in names:
        assert f"+ {name:<6} = " in text


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.environment()
