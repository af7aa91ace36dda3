"""ARTLE datasheet table tests."""

import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("artle_datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError
RECORDS = ["runs/typical/results_tt.csv", *[f"runs/corners/results_{corner}.csv" for corner in ("ss_cold", "ss_hot", "ff_hot")],
           *[f"runs/model/bench_{corner}.txt" for corner in datasheet.CORNERS], "runs/system/system.csv",
           "runs/spread/spread.csv", "runs/spectra/thd.csv", "runs/spectra/rectified.csv"]


@pytest.fixture
def copied(tmp_path, monkeypatch):
    """The records in a folder of their own, so that a test can garble one."""
    for name in RECORDS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    return tmp_path


def test_committed_tables_match_the_records():
    assert datasheet.main(["--check"]) == 0


def test_check_fails_on_a_table_that_was_edited(tmp_path, monkeypatch):
    edited = tmp_path / "datasheet.md"
    edited.write_text(datasheet.DATASHEET.read_text().replace("| Lowest cutoff |", "| Lowest cut-off |", 1))
    monkeypatch.setattr(datasheet, "DATASHEET", edited)
    assert datasheet.main(["--check"]) == 1


@pytest.mark.parametrize("value, text", [(0.122071, "0.122"), (18.7241, "18.7"), (-0.00719433, "−0.00719"),
                                         (1124.91, "1125"), (2.0, "2.00"), (0.0, "0")])
def test_figures_keep_three_significant_digits(value, text):
    assert datasheet.shown(value) == text


def test_limits_read_the_specification_rows():
    found = datasheet.limits()
    assert found["fc_max_5p"] == "at least 10 kHz"
    assert found["fc_min_50p"] == "at most 1 Hz"
    assert found["gain_50hz"] == "within ±0.5 dB"
    assert found["offset_1hz"] == "at most 3 mV at tt"
    assert found["noise_50hz"] == "at most 200 uVrms"
    assert found["dr_50hz"] == "at least 70 dB (stretch)"


def test_min_and_max_come_from_the_corners_in_either_order(copied):
    records = datasheet.Records()
    lines = datasheet.table([("Gain", "", "results", "gain_1hz", 1, "dB", None, "transistors")], "a run", records, {})
    values = records.values("results", "gain_1hz")
    assert f"| {datasheet.shown(min(values))} | {datasheet.shown(values[0])} | {datasheet.shown(max(values))} |" \
        in lines[2]
    assert min(values) < values[0] < max(values)


def test_a_garbled_record_is_refused(copied):
    path = copied / "runs/corners/results_ss_hot.csv"
    path.write_text(path.read_text().replace("gain_1hz,-0.", "gain_1hz,x0.", 1))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.Records()


def test_a_record_without_its_generator_line_is_refused(copied):
    path = copied / "runs/system/system.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(DatasheetError, match="generated-by"):
        datasheet.Records()


def test_a_figure_missing_at_one_corner_is_refused(copied):
    path = copied / "runs/system/system.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("psrr.psrr_1hz_dc_db,ff_hot")))
    records = datasheet.Records()
    with pytest.raises(DatasheetError, match="ff_hot"):
        records.values("system", "psrr.psrr_1hz_dc_db")


def test_a_missing_record_is_refused(copied):
    (copied / "runs/spectra/rectified.csv").unlink()
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.Records()
