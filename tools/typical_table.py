#!/usr/bin/env python3
# ------------------------------------------------------------------
# typical_table.py   one results table from the typical runs
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path


def merge(paths):
    header, rows = None, []
    for path in paths:
        lines = [line for line in Path(path).read_text(encoding="utf-8").splitlines()
                 if line.startswith("|")]
        if len(lines) < 3:
            raise ValueError(f"{path} holds no table rows")
        if header is None:
            header = lines[:2]
        elif lines[:2] != header:
            raise ValueError(f"{path} has another table header")
        rows += lines[2:]
    return header + rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Join the spec tables of signoff sim runs.")
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    missing = [path for path in args.tables if not Path(path).is_file()]
    if missing:
        print(f"typical_table: missing {' '.join(missing)}", file=sys.stderr)
        return 2
    try:
        table = merge(args.tables)
    except ValueError as error:
        print(f"typical_table: {error}", file=sys.stderr)
        return 2

    text = ["Rows at the typical corner, from `make typical` (signoff sim at tt, with",
            "sb_core extracted from its layout and the other cells from their schematics).",
            ""] + table
    Path(args.out).write_text("\n".join(text) + "\n", encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
