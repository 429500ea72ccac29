import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import datasheet  # noqa: E402
import measure  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, rows):
    (folder / "values.csv").write_text(HEADER + "".join(f"{row}\n" for row in rows))


def test_temperature_reads_cf_at_each_temperature_in_order(tmp_path):
    write_values(tmp_path, [
        "cf,tt temp=70.0,1960.5,Hz,schematic",
        "peak_gain,tt temp=70.0,7.78,dB,schematic",
        "cf,tt temp=0.0,1987.8,Hz,schematic",
        "cf,tt temp=27.0,1977.9,Hz,schematic",
    ])
    assert datasheet.temperature(tmp_path) == [(0.0, 1987.8), (27.0, 1977.9), (70.0, 1960.5)]


def test_temperature_fails_without_a_temperature(tmp_path):
    write_values(tmp_path, ["cf,tt,1977.9,Hz,schematic", "cf,tt temp=0.0,1987.8,Hz,schematic"])
    with pytest.raises(measure.MeasureError):
        datasheet.temperature(tmp_path)


def test_temperature_fails_with_one_point(tmp_path):
    write_values(tmp_path, ["cf,tt temp=0.0,1987.8,Hz,schematic"])
    with pytest.raises(measure.MeasureError):
        datasheet.temperature(tmp_path)


def test_temperature_fails_on_a_missing_table(tmp_path):
    with pytest.raises(OSError):
        datasheet.temperature(tmp_path)


def test_offsets_read_every_sample(tmp_path):
    time = np.linspace(0, 3e-3, 301)
    kelvin = np.full_like(time, 273.15)
    design = datasheet.figures.design_iq(273.15)
    for index, offset in enumerate((5.0, -10.0)):
        folder = tmp_path / "offset" / f"ss_cold_sample_{index + 1}"
        folder.mkdir(parents=True)
        plus = np.full_like(time, design * (1 + offset / 200))
        minus = np.full_like(time, design * (1 - offset / 200))
        np.savetxt(folder / "offset.dat", np.column_stack([time, plus, minus, kelvin]))
    assert sorted(datasheet.offsets(tmp_path)) == pytest.approx([-10.0, 5.0])


def test_offsets_fail_without_samples(tmp_path):
    with pytest.raises(measure.MeasureError):
        datasheet.offsets(tmp_path)
