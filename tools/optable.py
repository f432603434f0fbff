#!/usr/bin/env python3
# ------------------------------------------------------------------
# optable.py   MOS operating-point table of slope_buffer at one corner
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from project_copy import committed_head

# ------------------------------------------------------------------
# Corners and bench
# ------------------------------------------------------------------

CORNERS = {
    "tt":      {"process": "tt", "vdd": 5.0, "dvdd": 1.8,  "temp": 27,  "res": "nom",  "cap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 4.5, "dvdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot":  {"process": "ff", "vdd": 5.5, "dvdd": 1.98, "temp": 85,  "res": "low",  "cap": "low"},
}

RESCAP_NAME = {"nom": "typical", "high": "high", "low": "low"}

TOP_CELL  = "slope_buffer"
TOP_PORTS = ["vdd", "vss", "dvdd", "en", "inp", "inn", "out"]
TOP_INST  = "xa"

QUANTITIES = ["vgs", "vds", "vdsat", "id", "gm", "gds"]

MOS_MODEL = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_\w+$")

NGSPICE_TIMEOUT = 600


class OptableError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    source: str
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    polarity: str
    model: str

    def vector(self, quantity):
        return f"@m.{TOP_INST}.{self.path}.m{self.model}[{quantity}]"


# ------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise OptableError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", line)


def instance_cell(words):
    positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(positional) < 2:
        raise OptableError(f"cannot read subcircuit instance: {' '.join(words)}")
    return positional[-1].lower(), [node.lower() for node in positional[:-1]]


def unique_paths(paths):
    seen = set()
    result = []
    for path in paths:
        key = os.path.realpath(path)
        if key in seen:
            continue
        seen.add(key)
        result.append(path)
    return result


def read_netlists(paths):
    """Return the subcircuits found and the deck text to splice in.

    Only .subckt blocks and top-level .param, .func and .global lines are
    kept. Model libraries, includes, controls and elements outside a
    subcircuit are dropped because the bench supplies its own.
    """
    cells = {}
    kept = []
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise OptableError(f"cannot read {path}: {error.strerror}")

        kept.append(f"* from {path}")
        current = None
        dropped = 0
        for line in logical_lines(text):
            words = tokens(line)
            head = words[0].lower()

            if head == ".subckt":
                if len(words) < 2:
                    raise OptableError(f"{path}: .subckt without a name")
                if current is not None:
                    raise OptableError(f"{path}: nested .subckt {words[1]} inside {current.name}")
                name = words[1].lower()
                if name in cells:
                    raise OptableError(f"{path}: subcircuit {name} already defined in {cells[name].source}")
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
                current = Subckt(name, ports, path)
                cells[name] = current
                kept.append(line)
            elif head == ".ends":
                if current is None:
                    raise OptableError(f"{path}: .ends without .subckt")
                current = None
                kept.append(line)
            elif current is not None:
                if head.startswith("x"):
                    current.instances.append((head, *instance_cell(words)))
                elif head.startswith("m"):
                    raise OptableError(f"{path}: bare MOS element {words[0]} in {current.name}, "
                                       "expected a kit subcircuit instance")
                kept.append(line)
            elif head in (".param", ".func", ".global"):
                kept.append(line)
            elif head != ".end":
                dropped += 1

        if current is not None:
            raise OptableError(f"{path}: .subckt {current.name} has no .ends")
        if dropped:
            print(f"optable: note: {path}: ignored {dropped} line(s) outside .subckt", file=sys.stderr)

    return cells, "\n".join(kept) + "\n"


def check_top(cells, top_path):
    cell = cells.get(TOP_CELL)
    if cell is None:
        raise OptableError(f"no .subckt {TOP_CELL} in the netlists")
    if os.path.realpath(cell.source) != os.path.realpath(top_path):
        raise OptableError(f"{TOP_CELL} is defined in {cell.source}, not in the top file {top_path}")
    if cell.ports != TOP_PORTS:
        raise OptableError(f"{TOP_CELL} ports are {' '.join(cell.ports).upper()}, "
                           f"expected {' '.join(TOP_PORTS).upper()}")


def find_devices(cells, name=TOP_CELL, prefix="", stack=()):
    if name in stack:
        raise OptableError(f"subcircuit {name} instantiates itself")
    devices = []
    for instance, model, nodes in cells[name].instances:
        path = prefix + instance
        match = MOS_MODEL.match(model)
        if match:
            if len(nodes) != 4:
                raise OptableError(f"{path}: {model} needs four nodes, found {len(nodes)}")
            devices.append(Device(path, match.group(1), model))
        elif model in cells:
            devices += find_devices(cells, model, path + ".", stack + (name,))
        elif not model.startswith("sky130_fd_pr__"):
            raise OptableError(f"{path}: subcircuit {model} is not defined")
    return devices


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def kit_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined"
    if not (library / "sky130.lib.spice").is_file():
        raise OptableError(f"kit library not found at {library}")
    return library


def model_header(library, corner):
    """Model section as the kit sections build it, with R and C set apart."""
    process = corner["process"]
    rescap = f"res_{RESCAP_NAME[corner['res']]}__cap_{RESCAP_NAME[corner['cap']]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{corner['res']}.spice",
        f"continuous/parameters_cap_{corner['cap']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        path = library / name
        if not path.is_file():
            raise OptableError(f"kit file missing: {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def build_deck(corner_name, header, netlist, devices):
    corner = CORNERS[corner_name]
    vdd = corner["vdd"]
    prints = ["let isup = -i(vdd)", "let vout = v(out)", "print isup", "print vout"]
    for device in devices:
        prints += [f"print {device.vector(quantity)}" for quantity in QUANTITIES]
    return "\n".join([
        f"* slope_buffer operating point, corner {corner_name}",
        header,
        netlist,
        "* bench",
        f".temp {corner['temp']}",
        f"Vdd   VDD 0   {vdd}",
        f"Vdvdd DVDD 0  {corner['dvdd']}",
        f"Vin   IN  0   {vdd / 2}",
        f"Vmid  MID 0   {vdd / 2}",
        "Rin   IN  INP 50",
        f"{TOP_INST}    VDD 0 DVDD DVDD INP OUT OUT {TOP_CELL}",
        "Rload OUT MID 1k",
        "Cload OUT MID 20p",
        "",
        ".control",
        "op",
        *prints,
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------
# Simulation and output parsing
# ------------------------------------------------------------------

FAILURE = re.compile(r"error|aborted|not available|no such|can't find|unknown|undefined", re.I)


def run_ngspice(deck, library):
    if shutil.which("ngspice") is None:
        raise OptableError("ngspice not found on PATH")
    with tempfile.TemporaryDirectory(prefix="optable_") as folder:
        init = (library / "spinit").read_text() if (library / "spinit").is_file() else ""
        Path(folder, ".spiceinit").write_text(init + "set num_threads=1\n")
        Path(folder, "op.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise OptableError(f"ngspice did not finish within {NGSPICE_TIMEOUT} s")
    output = result.stdout + "\n" + result.stderr
    problems = list(dict.fromkeys(line.strip() for line in output.splitlines() if FAILURE.search(line)))
    if result.returncode != 0 or problems:
        detail = "\n  ".join(problems[:10]) or output.strip()[-2000:]
        raise OptableError(f"ngspice failed (exit status {result.returncode}):\n  {detail}")
    return output


def parse_values(output):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def number(values, name):
    if name.lower() not in values:
        raise OptableError(f"no value for {name} in the ngspice output")
    text = values[name.lower()]
    try:
        value = float(text)
    except ValueError:
        raise OptableError(f"cannot read {name} = {text}")
    if not math.isfinite(value):
        raise OptableError(f"{name} is {text}")
    return value


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

COLUMNS = [
    ("Device",        "left"),
    ("Type",          "left"),
    ("Vgs/Vsg (V)",   "right"),
    ("Vds/Vsd (V)",   "right"),
    ("Vdsat (V)",     "right"),
    ("Id/Isd (uA)",   "right"),
    ("gm (uS)",       "right"),
    ("gm/Id (1/V)",   "right"),
    ("gm*ro",         "right"),
]


def device_rows(devices, values):
    rows = []
    for device in devices:
        vgs, vds, vdsat, drain, gm, gds = (number(values, device.vector(q)) for q in QUANTITIES)
        # a gate capacitor (drain on source) carries no current, so its ratios are undefined
        carries = drain != 0 and gds != 0
        rows.append([
            device.path,
            device.polarity + "fet",
            f"{vgs:.3f}",
            f"{vds:.3f}",
            f"{vdsat:.3f}",
            f"{drain * 1e6:.2f}",
            f"{gm * 1e6:.2f}",
            f"{gm / abs(drain):.1f}" if carries else "-",
            f"{gm / gds:.1f}" if carries else "-",
        ])
    return rows


def markdown_table(rows):
    widths = [max(len(title), *(len(row[i]) for row in rows)) for i, (title, _) in enumerate(COLUMNS)]

    def line(cells):
        padded = [cell.ljust(width) if align == "left" else cell.rjust(width)
                  for cell, width, (_, align) in zip(cells, widths, COLUMNS)]
        return "| " + " | ".join(padded) + " |"

    rule = ["-" * (width - 1) + (":" if align == "right" else "-")
            for width, (_, align) in zip(widths, COLUMNS)]
    return "\n".join([line([title for title, _ in COLUMNS]), line(rule), *(line(row) for row in rows)])


def report(corner_name, devices, values, command):
    corner = CORNERS[corner_name]
    supply = number(values, "isup")
    output = number(values, "vout")
    rows = device_rows(devices, values)
    summary = (f"Corner {corner_name}: process {corner['process']}, VDD = {corner['vdd']:.1f} V, "
               f"{corner['temp']} C, R {corner['res']}, C {corner['cap']}, "
               f"supply current {supply * 1e3:.3f} mA, V(OUT) = {output:.4f} V.")
    return f"{summary}\n\n{markdown_table(rows)}\n\nMade with `{command}`.\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="MOS operating-point table of slope_buffer")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--netlist", required=True, nargs="+", metavar="FILE")
    parser.add_argument("--top", required=True, metavar="FILE")
    parser.add_argument("--out", metavar="FILE", help="Markdown file, standard output if omitted")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    command = shlex.join(["python3", os.path.relpath(__file__), *argv])
    # a table written to a file is a record, so it names a commit that holds the tree
    commit = committed_head() if options.out else None
    try:
        paths = unique_paths([*options.netlist, options.top])
        cells, netlist = read_netlists(paths)
        check_top(cells, options.top)
        devices = find_devices(cells)
        if not devices:
            raise OptableError(f"no kit MOS devices under {TOP_CELL}")

        library = kit_library()
        deck = build_deck(options.corner, model_header(library, CORNERS[options.corner]), netlist, devices)
        values = parse_values(run_ngspice(deck, library))
        text = report(options.corner, devices, values, command)
    except OptableError as error:
        print(f"optable: error: {error}", file=sys.stderr)
        return 1

    if options.out:
        Path(options.out).write_text(text + f"Run on commit {commit}.\n")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
