import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("characterise", ROOT / "tools" / "characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

CORNERS = ("tt", "ss", "ff")
FIGURES = [
    ("psrr", "psrr_1k_db", "Supply rejection, 1 kHz", "dB", "one"),
    ("openloop", "pm_deg", "Least phase margin", "deg", "min"),
    ("openloop", "ugb_level_khz", "Greatest UGB", "kHz", "max"),
]


def write_run(root, bench, corner, post, extracted=True, name=None):
    folder = root / (name or f"{bench}-{corner}") / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n")
    core = "* lowba_core, extracted by Magic\n" if extracted else "* lowba_core\n"
    (folder / "cells.spice").write_text(f"{core}.subckt lowba_core A B\n.ends\n")
    (folder / "run.log").write_text("")
    return folder


def write_all(root, psrr=(57.0, 61.5, 52.25), margins=((62.0, 55.0), (70.0, 66.0), (58.0, 59.0))):
    for corner, rejection, pair in zip(CORNERS, psrr, margins):
        write_run(root, "psrr", corner, f"psrr_1k_db = {rejection}\npsrr_100k_db = 20\n")
        lines = [f"pm_deg = {value}" for value in pair]
        lines += [f"ugb_level_khz = {100 + value}" for value in pair]
        write_run(root, "openloop", corner, "\n".join(lines) + "\n")


def test_values_at_each_corner(tmp_path):
    write_all(tmp_path)
    rows, kinds, _ = characterise.collect(tmp_path, FIGURES, CORNERS)
    values = {name: row for _, name, _, _, row in rows}
    assert values["psrr_1k_db"] == {"tt": 57.0, "ss": 61.5, "ff": 52.25}
    assert kinds == ["core extracted"]


@pytest.mark.parametrize("margins", [((62.0, 55.0), (70.0, 66.0), (58.0, 59.0)),
                                     ((55.0, 62.0), (66.0, 70.0), (59.0, 58.0))])
def test_repeated_figure_reduces_either_order(tmp_path, margins):
    write_all(tmp_path, margins=margins)
    rows, _, _ = characterise.collect(tmp_path, FIGURES, CORNERS)
    values = {name: row for _, name, _, _, row in rows}
    assert values["pm_deg"] == {"tt": 55.0, "ss": 66.0, "ff": 58.0}
    assert values["ugb_level_khz"] == {"tt": 162.0, "ss": 170.0, "ff": 159.0}


@pytest.mark.parametrize("order", [(57.0, 61.5, 52.25), (52.25, 57.0, 61.5), (61.5, 52.25, 57.0)])
def test_spread_in_any_order(tmp_path, order):
    write_all(tmp_path, psrr=order)
    rows, _, _ = characterise.collect(tmp_path, FIGURES, CORNERS)
    psrr = next(row for _, name, _, _, row in rows if name == "psrr_1k_db")
    assert characterise.spread(psrr) == (52.25, 61.5)


def test_record_table(tmp_path):
    write_all(tmp_path)
    rows, kinds, dates = characterise.collect(tmp_path, FIGURES, CORNERS)
    text = characterise.record(rows, kinds, dates, CORNERS)
    line = next(line for line in text.splitlines() if "psrr_1k_db" in line)
    assert line.split("|")[4:9] == [" 57 ", " 61.5 ", " 52.25 ", " 52.25 ", " 61.5 "]
    assert "core extracted" in text


def test_duplicate_runs_fail(tmp_path):
    write_all(tmp_path)
    write_run(tmp_path, "psrr", "tt", "psrr_1k_db = 1\n", name="psrr-again")
    with pytest.raises(characterise.RecordError, match="in both"):
        characterise.collect(tmp_path, FIGURES, CORNERS)


def test_missing_corner_fails(tmp_path):
    write_all(tmp_path)
    for path in (tmp_path / "psrr-ff").rglob("*"):
        if path.is_file():
            path.unlink()
    with pytest.raises(characterise.RecordError, match="ff"):
        characterise.collect(tmp_path, FIGURES, CORNERS)


def test_missing_figure_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "psrr-ss/spec/psrr/ss/post.log").write_text("psrr_100k_db = 20\n")
    with pytest.raises(characterise.RecordError, match="no figure psrr_1k_db"):
        characterise.collect(tmp_path, FIGURES, CORNERS)


def test_missing_post_log_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "psrr-tt/spec/psrr/tt/post.log").unlink()
    with pytest.raises(characterise.RecordError, match="cannot read"):
        characterise.collect(tmp_path, FIGURES, CORNERS)


@pytest.mark.parametrize("text, reason", [
    ("psrr_1k_db = abc\n", "not a number"),
    ("psrr_1k_db = nan\n", "not finite"),
    ("measure psrr: no vector v(out)\n", "not a figure line"),
    ("", "no figure"),
])
def test_garbled_post_log_fails(tmp_path, text, reason):
    write_all(tmp_path)
    (tmp_path / "psrr-tt/spec/psrr/tt/post.log").write_text(text)
    with pytest.raises(characterise.RecordError, match=reason):
        characterise.collect(tmp_path, FIGURES, CORNERS)


def test_single_figure_printed_twice_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "psrr-tt/spec/psrr/tt/post.log").write_text("psrr_1k_db = 1\npsrr_1k_db = 2\n")
    with pytest.raises(characterise.RecordError, match="2 times"):
        characterise.collect(tmp_path, FIGURES, CORNERS)


def test_main_writes_nothing_on_error(tmp_path, capsys):
    record = tmp_path / "record.md"
    assert characterise.main([str(tmp_path / "absent"), "--record", str(record)]) == 1
    assert not record.exists()
    assert "characterise.py" in capsys.readouterr().err


def test_schematic_runs_are_named(tmp_path):
    write_all(tmp_path)
    folder = tmp_path / "psrr-ss/spec/psrr/ss"
    (folder / "cells.spice").write_text("* lowba_core\n.subckt lowba_core A B\n.ends\n")
    _, kinds, _ = characterise.collect(tmp_path, FIGURES, CORNERS)
    assert kinds == ["core extracted", "schematic"]
