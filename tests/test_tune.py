"""ARTLE tuning routine tests."""

import json
import math
import pathlib

import pytest

from artle import fit, model, settings, spice, tune
from artle.tune import TuneError

CASES = pathlib.Path(__file__).parent / "cases"

# Set coefficients of a code map: log fc = log base + (8 coarse + fine) log r, so a coarse step is
# eight fine steps and the fine range of 31 steps covers almost four coarse steps
RATIO = 1.025
BASE_HZ = {1: 0.1, 0: 1.0}
COARSE_UNITS = 8


def grid_fc(triple, coarse_units=COARSE_UNITS):
    select, coarse, fine = triple
    return BASE_HZ[select] * RATIO ** (coarse_units * coarse + fine)


def grid(coarse_units=COARSE_UNITS, reverse=False):
    triples = model.every_triple()
    if reverse:
        triples = triples[::-1]
    return {triple: grid_fc(triple, coarse_units) for triple in triples}


def at_units(select, units):
    return BASE_HZ[select] * RATIO ** units


# Known answers on the set grid

@pytest.mark.parametrize("select, units, expected", [
    (1, 200.0, (1, 22, 24)),        # coarse ceil((200 - 31) / 8) = 22, fine 200 - 176
    (1, 199.0, (1, 21, 31)),        # target equal to the top of coarse 21
    (1, 198.8, (1, 21, 31)),        # just below that boundary
    (1, 199.2, (1, 22, 23)),        # just above it, so coarse 22 and fine 23.2 rounded
    (1, 150.4, (1, 15, 30)),        # fine 30.4 rounds down
    (1, 150.6, (1, 15, 31)),        # fine 30.6 rounds up
    (0, 300.0, (0, 34, 28)),        # 5 pF, 1652 Hz
    (0, 535.0, (0, 63, 31)),        # the top of the map
    (1, 0.0, (1, 0, 0)),            # the bottom of the map
])
def test_known_triples(select, units, expected):
    target = at_units(select, units)
    triple, fc = tune.tune(target, tune.from_table(grid()))
    print(f"target {target:.6g} Hz: {model.triple_name(triple)} at {fc:.6g} Hz")
    assert triple == expected
    assert fc == pytest.approx(grid_fc(expected), rel=1e-12)


@pytest.mark.parametrize("triple", [(1, 30, 31), (0, 50, 31)])
def test_target_equal_to_a_cutoff_comes_back_exactly(triple):
    table = grid()
    assert tune.tune(table[triple], tune.from_table(table)) == (triple, table[triple])


def test_loads_meet_at_the_crossover():
    table = grid()
    below, _ = tune.tune(tune.CROSSOVER_HZ * 0.999, tune.from_table(table))
    at, _ = tune.tune(tune.CROSSOVER_HZ, tune.from_table(table))
    assert below[0] == 1 and at[0] == 0
    assert tune.choose_load(1.0) == 1 and tune.choose_load(1e4) == 0


@pytest.mark.parametrize("units", [200.0, 199.2, 310.7])
def test_order_of_the_map_does_not_matter(units):
    target = at_units(1, units) if at_units(1, units) < tune.CROSSOVER_HZ else at_units(0, units)
    forward = tune.tune(target, tune.from_table(grid()))
    backward = tune.tune(target, tune.from_table(grid(reverse=True)))
    assert forward == backward


@pytest.mark.parametrize("order", [(29, 30), (30, 29)])
def test_nearer_of_two_unequal_fine_codes_wins_in_either_order(order):
    values = {29: 9.0, 30: 10.5}
    column = {code: values[code] for code in order}
    assert settings.choose_fine(column, 10.0) == 30
    assert settings.choose_fine(column, 9.6) == 29


# Refusals

@pytest.mark.parametrize("target", [0.09, 6e5])
def test_target_outside_the_range_is_refused_with_the_range(target):
    with pytest.raises(TuneError, match=r"outside the model's range, 0\.1 Hz to 5\.4\d+e\+05 Hz"):
        tune.tune(target, tune.from_table(grid()))


def test_target_in_a_gap_between_coarse_codes_is_refused():
    # A coarse step of 40 fine steps leaves a gap above each coarse code's fine range
    with pytest.raises(TuneError, match="gap between coarse codes"):
        tune.tune(at_units(1, 40 * 5 + 35), tune.from_table(grid(coarse_units=40)))


def test_a_map_without_a_needed_triple_is_refused():
    table = grid()
    del table[(1, 22, 24)]
    with pytest.raises(TuneError, match="no s1_c22_f24"):
        tune.tune(at_units(1, 200.0), tune.from_table(table))


@pytest.mark.parametrize("text", ["", "abc", "37 Hz", "-5", "0", "nan", "inf", "1e400", None])
def test_garbled_target_is_refused(text):
    with pytest.raises(TuneError, match="target"):
        tune.parse_target(text)


@pytest.mark.parametrize("text", ["", "fast", "TT", "nokit_tt"])
def test_unknown_corner_is_refused(text):
    with pytest.raises(TuneError, match="tt, ss_cold, ss_hot, ff_hot"):
        tune.parse_corner(text)


def test_parsed_target_and_corner():
    assert tune.parse_target("37") == 37.0
    assert tune.parse_target("1.5e3") == 1500.0
    assert tune.parse_corner("ff_hot")["vdd"] == 1.9


@pytest.mark.parametrize("text", ["", "* card\n", ".model a artle\n.model b artle\n", ".model a bsim4\n"])
def test_garbled_card_is_refused(tmp_path, text):
    path = tmp_path / "card.lib"
    path.write_text(text)
    with pytest.raises(TuneError, match="model NAME artle"):
        tune.read_card(path)


def test_missing_card_is_refused(tmp_path):
    with pytest.raises(TuneError, match="cannot be read"):
        tune.read_card(tmp_path / "absent.lib")


def test_command_line_reports_errors_and_exits_two(capsys):
    assert tune.main(["--target", "abc"]) == 2
    assert "target 'abc'" in capsys.readouterr().err
    assert tune.main(["--target", "37", "--corner", "fast"]) == 2
    assert "corner 'fast'" in capsys.readouterr().err


# Steps between cutoffs

@pytest.mark.parametrize("values", [[0.5, 1.0, 1.04, 1.1, 9000.0, 9300.0, 10000.0, 10400.0],
                                    [10400.0, 10000.0, 9300.0, 9000.0, 1.1, 1.04, 1.0, 0.5]])
def test_largest_step_over_the_span_in_either_order(values):
    ratio, below = tune.largest_step(values, (1.0, 1e4))
    assert below == 1.1
    assert ratio == pytest.approx(9000.0 / 1.1)


def test_largest_step_starts_at_the_cutoff_below_the_span():
    ratio, below = tune.largest_step([0.5, 0.9, 1.5, 1.6, 1.7, 2.0], (1.0, 2.0))
    assert (ratio, below) == (pytest.approx(1.5 / 0.9), 0.9)


@pytest.mark.parametrize("values", [[], [1.5, 2.0, 1e5], [0.5, 1.0, 9000.0]])
def test_largest_step_refuses_cutoffs_short_of_the_span(values):
    with pytest.raises(TuneError):
        tune.largest_step(values, (1.0, 1e4))


def test_routine_cutoffs_keep_each_load_on_its_side_of_the_crossover():
    table = {(1, 0, 0): 400.0, (1, 0, 1): 600.0, (0, 0, 0): 450.0, (0, 0, 1): 700.0}
    assert tune.routine_cutoffs(table) == [400.0, 700.0]


# The compiled model

@pytest.fixture
def model_cutoffs(compiled, tmp_path, monkeypatch):
    """Cutoffs of the compiled model at tt, from a card of set coefficients or a recorded card."""
    monkeypatch.setattr(model, "MODEL_BINARY", compiled)
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt"))

    def make(card, name):
        return tune.from_model(card, name, header, tmp_path, spice.corners()["tt"]["vdd"])
    return make


def test_set_coefficients_on_the_compiled_model(model_cutoffs):
    coefficients = json.loads((CASES / "plain_model.json").read_text())
    cutoffs = model_cutoffs(fit.model_card(coefficients, "artle_plain"), "artle_plain")
    top_20, top_21, bottom = (cutoffs([triple])[triple] for triple in ((1, 20, 31), (1, 21, 31), (1, 0, 0)))
    print(f"coarse 20 and 21 at fine 31: {top_20:.5g} and {top_21:.5g} Hz, bottom {bottom:.5g} Hz")

    # Target equal to a code's cutoff, then either side of that coarse boundary
    assert tune.tune(top_20, cutoffs) == ((1, 20, 31), top_20)
    assert tune.tune(top_20 * 0.9999, cutoffs)[0] == (1, 20, 31)
    above, fc = tune.tune(top_20 * 1.0001, cutoffs)
    assert above[:2] == (1, 21)
    column = cutoffs([(1, 21, fine) for fine in range(32)])
    nearest = min(column, key=lambda triple: abs(math.log(column[triple] / (top_20 * 1.0001))))
    assert above == nearest

    # Both loads, and the range
    assert tune.tune(tune.CROSSOVER_HZ * 0.999, cutoffs)[0][0] == 1
    assert tune.tune(tune.CROSSOVER_HZ, cutoffs)[0][0] == 0
    with pytest.raises(TuneError, match="outside the model's range"):
        tune.tune(bottom * 0.99, cutoffs)


def test_recorded_tt_card_gives_the_committed_settings(model_cutoffs):
    # The committed settings come from the schematic core's code map and the card from the extracted
    # core, so the fine code may differ by one
    card, name = tune.read_card(tune.CARDS / "artle_tt.lib")
    cutoffs = model_cutoffs(card, name)
    committed = settings.read_settings()
    for label, target, select in settings.TARGETS:
        (found_select, coarse, fine), fc = tune.tune(target, cutoffs)
        print(f"{label}: routine s{found_select} c{coarse} f{fine} at {fc:.5g} Hz, committed {committed[label]}")
        assert (found_select, coarse) == (select, committed[label][0])
        assert abs(fine - committed[label][1]) <= 1
