import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

spec = importlib.util.spec_from_file_location("model_agreement", ROOT / "tools" / "model_agreement.py")
model_agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_agreement)

CORNERS = ("tt", "ss")
AGREEMENT = [
    ("UGB at mid-supply, kHz", "transistor_ugb_khz", "ugb_khz", "ugb_err_pct", "%", "model_ugb"),
    ("Phase margin, worst of nine levels", None, None, "pm_levels_err_deg", "°", "model_pm_levels"),
]


def write_run(root, corner, log):
    folder = root / f"run-{corner}" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "cells.spice").write_text("* lowba_core, extracted by Magic\n.subckt lowba_core A B\n.ends\n")
    return folder


def write_all(root, tt="", ss=""):
    write_run(root, "tt", "transistor_ugb_khz = 360\nugb_khz = 350\nugb_err_pct = 2.78\n"
                          "pm_deg = 60\npm_deg = 66\npm_levels_err_deg = 0.75\n" + tt)
    write_run(root, "ss", "transistor_ugb_khz = 368\nugb_khz = 356\nugb_err_pct = 3.26\n"
                          "pm_deg = 68\npm_levels_err_deg = 1.5\n" + ss)


def test_each_corner_reads_its_own_run(tmp_path):
    write_all(tmp_path)
    rows, kinds, _ = model_agreement.collect(tmp_path, AGREEMENT, CORNERS)
    cells = {row: values for _, _, row, values in rows}
    assert cells["model_ugb"] == {"tt": (360.0, 350.0, 2.78), "ss": (368.0, 356.0, 3.26)}
    assert cells["model_pm_levels"] == {"tt": (None, None, 0.75), "ss": (None, None, 1.5)}
    assert kinds == ["core extracted"]


def test_cells_read_transistors_then_model():
    assert model_agreement.cell((360.0, 350.0, 2.78), "%") == "360 / 350 (2.78 %)"
    assert model_agreement.cell((None, None, 0.75), "°") == "0.75 °"


def test_table_has_a_column_for_each_corner(tmp_path):
    write_all(tmp_path)
    rows, _, _ = model_agreement.collect(tmp_path, AGREEMENT, CORNERS)
    lines = model_agreement.table(rows, CORNERS).splitlines()
    assert lines[0] == "| Figure | Row | tt | ss |"
    assert lines[2] == "| UGB at mid-supply, kHz | model_ugb | 360 / 350 (2.78 %) | 368 / 356 (3.26 %) |"


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt", "ugb_err_pct = 1\n")
    with pytest.raises(model_agreement.RecordError, match="at ss"):
        model_agreement.collect(tmp_path, AGREEMENT, CORNERS)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "tt", "transistor_ugb_khz = 360\nugb_khz = 350\nugb_err_pct = 2.78\npm_levels_err_deg = 1\n")
    write_run(tmp_path, "ss", "transistor_ugb_khz = 368\nugb_khz = 356\nugb_err_pct = 3.26\n")
    with pytest.raises(model_agreement.RecordError, match="pm_levels_err_deg"):
        model_agreement.collect(tmp_path, AGREEMENT, CORNERS)


def test_figure_printed_twice_fails(tmp_path):
    write_all(tmp_path, ss="ugb_err_pct = 9\n")
    with pytest.raises(model_agreement.RecordError, match="once expected"):
        model_agreement.collect(tmp_path, AGREEMENT, CORNERS)


def test_garbled_log_fails(tmp_path):
    write_all(tmp_path, tt="model bench: openloop failed\n")
    with pytest.raises(model_agreement.RecordError, match="not a figure line"):
        model_agreement.collect(tmp_path, AGREEMENT, CORNERS)


def test_datasheet_carries_the_recorded_table():
    def table_of(path):
        lines = (ROOT / path).read_text().splitlines()
        start = lines.index(next(line for line in lines if line.startswith("| Figure | Row |")))
        end = start
        while end < len(lines) and lines[end].startswith("|"):
            end += 1
        return lines[start:end]

    assert table_of("doc/datasheet.md") == table_of("runs/model_agreement.md")
