"""ARTLE model fit tests."""

import math
import re

import numpy as np
import pytest

from artle import blocks, fit
from artle.fit import FitError

UT = fit.thermal_voltage(27.0)

# Coefficients near the tt fit, with every squeeze term in play
KNOWN = [-9.86, -0.053, 1.194, 0.93, 22.4, 29.9, 1.53, 0.0067, 0.52, 0.257, 0.0027, 0.56, 1.19]


def dac_runs(keep_bow=0.0, fine_scale=1.014):
    codes = np.arange(blocks.COARSE_CODES)
    keep = 0.775 - 2.8687e-3 * codes + keep_bow * (codes / 63.0) * (1 - codes / 63.0)
    dump = 0.425 + 2.8690e-3 * codes
    vt1 = 0.7476
    coarse = {"keep_v": keep, "dump_v": dump, "casp_v": 0.3, "supply_a": 1e-6, "vdd_v": 1.8}
    fine = {"vt1_v": np.full(blocks.FINE_CODES, vt1), "vt2_v": vt1 - fine_scale * fit.design_offsets(),
            "ibias_v": 0.68}
    return coarse, fine


def synthetic_transconductance(coarse, fine, p=KNOWN):
    """Block data whose low-frequency transconductance follows the model's own equation."""
    points = blocks.ota_points(coarse, fine)
    records = {}
    for name, ((keep, dump, vt2), wide) in points.items():
        vgc = np.array((keep - dump) / 2)
        below = np.array(fine["vt1_v"][0] - vt2)
        value = math.exp(float(fit.log_transconductance(p, vgc, below, UT)))
        records[name] = {"freq": np.array([0.01]), "y": np.array([value + 0j]), "offset_a": 0.0,
                         "supply_a": 1e-6, "wide": False}
    return {"coarse": coarse, "fine": fine, "transconductance": records}


# DAC transfers

def test_dac_fit_returns_the_straight_lines_it_was_given():
    coarse, fine = dac_runs()
    coefficients, residuals = fit.fit_dacs(coarse, fine)
    print("DAC coefficients:", coefficients)
    assert coefficients["keep_drop"] == pytest.approx(1.8 - 0.775, abs=1e-9)
    assert coefficients["dump_drop"] == pytest.approx(1.8 - 0.425, abs=1e-9)
    assert coefficients["keep_step"] == pytest.approx(2.8687e-3, rel=1e-6)
    assert coefficients["dump_step"] == pytest.approx(2.8690e-3, rel=1e-6)
    assert coefficients["fine_scale"] == pytest.approx(1.014, rel=1e-9)
    assert residuals["keep_residual_v"] < 1e-9


def test_dac_fit_refuses_a_bowed_string():
    coarse, fine = dac_runs(keep_bow=1e-3)
    with pytest.raises(FitError, match="vkeep"):
        fit.fit_dacs(coarse, fine)


def test_design_offsets_match_the_model_table():
    # The model types the string's design offsets into fine_offset; they must be the generator's
    table = dict(re.findall(r"^\s*(\d+): fine_offset = ([0-9.]+);", fit.ROOT.joinpath("model", "artle.va").read_text(),
                            re.MULTILINE))
    offsets = fit.design_offsets()
    assert len(table) == blocks.FINE_CODES - 1
    for code in range(blocks.FINE_CODES - 1):
        assert float(table[str(code)]) == pytest.approx(offsets[code], abs=5e-5)
    assert offsets[-1] == 0.0
    assert np.all(np.diff(offsets) < 0)


# Share, copy and the low-frequency fit

def test_share_is_one_half_where_twice_vgc_meets_its_centre():
    assert fit.share(np.array(0.02), 0.04, 1.2, UT) == pytest.approx(0.5)
    assert fit.share(np.array(0.2), 0.0, 1.2, UT) < 1e-4
    assert fit.share(np.array(-0.2), 0.0, 1.2, UT) > 1 - 1e-4


def test_transconductance_fit_recovers_a_known_map():
    coarse, fine = dac_runs()
    data = synthetic_transconductance(coarse, fine)
    dacs, _ = fit.fit_dacs(coarse, fine)
    coefficients, report, _ = fit.fit_transconductance(data, dacs, UT)
    print("fit residual:", report["transconductance_residual"])
    assert report["transconductance_residual"] < 1e-3

    # Check the fitted map at codes that no block run used
    fitted = fit.low_frequency_vector(coefficients)
    for coarse_code in (3, 30, 50, 61):
        for fine_code in (5, 19, 29):
            vgc = np.array((coarse["keep_v"][coarse_code] - coarse["dump_v"][coarse_code]) / 2)
            below = np.array(fine["vt1_v"][0] - fine["vt2_v"][fine_code])
            expected = fit.log_transconductance(KNOWN, vgc, below, UT)
            assert fit.log_transconductance(fitted, vgc, below, UT) == pytest.approx(expected, abs=5e-3)


def test_transconductance_fit_refuses_a_point_that_is_not_positive():
    coarse, fine = dac_runs()
    data = synthetic_transconductance(coarse, fine)
    data["transconductance"]["c24_f08"]["y"] = np.array([-1e-9 + 0j])
    dacs, _ = fit.fit_dacs(coarse, fine)
    with pytest.raises(FitError, match="not positive"):
        fit.fit_transconductance(data, dacs, UT)


def test_transconductance_fit_refuses_a_map_it_cannot_follow():
    coarse, fine = dac_runs()
    data = synthetic_transconductance(coarse, fine)
    # A step of a factor 2 at one coarse code, which no smooth share curve holds
    for name, record in data["transconductance"].items():
        if name.startswith("c40_"):
            record["y"] = 2 * record["y"]
    dacs, _ = fit.fit_dacs(coarse, fine)
    with pytest.raises(FitError, match="leaves"):
        fit.fit_transconductance(data, dacs, UT)


def test_point_names_must_be_codes():
    assert fit.point_codes("c07_f31") == (7, 31)
    with pytest.raises(FitError):
        fit.point_codes("c7_f31")


# Degenerated pair

@pytest.mark.parametrize("pair_v, degeneration_v", [(0.12, 0.17), (0.05, 0.0), (0.2, 0.6)])
def test_pair_output_solves_its_equation(pair_v, degeneration_v):
    vd = np.linspace(-0.4, 0.4, 41)
    x = fit.pair_output(vd, pair_v, degeneration_v)
    assert np.allclose(x, np.tanh((vd - degeneration_v * x) / pair_v), atol=1e-12)
    assert np.all(np.diff(x) > 0)


def test_pair_output_is_linear_near_zero_with_the_degenerated_slope():
    x = fit.pair_output(np.array([1e-6]), 0.12, 0.17)
    assert x[0] / 1e-6 == pytest.approx(1 / (0.12 + 0.17), rel=1e-6)


# Noise, capacitance, wiring

def test_noise_fit_returns_white_and_flicker():
    freq = np.logspace(-2, 4, 61)
    density = np.sqrt(8e-12 + 4.5e-11 / freq)
    coefficients, report = fit.fit_noise({"noise": (freq, density)})
    assert coefficients["noise_white"] == pytest.approx(8e-12, rel=1e-6)
    assert coefficients["noise_flicker"] == pytest.approx(4.5e-11, rel=1e-6)
    assert report["noise_residual"] < 1e-9


def test_noise_fit_refuses_a_density_that_rises_with_frequency():
    freq = np.logspace(-2, 4, 61)
    with pytest.raises(FitError, match="noise"):
        fit.fit_noise({"noise": (freq, np.sqrt(1e-14 * freq))})


def test_capacitance_reads_the_imaginary_part():
    freq = np.logspace(-1, 6, 71)
    admittance = 2e-13 + 2j * math.pi * freq * 5.02e-12
    assert fit.capacitance(freq, admittance, 10.0) == pytest.approx(5.02e-12)


def test_wire_capacitance_comes_from_the_top_level():
    assert fit.wire_capacitance() == pytest.approx(16e-15)


def test_wire_capacitance_refuses_a_top_level_without_one(tmp_path):
    top = tmp_path / "artle.spice"
    top.write_text("* top\n.subckt artle_core vdd vss vout\n.ends\n")
    with pytest.raises(FitError, match="one wire capacitor"):
        fit.wire_capacitance(top)


def test_model_card_refuses_a_coefficient_that_the_model_lacks():
    with pytest.raises(FitError, match="cin"):
        fit.model_card({"gm0": 5.2e-5, "cin": 2e-13}, "artle_tt")


def test_model_card_holds_every_coefficient_once():
    card = fit.model_card({"gm0": 5.2e-5, "vt1": 0.7476, "cbank5": 5.02e-12}, "artle_tt")
    lines = card.splitlines()
    assert lines[0] == ".model artle_tt artle"
    assert sorted(line.split("=")[0] for line in lines[1:]) == ["+ cbank5", "+ gm0", "+ vt1"]


# Sink knee and common mode

def output_sweep(knee, width, full_scale, slope=-5e-10, offset=1e-12):
    level = np.arange(0.0, 0.5001, 0.025)
    current = 0.5 * full_scale / (1 + np.exp((level - knee) / width)) + offset + slope * level
    return level, current


@pytest.mark.parametrize("knee, width", [(0.013, 0.0225), (0.041, 0.027)])
def test_knee_recovers_a_logistic_deficit_above_its_line(knee, width):
    found_knee, found_width, residual = fit.knee(*output_sweep(knee, width, 5e-9), 5e-9)
    assert found_knee == pytest.approx(knee, abs=1e-4)
    assert found_width == pytest.approx(width, rel=1e-3)
    assert residual < 1e-3


def test_knee_reads_a_deficit_twice_as_deep_for_half_the_full_scale():
    level, current = output_sweep(0.013, 0.0225, 5e-9)
    halved_knee, _, _ = fit.knee(level, current, 2.5e-9)
    assert halved_knee > 0.013 + 0.01


def test_knee_refuses_a_sweep_without_a_deficit():
    level = np.arange(0.0, 0.5001, 0.025)
    with pytest.raises(FitError, match="deficit"):
        fit.knee(level, 1e-12 - 5e-10 * level, 5e-9)


def test_knee_refuses_a_garbled_sweep():
    level, current = output_sweep(0.013, 0.0225, 5e-9)
    current[3] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit.knee(level, current, 5e-9)


KNEE_POINTS = {"c28_f31": (np.array(0.046), np.array(0.0), 1.6e-8), "c63_f31": (np.array(-0.017), np.array(0.0), 5.6e-7)}


def test_sink_knee_needs_two_kept_currents():
    data = level_data(-0.039, -0.029)
    del data["output"]["c63_f31"]
    with pytest.raises(FitError, match="two kept currents"):
        fit.fit_levels({"levels": data}, dict({"pair_v": 0.12, "degeneration_v": 0.17}, **plain_low_frequency()),
                       KNEE_POINTS, UT)


def level_data(slope, curve, levels=blocks.COMMON_MODE_V):
    offset = np.array(levels) - blocks.OUTPUT_V
    return {"output": {"c28_f31": output_sweep(0.013, 0.0225, 1.6e-8 * 0.29),
                       "c63_f31": output_sweep(0.041, 0.0225, 5.6e-7 * 0.29)},
            "common_v": np.array(levels), "common_y": 1.6e-8 * np.exp(slope * offset + curve * offset ** 2)}


@pytest.mark.parametrize("slope, curve", [(-0.039, -0.029), (0.02, 0.01)])
def test_common_mode_terms_come_back_from_their_quadratic(slope, curve):
    coefficients = {"pair_v": 0.12, "degeneration_v": 0.17}
    found, report = fit.fit_levels({"levels": level_data(slope, curve)}, dict(coefficients, **plain_low_frequency()),
                                   KNEE_POINTS, UT)
    assert found["common_slope"] == pytest.approx(slope, rel=1e-6)
    assert found["common_curve"] == pytest.approx(curve, rel=1e-6)
    assert found["sink_width"] == pytest.approx(0.0225, rel=1e-3)


def test_common_mode_levels_must_hold_the_reference_level():
    data = {"levels": level_data(-0.039, -0.029, levels=(0.2, 0.3, 0.5, 0.6))}
    with pytest.raises(FitError, match="once"):
        fit.fit_levels(data, dict({"pair_v": 0.12, "degeneration_v": 0.17}, **plain_low_frequency()), KNEE_POINTS, UT)


def plain_low_frequency():
    values = dict(zip(fit.LOW_FREQUENCY_NAMES, KNOWN))
    values["gm0"] = math.exp(values.pop("log_gm0"))
    values.update({"keep_drop": 1.025, "keep_step": 2.87e-3, "dump_drop": 1.375, "dump_step": 2.87e-3})
    return values
