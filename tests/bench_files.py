# ------------------------------------------------------------------
# bench_files.py   data files and printed figures for the measurement tests
# ------------------------------------------------------------------
"""Helpers that the measurement tests share: tables in the layout that
ngspice's wrdata writes, the liveness record of a supply start, and the
figures that a measurement's main prints."""

import numpy as np


def write_table(folder, name, columns):
    """columns (name -> values) as folder/name: a header line, then one
    line of values per point."""
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([np.atleast_1d(np.asarray(columns[key], dtype=float))
                            for key in names])
    lines = [" " + " ".join(f"{key:<15s}" for key in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


def supply_ramp(isup=0.5e-3, iload=0.0, vin=1.5, vout=1.5, vdd=5.0, back=True):
    """A supply start, IN held at vin until 20 us, then back at mid-supply."""
    time = np.linspace(0, 30e-6, 31)
    ramp = np.minimum(time / 10e-6, 1)
    held = time <= 20e-6 if back else np.full(time.size, True)
    return {"time": time, "vdd": ramp * vdd, "isup": ramp * isup,
            "iload": ramp * iload,
            "vin": np.where(held, ramp * vin, vdd / 2),
            "vout": np.where(held, ramp * vout, vdd / 2)}


def write_live(folder, **last):
    write_table(folder, "live.dat", supply_ramp(**last))


def run_main(main, capsys, folder, *args):
    """Exit code, printed figures and standard error of main on folder.
    Every figure must be printed to six significant digits."""
    code = main([*args, "--dir", str(folder)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        assert value == f"{float(value):.6g}"
        figures[name] = float(value)
    return code, figures, err
