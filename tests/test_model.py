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
from bench_files import write_table  # noqa: E402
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
# Output limits
# ------------------------------------------------------------------

def limit_sweeps(k21=14e-3, vt21=0.76, k22=10e-3, vt22=0.98, isc_source=4.5e-3,
                 isc_sink=5e-3, xlow=1.4, vdd=5.0):
    """OUT swept rail to rail with IN at VSS (low) and at VDD (high): each
    bound a pure square law, cut at the current limit, which pulls X down
    on the source side; M22 begins to sink near the top of the high sweep."""
    out = np.round(np.arange(0, vdd + 0.005, 0.01), 6)
    source = k21 * np.maximum(vdd - out - vt21, 0) ** 2
    limited = source > isc_source
    vx = np.where(limited, out + vt21 + math.sqrt(isc_source / k21), vdd)
    source = np.minimum(source, isc_source)
    stray = 2e-3 * np.maximum(out - (vdd - vt21 - 0.05), 0)
    high = {"v-sweep": out, "vx": vx, "iho": source - stray}
    sink = np.minimum(k22 * np.maximum(out - vt22, 0) ** 2, isc_sink)
    low = {"v-sweep": out, "vx": np.full(out.size, xlow), "iho": -sink}
    return low, high


def test_output_limits_known_answer():
    found = model.output_limits(*limit_sweeps(), vdd=5.0)
    assert found["k21"] == pytest.approx(14e-3, rel=1e-6)
    assert found["vt21"] == pytest.approx(0.76, abs=1e-6)
    assert found["k22"] == pytest.approx(10e-3, rel=1e-6)
    assert found["vt22"] == pytest.approx(0.98, abs=1e-6)
    assert found["isc_source"] == pytest.approx(4.5e-3, rel=1e-9)
    assert found["isc_sink"] == pytest.approx(5e-3, rel=1e-9)
    assert found["dxhigh"] == pytest.approx(0.0, abs=1e-9)
    assert found["dxlow"] == pytest.approx(1.4, rel=1e-9)


def test_output_limits_refer_x_to_vdd():
    low, high = limit_sweeps(vdd=4.5)
    high["vx"] = np.where(high["vx"] == 4.5, 4.45, high["vx"])
    found = model.output_limits(low, high, vdd=4.5)
    assert found["dxhigh"] == pytest.approx(0.05, abs=1e-9)


def test_output_limits_with_swapped_sweeps_fail():
    low, high = limit_sweeps()
    with pytest.raises(MeasureError, match="into OUT at VSS"):
        model.output_limits(high, low, vdd=5.0)


def test_output_limits_with_inverted_current_fails():
    low, high = limit_sweeps()
    low["iho"] = -low["iho"]
    with pytest.raises(MeasureError, match="out of OUT at VDD"):
        model.output_limits(low, high, vdd=5.0)


def test_output_limits_sweep_short_of_the_rail_fails():
    low, high = limit_sweeps()
    keep = high["v-sweep"] <= 4.0
    high = {name: values[keep] for name, values in high.items()}
    with pytest.raises(MeasureError, match="from VSS to VDD"):
        model.output_limits(low, high, vdd=5.0)


def test_bound_that_is_no_square_law_fails():
    drive = np.linspace(1.0, 1.5, 20)
    with pytest.raises(MeasureError, match="misses"):
        model.bound_fit(drive, 1e-3 * np.exp(4 * (drive - 1.0)), "M22")


# ------------------------------------------------------------------
# OUT with IN at each rail
# ------------------------------------------------------------------

def write_rails(folder, stem, low, high, vdd=5.0):
    sweep = np.linspace(0, vdd / 2, 51)
    write_table(folder, f"{stem}_low.dat",
                {"v-sweep": -sweep, "vin": vdd / 2 - sweep,
                 "vout": np.maximum(vdd / 2 - sweep, low)})
    write_table(folder, f"{stem}_high.dat",
                {"v-sweep": sweep, "vin": vdd / 2 + sweep,
                 "vout": np.minimum(vdd / 2 + sweep, high)})


def test_rail_outputs_known_answer(tmp_path):
    write_rails(tmp_path, "rails_transistors", 1.322, 3.919)
    found = model.rail_outputs(tmp_path, "rails_transistors", 5.0)
    assert found == pytest.approx((1.322, 3.919), abs=1e-9)


def test_rail_sweep_short_of_the_rail_fails(tmp_path):
    write_rails(tmp_path, "rails_model", 1.322, 3.919, vdd=4.8)
    with pytest.raises(MeasureError, match="mid-supply to 0 V"):
        model.rail_outputs(tmp_path, "rails_model", 5.0)


def test_rail_file_missing_fails(tmp_path):
    write_rails(tmp_path, "rails_model", 1.322, 3.919)
    (tmp_path / "rails_model_high.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.rail_outputs(tmp_path, "rails_model", 5.0)


def test_rail_file_garbled_fails(tmp_path):
    write_rails(tmp_path, "rails_model", 1.322, 3.919)
    (tmp_path / "rails_model_low.dat").write_text(" v-sweep vin vout\n 0 2.5 oops\n")
    with pytest.raises(MeasureError, match="not numeric"):
        model.rail_outputs(tmp_path, "rails_model", 5.0)


def test_clip_error_known_answer():
    error = model.clip_error((1.322, 3.919), (1.351, 3.877))
    assert error == pytest.approx(0.042, abs=1e-9)


def test_clip_error_takes_the_larger_side_in_either_order():
    assert model.clip_error((1.30, 3.90), (1.33, 3.91)) == pytest.approx(0.03, abs=1e-9)
    assert model.clip_error((1.30, 3.90), (1.31, 3.87)) == pytest.approx(0.03, abs=1e-9)


def test_clip_error_is_a_magnitude():
    above = model.clip_error((1.30, 3.90), (1.32, 3.90))
    below = model.clip_error((1.30, 3.90), (1.28, 3.90))
    assert above == pytest.approx(0.02, abs=1e-9) and below == pytest.approx(0.02, abs=1e-9)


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
# Enable and power-down
# ------------------------------------------------------------------

def en_sweep(threshold=0.837, dvdd=1.8, vdd=5.0):
    """EN swept up, EN_H switching from VSS to VDD over 10 mV about the
    threshold."""
    en = np.round(np.arange(0, dvdd + 1e-9, 0.002), 6)
    return {"en": en, "enh": vdd * np.clip((en - threshold) / 0.01 + 0.5, 0, 1)}


def test_switch_level_known_answer():
    sweep = en_sweep()
    assert model.switch_level(sweep["en"], sweep["enh"], 5.0, "EN") == pytest.approx(
        0.837, abs=1e-9)


def test_switch_level_never_switching_fails():
    sweep = en_sweep(threshold=2.5)
    with pytest.raises(MeasureError, match="rises 0"):
        model.switch_level(sweep["en"], sweep["enh"], 5.0, "EN")


def test_switch_level_output_starting_high_fails():
    sweep = en_sweep()
    with pytest.raises(MeasureError, match="start low"):
        model.switch_level(sweep["en"], 5.0 - sweep["enh"], 5.0, "EN")


def test_switch_level_glitch_fails():
    sweep = en_sweep()
    enh = sweep["enh"].copy()
    enh[600:605] = 0.0
    with pytest.raises(MeasureError, match="rises 2 and falls 1"):
        model.switch_level(sweep["en"], enh, 5.0, "EN")


def test_switch_level_sweep_running_down_fails():
    sweep = en_sweep()
    with pytest.raises(MeasureError, match="upwards"):
        model.switch_level(sweep["en"][::-1], sweep["enh"][::-1], 5.0, "EN")


def nb_wake(tau=150e-9, final=1.2, edge=1e-6, rest=None, dvdd=1.8):
    """EN stepped up at edge, NB first order after it with time constant
    tau, or held at rest times its final value for 60 ns and then at its
    final value."""
    time = np.round(np.arange(0, 3e-6 + 1e-12, 0.5e-9), 15)
    en = np.where(time > edge, dvdd, 0.0)
    after = np.maximum(time - edge, 0)
    if rest is None:
        nb = final * (1 - np.exp(-after / tau))
    else:
        nb = np.where(time <= edge, 0.0, np.where(after < 60e-9, rest * final, final))
    return {"time": time, "en": en, "dvdd": np.full(time.size, dvdd), "nb": nb}


def test_wake_constant_of_a_first_order_nb():
    for share in (0.33, 0.5, 0.9):
        assert model.wake_constant(nb_wake(tau=150e-9), share) == pytest.approx(
            150e-9, rel=0.01)


def test_wake_constant_from_the_first_crossing_after_a_rest():
    # NB rests at a fifth of its final value and jumps at 60 ns: a state
    # that reaches a third at 60 ns has a time constant of 60 ns / ln 1.5
    found = model.wake_constant(nb_wake(rest=0.2), 1 / 3)
    assert found == pytest.approx(60e-9 / math.log(1.5), rel=0.02)


def test_wake_constant_with_en_falling_fails():
    wake = nb_wake()
    wake["en"] = 1.8 - wake["en"]
    with pytest.raises(MeasureError, match="EN rises 0"):
        model.wake_constant(wake, 0.33)


def test_wake_constant_nb_still_moving_fails():
    with pytest.raises(MeasureError, match="not settled"):
        model.wake_constant(nb_wake(tau=2e-6), 0.33)


def test_wake_constant_nb_resting_above_the_share_fails():
    with pytest.raises(MeasureError, match="does not rise through"):
        model.wake_constant(nb_wake(rest=0.5), 0.33)


def test_enable_parameters_known_answer():
    found = model.enable_parameters({"idd": np.array([2.4e-10])}, en_sweep(),
                                    nb_wake(tau=150e-9), vdd=5.0, dvdd=1.8)
    assert found["enshare"] == pytest.approx(0.837 / 1.8, abs=1e-9)
    assert found["tauen"] == pytest.approx(150e-9, rel=0.01)
    assert found["ioff"] == pytest.approx(2.4e-10, rel=1e-9)
    assert found["enwidth"] == model.ENABLE_WIDTH
    assert found["dvddmin"] == model.LOGIC_SUPPLY_MIN
    assert found["goff"] == model.OFF_CONDUCTANCE


def test_enable_parameters_negative_off_current_fails():
    with pytest.raises(MeasureError, match="power-down"):
        model.enable_parameters({"idd": np.array([-1e-9])}, en_sweep(), nb_wake(),
                                vdd=5.0, dvdd=1.8)


def test_enable_parameters_running_amplifier_fails():
    with pytest.raises(MeasureError, match="power-down"):
        model.enable_parameters({"idd": np.array([0.6e-3])}, en_sweep(), nb_wake(),
                                vdd=5.0, dvdd=1.8)


def test_wake_error_known_answer():
    assert model.wake_error(0.2186, 0.2290) == pytest.approx(0.0104 / 0.2186, rel=1e-9)


def test_wake_error_is_relative_to_the_transistors_in_either_order():
    assert model.wake_error(0.20, 0.25) == pytest.approx(0.25, rel=1e-9)
    assert model.wake_error(0.25, 0.20) == pytest.approx(0.20, rel=1e-9)


def test_wake_error_without_transistor_time_fails():
    for transistors in (0.0, -0.2, float("nan")):
        with pytest.raises(MeasureError, match="wake-up times"):
            model.wake_error(transistors, 0.2)
    with pytest.raises(MeasureError, match="wake-up times"):
        model.wake_error(0.2, float("nan"))


def wake_table(off=20e-6, idd_off=2e-9):
    """EN high, low at 10 us for off, high again; the VDD current 0.6 mA
    while on and idd_off while off, each edge of it 10 ns after EN's."""
    time = np.round(np.arange(0, 10e-6 + off + 5e-6 + 1e-12, 5e-9), 15)
    low = (time > 10e-6) & (time < 10e-6 + off)
    off_time = (time > 10.01e-6) & (time < 10.01e-6 + off)
    return {"time": time, "en": np.where(low, 0.0, 1.8), "dvdd": np.full(time.size, 1.8),
            "idd": np.where(off_time, idd_off, 0.6e-3)}


def test_off_current_known_answer():
    assert model.off_current(wake_table(), "wake.dat") == pytest.approx(2e-9, rel=1e-6)


def test_off_current_window_longer_than_the_power_down_fails():
    with pytest.raises(MeasureError, match="shorter than"):
        model.off_current(wake_table(off=2e-6), "wake.dat")


def test_off_current_without_a_power_down_fails():
    table = wake_table()
    table["en"] = np.full(table["time"].size, 1.8)
    with pytest.raises(MeasureError, match="falls 0"):
        model.off_current(table, "wake.dat")


# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

def model_instances(folder):
    """Node lists of the Verilog-A model in the decks of a folder."""
    found = []
    for deck in sorted(folder.glob("*.sp")):
        for line in deck.read_text().splitlines():
            fields = line.split()
            if fields and fields[-1] == model.MODEL_NAME:
                found.append((deck.name, fields[1:-1]))
    return found


def test_model_ports_follow_the_top_level():
    top = next(line.split()[2:] for line in
               (ROOT / "spice" / "slope_buffer.spice").read_text().splitlines()
               if line.startswith(".subckt slope_buffer "))
    text = (ROOT / "veriloga" / "slope_buffer.va").read_text()
    ports = text.split("module slope_buffer(", 1)[1].split(")", 1)[0]
    assert [port.strip() for port in ports.split(",")] == top


def test_model_decks_give_every_port():
    instances = model_instances(ROOT / "benches" / "model")
    names = {name for name, _ in instances}
    assert {"loop_model.sp", "rails_model.sp", "wake_model.sp"} <= names
    for name, nodes in instances:
        assert len(nodes) == 7, name
        assert nodes[2] == "DVDD" and nodes[3] in ("DVDD", "EN"), name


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
             "gx", "vx0", "cx", "dxhigh", "dxlow", "vsoft", "glimit", "cc", "rz", "vs0", "iqo",
             "vovn", "vovp", "goo", "cout", "iq", "vout0", "k21", "vt21", "k22", "vt22",
             "isc_source", "isc_sink", "enshare", "dvddmin", "enwidth", "tauen", "ioff", "goff")
    parameters = {name: 1.0 + index for index, name in enumerate(names)}
    model.write_parameters(tmp_path, parameters,
                           {"SIGNOFF_VDD": "4.5", "SIGNOFF_TEMP": "-40", "SIGNOFF_DVDD": "1.62"})
    text = (tmp_path / "parameters.inc").read_text()
    assert ".param vdd = 4.5" in text and ".temp -40" in text
    assert ".param dvdd = 1.62" in text
    assert f".model {model.MODEL_NAME} slope_buffer" in text
    for name in names:
        assert f"+ {name:<10} = " in text


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.environment()


def test_missing_logic_supply_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    with pytest.raises(MeasureError, match="not set: SIGNOFF_DVDD$"):
        model.environment()
