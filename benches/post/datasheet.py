"""Draw the datasheet's curves from the records of a signoff run of the channel."""

import argparse
import csv
import glob
import os
import sys

import numpy as np

import figures
import measure

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "savefig.dpi": 100})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# RESPONSE

def model_response(folder):
    """The model's tone responses over its DC response, from the frequency search of a model run."""
    points = {}
    for name in ("coarse.log", "fine.log"):
        with open(os.path.join(folder, name)) as log:
            for line in log:
                fields = line.split()
                if "$finish called at" in line:
                    continue
                if len(fields) != 3 or fields[0] != "response":
                    raise measure.MeasureError(f"{folder}/{name}: unread line '{line.strip()}'")
                frequency, magnitude = float(fields[1]), float(fields[2])
                if not np.isfinite(magnitude) or magnitude <= 0:
                    raise measure.MeasureError(f"{folder}/{name}: response {magnitude} at {frequency} Hz")
                points[frequency] = magnitude
    if 0.0 not in points or len(points) < 3:
        raise measure.MeasureError(f"{folder}: no DC response or fewer than two tones")
    dc = points.pop(0.0)
    frequency = np.array(sorted(points))
    return frequency, 20 * np.log10(np.array([points[f] for f in frequency]) / dc)


def response(spec, model_folder=None, model_corners=CORNERS):
    """Differential response over its DC value at each corner, and the model's at model_corners."""
    curves = {}
    for corner in CORNERS:
        frequency, magnitude = measure.load(os.path.join(spec, "ac", corner, "ac.dat"), 2)
        curves[corner] = (frequency, 20 * np.log10(magnitude / magnitude[0]))
    models = {}
    if model_folder:
        for corner in model_corners:
            models[corner] = model_response(os.path.join(model_folder, corner))
    return curves, models


def draw_response(plt, spec, model_folder, path, model_corners=CORNERS):
    curves, models = response(spec, model_folder, model_corners)
    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    for corner, (frequency, gain) in curves.items():
        axes.semilogx(frequency, gain, color=COLOURS[corner], label=f"{corner}, extracted core")
    for corner, (frequency, gain) in models.items():
        axes.semilogx(frequency, gain, "o", markersize=2.5, color=COLOURS[corner], label=f"{corner}, model")
    axes.set_xlim(100, 20e3)
    axes.set_ylim(-30, 12)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("iout_p - iout_n over DC (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    save(plt, figure, path)


# LEVEL

def level(spec, corner):
    """CF tone amplitudes in and out, the ac gain at CF, and the input-referred noise, at one corner."""
    folder = os.path.join(spec, "dr", corner)
    noise, gain_at_cf = figures.output_noise(folder)
    amplitudes, outputs, _, small_signal_gain = figures.tone_records(folder)
    order = np.argsort(amplitudes)
    return amplitudes[order], outputs[order], small_signal_gain, noise / gain_at_cf


def draw_level(plt, spec, path):
    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    for corner in CORNERS:
        amplitudes, outputs, gain, noise_in = level(spec, corner)
        line = np.array([noise_in, np.max(amplitudes) / np.sqrt(2)])
        axes.loglog(1e3 * line, 1e9 * gain * line, ":", linewidth=0.8, color=COLOURS[corner])
        axes.loglog(1e3 * amplitudes / np.sqrt(2), 1e9 * outputs / np.sqrt(2), "o", markersize=3,
                    color=COLOURS[corner], label=f"{corner}, output at CF")
        axes.loglog(1e3 * noise_in, 1e9 * gain * noise_in, "x", color=COLOURS[corner], markersize=6,
                    label=f"{corner}, noise referred to the input")
    axes.set_xlabel("CF input (mV rms, differential)")
    axes.set_ylabel("CF output (nA rms)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    save(plt, figure, path)


# WAKE

def draw_wake(plt, spec, path, corner="tt"):
    folder = os.path.join(spec, "wake", corner)
    time, enable, ready, supply, envelope, current, reference = measure.load(os.path.join(folder, "wake.dat"), 7)
    quiet_time, quiet = measure.load(os.path.join(folder, "wake_quiet.dat"), 2)
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(4.6, 3.4), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(1e3 * time, enable, label="en")
    logic.plot(1e3 * time, ready, label="ready")
    logic.set_ylabel("V")
    logic.legend(fontsize=6, loc="center right")
    analog.plot(1e3 * time, 1e9 * envelope, label="ienv, test tone")
    analog.plot(1e3 * quiet_time, 1e9 * quiet, label="ienv, no tone")
    analog.set_ylim(0, 1.3 * 1e9 * np.max(envelope[time > time[-1] - 2e-3]))
    analog.set_xlabel("Time (ms)")
    analog.set_ylabel("nA")
    analog.legend(fontsize=6)
    for axes in (logic, analog):
        axes.grid(True, linewidth=0.3)
    save(plt, figure, path)


# OFFSET

def offsets(spec, corner="ss_cold"):
    folders = sorted(glob.glob(os.path.join(spec, "offset", f"{corner}_sample_*")))
    if not folders:
        raise measure.MeasureError(f"no offset samples under {spec}")
    return np.array([figures.offset(folder)["offset_pct"] for folder in folders])


def draw_offset(plt, spec, path):
    values = offsets(spec)
    figure, axes = plt.subplots(figsize=(4.6, 2.6))
    axes.hist(values, bins=np.arange(-30, 31, 2.5), color="tab:blue", edgecolor="black", linewidth=0.4)
    axes.set_xlabel("Quiescent differential output over design Iq (%)")
    axes.set_ylabel(f"Samples of {len(values)}")
    axes.grid(True, linewidth=0.3)
    save(plt, figure, path)


# TEMPERATURE

def temperature(folder):
    """CF at each temperature of an ac run with --at temp=..., read from its values table."""
    rows = []
    with open(os.path.join(folder, "values.csv"), newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] == "cf":
                rows.append(row)
    points = []
    for row in rows:
        where = row["where"]
        if "temp=" not in where:
            raise measure.MeasureError(f"no temperature in '{where}'")
        points.append((float(where.split("temp=")[1].split(",")[0].split()[0]), float(row["value"])))
    if len(points) < 2:
        raise measure.MeasureError(f"{folder}: fewer than two temperatures")
    return sorted(points)


def draw_temperature(plt, folder, path):
    points = temperature(folder)
    figure, axes = plt.subplots(figsize=(4.6, 2.6))
    axes.plot([p[0] for p in points], [p[1] for p in points], "o-")
    axes.axhspan(1600, 2400, color="tab:green", alpha=0.08)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("CF at tt (Hz)")
    axes.grid(True, linewidth=0.3)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/channel/spec")
    parser.add_argument("--temperature", default="build/datasheet/temperature/spec")
    parser.add_argument("--model", default=None, help="folder of the model bench's runs, one folder a corner")
    parser.add_argument("--model-corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    plt = pyplot()
    try:
        draw_response(plt, arguments.spec, arguments.model, os.path.join(arguments.out, "datasheet_response.png"),
                      arguments.model_corners.split(","))
        draw_level(plt, arguments.spec, os.path.join(arguments.out, "datasheet_level.png"))
        draw_wake(plt, arguments.spec, os.path.join(arguments.out, "datasheet_wake.png"))
        draw_offset(plt, arguments.spec, os.path.join(arguments.out, "datasheet_offset.png"))
        draw_temperature(plt, arguments.temperature, os.path.join(arguments.out, "datasheet_temperature.png"))
    except (measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
