"""Print the figures of one channel bench from the files that its deck wrote."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

import measure


def ac(folder):
    frequency, response = measure.load(os.path.join(folder, "ac.dat"), 2)
    cf, peak = measure.centre_frequency(frequency, response)
    ratio = live_ratio(os.path.join(folder, "op.dat"))
    return {"cf_hz": cf, "peak_gain_db": peak, "iq_ratio": ratio}


def step(folder):
    time, drive, output = measure.load(os.path.join(folder, "step.dat"), 3)
    step_time = measure.crossing_time(time, np.abs(drive), 0.5 * np.max(np.abs(drive)), time[0] - 1)
    return {"ring_ratio": measure.ring_ratio(time, output, step_time)}


def wake(folder):
    time, enable, ready, supply, envelope, current, reference = measure.load(os.path.join(folder, "wake.dat"), 7)
    quiet_time, quiet = measure.load(os.path.join(folder, "wake_quiet.dat"), 2)
    rail = np.max(supply)
    enable_time = measure.crossing_time(time, enable, 0.5 * rail, time[0] - 1)
    ready_time = measure.crossing_time(time, ready, 0.5 * rail, enable_time)
    settle, rise, pedestal = measure.envelope_rise(time, envelope, quiet_time, quiet, enable_time)
    # Both edges of PRECHARGE reach ienv; it is valid once ready is high (datasheet, Power states).
    edge_low, edge_high, edge_time = measure.window_extremes(time, envelope, enable_time, ready_time)
    state = powerdown_state(os.path.join(folder, "wake_state.ic"), rail)
    for side in ("lowest", "highest"):
        name, value = state[side]
        print(f"power-down state: {side} node {name} at {value:.6g} V", file=sys.stderr)
    return {
        "pd_node_min_v": state["lowest"][1],
        "pd_node_max_v": state["highest"][1],
        "t_ready_us": 1e6 * (ready_time - enable_time),
        "t_env_ms": 1e3 * settle,
        "env_rise_ratio": rise / pedestal,
        "env_rise_na": 1e9 * rise,
        "env_pedestal_na": 1e9 * pedestal,
        "ienv_before_ready_max_na": 1e9 * edge_high,
        "ienv_before_ready_min_na": 1e9 * edge_low,
        "ienv_max_lead_us": 1e6 * (ready_time - edge_time),
        "i_pd_ref_on_na": -1e9 * measure.window_mean(time, current, enable_time - 100e-6, enable_time - 10e-6),
        "iref_off_v": measure.window_mean(time, reference, enable_time - 100e-6, enable_time - 10e-6),
        **tone_against_compression(folder, WAKE_TONE_DB),
    }


RAIL_TOLERANCE_V = 0.01


def powerdown_state(path, rail, tolerance=RAIL_TOLERANCE_V):
    """Lowest and highest node of the power-down state as (name, volts), which must lie between the rails.

    The record is the `.ic v(node) = value` file that wrnodev writes, one line a node.
    """
    try:
        lines = [line for line in open(path).read().splitlines() if line.strip() and not line.startswith("*")]
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    nodes = {}
    for line in lines:
        match = re.fullmatch(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line.strip())
        if not match:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
        if match.group(1) in nodes:
            raise measure.MeasureError(f"{path}: node {match.group(1)} given twice")
        try:
            nodes[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise measure.MeasureError(f"{path}: {error}") from error
    if len(nodes) < 2:
        raise measure.MeasureError(f"{path}: expected the voltages of the power-down state, got {len(nodes)}")
    excursion = measure.rail_excursion(list(nodes.values()), 0.0, rail)
    lowest = min(nodes, key=nodes.get)
    highest = max(nodes, key=nodes.get)
    if excursion > tolerance:
        worst = lowest if -nodes[lowest] >= nodes[highest] - rail else highest
        raise measure.MeasureError(
            f"node {worst} of the power-down state lies {excursion:.3g} V outside the rails, at {nodes[worst]:.4g} V")
    return {"lowest": (lowest, nodes[lowest]), "highest": (highest, nodes[highest])}


def tone(folder):
    time, marker, envelope = measure.load(os.path.join(folder, "tone.dat"), 3)
    off, centre = measure.segment_rises(time, envelope, marker, pairs=((0, 1), (2, 3)))
    return {"sel_db": measure.selectivity_db(centre, off), "rise_cf_na": 1e9 * centre, "rise_4cf_na": 1e9 * off}


def power(folder):
    time, ready, supply, current = measure.load(os.path.join(folder, "power.dat"), 4)
    start = measure.crossing_time(time, ready, 0.5 * np.max(supply), time[0] - 1)
    watts = measure.window_mean(time, -supply * current, start, start + 2e-3)
    return {"p_active_nw": 1e9 * watts, **tone_against_compression(folder, WAKE_TONE_DB)}


def powerdown(folder):
    time, enable, supply, current, logic, reference_on, reference = measure.load(os.path.join(folder, "pd.dat"), 7)
    off = measure.crossing_time(time, enable, 0.5 * np.max(supply), time[0] - 1, rising=False)
    back_on = measure.crossing_time(time, reference_on, 0.5, off)
    return {
        "i_pd_na": -1e9 * measure.window_mean(time, current, off + 1e-3, off + 2e-3),
        "i_pd_seq_na": -1e9 * measure.window_mean(time, logic, off + 1e-3, off + 2e-3),
        "iref_pd_v": measure.window_mean(time, reference, off + 1e-3, off + 2e-3),
        "i_pd_ref_on_na": -1e9 * measure.window_mean(time, current, back_on + 0.5e-3, back_on + 1e-3),
        "iref_pd_ref_on_v": measure.window_mean(time, reference, back_on + 0.5e-3, back_on + 1e-3),
        **tone_against_compression(folder, WAKE_TONE_DB),
    }


# The design Iq at the outputs is Iq2 = 8 Iu with Iu = Iref / 20, and the bench reference is PTAT,
# 10 nA at 300.15 K. Offset and spread are taken against this value at the run's temperature, never
# against a sample's own current, which would hide a spread of Iq.
REFERENCE_A = 10e-9
REFERENCE_KELVIN = 300.15
IQ_OVER_REFERENCE = 8 / 20


def design_iq(kelvin):
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise measure.MeasureError(f"temperature of {kelvin} K")
    return IQ_OVER_REFERENCE * REFERENCE_A * kelvin / REFERENCE_KELVIN


def quiescent(path):
    """Output currents of an operating point record (iout_p, iout_n, kelvin) and the design Iq."""
    plus, minus, kelvin = measure.load_point(path, 3)
    if plus <= 0 or minus <= 0:
        raise measure.MeasureError("an output current is not positive")
    return plus, minus, design_iq(kelvin)


# An operating point whose outputs sit a factor of 4 or more from the design Iq is not the live
# state: the state with no current in the core has picoamps there.
LIVE_LIMIT = 4.0


def live_ratio(path):
    """Geometric mean of the output currents over the design Iq, which must be the live state's."""
    plus, minus, iq = quiescent(path)
    ratio = float(np.sqrt(plus * minus) / iq)
    if not 1 / LIVE_LIMIT < ratio < LIVE_LIMIT:
        raise measure.MeasureError(f"the operating point is not the live state (outputs at {ratio:.3g} of the design Iq)")
    return ratio


def offset(folder):
    time, positive, negative, kelvin = measure.load(os.path.join(folder, "offset.dat"), 4)
    start = time[-1] - 1e-3
    plus = measure.window_mean(time, positive, start, time[-1])
    minus = measure.window_mean(time, negative, start, time[-1])
    if plus <= 0 or minus <= 0:
        raise measure.MeasureError("an output current is not positive")
    iq = design_iq(float(np.mean(kelvin)))
    ratio = np.sqrt(plus * minus) / iq
    if not 1 / LIVE_LIMIT < ratio < LIVE_LIMIT:
        raise measure.MeasureError(f"the outputs are not in the live state ({ratio:.3g} of the design Iq)")
    return {"offset_pct": 100 * (plus - minus) / iq, "iq_ratio": ratio, "iq_log": float(np.log(ratio))}


STARTUP_STOP = 32e-3


def startup(folder):
    latest = 0.0
    for rail in ("vss", "vdda", "split"):
        time, *signals = measure.load(os.path.join(folder, f"startup_{rail}.dat"), 4)
        if time[-1] < STARTUP_STOP * (1 - 1e-6):
            raise measure.MeasureError(f"the {rail} case stops at {time[-1]:g} s, before {STARTUP_STOP:g} s")
        latest = max(latest, measure.start_time(time, signals))
    return {"t_start_ms": 1e3 * latest}


DEAD_STATE_STOP = 30e-3


def dead_state(folder):
    time, plus, minus, envelope = measure.load(os.path.join(folder, "dead_state.dat"), 4)
    if time[-1] < DEAD_STATE_STOP * (1 - 1e-6):
        raise measure.MeasureError(f"the run stops at {time[-1]:g} s, before {DEAD_STATE_STOP:g} s")
    final = [measure.window_mean(time, value, time[-1] - 1e-3, time[-1]) for value in (plus, minus, envelope)]
    return {
        "t_live_ms": 1e3 * measure.start_time(time, [plus, minus, envelope], tolerance=0.01),
        "iout_p_na": 1e9 * final[0],
        "iout_n_na": 1e9 * final[1],
        "ienv_na": 1e9 * final[2],
    }


COMPRESSION_PERIODS = 2


def reference_gain(path):
    """Frequency and small-signal gain at CF, the one row of a reference.dat."""
    try:
        row = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if row.shape != (1, 2) or not np.all(np.isfinite(row)) or np.any(row <= 0):
        raise measure.MeasureError(f"{path}: expected one row of a frequency and a gain, both positive")
    return float(row[0, 0]), float(row[0, 1])


def tone_records(folder):
    """Drive and output amplitudes of the tone records tone0.dat, tone1.dat, ... at CF.

    Each amplitude is taken over the last COMPRESSION_PERIODS periods of its record. Returns the
    amplitudes, the outputs, and the frequency and small-signal gain of reference.dat.
    """
    centre, small_signal_gain = reference_gain(os.path.join(folder, "reference.dat"))
    amplitudes, outputs, frequencies = [], [], []
    index = 0
    while os.path.exists(os.path.join(folder, f"tone{index}.dat")):
        time, drive, output = measure.load(os.path.join(folder, f"tone{index}.dat"), 3)
        tone_hz = measure.tone_frequency(time, drive)
        amplitudes.append(measure.tone_amplitude(time, drive, tone_hz, COMPRESSION_PERIODS))
        outputs.append(measure.tone_amplitude(time, output, tone_hz, COMPRESSION_PERIODS))
        frequencies.append(tone_hz)
        index += 1
    if index < 2:
        raise measure.MeasureError(f"found {index} tone records, need 2 or more")
    if len(glob.glob(os.path.join(folder, "tone[0-9]*.dat"))) != index:
        raise measure.MeasureError(f"the tone records after tone{index}.dat are not numbered in sequence")
    if np.ptp(frequencies) > 1e-3 * np.mean(frequencies):
        raise measure.MeasureError("the tone records are not all at one frequency")
    if abs(np.mean(frequencies) - centre) > 1e-3 * centre:
        raise measure.MeasureError("the tones are not at the frequency of the small-signal gain")
    return np.array(amplitudes), np.array(outputs), centre, small_signal_gain


def compression(folder):
    """1 dB compression point of the tone records against the small-signal gain, and their frequency."""
    amplitudes, outputs, centre, small_signal_gain = tone_records(folder)
    return measure.compression_point(amplitudes, outputs, small_signal_gain), centre


def output_noise(folder):
    """Output noise from 100 Hz to 10 kHz (noise.dat) and the ac gain at CF (gain.dat)."""
    frequency, density = measure.load(os.path.join(folder, "noise.dat"), 2)
    gain_frequency, gain = measure.load(os.path.join(folder, "gain.dat"), 2)
    cf, _ = measure.centre_frequency(gain_frequency, gain)
    gain_at_cf = float(np.interp(np.log(cf), np.log(gain_frequency), gain))
    return measure.integrated_noise(frequency, density, 100.0, 10e3), gain_at_cf


def dynamic_range(folder):
    for name in ("stage_op.dat", "noise_op.dat"):
        live_ratio(os.path.join(folder, name))
    noise, gain_at_cf = output_noise(folder)
    peak, _ = compression(folder)
    return {
        "dr_db": measure.dynamic_range_db(peak, noise, gain_at_cf),
        "compression_mv": 1e3 * peak,
        "noise_in_uv": 1e6 * noise / gain_at_cf,
    }


# The wake, power and power-down benches take their tone 20 dB below the compression that their
# own run finds.
WAKE_TONE_DB = 20.0
TONE_TOLERANCE_DB = 0.2


def tone_against_compression(folder, below_db):
    """Compression of the run and the amplitude of its test tone in drive.dat, in mV.

    The tone is taken over the last periods of the record at the frequency of the compression
    tones, and must lie below_db under the compression point within TONE_TOLERANCE_DB.
    """
    peak, tone_hz = compression(folder)
    time, drive = measure.load(os.path.join(folder, "drive.dat"), 2)
    tone = measure.tone_amplitude(time, drive, tone_hz)
    if tone <= 0:
        raise measure.MeasureError("the test tone is missing from drive.dat")
    below = 20 * math.log10(peak / tone)
    if abs(below - below_db) > TONE_TOLERANCE_DB:
        raise measure.MeasureError(f"the test tone lies {below:.2f} dB below the compression point, not {below_db:g}")
    return {"compression_mv": 1e3 * peak, "tone_mv": 1e3 * tone}


# COMMON-MODE LOOPS
# columns of both loops records after the time, and for each loop the nodes on which it is judged,
# the time of its step and the window after it
LOOP_NODES = ["gin_p", "gin_n", "s1_p", "s1_n", "sg1_p", "sg1_n", "s2_p", "s2_n", "sg2_p", "sg2_n",
              "e_p", "e_n", "top", "vbn"]
LOOPS = {
    "gm": (["gin_p", "gin_n"], 5e-6, 40e-6),
    "lpf1": (["s1_p", "s1_n", "sg1_p", "sg1_n"], 50e-6, 30e-6),
    "lpf2": (["s2_p", "s2_n", "sg2_p", "sg2_n"], 85e-6, 30e-6),
    "env": (["e_p", "e_n"], 120e-6, 60e-6),
    "bias": (["top", "vbn"], 185e-6, 30e-6),
}
LOOP_STATES = ("rest", "tone")


def largest(values):
    """The node with the largest value of a {node: value} mapping, and that value."""
    if not values:
        raise measure.MeasureError("no node to judge")
    node = max(sorted(values), key=lambda name: values[name])
    return node, values[node]


def loops(folder):
    figures = {}
    columns = 1 + len(LOOP_NODES)
    for state in LOOP_STATES:
        reference_time, *reference = measure.load(os.path.join(folder, f"loops_{state}_none.dat"), columns)
        time, *values = measure.load(os.path.join(folder, f"loops_{state}_steps.dat"), columns)
        for loop, (nodes, step_time, length) in LOOPS.items():
            window = time <= step_time + length
            if time[-1] < step_time + length:
                raise measure.MeasureError(f"the {state} record ends at {time[-1]:g} s, before the {loop} window")
            ratios = {}
            for node in nodes:
                index = LOOP_NODES.index(node)
                response = measure.step_difference(time, values[index], reference_time, reference[index])
                ratios[node] = measure.loop_ring_ratio(time[window], response[window], step_time)
            node, ratio = largest(ratios)
            print(f"loops: {loop} {state} rings most on {node} ({ratio:.3g})", file=sys.stderr)
            figures[f"ring_{loop}_{state}"] = ratio
    return figures


# OVERLOAD
OVERLOAD_NODES = ["gin_p", "gin_n", "s1_p", "s1_n", "s2_p", "s2_n", "vq1", "vq2", "e_p", "e_n"]
OVERLOAD_REST = 1e-3                            # end of the quiet record over which ienv rests


def overload(folder):
    time, drive, envelope, *nodes = measure.load(os.path.join(folder, "overload.dat"), 3 + len(OVERLOAD_NODES))
    quiet_time, quiet = measure.load(os.path.join(folder, "overload_quiet.dat"), 2)
    loud = np.nonzero(np.abs(drive) >= 0.01 * np.max(np.abs(drive)))[0]
    if len(loud) == 0 or np.max(np.abs(drive)) <= 0:
        raise measure.MeasureError("the record holds no tone")
    tone_on, tone_off = time[loud[0]], time[loud[-1]]
    if quiet_time[0] > time[0] or quiet_time[-1] < time[-1]:
        raise measure.MeasureError("the quiet record does not cover the record with the tone")
    rest = np.interp(time, quiet_time, quiet)
    swings = {name: measure.fastest_swing(time, value) for name, value in zip(OVERLOAD_NODES, nodes)}
    node, fastest = largest(swings)
    print(f"overload: fastest swing on {node}, {fastest:.4g} Hz", file=sys.stderr)
    return {
        "swing_khz": 1e-3 * fastest,
        "recovery_ms": 1e3 * measure.recovery_time(time, envelope, tone_off, rest),
        "tone_ms": 1e3 * (tone_off - tone_on),
        "ienv_rest_na": 1e9 * measure.window_mean(quiet_time, quiet, quiet_time[-1] - OVERLOAD_REST, quiet_time[-1]),
    }


BENCHES = {
    "ac": ac,
    "dr": dynamic_range,
    "offset": offset,
    "power": power,
    "pd": powerdown,
    "wake": wake,
    "tone": tone,
    "step": step,
    "startup": startup,
    "dead_state": dead_state,
    "loops": loops,
    "overload": overload,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments.folder)
    except measure.MeasureError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
