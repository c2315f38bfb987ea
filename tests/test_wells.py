import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wells  # noqa: E402

CASES = ROOT / "tests" / "cases"
NPN = "sky130_fd_pr__npn_05v5_W1p00L2p00"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
SMALL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"

# one input's two wells: 100 um2 and 40 um of p-well, 200 um2 and 60 um of n-well
WELLS = [("INP", "p-well in deep n-well", 100.0, 40.0), ("INP", "n-well", 200.0, 60.0),
         ("VDD", "n-well", 500.0, 90.0)]


def rows_of_case():
    capacitors, bipolars = wells.read_wells_cell(CASES / "wells_cell.spice")
    rows = wells.terms(WELLS, wells.extracted_ff(CASES / "wells_extracted.spice"),
                       wells.base_collector_ff(CASES / "wells_bipolars.txt"), bipolars)
    return {(row["net"], row["rail"]): row for row in rows}, capacitors


# known answers

def test_base_collector_from_the_collector_current():
    values = wells.base_collector_ff(CASES / "wells_bipolars.txt")
    assert values[NPN] == pytest.approx(12.0, abs=0.01)
    assert values[PNP] == pytest.approx(10.0, abs=0.01)
    assert values[SMALL] == pytest.approx(5.0, abs=0.01)


def test_extracted_sums_both_orders_of_a_pair():
    pairs = wells.extracted_ff(CASES / "wells_extracted.spice")
    assert pairs[frozenset(("INP", "VDD"))] == pytest.approx(25.0)
    assert pairs[frozenset(("INP", "VSS"))] == pytest.approx(10.0)


def test_each_term_of_a_well():
    rows, _ = rows_of_case()
    pwell = rows[("INP", "VDD")]
    assert pwell["card"] == pytest.approx(0.389 * 100 + 0.374 * 40)
    assert pwell["extracted"] == pytest.approx(25.0)
    assert pwell["bipolars"] == pytest.approx(24.0, abs=0.01)
    assert pwell["left"] == pytest.approx(53.86 - 25.0 - 24.0, abs=0.02)
    nwell = rows[("INP", "VSS")]
    assert nwell["card"] == pytest.approx(0.092 * 200 + 0.58 * 60)
    assert nwell["left"] == pytest.approx(53.2 - 10.0 - 10.0, abs=0.02)


def test_rail_wells_are_not_rows():
    rows, _ = rows_of_case()
    assert ("VDD", "VSS") not in rows


def test_committed_cell_matches():
    rows, capacitors = rows_of_case()
    assert wells.problems(list(rows.values()), capacitors) == []


# what must fail

def test_a_wrong_value_is_reported():
    rows, capacitors = rows_of_case()
    capacitors[frozenset(("INP", "VSS"))] = ("CW2", 66.0)
    found = wells.problems(list(rows.values()), capacitors)
    assert len(found) == 1 and "CW2" in found[0]


def test_a_negative_term_must_leave_the_capacitor_out():
    rows, capacitors = rows_of_case()
    row = rows[("INP", "VDD")]
    row["left"] = -3.0
    found = wells.problems([row], capacitors)
    assert len(found) == 1 and "left out" in found[0]
    del capacitors[frozenset(("INP", "VDD"))]
    assert wells.problems([row], capacitors) == []


def test_a_missing_capacitor_is_reported():
    rows, capacitors = rows_of_case()
    del capacitors[frozenset(("INP", "VSS"))]
    found = wells.problems(list(rows.values()), capacitors)
    assert len(found) == 1 and "no capacitor" in found[0]


def test_a_negative_collector_current_fails():
    with pytest.raises(wells.WellError):
        wells.base_collector_ff(CASES / "wells_bipolars_negative.txt")


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "one_row.txt", "missing.txt"])
def test_a_bad_bipolar_run_fails(name):
    with pytest.raises(wells.WellError):
        wells.base_collector_ff(CASES / name)


@pytest.mark.parametrize("name", ["wells_extracted_garbled.spice", "empty.txt", "missing.spice"])
def test_a_bad_extraction_fails(name):
    with pytest.raises(wells.WellError):
        wells.extracted_ff(CASES / name)


def test_an_unknown_bipolar_fails():
    with pytest.raises(wells.WellError):
        wells.read_wells_cell(CASES / "wells_cell_unknown.spice")


def test_the_main_run_fails_on_a_missing_input(tmp_path, capsys):
    assert wells.main(["--bipolars", str(tmp_path / "none.txt"),
                       "--extracted", str(CASES / "wells_extracted.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
