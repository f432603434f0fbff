# ------------------------------------------------------------------
# rst.py   reST pieces that the record tools write
# ------------------------------------------------------------------


def list_table(header, rows, widths=None):
    """A list-table with one header row, each cell as given, and the blank
    line that ends it."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(title, underline="-"):
    return [title, underline * len(title), ""]
