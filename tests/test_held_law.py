"""ARTLE held string diagnostic tests."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import held_law  # noqa: E402
from held_law import HeldError  # noqa: E402


UT27 = 0.025865


def logistic_curves(v0, slope_of, temperatures=(0.0, 27.0, 70.0)):
    """Sweeps whose share is a plain logistic, 1 / (1 + exp((2 Vgc - v0) / (slope UT)))."""
    vgc = np.arange(-0.3, 0.3001, 0.0005)
    curves = {}
    for celsius in temperatures:
        ut = UT27 * (celsius + 273.15) / 300.15
        curves[celsius] = held_law.Curve(vgc, 1e-6 / (1 + np.exp((2 * vgc - v0) / (slope_of(celsius) * ut))))
    return curves


CODES = {6: 0.1578, 29: 0.0918, 35: 0.0746, 63: -0.0057}


# Step laws

def test_ptat_step_follows_absolute_temperature():
    assert held_law.law_vgc("ptat", 0.1, 70.0) == pytest.approx(0.1 * 343.15 / 300.15, rel=1e-12)
    assert held_law.law_vgc("ptat", 0.1, 0.0) == pytest.approx(0.1 * 273.15 / 300.15, rel=1e-12)
    assert held_law.law_vgc("flat", 0.1, 70.0) == 0.1


def test_blend_lies_between_flat_and_ptat_by_its_fraction():
    ptat = held_law.law_vgc("ptat", 0.1, 70.0)
    assert held_law.law_vgc("blend", 0.1, 70.0, fraction=0.25) == pytest.approx(0.1 + 0.25 * (ptat - 0.1))


def test_pivot_is_a_blend_plus_its_offset():
    for celsius in (0.0, 70.0):
        pivot = held_law.law_vgc("pivot", 0.1, celsius, fraction=0.6, centre=0.064)
        blend = held_law.law_vgc("blend", 0.1, celsius, fraction=0.6)
        assert pivot == pytest.approx(blend + held_law.pivot_offset(0.6, 0.064, celsius), abs=1e-12)
    # The centre itself does not move
    assert held_law.law_vgc("pivot", 0.064, 70.0, fraction=0.6, centre=0.064) == pytest.approx(0.064)
    assert held_law.pivot_offset(0.6, 0.064, 70.0) == pytest.approx(-0.6 * 0.064 * 43 / 300.15)


def test_centre_moves_by_half_of_share_v0():
    v0 = {0.0: -0.03, 27.0: -0.05, 70.0: -0.09}
    # At the share's own centre, 2 Vgc = v0, the step is v0 / 2 at every temperature
    for celsius in v0:
        assert held_law.law_vgc("centre", -0.025, celsius, v0=v0) == pytest.approx(v0[celsius] / 2, abs=1e-12)


def test_a_law_without_its_terms_fails():
    for law, terms in (("blend", {}), ("pivot", {"fraction": 0.5}), ("centre", {}), ("square", {})):
        with pytest.raises(HeldError):
            held_law.law_vgc(law, 0.1, 70.0, **terms)


# Measured share

def test_curve_reads_and_inverts_an_exponential():
    vgc = np.linspace(-0.1, 0.2, 121)
    curve = held_law.Curve(vgc, 1e-8 * np.exp(-vgc / 0.031))
    assert curve.full == pytest.approx(1e-8 * math.exp(0.1 / 0.031))
    assert float(curve.at(0.05)) == pytest.approx(1e-8 * math.exp(-0.05 / 0.031), rel=1e-4)
    assert float(curve.share(0.05)) == pytest.approx(math.exp(-0.15 / 0.031), rel=1e-4)
    assert curve.hold(math.exp(-0.18 / 0.031)) == pytest.approx(0.08, abs=1e-5)
    assert curve.hold(2.0) is None
    with pytest.raises(HeldError):
        curve.at(0.3)


def test_curve_refuses_a_rising_or_garbled_sweep():
    vgc = np.linspace(0, 0.1, 5)
    for values in ([1, 2, 3, 4, 5], [5, 4, 0, 2, 1], [5, 4, float("nan"), 2, 1]):
        with pytest.raises(HeldError):
            held_law.Curve(vgc, values)
    with pytest.raises(HeldError):
        held_law.Curve(vgc[:4], [5, 4, 3, 2, 1])


def test_ptat_holds_a_logistic_with_a_fixed_slope_and_a_zero_point_at_zero():
    curves = logistic_curves(0.0, lambda celsius: 1.2)
    ptat = held_law.share_errors(curves, CODES, "ptat")
    flat = held_law.share_errors(curves, CODES, "flat")
    print("PTAT errors:", ptat)
    assert max(abs(value) for value in ptat.values()) < 0.5
    # A flat step in the tail keeps a share that grows with UT
    assert flat[(6, 70.0)] > 100
    assert flat[(6, 0.0)] < -50


def test_best_law_finds_ptat_flat_and_a_moved_centre():
    fraction = held_law.best_law(logistic_curves(0.0, lambda celsius: 1.2), CODES, "blend")[0]["fraction"]
    assert fraction == pytest.approx(1.0, abs=0.011)

    # A slope that falls as 1 / T holds the share under a flat step
    flat = logistic_curves(0.0, lambda celsius: 1.2 * 300.15 / (celsius + 273.15))
    assert held_law.best_law(flat, CODES, "blend")[0]["fraction"] == pytest.approx(0.0, abs=0.011)

    # A fixed zero point off zero needs a whole PTAT step about half of it
    terms, error = held_law.best_law(logistic_curves(-0.04, lambda celsius: 1.2), CODES, "pivot",
                                     fractions=np.arange(0.8, 1.21, 0.05), centres=np.arange(-0.04, 0.0001, 0.005))
    print("pivot terms:", terms, "error:", error)
    assert terms["fraction"] == pytest.approx(1.0, abs=1e-9)
    assert terms["centre"] == pytest.approx(-0.02, abs=1e-9)
    assert error < 0.5


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert held_law.worst({"a": -5.0, "b": 3.0}) == ("a", -5.0)
    assert held_law.worst({"a": 3.0, "b": -5.0}) == ("b", -5.0)
    with pytest.raises(HeldError):
        held_law.worst({})


def test_tap_summary_refuses_a_missing_tap_file(tmp_path):
    with pytest.raises(HeldError):
        held_law.tap_summary(tmp_path)


# Held netlist

def test_held_netlist_drops_the_bottom_sections_and_feeds_tap0():
    flat = "\n".join(held_law.held_netlist("flat", 1e-6))
    assert "Isink tap0 vss 1e-06" in flat
    assert "Ecasp vcasp vss vdd vss 0.166666667" in flat
    assert " vcasp vss sky130_fd_pr__res_xhigh_po" not in flat
    assert "tap0 vcasp" not in flat
    assert "Xr0 vdd tap122" in flat
    ptat = "\n".join(held_law.held_netlist("ptat", 1e-6))
    assert "1e-06 * (1 + 1.0000 * ((temper + 273.15) / 300.150000 - 1))" in ptat
    blend = "\n".join(held_law.held_netlist("blend", 1e-6, fraction=0.33))
    assert "1e-06 * (1 + 0.3300 * ((temper + 273.15) / 300.150000 - 1))" in blend


def test_pivot_netlist_shifts_both_outputs_by_the_offset():
    lines = held_law.held_netlist("pivot", 1e-6, fraction=0.6, centre=0.064)
    keep = [line for line in lines if line.startswith("Bkeep vkeep keep_tree V =")]
    dump = [line for line in lines if line.startswith("Bdump dump_tree vdump V =")]
    assert len(keep) == 1 and len(dump) == 1
    expression = held_law.pivot_expression(0.6, 0.064)
    assert keep[0].endswith(expression)
    for celsius in (0.0, 27.0, 70.0):
        value = eval(expression.replace("temper", repr(celsius)))
        assert value == pytest.approx(held_law.pivot_offset(0.6, 0.064, celsius), abs=1e-12)


def test_a_feed_without_its_terms_fails():
    with pytest.raises(HeldError):
        held_law.held_netlist("blend", 1e-6)
    with pytest.raises(HeldError):
        held_law.held_netlist("pivot", 1e-6, fraction=0.6)


def test_too_many_spread_runs_are_refused():
    with pytest.raises(HeldError):
        held_law.main(["spread", "--laws", "flat,ptat,blend,pivot"])
