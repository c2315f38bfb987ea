import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("mismatch", ROOT / "tools" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def write_samples(folder, values, corner="tt", bench="quiescent"):
    """One run folder a sample, numbered from 1, each with a post.log printing isup_ua and p_uw."""
    for number, value in enumerate(values, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"iq_ua = 1.6\np_uw = {1.2 * value:.6g}\nisup_ua = {value:.6g}\n")


def run_main(folder, capsys, *extra, samples=4):
    code = mismatch.main([str(folder), "quiescent", *extra, "--samples", str(samples)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed(text):
    """The printed statistics by figure: mean, sigma, least, largest."""
    rows = {}
    for line in text.splitlines()[2:]:
        name, *numbers = line.split()
        rows[name] = [float(number) for number in numbers]
    return rows


def test_known_answer(tmp_path, capsys):
    # by hand: mean 2.5, sample sigma sqrt(5/3) = 1.291
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    code, out, _ = run_main(tmp_path, capsys, "isup_ua", "p_uw")
    assert code == 0
    assert out.startswith("quiescent at tt, 4 mismatch samples")
    rows = printed(out)
    assert rows["isup_ua"] == pytest.approx([2.5, 1.291, 1.0, 4.0], abs=1e-3)
    assert rows["p_uw"] == pytest.approx([3.0, 1.549, 1.2, 4.8], abs=1e-3)


@pytest.mark.parametrize("values", [[4.0, 1.0, 3.0, 2.0], [2.0, 3.0, 1.0, 4.0]])
def test_least_and_largest_in_either_order(tmp_path, capsys, values):
    write_samples(tmp_path, values)
    code, out, _ = run_main(tmp_path, capsys, "isup_ua")
    assert code == 0
    assert printed(out)["isup_ua"][2:] == [1.0, 4.0]


def test_other_corners_and_nominal_runs_left_out(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    write_samples(tmp_path, [50.0, 60.0], corner="ss")
    nominal = tmp_path / "spec" / "quiescent" / "tt"
    nominal.mkdir()
    (nominal / "post.log").write_text("isup_ua = 100\n")
    code, out, _ = run_main(tmp_path, capsys, "isup_ua")
    assert code == 0
    assert printed(out)["isup_ua"][0] == pytest.approx(2.5)


def test_reads_a_sample_of_the_deck(tmp_path, capsys):
    # lowba_ab at tt, first seed
    write_samples(tmp_path, [1.0, 2.0])
    shutil.copy(CASES / "mismatch_quiescent_post.log", tmp_path / "spec" / "quiescent" / "tt_sample_2" / "post.log")
    code, out, _ = run_main(tmp_path, capsys, "isup_ua", samples=2)
    assert code == 0
    assert printed(out)["isup_ua"][3] == pytest.approx(5.850, abs=1e-3)


def test_wrong_count_fails(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    code, out, error = run_main(tmp_path, capsys, "isup_ua")
    assert code == 1 and out == ""
    assert "3 samples at tt, 4 expected" in error


def test_gap_in_the_samples_fails(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0, 5.0])
    shutil.rmtree(tmp_path / "spec" / "quiescent" / "tt_sample_3")
    code, _, error = run_main(tmp_path, capsys, "isup_ua")
    assert code == 1
    assert "sample 3 missing" in error


def test_no_runs_fails(tmp_path, capsys):
    code, _, error = run_main(tmp_path, capsys, "isup_ua")
    assert code == 1
    assert "no runs of quiescent" in error
    write_samples(tmp_path, [1.0, 2.0], corner="ss")
    code, _, error = run_main(tmp_path, capsys, "isup_ua")
    assert code == 1
    assert "no mismatch samples at tt" in error


def test_missing_log_fails(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (tmp_path / "spec" / "quiescent" / "tt_sample_2" / "post.log").unlink()
    code, _, error = run_main(tmp_path, capsys, "isup_ua")
    assert code == 1
    assert "cannot read" in error


@pytest.mark.parametrize("text, reason", [
    ("isup_ua = 5.8#\n", "not a number"),
    ("isup_ua 5.8\n", "not a figure line"),
    ("isup_ua = nan\n", "not finite"),
    ("isup_ua = 5.8\nisup_ua = 5.9\n", "printed twice"),
    ("p_uw = 7.0\n", "no figure isup_ua"),
])
def test_garbled_log_fails(tmp_path, capsys, text, reason):
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (tmp_path / "spec" / "quiescent" / "tt_sample_4" / "post.log").write_text(text)
    code, out, error = run_main(tmp_path, capsys, "isup_ua")
    assert code == 1 and out == ""
    assert reason in error


def test_one_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="at least 2"):
        mismatch.statistics([5.8])
