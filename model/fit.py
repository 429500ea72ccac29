"""Model parameters and figures, computed from the records of the block runs, the model and the channel."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

from measure import MeasureError, window_mean  # noqa: E402

ONE_DB = 10 ** (-1 / 20)


# PRINTED VALUES

def printed_values(text, names):
    """Values that ngspice printed as 'name = number', one a line, for exactly the names asked for."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"unreadable value in {line!r}") from error
        if match.group(1) in values:
            raise MeasureError(f"{match.group(1)} printed twice")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise MeasureError("a printed value is not finite")
    return {name: values[name] for name in names}


# POLES

def fit_poles(frequency, response, poles):
    """Gain and time constants of response = gain / prod(1 + s tau), fitted over the whole record.

    The fit is linear in the coefficients of the denominator (response times denominator equals 1),
    and the time constants are the roots, longest first. A record that calls for complex poles, or
    that the fit misses by more than 10% anywhere, fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if poles not in (1, 2):
        raise MeasureError(f"{poles} poles asked for, 1 or 2 fitted")
    if len(frequency) < 2 * poles + 2 or len(response) != len(frequency):
        raise MeasureError("too few points to fit")
    if not np.all(np.isfinite(response)) or np.any(np.abs(response) == 0):
        raise MeasureError("the response has a zero or a value that is not finite")
    s = 2j * np.pi * frequency
    columns = np.stack([response * s ** power for power in range(poles + 1)], axis=1)
    scale = np.abs(columns).max(axis=0)
    matrix = np.concatenate([(columns / scale).real, (columns / scale).imag])
    target = np.concatenate([np.ones(len(s)), np.zeros(len(s))])
    coefficients = np.linalg.lstsq(matrix, target, rcond=None)[0] / scale
    if coefficients[0] <= 0:
        raise MeasureError("the fitted gain is not positive")
    gain = 1 / coefficients[0]
    if poles == 1:
        taus = [coefficients[1] / coefficients[0]]
    else:
        total, product = coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]
        discriminant = total * total - 4 * product
        if discriminant < 0:
            raise MeasureError("the response calls for complex poles")
        root = math.sqrt(discriminant)
        taus = [(total + root) / 2, (total - root) / 2]
    if min(taus) <= 0:
        raise MeasureError(f"a fitted time constant is not positive ({taus})")
    fitted = gain / np.prod([1 + s * tau for tau in taus], axis=0)
    error = float(np.max(np.abs(fitted / response - 1)))
    if error > 0.1:
        raise MeasureError(f"the {poles}-pole fit misses the response by {100 * error:.1f}%")
    return gain, taus, error


# STEP

def step_time_constant(time, value, step_time, taus=np.geomspace(1e-6, 1e-1, 2001)):
    """Time constant, initial and final value of a first-order rise after step_time.

    For each trial time constant the record after the step is fitted with final + a exp(-t/tau),
    linear in final and a, and the time constant with the least squared error is taken.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time > step_time
    if np.count_nonzero(after) < 10 or np.count_nonzero(time < step_time) < 2:
        raise MeasureError("the record does not cover the step")
    t, y = time[after] - step_time, value[after]
    best = None
    for tau in taus:
        matrix = np.stack([np.ones_like(t), np.exp(-t / tau)], axis=1)
        solution, residual, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        error = float(residual[0]) if len(residual) else float(np.sum((matrix @ solution - y) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, solution)
    _, tau, (final, amplitude) = best
    if tau in (taus[0], taus[-1]):
        raise MeasureError("the time constant lies at the edge of the trial range")
    if t[-1] < 3 * tau:
        raise MeasureError(f"the record ends {t[-1]:.3g} s after the step, under 3 time constants of {tau:.3g} s")
    initial = window_mean(time, value, time[0], step_time)
    return tau, initial, final


# TRANSCONDUCTOR

def transconductance(voltage, current):
    """Slope at zero and the tanh scale whose 1 dB compression matches that of the transfer.

    The transfer is read as J(v) = gm vlin tanh(v / vlin): the chord (J(v) - J(-v)) / (2 v gm) falls
    1 dB at v = 0.6125 vlin.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(voltage) < 5 or np.any(np.diff(voltage) <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("the transfer record is not a rising sweep of finite values")
    if voltage[0] >= 0 or voltage[-1] <= 0:
        raise MeasureError("the sweep does not span zero")
    step = float(np.min(np.diff(voltage)))
    gm = (np.interp(step, voltage, current) - np.interp(-step, voltage, current)) / (2 * step)
    if gm <= 0:
        raise MeasureError("the transconductance is not positive")
    levels = np.arange(step, min(-voltage[0], voltage[-1]), step / 4)
    chord = (np.interp(levels, voltage, current) - np.interp(-levels, voltage, current)) / (2 * levels * gm)
    beyond = np.nonzero(chord < ONE_DB)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise MeasureError("the transfer does not compress by 1 dB within the sweep")
    upper = int(beyond[0])
    fraction = (chord[upper - 1] - ONE_DB) / (chord[upper - 1] - chord[upper])
    compression = levels[upper - 1] + fraction * (levels[upper] - levels[upper - 1])
    return gm, compression / tanh_compression()


def tanh_compression():
    """u at which tanh(u) / u falls to 1 dB below 1."""
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > ONE_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ENVELOPE

def envelope_tap(pedestal, final, line_step):
    """Difference of the envelope's rebuilt pair over the line difference that produced it.

    The smoother carries twice the larger half, so the rebuilt pair rests at pedestal / 2 and its
    larger half ends at final / 2; the pair's product holds, so the difference is e+ - e_rest^2 / e+.
    """
    if pedestal <= 0 or final <= pedestal or line_step <= 0:
        raise MeasureError(f"envelope step of {pedestal} to {final} for a line step of {line_step}")
    larger, rest = final / 2, pedestal / 2
    return (larger - rest * rest / larger) / line_step


# POWER STATES

PRECHARGE_WINDOW = (100e-6, 160e-6)
SETTLE_WINDOW = (165e-6, 190e-6)
READY_SPAN = 0.5e-3


def state_currents(time, supply):
    """Mean supply current in precharge, in the settling period after it, and at rest."""
    return {
        "i_precharge": window_mean(time, supply, *PRECHARGE_WINDOW),
        "i_settle": window_mean(time, supply, *SETTLE_WINDOW),
        "i_ready": window_mean(time, supply, time[-1] - READY_SPAN, time[-1]),
    }


# MODEL RESPONSE

def model_response(text, tones):
    """Frequencies and gains that the model's response bench printed, DC first, then rising frequency."""
    rows = []
    for line in text.splitlines():
        if line.startswith("response "):
            words = line.split()
            try:
                rows.append((float(words[1]), float(words[2])))
            except (IndexError, ValueError) as error:
                raise MeasureError(f"unreadable line {line!r}") from error
    if len(rows) != tones + 1:
        raise MeasureError(f"expected {tones + 1} responses, read {len(rows)}")
    rows.sort()
    frequency = np.array([row[0] for row in rows])
    gain = np.array([row[1] for row in rows])
    if frequency[0] != 0 or np.any(frequency[1:] <= 0) or np.any(np.diff(frequency[1:]) <= 0):
        raise MeasureError("the responses need one DC line and distinct tone frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("a response is not positive")
    return frequency[1:], gain[1:], float(gain[0])


def model_levels(text, levels):
    """Input amplitude, output amplitude, mean envelope and mean supply current of each level line."""
    rows = []
    for line in text.splitlines():
        if line.startswith("level "):
            try:
                rows.append(tuple(float(word) for word in line.split()[1:5]))
            except ValueError as error:
                raise MeasureError(f"unreadable line {line!r}") from error
            if len(rows[-1]) != 4:
                raise MeasureError(f"unreadable line {line!r}")
    if len(rows) != levels:
        raise MeasureError(f"expected {levels} levels, read {len(rows)}")
    rows.sort()
    columns = [np.array(column) for column in zip(*rows)]
    if not all(np.all(np.isfinite(column)) for column in columns) or np.any(columns[0] <= 0):
        raise MeasureError("a level line holds a value that is not finite, or no input")
    return columns


def cf_error_pct(model_cf, channel_cf):
    """Distance of the model's CF from the channel's, in percent of the channel's."""
    if not (model_cf > 0 and channel_cf > 0):
        raise MeasureError(f"CF of {model_cf} and {channel_cf} Hz")
    return 100 * abs(model_cf - channel_cf) / channel_cf
