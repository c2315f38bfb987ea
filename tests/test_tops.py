import re
import tomllib

import pytest

from benchtools import ROOT

CELL_DECKS = sorted(path for path in [*ROOT.glob("benches/*.sp"), *ROOT.glob("model/*.sp")]
                    if ".include circuits/lowba.spice" in path.read_text())
TOPS = {"signoff/lowba.toml": "lowba", "signoff/lowba_ab.toml": "lowba_ab", "signoff/lowba_core.toml": "lowba"}
CONFIGS = sorted(path.relative_to(ROOT).as_posix() for path in ROOT.glob("signoff/*.toml")
                 if not path.name.endswith(".limits.toml"))


def dut_bodies(text):
    """The bodies of the file's .subckt dut definitions."""
    return re.findall(r"(?ims)^\.subckt dut INP INN OUT EN IREF VDD VSS\n(.*?)^\.ends", text)


def test_every_amplifier_deck_is_found():
    names = {path.relative_to(ROOT).as_posix() for path in CELL_DECKS}
    assert {"benches/follower.sp", "benches/overdrive.sp", "benches/quiescent.sp", "model/junctions.sp"} <= names


@pytest.mark.parametrize("deck", CELL_DECKS, ids=lambda path: path.name)
def test_deck_holds_both_tops_and_instantiates_dut(deck):
    text = deck.read_text()
    for cell in ("lowba_ab", "lowba_stage2ab"):
        assert text.count(f".include circuits/{cell}.spice\n") == 1
    # no instance of an amplifier top, and no inner probe that skips xamp
    instances = [line.split() for line in text.splitlines() if line[:1].lower() == "x"]
    assert not [words for words in instances if words[-1] in ("lowba", "lowba_ab")]
    assert not re.search(r"(?i)xdut\w*\.(?!xamp\.)", text)
    reaches = ".include benches/fixture.inc" in text or ".include benches/dut.inc" in text
    assert reaches or ".include benches/tops.inc" in text


@pytest.mark.parametrize("config, top", TOPS.items())
def test_each_configuration_names_its_own_top(config, top):
    with open(ROOT / config, "rb") as handle:
        includes = tomllib.load(handle)["spice"]["include"]
    assert includes == [f"benches/top_{top}.inc"]
    (body,) = dut_bodies((ROOT / includes[0]).read_text())
    assert body.split() == ["xamp", "INP", "INN", "OUT", "EN", "IREF", "VDD", "VSS", top]


def reaches_dut(deck):
    text = (ROOT / deck).read_text()
    return any(f".include benches/{name}" in text for name in ("fixture.inc", "dut.inc", "tops.inc"))


@pytest.mark.parametrize("config", CONFIGS)
def test_every_configuration_with_an_amplifier_deck_names_a_top(config):
    # without its own top, tops.inc's dut would put both amplifiers on the same pins
    with open(ROOT / config, "rb") as handle:
        settings = tomllib.load(handle)
    decks = [bench["deck"] for bench in settings.get("bench", []) if "deck" in bench]
    if any(reaches_dut(deck) for deck in decks):
        assert config in TOPS


def test_signoff_sees_both_tops_from_the_decks():
    (body,) = dut_bodies((ROOT / "benches" / "tops.inc").read_text())
    assert [line.split()[-1] for line in body.splitlines()] == ["lowba", "lowba_ab"]
    assert (ROOT / "benches" / "dut.inc").read_text().splitlines()[:2] == [
        ".include tops.inc", "xdut inp inn out en iref vdd 0 dut"]
