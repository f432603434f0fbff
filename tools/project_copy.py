#!/usr/bin/env python3
# ------------------------------------------------------------------
# project_copy.py   copies of the project for planted runs
# ------------------------------------------------------------------

import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(command, folder, log):
    with open(log, "a", encoding="utf-8") as handle:
        handle.write(f"$ {shlex.join(command)}\n")
        handle.flush()
        return subprocess.run(command, cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode


def fresh_log(path):
    """An empty log file at path, its folder made."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("", encoding="utf-8")
    return path


def finish(out, misses):
    """Names the record written, prints the misses and gives the exit code."""
    tool = Path(sys.argv[0]).stem
    print(f"{tool}: wrote {out}")
    if misses:
        print("\n".join(misses), file=sys.stderr)
        return 1
    return 0


def committed_head():
    """Short commit of HEAD, for a record to name. Stops the calling tool
    when a tracked file outside doc/ differs from it, so that no record is
    made from sources that no commit holds; doc/ holds the records
    themselves, which the runs write."""
    tool = Path(sys.argv[0]).stem
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, check=True, capture_output=True, text=True).stdout
    names = [line[3:] for line in changed.splitlines() if not line[3:].startswith("doc/")]
    if names:
        names = ", ".join(names)
        sys.exit(f"{tool}: uncommitted changes in {names}; commit them first, "
                 f"so that the record names the tree it ran on")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()


def make_copy(copy, log, targets, patch=None):
    """The tracked files in a fresh folder, with a patch applied, and the
    make targets built there. Stops the calling tool on any failure."""
    tool = Path(sys.argv[0]).stem
    if copy.exists():
        shutil.rmtree(copy)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True).stdout.decode().split("\0")
    for name in filter(None, files):
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)

    if patch is not None:
        with open(ROOT / patch, "rb") as handle:
            applied = subprocess.run(["patch", "-p1"], cwd=copy, stdin=handle,
                                     capture_output=True)
        if applied.returncode != 0:
            sys.exit(f"{tool}: {patch} does not apply: {applied.stdout.decode()}")
    if run(["make", *targets], copy, log) != 0:
        sys.exit(f"{tool}: make {' '.join(targets)} failed in {copy}, see {log}")
