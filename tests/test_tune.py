"""ARTLE tuning routine tests."""

import importlib.util
import json
import math
import pathlib

import pytest

from artle import codemap, fit, model, settings, spice, tune
from artle.tune import TuneError

CASES = pathlib.Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("artle_tune_record",
                                              pathlib.Path(__file__).resolve().parents[1] / "tools" / "tune_record.py")
tune_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tune_record)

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

# A fine range covers units 8 coarse to 8 coarse + 31, so its middle sits at 8 coarse + 15.5
@pytest.mark.parametrize("select, units, expected", [
    (1, 200.0, (1, 23, 16)),        # middles at 191.5, 199.5 and 207.5, so coarse 23
    (1, 199.0, (1, 23, 15)),
    (1, 195.4, (1, 22, 19)),        # 3.9 from the middle of 22, 4.1 from that of 23
    (1, 195.6, (1, 23, 12)),        # 4.1 from the middle of 22, 3.9 from that of 23
    (1, 150.4, (1, 17, 14)),        # fine 14.4 rounds down
    (1, 150.6, (1, 17, 15)),        # fine 14.6 rounds up
    (1, 10.0, (1, 0, 10)),          # only coarse 0 and 1 hold it, and 1 has its fine range above
    (0, 300.0, (0, 36, 12)),        # 5 pF, 1652 Hz
    (0, 535.0, (0, 63, 31)),        # the top of the map, held by coarse 63 alone
    (1, 0.0, (1, 0, 0)),            # the bottom of the map
])
def test_known_triples(select, units, expected):
    target = at_units(select, units)
    triple, fc = tune.tune(target, tune.from_table(grid()))
    print(f"target {target:.6g} Hz: {model.triple_name(triple)} at {fc:.6g} Hz")
    assert triple == expected
    assert fc == pytest.approx(grid_fc(expected), rel=1e-12)


@pytest.mark.parametrize("units, lowest, middle", [
    (200.0, (22, 24), (23, 16)),
    (199.0, (21, 31), (23, 15)),
    (150.4, (15, 30), (17, 14)),
])
def test_middle_rule_differs_from_the_lowest_coarse_rule(units, lowest, middle):
    # The lowest coarse code that holds the target is the rule of the committed settings
    table = grid()
    target = at_units(1, units)

    def fine_column(select, coarse, target):
        return {fine: table[(select, coarse, fine)] for fine in range(32)}
    assert settings.choose(table, 1, target, fine_column)[:2] == lowest
    assert tune.tune(target, tune.from_table(table))[0] == (1, *middle)


@pytest.mark.parametrize("triple", [(1, 30, 15), (0, 50, 16)])
def test_target_equal_to_a_cutoff_near_a_middle_comes_back_exactly(triple):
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


# Coarse choice by the middle of the fine range

# Coarse 4 spans 2 to 8 Hz (middle 4 Hz), coarse 9 spans 4 to 36 Hz (middle 12 Hz)
RANGES = {4: (2.0, 8.0), 9: (4.0, 36.0)}


@pytest.mark.parametrize("order", [(4, 9), (9, 4)])
@pytest.mark.parametrize("target, expected", [(6.5, 4), (7.5, 9), (4.0, 4), (8.0, 9), (3.0, 4), (20.0, 9)])
def test_nearer_middle_wins_in_either_order(order, target, expected):
    # 4 Hz and 12 Hz are equally far from sqrt(48) = 6.93 Hz in log frequency
    ranges = {code: RANGES[code] for code in order}
    assert tune.choose_coarse(ranges, target) == expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tie_between_middles_goes_to_the_lower_coarse_code(order):
    # Middles at 4 and 16 Hz, exact in binary, and the target 8 Hz is a factor of 2 from each
    ranges = {code: {0: (1.0, 16.0), 1: (4.0, 64.0)}[code] for code in order}
    assert tune.choose_coarse(ranges, 8.0) == 0
    assert tune.choose_coarse(ranges, 8.0 * (1 + 1e-9)) == 1


def test_middle_is_the_geometric_mean():
    assert tune.middle(2.0, 8.0) == pytest.approx(4.0, rel=1e-15)
    assert tune.middle(0.5, 50.0) == pytest.approx(5.0, rel=1e-15)


@pytest.mark.parametrize("target, where", [
    (1.0, r"below fine 0 of every coarse code \(2 Hz\)"),
    (50.0, r"above fine 31 of every coarse code \(36 Hz\)"),
])
def test_target_held_by_no_fine_range_is_refused(target, where):
    with pytest.raises(TuneError, match=where):
        tune.choose_coarse(RANGES, target)


def test_a_range_of_nan_holds_nothing():
    with pytest.raises(TuneError, match="below fine 0 of every coarse code"):
        tune.choose_coarse({0: (math.nan, math.nan)}, 3.0)
    with pytest.raises(TuneError):
        tune.choose_coarse({}, 3.0)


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
    del table[(1, 23, 16)]
    with pytest.raises(TuneError, match="no s1_c23_f16"):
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


# The record of the two rules

BENCH = """[model] filter on transistors at 35 code triples and 2 more that the tuning routine picks
[model] target 1 Hz: s1_c06_f31, model 1.015 Hz, transistors 1.0121 Hz, +1.21 % from the target
[model] target 1000 Hz: s0_c35_f31, model 1013.3 Hz, transistors 1017.8 Hz, +1.78 % from the target
[model] worst target 1000 Hz, +1.783 %
tune_err_pct = 1.7829
"""


def test_bench_record_is_read():
    targets, worst = tune_record.read_bench(BENCH, "bench")
    assert worst == 1.7829
    assert targets == {1.0: ((1, 6, 31), 1.015, 1.0121, 1.21), 1000.0: ((0, 35, 31), 1013.3, 1017.8, 1.78)}


@pytest.mark.parametrize("text, message", [
    ("", "no target lines"),
    (BENCH.replace("tune_err_pct = 1.7829\n", ""), "one tune_err_pct line"),
    (BENCH + "tune_err_pct = 2.0\n", "one tune_err_pct line"),
    (BENCH.replace("tune_err_pct = 1.7829", "tune_err_pct = n/a"), "cannot read"),
    (BENCH.replace("transistors 1.0121 Hz", "transistors failed"), "bench:2: cannot read"),
    (BENCH.replace("target 1000 Hz:", "target 1 Hz:"), "repeated"),
])
def test_garbled_bench_record_is_refused(text, message):
    with pytest.raises(tune_record.RecordError, match=message):
        tune_record.read_bench(text, "bench")


@pytest.mark.parametrize("errors", [{1.0: -2.0, 3.0: 1.5}, {3.0: 1.5, 1.0: -2.0}])
def test_worst_error_keeps_its_sign_in_either_order(errors):
    assert tune_record.worst(errors) == (1.0, -2.0)
    flipped = {key: -value for key, value in errors.items()}
    assert tune_record.worst(flipped) == (1.0, 2.0)


def test_worst_of_nothing_is_refused():
    with pytest.raises(tune_record.RecordError):
        tune_record.worst({})


def test_error_and_sweep():
    assert tune_record.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert tune_record.error_pct(49.0, 50.0) == pytest.approx(-2.0)
    sweep = tune_record.sweep_targets((1.0, 1e4), 200)
    assert len(sweep) == 801
    assert sweep[0] == 1.0 and sweep[-1] == pytest.approx(1e4, rel=1e-12)
    assert sweep[200] == pytest.approx(10.0, rel=1e-12)


def test_both_rules_on_the_grid():
    table = grid()
    target = at_units(1, 200.0)
    assert tune_record.lowest_coarse(target, table) == ((1, 22, 24), pytest.approx(grid_fc((1, 22, 24))))
    assert tune_record.middle_rule(target, table) == ((1, 23, 16), pytest.approx(grid_fc((1, 23, 16))))


def test_bench_triples_must_follow_the_rule():
    table = grid()
    target = at_units(1, 200.0)
    fc = grid_fc((1, 23, 16))
    tune_record.check_bench({target: ((1, 23, 16), fc, fc, 0.0)}, tune_record.middle_rule, table, "bench")
    with pytest.raises(tune_record.RecordError, match="s1_c22_f24, but the rule gives s1_c23_f16"):
        tune_record.check_bench({target: ((1, 22, 24), fc, fc, 0.0)}, tune_record.middle_rule, table, "bench")
    with pytest.raises(tune_record.RecordError, match="the code map"):
        tune_record.check_bench({target: ((1, 23, 16), fc * 1.01, fc, 0.0)}, tune_record.middle_rule, table,
                                "bench")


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
    ends = cutoffs([(1, coarse, fine) for coarse in range(64) for fine in (0, 31)])
    bottom = ends[(1, 0, 0)]
    middle_20 = tune.middle(ends[(1, 20, 0)], ends[(1, 20, 31)])
    print(f"coarse 20 spans {ends[(1, 20, 0)]:.5g} to {ends[(1, 20, 31)]:.5g} Hz, middle {middle_20:.5g} Hz, "
          f"bottom {bottom:.5g} Hz")

    # Target at the middle of coarse 20, then the rule worked by hand from the cutoffs
    assert tune.tune(middle_20, cutoffs)[0][:2] == (1, 20)
    middles = {coarse: tune.middle(ends[(1, coarse, 0)], ends[(1, coarse, 31)]) for coarse in range(64)}
    for target in (middle_20 * 1.07, 31.0, 250.0):
        holding = [coarse for coarse in range(64) if ends[(1, coarse, 0)] <= target <= ends[(1, coarse, 31)]]
        coarse = min(holding, key=lambda code: abs(math.log(target / middles[code])))
        column = cutoffs([(1, coarse, fine) for fine in range(32)])
        nearest = min(column, key=lambda triple: abs(math.log(column[triple] / target)))
        print(f"target {target:.5g} Hz: coarse {coarse} of {holding}, nearest {model.triple_name(nearest)}")
        assert tune.tune(target, cutoffs) == (nearest, column[nearest])

    # Both loads, and the range
    assert tune.tune(tune.CROSSOVER_HZ * 0.999, cutoffs)[0][0] == 1
    assert tune.tune(tune.CROSSOVER_HZ, cutoffs)[0][0] == 0
    with pytest.raises(TuneError, match="outside the model's range"):
        tune.tune(bottom * 0.99, cutoffs)


def test_recorded_tt_card_agrees_with_its_code_map(model_cutoffs):
    # The recorded code map was made by the compiled model from the same card, so both give the
    # same triples, and the settings' targets land near the middle of a fine range
    card, name = tune.read_card(tune.CARDS / "artle_tt.lib")
    cutoffs = model_cutoffs(card, name)
    table = tune.from_table(codemap.read_csv(tune.CARDS / "codemap_tt.csv"))
    expected = {"1hz": (1, 9, 18), "50hz": (1, 32, 16), "1khz": (0, 39, 14)}
    for label, target, select in settings.TARGETS:
        triple, fc = tune.tune(target, cutoffs)
        mapped, mapped_fc = tune.tune(target, table)
        print(f"{label}: compiled model {model.triple_name(triple)} at {fc:.5g} Hz, "
              f"code map {model.triple_name(mapped)} at {mapped_fc:.5g} Hz")
        assert triple == mapped == expected[label]
        assert fc == pytest.approx(mapped_fc, rel=1e-5)
