"""Figures of the channel benches, computed from the waveforms that the decks write."""

import math

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the figure it was asked for."""


def load(path, columns):
    """Read a wrdata file (one shared scale, then one column per vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 3:
        raise MeasureError(f"{path}: expected {columns} columns and 3 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale does not increase")
    return [data[:, index] for index in range(columns)]


def load_point(path, values):
    """Read the one-row wrdata file of an operating point (its scale, then one value per vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape != (1, values + 1):
        raise MeasureError(f"{path}: expected one row of {values + 1} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return [float(value) for value in data[0, 1:]]


def check_window(time, start, stop):
    """Fail unless [start, stop] is a window of positive length inside the record."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start}..{stop} lies outside the record {time[0]}..{time[-1]}")


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    check_window(time, start, stop)
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def window_extremes(time, value, start, stop):
    """Lowest and highest value in [start, stop), and the time of the highest.

    Read from the record's own points, not an interpolated grid, so that a spike of a few
    nanoseconds keeps its height.
    """
    time = np.asarray(time)
    value = np.asarray(value)
    check_window(time, start, stop)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start}..{stop} holds fewer than two points of the record")
    index = np.flatnonzero(inside)
    highest = index[np.argmax(value[index])]
    return float(np.min(value[index])), float(value[highest]), float(time[highest])


# AC

def centre_frequency(frequency, magnitude):
    """Frequency of the peak (parabola in log f) and the peak over the lowest frequency in dB."""
    if np.any(magnitude <= 0):
        raise MeasureError("the response has a zero or negative magnitude")
    level = 20 * np.log10(magnitude)
    peak = int(np.argmax(level))
    if peak == 0 or peak == len(level) - 1:
        raise MeasureError("the response peaks at the edge of the sweep")
    x = np.log10(frequency[peak - 1:peak + 2])
    y = level[peak - 1:peak + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        raise MeasureError("the peak is not a maximum")
    vertex = -b / (2 * a)
    peak_level = c - b * b / (4 * a)
    return 10 ** vertex, peak_level - level[0]


# STEP

def ring_ratio(time, value, step_time, final_window=1e-3):
    """Second peak above the final value over the first, after a step at step_time.

    The final value is the mean of the last final_window of the record. A peak is the maximum
    of the response between an upward and the next downward crossing of the final value, so the
    figure is the same for either step polarity once the record is signed by the step direction.
    """
    final = window_mean(time, value, time[-1] - final_window, time[-1])
    after = time >= step_time
    t, y = time[after], value[after]
    initial = y[0]
    if abs(final - initial) <= 0:
        raise MeasureError("the step does not move the output")
    excess = (y - final) * np.sign(final - initial)
    above = excess > 0
    peaks = []
    index = 0
    while index < len(excess):
        if above[index]:
            stop = index
            while stop < len(excess) and above[stop]:
                stop += 1
            if stop == len(excess):
                break
            peaks.append(float(np.max(excess[index:stop])))
            index = stop
        else:
            index += 1
    if len(peaks) < 2:
        raise MeasureError(f"found {len(peaks)} complete peak(s) above the final value, need 2")
    return peaks[1] / peaks[0]


# SETTLING AND EDGES

def crossing_time(time, value, level, after, rising=True):
    """First time after 'after' at which value crosses level in the given direction."""
    sign = 1 if rising else -1
    y = sign * (value - level)
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if y[index - 1] < 0 <= y[index]:
            fraction = -y[index - 1] / (y[index] - y[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def settle_time(time, value, start, band_db=1.0, final_window=1e-3, minimum_record=6e-3):
    """Time from start until value stays within band_db of its final value.

    The final value is the mean of the last final_window, and the record must run at least
    minimum_record past start, so a slow rise cannot pass for a settled one.
    """
    if time[-1] - start < minimum_record:
        raise MeasureError(f"the record ends {time[-1] - start:.3g} s after the start, need {minimum_record}")
    final = window_mean(time, value, time[-1] - final_window, time[-1])
    if final <= 0:
        raise MeasureError("the final value is not positive")
    low, high = final * 10 ** (-band_db / 20), final * 10 ** (band_db / 20)
    after = time >= start
    t, y = time[after], value[after]
    outside = (y < low) | (y > high)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        raise MeasureError("the value is outside the band at the end of the record")
    y0, y1 = y[last], y[last + 1]
    edge = low if y0 < low else high
    fraction = (edge - y0) / (y1 - y0)
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


# TONES

def segment_rises(time, envelope, marker, pairs=((0, 1), (2, 3)), settle_share=0.5):
    """Mean envelope over the settled part of each tone segment, less that over its own silence.

    marker is a bench waveform that holds an integer code for each segment, and pairs lists
    (silence, tone) codes; each segment's mean is taken over its last settle_share.
    """
    codes = np.rint(marker).astype(int)
    means = {}
    for code in sorted({code for pair in pairs for code in pair}):
        where = np.nonzero(codes == code)[0]
        if len(where) < 2:
            raise MeasureError(f"segment {code} is missing from the record")
        if np.any(np.diff(where) != 1):
            raise MeasureError(f"segment {code} is not contiguous")
        start, stop = time[where[0]], time[where[-1]]
        means[code] = window_mean(time, envelope, stop - settle_share * (stop - start), stop)
    return [means[tone] - means[quiet] for quiet, tone in pairs]


def selectivity_db(rise_centre, rise_off):
    """Envelope rise at CF over the rise at 4 CF, in dB."""
    if rise_centre <= 0 or rise_off <= 0:
        raise MeasureError(f"an envelope rise is not positive ({rise_centre}, {rise_off})")
    return 20 * math.log10(rise_centre / rise_off)


def tone_frequency(time, value):
    """Frequency of a tone from its rising crossings of the record's mean."""
    centred = value - np.mean(value)
    rising = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    if len(rising) < 3:
        raise MeasureError("fewer than three periods of the tone in the record")
    fraction = -centred[rising] / (centred[rising + 1] - centred[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def tone_amplitude(time, value, frequency, periods=4):
    """Amplitude of the component at frequency over the last whole periods of the record."""
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise MeasureError("the record is shorter than the periods asked for")
    grid = np.linspace(time[-1] - span, time[-1], 64 * periods, endpoint=False)
    y = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    return float(2 * abs(np.mean(y * np.exp(-1j * phase))))


# DYNAMIC RANGE

def compression_point(amplitudes, outputs, small_signal_gain, drop_db=1.0, widest_bracket=1.5):
    """Input amplitude at which the gain falls drop_db below the small-signal gain.

    The point is interpolated between the two tones that bracket it, as a power law of the loss
    where the lower tone is compressed at all and linearly in log amplitude otherwise. A bracket
    wider than widest_bracket in amplitude is too coarse and fails.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    order = np.argsort(amplitudes)
    amplitudes, outputs = amplitudes[order], outputs[order]
    if np.any(amplitudes <= 0) or np.any(outputs <= 0) or small_signal_gain <= 0:
        raise MeasureError("amplitudes, outputs and the small-signal gain must be positive")
    loss = 20 * np.log10(small_signal_gain * amplitudes / outputs)
    beyond = np.nonzero(loss >= drop_db)[0]
    if len(beyond) == 0:
        raise MeasureError(f"the gain never falls {drop_db} dB within the tones")
    upper = int(beyond[0])
    if upper == 0:
        raise MeasureError(f"no tone lies less than {drop_db} dB below the small-signal gain")
    if amplitudes[upper] / amplitudes[upper - 1] > widest_bracket:
        raise MeasureError(f"the tones bracket the {drop_db} dB point only within a ratio of "
                           f"{amplitudes[upper] / amplitudes[upper - 1]:.2f}")
    x0, x1 = np.log10(amplitudes[upper - 1]), np.log10(amplitudes[upper])
    low, high = loss[upper - 1], loss[upper]
    if low > 0:
        fraction = math.log(drop_db / low) / math.log(high / low)
    else:
        fraction = (drop_db - low) / (high - low)
    return float(10 ** (x0 + fraction * (x1 - x0)))


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError("the noise record does not cover the band")
    grid = np.geomspace(low, high, 4001)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


def dynamic_range_db(compression_peak, output_noise_rms, gain_at_cf):
    """Compression amplitude (rms) over the input-referred noise, in dB."""
    if output_noise_rms <= 0 or gain_at_cf <= 0:
        raise MeasureError("noise and gain must be positive")
    return 20 * math.log10((compression_peak / math.sqrt(2)) / (output_noise_rms / gain_at_cf))


# START-UP

def start_time(time, signals, tolerance=0.1, final_window=1e-3):
    """Last time at which any signal lies more than tolerance from its final value."""
    latest = 0.0
    for value in signals:
        final = window_mean(time, value, time[-1] - final_window, time[-1])
        if final <= 0:
            raise MeasureError("a final value is not positive")
        outside = np.abs(value - final) > tolerance * final
        if outside[-1]:
            raise MeasureError("a signal is still outside its band at the end of the record")
        if np.any(outside):
            latest = max(latest, float(time[np.nonzero(outside)[0][-1] + 1]))
    return latest


# ENVELOPE RISE

def envelope_rise(time, envelope, quiet_time, quiet, start, final_window=1e-3, minimum_record=6e-3):
    """Settling time of the envelope's rise over its no-tone record, with the final rise and pedestal.

    The rise is the tone record less the no-tone record of the same run, taken on the tone record's
    time points. Its final value is the mean of the last final_window, and the time is the last one
    at which the rise leaves 1 dB of that value, counted from start. The pedestal is the no-tone
    record's mean over the same window.
    """
    if quiet_time[0] > time[0] or quiet_time[-1] < time[-1]:
        raise MeasureError("the no-tone record does not cover the tone record")
    rise = envelope - np.interp(time, quiet_time, quiet)
    pedestal = window_mean(quiet_time, quiet, time[-1] - final_window, time[-1])
    if pedestal <= 0:
        raise MeasureError(f"the no-tone pedestal is not positive ({pedestal})")
    final = window_mean(time, rise, time[-1] - final_window, time[-1])
    if final <= 0:
        raise MeasureError(f"the envelope does not rise with the tone ({final})")
    settle = settle_time(time, rise, start, final_window=final_window, minimum_record=minimum_record)
    return settle, final, pedestal


# POWER-DOWN STATE

def rail_excursion(values, low, high):
    """Largest distance by which any value lies below low or above high (0 if none does)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no operating point, or values that are not finite")
    return float(max(0.0, low - np.min(values), np.max(values) - high))


# COMMON-MODE LOOPS

def step_difference(time, value, reference_time, reference):
    """A record with a step less the record of the same pass without it, on the first record's points."""
    if reference_time[0] > time[0] or reference_time[-1] < time[-1]:
        raise MeasureError("the record without the step does not cover the record with it")
    return value - np.interp(time, reference_time, reference)


def loop_ring_ratio(time, response, step_time, floor=0.02, final_share=0.2, minimum_swing=1e-5):
    """Second peak above the final value over the first, of a loop's response to a small step.

    The final value is the mean of the last final_share of the record after step_time. A peak is
    the largest excess over the final value, in the direction of the change, between two crossings
    of it. The change is the final value less the response at step_time, or where a drift under a
    tone leaves it small, the largest excursion from that response. Peaks below floor times the
    largest excursion are solver noise and are dropped, so a response with fewer than two peaks
    left reads 0. An excursion below minimum_swing means that the step never reached the node.
    """
    after = time >= step_time
    t, y = time[after], response[after]
    if len(t) < 10:
        raise MeasureError("fewer than 10 points after the step")
    final = window_mean(t, y, t[-1] - final_share * (t[-1] - t[0]), t[-1])
    excursion = y - y[0]
    largest = float(excursion[np.argmax(np.abs(excursion))])
    if abs(largest) < minimum_swing:
        raise MeasureError(f"the step moves the node by at most {abs(largest):.3g}, less than {minimum_swing:g}")
    change = final - y[0]
    direction = np.sign(change) if abs(change) >= 0.2 * abs(largest) else np.sign(largest)
    excess = (y - final) * direction
    above = excess > 0
    peaks, index = [], 0
    while index < len(excess):
        if not above[index]:
            index += 1
            continue
        stop = index
        while stop < len(excess) and above[stop]:
            stop += 1
        if stop == len(excess):
            break
        peak = float(np.max(excess[index:stop]))
        if peak >= floor * abs(largest):
            peaks.append(peak)
        index = stop
    if len(peaks) < 2:
        return 0.0
    return peaks[1] / peaks[0]


# OVERLOAD

def reversals(value, hysteresis):
    """Indices at which value turns, each turn at least hysteresis away from the one before."""
    turns, direction = [], 0
    high, low = 0, 0
    for index in range(1, len(value)):
        if value[index] > value[high]:
            high = index
        if value[index] < value[low]:
            low = index
        if direction >= 0 and value[index] < value[high] - hysteresis:
            if direction > 0:
                turns.append(high)
            direction, low = -1, index
        elif direction <= 0 and value[index] > value[low] + hysteresis:
            if direction < 0:
                turns.append(low)
            direction, high = 1, index
    return turns


def fastest_swing(time, value, hysteresis=10e-3, half_periods=8):
    """Frequency of the fastest stretch of half_periods successive swings of at least hysteresis,
    or 0 where the record holds fewer."""
    turns = time[reversals(value, hysteresis)]
    if len(turns) <= half_periods:
        return 0.0
    spans = turns[half_periods:] - turns[:-half_periods]
    return float(half_periods / (2 * np.min(spans)))


def recovery_time(time, value, start, rest, band_db=1.0):
    """Time from start until value stays within band_db of rest to the end of the record; rest is
    one value or one for each point of the record."""
    rest = np.broadcast_to(np.asarray(rest, dtype=float), np.shape(time))
    if np.any(rest <= 0):
        raise MeasureError("the resting value is not positive")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"{start} lies outside the record {time[0]}..{time[-1]}")
    low, high = rest * 10 ** (-band_db / 20), rest * 10 ** (band_db / 20)
    after = time >= start
    t, y, low, high = time[after], value[after], low[after], high[after]
    outside = (y < low) | (y > high)
    if outside[-1]:
        raise MeasureError("the value is outside the band at the end of the record")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    edge = low if y[last] < low[last] else high
    d0, d1 = y[last] - edge[last], y[last + 1] - edge[last + 1]
    fraction = d0 / (d0 - d1)
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)
