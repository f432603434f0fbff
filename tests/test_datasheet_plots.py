# ------------------------------------------------------------------
# test_datasheet_plots.py   checks of the datasheet plot tool
# ------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet_plots as plots  # noqa: E402
import datasheet_runs as runs    # noqa: E402
from bench_files import write_table  # noqa: E402

CMRR   = [80.0 + 2 * seed for seed in range(runs.SAMPLES)]
OFFSET = [(-1) ** seed * 0.5 * (seed % 5) for seed in range(runs.SAMPLES)]


# ------------------------------------------------------------------
# A run tree
# ------------------------------------------------------------------

def write_post(folder, **figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n"
                                             for name, value in figures.items()))


def write_values(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def steps(low, high):
    time = np.arange(4001) * 2e-9
    vin = np.where((time > 2e-6) & (time < 5e-6), high, low)
    vout = np.convolve(vin, np.ones(20) / 20, mode="full")[:time.size]
    vout[:20] = low
    return {"time": time, "vin": vin, "vout": vout}


@pytest.fixture
def tree(tmp_path):
    work = tmp_path / "datasheet"
    frequency = np.logspace(0, 9, 361)

    for corner in plots.CORNERS:
        folder = work / "loop" / "spec" / "loop" / corner
        response = 2000 / ((1 + 1j * frequency / 2e3) * (1 + 1j * frequency / 30e6))
        write_table(folder, "loop.dat", {"frequency": frequency, "lgmag": np.abs(response),
                                          "lgph": np.unwrap(np.angle(response))})
        write_post(folder, gain_db=66.0, gbw_mhz=5.0, pm_deg=80.0, gm_db=12.0)

    for number, load in enumerate(runs.LOADS):
        folder = work / "loadcap" / "spec" / "loadcap" / f"tt_cload_{load}"
        write_post(folder, gain_db=66.0, gbw_mhz=5.0, pm_deg=90.0 - number, gm_db=12.0)
        (folder / "cload.txt").write_text(f"cload {plots.si_value(load):.6E}\n")

    folder = work / "slew" / "spec" / "slew" / "tt"
    write_table(folder, "small.dat", steps(2.45, 2.55))
    write_table(folder, "large.dat", steps(1.5, 3.5))
    write_post(folder, rise_ns=68.0, fall_ns=67.0, overshoot_pct=0.2, slew_up_v_us=10.4,
               slew_down_v_us=7.96)

    for seed in range(runs.SAMPLES):
        write_post(work / "mismatch" / "spec" / "cmrr" / f"tt_sample_{seed + 1}",
                   cmrr_db=CMRR[seed], cmrr_over_90db=int(CMRR[seed] >= 90))
        write_post(work / "mismatch" / "spec" / "offset" / f"tt_sample_{seed + 1}",
                   vos_mv=OFFSET[seed])
    write_values(work / "mismatch", ['offset_3sigma,"tt, 3sigma of 50 samples",-4.5,mV,configured',
                                     'offset_3sigma,"tt, 3sigma of 50 samples",4.4,mV,configured'])

    write_values(work / "supply_vdd", [f"quiescent,tt vdd={vdd},{0.3 + 0.02 * float(vdd):.4f},mA,configured"
                                       for vdd in runs.SUPPLIES])
    write_values(work / "supply_temp", [f"quiescent,tt temp={temp},{0.43 + 0.001 * float(temp):.4f},mA,configured"
                                        for temp in runs.TEMPERATURES])

    folder = work / "psrr" / "spec" / "psrr" / "tt"
    write_table(folder, "psrr_vdd.dat", {"frequency": frequency, "gain": 1e-3 * (1 + frequency / 1e3)})
    write_table(folder, "psrr_vss.dat", {"frequency": frequency, "gain": 1e-5 * (1 + frequency / 1e4)})
    write_post(folder, vdd_1khz_db=54.0, vdd_100khz_db=20.0, vss_1khz_db=100.0, vss_100khz_db=60.0)

    folder = work / "noise" / "spec" / "noise" / "tt"
    write_table(folder, "noise.dat", {"frequency": frequency, "onoise": 3e-8 + 0 * frequency,
                                       "inoise": 3e-8 * np.sqrt(1 + 1e4 / frequency)})
    write_post(folder, en_1khz_nv=99.5, en_100khz_nv=30.1, vn_rms_uv=30.2)

    manifest = {"commit": "0123456789abcdef", "started": "2026-12-25 10:00",
                "finished": "2026-12-25 10:20", "config": runs.CONFIG,
                "runs": [{"folder": folder, "command": ["signoff", "sim", runs.CONFIG], "exit": 0,
                          "seconds": 10} for folder, *_ in runs.RUNS]}
    (work / "runs.json").write_text(json.dumps(manifest))
    return tmp_path, work


def make(tree):
    tmp_path, work = tree
    record = tmp_path / "record.rst"
    code = plots.main(["--work", str(work), "--images", str(tmp_path / "img"),
                       "--record", str(record), "--summary", str(tmp_path / "summary.rst")])
    return code, record.read_text() if record.exists() else ""


def cells(text, first):
    """Cells of the list-table row that begins with first."""
    block = text.split(f"   * - {first}\n", 1)[1].split("   * - ", 1)[0]
    return [line[6:].strip() for line in block.splitlines() if line.startswith("     -")]


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_record_figures(tree):
    code, text = make(tree)
    assert code == 0
    assert "commit 0123456" in text
    assert cells(text, "20") == ["82.0", "12.00", "5"]
    assert cells(text, "Slew rate down, large step") == ["7.96", "V/us"]
    assert cells(text, "CMRR, median seed") == [f"{(CMRR[24] + CMRR[25]) / 2:.1f}", "dB"]
    assert cells(text, "Share of seeds at 90 dB or more") == ["0.90", ""]
    assert cells(text, "Offset, mean") == [f"{np.mean(OFFSET):.3f}", "mV"]
    assert cells(text, "Offset, standard deviation") == [f"{np.std(OFFSET, ddof=1):.3f}", "mV"]
    assert cells(text, "Offset, mean less and plus 3 sigma") == ["-4.500 and 4.400", "mV"]
    assert cells(text, "4.5") == ["0.3900"]
    assert cells(text, "-40") == ["0.3900"]


def test_summary_figures(tree):
    code, _ = make(tree)
    text = (tree[0] / "summary.rst").read_text()
    assert code == 0
    assert cells(text, "Phase margin").pop(0) == "load 1 pF || 1 kOhm"
    assert "   * - Phase margin\n     - load 1 nF || 1 kOhm\n     - 72.0" in text
    assert cells(text, "Slew rate, rising")[1:3] == ["10.40", "V/us"]
    assert cells(text, "Input offset, standard deviation")[1] == f"{np.std(OFFSET, ddof=1):.2f}"


def test_plot_sizes(tree):
    code, _ = make(tree)
    assert code == 0
    images = sorted((tree[0] / "img").glob("ds_*.png"))
    assert len(images) == 10
    for image in images:
        height, width = plt_shape(image)
        assert (width, height) == (640, 420)


def plt_shape(path):
    import matplotlib.image
    return matplotlib.image.imread(path).shape[:2]


# ------------------------------------------------------------------
# Missing or garbled runs
# ------------------------------------------------------------------

def damage_failed_run(work):
    manifest = json.loads((work / "runs.json").read_text())
    manifest["runs"][2]["exit"] = 1
    (work / "runs.json").write_text(json.dumps(manifest))


@pytest.mark.parametrize("damage", [
    lambda work: (work / "runs.json").unlink(),
    damage_failed_run,
    lambda work: (work / "noise" / "spec" / "noise" / "tt" / "noise.dat").unlink(),
    lambda work: (work / "slew" / "spec" / "slew" / "tt" / "post.log").write_text("rise_ns = 68\n"),
    lambda work: (work / "psrr" / "spec" / "psrr" / "tt" / "post.log").write_text(
        "vdd_1khz_db = 54\nwarning: no figure\n"),
    lambda work: (work / "loadcap" / "spec" / "loadcap" / "tt_cload_1n" / "cload.txt").write_text("cload x\n"),
    lambda work: (work / "mismatch" / "spec" / "offset" / "tt_sample_7" / "post.log").unlink(),
    lambda work: write_values(work / "supply_temp", ["quiescent,tt temp=27,0.43,mA,configured"]),
    lambda work: write_table(work / "loop" / "spec" / "loop" / "ff_hot", "loop.dat",
                             {"frequency": [1, 2, 3], "lgmag": [1, float("nan"), 1], "lgph": [0, 0, 0]}),
])
def test_broken_runs_fail(tree, damage):
    damage(tree[1])
    code, text = make(tree)
    assert code == 2 and not text
