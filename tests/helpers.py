from pathlib import Path

import numpy as np
import pytest


def write_wrdata(path, x, *vectors):
    """Write vectors the way ngspice wrdata does: x then the value, or x, real and imaginary."""
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        columns.append(x)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    rows = np.column_stack(columns)
    Path(path).write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_figures(module, argv, capsys):
    assert module.main(argv) == 0
    return figures(capsys.readouterr().out)


def fails(module, argv, capsys, message=""):
    with pytest.raises(SystemExit) as exit_info:
        module.main(argv)
    assert exit_info.value.code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    return captured.err
