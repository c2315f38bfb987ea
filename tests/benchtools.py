import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


def write_wrdata(path, columns):
    """columns: (name, values) pairs, the first the scale; complex values take two columns."""
    names = []
    data = []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(f"{name:<17}" for name in names)]
    for row in np.array(data).T:
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_main(bench, folder, capsys):
    """Exit code, the printed figures by name (a list each, in print order) and the error text."""
    code = measure.main(["measure.py", bench, str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures, captured.err


def second_order_step(time, zeta, natural):
    """Unit step response of a second-order loop with damping zeta and natural frequency in Hz."""
    omega = 2 * np.pi * natural
    damped = omega * np.sqrt(1 - zeta ** 2)
    t = np.maximum(time, 0)
    response = 1 - np.exp(-zeta * omega * t) / np.sqrt(1 - zeta ** 2) * np.sin(damped * t + np.arccos(zeta))
    return np.where(time > 0, response, 0.0)
