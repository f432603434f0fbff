#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py   shortest benches at the corner crossings
# ------------------------------------------------------------------
"""Run the shortest benches once at each crossing of the specification's
ranges that crossings/crossings.toml lists, and the mismatch rows at the slow
and fast corners, then write the record with every row's status, misses
included."""

import argparse
import datetime
import re
import statistics
import sys
import tomllib
from pathlib import Path

import printed
from project_copy import ROOT, committed_head, fresh_log, run
from rst import list_table, section
from spec_table import SpecTableError, read_spec_table

CONFIG = "crossings/crossings.toml"
LIMITS = "signoff/slope_buffer.limits.toml"

BLOCK_BENCHES = ["loop", "startup", "supply", "swing", "step", "track", "short", "short_range",
                 "enable", "power_down", "threshold", "vdd_first"]
MISMATCH_BENCHES = ["offset", "lee", "supply"]
MISMATCH_CORNERS = ["ss_cold", "ff_hot"]
MISMATCH_SAMPLES = 50
LIMIT_BENCHES = ["short", "short_range"]
LIMIT_SAMPLES = 20    # seeds of the current-limit benches at typical

CROSSINGS = ["ss_cold", "ss_cold_5v5", "ss_cold_rc_low", "ss_hot_4v5", "ss_hot_5v5",
             "ff_hot", "ff_hot_4v5", "ff_hot_rc_high",
             "sf_cold", "fs_cold", "sf_hot", "fs_hot"]

class RecordError(Exception):
    pass


# ------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------

def read_table(path):
    """Rows of a spec/table.md, each a dict keyed by the header."""
    try:
        header, rows = read_spec_table(path)
    except SpecTableError as error:
        raise RecordError(str(error)) from None
    for needed in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if needed not in header:
            raise RecordError(f"{path}: no column {needed}")
    if not rows:
        raise RecordError(f"{path} holds no table rows")
    return rows


def netlists(path):
    """The netlist kinds that a values.csv names (schematic, extracted, ...)."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or lines[0].split(",")[-1] != "netlist":
        raise RecordError(f"{path}: no netlist column")
    return sorted({line.rsplit(",", 1)[-1] for line in lines[1:] if line})


def corner_words(corners, name):
    corner = corners.get(name)
    if corner is None:
        raise RecordError(f"corner {name} is in neither {CONFIG} nor {LIMITS}")
    words = [f"{corner['process']}", f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "dvdd" in corner.get("params", {}):
        words.append(f"DVDD {corner['params']['dvdd']:g} V")
    if "res" in corner:
        words.append(f"R {corner['res']}, C {corner['cap']}")
    else:
        words.append("R and C nominal")
    return ", ".join(words)


def load_corners():
    corners = {}
    for name in (LIMITS, CONFIG):
        with open(ROOT / name, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                corners[corner["name"]] = corner
    return corners


SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


def printed_supply(folder):
    """The quiescent current that the supply bench printed in a run folder."""
    try:
        figures = printed.read_figures(folder)
    except printed.PrintedError as error:
        raise RecordError(str(error)) from None
    if "iq_ma" not in figures:
        raise RecordError(f"{folder}/post.log has no iq_ma")
    return figures["iq_ma"]


def supply_samples(folder, corner, count):
    """Nominal quiescent current at a corner and that of each seed, from the
    supply bench's run folders."""
    found = {}
    for run_folder in Path(folder).glob(f"{corner}_sample_*"):
        number = SAMPLE_FOLDER.search(run_folder.name)
        if number is not None:
            found[int(number.group(1))] = printed_supply(run_folder)
    if sorted(found) != list(range(1, count + 1)):
        raise RecordError(f"{folder}: {len(found)} supply samples at {corner}, "
                          f"{count} expected")
    nominal = printed_supply(Path(folder) / corner)
    return nominal, [found[number] for number in sorted(found)]


def supply_summary(values):
    return {"least": min(values), "mean": statistics.fmean(values),
            "greatest": max(values), "sigma": statistics.stdev(values)}


# ------------------------------------------------------------------
# Running
# ------------------------------------------------------------------

def simulate(benches, corner, out, jobs, samples, log):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner,
               "-j", str(jobs), "--out", str(out)]
    # the crossings leave out the rows that have seeds; those run in their own runs
    command += ["--samples", str(0 if samples is None else samples)]
    return command, run(command, ROOT, log)


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def write_record(path, runs, corners, started, supply=()):
    misses = [(label, row) for label, _, _, rows, _ in runs for row in rows
              if row["Status"].startswith("missed")]
    failed = [(label, row) for label, _, _, rows, _ in runs for row in rows
              if not row["Status"].startswith(("met", "missed"))]
    kinds = sorted({kind for *_, found in runs for kind in found})

    text = ["..", "   " + "-" * 66, "   crossings.rst   block runs at the corner crossings",
            "   " + "-" * 66, ""]
    text += section("Corner crossings", "=")
    text += [f"Written by tools/crossings.py (``make crossings``), started {started}. "
             f"Each block's shortest benches ({', '.join(BLOCK_BENCHES)}) ran once at "
             f"every crossing below, and the offset and lee rows ran on their "
             f"{MISMATCH_SAMPLES} seeds at {' and '.join(MISMATCH_CORNERS)}. "
             f"The current-limit benches ({', '.join(LIMIT_BENCHES)}) ran on "
             f"{LIMIT_SAMPLES} seeds at tt, for the sense ratio under mismatch. "
             f"Netlists as signoff reports them: {', '.join(kinds) or 'none reported'}, that "
             f"is as {CONFIG} takes them from the sign-off configuration, in which a cell "
             f"with a layout is simulated from its extraction. "
             f"Each table is the spec table of that run, with every row's limit and status. "
             f"Rows that the specification binds at typical alone (quiescent current and "
             f"settling) are judged here at every crossing against the same limit.", ""]

    text += section("1. Summary", "-")
    if misses:
        text += ["The rows below were missed, and stand as they were measured."]
        text += [""] + [f"- {label}: {row['Row']}, {row['Worst']} {row['Unit']} "
                        f"({row['Status']}, limit {row['Limit']})" for label, row in misses]
    else:
        text += ["Every row was met at every crossing."]
    if failed:
        text += ["", "These rows have no figure, because a run failed or printed none:", ""]
        text += [f"- {label}: {row['Row']} ({row['Status']})" for label, row in failed]
    text += [""]

    if supply:
        text += section("2. Supply current over the seeds", "-")
        text += [f"The supply bench ran on the {MISMATCH_SAMPLES} mismatch seeds with the "
                 f"offset and lee rows. The nominal figure is the run without mismatch.", ""]
        text += list_table(["Corner", "Nominal (mA)", "Least (mA)", "Mean (mA)",
                            "Greatest (mA)", "Sigma (mA)"],
                           [[corner, f"{nominal:.4g}", f"{summary['least']:.4g}",
                             f"{summary['mean']:.4g}", f"{summary['greatest']:.4g}",
                             f"{summary['sigma']:.3g}"]
                            for corner, nominal, summary in supply])
    text += section(f"{3 if supply else 2}. Runs", "-")
    for number, (label, command, code, rows, _) in enumerate(runs, 1):
        text += section(f"{3 if supply else 2}.{number}. {label}", "~")
        text += [f"Command: ``{' '.join(command)}`` (exit {code}; signoff sim exits 1 "
                 f"when a binding row is missed)." if code == 1 else
                 f"Command: ``{' '.join(command)}`` (exit {code}).", ""]
        text += list_table(["Row", "Limit", "Figure", "Where", "Status"],
                           [[row["Row"], row["Limit"],
                             f"{row['Worst']} {row['Unit']}".strip() or "none",
                             row["Where"] or "-", row["Status"]] for row in rows])
    path.write_text("\n".join(text), encoding="utf-8")
    return misses, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/runs/crossings.rst")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args(argv)

    work = Path(args.work)
    log = fresh_log(ROOT / work / "crossings.log")
    commit = committed_head()
    started = (datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
               + f" UTC on commit {commit}")

    try:
        corners = load_corners()
        plan = [(f"{name} ({corner_words(corners, name)})", BLOCK_BENCHES, name, None)
                for name in CROSSINGS]
        plan += [(f"{name} mismatch, {MISMATCH_SAMPLES} seeds ({corner_words(corners, name)})",
                  MISMATCH_BENCHES, name, MISMATCH_SAMPLES) for name in MISMATCH_CORNERS]
        plan += [(f"tt mismatch, {LIMIT_SAMPLES} seeds ({corner_words(corners, 'tt')})",
                  LIMIT_BENCHES, "tt", LIMIT_SAMPLES)]

        runs, supply = [], []
        for label, benches, corner, samples in plan:
            out = work / (corner if samples is None else f"{corner}_mismatch")
            print(f"crossings: {label}", flush=True)
            command, code = simulate(benches, corner, out, args.jobs, samples, log)
            rows = read_table(ROOT / out / "spec" / "table.md")
            runs.append((label, command, code, rows, netlists(ROOT / out / "spec" / "values.csv")))
            if samples is not None and "supply" in benches:
                nominal, values = supply_samples(ROOT / out / "spec" / "supply", corner, samples)
                supply.append((corner, nominal, supply_summary(values)))

        misses, failed = write_record(ROOT / args.out, runs, corners, started, supply)
    except RecordError as error:
        print(f"crossings: {error} (log: {log})", file=sys.stderr)
        return 2

    print(f"crossings: {len(misses)} rows missed, {len(failed)} rows with no figure; "
          f"record in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
