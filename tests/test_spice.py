"""ARTLE corner and header tests."""

import pathlib

import pytest

from artle import spice
from artle.spice import SimulationError

LOCKED = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.7, "temp": 0, "res": "high", "cap": "high"},
    "ss_hot": {"process": "ss", "vdd": 1.7, "temp": 70, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.9, "temp": 70, "res": "low", "cap": "low"},
}


def config(tmp_path, text, name="bench.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Locked corners

def test_locked_corners_come_from_the_limits_file():
    assert spice.corners() == LOCKED


def test_crossings_add_to_the_locked_corners():
    # The crossings of the specification's ranges, beside the locked corners
    found = spice.corners(spice.ROOT / "benches" / "crossings.toml")
    print("crossing corners:", ", ".join(found))
    assert found == {
        **LOCKED,
        "ff_hot_low_supply": {"process": "ff", "vdd": 1.7, "temp": 70, "res": "low", "cap": "low"},
        "ss_cold_fast_passives": {"process": "ss", "vdd": 1.7, "temp": 0, "res": "low", "cap": "low"},
        "ff_hot_slow_passives": {"process": "ff", "vdd": 1.9, "temp": 70, "res": "high",
                                 "cap": "high"},
    }


@pytest.mark.parametrize("corner, files", [
    ("tt", ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "corners/tt.spice",
            "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]),
    ("ss_cold", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high",
                 "corners/ss.spice", "rescap/res_high__cap_high.spice"]),
    ("ff_hot", ["parameters_fet_ff", "parameters_res_low", "parameters_cap_low",
                "corners/ff.spice", "rescap/res_low__cap_low__lin.spice"]),
])
def test_header_includes_the_corner_models(corner, files):
    text = spice.header(corner)
    assert all(f"/{name}" in text for name in files)
    assert f".temp {LOCKED[corner]['temp']}\n" in text
    assert text.endswith(f".param vdd={LOCKED[corner]['vdd']}\n")


def test_header_overrides_temperature_and_supply():
    lines = spice.header("tt", mismatch=True, temp=-40, vdd=1.7).splitlines()
    assert lines[0] == ".param MC_MM_SWITCH=1"
    assert lines[-2:] == [".temp -40", ".param vdd=1.7"]


def test_unknown_corner_raises():
    with pytest.raises(SimulationError, match="unknown corner"):
        spice.header("ff_cold")


# Corners added by another configuration

def test_configuration_adds_corners_to_its_include(tmp_path):
    path = config(tmp_path, f'include = "{spice.LIMITS}"\n\n'
                            '[[corner]]\nname = "sf_cold"\nprocess = "sf"\nvdd = 1.7\ntemp = -40\n'
                            'res = "low"\ncap = "high"\n')
    found = spice.corners(path)
    assert list(found) == [*LOCKED, "sf_cold"]
    text = spice.header("sf_cold", config=path)
    assert "parameters_fet_sf" in text and "res_low__cap_high.spice" in text
    assert ".temp -40\n" in text
    assert spice.header("ss_hot", config=path) == spice.header("ss_hot")


def test_included_file_is_found_from_the_project_root(tmp_path):
    path = config(tmp_path, 'include = ["signoff/artle.limits.toml"]\n')
    assert spice.corners(path) == LOCKED


# Corners that cannot be read

@pytest.mark.parametrize("entry, message", [
    ('name = "a"\nvdd = 1.8\ntemp = 27\n', "has no process"),
    ('name = "a"\nprocess = "tt"\ntemp = 27\n', "has no vdd"),
    ('process = "tt"\nvdd = 1.8\ntemp = 27\n', "has no name"),
    ('name = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nparams = {x = 1}\n', "unknown keys params"),
    ('name = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nhbt = "bcs"\n', "unknown keys hbt"),
    ('name = "a"\nprocess = "typical"\nvdd = 1.8\ntemp = 27\n', "process 'typical'"),
    ('name = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "nom"\ncap = "nom"\n', "res and cap"),
    ('name = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "high"\n', "both, or neither"),
    ('name = "a"\nprocess = "tt"\nvdd = "1.8"\ntemp = 27\n', "not a number"),
    ('name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n', "given twice"),
])
def test_bad_corner_raises(tmp_path, entry, message):
    path = config(tmp_path, f'include = "{spice.LIMITS}"\n\n[[corner]]\n{entry}')
    with pytest.raises(SimulationError, match=message):
        spice.corners(path)


def test_configuration_without_corners_raises(tmp_path):
    with pytest.raises(SimulationError, match="no \\[\\[corner\\]\\]"):
        spice.corners(config(tmp_path, 'kind = "models"\n'))


def test_missing_or_broken_configuration_raises(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        spice.corners(tmp_path / "absent.toml")
    with pytest.raises(SimulationError, match="cannot be read"):
        spice.corners(config(tmp_path, "[[corner]\n"))
    with pytest.raises(SimulationError, match="includes itself"):
        spice.corners(config(tmp_path, f'include = "{tmp_path / "loop.toml"}"\n', "loop.toml"))


# Netlists of each design

ARTLE_INSTANCE = "Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle"
LEAVES = ["artle_ota", "artle_bias", "artle_string_bias", "artle_coarse_dac", "artle_fine_dac",
          "artle_cap_bank"]


def included(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include ")]


def test_artle_netlist_is_unchanged():
    assert spice.filter_lines(3, 7, 1) == [
        "Vsupply vdd 0 {vdd}",
        "Vsource source 0 dc 0.4",
        "Xfixture vdd 0 source vin vout ibias artle_fixture",
        "Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse=3 fine=7 select=1",
        ARTLE_INSTANCE,
    ]
    assert spice.filter_lines(3, 7, 1, design="artle") == spice.filter_lines(3, 7, 1)
    assert included(spice.top_includes()) == [
        *[str(spice.ROOT / "spice" / f"{cell}.spice") for cell in LEAVES + ["artle"]],
        str(spice.FIXTURE)]
    assert spice.top_includes("artle") == spice.top_includes() == \
        spice.cell_includes() + f".include {spice.FIXTURE}\n"


def test_artle2_netlist_takes_its_top_and_the_same_leaves():
    lines = spice.filter_lines(3, 7, 1, design="artle2")
    print("artle2 instance:", lines[-1])
    assert lines[:-1] == spice.filter_lines(3, 7, 1)[:-1]
    assert lines[-1] == ARTLE_INSTANCE + "2"
    assert included(spice.top_includes("artle2")) == [
        *[str(spice.ROOT / "spice" / f"{cell}.spice") for cell in LEAVES + ["artle2"]],
        str(spice.FIXTURE)]
    assert all(pathlib.Path(path).is_file() for path in included(spice.top_includes("artle2")))


def test_unknown_design_raises():
    with pytest.raises(SimulationError, match="unknown design"):
        spice.top_includes("artle3")
    with pytest.raises(SimulationError, match="unknown design"):
        spice.filter_lines(0, 0, 0, design="artle3")
