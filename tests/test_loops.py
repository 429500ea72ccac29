import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import figures  # noqa: E402
import measure  # noqa: E402

LOOP_HZ = 100e3
STEP_AT = 10e-6


def second_order_step(time, zeta, frequency=LOOP_HZ, sign=1.0):
    omega = 2 * np.pi * frequency
    damped = omega * math.sqrt(1 - zeta**2) if zeta < 1 else 0.0
    envelope = np.exp(-zeta * omega * time)
    if zeta < 1:
        shape = np.cos(damped * time) + zeta * omega / damped * np.sin(damped * time)
    else:
        shape = 1 + omega * time
    return sign * np.where(time >= 0, 1 - envelope * shape, 0.0)


def overshoot_ratio(zeta):
    return math.exp(-2 * math.pi * zeta / math.sqrt(1 - zeta**2))


def write_record(path, *columns):
    np.savetxt(path, np.column_stack(columns))


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# RING RATIO OF A LOOP

@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("zeta", [0.1, 0.218])
def test_ring_ratio_of_an_analytic_step(sign, zeta):
    time = np.linspace(0, 200e-6, 20001)
    response = 0.7 + 2e-3 * second_order_step(time - STEP_AT, zeta, sign=sign)
    ratio = measure.loop_ring_ratio(time, response, STEP_AT)
    assert ratio == pytest.approx(overshoot_ratio(zeta), abs=0.01)


def test_ring_ratio_of_a_damped_step_is_zero():
    time = np.linspace(0, 200e-6, 20001)
    response = 1e-3 * second_order_step(time - STEP_AT, 1.0)
    assert measure.loop_ring_ratio(time, response, STEP_AT) == 0.0


def test_ring_ratio_ignores_solver_noise_after_a_damped_step():
    time = np.linspace(0, 200e-6, 20001)
    noise = 5e-6 * np.sin(2 * np.pi * 700e3 * time)
    response = 1e-3 * second_order_step(time - STEP_AT, 1.0) + noise
    assert measure.loop_ring_ratio(time, response, STEP_AT) == 0.0


def test_ring_ratio_fails_when_the_step_does_not_reach_the_node():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.loop_ring_ratio(time, np.full_like(time, 0.9), STEP_AT)


def test_step_difference_removes_a_tone_on_another_time_grid():
    time = np.linspace(0, 200e-6, 20001)
    reference_time = np.linspace(0, 200e-6, 7001)
    tone = lambda t: 0.1 * np.sin(2 * np.pi * 2e3 * t)
    value = tone(time) + 2e-3 * second_order_step(time - STEP_AT, 0.218)
    response = measure.step_difference(time, value, reference_time, tone(reference_time))
    assert measure.loop_ring_ratio(time, response, STEP_AT) == pytest.approx(overshoot_ratio(0.218), abs=0.01)


def test_step_difference_needs_a_reference_that_covers_the_record():
    time = np.linspace(0, 200e-6, 201)
    with pytest.raises(measure.MeasureError):
        measure.step_difference(time, time, time[:100], time[:100])


@pytest.mark.parametrize("first, second", [(0.2, 0.45), (0.45, 0.2)])
def test_largest_picks_the_larger_in_either_order(first, second):
    assert figures.largest({"a": first, "b": second}) == (("a", first) if first > second else ("b", second))


# LOOPS BENCH

def write_loops(folder, ringing=None):
    """Both records of each state: a drift common to both (a tone under it), and in the steps record
    each loop's nodes stepping at its own time with zeta 0.218, or 0.1 for the loop named in ringing."""
    time = np.linspace(0, 215e-6, 21501)
    for state in figures.LOOP_STATES:
        drift = 1e-3 * np.sin(2 * np.pi * 2e3 * time) if state == "tone" else 1e-5 * time / time[-1]
        base = [0.5 + 0.02 * index + drift for index in range(len(figures.LOOP_NODES))]
        write_record(folder / f"loops_{state}_none.dat", time, *base)
        columns = [value.copy() for value in base]
        for loop, (nodes, step_time, _) in figures.LOOPS.items():
            zeta = 0.1 if loop == ringing else 0.218
            for node in nodes:
                sign = -1.0 if node.endswith("_n") else 1.0
                columns[figures.LOOP_NODES.index(node)] += 1e-3 * second_order_step(time - step_time, zeta, 300e3, sign)
        write_record(folder / f"loops_{state}_steps.dat", time, *columns)


@pytest.mark.parametrize("ringing", ["lpf2", "bias"])
def test_figures_of_the_loops_bench(tmp_path, capsys, ringing):
    write_loops(tmp_path, ringing=ringing)
    assert figures.main(["loops", "--folder", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert sorted(printed) == sorted(f"ring_{loop}_{state}" for loop in figures.LOOPS for state in figures.LOOP_STATES)
    for name, value in printed.items():
        expected = overshoot_ratio(0.1 if name.startswith(f"ring_{ringing}_") else 0.218)
        assert value == pytest.approx(expected, abs=0.01), name


@pytest.mark.parametrize("name", ["loops_rest_none.dat", "loops_tone_steps.dat"])
def test_figures_of_the_loops_bench_fail_on_a_missing_record(tmp_path, capsys, name):
    write_loops(tmp_path)
    (tmp_path / name).unlink()
    assert figures.main(["loops", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_figures_of_the_loops_bench_fail_on_a_garbled_record(tmp_path, capsys):
    write_loops(tmp_path)
    path = tmp_path / "loops_rest_steps.dat"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "Error: no such vector"
    path.write_text("\n".join(lines) + "\n")
    assert figures.main(["loops", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_figures_of_the_loops_bench_fail_when_the_steps_are_missing(tmp_path, capsys):
    write_loops(tmp_path)
    reference = np.loadtxt(tmp_path / "loops_rest_none.dat")
    np.savetxt(tmp_path / "loops_rest_steps.dat", reference)
    assert figures.main(["loops", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_figures_of_the_loops_bench_fail_on_a_short_record(tmp_path, capsys):
    write_loops(tmp_path)
    for name in ("loops_tone_none.dat", "loops_tone_steps.dat"):
        data = np.loadtxt(tmp_path / name)
        np.savetxt(tmp_path / name, data[data[:, 0] < 200e-6])
    assert figures.main(["loops", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# OVERLOAD

def test_fastest_swing_of_a_tone_and_of_a_burst():
    time = np.linspace(0, 4e-3, 80001)
    tone = 0.2 * np.sin(2 * np.pi * 2e3 * time)
    assert measure.fastest_swing(time, tone) == pytest.approx(2e3, rel=0.1)
    burst = np.where((time > 1e-3) & (time < 1.3e-3), 0.05 * np.sin(2 * np.pi * 100e3 * time), 0.0)
    assert measure.fastest_swing(time, tone + burst) == pytest.approx(100e3, rel=0.1)


def test_fastest_swing_ignores_ripple_below_the_hysteresis():
    time = np.linspace(0, 1e-3, 20001)
    ripple = 1e-3 * np.sin(2 * np.pi * 100e3 * time)
    assert measure.fastest_swing(time, 0.9 + ripple) == 0.0


@pytest.mark.parametrize("start, expected", [(3.0, 0.5e-3 * math.log(2 / (10 ** 0.05 - 1))),
                                             (0.2, 0.5e-3 * math.log(0.8 / (1 - 10 ** -0.05)))])
def test_recovery_time_from_above_and_from_below(start, expected):
    time = np.linspace(0, 8e-3, 8001)
    rest = 2e-9
    value = np.where(time < 1e-3, rest * start, rest * (1 + (start - 1) * np.exp(-(time - 1e-3) / 0.5e-3)))
    assert measure.recovery_time(time, value, 1e-3, rest) == pytest.approx(expected, rel=0.01)


def test_recovery_time_fails_when_the_value_never_returns():
    time = np.linspace(0, 8e-3, 8001)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, np.full_like(time, 4e-9), 1e-3, 2e-9)


def write_overload(folder, burst=False):
    time = np.linspace(0, 10e-3, 100001)
    on, off, rest = 0.2e-3, 5.2e-3, 1e-9
    loud = (time >= on) & (time < off)
    drive = np.where(loud, 0.3 * np.sin(2 * np.pi * 2e3 * (time - on)), 0.0)
    quiet = rest * (1 - 0.5 * np.exp(-time / 1e-3))
    envelope = np.where(loud, 5 * rest, quiet + np.where(time >= off, 4 * rest * np.exp(-(time - off) / 0.4e-3), 0.0))
    nodes = []
    for index in range(len(figures.OVERLOAD_NODES)):
        node = 0.9 + 0.1 * np.where(loud, np.sin(2 * np.pi * 2e3 * (time - on)), 0.0)
        if burst and index == 5:
            node = node + np.where((time > 3e-3) & (time < 3.5e-3), 0.05 * np.sin(2 * np.pi * 110e3 * time), 0.0)
        nodes.append(node)
    write_record(folder / "overload.dat", time, drive, envelope, *nodes)
    quiet_time = time[::50]
    write_record(folder / "overload_quiet.dat", quiet_time, quiet[::50])
    # the excess over the quiet record falls to 10^(1/20) - 1 of it, which itself still rises
    excess = lambda t: 4 * rest * np.exp(-t / 0.4e-3) - (10 ** 0.05 - 1) * rest * (1 - 0.5 * np.exp(-(t + off) / 1e-3))
    grid = np.linspace(0, 5e-3, 500001)
    return float(grid[np.nonzero(excess(grid) <= 0)[0][0]])


@pytest.mark.parametrize("burst", [False, True])
def test_figures_of_the_overload_run(tmp_path, capsys, burst):
    recovery = write_overload(tmp_path, burst)
    assert figures.main(["overload", "--folder", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["recovery_ms"] == pytest.approx(1e3 * recovery, rel=0.01)
    assert printed["tone_ms"] == pytest.approx(5.0, abs=0.01)
    assert printed["ienv_rest_na"] == pytest.approx(1.0, rel=0.01)
    assert printed["swing_khz"] == pytest.approx(110.0 if burst else 2.0, rel=0.1)


@pytest.mark.parametrize("name", ["overload.dat", "overload_quiet.dat"])
def test_figures_of_the_overload_run_fail_on_a_missing_record(tmp_path, capsys, name):
    write_overload(tmp_path)
    (tmp_path / name).unlink()
    assert figures.main(["overload", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_figures_of_the_overload_run_fail_when_ienv_never_returns(tmp_path, capsys):
    write_overload(tmp_path)
    quiet = np.loadtxt(tmp_path / "overload_quiet.dat")
    quiet[:, 1] *= 0.5
    np.savetxt(tmp_path / "overload_quiet.dat", quiet)
    assert figures.main(["overload", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_recovery_time_against_a_rising_rest():
    time = np.linspace(0, 4e-3, 40001)
    rest = 1e-9 * (1 + time / 4e-3)
    value = rest * (1 + 3 * np.exp(-time / 0.5e-3))
    expected = 0.5e-3 * math.log(3 / (10 ** 0.05 - 1))
    assert measure.recovery_time(time, value, 0.0, rest) == pytest.approx(expected, rel=0.01)
