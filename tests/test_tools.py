# ------------------------------------------------------------------
# test_tools.py   checks of the report tools
# ------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings
import optable
import plots
import project_copy
import rst

# ------------------------------------------------------------------
# optable
# ------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

CELLS = f"""\
.subckt sb_pair VDD VSS INP INN OUT
XM1 OUT INP VSS VSS {NFET} W=4 L=1 nf=1
XM2 OUT INN VDD VDD {PFET}
+ W={{2*w}} L=1 nf=2
XR1 OUT VSS VSS sky130_fd_pr__res_high_po W=1.41 L=10
.ends
"""

TOP = """\
.subckt slope_buffer VDD VSS DVDD EN INP INN OUT
xcore VDD VSS INP INN OUT sb_pair
.ends
.end
"""

SAMPLE = {
    "vgs":   ("9.180000e-01", "1.258000e+00"),
    "vds":   ("2.160000e+00", "1.258000e+00"),
    "vdsat": ("1.210000e-01", "2.210000e-01"),
    "id":    ("1.027000e-05", "5.430000e-06"),
    "gm":    ("1.234000e-04", "4.292000e-05"),
    "gds":   ("6.170000e-08", "1.083000e-07"),
}


@pytest.fixture
def devices(tmp_path):
    cells = tmp_path / "cells.spice"
    top = tmp_path / "top.spice"
    cells.write_text(CELLS)
    top.write_text(TOP)
    found, _ = optable.read_netlists(optable.unique_paths([str(cells), str(top), str(top)]))
    optable.check_top(found, str(top))
    return optable.find_devices(found)


def ngspice_output(devices, skip=None):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1",
             "isup = 4.590120e-04",
             "vout = 2.499925e+00"]
    for index, device in enumerate(devices):
        for quantity, numbers in SAMPLE.items():
            vector = device.vector(quantity)
            if vector != skip:
                lines.append(f"{vector} = {numbers[index]}")
    return "\n".join(lines) + "\n"


def test_hierarchy(devices):
    assert [(device.path, device.polarity) for device in devices] == [("xcore.xm1", "n"), ("xcore.xm2", "p")]
    assert devices[0].vector("gm") == f"@m.xa.xcore.xm1.m{NFET}[gm]"


def test_value_lands_in_column(devices):
    values = optable.parse_values(ngspice_output(devices))
    rows = optable.device_rows(devices, values)
    titles = [title for title, _ in optable.COLUMNS]
    first = dict(zip(titles, rows[0]))
    assert first["Device"] == "xcore.xm1"
    assert first["gm (uS)"] == "123.40"
    assert first["Id/Isd (uA)"] == "10.27"
    assert first["gm*ro"] == "2000.0"
    assert dict(zip(titles, rows[1]))["Vgs/Vsg (V)"] == "1.258"


def test_zero_current_has_no_ratios(devices):
    output = ngspice_output(devices).replace("1.027000e-05", "0.000000e+00")
    rows = optable.device_rows(devices, optable.parse_values(output))
    titles = [title for title, _ in optable.COLUMNS]
    first, second = (dict(zip(titles, row)) for row in rows)
    assert first["Id/Isd (uA)"] == "0.00" and first["gm/Id (1/V)"] == "-" and first["gm*ro"] == "-"
    assert second["gm*ro"] != "-"


def test_report_lines(devices):
    values = optable.parse_values(ngspice_output(devices))
    text = optable.report("ss_cold", devices, values, "python3 tools/optable.py --corner ss_cold")
    lines = text.splitlines()
    assert lines[0].startswith("Corner ss_cold")
    assert "4.5 V" in lines[0] and "-40 C" in lines[0] and "0.459 mA" in lines[0] and "2.4999 V" in lines[0]
    assert lines[-1] == "Made with `python3 tools/optable.py --corner ss_cold`."


def test_missing_value_fails(devices):
    output = ngspice_output(devices, skip=devices[1].vector("gds"))
    values = optable.parse_values(output)
    with pytest.raises(optable.OptableError, match="gds"):
        optable.device_rows(devices, values)


def test_unreadable_value_fails(devices):
    output = ngspice_output(devices).replace("1.234000e-04", "nan")
    with pytest.raises(optable.OptableError):
        optable.device_rows(devices, optable.parse_values(output))


def test_undefined_cell_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    cells, _ = optable.read_netlists([str(top)])
    with pytest.raises(optable.OptableError, match="sb_pair"):
        optable.find_devices(cells)


def test_missing_netlist_exits_nonzero(tmp_path):
    missing = str(tmp_path / "nokit.spice")
    assert optable.main(["--corner", "tt", "--netlist", missing, "--top", missing]) != 0


# ------------------------------------------------------------------
# plots
# ------------------------------------------------------------------

def write_table(path, names, rows):
    path.write_text(" " + " ".join(names) + "\n"
                    + "".join(" " + " ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_plot_missing_column(tmp_path):
    data = tmp_path / "step.dat"
    write_table(data, ["time", "vin"], [[0, 2.0], [1e-6, 3.0]])
    code = plots.main(["step", "--data", str(data), "--out", str(tmp_path / "step.png"), "--title", "step"])
    assert code == 2
    assert not (tmp_path / "step.png").exists()


def test_plot_missing_file(tmp_path):
    code = plots.main(["startup", "--data", str(tmp_path / "startup.dat"),
                       "--out", str(tmp_path / "startup.png"), "--title", "startup"])
    assert code == 2


def test_bode_margin(tmp_path):
    frequency = np.logspace(0, 9, 91)
    s = 2j * np.pi * frequency
    loop = 1e4 / ((1 + s / (2 * np.pi * 300)) * (1 + s / (2 * np.pi * 8e6)))
    gain_db = 20 * np.log10(np.abs(loop))
    unity, phase = plots.unity_crossing(frequency, gain_db, np.degrees(np.angle(loop)))
    assert unity == pytest.approx(2.83e6, rel=0.03)
    assert 180 + phase == pytest.approx(70.5, abs=1)

    data = tmp_path / "loop.dat"
    write_table(data, ["frequency", "lgmag", "lgph"], zip(frequency, np.abs(loop), np.angle(loop)))
    image = tmp_path / "bode.png"
    assert plots.main(["bode", "--data", str(data), "--out", str(image), "--title", "bode"]) == 0
    assert 0 < image.stat().st_size < 100_000


# ------------------------------------------------------------------
# crossings record
# ------------------------------------------------------------------

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain | at least 60 | 58.5 | dB | ff_hot_4v5 | 58.5 | 58.5 | missed |
| Largest \\|OUT - IN\\| | at most 10 | 1.43 | mV | sf_cold | 1.43 | 1.43 | met |
"""


def test_crossings_table_rows_and_escaped_bars(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(path)
    assert [row["Status"] for row in rows] == ["missed", "met"]
    assert rows[0]["Worst"] == "58.5" and rows[0]["Where"] == "ff_hot_4v5"
    assert rows[1]["Row"] == "Largest |OUT - IN|"


def test_crossings_record_lists_misses(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(path)
    corners = {"ff_hot_4v5": {"process": "ff", "vdd": 4.5, "temp": 85,
                              "res": "low", "cap": "low"}}
    runs = [("ff_hot_4v5", ["signoff", "sim"], 0, rows, ["extracted"])]
    misses, failed = crossings.write_record(tmp_path / "x.rst", runs, corners, "now")
    assert [row["Row"] for _, row in misses] == ["Open-loop DC gain"] and not failed

    rows[1]["Status"] = "not measured"
    misses, failed = crossings.write_record(tmp_path / "x.rst", runs, corners, "now")
    assert [row["Row"] for _, row in failed] == ["Largest |OUT - IN|"]
    text = (tmp_path / "x.rst").read_text()
    assert "ff_hot_4v5: Open-loop DC gain, 58.5 dB (missed" in text
    assert crossings.corner_words(corners, "ff_hot_4v5") == "ff, 4.5 V, 85 C, R low, C low"
    corners["ff_hot_4v5"]["params"] = {"dvdd": 1.98}
    assert crossings.corner_words(corners, "ff_hot_4v5") == \
        "ff, 4.5 V, 85 C, DVDD 1.98 V, R low, C low"


@pytest.mark.parametrize("text", ["", "no table here\n",
                                  TABLE.replace("| Status |", "| State |"),
                                  TABLE + "| a | b |\n"])
def test_crossings_table_garbled_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(crossings.RecordError):
        crossings.read_table(path)


def test_crossings_table_unparsed_line_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "Open-loop gain at least 60\n")
    with pytest.raises(crossings.RecordError, match="not a table line"):
        crossings.read_table(path)
    path.write_text(TABLE.replace("|---|", "|-x-|", 1))
    with pytest.raises(crossings.RecordError, match="not a rule"):
        crossings.read_table(path)


def test_crossings_table_missing_fails(tmp_path):
    with pytest.raises(crossings.RecordError):
        crossings.read_table(tmp_path / "absent.md")
    with pytest.raises(crossings.RecordError):
        crossings.corner_words({}, "no_such_corner")


def write_supply_runs(folder, nominal, values):
    (folder / "ff_hot").mkdir(parents=True)
    (folder / "ff_hot" / "post.log").write_text(f"iq_ma = {nominal}\n")
    for number, value in enumerate(values, 1):
        run_folder = folder / f"ff_hot_sample_{number}"
        run_folder.mkdir()
        (run_folder / "post.log").write_text(f"iq_ma = {value}\n")


@pytest.mark.parametrize("values", [[0.70, 0.90, 0.80], [0.90, 0.80, 0.70]])
def test_crossings_supply_seeds(tmp_path, values):
    write_supply_runs(tmp_path, 0.85, values)
    nominal, found = crossings.supply_samples(tmp_path, "ff_hot", 3)
    summary = crossings.supply_summary(found)
    assert nominal == 0.85 and found == values
    assert summary["least"] == 0.70 and summary["greatest"] == 0.90
    assert summary["mean"] == pytest.approx(0.80)
    assert summary["sigma"] == pytest.approx(0.10)

    supply = [("ff_hot", nominal, summary)]
    crossings.write_record(tmp_path / "x.rst", [], {}, "now", supply)
    text = (tmp_path / "x.rst").read_text()
    assert "- 0.85\n     - 0.7\n     - 0.8\n     - 0.9\n" in text


@pytest.mark.parametrize("damage", ["missing seed", "garbled", "no nominal", "two lines"])
def test_crossings_supply_seeds_broken_fails(tmp_path, damage):
    write_supply_runs(tmp_path, 0.85, [0.7, 0.9, 0.8])
    if damage == "missing seed":
        shutil.rmtree(tmp_path / "ff_hot_sample_2")
    elif damage == "garbled":
        (tmp_path / "ff_hot_sample_2" / "post.log").write_text("iq_ma = 0.8x\n")
    elif damage == "no nominal":
        (tmp_path / "ff_hot" / "post.log").unlink()
    elif damage == "two lines":
        (tmp_path / "ff_hot_sample_3" / "post.log").write_text("iq_ma = 0.8\niq_ma = 0.9\n")
    with pytest.raises(crossings.RecordError):
        crossings.supply_samples(tmp_path, "ff_hot", 3)
    if damage == "missing seed":
        with pytest.raises(crossings.RecordError, match="2 supply samples"):
            crossings.supply_samples(tmp_path, "ff_hot", 3)


# ------------------------------------------------------------------
# reST pieces
# ------------------------------------------------------------------

def test_list_table_rows_in_order_and_widths():
    lines = rst.list_table(["A", "B"], [[1, "x"], [2, "y"]], widths=(30, 70))
    assert lines == [".. list-table::", "   :header-rows: 1", "   :widths: 30 70", "",
                     "   * - A", "     - B", "   * - 1", "     - x", "   * - 2", "     - y", ""]
    assert ":widths:" not in "\n".join(rst.list_table(["A"], [[1]]))
    assert rst.section("1. Runs") == ["1. Runs", "-------", ""]



def wake_rows(rise=True):
    time = np.linspace(0, 10e-6, 1001)
    en = np.where((time > 2e-6) & ((time < 5e-6) | (not rise)), 0.0, 1.8)
    return [[t, e, 0.4e-3 * (e > 0.9), 2.75, 2.75 - 0.25 * (e < 0.9)]
            for t, e in zip(time, en)]


def test_plot_wake(tmp_path):
    data = tmp_path / "enable.dat"
    write_table(data, ["time", "en", "idd", "vin", "vout"], wake_rows())
    code = plots.main(["wake", "--data", str(data), "--out", str(tmp_path / "wake.png"),
                       "--title", "wake"])
    assert code == 0 and (tmp_path / "wake.png").stat().st_size > 0


def test_plot_wake_without_rise_fails(tmp_path):
    data = tmp_path / "enable.dat"
    write_table(data, ["time", "en", "idd", "vin", "vout"], wake_rows(rise=False))
    code = plots.main(["wake", "--data", str(data), "--out", str(tmp_path / "wake.png"),
                       "--title", "wake"])
    assert code == 2 and not (tmp_path / "wake.png").exists()


# ------------------------------------------------------------------
# project_copy
# ------------------------------------------------------------------

def test_committed_head_refuses_changed_sources(tmp_path, monkeypatch):
    def git(*args):
        subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True)

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "record.rst").write_text("old\n")
    (tmp_path / "bench.sp").write_text("old\n")
    git("init", "-q")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-qm", "first")
    monkeypatch.setattr(project_copy, "ROOT", tmp_path)

    (tmp_path / "doc" / "record.rst").write_text("new\n")
    assert len(project_copy.committed_head()) >= 7
    (tmp_path / "bench.sp").write_text("new\n")
    with pytest.raises(SystemExit, match="bench.sp"):
        project_copy.committed_head()
