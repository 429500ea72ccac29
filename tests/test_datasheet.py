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


def write_search(folder, coarse, fine):
    (folder / "coarse.log").write_text("".join(f"response {f:.9e} {m:.9e}\n" for f, m in coarse))
    (folder / "fine.log").write_text("".join(f"response {f:.9e} {m:.9e}\n" for f, m in fine))


def test_model_response_is_over_dc_and_sorted(tmp_path):
    write_search(tmp_path, [(0.0, 1e-7), (2000.0, 2e-7), (1000.0, 1.5e-7)], [(0.0, 1e-7), (1900.0, 2.1e-7)])
    frequency, gain = datasheet.model_response(tmp_path)
    assert list(frequency) == [1000.0, 1900.0, 2000.0]
    assert gain == pytest.approx(20 * np.log10([1.5, 2.1, 2.0]))


def test_model_response_fails_without_dc(tmp_path):
    write_search(tmp_path, [(2000.0, 2e-7), (1000.0, 1.5e-7)], [(1900.0, 2.1e-7)])
    with pytest.raises(measure.MeasureError):
        datasheet.model_response(tmp_path)


def test_model_response_fails_on_a_garbled_line(tmp_path):
    write_search(tmp_path, [(0.0, 1e-7), (2000.0, 2e-7)], [(1900.0, 2.1e-7)])
    with open(tmp_path / "fine.log", "a") as log:
        log.write("Error: no such vector\n")
    with pytest.raises(measure.MeasureError):
        datasheet.model_response(tmp_path)


def test_model_response_fails_on_a_missing_log(tmp_path):
    write_search(tmp_path, [(0.0, 1e-7), (2000.0, 2e-7)], [(1900.0, 2.1e-7)])
    (tmp_path / "fine.log").unlink()
    with pytest.raises(OSError):
        datasheet.model_response(tmp_path)


def test_model_response_passes_over_the_simulator_finish_line(tmp_path):
    write_search(tmp_path, [(0.0, 1e-7), (2000.0, 2e-7)], [(1900.0, 2.1e-7)])
    with open(tmp_path / "coarse.log", "a") as log:
        log.write("model/coch_response.sv:101: $finish called at 8205027974 (1ps)\n")
    frequency, gain = datasheet.model_response(tmp_path)
    assert list(frequency) == [1900.0, 2000.0]
