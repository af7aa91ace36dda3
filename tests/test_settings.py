"""ARTLE settings choice tests."""

import importlib.util
import math

import pytest

from artle import codemap, settings
from artle.settings import SettingsError

SPEC = importlib.util.spec_from_file_location("artle_settings_tool",
                                              settings.ROOT / "tools" / "settings.py")
tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tool)

BASE_HZ = {1: 0.2, 0: 1.4}
COARSE_STEP = 1.2
FINE_SPAN = 2.5


def synthetic_fc(select, coarse, fine):
    return BASE_HZ[select] * COARSE_STEP ** coarse * FINE_SPAN ** ((fine - 31) / 31)


def synthetic_map(fc=synthetic_fc):
    return {point: fc(*point) for point in codemap.full_points()}


def full_column(fc=synthetic_fc):
    def column(select, coarse, target):
        return {fine: fc(select, coarse, fine) for fine in codemap.FINE_CODES}
    return column


def brute_force(select, target):
    coarse = min(code for code in codemap.COARSE_CODES if synthetic_fc(select, code, 31) >= target)
    fine = min(codemap.FINE_CODES,
               key=lambda code: abs(math.log(synthetic_fc(select, coarse, code) / target)))
    return coarse, fine


# Choice rule on a smooth map

@pytest.mark.parametrize("select, target", [(1, 1.0), (1, 50.0), (0, 1000.0), (0, 3.3), (1, 7.77)])
def test_choice_matches_the_rule_applied_by_hand(select, target):
    coarse, fine, fc = settings.choose(synthetic_map(), select, target, full_column())
    assert (coarse, fine) == brute_force(select, target)
    assert fc == pytest.approx(synthetic_fc(select, coarse, fine))
    assert fc == pytest.approx(target, rel=0.02)


def test_target_on_a_fine_31_cutoff_keeps_that_code():
    target = synthetic_fc(1, 10, 31)
    assert settings.choose(synthetic_map(), 1, target, full_column())[:2] == (10, 31)


def test_loads_are_kept_apart():
    table = synthetic_map()
    assert settings.choose(table, 1, 50.0, full_column())[0] != \
        settings.choose(table, 0, 50.0, full_column())[0]


# Order of the rule

def test_coarse_is_chosen_at_fine_31_before_any_fine_code():
    table = {(1, 0, 0): 4.0, (1, 0, 31): 10.0, (1, 1, 0): 8.0, (1, 1, 31): 20.0,
             (1, 2, 0): 10.5, (1, 2, 31): 40.0}
    columns = {1: {31: 20.0, 30: 15.0, 29: 10.0, 0: 8.0},
               2: {31: 40.0, 5: 11.0, 0: 10.5}}
    calls = []

    def column(select, coarse, target):
        calls.append((select, coarse, target))
        return columns[coarse]

    # Coarse 2 holds an exact 11 Hz code, but coarse 1 is the first whose fine 31 reaches 11 Hz
    assert settings.choose(table, 1, 11.0, column) == (1, 29, 10.0)
    assert calls == [(1, 1, 11.0)]


def test_fine_walks_down_from_31_and_keeps_the_higher_code_on_a_tie():
    column = {31: 16.0, 30: 8.0, 29: 2.0, 28: 1.0}
    assert settings.choose_fine(column, 4.0) == 30


def test_fine_takes_the_closest_code_past_a_local_dip():
    column = {31: 20.0, 30: 12.0, 29: 13.0, 28: 10.1, 27: 6.0}
    assert settings.choose_fine(column, 10.0) == 28


def test_coarse_takes_the_closest_cutoff_at_or_above_the_target():
    assert settings.choose_coarse({0: 9.0, 1: 10.0, 2: 30.0, 3: 20.0, 4: 40.0}, 10.0) == 1
    assert settings.choose_coarse({0: 9.0, 1: 30.0, 2: 20.0, 3: 40.0}, 15.0) == 2


# Unreachable targets

def test_target_above_the_top_code_raises():
    highest = synthetic_fc(0, 63, 31)
    with pytest.raises(SettingsError, match="above the highest cutoff"):
        settings.choose(synthetic_map(), 0, highest * 1.01, full_column())


def test_target_below_the_bottom_code_raises():
    lowest = synthetic_fc(1, 0, 0)
    with pytest.raises(SettingsError, match="lowest cutoff"):
        settings.choose(synthetic_map(), 1, lowest * 0.99, full_column())


def test_target_in_a_gap_between_coarse_codes_raises():
    def gapped(select, coarse, fine):
        return synthetic_fc(select, coarse, fine) * (3.0 if coarse >= 30 else 1.0)

    target = gapped(1, 29, 31) * 1.1
    with pytest.raises(SettingsError, match="gap between coarse codes"):
        settings.choose(synthetic_map(gapped), 1, target, full_column(gapped))


def test_fine_column_is_not_asked_for_an_unreachable_target():
    def column(select, coarse, target):
        raise AssertionError("fine column asked for")

    with pytest.raises(SettingsError):
        settings.choose(synthetic_map(), 1, 1e9, column)


def test_empty_fine_column_raises():
    with pytest.raises(SettingsError):
        settings.choose_fine({}, 1.0)


# Simulated fine columns

def skewed_fc(select, coarse, fine):
    span = 5.0 if 5 < coarse < 15 else FINE_SPAN
    return BASE_HZ[select] * COARSE_STEP ** coarse * span ** ((fine - 31) / 31)


def fake_simulate(fc, calls, runs=None):
    def simulate(points, folder, workers, label="codemap", design="artle"):
        points = list(points)
        calls.append(points)
        if runs is not None:
            runs.append((folder, label, design))
        return {point: fc(*point) for point in points}
    return simulate


def test_simulated_column_gives_the_full_column_choice(monkeypatch):
    calls = []
    monkeypatch.setattr(settings.codemap, "simulate", fake_simulate(skewed_fc, calls))
    table = synthetic_map(skewed_fc)

    # Coarse 13 is not mapped at every fine code, so its column must be simulated
    coarse = settings.reachable_coarse(table, 1, 1.85)
    assert coarse not in codemap.COARSE_COLUMNS
    columns = settings.simulate_columns(table, [(1, coarse)], workers=2)

    assert settings.choose(table, 1, 1.85, columns) == settings.choose(table, 1, 1.85,
                                                                        full_column(skewed_fc))
    assert sorted(calls[0]) == [(1, coarse, fine) for fine in codemap.FINE_CODES]


def test_simulation_that_disagrees_with_the_map_raises(monkeypatch):
    monkeypatch.setattr(settings.codemap, "simulate",
                        fake_simulate(lambda *point: synthetic_fc(*point) * 1.01, []))
    table = synthetic_map()
    with pytest.raises(SettingsError, match="code map has"):
        settings.simulate_columns(table, [(1, 5)], workers=1)


def test_columns_are_simulated_on_the_chosen_design(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(settings.codemap, "simulate", fake_simulate(synthetic_fc, [], runs))
    table = synthetic_map()
    settings.simulate_columns(table, [(1, 5)], workers=1)
    settings.simulate_columns(table, [(1, 5)], 1, tmp_path, "artle2")
    assert runs == [(settings.BUILD, "settings", "artle"), (tmp_path, "settings artle2", "artle2")]


# Files of each design

def test_design_files():
    assert settings.FILES["artle"] == (codemap.ROOT / "runs" / "codemap" / "codemap_tt.csv",
                                       codemap.ROOT / "benches" / "settings.spice",
                                       codemap.ROOT / "build" / "codemap" / "settings")
    assert settings.FILES["artle2"] == (
        codemap.ROOT / "runs" / "codemap" / "artle2" / "codemap_tt.csv",
        codemap.ROOT / "benches" / "settings_artle2.spice",
        codemap.ROOT / "build" / "settings" / "artle2")


@pytest.mark.parametrize("design, loads", [("artle", ("50 pF", "5 pF")),
                                           ("artle2", ("52 pF", "6.2 pF"))])
def test_command_line_reads_the_map_and_writes_the_settings(monkeypatch, tmp_path, capsys, design,
                                                            loads):
    runs = []
    monkeypatch.setattr(settings.codemap, "simulate", fake_simulate(synthetic_fc, [], runs))
    path, output = tmp_path / "codemap_tt.csv", tmp_path / "settings.spice"
    codemap.write_csv(synthetic_map(), path, "tt", design=design)
    assert tool.main(["--design", design, "--codemap", str(path), "--output", str(output),
                      "--workers", "2"]) == 0
    printed = capsys.readouterr().out
    print(printed, end="")
    label = codemap.design_of(design).label("settings")
    assert runs == [(settings.FILES[design][2], label, design)]
    assert f"select 1 ({loads[0]})" in printed and f"select 0 ({loads[1]})" in printed
    lines = output.read_text().splitlines()
    assert lines[0] == f"* generated by tools/settings.py from the code map {path}"
    assert set(settings.read_settings(output)) == {"1hz", "50hz", "1khz"}


def test_artle2_settings_name_their_code_map(tmp_path):
    path = tmp_path / "settings.spice"
    settings.write_settings({"1hz": (1, 3, 17, 1.01), "50hz": (1, 30, 8, 49.9),
                             "1khz": (0, 40, 2, 1003.0)}, path, settings.FILES["artle2"][0])
    assert path.read_text().splitlines()[0] == \
        "* generated by tools/settings.py from the code map runs/codemap/artle2/codemap_tt.csv"


def test_missing_artle2_code_map_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(settings.codemap, "simulate", fake_simulate(synthetic_fc, []))
    output = tmp_path / "settings.spice"
    assert tool.main(["--design", "artle2", "--codemap", str(tmp_path / "absent.csv"),
                      "--output", str(output)]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not output.exists()


# Files

def test_settings_file_lines(tmp_path):
    path = tmp_path / "settings.spice"
    settings.write_settings({"1hz": (1, 3, 17, 1.01), "50hz": (1, 30, 8, 49.9),
                             "1khz": (0, 40, 2, 1003.0)}, path, tmp_path / "codemap.csv")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* generated by tools/settings.py from the code map")
    assert lines[1:] == [".param coarse_1hz=3 fine_1hz=17 select_1hz=1",
                         ".param coarse_50hz=30 fine_50hz=8 select_50hz=1",
                         ".param coarse_1khz=40 fine_1khz=2 select_1khz=0"]


def test_settings_file_round_trip(tmp_path):
    path = tmp_path / "settings.spice"
    settings.write_settings({"1hz": (1, 3, 17, 1.01), "50hz": (1, 30, 8, 49.9),
                             "1khz": (0, 40, 2, 1003.0)}, path, tmp_path / "codemap.csv")
    assert settings.read_settings(path) == {"1hz": (3, 17, 1), "50hz": (30, 8, 1),
                                            "1khz": (40, 2, 0)}


@pytest.mark.parametrize("text", ["", ".param coarse_1hz=3 fine_1hz=17 select_1hz=1\n"])
def test_incomplete_settings_file_raises(tmp_path, text):
    path = tmp_path / "settings.spice"
    path.write_text(text)
    with pytest.raises(SettingsError):
        settings.read_settings(path)


def test_missing_settings_file_raises(tmp_path):
    with pytest.raises(SettingsError):
        settings.read_settings(tmp_path / "absent.spice")
