import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import figures  # noqa: E402
import measure  # noqa: E402

COLD = 273.15
IQ_COLD = 0.4 * 10e-9 * COLD / 300.15  # 3.640 nA


def write_record(folder, plus, minus, kelvin=COLD, rows=401, ripple=0.0):
    time = np.linspace(0, 4e-3, rows)
    wobble = ripple * np.sin(2 * np.pi * 2e3 * time)
    data = np.column_stack([time, plus + wobble, minus - wobble, np.full(rows, kelvin)])
    np.savetxt(os.path.join(folder, "offset.dat"), data)


# DESIGN IQ

def test_design_iq_follows_the_ptat_reference():
    assert figures.design_iq(300.15) == pytest.approx(4e-9)
    assert figures.design_iq(COLD) == pytest.approx(3.640e-9, rel=1e-3)


@pytest.mark.parametrize("kelvin", [0.0, -10.0, float("nan")])
def test_design_iq_rejects_a_bad_temperature(kelvin):
    with pytest.raises(measure.MeasureError):
        figures.design_iq(kelvin)


# OFFSET AGAINST THE DESIGN IQ

def test_offset_divides_by_the_design_iq_not_by_the_sample(tmp_path):
    # Both outputs sit at twice the design Iq, 0.364 nA apart: 10% of the design Iq, 5% of their own mean.
    write_record(tmp_path, 2 * IQ_COLD + 0.182e-9, 2 * IQ_COLD - 0.182e-9, ripple=0.05e-9)
    result = figures.offset(str(tmp_path))
    assert result["offset_pct"] == pytest.approx(10.0, rel=1e-3)
    assert result["iq_ratio"] == pytest.approx(2.0, rel=1e-3)
    assert result["iq_log"] == pytest.approx(math.log(2.0), abs=1e-3)


def test_offset_sign_follows_the_outputs(tmp_path):
    write_record(tmp_path, IQ_COLD - 0.1e-9, IQ_COLD + 0.1e-9)
    negative = figures.offset(str(tmp_path))["offset_pct"]
    write_record(tmp_path, IQ_COLD + 0.1e-9, IQ_COLD - 0.1e-9)
    positive = figures.offset(str(tmp_path))["offset_pct"]
    assert negative == pytest.approx(-positive)
    assert positive == pytest.approx(100 * 0.2 / 3.640, rel=1e-3)


def test_iq_below_the_design_value_gives_a_negative_log(tmp_path):
    write_record(tmp_path, 0.5 * IQ_COLD, 0.5 * IQ_COLD)
    result = figures.offset(str(tmp_path))
    assert result["offset_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["iq_log"] == pytest.approx(math.log(0.5), abs=1e-3)


def test_the_design_iq_scales_with_the_run_temperature(tmp_path):
    write_record(tmp_path, 4.1e-9, 3.9e-9, kelvin=300.15)
    assert figures.offset(str(tmp_path))["offset_pct"] == pytest.approx(5.0, rel=1e-3)


def test_offset_reads_only_the_last_millisecond(tmp_path):
    time = np.linspace(0, 4e-3, 401)
    plus = np.where(time < 2.9e-3, 10e-9, IQ_COLD + 0.1e-9)
    minus = np.where(time < 2.9e-3, 1e-9, IQ_COLD - 0.1e-9)
    np.savetxt(tmp_path / "offset.dat", np.column_stack([time, plus, minus, np.full(401, COLD)]))
    assert figures.offset(str(tmp_path))["offset_pct"] == pytest.approx(100 * 0.2 / 3.640, rel=1e-3)


# BAD RECORDS

def test_offset_fails_without_a_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.offset(str(tmp_path))


def test_offset_fails_on_the_old_three_column_record(tmp_path):
    time = np.linspace(0, 4e-3, 401)
    np.savetxt(tmp_path / "offset.dat", np.column_stack([time, np.full(401, 3e-9), np.full(401, 3e-9)]))
    with pytest.raises(measure.MeasureError):
        figures.offset(str(tmp_path))


def test_offset_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "offset.dat").write_text("0 1e-9 1e-9 273.15\nnot a number\n")
    with pytest.raises(measure.MeasureError):
        figures.offset(str(tmp_path))


def test_offset_fails_on_a_dead_output(tmp_path):
    write_record(tmp_path, IQ_COLD, 0.0)
    with pytest.raises(measure.MeasureError):
        figures.offset(str(tmp_path))


def test_offset_fails_on_outputs_with_no_current(tmp_path):
    # equal outputs far below the design Iq would pass the offset alone
    write_record(tmp_path, 8e-12, 8e-12)
    with pytest.raises(measure.MeasureError):
        figures.offset(str(tmp_path))


def test_offset_fails_on_outputs_far_above_the_design_iq(tmp_path):
    write_record(tmp_path, 1.7e-6, 0.15e-6)
    with pytest.raises(measure.MeasureError):
        figures.offset(str(tmp_path))


def test_offset_fails_on_a_missing_temperature(tmp_path):
    write_record(tmp_path, IQ_COLD, IQ_COLD, kelvin=0.0)
    with pytest.raises(measure.MeasureError):
        figures.offset(str(tmp_path))


def test_the_command_line_prints_the_figures(tmp_path, capsys):
    write_record(tmp_path, IQ_COLD + 0.1e-9, IQ_COLD - 0.1e-9)
    assert figures.main(["offset", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "offset_pct = " in printed and "iq_ratio = " in printed and "iq_log = " in printed
