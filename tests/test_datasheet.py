import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet
from datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"


def values_run(name="datasheet_values.csv"):
    path = CASES / name
    return SimpleNamespace(folder=CASES, values=datasheet.read_values(path))


def model_folder(tmp_path, case, corners=("tt", "slow_cold", "fast_hot")):
    for corner in corners:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "model.json")
    return tmp_path


# FIGURES FROM KNOWN INPUTS
def test_spread_over_corners():
    figure = datasheet.row_figure(values_run(), "release_l", "corners")
    assert (figure.low, figure.typical, figure.high) == pytest.approx((11.5, 12.1, 13.0))
    assert (figure.unit, figure.source) == ("%", "schematic")


def test_spread_over_samples_takes_their_mean():
    figure = datasheet.row_figure(values_run(), "fire_l_spread", "samples", scale=1e3, unit="mV")
    assert (figure.low, figure.typical, figure.high) == pytest.approx((1050, 1133.33, 1200), rel=1e-5)
    assert figure.unit == "mV"


def test_one_point_and_extracted_source():
    hot = datasheet.row_figure(values_run(), "iq_l_hot", "hot")
    assert (hot.low, hot.typical, hot.high) == (250.0, 250.0, 250.0)
    assert datasheet.row_figure(values_run(), "string_level_l", "tt").source == "extracted"


def test_cycle_edges_and_charges_by_range():
    split = datasheet.cycle_split((CASES / "datasheet_cycle_post.log").read_text(), "tt")
    assert split["L"] == {"closing": [5.0, 4.8], "opening": [0.012, 0.013], "charge": [9.8, 9.6]}
    assert split["H"] == {"closing": [2.8, 2.7], "opening": [0.0036], "charge": [18.2, 17.9]}


def test_gate_device_area():
    mos, mim, count = datasheet.device_area(CASES / "datasheet_gate.spice")
    assert (mos, mim, count) == pytest.approx((366.0, 600.0, 3))


def test_model_figure_over_corners(tmp_path):
    run = SimpleNamespace(corners=["tt", "slow_cold", "fast_hot"],
                          model=datasheet.Model(model_folder(tmp_path, "datasheet_model_no_burst.json"), ["tt", "slow_cold", "fast_hot"]))
    figure = datasheet.model_figure(run, "release.L.pct_below_fire", "%")
    assert figure.typical == pytest.approx(12.089039)
    assert figure.source == "model"


# GARBLED OR MISSING INPUTS
def test_values_without_a_needed_row():
    with pytest.raises(DatasheetError, match="values.csv has no row release_h"):
        datasheet.row_figure(values_run(), "release_h", "corners")


def test_values_without_the_needed_corner():
    with pytest.raises(DatasheetError, match="has no samples value of release_l"):
        datasheet.row_figure(values_run(), "release_l", "samples")


def test_garbled_values():
    with pytest.raises(DatasheetError, match=r"line 3: '11.5O' is not a number"):
        values_run("datasheet_values_garbled.csv")


def test_model_without_a_key(tmp_path):
    model = datasheet.Model(model_folder(tmp_path, "datasheet_model_no_burst.json"), ["tt", "slow_cold", "fast_hot"])
    with pytest.raises(DatasheetError, match="model/tt/model.json has no burst.L.interval_s"):
        model.get("tt", "burst.L.interval_s")


def test_model_of_a_corner_missing(tmp_path):
    with pytest.raises(DatasheetError, match="spec/model/fast_hot/model.json is missing"):
        datasheet.Model(model_folder(tmp_path, "datasheet_model_no_burst.json", ("tt", "slow_cold")), ["tt", "slow_cold", "fast_hot"])


def test_untimed_edge():
    text = (CASES / "datasheet_cycle_post.log").read_text().replace("edge_incomplete = 0", "edge_incomplete = 1")
    with pytest.raises(DatasheetError, match="closing and opening edges cannot be told apart"):
        datasheet.cycle_split(text, "tt")


def test_edges_left_over():
    text = (CASES / "datasheet_cycle_post.log").read_text().replace("edge_us = 2.7", "edge_us = 2.7\nedge_us = 0.004")
    with pytest.raises(DatasheetError, match="8 edges and 4 charges for 4 fires and 3 releases"):
        datasheet.cycle_split(text, "tt")


def test_missing_run_fails_with_a_message(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--output", str(tmp_path / "datasheet.md")]) == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_run_from_another_tree(tmp_path):
    (tmp_path / "report.json").write_text('{"inputs": {"bench/idle.sp": "' + "0" * 64 + '"}}')
    with pytest.raises(DatasheetError, match="bench/idle.sp is neither that of HEAD nor that of the working tree"):
        datasheet.identity(tmp_path, "signoff run signoff/leiharvestgate.toml")
