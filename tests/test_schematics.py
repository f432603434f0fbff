# ------------------------------------------------------------------------------
# test_schematics.py  Leaf cell schematics against the device table
# ------------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM_DIR = ROOT / "xschem"
NETLIST_DIR = ROOT / "build" / "xschem"
DRAW = XSCHEM_DIR / "draw_cells.py"
CELLS = ("sb_bias", "sb_core", "sb_output", "sb_comp")
MODELS = {
    "nfet":         "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet":         "sky130_fd_pr__pfet_g5v0d10v5",
    "res_high_po":  "sky130_fd_pr__res_high_po",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TABLE = load("cell_table", XSCHEM_DIR / "cell_table.py")
DRAW_CELLS = load("draw_cells", DRAW)


@pytest.fixture(scope="module")
def pin_maps():
    return DRAW_CELLS.load_pin_maps()


def read_netlist(cell):
    path = NETLIST_DIR / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run `make netlist` first")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

def test_committed_files_match_generator(tmp_path):
    subprocess.run([sys.executable, str(DRAW), "--out", str(tmp_path)], check=True)
    for cell in CELLS:
        for suffix in (".sch", ".sym"):
            name = cell + suffix
            committed = (XSCHEM_DIR / name).read_text()
            assert (tmp_path / name).read_text() == committed, \
                f"xschem/{name} is stale, run `make schematics`"


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "cell_table.py"
    table.write_text((XSCHEM_DIR / "cell_table.py").read_text() +
                     '\nDEVICES["sb_bias"][0] = ("MB1", "nfet", "Q=NB G=NB S=VSS B=VSS", 5, 4, 1, "")\n')

    result = subprocess.run(
        [sys.executable, str(DRAW), "--table", str(table), "--out", str(tmp_path / "out")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "pin Q is not a pin" in result.stderr
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# Built netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_netlist_ports(cell):
    lines = read_netlist(cell)
    ports = " ".join(port for port, _ in TABLE.PORTS[cell])
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckts == [f".subckt {cell} {ports}"]
    assert [line for line in lines if line.lower().startswith(".ends")] == [".ends"]
    for line in lines:
        assert not re.match(r"\.(lib|include|inc|end|control)(\s|$)", line, re.IGNORECASE), line


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_devices(cell, pin_maps):
    lines = read_netlist(cell)
    instances = {line.split()[0]: line.split() for line in lines
                 if line and line[0] not in "*." and len(line.split()) > 1}
    expected = set()

    for name, kind, pin_text, width, length, fingers, _ in TABLE.DEVICES[cell]:
        instance = "X" + name
        expected.add(instance)
        assert instance in instances, f"{cell}: {instance} is not in the netlist"
        tokens = instances[instance]
        pins = dict(item.split("=") for item in pin_text.split())
        count = len(pin_maps[kind])
        assert tokens[1:1 + count] == [pins[pin] for pin in pin_maps[kind]], instance
        assert tokens[1 + count] == MODELS[kind], instance

        values = parameters(tokens[2 + count:])
        assert float(values["W"]) == pytest.approx(width), instance
        assert float(values["L"]) == pytest.approx(length), instance
        if kind in ("nfet", "pfet"):
            assert int(values["nf"]) == fingers, instance
            for area in ("ad", "as", "pd", "ps"):
                assert area in values, f"{instance} has no {area}"
        assert values.get("m", "1") == "1", instance

    for name, net, value, _ in TABLE.WIRE_LOADS[cell]:
        expected.add(name)
        assert instances.get(name, [])[:4] == [name, net, "VSS", value], name

    assert set(instances) == expected, f"{cell}: netlist and table differ in devices"
