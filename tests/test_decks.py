"""ARTLE2 shared decks."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import decks  # noqa: E402


@pytest.mark.parametrize("name", decks.SHARED)
def test_shared_deck_translates(name):
    source = (decks.BENCHES / f"{name}.sp").read_text()
    text, checks = decks.translate(name, source)
    lines = text.splitlines()

    # Title, top and settings
    assert lines[0].startswith("* ARTLE2 ") and f"from benches/{name}.sp" in lines[0]
    assert ".include spice/artle2.spice" in lines
    assert ".include spice/artle.spice" not in lines
    assert ".include benches/settings.spice" not in lines
    instances = [line for line in lines if line.startswith("Xfilter ")]
    assert len(instances) == 1 and instances[0].split()[-1] == "artle2"

    # One check after every .op, and each stops the run
    operating_points = [line for line in source.splitlines() if line.strip() == "op"]
    assert checks == len(operating_points)
    assert text.count("quit 1") == 3 * checks
    for index, line in enumerate(lines):
        if line.strip() == "op":
            assert lines[index + 1].strip().startswith("let split_middle = abs(v(xfilter.v1)")

    # Probes of the core that drives vout
    assert "xfilter.xcore.xota." not in text

    # Every inner node of the DACs and the string bias listed once, under the filter
    listed = [line for line in lines if line.startswith("set string_nodes = (")]
    assert len(listed) == 1
    assert "xfilter.xcore.xcoarse.dump1_0" in listed[0].split()
    assert text.count("foreach node $string_nodes") == checks


@pytest.mark.parametrize("name", sorted(decks.OWN))
def test_own_deck_checks(name):
    source, middle, core = decks.OWN[name]
    text, checks = decks.own(source, (decks.BENCHES / f"{source}.sp").read_text(), middle, core)
    lines = text.splitlines()
    assert lines[0].startswith("* ARTLE2 ") and f"from benches/{source}.sp" in lines[0]
    assert checks == sum(1 for line in lines if line.strip() == "op")
    assert f"let split_middle = abs(v({middle}) - v(vin))" in lines
    assert f"{core}xcoarse.dump1_0" in text
    assert "split" not in (decks.BENCHES / f"{source}.sp").read_text()


def test_inner_nodes_leave_ports_out():
    nodes = decks.spice.inner_nodes("artle_coarse_dac")
    assert "vkeep" not in nodes and "vdd" not in nodes
    assert len(nodes) == len(set(nodes)) > 100


def test_missing_instance_fails():
    source = "* ARTLE bench\n.include spice/artle.spice\n.control\nop\n.endc\n"
    with pytest.raises(decks.DeckError, match="instance"):
        decks.translate("broken", source)


def test_other_title_fails():
    with pytest.raises(decks.DeckError, match="title"):
        decks.translate("broken", "* Some bench\n")


def test_written_decks(tmp_path):
    assert decks.main(["--output", str(tmp_path)]) == 0
    assert sorted(path.stem for path in tmp_path.glob("*.sp")) == sorted(decks.SHARED + list(decks.OWN))
