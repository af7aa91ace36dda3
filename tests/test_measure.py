"""ARTLE measurement tests."""

import math
import subprocess
import sys

import numpy as np
import pytest

from artle import measure, spice
from artle.measure import MeasurementError

ROOT = spice.ROOT


def log_grid(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def first_order(freq, corner):
    return 1.0 / np.sqrt(1.0 + (freq / corner) ** 2)


def second_order(freq, natural, quality):
    ratio = freq / natural
    return 1.0 / np.sqrt((1.0 - ratio ** 2) ** 2 + (ratio / quality) ** 2)


def sine_record(frequency, samples, periods, amplitudes, lead_periods=0, offset=0.0):
    step = 1.0 / (frequency * samples)
    time = np.arange((lead_periods + periods) * samples + 1) * step
    signal = np.full_like(time, offset)
    for order, amplitude in enumerate(amplitudes, start=1):
        signal += amplitude * np.sin(2 * math.pi * order * frequency * time + 0.3 * order)
    return time, signal


def write_wrdata(path, table):
    path.write_text("".join(" ".join(f"{value: .15e}" for value in row) + " \n" for row in table))
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "artle.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# read_table

def test_read_table_reads_wrdata_columns(tmp_path):
    path = write_wrdata(tmp_path / "ok.txt", [[1, 2, 1, 3], [2, 4, 2, 5], [3, 6, 3, 7]])
    table = measure.read_table(path, 4)
    print("table shape", table.shape)
    assert table.shape == (3, 4)
    assert table[2, 3] == 7.0


@pytest.mark.parametrize("content, columns, message", [
    ("", 2, "empty"),
    ("\n  \n", 2, "empty"),
    (" 1.0 2.0\n 2.0 3.0\n 3.0\n", 2, ":3: 1 columns, expected 2"),
    (" 1.0 2.0 1.0\n", 2, ":1: 3 columns, expected 2"),
    (" 1.0 2.0\n 2.0 3.0e\n", 2, ":2: non-numeric"),
    (" 1.0 2.0\n 2.0 x#3\n", 2, ":2: non-numeric"),
    (" 1.0 nan\n 2.0 3.0\n", 2, ":1: NaN or inf"),
    (" 1.0 2.0\n 2.0 -inf\n", 2, ":2: NaN or inf"),
    (" 1.0 2.0\n", 2, "1 rows, at least 2"),
])
def test_read_table_rejects_bad_files(tmp_path, content, columns, message):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(MeasurementError, match=message) as error:
        measure.read_table(path, columns)
    print("rejected:", error.value)


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt", 2)


def test_read_table_honours_row_minimum(tmp_path):
    path = write_wrdata(tmp_path / "short.txt", [[1, 2]] * 4)
    with pytest.raises(MeasurementError, match="4 rows, at least 5"):
        measure.read_table(path, 2, min_rows=5)


# cutoff_hz and gain_db

def test_cutoff_first_order():
    freq = log_grid(0.01, 1000.0, 20)
    fc = measure.cutoff_hz(freq, first_order(freq, 3.7))
    print(f"first order fc = {fc:.5g} Hz")
    assert fc == pytest.approx(3.7, rel=0.01)


def test_cutoff_first_order_scales_with_gain():
    freq = log_grid(1.0, 1e6, 10)
    fc = measure.cutoff_hz(freq, 0.25 * first_order(freq, 12.3e3))
    assert fc == pytest.approx(12.3e3, rel=0.01)


def test_cutoff_second_order_butterworth():
    freq = log_grid(0.1, 1e4, 20)
    fc = measure.cutoff_hz(freq, second_order(freq, 50.0, 1.0 / math.sqrt(2.0)))
    print(f"Butterworth fc = {fc:.5g} Hz")
    assert fc == pytest.approx(50.0, rel=0.01)


def test_cutoff_second_order_peaking_uses_falling_edge_after_peak():
    # Q = 1 peaks by 1.25 dB and crosses -3 dB at sqrt(golden ratio) times f0
    freq = log_grid(0.01, 100.0, 30)
    fc = measure.cutoff_hz(freq, second_order(freq, 1.0, 1.0))
    print(f"Q = 1 fc = {fc:.5g} Hz")
    assert fc == pytest.approx(math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)


def test_cutoff_takes_first_falling_crossing():
    freq = log_grid(1.0, 1e5, 40)
    gain = 20 * np.log10(first_order(freq, 1000.0))
    notch = -6.0 * np.exp(-(np.log10(freq / 20.0) / 0.05) ** 2)
    fc = measure.cutoff_hz(freq, 10 ** ((gain + notch) / 20))
    plain = measure.cutoff_hz(freq, 10 ** (gain / 20))
    print(f"notch first crossing {fc:.4g} Hz, plain {plain:.4g} Hz")
    assert 15.0 < fc < 20.0
    assert plain == pytest.approx(1000.0, rel=0.01)


def test_cutoff_crossing_bracket():
    freq = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    magnitude = np.array([1.0, 1.0, 1.0, 0.5, 0.1])
    fc = measure.cutoff_hz(freq, magnitude)
    assert fc == pytest.approx(10 ** 2.5, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("few", "at least 5"),
    ("unsorted", "not strictly increasing"),
    ("repeat", "not strictly increasing"),
    ("negative", "magnitude must be positive"),
    ("flat", "never falls 3 dB"),
    ("rising", "did not start in the passband"),
    ("nan", "NaN"),
    ("length", "points but"),
])
def test_cutoff_rejects(case, message):
    freq = log_grid(1.0, 1e4, 10)
    magnitude = first_order(freq, 100.0)
    if case == "few":
        freq, magnitude = freq[:4], magnitude[:4]
    elif case == "unsorted":
        freq = freq.copy()
        freq[[3, 4]] = freq[[4, 3]]
    elif case == "repeat":
        freq = freq.copy()
        freq[5] = freq[4]
    elif case == "negative":
        magnitude = magnitude.copy()
        magnitude[7] = -magnitude[7]
    elif case == "flat":
        magnitude = np.full_like(freq, 0.8) * (1 - 1e-3 * np.arange(freq.size))
    elif case == "rising":
        magnitude = magnitude.copy()
        magnitude[0] *= 10 ** (-0.2 / 20)
    elif case == "nan":
        magnitude = magnitude.copy()
        magnitude[2] = math.nan
    elif case == "length":
        magnitude = magnitude[:-1]
    with pytest.raises(MeasurementError, match=message) as error:
        measure.cutoff_hz(freq, magnitude)
    print(f"{case}: {error.value}")


def test_cutoff_accepts_small_droop_in_first_decade():
    freq = log_grid(1.0, 1e4, 10)
    magnitude = first_order(freq, 100.0)
    magnitude[3] *= 10 ** (0.05 / 20)
    assert measure.cutoff_hz(freq, magnitude) == pytest.approx(100.0, rel=0.01)


def test_gain_db_first_order():
    freq = log_grid(0.1, 1000.0, 20)
    magnitude = first_order(freq, 3.7)
    at_corner = measure.gain_db(freq, magnitude, 3.7)
    decade = measure.gain_db(freq, magnitude, 37.0)
    print(f"gain at fc {at_corner:.4f} dB, at 10 fc {decade:.4f} dB")
    assert at_corner == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert decade == pytest.approx(-10 * math.log10(101), abs=0.01)
    start = 20 * math.log10(2 * first_order(0.1, 3.7))
    assert measure.gain_db(freq, 2 * magnitude, 0.1) == pytest.approx(start, abs=1e-9)


@pytest.mark.parametrize("at_hz", [0.05, 2000.0])
def test_gain_db_rejects_outside_sweep(at_hz):
    freq = log_grid(0.1, 1000.0, 20)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.gain_db(freq, first_order(freq, 3.7), at_hz)


# thd

def test_thd_known_harmonics():
    time, signal = sine_record(1000.0, 64, 8, [1.0, 0.02, 0.01], offset=0.4)
    value = measure.thd(time, signal, 1000.0, 8)
    print(f"THD = {value:.6g}")
    assert value == pytest.approx(math.sqrt(0.02 ** 2 + 0.01 ** 2), rel=0.01)


def test_thd_pure_sine():
    time, signal = sine_record(1000.0, 50, 4, [0.7], offset=0.9)
    value = measure.thd(time, signal, 1000.0, 4)
    print(f"pure sine THD = {value:.3g}")
    assert value < 1e-6


def test_thd_uses_last_periods():
    time, signal = sine_record(50.0, 40, 6, [1.0, 0.03], lead_periods=3)
    lead = time < 3 / 50.0
    signal[lead] += 0.3 * np.sin(2 * math.pi * 150.0 * time[lead])
    value = measure.thd(time, signal, 50.0, 6)
    print(f"THD after a distorted lead-in = {value:.6g}")
    assert value == pytest.approx(0.03, rel=0.01)


def test_thd_counts_only_requested_harmonics():
    time, signal = sine_record(1000.0, 64, 4, [1.0, 0.0, 0.0, 0.0, 0.05])
    assert measure.thd(time, signal, 1000.0, 4, harmonics=5) == pytest.approx(0.05, rel=0.01)
    assert measure.thd(time, signal, 1000.0, 4, harmonics=4) < 1e-6


def test_thd_tolerates_rounding_within_step_tolerance():
    time, signal = sine_record(1000.0, 64, 4, [1.0, 0.01])
    step = time[1] - time[0]
    jitter = 1e-8 * step * np.cos(np.arange(time.size))
    assert measure.thd(time + jitter, signal, 1000.0, 4) == pytest.approx(0.01, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("short", "shorter than 8 periods"),
    ("coarse", "16 samples per period, at least 32"),
    ("jitter", "not uniform"),
    ("unaligned", "not an integer"),
    ("nan", "NaN"),
    ("harmonic", "fundamental is not the largest line"),
    ("flat", "fundamental is not the largest line"),
    ("length", "points but"),
])
def test_thd_rejects(case, message):
    samples = 16 if case == "coarse" else 64
    time, signal = sine_record(1000.0, samples, 8, [1.0, 0.01])
    if case == "short":
        time, signal = time[-7 * 64:], signal[-7 * 64:]
    elif case == "jitter":
        time = time.copy()
        time[100] += 1e-5 * (time[1] - time[0])
    elif case == "unaligned":
        time = time * 1.01
    elif case == "nan":
        signal = signal.copy()
        signal[200] = math.nan
    elif case == "harmonic":
        time, signal = sine_record(1000.0, 64, 8, [0.3, 1.0])
    elif case == "flat":
        signal = np.full_like(time, 0.9)
    elif case == "length":
        signal = signal[:-1]
    with pytest.raises(MeasurementError, match=message) as error:
        measure.thd(time, signal, 1000.0, 8)
    print(f"{case}: {error.value}")


# amplitude_at_thd

def exponential_thd(amplitude):
    return 1e-3 * np.exp(np.asarray(amplitude) / 0.1)


def test_amplitude_at_thd_unsorted_input():
    amplitude = np.array([0.3, 0.05, 0.2, 0.4, 0.1, 0.25])
    value = measure.amplitude_at_thd(amplitude, exponential_thd(amplitude))
    print(f"1 % THD at {value:.5g}")
    assert value == pytest.approx(0.1 * math.log(10), rel=1e-9)


def test_amplitude_at_thd_other_limit():
    amplitude = np.linspace(0.0, 0.5, 6)
    value = measure.amplitude_at_thd(amplitude[::-1], exponential_thd(amplitude[::-1]), limit=0.03)
    assert value == pytest.approx(0.1 * math.log(30), rel=1e-9)


def test_amplitude_at_thd_takes_first_rising_crossing():
    amplitude = [0.1, 0.2, 0.3, 0.4, 0.5]
    early = measure.amplitude_at_thd(amplitude, [0.001, 0.1, 0.001, 0.002, 0.1])
    late = measure.amplitude_at_thd(amplitude, [0.001, 0.002, 0.003, 0.001, 0.1])
    print(f"early crossing {early:.4g}, late crossing {late:.4g}")
    assert early == pytest.approx(0.15, rel=1e-9)
    assert late == pytest.approx(0.45, rel=1e-9)


@pytest.mark.parametrize("amplitude, values, message", [
    ([0.1, 0.2, 0.3], [0.02, 0.03, 0.05], "already 0.02 at the smallest amplitude 0.1"),
    ([0.3, 0.2, 0.1], [0.05, 0.03, 0.02], "already 0.02 at the smallest amplitude 0.1"),
    ([0.1, 0.2, 0.3], [0.001, 0.002, 0.005], "never reaches 0.01"),
    ([0.1, 0.2, 0.3], [0.001, 0.002], "points but"),
    ([0.1, 0.2, 0.2], [0.001, 0.002, 0.05], "0.2 appears more than once"),
    ([0.1], [0.001], "at least 2"),
    ([0.1, 0.2], [0.0, 0.05], "must be positive"),
])
def test_amplitude_at_thd_rejects(amplitude, values, message):
    with pytest.raises(MeasurementError, match=message):
        measure.amplitude_at_thd(amplitude, values)


# worst

@pytest.mark.parametrize("values", [
    {"tt": 1.0, "ss_hot": 3.0, "ff_hot": -5.0},
    {"ff_hot": -5.0, "ss_hot": 3.0, "tt": 1.0},
])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == ("ss_hot", 3.0)
    assert measure.worst(values, "min") == ("ff_hot", -5.0)
    assert measure.worst(values, "abs") == ("ff_hot", -5.0)


def test_worst_abs_keeps_sign():
    assert measure.worst({"low": 4.0, "high": -2.0}, "abs") == ("low", 4.0)
    assert measure.worst({"low": -2.0, "high": 4.0}, "min") == ("low", -2.0)


@pytest.mark.parametrize("values, sense, message", [
    ({}, "max", "no values"),
    ({"tt": 1.0, "ss_cold": math.nan}, "max", "ss_cold"),
    ({"tt": "high"}, "max", "not a number"),
    ({"tt": 1.0}, "largest", "sense must be"),
])
def test_worst_rejects(values, sense, message):
    with pytest.raises(MeasurementError, match=message):
        measure.worst(values, sense)


# command line

def test_cli_cutoff_and_thd(tmp_path):
    freq = log_grid(0.01, 1000.0, 20)
    response = 1 / (1 + 1j * freq / 3.7)
    ac = write_wrdata(tmp_path / "ac.txt", np.column_stack([freq, response.real, response.imag]))
    result = run_cli("cutoff", ac)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("fc_hz = ")
    assert float(result.stdout.split("=")[1]) == pytest.approx(3.7, rel=0.01)

    records = []
    for name, amplitudes in (("a.txt", [1.0, 0.02]), ("b.txt", [1.0, 0.0, 0.05])):
        time, signal = sine_record(1000.0, 64, 5, amplitudes)
        records.append(write_wrdata(tmp_path / name, np.column_stack([time, signal])))
    result = run_cli("thd", 1000, 5, *records)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()]
    assert values == pytest.approx([0.02, 0.05], rel=0.01)


def test_cli_reports_errors(tmp_path):
    truncated = tmp_path / "cut.txt"
    truncated.write_text(" 1.0 1.0 0.0\n 10.0 0.7\n")
    result = run_cli("cutoff", truncated)
    assert result.returncode != 0
    assert "2 columns, expected 3" in result.stderr
    assert result.stdout == ""

    result = run_cli("thd", 1000, 5, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_cli_on_ngspice_output(tmp_path):
    resistance, capacitance = 1e6, 43e-9
    corner = 1 / (2 * math.pi * resistance * capacitance)
    deck = f"""* measurement check
vin in 0 dc 0 ac 1 sin(0 1 1k)
v2 in a sin(0 0.02 2k)
v3 a b sin(0 0.01 3k)
r1 b out {resistance:g}
c1 out 0 {capacitance:g}
.control
set num_threads=1
set numdgt=15
ac dec 20 0.01 1k
wrdata ac.txt v(out)
tran 1u 10m 0 1u
linearize v(b)
wrdata tran.txt v(b)
.endc
.end
"""
    spice.run(deck, tmp_path, "check")
    result = run_cli("cutoff", tmp_path / "ac.txt")
    print(result.stdout.strip(), f"(expected {corner:.5g} Hz)")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(corner, rel=0.01)

    result = run_cli("thd", 1000, 5, tmp_path / "tran.txt")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(math.sqrt(0.0005), rel=0.01)
