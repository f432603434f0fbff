# ------------------------------------------------------------------
# spec_table.py   the spec/table.md that signoff writes into a run folder
# ------------------------------------------------------------------

import re

CELL_SPLIT = re.compile(r"(?<!\\)\|")


class SpecTableError(Exception):
    pass


def read_spec_table(path):
    """Header and rows of a spec/table.md: a header line, a rule, then one
    line a row, each row a dict keyed by the header, in the file's order.
    Every line that is not blank must be a table line."""
    if not path.is_file():
        raise SpecTableError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text(encoding="utf-8").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpecTableError(f"{path} holds no table")

    def cells(line):
        parts = CELL_SPLIT.split(line)
        if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
            raise SpecTableError(f"{path}: not a table line: {line[:80]}")
        return [part.strip().replace("\\|", "|") for part in parts[1:-1]]

    header = cells(lines[0])
    if set(lines[1]) - set("|-: "):
        raise SpecTableError(f"{path}: the second line is not a rule")
    rows = []
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(header):
            raise SpecTableError(f"{path}: {len(found)} cells where the header has {len(header)}")
        rows.append(dict(zip(header, found)))
    return header, rows
