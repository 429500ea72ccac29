import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import figures  # noqa: E402
import measure  # noqa: E402
from tone_records import COMPRESSION, TONE_HZ, write_compression, write_drive, write_tone_records  # noqa: E402

ENABLE = 0.2e-3
TAU = 0.5e-3
PEDESTAL = 0.3e-9
RISE = 0.45e-9
VDD = 1.2

# 1 dB below the final value of an exponential rise
T_ENV = TAU * math.log(1 / (1 - 10 ** (-1 / 20)))


def records(stop=6.8e-3, ripple=0.02):
    time = np.linspace(0, stop, 34001)
    after = np.clip(time - ENABLE, 0, None)
    quiet = PEDESTAL * (1 - np.exp(-after / 0.1e-3)) * (time >= ENABLE)
    ramp = RISE * (1 - np.exp(-after / TAU)) * (time >= ENABLE)
    tone = quiet + ramp * (1 + ripple * np.sin(2 * np.pi * 4e3 * time))
    return time, tone, quiet


def write_wake(folder, quiet=True, op_values=(0.0, 0.4, VDD), op_names=None, spikes=()):
    time, tone, silent = records()
    for at, height in spikes:
        tone = tone + height * (np.abs(time - at) < 0.1e-6)
    enable = np.where(time >= ENABLE, VDD, 0.0)
    ready = np.where(time >= ENABLE + 227e-6, VDD, 0.0)
    supply = np.full_like(time, VDD)
    current = np.where(time < ENABLE, -1.5e-9, -200e-9)
    reference = np.where(time < ENABLE, 0.02, 0.8)
    np.savetxt(folder / "wake.dat", np.column_stack([time, enable, ready, supply, tone, current, reference]))
    if quiet:
        np.savetxt(folder / "wake_quiet.dat", np.column_stack([time, silent]))
    names = op_names or [f"n{index}" for index in range(len(op_values))]
    (folder / "wake_state.ic").write_text(
        "* Intermediate Transient Solution\n" + "".join(f".ic v({name}) = {value}\n" for name, value in zip(names, op_values)))
    write_tone_records(folder, stop=time[-1])


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# RISE OVER THE NO-TONE RECORD

def test_envelope_rise_of_a_known_record():
    time, tone, quiet = records()
    settle, rise, pedestal = measure.envelope_rise(time, tone, time, quiet, ENABLE)
    assert settle == pytest.approx(T_ENV, abs=0.06e-3)
    assert rise == pytest.approx(RISE, rel=0.01)
    assert pedestal == pytest.approx(PEDESTAL, rel=0.01)


def test_envelope_rise_fails_with_the_records_swapped():
    time, tone, quiet = records()
    with pytest.raises(measure.MeasureError):
        measure.envelope_rise(time, quiet, time, tone, ENABLE)


def test_envelope_rise_fails_on_a_short_no_tone_record():
    time, tone, quiet = records()
    half = len(time) // 2
    with pytest.raises(measure.MeasureError):
        measure.envelope_rise(time, tone, time[:half], quiet[:half], ENABLE)


def test_envelope_rise_needs_6_ms_after_enable():
    time, tone, quiet = records(stop=5e-3)
    with pytest.raises(measure.MeasureError):
        measure.envelope_rise(time, tone, time, quiet, ENABLE)


def test_envelope_rise_fails_on_a_dead_pedestal():
    time, tone, _ = records()
    with pytest.raises(measure.MeasureError):
        measure.envelope_rise(time, tone, time, np.zeros_like(time), ENABLE)


def test_envelope_rise_ignores_a_pedestal_that_settles_late():
    # the no-tone level creeps for 2 ms, which a band on the total would count, and the rise does not
    time, tone, quiet = records()
    creep = 0.2e-9 * np.exp(-np.clip(time - ENABLE, 0, None) / 1e-3) * (time >= ENABLE)
    settle, _, _ = measure.envelope_rise(time, tone + creep, time, quiet + creep, ENABLE)
    assert settle == pytest.approx(T_ENV, abs=0.06e-3)


# POWER-DOWN STATE

def test_rail_excursion_in_both_directions():
    assert measure.rail_excursion([0.0, 0.5, 1.2], 0.0, 1.2) == 0.0
    assert measure.rail_excursion([-0.73, 0.5, 1.2], 0.0, 1.2) == pytest.approx(0.73)
    assert measure.rail_excursion([0.0, 1.5, 1.2], 0.0, 1.2) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        measure.rail_excursion([], 0.0, 1.2)


# WAKE FIGURES

def test_wake_figures_of_known_records(tmp_path, capsys):
    write_wake(tmp_path)
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 0
    result = printed(capsys)
    assert result["t_ready_us"] == pytest.approx(227, abs=1)
    assert result["t_env_ms"] == pytest.approx(1e3 * T_ENV, abs=0.06)
    assert result["env_rise_ratio"] == pytest.approx(RISE / PEDESTAL, rel=0.02)
    assert result["i_pd_ref_on_na"] == pytest.approx(1.5, rel=0.01)
    assert result["iref_off_v"] == pytest.approx(0.02, abs=1e-3)
    assert result["pd_node_min_v"] == 0.0
    assert result["pd_node_max_v"] == VDD
    assert result["compression_mv"] == pytest.approx(1e3 * COMPRESSION, rel=0.01)
    assert result["tone_mv"] == pytest.approx(1e3 * COMPRESSION / 10, rel=1e-3)
    # no spike: the largest ienv before ready is the record's own rise just before ready
    assert 0 < result["ienv_before_ready_max_na"] < 1e9 * (PEDESTAL + RISE)
    assert result["ienv_before_ready_min_na"] == pytest.approx(0, abs=0.01)


# IENV BETWEEN ENABLE AND READY

def spiky(heights_at):
    time = np.linspace(0, 1e-3, 10001)
    value = np.full_like(time, 0.2e-9)
    for at, height in heights_at:
        value[np.argmin(np.abs(time - at))] = height
    return time, value


def test_window_extremes_of_a_known_record():
    time, value = spiky([(0.3e-3, -8e-9), (0.5e-3, 226e-9)])
    low, high, at = measure.window_extremes(time, value, 0.2e-3, 0.6e-3)
    assert low == pytest.approx(-8e-9)
    assert high == pytest.approx(226e-9)
    assert at == pytest.approx(0.5e-3)


@pytest.mark.parametrize("first, second", [(226e-9, 6.5e-9), (6.5e-9, 226e-9)])
def test_window_extremes_picks_the_larger_spike_in_either_order(first, second):
    time, value = spiky([(0.3e-3, first), (0.5e-3, second)])
    _, high, at = measure.window_extremes(time, value, 0.2e-3, 0.6e-3)
    assert high == pytest.approx(226e-9)
    assert at == pytest.approx(0.3e-3 if first > second else 0.5e-3)


def test_window_extremes_ignores_a_spike_outside_the_window():
    time, value = spiky([(0.1e-3, 226e-9), (0.6e-3, 266e-9), (0.4e-3, 5e-9)])
    low, high, at = measure.window_extremes(time, value, 0.2e-3, 0.6e-3)
    assert (low, high, at) == (pytest.approx(0.2e-9), pytest.approx(5e-9), pytest.approx(0.4e-3))


@pytest.mark.parametrize("start, stop", [(0.6e-3, 0.2e-3), (0.5e-3, 0.5e-3), (-1e-6, 0.5e-3), (0.5e-3, 2e-3),
                                         (0.5e-3, 0.50005e-3)])
def test_window_extremes_fails_on_a_window_it_cannot_read(start, stop):
    time, value = spiky([(0.5e-3, 226e-9)])
    with pytest.raises(measure.MeasureError):
        measure.window_extremes(time, value, start, stop)


def test_wake_prints_the_spike_before_ready_and_not_after(tmp_path, capsys):
    # ready rises 227 us after enable; a spike one clock period before it counts, one after it does not
    write_wake(tmp_path, spikes=[(ENABLE + 75e-6, -7.9e-9), (ENABLE + 196.5e-6, 226e-9), (ENABLE + 300e-6, 500e-9)])
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 0
    result = printed(capsys)
    assert result["ienv_before_ready_max_na"] == pytest.approx(226, abs=1)
    assert result["ienv_before_ready_min_na"] == pytest.approx(-7.9, abs=0.5)
    assert result["ienv_max_lead_us"] == pytest.approx(30.5, abs=0.3)


# TEST TONE AGAINST THE RUN'S OWN COMPRESSION

@pytest.mark.parametrize("below_db", [14.0, 26.0, 19.5, 20.5])
def test_wake_fails_on_a_tone_away_from_20_db_below_compression(tmp_path, capsys, below_db):
    write_wake(tmp_path)
    write_drive(tmp_path, COMPRESSION * 10 ** (-below_db / 20), stop=6.8e-3)
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "below the compression point" in capsys.readouterr().err


def test_wake_passes_a_tone_within_the_tolerance(tmp_path, capsys):
    write_wake(tmp_path)
    write_drive(tmp_path, COMPRESSION * 10 ** (-20.1 / 20), stop=6.8e-3)
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 0
    assert printed(capsys)["tone_mv"] == pytest.approx(1e3 * COMPRESSION * 10 ** (-20.1 / 20), rel=1e-3)


def test_wake_fails_on_a_tone_at_another_frequency(tmp_path, capsys):
    write_wake(tmp_path)
    time = np.arange(0, 6.8e-3, 2e-6)
    drive = COMPRESSION / 10 * np.sin(2 * np.pi * 1.5 * TONE_HZ * time)
    np.savetxt(tmp_path / "drive.dat", np.column_stack([time, drive]))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["drive.dat", "tone0.dat", "tone2.dat"])
def test_wake_fails_without_a_tone_record(tmp_path, capsys, name):
    write_wake(tmp_path)
    (tmp_path / name).unlink()
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_compression_fails_on_tones_at_different_frequencies(tmp_path, capsys):
    write_wake(tmp_path)
    write_compression(tmp_path, frequencies=(TONE_HZ, TONE_HZ, 1.01 * TONE_HZ))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "one frequency" in capsys.readouterr().err


def test_wake_fails_without_the_no_tone_record(tmp_path, capsys):
    write_wake(tmp_path, quiet=False)
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "wake_quiet.dat" in capsys.readouterr().err


def test_wake_fails_on_a_no_tone_record_cut_short(tmp_path, capsys):
    # a no-tone process that stalls writes its record up to the stall
    write_wake(tmp_path)
    time, _, quiet = records()
    kept = time < 0.26e-3
    np.savetxt(tmp_path / "wake_quiet.dat", np.column_stack([time[kept], quiet[kept]]))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "no-tone record" in capsys.readouterr().err


def test_wake_fails_on_a_garbled_no_tone_record(tmp_path, capsys):
    write_wake(tmp_path)
    (tmp_path / "wake_quiet.dat").write_text("0 1e-10\n1e-6 corrupted\n2e-6 1e-10\n")
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "wake_quiet.dat" in capsys.readouterr().err


def test_wake_fails_on_a_node_below_vss(tmp_path, capsys):
    write_wake(tmp_path, op_values=(-0.73, 0.4, VDD))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "rails" in capsys.readouterr().err


def test_wake_fails_on_a_node_a_few_tens_of_millivolts_outside_the_rails(tmp_path, capsys):
    write_wake(tmp_path, op_values=(-0.038, 0.4, VDD))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    write_wake(tmp_path, op_values=(0.0, 0.4, VDD + 0.042))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    write_wake(tmp_path, op_values=(-0.005, 0.4, VDD + 0.005))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 0
    assert printed(capsys)["pd_node_min_v"] == pytest.approx(-0.005)


def test_wake_names_the_lowest_and_highest_node_in_either_order(tmp_path, capsys):
    names = ("xdut.xenv.a", "xdut.xctl.b", "xdut.c")
    for values in ((0.004, 0.6, 1.203), (1.203, 0.6, 0.004)):
        write_wake(tmp_path, op_values=values, op_names=names)
        assert figures.main(["wake", "--folder", str(tmp_path)]) == 0
        output = capsys.readouterr()
        result = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
        assert result["pd_node_min_v"] == pytest.approx(0.004)
        assert result["pd_node_max_v"] == pytest.approx(1.203)
        lowest, highest = (names[0], names[2]) if values[0] < values[2] else (names[2], names[0])
        assert f"lowest node {lowest} at 0.004 V" in output.err
        assert f"highest node {highest} at 1.203 V" in output.err


def test_wake_names_the_node_furthest_outside_the_rails(tmp_path, capsys):
    names = ("xdut.xenv.mrs_2", "xdut.mid", "xdut.xcore.vq")
    write_wake(tmp_path, op_values=(-0.038, 0.4, VDD + 0.02), op_names=names)
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "xdut.xenv.mrs_2" in capsys.readouterr().err
    write_wake(tmp_path, op_values=(-0.02, 0.4, VDD + 0.038), op_names=names)
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "xdut.xcore.vq" in capsys.readouterr().err


def test_wake_fails_on_a_garbled_operating_point(tmp_path):
    write_wake(tmp_path)
    (tmp_path / "wake_state.ic").write_text(".ic v(n0) = 0\n.ic v(n1) = nonsense\n")
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    (tmp_path / "wake_state.ic").write_text(".ic v(n0) = 0\n.ic v(n1) = 0.4\n.ic v(n0) = 1.2\n")
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1


# POWER-DOWN FIGURES

def test_powerdown_figures_take_each_window(tmp_path, capsys):
    time = np.linspace(0, 4.2e-3, 4201)
    enable = np.where((time > 0.1e-3) & (time < 1.1e-3), VDD, 0.0)
    reference_on = np.where((time < 1.1e-3) | (time > 3.1e-3), 1.0, 0.0)
    current = np.select([time < 1.1e-3, time < 3.1e-3], [-200e-9, -4e-9], -6e-9)
    logic = np.full_like(time, -0.5e-9)
    reference = np.where(reference_on > 0.5, 0.05, 1.1)
    supply = np.full_like(time, VDD)
    np.savetxt(tmp_path / "pd.dat", np.column_stack([time, enable, supply, current, logic, reference_on, reference]))
    write_tone_records(tmp_path, stop=4.2e-3)
    assert figures.main(["pd", "--folder", str(tmp_path)]) == 0
    result = printed(capsys)
    assert result["i_pd_na"] == pytest.approx(4, rel=0.01)
    assert result["i_pd_ref_on_na"] == pytest.approx(6, rel=0.01)
    assert result["i_pd_seq_na"] == pytest.approx(0.5, rel=0.01)
    assert result["iref_pd_v"] == pytest.approx(1.1, abs=1e-3)
    assert result["iref_pd_ref_on_v"] == pytest.approx(0.05, abs=1e-3)


def test_powerdown_fails_when_the_reference_never_returns(tmp_path):
    time = np.linspace(0, 4.2e-3, 4201)
    enable = np.where((time > 0.1e-3) & (time < 1.1e-3), VDD, 0.0)
    reference_on = np.where(time < 1.1e-3, 1.0, 0.0)
    columns = [time, enable, np.full_like(time, VDD), np.full_like(time, -4e-9), np.zeros_like(time), reference_on,
               np.zeros_like(time)]
    np.savetxt(tmp_path / "pd.dat", np.column_stack(columns))
    write_tone_records(tmp_path, stop=4.2e-3)
    assert figures.main(["pd", "--folder", str(tmp_path)]) == 1
