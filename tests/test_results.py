"""ARTLE results table tests."""

import concurrent.futures
import threading
import time

import pytest

from artle import results
from artle.results import ResultsError

CONFIG = "signoff/artle.toml"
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

def test_rows_are_paired_by_name_in_any_line_order(tmp_path):
    folder = spec_folder(tmp_path, ["gain_1hz", "offset_1hz", "offset_1hz_stretch"],
                         ["offset_1hz_stretch", "gain_1hz", "offset_1hz"])
    found = results.read_rows(folder, "offset", LABELS)
    assert found == [
        ("gain_1hz", "-0.0163784", "dB", "at least -0.5, at most 0.5", "met on the schematic"),
        ("offset_1hz", "2.161883211247975", "mV", "at most 3", "met on the schematic"),
        ("offset_1hz_stretch", "2.161883211247975", "mV", "at most 1.5",
         "missed on the schematic (stretch)"),
    ]
    assert results.csv_line(found[0]) == \
        'gain_1hz,-0.0163784,dB,"at least -0.5, at most 0.5",met on the schematic'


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
        results.read_rows(folder, "gain", LABELS)


def test_row_outside_the_configuration_raises(tmp_path):
    folder = spec_folder(tmp_path, ["gain_1hz"], ["gain_1hz"])
    with pytest.raises(ResultsError, match="not in the configuration"):
        results.read_rows(folder, "gain", {})


def test_disagreeing_value_or_status_raises(tmp_path):
    folder = spec_folder(tmp_path, ["gain_1hz"], ["gain_1hz"])
    text = (folder / "table.md").read_text()
    (folder / "table.md").write_text(text.replace("| -0.016378 | dB", "| -0.02 | dB"))
    with pytest.raises(ResultsError, match="in table.md"):
        results.read_rows(folder, "gain", LABELS)
    (folder / "table.md").write_text(text.replace("met on the schematic", "no value"))
    with pytest.raises(ResultsError, match="no value"):
        results.read_rows(folder, "gain", LABELS)


def test_missing_tables_raise(tmp_path):
    with pytest.raises(ResultsError, match="no values.csv or table.md"):
        results.read_rows(tmp_path, "gain", LABELS)
