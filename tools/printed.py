# ------------------------------------------------------------------
# printed.py   figures a bench's post script printed to post.log
# ------------------------------------------------------------------

import math
import re

FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class PrintedError(Exception):
    pass


def read_figures(folder):
    """Figures of folder/post.log, one 'name = number' a line. Every line that
    is not blank must be a figure, each name once, each value finite."""
    path = folder / "post.log"
    if not path.is_file():
        raise PrintedError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if not line.strip():
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise PrintedError(f"{path} line {number} is no figure: {line[:80]}")
        try:
            value = float(found.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PrintedError(f"{path} line {number}: {line[:80]}")
        if found.group(1) in figures:
            raise PrintedError(f"{path} line {number}: {found.group(1)} printed twice")
        figures[found.group(1)] = value
    if not figures:
        raise PrintedError(f"{path} holds no figure")
    return figures
