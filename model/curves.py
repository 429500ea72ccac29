"""Curves from the channel model: level at CF with transistor spot checks, and a ladder of four channels."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))

import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

ROOT = bench.ROOT
LEVEL = os.path.join(ROOT, "model", "coch_level.sv")
LEVELS = np.geomspace(0.3e-3, 100e-3, 14)
SPOT_LEVELS = (2.8e-3, 14e-3, 35e-3)
LADDER = (2 ** -0.5, 1.0, 2 ** 0.5, 2.0)

SPOT_DECK = """Channel spot check: tone at CF, output, envelope and supply
.include {header}
.include {netlist}
.include {root}/spice/coch_channel.spice
.include {root}/benches/lib/supplies.spice
.include {root}/benches/lib/inputs.spice
.include {root}/benches/lib/reference.spice
.include {root}/benches/lib/loads.spice
.include {root}/benches/lib/active.spice
.param power_on = 1 tone = 0 tone_hz = {frequency}

vd vd 0 dc 0 sin(0 {{tone}} {{tone_hz}})
xdut vdda 0 iref inp inn bias_en pre_en iout_p iout_n ienv coch_channel

.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

* SETTLING PASS WITH NO TONE
save v(vdda)
tran 5u 8m 0 1u
wrnodev settled.ic
{passes}
.endc
.end
"""

SPOT_PASS = """
* TONE OF {amplitude} V
shell python3 {root}/benches/lib/settled_deck.py tone{index}.cir --hold settled.ic power_on=0 tone={amplitude}
source tone{index}.cir
save v(vd) i(vload_p) i(vload_n) i(vload_e) i(vdda) v(vdda)
tran 2u 6m 0 2u
let output = i(vload_p) - i(vload_n)
let envelope = i(vload_e)
let power = -i(vdda) * v(vdda)
wrdata tone{index}.dat v(vd) output envelope power
"""


def model_parameters(folder):
    """The parameter line and CF that the model bench left in its run folder."""
    text = open(os.path.join(folder, "model_parameters.svh")).read()
    log = open(os.path.join(folder, "command.log")).read()
    values = fit.printed_values(log, ["model_cf_hz", "channel_cf_hz"])
    iref = float(re.search(r"\.iref_ref\(([^)]+)\)", text).group(1))
    return text, values["model_cf_hz"], values["channel_cf_hz"], iref


def model_levels(folder, parameters_text, frequency, iref, vdda):
    """Output amplitude, mean envelope and mean supply power of the model at each level."""
    with open(os.path.join(folder, "model_parameters.svh"), "w") as file:
        file.write(parameters_text)
    np.savetxt(os.path.join(folder, "levels.txt"), LEVELS)
    binary = os.path.join(folder, "level.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(folder, "model_parameters.svh"),
                    f"-Pcoch_level.levels={len(LEVELS)}", f"-Pcoch_level.frequency={frequency}",
                    f"-Pcoch_level.iref={iref}", f"-Pcoch_level.vdda={vdda}", bench.MODEL, LEVEL], check=True)
    output = subprocess.run(["vvp", "-n", binary], cwd=folder, check=True, capture_output=True, text=True).stdout
    amplitude, out, envelope, supply = fit.model_levels(output, len(LEVELS))
    return amplitude, out, envelope, supply * vdda


def spot_checks(folder, run_folder, frequency):
    """Transistor runs of the channel at the spot levels, with the figures of the model's curve."""
    folder, run_folder = os.path.abspath(folder), os.path.abspath(run_folder)
    spot = os.path.join(folder, "spot")
    os.makedirs(spot, exist_ok=True)
    shutil.copy(os.path.join(run_folder, ".spiceinit"), spot)
    passes = "".join(SPOT_PASS.format(amplitude=amplitude, index=index, root=ROOT)
                     for index, amplitude in enumerate(SPOT_LEVELS))
    with open(os.path.join(spot, "spot.sp"), "w") as file:
        file.write(SPOT_DECK.format(header=os.path.join(run_folder, "header.spice"),
                                    netlist=os.path.join(run_folder, "cells.spice"), root=ROOT,
                                    frequency=frequency, passes=passes))
    bench.ngspice(spot, "spot.sp", "spot.log")
    results = []
    for index, amplitude in enumerate(SPOT_LEVELS):
        time, drive, output, envelope, power = measure.load(os.path.join(spot, f"tone{index}.dat"), 5)
        start = time[-1] - 1e-3
        results.append({
            "amplitude": amplitude,
            "output": measure.tone_amplitude(time, output, frequency),
            "envelope": measure.window_mean(time, envelope, start, time[-1]),
            "power": measure.window_mean(time, power, start, time[-1]),
        })
    with open(os.path.join(folder, "spot.json"), "w") as file:
        json.dump(results, file, indent=1)
    return results


def ladder(folder, parameters_text, iref, vdda):
    """Gain against frequency of four channels whose reference, and so I-tau, steps by a factor of root 2."""
    frequency = np.geomspace(400, 12e3, 32)
    curves = []
    for index, factor in enumerate(LADDER):
        tones, gain, _ = bench.model_response(folder, parameters_text, frequency, iref * factor, vdda, f"ladder{index}")
        curves.append((factor, tones, gain))
    return curves


def plot(folder, levels, spots, curves, model_cf, vdda):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    amplitude, output, envelope, power = levels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True, dpi=80)
    top.loglog(1e3 * amplitude, 1e9 * output, label="Io+ - Io- at CF, model")
    top.loglog(1e3 * amplitude, 1e9 * envelope, label="ienv, model")
    bottom.semilogx(1e3 * amplitude, 1e9 * power, label="vdda power, model")
    if spots:
        spot_amplitude = [1e3 * spot["amplitude"] for spot in spots]
        top.loglog(spot_amplitude, [1e9 * spot["output"] for spot in spots], "o", label="Io+ - Io-, transistors")
        top.loglog(spot_amplitude, [1e9 * spot["envelope"] for spot in spots], "s", label="ienv, transistors")
        bottom.semilogx(spot_amplitude, [1e9 * spot["power"] for spot in spots], "o", label="transistors")
    top.set_ylabel("current (nA)")
    bottom.set_ylabel("power (nW)")
    bottom.set_xlabel(f"peak differential input at {model_cf:.0f} Hz (mV)")
    top.legend(fontsize=7)
    bottom.legend(fontsize=7)
    top.grid(True, which="both", alpha=0.3)
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "model_level.png"))
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    for factor, tones, gain in curves:
        axis.semilogx(tones, 20 * np.log10(gain / 1e-9 * 1e-3), label=f"I-tau x {factor:.3g}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Io+ - Io-| / vd (dB re 1 nA/mV)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "model_ladder.png"))
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "channel.sim.model", "spec", "model", "tt"),
                        help="folder of the model bench's run whose parameters are used")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_curves"))
    parser.add_argument("--vdda", type=float, default=1.2)
    parser.add_argument("--spot", action="store_true", help="run the transistor spot checks too")
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.out, exist_ok=True)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"
    parameters_text, model_cf, channel_cf, iref = model_parameters(arguments.run)
    levels = model_levels(arguments.out, parameters_text, model_cf, iref, arguments.vdda)
    spots = None
    if arguments.spot:
        spots = spot_checks(arguments.out, arguments.run, channel_cf)
    elif os.path.exists(os.path.join(arguments.out, "spot.json")):
        spots = json.load(open(os.path.join(arguments.out, "spot.json")))
    curves = ladder(arguments.out, parameters_text, iref, arguments.vdda)
    plot(arguments.out, levels, spots, curves, model_cf, arguments.vdda)
    with open(os.path.join(arguments.out, "levels.csv"), "w") as file:
        file.write("input_v,output_a,envelope_a,power_w\n")
        for row in zip(*levels):
            file.write(",".join(f"{value:.6g}" for value in row) + "\n")
    for spot in spots or []:
        print(f"spot {1e3 * spot['amplitude']:.3g} mV: output {1e9 * spot['output']:.4g} nA, "
              f"envelope {1e9 * spot['envelope']:.4g} nA, power {1e9 * spot['power']:.4g} nW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
