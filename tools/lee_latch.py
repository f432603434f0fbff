#!/usr/bin/env python3
# ------------------------------------------------------------------
# lee_latch.py   lee bench on copies with oversized cross devices
# ------------------------------------------------------------------
"""Run the lee bench on copies whose Lee cross devices are widened past
the diodes, and on an unplanted copy, and write the record."""

import argparse
import re
import shlex
import sys
import textwrap
import tomllib

from project_copy import ROOT, committed_head, finish, fresh_log, make_copy, run

sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CONFIG = "signoff/slope_buffer.toml"
LIMITS = "signoff/slope_buffer.limits.toml"
CORE = "build/xschem/sb_core.spice"
COPIES = (("sound", None), ("cross_1p10", 1.10), ("cross_1p02", 1.02))
RUN_NAME = re.compile(r"temp_(-?\d+)_sample_(\d+)$")
FIGURE = re.compile(r"^\s*hysteresis_uv\s*=\s*([-+0-9.eE]+)\s*$")


# ------------------------------------------------------------------
# Lee devices in the core netlist
# ------------------------------------------------------------------

def instances(lines):
    """Each instance as the indices of its line and continuation lines."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        elif line.strip() and not line.startswith(("*", ".")):
            groups.append([index])
    return groups


def parameter(text, name):
    match = re.search(rf"(?<![\w/]){name}=(\S+)", text, re.IGNORECASE)
    return match.group(1) if match else None


def lee_devices(lines):
    """PMOS on N1A and N1B, found by their nets so that names and finger
    counts may change: (role, gate net, line indices, width)."""
    found = []
    for group in instances(lines):
        text = " ".join(lines[index].lstrip("+") for index in group)
        fields = text.split()
        if len(fields) < 6 or "pfet" not in fields[5].lower():
            continue
        drain, gate = fields[1].upper(), fields[2].upper()
        if {drain, gate} - {"N1A", "N1B"}:
            continue
        for key in ("m", "mult"):
            value = parameter(text, key)
            if value is not None and float(value) != 1:
                sys.exit(f"lee_latch: {fields[0]} has {key}={value}, which this script cannot scale")
        width = parameter(text, "W")
        try:
            width = float(width)
        except (TypeError, ValueError):
            sys.exit(f"lee_latch: {fields[0]} has no numeric W")
        role = "diode" if drain == gate else "cross"
        found.append((role, gate, group, width))
    return found


def lee_widths(lines):
    """Total diode and cross width on each gate net."""
    widths = {}
    for role, gate, _, width in lee_devices(lines):
        widths[(role, gate)] = widths.get((role, gate), 0.0) + width
    if sorted(widths) != [(role, gate) for role in ("cross", "diode") for gate in ("N1A", "N1B")]:
        sys.exit(f"lee_latch: the Lee load in {CORE} is not two diodes and two cross devices")
    return widths


def set_parameter(lines, group, name, value):
    for index in group:
        if parameter(lines[index], name) is not None:
            lines[index] = re.sub(rf"(?<![\w/]){name}=\S+", f"{name}={value}", lines[index],
                                  count=1, flags=re.IGNORECASE)
            return
    sys.exit(f"lee_latch: a Lee device in {CORE} has no {name}")


def widen_cross(path, ratio):
    """Scale every cross device to ratio times the diode that shares its gate,
    and return the widths before and after. The cross device also takes the
    diode's finger count, because the model's narrow-width terms would
    otherwise move the ratio of wider fingers away from the ratio of widths."""
    lines = path.read_text(encoding="utf-8").splitlines()
    before = lee_widths(lines)
    fingers = {}
    for role, gate, group, _ in lee_devices(lines):
        if role == "diode":
            text = " ".join(lines[index] for index in group)
            fingers[gate] = parameter(text, "nf") or "1"
    for role, gate, group, width in lee_devices(lines):
        if role != "cross":
            continue
        scaled = width * ratio * before[("diode", gate)] / before[("cross", gate)]
        set_parameter(lines, group, "W", f"{scaled:.6g}")
        if parameter(" ".join(lines[index] for index in group), "nf") is not None:
            set_parameter(lines, group, "nf", fingers[gate])
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")

    after = lee_widths(path.read_text(encoding="utf-8").splitlines())
    for gate in ("N1A", "N1B"):
        if abs(after[("cross", gate)] / after[("diode", gate)] - ratio) > 1e-4:
            sys.exit(f"lee_latch: the cross devices on {gate} did not come out at {ratio} of the diode")
    return before, after


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def hysteresis_limit():
    with open(ROOT / LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "lee_hysteresis")


def judge(folder):
    """What the bench printed and the curves behind it, for one run."""
    log = folder / "post.log"
    text = log.read_text(encoding="utf-8", errors="replace") if log.is_file() else ""
    printed = [float(match.group(1)) for match in map(FIGURE.match, text.splitlines()) if match]
    words = " ".join(line.strip() for line in text.splitlines()
                     if line.strip() and not FIGURE.match(line))
    try:
        curves = measure.lee_curves(folder)
    except measure.MeasureError as error:
        curves, words = None, words or str(error)
    return printed, words, curves


def run_order(folder):
    match = RUN_NAME.search(folder.name)
    return tuple(map(int, match.groups())) if match else (0, 0)


def run_copy(copy, ratio, samples, log):
    make_copy(copy, log, ["netlist", "model"])
    if ratio is None:
        drawn = lee_widths((copy / CORE).read_text(encoding="utf-8").splitlines())
        widths = (drawn, drawn)
    else:
        widths = widen_cross(copy / CORE, ratio)

    out = "build/lee_sim"
    command = ["signoff", "sim", CONFIG, "lee", "--corner", "tt", "--schematic",
               "--samples", str(samples), "-j", "2", "--out", out]
    run(command, copy, log)
    folders = sorted((copy / out / "spec" / "lee").glob("*/"), key=run_order)
    if not folders:
        sys.exit(f"lee_latch: no lee run in {copy / out}, see {log}")
    return command, widths, [(folder.name, *judge(folder)) for folder in folders]


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 76) + [""]


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule, ""]


def width_pair(widths, role):
    return ", ".join(f"{widths[(role, gate)]:.4g}" for gate in ("N1A", "N1B"))


def run_rows(name, results, limit):
    """Table rows, the misses of the bench, the runs of a planted copy whose
    DC curve shows no latch, and the first reason given for no figure."""
    rows, misses, unlatched, reason = [], [], [], None
    for run_name, printed, words, curves in results:
        match = RUN_NAME.search(run_name)
        temp, seed = match.groups() if match else (run_name, "")
        where = f"{name} at {temp} C, seed {seed}"
        if curves is None:
            rows.append([name, temp, seed, "none", *["no data"] * 5])
            misses.append(f"{where}: the run left no curves ({words})")
            continue

        gap = curves["gap"] * 1e6
        latches = curves["reversal"] > measure.LEE_REVERSAL_MAX
        rows.append([name, temp, seed, f"{printed[0]:.4g}" if printed else "none",
                     f"{gap:.4g}" if gap < 1e4 else f"{gap:.0f}",
                     f"{curves['distance'] * 1e3:.4g}",
                     f"{curves['reversal'] * 1e6:.4g}",
                     "yes" if gap > limit else "no",
                     "yes" if latches else "no"])

        passes = bool(printed) and printed[0] <= limit
        if name == "sound" and not passes:
            misses.append(f"{where}: the row fails")
        elif name != "sound" and latches and printed:
            misses.append(f"{where}: the DC curve turns back, but the bench printed a figure")
        elif name != "sound" and not latches:
            unlatched.append(where)
        if reason is None and words and not printed:
            reason = f"{where}: {words}"
    return rows, misses, unlatched, reason


def write_record(path, commit, argv, outcomes, limit):
    command = shlex.join(outcomes[0][1])
    lines = ["Lee latch record", "================", ""]
    lines += paragraph(
        f"Generated by tools/lee_latch.py (``make lee-latch``), run as "
        f"``{shlex.join(['python3', 'tools/lee_latch.py', *argv])}`` on commit {commit}. Each copy of the "
        f"project was netlisted, the Lee cross devices of the planted copies were "
        f"widened in the copied {CORE}, with as many fingers as the diodes so that "
        f"the fingers differ in width by the planted ratio alone, and the lee bench ran at tt with the "
        f"mismatch seeds of the lee_hysteresis row, in each copy by the command below. "
        f"Figures come from the schematic.")
    lines += ["::", "", f"    {command}", ""]

    lines += ["1. Copies", "---------", ""]
    lines += paragraph("The table gives the Lee widths in um, summed over the devices "
                       "that share a gate (N1A, N1B).")
    copies = []
    for name, _, (before, after), _ in outcomes:
        ratio = after[("cross", "N1A")] / after[("diode", "N1A")]
        copies.append([name, width_pair(before, "diode"), width_pair(after, "cross"),
                       f"{ratio:.3g}"])
    lines += simple_table(["Copy", "Diodes (um)", "Cross devices (um)", "Cross / diode"],
                          copies)

    lines += ["2. Runs", "-------", ""]
    lines += paragraph(
        f"The table lists every run. Printed is the figure that the bench gave to the "
        f"row, whose limit is {limit:g} uV. The gap is the largest input-referred "
        f"distance between the traced up and down curves of N1A - N1B, and the "
        f"distance is the largest one between them at equal input. The curves count "
        f"as two where the gap exceeds the limit. The DC curve is swept in N1A - N1B "
        f"by a servo on the input, so it has one point for each output even through "
        f"a latch. The DC reversal is the largest move of its input against the "
        f"overall direction, and marks a latch above "
        f"{measure.LEE_REVERSAL_MAX * 1e6:g} uV. A planted run whose DC curve does "
        f"not turn back has one DC solution at every input, so the stage does not "
        f"latch at that seed and temperature.")
    rows, misses, unlatched, reasons = [], [], [], []
    for name, _, _, results in outcomes:
        copy_rows, copy_misses, copy_unlatched, reason = run_rows(name, results, limit)
        rows += copy_rows
        misses += copy_misses
        unlatched += copy_unlatched
        reasons += [reason] if reason else []
    lines += simple_table(["Copy", "Temp (C)", "Seed", "Printed (uV)", "Gap (uV)",
                           "Distance (mV)", "DC reversal (uV)", "Two curves",
                           "DC latch"], rows)

    lines += ["3. Result", "---------", ""]
    if misses:
        lines += paragraph("FAILED. " + " ".join(f"{miss}." for miss in misses))
    else:
        lines += paragraph("Every run of the sound copy printed a figure within the "
                           "limit, with a DC curve that does not turn back. Every "
                           "planted run whose DC curve turns back printed no figure.")
    if unlatched:
        lines += paragraph("These planted runs show no latch: their DC curve does "
                           "not turn back, and their gap is the lag of a stage near "
                           "its latch point, judged by the row as it stands: "
                           + "; ".join(unlatched) + ".")
    if reasons:
        lines += paragraph("The first reason that the bench gave for printing no "
                           "figure, for each copy:")
        for reason in reasons:
            wrapped = textwrap.wrap(reason, 74)
            lines += [f"- {wrapped[0]}", *(f"  {part}" for part in wrapped[1:])]
        lines.append("")

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines), encoding="utf-8")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=3, help="mismatch seeds at each temperature")
    parser.add_argument("--copies", default="build/lee_latch", help="folder for the copies")
    parser.add_argument("--out", default="doc/runs/lee_latch.rst", help="record to write")
    args = parser.parse_args(argv)

    commit = committed_head()
    log = fresh_log(ROOT / "build" / "lee_latch.log")

    outcomes = []
    for name, ratio in COPIES:
        command, widths, results = run_copy((ROOT / args.copies / name).resolve(), ratio,
                                            args.samples, log)
        outcomes.append((name, command, widths, results))

    given = sys.argv[1:] if argv is None else argv
    misses = write_record(ROOT / args.out, commit, given, outcomes, hysteresis_limit())
    return finish(args.out, misses)


if __name__ == "__main__":
    sys.exit(main())
