# ------------------------------------------------------------------------------
# test_schematics.py  Leaf cell netlists and schematic notes
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM_DIR = ROOT / "xschem"
NETLIST_DIR = ROOT / "build" / "xschem"
CELLS = ("sb_bias", "sb_core", "sb_output", "sb_comp")

# ------------------------------------------------------------------------------
# Expected cells
# ------------------------------------------------------------------------------

PORTS = {
    "sb_bias":   "VDD VSS DVDD EN NB PB EN_H ENB_H",
    "sb_core":   "VDD VSS INP INN NB N1A X",
    "sb_output": "VDD VSS X OUT NB EN_H ENB_H",
    "sb_comp":   "X N1A VSS",
}

MODELS = {
    "nfet":         "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet":         "sky130_fd_pr__pfet_g5v0d10v5",
    "res_high_po":  "sky130_fd_pr__res_high_po",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}

# Nets in netlist order: D G S B for MOS, M P B for res_high_po, c0 c1 for the
# MIM capacitor. Sizes in um; the resistor and capacitor take no nf.
DEVICES = {
    "sb_bias": [
        # name   kind            nets                 W     L    nf
        ("MB1",  "nfet",         "NB NB VSS VSS",     5,    4,   1),
        ("MB2A", "nfet",         "PB NB RS VSS",      5,    4,   1),
        ("MB2B", "nfet",         "PB NB RS VSS",      5,    4,   1),
        ("MB2C", "nfet",         "PB NB RS VSS",      5,    4,   1),
        ("MB2D", "nfet",         "PB NB RS VSS",      5,    4,   1),
        ("RB",   "res_high_po",  "RS VSS VSS",        1.41, 68,  None),
        ("MB3",  "pfet",         "NB PB NS3 VDD",     16,   4,   1),
        ("MB4",  "pfet",         "PB PB NS4 VDD",     16,   4,   1),
        ("MS1",  "nfet",         "PB SU VSS VSS",     1,    1,   1),
        ("MS2A", "pfet",         "SU NB P1 VDD",      0.42, 20,  1),
        ("MS2B", "pfet",         "P1 NB P2 VDD",      0.42, 20,  1),
        ("MS2C", "pfet",         "P2 NB P3 VDD",      0.42, 20,  1),
        ("MS3",  "nfet",         "SU NB VSS VSS",     5,    4,   1),
        ("MI1P", "pfet",         "ENB_L EN DVDD DVDD", 2,   0.5, 1),
        ("MI1N", "nfet",         "ENB_L EN VSS VSS",  1,    0.5, 1),
        ("MI2P", "pfet",         "EN_L ENB_L DVDD DVDD", 2, 0.5, 1),
        ("MI2N", "nfet",         "EN_L ENB_L VSS VSS", 1,   0.5, 1),
        ("ML1N", "nfet",         "ENB_H EN_L VSS VSS", 4,   0.5, 1),
        ("ML2N", "nfet",         "EN_H ENB_L VSS VSS", 4,   0.5, 1),
        ("ML1P", "pfet",         "ENB_H EN_H VDD VDD", 1,   1,   1),
        ("ML2P", "pfet",         "EN_H ENB_H VDD VDD", 0.42, 2,  1),
        ("MLD1", "nfet",         "EN_H ENB_H PD VSS", 0.42, 20,  1),
        ("MLD2", "nfet",         "PD VDD VSS VSS",    0.42, 20,  1),
        ("MC1",  "pfet",         "VDD ENB_H VDD VDD", 4,    4,   1),
        ("MC2",  "nfet",         "VSS EN_H VSS VSS",  4,    4,   1),
        ("MD1",  "nfet",         "NB ENB_H VSS VSS",  1,    0.5, 1),
        ("MD2",  "pfet",         "PB EN_H VDD VDD",   0.42, 4,   1),
        ("MD3",  "pfet",         "NS3 ENB_H VDD VDD", 20,   0.5, 1),
        ("MD6",  "pfet",         "NS4 VSS VDD VDD",   20,   0.5, 1),
        ("MD4",  "pfet",         "P3 ENB_H VDD VDD",  0.42, 0.5, 1),
        ("MD5",  "nfet",         "SU ENB_H VSS VSS",  0.42, 0.5, 1),
    ],
    "sb_core": [
        ("M1",   "nfet",         "N1A INP TAIL TAIL", 10,   4,   2),
        ("M2",   "nfet",         "N1B INN TAIL TAIL", 10,   4,   2),
        ("M16",  "nfet",         "TAIL NB VSS VSS",   10,   4,   2),
        ("M3",   "pfet",         "N1A N1A VDD VDD",   32,   6,   20),
        ("M4",   "pfet",         "N1B N1B VDD VDD",   32,   6,   20),
        ("M5",   "pfet",         "N1B N1A VDD VDD",   28.8, 6,   18),
        ("M6",   "pfet",         "N1A N1B VDD VDD",   28.8, 6,   18),
        ("M7",   "nfet",         "VDD N1A FA FA",     16,   0.5, 4),
        ("M8",   "nfet",         "VDD N1B FB FB",     16,   0.5, 4),
        ("M9",   "nfet",         "FA NB VSS VSS",     10,   4,   2),
        ("M10",  "nfet",         "FB NB VSS VSS",     10,   4,   2),
        ("M11",  "nfet",         "XM FB T2 VSS",      20,   2,   2),
        ("M12",  "nfet",         "X FA T2 VSS",       20,   2,   2),
        ("M13",  "pfet",         "XM XM VDD VDD",     12,   1.2, 4),
        ("M14",  "pfet",         "X XM VDD VDD",      12,   1.2, 4),
        ("M15",  "nfet",         "T2 NB VSS VSS",     20,   4,   4),
    ],
    "sb_output": [
        ("M18",  "nfet",         "VDD XG SM SM",      14,   0.5, 2),
        ("M19",  "pfet",         "GP GP SM SM",       70,   1,   2),
        ("M20",  "nfet",         "GP NB VSS VSS",     20,   4,   4),
        ("M21",  "nfet",         "VDD XG OUT OUT",    98,   0.5, 14),
        ("M22",  "pfet",         "VSS GP OUT OUT",    490,  1,   14),
        ("CF",   "cap_mim_m3_1", "GP SM",             31,   31,  None),
        ("M23",  "nfet",         "SD XG OUT OUT",     1,    0.5, 1),
        ("M24",  "pfet",         "SD SD VDD VDD",     20,   1,   2),
        ("M25",  "pfet",         "C SD VDD VDD",      20,   1,   2),
        ("RL1",  "res_high_po",  "VSS C VSS",         0.69, 50,  None),
        ("M26",  "nfet",         "X C VSS VSS",       40,   0.5, 4),
        ("M27",  "pfet",         "SN GP OUT OUT",     5,    1,   1),
        ("M28",  "nfet",         "SN SN VSS VSS",     20,   1,   2),
        ("M29",  "nfet",         "E SN VSS VSS",      20,   1,   2),
        ("RL2",  "res_high_po",  "E VDD VSS",         0.69, 50,  None),
        ("M30",  "pfet",         "GP E VDD VDD",      8,    0.5, 1),
        ("M31",  "nfet",         "X EN_H XG VSS",     4,    0.5, 1),
        ("M32",  "pfet",         "X ENB_H XG VDD",    8,    0.5, 1),
        ("M33",  "nfet",         "XG ENB_H VSS VSS",  1,    0.5, 1),
        ("M34",  "pfet",         "GP EN_H VDD VDD",   1,    0.5, 1),
        ("M35",  "pfet",         "SM EN_H VDD VDD",   1,    0.5, 1),
    ],
    "sb_comp": [
        ("CC1",  "cap_mim_m3_1", "N1A RZ",            14.4,  14.4,  None),
        ("CC2",  "cap_mim_m3_1", "N1A RZ",            14.4,  14.4,  None),
        ("CC3",  "cap_mim_m3_1", "N1A RZ",            14.4,  14.4,  None),
        ("CC4",  "cap_mim_m3_1", "N1A RZ",            14.4,  14.4,  None),
        ("RZ",   "res_high_po",  "RZ X VSS",          1.41, 8,   None),
    ],
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

PIN_SYMBOLS = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym"}
TEXT_RECORD = re.compile(r"T \{((?:[^{}\\]|\\.)*)\} (-?[\d.]+) (-?[\d.]+) \d \d [\d.]+ [\d.]+ \{[^{}]*\}\n")
INSTANCE_RECORD = re.compile(r"^C \{([^}]+)\} (-?[\d.]+) (-?[\d.]+) \d \d \{(.*?)\}$",
                             re.MULTILINE | re.DOTALL)
REASON = re.compile(r"^(\w+): (\S.*)$", re.DOTALL)


class SchematicError(Exception):
    pass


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


def symbol_ports(path):
    """Pin names of a symbol, in file order, which is the subcircuit order."""
    return re.findall(r"^B 5 [-\d. ]+\{name=(\S+) dir=", path.read_text(), re.MULTILINE)


def schematic_notes(text):
    """Device names and the note texts of a schematic, from its C and T records."""
    devices = []
    for symbol, _, _, properties in INSTANCE_RECORD.findall(text):
        if symbol in PIN_SYMBOLS:
            continue
        name = re.search(r"(?:^|\s)name=(\S+)", properties)
        if name is None:
            raise SchematicError(f"instance of {symbol} has no name")
        devices.append(name.group(1))

    notes = [match.group(1).replace("\\", "") for match in TEXT_RECORD.finditer(text)]
    if text.count("\nT {") != len(notes):
        raise SchematicError("a T record could not be read")
    return devices, notes


def reasons(text):
    """Note text for each device; a note names its device before a colon."""
    devices, notes = schematic_notes(text)
    found = {}
    for note in notes:
        match = REASON.match(note)
        if match and match.group(1) in devices:
            found.setdefault(match.group(1), []).append(" ".join(match.group(2).split()))
    missing = [device for device in devices if device not in found]
    if missing:
        raise SchematicError(f"no reason text for {' '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Readers on known input
# ------------------------------------------------------------------------------

SAMPLE = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample} 0 -100 0 0 0.6 0.6 {}
T {M1: input pair,
shared p-well} 40 0 0 0 0.25 0.25 {layer=4}
T {CW_A: estimated wire load} 40 100 0 0 0.25 0.25 {layer=4}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M1 W=10 L=4 nf=2 mult=1}
C {devices/capa.sym} 100 100 0 0 {name=CW_A value=20f m=1}
"""


def test_reasons_known_answer():
    found = reasons(SAMPLE)
    assert found == {"M1": ["input pair, shared p-well"], "CW_A": ["estimated wire load"]}


def test_reasons_missing_note_fails():
    text = SAMPLE.replace("T {CW_A: estimated wire load} 40 100 0 0 0.25 0.25 {layer=4}\n", "")
    with pytest.raises(SchematicError, match="no reason text for CW_A"):
        reasons(text)


def test_reasons_garbled_record_fails():
    text = SAMPLE.replace("{layer=4}\nT {CW_A", "{layer=4\nT {CW_A")
    with pytest.raises(SchematicError, match="could not be read"):
        reasons(text)


# ------------------------------------------------------------------------------
# Built netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_netlist_ports(cell):
    lines = read_netlist(cell)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckts == [f".subckt {cell} {PORTS[cell]}"]
    assert [line for line in lines if line.lower().startswith(".ends")] == [".ends"]
    for line in lines:
        assert not re.match(r"\.(lib|include|inc|end|control)(\s|$)", line, re.IGNORECASE), line


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_ports(cell):
    assert " ".join(symbol_ports(XSCHEM_DIR / f"{cell}.sym")) == PORTS[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_devices(cell):
    lines = read_netlist(cell)
    instances = {line.split()[0]: line.split() for line in lines
                 if line and line[0] not in "*." and len(line.split()) > 1}
    expected = set()

    for name, kind, nets, width, length, fingers in DEVICES[cell]:
        instance = "X" + name
        expected.add(instance)
        assert instance in instances, f"{cell}: {instance} is not in the netlist"
        tokens = instances[instance]
        count = len(nets.split())
        assert tokens[1:1 + count] == nets.split(), instance
        assert tokens[1 + count] == MODELS[kind], instance

        values = parameters(tokens[2 + count:])
        assert float(values["W"]) == pytest.approx(width), instance
        assert float(values["L"]) == pytest.approx(length), instance
        if kind in ("nfet", "pfet"):
            assert int(values["nf"]) == fingers, instance
            for area in ("ad", "as", "pd", "ps"):
                assert area in values, f"{instance} has no {area}"
        else:
            assert "nf" not in values, instance
        assert values.get("m", "1") == "1", instance
        assert values.get("mult", "1") == "1", instance

    assert set(instances) == expected, f"{cell}: netlist and expected devices differ"


# ------------------------------------------------------------------------------
# Schematic notes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_every_device_has_a_reason(cell):
    found = reasons((XSCHEM_DIR / f"{cell}.sch").read_text())
    devices = {name for name, *_ in DEVICES[cell]}
    assert set(found) == devices
    for name, notes in found.items():
        assert all(len(note) >= 10 for note in notes), name


# Every cell is drawn, so its extraction carries the wiring and the schematic
# holds no estimated wire load.
@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell_has_no_wire_loads(cell):
    assert (ROOT / "layout" / f"{cell}.tcl").is_file(), cell
    assert "devices/capa.sym" not in (XSCHEM_DIR / f"{cell}.sch").read_text()
    assert not [line for line in read_netlist(cell) if line.startswith("CW_")]
