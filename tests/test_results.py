"""ARTLE results table tests."""

import concurrent.futures
import importlib.util
import pathlib
import threading
import time

import pytest

from artle import results
from artle.results import ResultsError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("artle_results_tool", ROOT / "tools" / "results.py")
tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tool)

CONFIG = "signoff/artle.toml"
EXTRACTED_LOG = """power tt: current=2.0842e-06..2.2543e-06, supply=1.8, p_uw=4.0577
row power, met on the schematic: 4.05774 uW (at most 10) at tt
Not a sign-off. Schematic of artle_bias, artle_coarse_dac, artle_fine_dac, artle_cap_bank; runs in build/results/tt/power/spec
"""
SCHEMATIC_LOG = """power tt: current=2.0908e-06..2.2542e-06, supply=1.8, p_uw=4.0576
row power, met on the schematic: 4.05765 uW (at most 10) at tt
Not a sign-off. Schematic of artle_bias, artle_coarse_dac, artle_fine_dac, artle_ota, artle_cap_bank; runs in build/results/tt/power/spec
"""
LABELS = {
    "gain_1hz": ("Passband gain error, 1 Hz setting", False),
    "offset_1hz": ("Output offset sigma, 1 Hz setting, 50 pF", False),
    "offset_1hz_stretch": ("Output offset sigma, 1 Hz setting, 50 pF", True),
}
VALUES = {"gain_1hz": ("-0.0163784", "dB"), "offset_1hz": ("2.161883211247975", "mV"),
          "offset_1hz_stretch": ("2.161883211247975", "mV")}
LINES = {
    "gain_1hz": "| Passband gain error, 1 Hz setting | at least -0.5, at most 0.5 | -0.016378 | dB | tt "
                "| -0.016378 | -0.016378 | met on the schematic |",
    "offset_1hz": "| Output offset sigma, 1 Hz setting, 50 pF | at most 3 | 2.1619 | mV | tt, sigma "
                  "of 30 samples | 2.1619 | 2.1619 | met on the schematic |",
    "offset_1hz_stretch": "| Output offset sigma, 1 Hz setting, 50 pF | at most 1.5 | 2.1619 | mV | tt, "
                          "sigma of 30 samples | 2.1619 | 2.1619 | missed on the schematic (stretch) |",
}


def spec_folder(tmp_path, values, lines):
    rows = ["row,where,value,unit,netlist"]
    rows += [f"{name},tt,{VALUES[name][0]},{VALUES[name][1]},schematic" for name in values]
    (tmp_path / "values.csv").write_text("\n".join(rows) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    (tmp_path / "table.md").write_text("\n".join(table + [LINES[name] for name in lines]) + "\n")
    return tmp_path


# Configuration

def test_benches_and_runs_come_from_the_configuration():
    names = results.benches(CONFIG)
    runs = results.runs_per_bench(CONFIG)
    assert names[:3] == ["reach", "gain", "offset"] and "stability" in names
    assert runs["offset"] == 30
    assert all(count == 1 for bench, count in runs.items() if bench != "offset")


def test_labels_tell_the_stretch_rows_apart():
    labels = results.labels(CONFIG)
    assert labels["offset_1hz"] == LABELS["offset_1hz"]
    assert labels["offset_1hz_stretch"] == LABELS["offset_1hz_stretch"]
    assert labels["dr_50hz"][1] and not labels["function_rectified"][1]


# Core plan

@pytest.mark.parametrize("workers", [1, 2, 3, 8])
def test_plan_starts_the_sampled_bench_first_within_the_pool(workers):
    plan = results.core_plan(results.runs_per_bench(CONFIG), workers)
    assert plan[0] == ("offset", workers)
    assert all(cores == 1 for _, cores in plan[1:])
    assert sorted(bench for bench, _ in plan) == sorted(results.benches(CONFIG))


def test_plan_refuses_no_workers():
    with pytest.raises(ResultsError):
        results.core_plan({"reach": 1}, 0)


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_pool_never_hands_out_more_cores_than_it_has(workers):
    plan = results.core_plan({"offset": 30, "reach": 1, "gain": 1, "thd": 1, "noise": 1}, workers)
    pool = results.CorePool(workers)
    lock = threading.Lock()
    used = [0, 0]

    def bench(cores):
        with lock:
            used[0] += cores
            used[1] = max(used[1], used[0])
        time.sleep(0.02)
        with lock:
            used[0] -= cores
        pool.give(cores)

    with concurrent.futures.ThreadPoolExecutor(workers) as executor:
        for _, cores in plan:
            pool.take(cores)
            executor.submit(bench, cores)
    print(f"{workers} cores: at most {used[1]} in use")
    assert used == [0, workers]


# Rows of one bench

@pytest.mark.parametrize("source", results.SOURCES)
def test_rows_are_paired_by_name_in_any_line_order(tmp_path, source):
    folder = spec_folder(tmp_path, ["gain_1hz", "offset_1hz", "offset_1hz_stretch"],
                         ["offset_1hz_stretch", "gain_1hz", "offset_1hz"])
    found = results.read_rows(folder, "offset", LABELS, source)
    assert found == [
        ("gain_1hz", "-0.0163784", "dB", "at least -0.5, at most 0.5", f"met, {source}"),
        ("offset_1hz", "2.161883211247975", "mV", "at most 3", f"met, {source}"),
        ("offset_1hz_stretch", "2.161883211247975", "mV", "at most 1.5", f"missed, {source} (stretch)"),
    ]
    assert results.csv_line(found[0]) == \
        f'gain_1hz,-0.0163784,dB,"at least -0.5, at most 0.5","met, {source}"'


@pytest.mark.parametrize("values, lines, message", [
    (["gain_1hz", "offset_1hz"], ["gain_1hz"], "missing from"),
    (["gain_1hz"], ["gain_1hz", "offset_1hz"], "has no row in values.csv"),
    (["gain_1hz", "gain_1hz"], ["gain_1hz"], "appears twice"),
    (["gain_1hz"], ["gain_1hz", "gain_1hz"], "twice"),
    (["offset_1hz_stretch"], ["offset_1hz"], "missing from"),
    ([], ["gain_1hz"], "has no rows"),
])
def test_unpaired_rows_raise(tmp_path, values, lines, message):
    folder = spec_folder(tmp_path, values, lines)
    with pytest.raises(ResultsError, match=message):
        results.read_rows(folder, "gain", LABELS, "extracted core")


def test_row_outside_the_configuration_raises(tmp_path):
    folder = spec_folder(tmp_path, ["gain_1hz"], ["gain_1hz"])
    with pytest.raises(ResultsError, match="not in the configuration"):
        results.read_rows(folder, "gain", {}, "extracted core")


def test_disagreeing_value_or_status_raises(tmp_path):
    folder = spec_folder(tmp_path, ["gain_1hz"], ["gain_1hz"])
    text = (folder / "table.md").read_text()
    (folder / "table.md").write_text(text.replace("| -0.016378 | dB", "| -0.02 | dB"))
    with pytest.raises(ResultsError, match="in table.md"):
        results.read_rows(folder, "gain", LABELS, "extracted core")
    (folder / "table.md").write_text(text.replace("met on the schematic", "no value"))
    with pytest.raises(ResultsError, match="no value"):
        results.read_rows(folder, "gain", LABELS, "extracted core")


def test_missing_tables_raise(tmp_path):
    with pytest.raises(ResultsError, match="no values.csv or table.md"):
        results.read_rows(tmp_path, "gain", LABELS, "extracted core")


def test_an_unknown_core_source_raises(tmp_path):
    folder = spec_folder(tmp_path, ["gain_1hz"], ["gain_1hz"])
    with pytest.raises(ResultsError, match="core source"):
        results.read_rows(folder, "gain", LABELS, "met on the schematic")


# Project status

@pytest.mark.parametrize("table_status, source, status", [
    ("met on the schematic", "extracted core", "met, extracted core"),
    ("missed on the schematic", "extracted core", "missed, extracted core"),
    ("met on the schematic (stretch)", "schematic core", "met, schematic core (stretch)"),
    ("missed (stretch)", "extracted core", "missed, extracted core (stretch)"),
    ("met", "schematic core", "met, schematic core"),
])
def test_status_names_the_core_and_drops_the_signoff_wording(table_status, source, status):
    assert results.project_status(table_status, source) == status
    assert "on the schematic" not in results.project_status(table_status, source)


@pytest.mark.parametrize("table_status", ["not measured", "measured on the schematic", "met on the layout",
                                          "Met on the schematic", ""])
def test_status_that_is_neither_met_nor_missed_raises(table_status):
    with pytest.raises(ResultsError, match="neither met nor missed"):
        results.project_status(table_status, "extracted core")


# Core source from the bench log

@pytest.mark.parametrize("text, source", [
    (EXTRACTED_LOG, "extracted core"),
    (SCHEMATIC_LOG, "schematic core"),
    ("Not a sign-off. Extracted netlists; runs in build/results/tt/power/spec\n", "extracted core"),
    ("Not a sign-off. Schematic of artle_ota; runs in build/x/spec\n", "schematic core"),
    ("Not a sign-off. Schematic of artle_ota, artle_bias, a, b, c and 2 more; runs in build/x/spec\n",
     "schematic core"),
    ("Not a sign-off. Schematic of a, b, c, d, artle_ota and 2 more; runs in build/x/spec\n", "schematic core"),
    ("Not a sign-off. Schematic of artle_ota_buffer; runs in build/x/spec\n", "extracted core"),
])
def test_core_source_is_read_from_the_netlist_line(tmp_path, text, source):
    log = tmp_path / "power.log"
    log.write_text(text)
    assert results.core_source(log) == source


@pytest.mark.parametrize("text, message", [
    ("", "0 'Not a sign-off' lines"),
    (EXTRACTED_LOG.splitlines()[0] + "\n", "0 'Not a sign-off' lines"),
    (EXTRACTED_LOG + SCHEMATIC_LOG.splitlines()[-1] + "\n", "2 'Not a sign-off' lines"),
    ("Not a sign-off. Schematic of artle_bias, artle_coarse_dac\n", "cannot read the netlists"),
    ("Not a sign-off. Schematic of ; runs in build/x/spec\n", "cannot read the netlists"),
    ("Not a sign-off. Configured netlists; runs in build/x/spec\n", "cannot read the netlists"),
    ("Not a sign-off. Schematic of a, b, c, d, e and 1 more; runs in build/x/spec\n", "shortened"),
])
def test_unreadable_netlist_line_raises(tmp_path, text, message):
    log = tmp_path / "power.log"
    log.write_text(text)
    with pytest.raises(ResultsError, match=message):
        results.core_source(log)


def test_missing_log_raises(tmp_path):
    with pytest.raises(ResultsError, match="cannot be read"):
        results.core_source(tmp_path / "power.log")


# Results tool

REACH_ROWS = {"fc_min_50p": ("0.122071", "Hz", "at most 1", "0.12207"),
              "fc_max_5p": ("18724.1", "Hz", "at least 10000", "18724")}


def fake_simulate(logs):
    """A stand-in for signoff sim that leaves the reach bench's tables and the given log."""
    labels = results.labels(CONFIG)

    def simulate(config, bench, corner, cores, folder):
        spec = folder / bench / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        rows = ["row,where,value,unit,netlist"]
        table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
        for name, (value, unit, limit, shown) in REACH_ROWS.items():
            rows.append(f"{name},{corner},{value},{unit},schematic")
            table.append(f"| {labels[name][0]} | {limit} | {shown} | {unit} | {corner} | {shown} | {shown} "
                         "| met on the schematic |")
        (spec / "values.csv").write_text("\n".join(rows) + "\n")
        (spec / "table.md").write_text("\n".join(table) + "\n")
        (folder / f"{bench}.log").write_text(logs[bench])
        return 0.1

    return simulate


@pytest.fixture
def sandbox(tmp_path, monkeypatch):
    monkeypatch.setattr(tool, "ROOT", tmp_path)
    monkeypatch.setattr(tool, "BUILD", tmp_path / "build" / "results")
    return tmp_path


@pytest.mark.parametrize("log, source", [(EXTRACTED_LOG, "extracted core"), (SCHEMATIC_LOG, "schematic core")])
def test_tool_records_the_core_source_from_the_log(sandbox, monkeypatch, capsys, log, source):
    monkeypatch.setattr(tool, "simulate", fake_simulate({"reach": log}))
    assert tool.main(["--benches", "reach", "--workers", "1", "--out", "runs/typical"]) == 0
    lines = (sandbox / "runs" / "typical" / "results_tt.csv").read_text().splitlines()
    assert lines[0].startswith(results.GENERATED)
    assert lines[1:] == [results.CSV_HEADER,
                         f'fc_min_50p,0.122071,Hz,at most 1,"met, {source}",reach',
                         f'fc_max_5p,18724.1,Hz,at least 10000,"met, {source}",reach']
    printed = capsys.readouterr().out
    assert f"met, {source}" in printed and "on the schematic" not in printed


@pytest.mark.parametrize("log", ["", EXTRACTED_LOG.replace("Not a sign-off.", "Not signed off.")])
def test_tool_fails_and_writes_no_table_on_an_unreadable_log(sandbox, monkeypatch, capsys, log):
    monkeypatch.setattr(tool, "simulate", fake_simulate({"reach": log}))
    assert tool.main(["--benches", "reach", "--workers", "1", "--out", "runs/typical"]) == 1
    assert not (sandbox / "runs" / "typical" / "results_tt.csv").exists()
    assert "'Not a sign-off' lines" in capsys.readouterr().err


# Posted figures

def test_posted_figures_reads_every_line_or_the_named_ones(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("spread_vdd_pct = 12.5\nrow spread_vdd, met\nspread_temp_pct = -3.25\n")
    assert results.posted_figures(path) == {"spread_vdd_pct": 12.5, "spread_temp_pct": -3.25}
    assert results.posted_figures(path, ["spread_temp_pct"]) == {"spread_temp_pct": -3.25}


@pytest.mark.parametrize("text, message", [
    ("spread_vdd_pct = 12.5\n", "no finite spread_temp_pct"),
    ("spread_vdd_pct = 12.5\nspread_temp_pct = x\n", "not a number"),
    ("spread_vdd_pct = 1\nspread_vdd_pct = 2\nspread_temp_pct = 3\n", "printed twice"),
    ("spread_vdd_pct = 1\nspread_temp_pct = nan\n", "no finite spread_temp_pct"),
])
def test_posted_figures_refuses_a_missing_garbled_doubled_or_endless_figure(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(ResultsError, match=message):
        results.posted_figures(path, ["spread_vdd_pct", "spread_temp_pct"])


def test_posted_figures_refuses_a_missing_file(tmp_path):
    with pytest.raises(ResultsError, match="cannot be read"):
        results.posted_figures(tmp_path / "absent.log")
