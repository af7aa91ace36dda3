"""ARTLE start-up bench tests."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from artle.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("artle_post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

FINAL_V = 0.065
SUPPLY_V = 1.8
# Record step and end after each ramp, as the deck runs them
RECORDS = {"10us": (10e-6, 1e-6, 1.01e-3), "10ms": (10e-3, 5e-6, 11e-3)}
# A clean settle: first order from the ramp's end, last outside the band 59 us after it
SETTLE_TAU_S = 20e-6


def grid(label, stop=None):
    _, step, end = RECORDS[label]
    count = int(round((stop or end) / step)) + 1
    return np.arange(count) * step


def supply(label, time):
    ramp = RECORDS[label][0]
    return SUPPLY_V * np.minimum(time / ramp, 1.0)


def clean(label, time):
    ramp = RECORDS[label][0]
    return FINAL_V * (1 - np.exp(-np.clip(time - ramp, 0.0, None) / SETTLE_TAU_S))


def write_record(folder, label, time, loop):
    """Write a record as wrdata does for v(vdd) and v(r1): time, supply, time, loop."""
    table = np.column_stack([time, supply(label, time), time, loop])
    text = "".join(" ".join(f"{value: .15e}" for value in row) + " \n" for row in table)
    (folder / f"startup_{label}.txt").write_text(text)


def bench_folder(folder, loops=None, final=FINAL_V):
    """Write the final value and a record for each ramp, clean unless `loops` gives one."""
    (folder / "startup_final.txt").write_text(f"{final!r}\n")
    for label in RECORDS:
        time = grid(label)
        loop = (loops or {}).get(label, clean)(label, time)
        write_record(folder, label, time, loop)
    return folder


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys):
    """Figures and the other lines that the post function prints."""
    post.startup()
    output = capsys.readouterr().out
    print(output)
    lines = output.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}
    return figures, [line for line in lines if " = " not in line]


# Counts

def test_a_clean_settle_has_no_late_points(folder, capsys):
    bench_folder(folder)
    result, notes = run(capsys)
    assert result["late_points"] == 0
    assert result["late_points_10us"] == 0 and result["late_points_10ms"] == 0
    assert result["judged_points_10us"] == 601
    assert result["judged_points_10ms"] == 121
    assert result["settle_10us_us"] == pytest.approx(60.0)
    assert result["settle_10ms_us"] == pytest.approx(60.0)
    assert result["final_mv"] == pytest.approx(1000 * FINAL_V)
    assert notes == []


def dead_until(moment):
    def loop(label, time):
        return np.where(time < moment, 0.0, FINAL_V)
    return loop


def wrong_level_from(moment, ratio):
    def loop(label, time):
        return np.where(time < moment, FINAL_V, ratio * FINAL_V)
    return loop


def test_late_and_wrong_level_points_are_counted_for_their_own_ramp(folder, capsys):
    # Dead from 410 us, the window's first point, to 449 us: 40 points. Six per cent high from
    # 10.6 ms on: 81 points. A window one point off or a swapped ramp gives other counts.
    bench_folder(folder, {"10us": dead_until(450e-6), "10ms": wrong_level_from(10.6e-3, 1.06)})
    result, notes = run(capsys)
    assert result["late_points_10us"] == 40
    assert result["late_points_10ms"] == 81
    assert result["late_points"] == 81
    assert result["settle_10us_us"] == pytest.approx(440.0)
    assert "settle_10ms_us" not in result
    assert notes == ["10ms ramp: the loop current is outside the band at the record's end"]


def test_the_band_is_five_per_cent_of_the_final_value(folder, capsys):
    # 4.9 % low passes, 5.1 % low is late over the whole window
    bench_folder(folder, {"10us": wrong_level_from(0.0, 0.951), "10ms": wrong_level_from(0.0, 0.949)})
    result, _ = run(capsys)
    assert result["late_points_10us"] == 0
    assert result["late_points_10ms"] == 121


def test_a_dead_loop_is_late_over_the_whole_window(folder, capsys):
    bench_folder(folder, {label: dead_until(math.inf) for label in RECORDS})
    result, notes = run(capsys)
    assert result["late_points_10us"] == 601
    assert result["late_points_10ms"] == 121
    assert result["late_points"] == 601
    assert "settle_10us_us" not in result and "settle_10ms_us" not in result
    assert len(notes) == 2


# Refusals

def garble(path, index, old, new):
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, message", [
    ("no final", "startup_final.txt: no such file"),
    ("no record", "startup_10ms.txt: no such file"),
    ("garbled", "startup_10us.txt:501: non-numeric"),
    ("truncated", "startup_10us.txt:1011: 3 columns, expected 4"),
    ("zero final", "final v(r1) is 0 V"),
    ("negative final", "final v(r1) is -0.001 V"),
    ("short window", "startup_10us.txt: 91 points after 0.00041 s, at least 100 are needed"),
    ("short ramp record", "startup_10ms.txt: record ends at 0.005 s, before the 0.01 s ramp"),
    ("swapped records", "startup_10us.txt: supply reaches 1.8 V at 0.01 s, expected at the ramp's end, 1e-05 s"),
    ("early supply", "startup_10ms.txt: supply reaches 1.8 V at 0.009 s, expected at the ramp's end, 0.01 s"),
    ("time columns", "startup_10us.txt: the two time columns differ"),
])
def test_refuses(folder, case, message):
    bench_folder(folder)
    if case == "no final":
        (folder / "startup_final.txt").unlink()
    elif case == "no record":
        (folder / "startup_10ms.txt").unlink()
    elif case == "garbled":
        garble(folder / "startup_10us.txt", 500, "e-", "x-")
    elif case == "truncated":
        path = folder / "startup_10us.txt"
        path.write_text(path.read_text().rsplit(" ", 2)[0] + "\n")
    elif case == "zero final":
        (folder / "startup_final.txt").write_text("0\n")
    elif case == "negative final":
        (folder / "startup_final.txt").write_text("-0.001\n")
    elif case == "short window":
        time = grid("10us", stop=500e-6)
        write_record(folder, "10us", time, clean("10us", time))
    elif case == "short ramp record":
        time = grid("10ms", stop=5e-3)
        write_record(folder, "10ms", time, clean("10ms", time))
    elif case == "swapped records":
        (folder / "startup_10us.txt").rename(folder / "swap.txt")
        (folder / "startup_10ms.txt").rename(folder / "startup_10us.txt")
        (folder / "swap.txt").rename(folder / "startup_10ms.txt")
    elif case == "early supply":
        time = grid("10ms")
        table = np.column_stack([time, SUPPLY_V * np.minimum(time / 9e-3, 1.0), time, clean("10ms", time)])
        np.savetxt(folder / "startup_10ms.txt", table)
    elif case == "time columns":
        time = grid("10us")
        table = np.column_stack([time, supply("10us", time), time + 1e-7, clean("10us", time)])
        np.savetxt(folder / "startup_10us.txt", table)
    with pytest.raises(MeasurementError) as error:
        post.startup()
    print(f"{case}: {error.value}")
    assert message in str(error.value)


def test_the_command_fails_and_prints_no_figure(folder, capsys):
    bench_folder(folder, final=0.0)
    assert post.main(["post.py", "startup"]) == 1
    captured = capsys.readouterr()
    print("rejected:", captured.err.strip().splitlines()[-1])
    assert " = " not in captured.out
    assert "the loop is dead at full supply" in captured.err
