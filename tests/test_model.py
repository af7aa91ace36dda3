"""ARTLE behavioural model tests."""

import json
import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

from artle import blocks, fit, measure, model
from artle.model import ModelError

# Coefficients with the squeeze, roll-off and output terms switched off, so the cutoff is G / 2 pi C
PLAIN = json.loads((pathlib.Path(__file__).parent / "cases" / "plain_model.json").read_text())
VDD = 1.8
BENCH_LOAD_F = 2e-12


def run_model(binary, folder, coefficients, triple, analysis, pin_levels=None):
    """One ngspice run of the model with a plain bench: 10 kohm source, 2 pF load, 50 nA reference."""
    levels = pin_levels or model.levels(triple, VDD)
    lines = ["* ARTLE model test", ".control", f"pre_osdi {binary}", ".endc", fit.model_card(coefficients, "artle_test"),
             f"Vsupply vdd 0 {VDD}", "Vsource source 0 dc 0.4 ac 1", "Rsource source vin 10k",
             f"Cadc vout 0 {BENCH_LOAD_F}", "Iref ibias 0 50n"]
    lines += [f"V{pin} {pin} 0 {level:g}" for pin, level in zip(model.CODE_PINS, levels)]
    lines += [f"Nfilter vdd 0 vin vout ibias {' '.join(model.CODE_PINS)} artle_test",
              ".control", "set num_threads=1", "set numdgt=12", *analysis, "quit", ".endc", ".end", ""]
    deck = folder / "test.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def model_cutoff(binary, folder, coefficients, triple):
    run_model(binary, folder, coefficients, triple, ["ac dec 40 1e-3 1e7", "wrdata response.txt v(vout)"])
    table = measure.read_table(folder / "response.txt", 3, min_rows=10)
    return measure.cutoff_hz(table[:, 0], np.hypot(table[:, 1], table[:, 2]))


def expected_cutoff(coefficients, triple):
    select, coarse, fine = triple
    vgc = 0.5 * (coefficients["dump_drop"] - coefficients["keep_drop"]
                 - coarse * (coefficients["keep_step"] + coefficients["dump_step"]))
    below = coefficients["fine_scale"] * fit.design_offsets()[fine]
    ut = fit.thermal_voltage(27.0)
    share = 1 / (1 + math.exp((2 * vgc - coefficients["share_v0"]) / (coefficients["share_slope"] * ut)))
    g = coefficients["gm0"] * share * math.exp(-coefficients["copy1"] * below)
    load = (coefficients["cbank50"] if select else coefficients["cbank5"]) + BENCH_LOAD_F
    return g / (2 * math.pi * load)


# Known answers

@pytest.mark.parametrize("triple", [(1, 0, 31), (1, 40, 31), (0, 63, 31), (0, 63, 0), (1, 21, 15), (0, 5, 30)])
def test_model_cutoff_is_g_over_two_pi_c(compiled, tmp_path, triple):
    found = model_cutoff(compiled, tmp_path, PLAIN, triple)
    expected = expected_cutoff(PLAIN, triple)
    print(f"{model.triple_name(triple)}: model {found:.5g} Hz, equation {expected:.5g} Hz")
    assert found == pytest.approx(expected, rel=3e-3)


def test_select_switches_the_bank(compiled, tmp_path):
    low = model_cutoff(compiled, tmp_path, PLAIN, (1, 42, 31))
    high = model_cutoff(compiled, tmp_path, PLAIN, (0, 42, 31))
    assert high / low == pytest.approx((50e-12 + BENCH_LOAD_F) / (5e-12 + BENCH_LOAD_F), rel=3e-3)


def test_code_pins_read_against_half_the_supply(compiled, tmp_path):
    # coarse0 just above vdd/2 reads 1, coarse1 just below reads 0
    levels = model.levels((1, 0, 31), VDD)
    levels[0] = 0.51 * VDD
    levels[1] = 0.49 * VDD
    run_model(compiled, tmp_path, PLAIN, None, ["ac dec 40 1e-3 1e7", "wrdata response.txt v(vout)"], levels)
    table = measure.read_table(tmp_path / "response.txt", 3, min_rows=10)
    found = measure.cutoff_hz(table[:, 0], np.hypot(table[:, 1], table[:, 2]))
    assert found == pytest.approx(expected_cutoff(PLAIN, (1, 1, 31)), rel=3e-3)


def test_a_mirror_pole_lifts_the_cutoff_as_a_second_order_loop(compiled, tmp_path):
    # One pole at 3 times the unity-gain frequency gives Q = 0.577, which lifts the cutoff 1.36 times
    triple = (0, 63, 31)
    unity = expected_cutoff(PLAIN, triple)
    lifted = dict(PLAIN, pole_nmos=3 * unity)
    q = math.sqrt(1 / 3)
    shape = 1 - 1 / (2 * q * q)
    ratio = math.sqrt(3) * math.sqrt(shape + math.sqrt(shape * shape + 1))
    found = model_cutoff(compiled, tmp_path, lifted, triple)
    print(f"one pole at 3 fu: {found / unity:.4f} fu, second-order answer {ratio:.4f} fu")
    assert found / unity == pytest.approx(ratio, rel=5e-3)


def test_output_follows_input_with_its_offset(compiled, tmp_path):
    shifted = dict(PLAIN, vos=2e-3)
    text = run_model(compiled, tmp_path, shifted, (1, 42, 31), ["op", "print v(vout) v(vin) i(Vsupply)"])
    values = dict(re.findall(r"^(v\(vout\)|v\(vin\)|i\(vsupply\)) = (\S+)", text, re.MULTILINE))
    assert float(values["v(vout)"]) - float(values["v(vin)"]) == pytest.approx(-2e-3, abs=1e-6)
    assert -float(values["i(vsupply)"]) == pytest.approx(2e-6 + 50e-9, rel=1e-3)


@pytest.mark.parametrize("knee, follows", [(-1.0, True), (0.3, False)])
def test_sink_knee_holds_the_output_up_at_a_low_input(compiled, tmp_path, knee, follows):
    # Below its knee the sink takes less than its share, so the kept current pulls vout up
    lifted = dict(PLAIN, sink_knee=knee, sink_width=0.01)
    text = run_model(compiled, tmp_path, lifted, (1, 42, 31), ["alter Vsource dc=0.15", "op", "print v(vout) v(vin)"])
    values = dict(re.findall(r"^(v\(vout\)|v\(vin\)) = (\S+)", text, re.MULTILINE))
    lift = float(values["v(vout)"]) - float(values["v(vin)"])
    print(f"sink knee {knee} V: vout - vin = {1e3 * lift:.3f} mV")
    if follows:
        assert abs(lift) < 1e-5
    else:
        assert 0.05 < lift < 0.2


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_common_slope_moves_the_cutoff_with_the_input_level(compiled, tmp_path, slope):
    tilted = dict(PLAIN, common_slope=slope)
    level = 0.6
    run_model(compiled, tmp_path, tilted, (1, 42, 31),
              [f"alter Vsource dc={level}", "ac dec 40 1e-3 1e7", "wrdata response.txt v(vout)"])
    table = measure.read_table(tmp_path / "response.txt", 3, min_rows=10)
    found = measure.cutoff_hz(table[:, 0], np.hypot(table[:, 1], table[:, 2]))
    expected = expected_cutoff(PLAIN, (1, 42, 31)) * math.exp(slope * (level - 0.4))
    assert found == pytest.approx(expected, rel=5e-3)


def test_input_noise_comes_through_at_low_frequency(compiled, tmp_path):
    text = run_model(compiled, tmp_path, PLAIN, (1, 63, 31),
                     ["noise v(vout) Vsource dec 10 1 10", "setplot noise1", "print inoise_spectrum[0]"])
    density = float(re.search(r"inoise_spectrum\[0\] = (\S+)", text).group(1))
    # The model's 1e-14 V^2/Hz, plus the 10 kohm source's own 4kTR
    source = 4 * 1.380649e-23 * 300.15 * 10e3
    assert density ** 2 == pytest.approx(1e-14 + source, rel=1e-2)


# Sweep helpers

def test_bench_triples_cover_both_loads_both_dacs_and_the_top_codes():
    triples = model.bench_triples()
    print(len(triples), "triples")
    assert len(triples) >= 32
    assert len(set(triples)) == len(triples)
    for select in (0, 1):
        chosen = [triple for triple in triples if triple[0] == select]
        assert {triple[1] for triple in chosen} >= {0, 63}
        assert {triple[2] for triple in chosen} >= {0, 31}
        assert len({triple[2] for triple in chosen}) >= 3
    assert {(0, 58, 31), (0, 60, 31), (0, 62, 31), (0, 63, 31)} <= set(triples)


def test_every_triple_is_the_whole_code_map_once():
    every = model.every_triple()
    assert len(every) == len(set(every)) == 4096
    assert {triple[0] for triple in every} == {0, 1}
    assert max(triple[1] for triple in every) == 63 and max(triple[2] for triple in every) == 31


def test_levels_follow_the_bits():
    levels = model.levels((1, 5, 18), 1.8)
    assert levels == [1.8, 0, 1.8, 0, 0, 0, 0, 1.8, 0, 0, 1.8, 1.8]


def test_worst_error_takes_the_largest_magnitude_in_either_order():
    transistors = {(1, 0, 0): 1.0, (0, 63, 31): 100.0}
    first = {(1, 0, 0): 1.03, (0, 63, 31): 96.0}
    second = {(1, 0, 0): 0.96, (0, 63, 31): 103.0}
    worst, error, _ = model.worst_error(first, transistors)
    assert worst == (0, 63, 31) and error == pytest.approx(-4.0)
    worst, error, _ = model.worst_error(second, transistors)
    assert worst == (1, 0, 0) and error == pytest.approx(-4.0)


def test_worst_error_refuses_sweeps_of_different_triples():
    with pytest.raises(ModelError):
        model.worst_error({(1, 0, 0): 1.0}, {(1, 0, 1): 1.0})


def test_cutoffs_refuse_a_short_or_garbled_record(tmp_path):
    triple = (1, 0, 0)
    path = tmp_path / f"model_{model.triple_name(triple)}.txt"
    path.write_text("1e-3 1 0\n1e-2 1 0\n")
    with pytest.raises((ModelError, measure.MeasurementError)):
        model.cutoffs(tmp_path, "model", [triple])
    path.write_text("1e-3 1 zero\n" * blocks.sweep_rows(model.SWEEP))
    with pytest.raises(measure.MeasurementError):
        model.cutoffs(tmp_path, "model", [triple])


def test_block_values_refuse_short_garbled_or_missing_lines():
    assert blocks.values("x 1 2\nota_point 0 1e-9 2e-6\n", "ota_point", 3).tolist() == [[0, 1e-9, 2e-6]]
    with pytest.raises(blocks.BlockError):
        blocks.values("ota_point 0 1e-9\n", "ota_point", 3)
    with pytest.raises(blocks.BlockError):
        blocks.values("ota_point 0 nan 1\n", "ota_point", 3)
    with pytest.raises(blocks.BlockError):
        blocks.values("nothing here\n", "ota_point", 3)
