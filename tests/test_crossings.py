import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def parsed(name):
    return crossings.parse_sim_output((CASES / name).read_text())


def case_rows():
    return crossings.load_config(CASES / "crossings_config.toml", ROOT)[2]


# signoff sim output

def test_openloop_rows_parsed():
    rows, schematic = parsed("crossings_openloop.txt")
    assert list(rows) == ["aol", "ugb", "pm", "ugb_stretch"]
    assert rows["aol"].value == pytest.approx(76.2977)
    assert rows["aol"].unit == "dB"
    assert rows["pm"].value == pytest.approx(50.8176)
    assert rows["pm"].count == 9
    assert rows["pm"].limit == "at least 50"
    assert rows["pm"].met
    assert not rows["ugb_stretch"].met
    assert rows["ugb_stretch"].value == pytest.approx(186.666)
    assert schematic == {"lowba_stage2", "lowba_bias", "lowba_wells"}


def test_two_sided_limits_and_a_miss():
    rows, schematic = parsed("crossings_bias_block.txt")
    assert rows["bias_n_unit"].met
    assert not rows["bias_p_unit"].met
    assert rows["bias_p_unit"].value == pytest.approx(0.0696625)
    assert crossings.parse_limit(rows["bias_n_unit"].limit) == (0.08, 0.12)
    assert crossings.parse_limit(rows["bias_vmn_forward"].limit) == (None, 300)
    assert schematic == {"lowba_bias"}


def test_rows_of_both_loads_parsed():
    rows, schematic = parsed("crossings_openloop_ab.txt")
    assert list(rows) == ["aol", "ugb", "pm", "ugb_stretch", "aol_10k", "ugb_10k", "pm_10k"]
    assert rows["aol"].value == pytest.approx(115.291)
    assert rows["aol_10k"].value == pytest.approx(84.8182)
    assert rows["pm_10k"].value == pytest.approx(55.8077)
    assert rows["pm_10k"].count == 9
    assert rows["pm_10k"].met
    assert not rows["ugb_stretch"].met
    assert schematic == {"lowba_bias", "lowba_wells", "lowba_stage2ab"}


def test_unmeasured_row_is_a_miss():
    rows, schematic = parsed("crossings_not_measured.txt")
    assert rows["follower"].status == "not measured"
    assert rows["follower"].value is None
    assert not rows["follower"].met
    assert "err_mv" in rows["follower"].fault
    assert schematic == set()


def test_missing_row_fails():
    rows, _ = parsed("crossings_missing_row.txt")
    with pytest.raises(crossings.CrossingError, match="no row pm"):
        crossings.pick_rows(rows, case_rows(), "openloop")


def test_bench_without_rows_fails():
    rows, _ = parsed("crossings_openloop.txt")
    with pytest.raises(crossings.CrossingError, match="at all"):
        crossings.pick_rows(rows, case_rows(), "startup")


@pytest.mark.parametrize("name, reason", [
    ("crossings_garbled.txt", "not understood"),
    ("crossings_no_netlists.txt", "netlists"),
])
def test_bad_output_fails(name, reason):
    with pytest.raises(crossings.CrossingError, match=reason):
        parsed(name)


def test_bad_limit_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_limit("at lest 50")


# configuration

def test_config_corners_and_rows():
    own, every, rows = crossings.load_config(CASES / "crossings_config.toml", ROOT)
    assert [corner.name for corner in own] == ["sf_hot"]
    assert [corner.name for corner in every] == ["sf_hot", "tt"]
    assert own[0].conditions() == ("sf", 1.1, 70.0, "high", "high")
    assert every[1].conditions() == ("tt", 1.2, 27.0, "typ", "typ")
    assert [row["name"] for row in crossings.expected_rows(rows, "follower")] == ["follower"]
    assert crossings.expected_rows(rows, "offset") == []
    assert [row["name"] for row in crossings.expected_rows(rows, "bias_block")] == ["bias_n_unit", "bias_p_unit"]


@pytest.mark.parametrize("config, target, first", [
    ("tools/crossings.toml", "make crossings", "bias_block"),
    ("tools/crossings_ab.toml", "make crossings VARIANT=ab", "gm"),
])
def test_plan_follows_the_included_configuration(config, target, first):
    plan = crossings.plan_of(ROOT / config)
    assert plan.target == target
    assert plan.benches[0][0] == first


def test_class_ab_plan_and_rows():
    plan = crossings.plan_of(ROOT / "tools" / "crossings_ab.toml")
    assert {"quiescent", "openloop", "power"} <= {bench for bench, _ in plan.benches}
    rows = crossings.load_config(ROOT / "tools" / "crossings_ab.toml", ROOT)[2]
    names = {bench: [row["name"] for row in crossings.expected_rows(rows, bench)] for bench, _ in plan.benches}
    assert {"aol", "aol_10k", "pm", "pm_10k"} <= set(names["openloop"])
    assert {"iq", "iq_10k", "vabp_10k", "vabn_10k"} <= set(names["quiescent"])
    assert {"power_all", "power_10k"} <= set(names["power"])
    assert "power_mismatch" not in names["quiescent"]


@pytest.mark.parametrize("include", ['"tests/cases/crossings_limits.toml"',
                                     '["signoff/lowba.toml", "signoff/lowba_ab.toml"]'])
def test_plan_of_unknown_configuration_fails(tmp_path, include):
    config = tmp_path / "crossings.toml"
    config.write_text(f"include = {include}\n")
    with pytest.raises(crossings.CrossingError, match="exactly one"):
        crossings.plan_of(config)


def test_simulate_leaves_samples_out(tmp_path, monkeypatch):
    calls = []

    class Done:
        stdout, stderr, returncode = "out\n", "", 0

    def run(command, **_):
        calls.append(command)
        return Done()

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", run)
    corner = crossings.Corner("sf_hot", "sf", 1.1, 70, "high", "high")
    plan = crossings.PLANS["signoff/lowba_ab.toml"]
    _, code, folder = crossings.simulate("tools/crossings_ab.toml", corner, "quiescent", plan)
    command = calls[0]
    assert command[command.index("--samples") + 1] == "0"
    assert command[command.index("--corner") + 1] == "sf_hot"
    assert command[command.index("--out") + 1] == "build/signoff/corners_ab-sf_hot-quiescent"
    assert code == 0
    assert (folder / "sim.txt").read_text() == "out\n"


def test_run_header_matches_corner():
    corner = crossings.Corner("sf_hot", "sf", 1.1, 70, "high", "high")
    crossings.check_header((CASES / "crossings_run.sp").read_text(), corner)


@pytest.mark.parametrize("corner", [
    crossings.Corner("fs_cold", "fs", 1.1, 0, "high", "high"),
    crossings.Corner("sf_hot", "sf", 1.3, 70, "high", "high"),
    crossings.Corner("sf_hot", "sf", 1.1, 70, "low", "low"),
    crossings.Corner("sf_hot", "sf", 1.1, 70),
])
def test_run_header_mismatch_fails(corner):
    with pytest.raises(crossings.CrossingError, match="made for"):
        crossings.check_header((CASES / "crossings_run.sp").read_text(), corner)


def test_run_without_header_fails():
    with pytest.raises(crossings.CrossingError, match="run at"):
        crossings.check_header((CASES / "crossings_config.toml").read_text(), crossings.Corner("tt", "tt", 1.2, 27))


# worst over the crossings

@pytest.mark.parametrize("pairs", [
    [("ss_cold", 59.96), ("ff_rc_high", 52.1), ("fs_cold", 64.0)],
    [("fs_cold", 64.0), ("ff_rc_high", 52.1), ("ss_cold", 59.96)],
])
def test_worst_of_a_minimum(pairs):
    assert crossings.worst(pairs, "at least 50") == ("ff_rc_high", 52.1)


@pytest.mark.parametrize("pairs", [
    [("sf_hot", 419.0), ("fs_cold", 381.0)],
    [("fs_cold", 381.0), ("sf_hot", 419.0)],
])
def test_worst_of_a_maximum(pairs):
    assert crossings.worst(pairs, "at most 450") == ("sf_hot", 419.0)


@pytest.mark.parametrize("pairs", [
    [("a", 0.115), ("b", 0.09)],
    [("b", 0.09), ("a", 0.115)],
])
def test_worst_of_a_band(pairs):
    assert crossings.worst(pairs, "at least 0.08, at most 0.12") == ("a", 0.115)


# record

def test_record_keeps_misses_and_errors():
    config = CASES / "crossings_config.toml"
    rows = case_rows()
    own = crossings.load_config(config, ROOT)[0][0]
    found, _ = parsed("crossings_bias_block.txt")
    good = crossings.Run(own, "bias_block", "lowba_bias", rows=[found["bias_n_unit"]])
    missed = crossings.Run(own, "bias_block", "lowba_bias", rows=[found["bias_p_unit"]])
    bad = crossings.Run(own, "follower", "lowba", error="the netlist of lowba_core changed during the crossings")
    netlists = {"lowba_bias": ("schematic", "0123456789ab")}
    plan = crossings.PLANS["signoff/lowba.toml"]
    text = crossings.record(config, "runs/crossings.md", [good, missed, bad], netlists, rows, plan)
    assert text.startswith("Generated by tools/crossings.py (`make crossings`")
    assert "| sf_hot | sf | high | 1.1 | 70 | bias_block | lowba_bias | bias_n_unit | bias_block.vtn_unit_ua | 0.09739 uA |" in text
    assert "error: the netlist of lowba_core changed" in text
    assert "from the schematic, lowba_bias 0123456789ab" in text
    assert "| bias_p_unit | bias_block.vtp_unit_ua | 0.06966 uA | at least 0.08, at most 0.12 | missed |" in text
    assert crossings.failed([good, missed, bad], rows) == [missed, bad]


def test_class_ab_record_names_its_target_and_blocks():
    config = CASES / "crossings_config.toml"
    rows = case_rows()
    own = crossings.load_config(config, ROOT)[0][0]
    found, _ = parsed("crossings_bias_block.txt")
    run = crossings.Run(own, "bias_block", "lowba_bias", rows=[found["bias_n_unit"]])
    plan = crossings.PLANS["signoff/lowba_ab.toml"]
    text = crossings.record(config, "runs/crossings_ab.md", [run], {}, rows, plan)
    assert text.startswith("Generated by tools/crossings.py (`make crossings VARIANT=ab`")
    assert "--record runs/crossings_ab.md" in text
    assert "--out build/signoff/corners_ab-CORNER-BENCH" in text
    assert "lowba_stage2ab by quiescent and openloop" in text
