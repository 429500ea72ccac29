import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import figures  # noqa: E402
import measure  # noqa: E402
from tone_records import COMPRESSION, tanh_compression_point, write_tone_records  # noqa: E402

TAU = 348e-6
B = 20


def resonator(frequency):
    s = 2j * np.pi * frequency
    return np.abs((1 + B + TAU * s) / (TAU**2 * s**2 + 2 * TAU * s + 1 + B))


def second_order_step(time, zeta, frequency=2e3, sign=1.0):
    omega = 2 * np.pi * frequency
    damped = omega * math.sqrt(1 - zeta**2)
    envelope = np.exp(-zeta * omega * time)
    response = 1 - envelope * (np.cos(damped * time) + zeta * omega / damped * np.sin(damped * time))
    return sign * np.where(time >= 0, response, 0.0)


# AC

def test_centre_frequency_of_the_resonator():
    frequency = np.geomspace(10, 20e3, 400)
    cf, peak = measure.centre_frequency(frequency, resonator(frequency))
    assert cf == pytest.approx(4.37 / (2 * np.pi * TAU), rel=0.01)
    assert peak == pytest.approx(7.6, abs=0.1)


def test_centre_frequency_rejects_a_peak_at_the_edge():
    frequency = np.geomspace(10, 1e3, 50)
    with pytest.raises(measure.MeasureError):
        measure.centre_frequency(frequency, resonator(frequency))


def test_centre_frequency_rejects_a_zero_magnitude():
    frequency = np.geomspace(10, 20e3, 100)
    magnitude = resonator(frequency)
    magnitude[10] = 0
    with pytest.raises(measure.MeasureError):
        measure.centre_frequency(frequency, magnitude)


# STEP

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ring_ratio_of_an_analytic_step_for_both_polarities(sign):
    time = np.linspace(-1e-3, 8e-3, 90001)
    ratio = measure.ring_ratio(time, second_order_step(time, 0.218, sign=sign), 0.0)
    assert ratio == pytest.approx(0.246, abs=0.005)


def test_ring_ratio_fails_without_a_second_peak():
    time = np.linspace(-1e-3, 8e-3, 9001)
    value = np.where(time >= 0, 1 - np.exp(-time / 1e-4), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.ring_ratio(time, value, 0.0)


# EDGES AND SETTLING

def test_crossing_time_tells_rising_from_falling():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.3, 0.0, np.where(time < 0.7, 1.0, 0.0))
    assert measure.crossing_time(time, value, 0.5, -1) == pytest.approx(0.3, abs=2e-3)
    assert measure.crossing_time(time, value, 0.5, -1, rising=False) == pytest.approx(0.7, abs=2e-3)


def settling_record(rise_time, ripple=0.02, length=8e-3):
    time = np.linspace(0, length, 80001)
    mean = 10e-9 * (1 - np.exp(-time / rise_time)) + 1e-12
    return time, mean * (1 + ripple * np.sin(2 * np.pi * 4e3 * time))


def test_settle_time_of_an_exponential_rise():
    time, value = settling_record(0.5e-3, ripple=0.0)
    expected = 0.5e-3 * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert measure.settle_time(time, value, 0.0) == pytest.approx(expected, rel=0.01)


def test_settle_time_with_ripple_and_a_doubled_rise():
    time, value = settling_record(0.5e-3)
    fast = measure.settle_time(time, value, 0.0)
    time, value = settling_record(1e-3)
    slow = measure.settle_time(time, value, 0.0)
    trough = 10 ** (-1 / 20) / (1 - 0.02)
    ripple_period = 1 / 4e3
    assert fast == pytest.approx(0.5e-3 * math.log(1 / (1 - trough)), abs=ripple_period)
    assert slow == pytest.approx(1e-3 * math.log(1 / (1 - trough)), abs=ripple_period)


def test_settle_time_needs_a_long_record():
    time, value = settling_record(0.5e-3, length=4e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0)


# TONES

def tone_segments(time):
    return np.select([time < 3e-3, time < 6e-3, time < 9e-3], [0, 1, 2], 3)


def test_segment_rises_take_each_tone_against_its_own_silence():
    time = np.linspace(0, 12e-3, 12001)
    envelope = 1e-9 * np.select([time < 3e-3, time < 6e-3, time < 9e-3], [4.0, 4.1, 4.3], 6.3)
    off, centre = measure.segment_rises(time, envelope, tone_segments(time))
    assert off == pytest.approx(0.1e-9, rel=1e-3)
    assert centre == pytest.approx(2.0e-9, rel=1e-3)
    assert measure.selectivity_db(centre, off) == pytest.approx(26.02, abs=0.01)
    assert measure.selectivity_db(off, centre) == pytest.approx(-26.02, abs=0.01)


def test_segment_rises_fail_on_a_missing_segment():
    time = np.linspace(0, 9e-3, 901)
    marker = np.select([time < 3e-3, time < 6e-3], [0, 1], 2)
    with pytest.raises(measure.MeasureError):
        measure.segment_rises(time, np.ones_like(time), marker)


def test_selectivity_rejects_a_falling_envelope():
    with pytest.raises(measure.MeasureError):
        measure.selectivity_db(-1e-9, 1e-9)


def test_tone_frequency():
    time = np.linspace(0, 3e-3, 30001)
    assert measure.tone_frequency(time, 0.4 + 1e-3 * np.sin(2 * np.pi * 2170 * time)) == pytest.approx(2170, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency(time, np.full_like(time, 0.4))


def test_tone_amplitude():
    time = np.linspace(0, 5e-3, 50001)
    value = 0.3 + 3e-3 * np.sin(2 * np.pi * 2e3 * time) + 1e-3 * np.sin(2 * np.pi * 8e3 * time)
    assert measure.tone_amplitude(time, value, 2e3) == pytest.approx(3e-3, rel=1e-3)


# DYNAMIC RANGE

@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_of_a_tanh_in_either_order(reverse):
    scale = 42e-3
    amplitudes = list(np.geomspace(1e-3, 80e-3, 25))
    outputs = [scale * math.tanh(a / scale) for a in amplitudes]
    if reverse:
        amplitudes, outputs = amplitudes[::-1], outputs[::-1]
    point = measure.compression_point(amplitudes, outputs, 1.0)
    assert point == pytest.approx(scale * tanh_compression_point(), rel=0.01)


def test_compression_point_takes_the_loss_against_the_small_signal_gain():
    # the same tones against a gain twice as high are all more than 1 dB down
    scale = 42e-3
    amplitudes = list(np.geomspace(1e-3, 80e-3, 25))
    outputs = [scale * math.tanh(a / scale) for a in amplitudes]
    with pytest.raises(measure.MeasureError):
        measure.compression_point(amplitudes, outputs, 2.0)
    half = measure.compression_point(amplitudes, [0.5 * y for y in outputs], 0.5)
    assert half == pytest.approx(scale * tanh_compression_point(), rel=0.01)


def test_compression_point_fails_when_the_tones_never_compress():
    amplitudes = [1e-3, 2e-3, 4e-3]
    with pytest.raises(measure.MeasureError):
        measure.compression_point(amplitudes, amplitudes, 1.0)


@pytest.mark.parametrize("gain", [0.0, -1.0])
def test_compression_point_fails_without_a_positive_small_signal_gain(gain):
    with pytest.raises(measure.MeasureError):
        measure.compression_point([20e-3, 30e-3], [19e-3, 26e-3], gain)


def square_law_outputs(amplitudes, point=30e-3):
    # (A / point)^2 dB below a small-signal gain of 1
    return [a * 10 ** (-((a / point) ** 2) / 20) for a in amplitudes]


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_follows_a_power_law_across_the_bracket(reverse):
    amplitudes = [8e-3, 25e-3, 36e-3]
    outputs = square_law_outputs(amplitudes)
    if reverse:
        amplitudes, outputs = amplitudes[::-1], outputs[::-1]
    assert measure.compression_point(amplitudes, outputs, 1.0) == pytest.approx(30e-3, rel=1e-6)


def test_compression_point_fails_when_no_tone_lies_below_the_point():
    amplitudes = [35e-3, 40e-3, 50e-3]
    with pytest.raises(measure.MeasureError):
        measure.compression_point(amplitudes, square_law_outputs(amplitudes), 1.0)


def test_compression_point_fails_on_a_coarse_bracket():
    amplitudes = [20e-3, 45e-3]
    with pytest.raises(measure.MeasureError):
        measure.compression_point(amplitudes, square_law_outputs(amplitudes), 1.0)


def test_integrated_noise_of_a_flat_density():
    frequency = np.geomspace(10, 20e3, 300)
    density = np.full_like(frequency, 1e-6)
    assert measure.integrated_noise(frequency, density, 100, 10e3) == pytest.approx(1e-6 * math.sqrt(9900), rel=1e-3)


def test_dynamic_range_of_known_numbers():
    assert measure.dynamic_range_db(42e-3, 2e-5, 2.0) == pytest.approx(20 * math.log10(29.698e-3 / 1e-5), abs=0.01)


# START-UP

@pytest.mark.parametrize("reverse", [False, True])
def test_start_time_takes_the_later_signal(reverse):
    time = np.linspace(0, 30e-3, 30001)
    fast = 4e-9 * (1 + 9 * np.exp(-time / 1e-3))
    slow = 4e-9 * (1 + 9 * np.exp(-time / 3e-3))
    signals = [slow, fast] if reverse else [fast, slow]
    expected = 3e-3 * math.log(9 / 0.1)
    assert measure.start_time(time, signals) == pytest.approx(expected, rel=0.01)


# FILES

def test_load_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(str(tmp_path / "absent.dat"), 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1\n1 nan\n2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(garbled), 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1 2\n1 2 3\n2 3 4\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(short), 2)


def test_load_point_reads_one_operating_point(tmp_path):
    (tmp_path / "op.dat").write_text(" 1.0e+00 4.0e-09 3.5e-09 3.0015e+02\n")
    assert measure.load_point(str(tmp_path / "op.dat"), 3) == pytest.approx([4e-9, 3.5e-9, 300.15])


@pytest.mark.parametrize("text", ["", "1 4e-9 3.5e-9\n", "1 4e-9 nan 300\n", "1 4e-9 4e-9 300\n2 4e-9 4e-9 300\n", "1 a b c\n"])
def test_load_point_rejects_other_records(tmp_path, text):
    (tmp_path / "op.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_point(str(tmp_path / "op.dat"), 3)


def write_ac(folder, plus=4e-9, minus=4e-9, kelvin=300.15):
    frequency = np.geomspace(10, 20e3, 400)
    np.savetxt(folder / "ac.dat", np.column_stack([frequency, resonator(frequency)]))
    np.savetxt(folder / "op.dat", [[1.0, plus, minus, kelvin]])


def test_figures_print_the_ac_figures(tmp_path, capsys):
    write_ac(tmp_path, 4.4e-9, 3.6e-9)
    assert figures.main(["ac", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cf_hz"]) == pytest.approx(2000, rel=0.01)
    assert float(printed["peak_gain_db"]) == pytest.approx(7.6, abs=0.1)
    assert float(printed["iq_ratio"]) == pytest.approx(math.sqrt(4.4 * 3.6) / 4, rel=1e-3)


def test_the_ac_figures_take_the_design_iq_at_the_run_temperature(tmp_path, capsys):
    # 3.64 nA is the design Iq at 0 C, and 91% of it at 27 C
    write_ac(tmp_path, 3.64e-9, 3.64e-9, kelvin=273.15)
    assert figures.ac(str(tmp_path))["iq_ratio"] == pytest.approx(1.0, rel=1e-3)
    write_ac(tmp_path, 3.64e-9, 3.64e-9, kelvin=300.15)
    assert figures.ac(str(tmp_path))["iq_ratio"] == pytest.approx(0.91, rel=1e-3)


@pytest.mark.parametrize("plus, minus", [(8e-12, 1.6e-14), (1.6e-14, 8e-12), (20e-9, 20e-9), (4e-9, 0.0)])
def test_the_ac_figures_fail_off_the_live_state(tmp_path, plus, minus):
    write_ac(tmp_path, plus, minus)
    with pytest.raises(measure.MeasureError):
        figures.ac(str(tmp_path))


def test_the_ac_figures_fail_without_the_operating_point(tmp_path):
    write_ac(tmp_path)
    (tmp_path / "op.dat").unlink()
    assert figures.main(["ac", "--folder", str(tmp_path)]) == 1


# FIGURES OF EACH BENCH

def write_record(path, *columns):
    np.savetxt(path, np.column_stack(columns))


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def write_step(folder, sign=1.0):
    time = np.linspace(0, 7e-3, 7001)
    drive = np.where(time >= 3e-3, 2e-3, 0.0)
    output = 4e-9 + 1e-9 * second_order_step(time - 3e-3, 0.218, sign=sign)
    write_record(folder / "step.dat", time, drive, output)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_figures_of_the_step_bench(tmp_path, capsys, sign):
    write_step(tmp_path, sign)
    assert figures.main(["step", "--folder", str(tmp_path)]) == 0
    assert printed_figures(capsys)["ring_ratio"] == pytest.approx(0.246, abs=0.005)


def write_power(folder):
    time = np.linspace(0, 2.5e-3, 2501)
    ready = np.where(time >= 0.33e-3, 1.2, 0.0)
    supply = np.full_like(time, 1.2)
    current = np.where(time >= 0.33e-3, -250e-9, -1e-6)
    write_record(folder / "power.dat", time, ready, supply, current)
    write_tone_records(folder, stop=2.5e-3)


def test_figures_of_the_power_bench_start_at_ready(tmp_path, capsys):
    write_power(tmp_path)
    assert figures.main(["power", "--folder", str(tmp_path)]) == 0
    assert printed_figures(capsys)["p_active_nw"] == pytest.approx(300.0, rel=0.01)


def write_tone(folder):
    time = np.linspace(0, 12e-3, 12001)
    envelope = 1e-9 * np.select([time < 3e-3, time < 6e-3, time < 9e-3], [4.0, 4.1, 4.3], 6.3)
    write_record(folder / "tone.dat", time, tone_segments(time), envelope)


def test_figures_of_the_tone_bench(tmp_path, capsys):
    write_tone(tmp_path)
    assert figures.main(["tone", "--folder", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["sel_db"] == pytest.approx(26.02, abs=0.01)
    assert printed["rise_cf_na"] == pytest.approx(2.0, rel=1e-3)
    assert printed["rise_4cf_na"] == pytest.approx(0.1, rel=1e-3)


STARTUP_RAILS = ("vss", "vdda", "split")


def write_startup(folder, slow_rail):
    time = np.linspace(0, 32e-3, 32001)
    for rail in STARTUP_RAILS:
        tau = 3e-3 if rail == slow_rail else 1e-3
        current = 4e-9 * (1 + 9 * np.exp(-time / tau))
        write_record(folder / f"startup_{rail}.dat", time, current, current, current)


@pytest.mark.parametrize("slow_rail", STARTUP_RAILS)
def test_figures_of_the_startup_bench_take_the_latest_case(tmp_path, capsys, slow_rail):
    write_startup(tmp_path, slow_rail)
    assert figures.main(["startup", "--folder", str(tmp_path)]) == 0
    assert printed_figures(capsys)["t_start_ms"] == pytest.approx(3 * math.log(9 / 0.1), rel=0.01)


def test_figures_of_the_startup_bench_fail_on_a_case_that_stops_early(tmp_path, capsys):
    write_startup(tmp_path, "vss")
    time = np.linspace(0, 20e-3, 20001)
    current = np.full_like(time, 4e-9)
    write_record(tmp_path / "startup_split.dat", time, current, current, current)
    assert figures.main(["startup", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


DR_SCALE = 42e-3
DR_DENSITY = 1e-6
DR_AMPLITUDES = (2e-3, 8e-3, 16e-3, 24e-3, 32e-3, 40e-3, 48e-3, 56e-3, 64e-3, 80e-3)


def write_dynamic_range(folder):
    for name in ("stage_op.dat", "noise_op.dat"):
        np.savetxt(folder / name, [[1.0, 4e-9, 4e-9, 300.15]])
    frequency = np.geomspace(10, 20e3, 161)
    write_record(folder / "gain.dat", frequency, 2 * resonator(frequency))
    noise_frequency = np.geomspace(50, 20e3, 105)
    write_record(folder / "noise.dat", noise_frequency, np.full_like(noise_frequency, DR_DENSITY))
    time = np.arange(0, 4e-3 + 1e-9, 2e-6)
    for index, amplitude in enumerate(DR_AMPLITUDES):
        phase = 2 * np.pi * 2e3 * time
        output = 1e-7 * DR_SCALE * math.tanh(amplitude / DR_SCALE) * np.sin(phase - 0.7)
        write_record(folder / f"tone{index}.dat", time, amplitude * np.sin(phase), output)
    (folder / "reference.dat").write_text(f"2000 {1e-7:.6e}\n")


def test_figures_of_the_dynamic_range_bench(tmp_path, capsys):
    write_dynamic_range(tmp_path)
    assert figures.main(["dr", "--folder", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    compression = DR_SCALE * tanh_compression_point()
    dense = np.geomspace(1e3, 4e3, 20001)
    gain_at_cf = 2 * np.max(resonator(dense))
    noise_in = DR_DENSITY * math.sqrt(9900) / gain_at_cf
    assert printed["compression_mv"] == pytest.approx(1e3 * compression, rel=0.03)
    assert printed["noise_in_uv"] == pytest.approx(1e6 * noise_in, rel=0.01)
    assert printed["dr_db"] == pytest.approx(20 * math.log10(compression / math.sqrt(2) / noise_in), abs=0.3)


def test_figures_of_the_dynamic_range_bench_fail_on_a_gap_in_the_tones(tmp_path):
    write_dynamic_range(tmp_path)
    (tmp_path / "tone4.dat").unlink()
    assert figures.main(["dr", "--folder", str(tmp_path)]) == 1


def test_figures_of_the_dynamic_range_bench_fail_on_tones_off_the_reference_frequency(tmp_path):
    write_dynamic_range(tmp_path)
    (tmp_path / "reference.dat").write_text(f"2100 {1e-7:.6e}\n")
    assert figures.main(["dr", "--folder", str(tmp_path)]) == 1


def test_figures_of_the_dynamic_range_bench_need_two_tones(tmp_path):
    write_dynamic_range(tmp_path)
    for index in range(1, len(DR_AMPLITUDES)):
        (tmp_path / f"tone{index}.dat").unlink()
    assert figures.main(["dr", "--folder", str(tmp_path)]) == 1


WRITERS = {
    "ac": (write_ac, ["ac.dat", "op.dat"]),
    "step": (write_step, ["step.dat"]),
    "power": (write_power, ["power.dat", "drive.dat", "tone1.dat"]),
    "tone": (write_tone, ["tone.dat"]),
    "startup": (lambda folder: write_startup(folder, "split"), [f"startup_{rail}.dat" for rail in STARTUP_RAILS]),
    "dr": (write_dynamic_range, ["gain.dat", "noise.dat", "tone0.dat", "reference.dat", "stage_op.dat", "noise_op.dat"]),
}
CASES = [(bench, name) for bench, (_, names) in WRITERS.items() for name in names]


@pytest.mark.parametrize("bench, name", CASES)
def test_figures_fail_on_a_missing_record(tmp_path, capsys, bench, name):
    WRITERS[bench][0](tmp_path)
    (tmp_path / name).unlink()
    assert figures.main([bench, "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench, name", CASES)
def test_figures_fail_on_a_garbled_record(tmp_path, capsys, bench, name):
    WRITERS[bench][0](tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[len(lines) // 2] = "Error: no such vector"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    assert figures.main([bench, "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# DEAD STATE

def write_dead_state(folder, stop=30e-3, slow=0):
    time = np.linspace(0, stop, 3001)
    rises = [1 - np.exp(-time / tau) for tau in (0.3e-3, 0.3e-3, 0.3e-3)]
    rises[slow] = 1 - np.exp(-time / 0.6e-3)
    write_record(folder / "dead_state.dat", time, 3.5e-9 * rises[0], 3.5e-9 * rises[1], 0.19e-9 * rises[2])


@pytest.mark.parametrize("slow", [0, 2])
def test_the_dead_state_figure_takes_the_slowest_output(tmp_path, capsys, slow):
    write_dead_state(tmp_path, slow=slow)
    assert figures.main(["dead_state", "--folder", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["t_live_ms"] == pytest.approx(0.6 * math.log(100), rel=0.02)
    assert printed["iout_p_na"] == pytest.approx(3.5, rel=1e-3)
    assert printed["ienv_na"] == pytest.approx(0.19, rel=1e-3)


def test_the_dead_state_figure_fails_on_a_short_run(tmp_path):
    write_dead_state(tmp_path, stop=20e-3)
    assert figures.main(["dead_state", "--folder", str(tmp_path)]) == 1


def test_the_dead_state_figure_fails_on_an_output_that_stays_at_zero(tmp_path):
    time = np.linspace(0, 30e-3, 3001)
    write_record(tmp_path / "dead_state.dat", time, np.full_like(time, 8e-12), np.full_like(time, 3.5e-9), np.zeros_like(time))
    assert figures.main(["dead_state", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["stage_op.dat", "noise_op.dat"])
def test_figures_of_the_dynamic_range_bench_fail_off_the_live_state(tmp_path, name):
    write_dynamic_range(tmp_path)
    np.savetxt(tmp_path / name, [[1.0, 8e-12, 8e-12, 300.15]])
    assert figures.main(["dr", "--folder", str(tmp_path)]) == 1
