#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet_runs.py   runs behind the datasheet curves
# ------------------------------------------------------------------

import argparse
import datetime
import json
import sys
import time

from project_copy import ROOT, committed_head, fresh_log, run

CONFIG  = "datasheet/datasheet.toml"
WORK    = "build/datasheet"
SAMPLES = 50

LOADS        = ["1p", "1.5p", "2p", "3p", "5p", "7p", "10p", "15p", "20p", "30p", "50p",
                "70p", "100p", "150p", "200p", "300p", "500p", "700p", "1n"]
SUPPLIES     = ["4.5", "4.75", "5", "5.25", "5.5"]
TEMPERATURES = ["-40", "-20", "0", "27", "50", "85"]

# folder, benches, corners, extra arguments
RUNS = [
    ("loop",        ["loop"],           "tt,ss_cold,ff_hot", []),
    ("loadcap",     ["loadcap"],        "tt", ["--at", "cload=" + ",".join(LOADS)]),
    ("slew",        ["slew"],           "tt", []),
    ("mismatch",    ["cmrr", "offset"], "tt", ["--samples", str(SAMPLES)]),
    ("supply_vdd",  ["supply"],         "tt", ["--at", "vdd=" + ",".join(SUPPLIES)]),
    ("supply_temp", ["supply"],         "tt", ["--at", "temp=" + ",".join(TEMPERATURES)]),
    ("psrr",        ["psrr"],           "tt", []),
    ("noise",       ["noise"],          "tt", []),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet benches through signoff sim.")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    work = ROOT / WORK
    log = fresh_log(work / "runs.log")
    manifest = {
        "commit":   committed_head(),
        "started":  datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"),
        "config":   CONFIG,
        "runs":     [],
    }

    # runs
    for folder, benches, corners, extra in RUNS:
        out = f"{WORK}/{folder}"
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corners, *extra,
                   "-j", str(args.jobs), "--out", out]
        print(f"datasheet_runs: {folder}", flush=True)
        began = time.monotonic()
        code = run(command, ROOT, log)
        manifest["runs"].append({"folder": folder, "command": command, "exit": code,
                                 "seconds": round(time.monotonic() - began)})

    manifest["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    (work / "runs.json").write_text(json.dumps(manifest, indent=2) + "\n", encoding="utf-8")

    failed = [entry["folder"] for entry in manifest["runs"] if entry["exit"] != 0]
    if failed:
        print(f"datasheet_runs: failed: {' '.join(failed)} (log: {log})", file=sys.stderr)
        return 1
    print(f"datasheet_runs: {len(manifest['runs'])} runs in {WORK}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
