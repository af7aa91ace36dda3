"""ARTLE measurement tests."""

import math
import os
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


def test_read_table_skips_the_name_line(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text("\n v-sweep v(vin) v(vout)\n 0.2 0.2 0.2001\n 0.3 0.3 0.3001\n")
    table = measure.read_table(path, 3, skip_header=True)
    print("table with names", table.tolist())
    assert table.shape == (2, 3)
    assert table[1, 2] == 0.3001
    with pytest.raises(MeasurementError, match=":2: non-numeric"):
        measure.read_table(path, 3)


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



# quadrature_gain and peaking_db

def complex_second_order(freq, natural, quality):
    ratio = freq / natural
    return 1.0 / (1.0 - ratio ** 2 + 1j * ratio / quality)


def complex_poles(freq, *corners):
    response = np.ones_like(freq, dtype=complex)
    for corner in corners:
        response = response / (1.0 + 1j * freq / corner)
    return response


def test_quadrature_gain_of_two_equal_poles():
    freq = log_grid(0.005, 10.0, 20)
    response = complex_poles(freq, 1.3, 1.3)
    value = measure.quadrature_gain(freq, response.real, response.imag)
    print(f"two equal poles read {value:.6f}")
    assert value == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("quality", [1 / math.sqrt(2), 1.0])
@pytest.mark.parametrize("shift", [0.0, 0.013, 0.025, 0.041])
def test_quadrature_gain_reads_the_q_of_a_biquad(quality, shift):
    # Shifted grids put the natural frequency anywhere between two points
    freq = log_grid(0.005, 10.0, 20) * 10 ** shift
    response = complex_second_order(freq, 1.0, quality)
    value = measure.quadrature_gain(freq, response.real, response.imag)
    print(f"Q = {quality:.4f}, grid shifted {shift} decade: reads {value:.5f}")
    assert value == pytest.approx(quality, rel=0.01)


def test_quadrature_gain_is_over_the_dc_gain():
    freq = log_grid(0.05, 1e5, 20)
    response = 0.93 * complex_second_order(freq, 2500.0, 0.6)
    value = measure.quadrature_gain(freq, response.real, response.imag)
    assert value == pytest.approx(0.6, rel=0.01)


def test_peaking_db_of_a_q_of_one():
    freq = log_grid(0.005, 10.0, 20) * 10 ** 0.017
    value = measure.peaking_db(freq, np.abs(complex_second_order(freq, 1.0, 1.0)))
    exact = -10 * math.log10(0.75)
    print(f"Q = 1 peaks by {value:.4f} dB, exactly {exact:.4f} dB")
    assert value == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("response", ["poles", "butterworth"])
def test_peaking_db_is_zero_without_a_peak(response):
    freq = log_grid(0.005, 10.0, 20)
    if response == "poles":
        magnitude = np.abs(complex_poles(freq, 1.0, 1.0))
    else:
        magnitude = np.abs(complex_second_order(freq, 1.0, 1 / math.sqrt(2)))
    value = measure.peaking_db(freq, magnitude)
    print(f"{response} peaking {value:.2e} dB")
    assert 0.0 <= value < 1e-3


def test_quadrature_gain_rejects_a_first_order_response():
    freq = log_grid(0.005, 1e4, 20)
    response = complex_poles(freq, 1.0)
    with pytest.raises(MeasurementError, match="never reaches -90 degrees") as error:
        measure.quadrature_gain(freq, response.real, response.imag)
    print("rejected:", error.value)


@pytest.mark.parametrize("function", ["quadrature_gain", "peaking_db"])
def test_dc_gain_must_be_flat_over_the_first_decade(function):
    # The sweep starts at a tenth of the natural frequency, where the gain already falls
    freq = log_grid(0.1, 10.0, 20)
    response = complex_poles(freq, 1.0, 1.0)
    with pytest.raises(MeasurementError, match="over the first decade .* is not at DC") as error:
        if function == "quadrature_gain":
            measure.quadrature_gain(freq, response.real, response.imag)
        else:
            measure.peaking_db(freq, np.abs(response))
    print("rejected:", error.value)


@pytest.mark.parametrize("case, message", [
    ("short", "less than the decade"),
    ("inverted", "not a non-inverting low-pass"),
    ("length", "points but"),
    ("nan", "NaN"),
])
def test_quadrature_gain_rejects(case, message):
    freq = log_grid(0.005, 10.0, 20)
    response = complex_second_order(freq, 1.0, 0.6)
    real, imag = response.real, response.imag
    if case == "short":
        freq, real, imag = freq[:15], real[:15], imag[:15]
    elif case == "inverted":
        real, imag = -real, -imag
    elif case == "length":
        imag = imag[:-1]
    elif case == "nan":
        real = real.copy()
        real[4] = math.nan
    with pytest.raises(MeasurementError, match=message) as error:
        measure.quadrature_gain(freq, real, imag)
    print(f"{case}: {error.value}")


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

def power_thd(amplitude, order, crossing, limit=0.01):
    return limit * (np.asarray(amplitude, dtype=float) / crossing) ** order


UNEVEN_VPP = [0.2, 0.45, 0.6, 0.68, 0.77, 0.9, 1.3, 1.6]

# THD in % of the tt reference run of the thd bench (runs/thd/reference_tt.txt)
REFERENCE_VPP = [0.2, 0.4] + [round(0.6 + 0.01 * step, 2) for step in range(21)] + [0.85, 0.9, 1.0, 1.2, 1.6]
REFERENCE_PCT = [0.0340345, 0.0691504, 0.168971, 0.192544, 0.221829, 0.257685, 0.300954, 0.352589,
                 0.413352, 0.484044, 0.565329, 0.657726, 0.761577, 0.877026, 1.00403, 1.14235, 1.2916,
                 1.45128, 1.62075, 1.79935, 1.98631, 2.18096, 2.38251, 3.46924, 4.63371, 7.00356,
                 11.3731, 17.2599]
BENCH_VPP = [0.2, 0.4, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 1.0, 1.2, 1.6]


@pytest.mark.parametrize("order", [2, 3])
@pytest.mark.parametrize("arrangement", ["rising", "falling", "shuffled"])
def test_amplitude_at_thd_power_law_is_exact(order, arrangement):
    amplitude = np.array(UNEVEN_VPP)
    if arrangement == "falling":
        amplitude = amplitude[::-1]
    elif arrangement == "shuffled":
        amplitude = amplitude[[4, 0, 7, 2, 5, 1, 6, 3]]
    value = measure.amplitude_at_thd(amplitude, power_thd(amplitude, order, 0.7321))
    print(f"THD = k A^{order}, {arrangement}: 1 % at {value:.9g} Vpp")
    assert value == pytest.approx(0.7321, rel=1e-12)


@pytest.mark.parametrize("amplitude, crossing", [
    ([0.5, 0.9, 1.2, 1.6], 0.7),
    ([0.1, 0.2, 0.3, 0.5, 0.8], 0.65),
    ([0.3, 0.35], 0.31),
])
def test_amplitude_at_thd_first_and_last_interval(amplitude, crossing):
    for order in (2, 3):
        value = measure.amplitude_at_thd(amplitude, power_thd(amplitude, order, crossing))
        print(f"order {order}, crossing {crossing}: {value:.9g}")
        assert value == pytest.approx(crossing, rel=1e-12)


def test_amplitude_at_thd_other_limit():
    amplitude = np.array(UNEVEN_VPP)[::-1]
    value = measure.amplitude_at_thd(amplitude, power_thd(amplitude, 3, 1.1, 0.03), limit=0.03)
    assert value == pytest.approx(1.1, rel=1e-12)


def test_amplitude_at_thd_takes_first_rising_crossing():
    amplitude = [0.1, 0.2, 0.3, 0.4, 0.5]
    early = measure.amplitude_at_thd(amplitude, [0.001, 0.1, 0.001, 0.002, 0.1])
    late = measure.amplitude_at_thd(amplitude, [0.001, 0.002, 0.003, 0.001, 0.1])
    print(f"early crossing {early:.6g}, late crossing {late:.6g}")
    assert early == pytest.approx(0.1 * math.sqrt(2.0), rel=1e-12)
    assert late == pytest.approx(0.4 * math.sqrt(1.25), rel=1e-12)


def test_amplitude_at_thd_bench_grid_against_reference():
    # The bench's 0.05 Vpp grid must lie within 1 % of the 0.01 Vpp reference
    reference = measure.amplitude_at_thd(REFERENCE_VPP, np.array(REFERENCE_PCT) / 100)
    chosen = [REFERENCE_VPP.index(vpp) for vpp in BENCH_VPP]
    bench = measure.amplitude_at_thd(BENCH_VPP, np.array(REFERENCE_PCT)[chosen] / 100)
    print(f"reference {reference:.6g} Vpp, bench grid {bench:.6g} Vpp, "
          f"{100 * (bench / reference - 1):+.3f} %")
    assert reference == pytest.approx(0.719701, abs=1e-6)
    assert bench == pytest.approx(reference, rel=0.01)


@pytest.mark.parametrize("amplitude, values, message", [
    ([0.1, 0.2, 0.3], [0.02, 0.03, 0.05], "already 0.02 at the smallest amplitude 0.1"),
    ([0.3, 0.2, 0.1], [0.05, 0.03, 0.02], "already 0.02 at the smallest amplitude 0.1"),
    ([0.1, 0.2, 0.3], [0.001, 0.002, 0.005], "never reaches 0.01"),
    ([0.3, 0.1, 0.2], [0.005, 0.001, 0.002], "never reaches 0.01"),
    ([0.1, 0.2, 0.3], [0.001, 0.002], "3 points but THD values has 2"),
    ([0.1, 0.2], [0.001, 0.002, 0.05], "2 points but THD values has 3"),
    ([0.1, 0.2, 0.2], [0.001, 0.002, 0.05], "0.2 appears more than once"),
    ([0.2, 0.1, 0.2], [0.05, 0.001, 0.002], "0.2 appears more than once"),
    ([0.1, math.nan, 0.3], [0.001, 0.002, 0.05], "amplitudes has NaN or inf at index 1"),
    ([0.1, 0.2, 0.3], [0.001, math.nan, 0.05], "THD values has NaN or inf at index 1"),
    ([0.1, 0.2, math.inf], [0.001, 0.002, 0.05], "amplitudes has NaN or inf at index 2"),
    ([0.1], [0.001], "at least 2"),
    ([0.1, 0.2], [0.0, 0.05], "THD values must be positive"),
    ([0.0, 0.2, 0.4], [0.001, 0.002, 0.05], "amplitudes must be positive, index 0 is 0"),
    ([0.2, -0.1, 0.4], [0.001, 0.002, 0.05], "amplitudes must be positive, index 1 is -0.1"),
    ([[0.1, 0.2], [0.3, 0.4]], [0.001, 0.05], "one-dimensional"),
    (["0.1", "high"], [0.001, 0.05], "not numeric"),
])
def test_amplitude_at_thd_rejects(amplitude, values, message):
    with pytest.raises(MeasurementError, match=message) as error:
        measure.amplitude_at_thd(amplitude, values)
    print("rejected:", error.value)


@pytest.mark.parametrize("limit", [0.0, -0.01, math.nan])
def test_amplitude_at_thd_rejects_limit(limit):
    amplitude = np.array(UNEVEN_VPP)
    with pytest.raises(MeasurementError, match="limit must be positive"):
        measure.amplitude_at_thd(amplitude, power_thd(amplitude, 2, 0.7), limit=limit)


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


# settling_time

def step_record(tau, initial=0.35, final=0.45, start=0.05, spans=20, samples=20001):
    time = np.linspace(0.0, start + spans * tau, samples)
    signal = final - (final - initial) * np.exp(-np.clip(time - start, 0.0, None) / tau)
    return time, signal


@pytest.mark.parametrize("initial, final", [(0.35, 0.45), (0.45, 0.35)])
@pytest.mark.parametrize("tolerance, spans", [(0.01, math.log(100)), (0.001, math.log(1000))])
def test_settling_time_of_an_exponential(initial, final, tolerance, spans):
    time, signal = step_record(0.2, initial, final)
    value = measure.settling_time(time, signal, 0.05, tolerance)
    print(f"{initial} to {final} V, {100 * tolerance:g} %: {value:.6g} s, expected {spans * 0.2:.6g} s")
    assert value == pytest.approx(spans * 0.2, rel=1e-3)


@pytest.mark.parametrize("sizes", [(0.05, 0.02), (0.02, 0.05)])
def test_settling_time_takes_the_last_excursion(sizes):
    # Two late excursions out of the 1 % band, the larger first or second; the later one sets it
    time, signal = step_record(0.2, spans=35, samples=70001)
    for at, size in zip((2.0, 3.0), sizes):
        signal[(time >= at) & (time < at + 0.05)] += size * 0.1
    value = measure.settling_time(time, signal, 0.05, 0.01)
    inside = measure.settling_time(time, signal, 0.05, 0.1)
    print(f"excursions {sizes}: 1 % after {value:.5g} s, 10 % after {inside:.5g} s")
    assert value == pytest.approx(3.0, abs=2e-4)
    assert inside == pytest.approx(math.log(10) * 0.2, rel=1e-3)


def test_settling_time_follows_the_band_of_a_ringing_step():
    time = np.linspace(0.0, 10.0, 100001)
    signal = 1.0 - np.exp(-time) * np.cos(2 * math.pi * time)
    value = measure.settling_time(time, signal, 0.0, 0.01)
    envelope = math.log(100)
    print(f"ringing step: 1 % after {value:.5g} s, envelope reaches it at {envelope:.5g} s")
    assert envelope - 1.0 < value <= envelope


@pytest.mark.parametrize("case, message", [
    ("short", "not shown to settle"),
    ("ramp", "not shown to settle"),
    ("oscillating", "not shown to settle"),
    ("flat", "does not step"),
    ("nan", "NaN or inf at index 300"),
    ("length", "points but"),
    ("unsorted", "not strictly increasing"),
    ("few", "at least 3"),
    ("none", "one-dimensional"),
    ("text", "not numeric"),
    ("late start", "outside the record"),
    ("tolerance", "tolerance must lie between 0 and 1"),
])
def test_settling_time_rejects(case, message):
    time, signal = step_record(0.2)
    start, tolerance = 0.05, 0.01
    if case == "short":
        time, signal = step_record(0.2, spans=3)
    elif case == "ramp":
        signal = 0.35 + 0.1 * time / time[-1]
    elif case == "oscillating":
        signal = 0.4 + 0.05 * np.sin(2 * math.pi * 3.0 * time)
    elif case == "flat":
        signal = np.full_like(time, 0.4)
    elif case == "nan":
        signal = signal.copy()
        signal[300] = math.nan
    elif case == "length":
        signal = signal[:-1]
    elif case == "unsorted":
        time = time.copy()
        time[[40, 41]] = time[[41, 40]]
    elif case == "few":
        time, signal = time[:2], signal[:2]
    elif case == "none":
        signal = None
    elif case == "text":
        signal = ["0.35", "garbled"] * 10
        time = time[:20]
    elif case == "late start":
        start = time[-1] + 1.0
    elif case == "tolerance":
        tolerance = 1.5
    with pytest.raises(MeasurementError, match=message) as error:
        measure.settling_time(time, signal, start, tolerance)
    print(f"{case}: {error.value}")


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


# thd bench post-processing

def thd_bench_folder(path, amplitudes, settle=1, analysed=2, crossing=0.7321, order=3):
    frequency, samples = 9.86631, 128
    freq = log_grid(0.01, 1e5, 20)
    write_wrdata(path / "thd_ac.txt", np.column_stack([freq, first_order(freq, 5 * frequency)]))
    (path / "thd_fin.txt").write_text(f"{frequency!r}\n")
    (path / "thd_noise.txt").write_text("3.2e-05\n")
    (path / "thd_periods.txt").write_text(f"{settle} {analysed}\n")
    (path / "thd_amplitudes.txt").write_text("\n" + "".join(f"{vpp}\n" for vpp in amplitudes))
    for index, vpp in enumerate(amplitudes):
        third = float(power_thd(vpp, order, crossing)) * vpp / 2
        time, signal = sine_record(frequency, samples, analysed, [vpp / 2, 0.0, third],
                                   lead_periods=settle, offset=0.4)
        write_wrdata(path / f"thd_{index}.txt", np.column_stack([time, signal]))
    return path


def garble(path, index, old, new):
    """Replace the first `old` in one line of a record."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


def assert_rejected(result, message, figure):
    print("rejected:", result.stderr.strip().splitlines()[-1:])
    assert result.returncode != 0
    assert figure not in result.stdout
    assert message in result.stderr


def run_post(folder, bench="thd", temperature=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "benches/post.py", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_thd_reads_the_amplitude_list(tmp_path):
    for name, amplitudes, settle, analysed in (("bench", BENCH_VPP, 1, 2),
                                               ("reference", REFERENCE_VPP, 3, 5)):
        folder = tmp_path / name
        folder.mkdir()
        thd_bench_folder(folder, amplitudes, settle, analysed)
        result = run_post(folder)
        print(name, result.stdout.splitlines()[-2:])
        assert result.returncode == 0, result.stderr
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert len([name for name in figures if name.startswith("thd_")]) == len(amplitudes)
        assert float(figures["thd_0p75vpp_pct"]) == pytest.approx(100 * 0.01 * (0.75 / 0.7321) ** 3,
                                                                  rel=1e-5)
        assert float(figures["vpp_1pct"]) == pytest.approx(0.7321, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("no list", "thd_amplitudes.txt: no such file"),
    ("empty list", "thd_amplitudes.txt: empty file"),
    ("two columns", "thd_amplitudes.txt:3: 2 columns, expected 1"),
    ("word", "thd_amplitudes.txt:4: non-numeric"),
    ("short list", "lists 11 amplitudes, but there are 12 records"),
    ("missing record", "lists 12 amplitudes, but there are 11 records"),
    ("repeated", "0.7 appears more than once"),
    ("no periods", "thd_periods.txt: no such file"),
    ("half period", "1.5 periods to settle and 2 to analyse, but whole"),
    ("no settling", "0 periods to settle and 3 to analyse, but whole"),
    ("other periods", "thd_0.txt: record spans 3.0000 periods, expected 8"),
])
def test_post_thd_rejects(tmp_path, case, message):
    folder = thd_bench_folder(tmp_path, BENCH_VPP)
    listing = folder / "thd_amplitudes.txt"
    lines = listing.read_text().splitlines(keepends=True)
    if case == "no list":
        listing.unlink()
    elif case == "empty list":
        listing.write_text("\n")
    elif case == "two columns":
        listing.write_text("".join(lines[:2]) + "0.4 0.6\n" + "".join(lines[4:]))
    elif case == "word":
        lines[3] = "0.6x\n"
        listing.write_text("".join(lines))
    elif case == "short list":
        listing.write_text("".join(lines[:-1]))
    elif case == "missing record":
        (folder / "thd_11.txt").unlink()
    elif case == "repeated":
        lines[6] = "0.7\n"
        listing.write_text("".join(lines))
    elif case == "no periods":
        (folder / "thd_periods.txt").unlink()
    elif case == "half period":
        (folder / "thd_periods.txt").write_text("1.5 2\n")
    elif case == "no settling":
        (folder / "thd_periods.txt").write_text("0 3\n")
    elif case == "other periods":
        (folder / "thd_periods.txt").write_text("3 5\n")
    result = run_post(folder)
    print(f"{case}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 1
    assert message in result.stderr
    assert "vpp_1pct" not in result.stdout


# headroom bench post-processing

def headroom_folder(path, low_node=None, low_by=0.0, changes=None):
    """Write the five headroom tables with every branch 0.2 V above its need at 27 C."""
    sys.path.insert(0, str(ROOT / "benches"))
    import post
    thermal = post.BOLTZMANN_OVER_CHARGE * 300.15
    vin = np.linspace(0.2, 0.6, 5)
    # Raise each branch's upper node until every branch has 0.2 V to spare
    level = {}
    for _ in range(len(post.HEADROOM_BRANCHES)):
        for _, upper, lower, count in post.HEADROOM_BRANCHES:
            floor = (level.get(lower, 0.0) if lower else 0.0) + count * thermal + 0.2
            level[upper] = max(level.get(upper, 0.0), floor)
            if lower:
                level.setdefault(lower, 0.0)
    nodes = {"vin": vin, **{node: np.full(5, value) for node, value in level.items()}}
    nodes["xfilter.xcore.vcasp"] = np.full(5, 0.2)
    if low_node:
        nodes[low_node] = nodes[low_node] - low_by
    names = list(nodes)
    for setting in post.HEADROOM_SETTINGS:
        shown = dict(nodes, **(changes or {}).get(setting, {}))
        header = " v-sweep " + " ".join("v(" + name + ")" for name in names)
        rows = [" " + " ".join(f"{value:.9g}" for value in [vin[i]] + [shown[n][i] for n in names])
                for i in range(5)]
        (path / f"headroom_{setting}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_post_headroom_finds_the_least_margin(tmp_path):
    folder = headroom_folder(tmp_path, "xfilter.xcore.xota.sx", 0.25)
    result = run_post(folder, "headroom", "27")
    print(result.stdout.splitlines()[-2:])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["margin_least_mv"]) < 0
    assert float(figures["least_sink_mv"]) == pytest.approx(float(figures["margin_least_mv"]))
    assert float(figures["least_core_mv"]) > 0
    assert "least margin: sink_diode" in result.stdout


def test_post_headroom_prints_the_centre_below_vdd_and_vcasp(tmp_path):
    # Unequal centres and cascode gates in two settings, one low and one high, so a swapped
    # minimum and maximum or a centre taken from one output alone shows
    flat = np.full(5, 1.0)
    middle = {"vdd": 1.8 * flat, "xfilter.xcore.vkeep": 0.75 * flat, "xfilter.xcore.vdump": 0.61 * flat}
    changes = {"lowest": middle, "50hz": middle, "1khz": middle, "1hz": {"vdd": np.full(5, 1.8), "xfilter.xcore.vkeep": np.full(5, 0.80),
                       "xfilter.xcore.vdump": np.full(5, 0.50), "xfilter.xcore.vcasp": np.full(5, 0.18)},
               "highest": {"vdd": np.full(5, 1.8), "xfilter.xcore.vkeep": np.full(5, 0.70),
                           "xfilter.xcore.vdump": np.full(5, 0.72), "xfilter.xcore.vcasp": 0.23 * flat}}
    folder = headroom_folder(tmp_path, changes=changes)
    result = run_post(folder, "headroom", "27")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    print({name: value for name, value in figures.items() if "vc" in name})
    # 1.8 - 0.65 = 1.15 V and 1.8 - 0.71 = 1.09 V, and the other settings lie between
    assert figures["vdd_minus_vc_max_mv"] == pytest.approx(1150.0, abs=1e-6)
    assert figures["vdd_minus_vc_min_mv"] == pytest.approx(1090.0, abs=1e-6)
    assert figures["vcasp_min_mv"] == pytest.approx(180.0, abs=1e-6)
    assert figures["vcasp_max_mv"] == pytest.approx(230.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("no temperature", "SIGNOFF_TEMP is not set"),
    ("missing node", "headroom_lowest.txt has no v(xfilter.xcore.xota.sx)"),
    ("missing table", "headroom_highest.txt: cannot be read"),
    ("missing cascode gate", "headroom_1khz.txt has no v(xfilter.xcore.vcasp)"),
])
def test_post_headroom_rejects(tmp_path, case, message):
    folder = headroom_folder(tmp_path)
    if case == "missing node":
        path = folder / "headroom_lowest.txt"
        path.write_text(path.read_text().replace("v(xfilter.xcore.xota.sx)", "v(other)"))
    elif case == "missing cascode gate":
        path = folder / "headroom_1khz.txt"
        path.write_text(path.read_text().replace("v(xfilter.xcore.vcasp)", "v(other)"))
    elif case == "missing table":
        (folder / "headroom_highest.txt").unlink()
    result = run_post(folder, "headroom", None if case == "no temperature" else "27")
    print("rejected:", result.stderr.strip().splitlines()[-1:])
    assert result.returncode != 0
    assert message in result.stderr


# step and psrr bench post-processing

STEP_TAUS = {"1hz": 0.16, "50hz": 3.2e-3, "1khz": 1.6e-4}


def step_folder(path, drift=0.0):
    for setting, tau in STEP_TAUS.items():
        edge = 0.3 * tau
        time = np.linspace(0.0, edge + 20 * tau, 4001)
        vin = np.where(time > edge, 0.45, 0.35)
        vout = 0.45 - 0.1 * np.exp(-np.clip(time - edge, 0.0, None) / tau) - 1e-4
        vout[time < edge] += drift * time[time < edge] / edge
        write_wrdata(path / f"step_{setting}.txt", np.column_stack([time, vin, time, vout]))
        (path / f"step_{setting}_edge.txt").write_text(f"{edge:.15g}\n")
    return path


def test_post_step_prints_settling_and_final_error(tmp_path):
    result = run_post(step_folder(tmp_path), "step")
    print(result.stdout.strip().splitlines()[-3:])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert len(figures) == 9
    for setting, tau in STEP_TAUS.items():
        assert float(figures[f"settle_{setting}_1pct_ms"]) == pytest.approx(1000 * math.log(100) * tau, rel=0.01)
        assert float(figures[f"settle_{setting}_0p1pct_ms"]) == pytest.approx(1000 * math.log(1000) * tau, rel=0.01)
        assert float(figures[f"final_error_{setting}_mv"]) == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("drift", "did not start settled"),
    ("missing record", "step_50hz.txt: no such file"),
    ("missing edge", "step_1khz_edge.txt: no such file"),
    ("garbled", "non-numeric"),
])
def test_post_step_rejects(tmp_path, case, message):
    folder = step_folder(tmp_path, drift=1e-3 if case == "drift" else 0.0)
    if case == "missing record":
        (folder / "step_50hz.txt").unlink()
    elif case == "missing edge":
        (folder / "step_1khz_edge.txt").unlink()
    elif case == "garbled":
        garble(folder / "step_1hz.txt", 2000, "e-", "x-")
    assert_rejected(run_post(folder, "step"), message, " = ")


def test_post_psrr_reads_dc_50hz_and_1khz(tmp_path):
    freq = log_grid(1e-3, 1e5, 20)
    for setting in ("1hz", "50hz", "1khz"):
        write_wrdata(tmp_path / f"psrr_{setting}.txt", np.column_stack([freq, 1e-3 / first_order(freq, 10.0)]))
    result = run_post(tmp_path, "psrr")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    print(figures)
    assert float(figures["psrr_1hz_dc_db"]) == pytest.approx(60.0, abs=1e-3)
    assert float(figures["psrr_50hz_50hz_db"]) == pytest.approx(60.0 - 10 * math.log10(26), abs=0.01)
    assert float(figures["psrr_1khz_1khz_db"]) == pytest.approx(60.0 - 10 * math.log10(10001), abs=0.01)


def test_post_psrr_refuses_a_sweep_that_is_not_flat_at_its_start(tmp_path):
    freq = log_grid(1e-3, 1e5, 20)
    for setting in ("1hz", "50hz", "1khz"):
        write_wrdata(tmp_path / f"psrr_{setting}.txt", np.column_stack([freq, 1e-3 / first_order(freq, 2e-3)]))
    result = run_post(tmp_path, "psrr")
    print("rejected:", result.stderr.strip().splitlines()[-1:])
    assert result.returncode != 0
    assert "is not at DC" in result.stderr


# spread bench post-processing

SPREAD_NOMINAL_HZ = {"1hz": 1.0, "50hz": 50.0, "1khz": 1000.0}
SPREAD_CONDITIONS = ("nominal", "1.7v", "1.9v", "0c", "70c")


def spread_folder(path, ratios):
    """Write the spread bench's records, each end's cutoff a ratio of the setting's nominal one."""
    for setting, nominal in SPREAD_NOMINAL_HZ.items():
        freq = log_grid(nominal / 1000, nominal * 1000, 20)
        for condition in SPREAD_CONDITIONS:
            fc = nominal * ratios.get((setting, condition), 1.0)
            write_wrdata(path / f"spread_{setting}_{condition}.txt", np.column_stack([freq, first_order(freq, fc)]))
            supply = {"1.7v": 1.7, "1.9v": 1.9}.get(condition, 1.8)
            (path / f"spread_taps_{setting}_{condition}.txt").write_text(f"{supply} 0.64 0.56 0.3\n")
    return path


def spread_figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


@pytest.mark.parametrize("low, high", [(1.3, 0.8), (1.1, 0.6)])
def test_post_spread_takes_the_worst_end_of_either_sign(tmp_path, low, high):
    ratios = {("50hz", "1.7v"): low, ("50hz", "1.9v"): high, ("1khz", "0c"): 0.95, ("1hz", "70c"): 1.12}
    figures = spread_figures(run_post(spread_folder(tmp_path, ratios), "spread"))
    print({name: value for name, value in figures.items() if name.startswith("spread")})
    assert figures["fc_50hz_nominal_hz"] == pytest.approx(50.0, rel=2e-3)
    assert figures["dev_50hz_1p7v_pct"] == pytest.approx(100 * (low - 1), abs=0.3)
    assert figures["dev_50hz_1p9v_pct"] == pytest.approx(100 * (high - 1), abs=0.3)
    assert figures["spread_vdd_pct"] == pytest.approx(100 * max(abs(low - 1), abs(high - 1)), abs=0.3)
    assert figures["spread_temp_pct"] == pytest.approx(12.0, abs=0.3)
    assert figures["dev_1khz_0c_pct"] == pytest.approx(-5.0, abs=0.3)


@pytest.mark.parametrize("case, message", [
    ("false tap", "lies outside the supply"),
    ("wrong supply", "expected 1.9 V"),
    ("missing record", "spread_1khz_70c.txt: no such file"),
    ("garbled", "non-numeric"),
])
def test_post_spread_rejects(tmp_path, case, message):
    folder = spread_folder(tmp_path, {})
    if case == "false tap":
        (folder / "spread_taps_50hz_0c.txt").write_text("1.8 0.64 312.5 0.3\n")
    elif case == "wrong supply":
        (folder / "spread_taps_1hz_1.9v.txt").write_text("1.8 0.64 0.56 0.3\n")
    elif case == "missing record":
        (folder / "spread_1khz_70c.txt").unlink()
    elif case == "garbled":
        garble(folder / "spread_1hz_nominal.txt", 40, "e", "x")
    assert_rejected(run_post(folder, "spread"), message, "spread_vdd_pct")


def test_post_spread_temperature_reads_every_point(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import post
    freq = log_grid(1e-3, 1e3, 20)
    for supply in post.SPREAD_SUPPLIES:
        for temperature in post.SPREAD_TEMPERATURES:
            fc = 1.0 + 0.01 * temperature - (supply - 1.8)
            condition = f"{supply:g}v_{temperature}c"
            write_wrdata(tmp_path / f"spread_{condition}.txt", np.column_stack([freq, first_order(freq, fc)]))
            (tmp_path / f"spread_taps_{condition}.txt").write_text(f"{supply} 0.64 0.56 0.3\n")
    figures = spread_figures(run_post(tmp_path, "spread_temperature"))
    assert len(figures) == len(post.SPREAD_SUPPLIES) * len(post.SPREAD_TEMPERATURES)
    assert figures["fc_1hz_1p7v_0c_hz"] == pytest.approx(1.1, rel=2e-3)
    assert figures["fc_1hz_1p9v_70c_hz"] == pytest.approx(1.6, rel=2e-3)
    (tmp_path / "spread_1.8v_40c.txt").unlink()
    result = run_post(tmp_path, "spread_temperature")
    assert result.returncode != 0
    assert "spread_1.8v_40c.txt" in result.stderr


# q bench post-processing

Q_RUNS = {"1hz": (0.005, 10.0, 1.5, 0.52), "50hz": (0.25, 500.0, 75.0, 0.55),
          "1khz": (5.0, 1e4, 1500.0, 0.58), "top": (100.0, 1e6, 30e3, 1.0)}


def q_folder(path):
    for setting, (start, stop, natural, quality) in Q_RUNS.items():
        freq = log_grid(start, stop, 20)
        response = complex_second_order(freq, natural, quality)
        write_wrdata(path / f"q_{setting}.txt", np.column_stack([freq, response.real, response.imag]))
    return path


def test_post_q_reads_each_setting(tmp_path):
    result = run_post(q_folder(tmp_path), "q")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    print(figures)
    assert list(figures) == ["q_1hz", "q_50hz", "q_1khz", "peak_top_db",
                             "fc_1hz_hz", "fc_50hz_hz", "fc_1khz_hz", "fc_top_hz"]
    for setting in ("1hz", "50hz", "1khz"):
        assert figures[f"q_{setting}"] == pytest.approx(Q_RUNS[setting][3], rel=0.01)
    assert figures["peak_top_db"] == pytest.approx(-10 * math.log10(0.75), abs=0.02)
    assert figures["fc_top_hz"] == pytest.approx(30e3 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("missing run", "q_1khz.txt: no such file"),
    ("magnitude only", "q_50hz.txt:1: 2 columns, expected 3"),
    ("first order", "never reaches -90 degrees"),
])
def test_post_q_rejects(tmp_path, case, message):
    folder = q_folder(tmp_path)
    if case == "missing run":
        (folder / "q_1khz.txt").unlink()
    elif case == "magnitude only":
        freq = log_grid(0.25, 500.0, 20)
        write_wrdata(folder / "q_50hz.txt", np.column_stack([freq, first_order(freq, 50.0)]))
    elif case == "first order":
        freq = log_grid(0.005, 10.0, 20)
        response = complex_poles(freq, 1.0)
        write_wrdata(folder / "q_1hz.txt", np.column_stack([freq, response.real, response.imag]))
    assert_rejected(run_post(folder, "q"), message, " = ")
