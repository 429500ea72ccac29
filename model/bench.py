"""Model bench: block runs give the model's parameters, Icarus finds the model's CF, ngspice the channel's."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))

import blocks  # noqa: E402
import figures  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODEL = os.path.join(ROOT, "model", "coch_channel.sv")
RESPONSE = os.path.join(ROOT, "model", "coch_response.sv")

REFERENCE_A = 10e-9
REFERENCE_KELVIN = 300.15
ENV_STEP_S = 1.5e-3
SETTLE_S = 25e-6
TONES = 16
COARSE_SPAN = (0.6, 1.6)
FINE_SPAN = 0.06

# Parameters in the order that the model declares them, with the unit in which they are printed.
PRINTED = {
    "gm": ("gm_ns", 1e9), "vlin": ("vlin_mv", 1e3), "iqs": ("iqs_na", 1e9), "split_in": ("split_in_us", 1e6),
    "tau1": ("tau1_us", 1e6), "split1": ("split1_us", 1e6), "gain1": ("gain1", 1), "iq1": ("iq1_na", 1e9),
    "b": ("b", 1),
    "tau2": ("tau2_us", 1e6), "split2": ("split2_us", 1e6), "gain2": ("gain2", 1), "iq2": ("iq2_na", 1e9),
    "env_pedestal": ("env_pedestal_na", 1e9), "env_tau": ("env_tau_us", 1e6), "env_tap": ("env_tap", 1),
    "i_off": ("i_off_na", 1e9), "i_precharge": ("i_precharge_na", 1e9), "i_settle": ("i_settle_na", 1e9),
    "i_ready": ("i_ready_na", 1e9),
}


class BenchError(RuntimeError):
    """A simulation that failed or left no record."""


def ngspice(folder, deck, log):
    with open(os.path.join(folder, log), "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, log)).read()
    if result.returncode != 0 or "error:" in text:
        raise BenchError(f"ngspice {deck} failed (exit {result.returncode}), see {log}")
    return text


# BLOCK RUNS

def run_blocks(folder, header, netlist):
    """Run the transconductor deck and the block deck in folder."""
    text = open(netlist).read()
    core_text = blocks.closed_core(text) + blocks.open_core(text)
    with open(os.path.join(folder, "open_core.spice"), "w") as file:
        file.write(core_text)
    with open(os.path.join(folder, "blocks.sp"), "w") as file:
        file.write(blocks.blocks_deck(header, netlist, "open_core.spice", ROOT, core_text))
    with open(os.path.join(folder, "gm.sp"), "w") as file:
        file.write(blocks.gm_deck(header, netlist, ROOT))
    ngspice(folder, "gm.sp", "gm.log")
    ngspice(folder, "blocks.sp", "blocks.log")


def block_parameters(folder):
    """The model's parameters, SI units, from the records of the block runs in folder."""
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    time, supply, envelope, step_envelope, step_line = measure.load(path("settle.dat"), 5)
    line = fit.printed_values(open(path("gm_rest.txt")).read(), ["i(vread_gin_p)", "i(vread_gin_n)"])
    line_frequency, line_re, line_im = measure.load(path("gm_ac.dat"), 3)
    rest = fit.printed_values(open(path("rest.txt")).read(), [
        "i(vunit_g1_p)", "i(vunit_g1_n)", "i(vheld_s2_p)", "i(vheld_s2_n)",
        "i(vheld_k2_p)", "i(vheld_k2_n)", "i(vload_p)", "i(vload_n)"])
    frequency, iin_re, iin_im, lpf1_re, lpf1_im, lpf2_re, lpf2_im = measure.load(path("response.dat"), 7)
    voltage, transfer = measure.load(path("transfer.dat"), 2)
    off_time, off_supply, off_act = measure.load(path("powerdown.dat"), 3)

    parameters = {}

    # transconductor and its lines
    parameters["gm"], parameters["vlin"] = fit.transconductance(voltage, transfer)
    if min(line.values()) <= 0:
        raise fit.MeasureError("an input line carries no current")
    parameters["iqs"] = math.sqrt(line["i(vread_gin_p)"] * line["i(vread_gin_n)"])
    _, (parameters["split_in"],), _ = fit.fit_poles(line_frequency, line_re + 1j * line_im, 1)
    iin = iin_re + 1j * iin_im

    # b taps against one full-scale tap on the same g1 voltage
    b_taps = [rest[f"i(vheld_{node})"] for node in ("s2_p", "s2_n", "k2_p", "k2_n")]
    units = [rest["i(vunit_g1_p)"], rest["i(vunit_g1_n)"]]
    if min(b_taps + units) <= 0:
        raise fit.MeasureError("a b tap or unit tap carries no current")
    parameters["b"] = float(np.mean(b_taps) / np.mean(units))
    parameters["iq1"] = float(np.mean(units))

    # LPF1 takes -Iin with the loop open and is read through the b taps; LPF2 takes Iin
    loop1, (parameters["tau1"], parameters["split1"]), _ = fit.fit_poles(frequency, -(lpf1_re + 1j * lpf1_im) / iin, 2)
    parameters["gain1"] = loop1 / parameters["b"]
    parameters["gain2"], (parameters["tau2"], parameters["split2"]), _ = fit.fit_poles(
        frequency, (lpf2_re + 1j * lpf2_im) / iin, 2)
    if min(rest["i(vload_p)"], rest["i(vload_n)"]) <= 0:
        raise fit.MeasureError("an output carries no current")
    parameters["iq2"] = math.sqrt(rest["i(vload_p)"] * rest["i(vload_n)"])

    # envelope: pedestal on the core's own lines, smoother and tap from the stepped copy
    parameters["env_pedestal"] = measure.window_mean(time, envelope, time[-1] - fit.READY_SPAN, time[-1])
    window = time > ENV_STEP_S - 0.3e-3
    parameters["env_tau"], start, final = fit.step_time_constant(time[window], step_envelope[window], ENV_STEP_S)
    line_step = (measure.window_mean(time, step_line, time[-1] - 0.2e-3, time[-1])
                 - measure.window_mean(time, step_line, ENV_STEP_S - 0.3e-3, ENV_STEP_S))
    parameters["env_tap"] = fit.envelope_tap(start, final, line_step)

    # power states
    parameters.update(fit.state_currents(time, supply))
    if np.max(off_act[off_time > 1e-3]) > 0.1:
        raise fit.MeasureError("act is not low in the power-down run")
    parameters["i_off"] = measure.window_mean(off_time, off_supply, 1e-3, 2e-3)
    if parameters["i_off"] <= 0:
        raise fit.MeasureError(f"power-down current of {parameters['i_off']} A")
    return parameters


# MODEL

def model_parameters_text(parameters, iref_ref):
    pairs = [f".iref_ref({iref_ref:.9e})", f".settle_s({SETTLE_S:.9e})"]
    pairs += [f".{name}({parameters[name]:.9e})" for name in PRINTED]
    return "`define MODEL_PARAMETERS " + ", ".join(pairs) + "\n"


def model_response(folder, parameters_text, frequencies, iref, vdda, name):
    """Gains of the model at the given tone frequencies, and its DC gain."""
    with open(os.path.join(folder, "model_parameters.svh"), "w") as file:
        file.write(parameters_text)
    np.savetxt(os.path.join(folder, f"{name}.txt"), frequencies)
    binary = os.path.join(folder, f"{name}.vvp")
    compile_command = ["iverilog", "-g2012", "-o", binary, os.path.join(folder, "model_parameters.svh"),
                       f"-Pcoch_response.tones={len(frequencies)}",
                       f"-Pcoch_response.frequency_file=\"{name}.txt\"",
                       f"-Pcoch_response.iref={iref:.9e}", f"-Pcoch_response.vdda={vdda}", MODEL, RESPONSE]
    result = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as file:
        file.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout:
        raise BenchError(f"the model's response run failed, see {name}.log")
    return fit.model_response(result.stdout, len(frequencies))


def model_centre(folder, parameters_text, parameters, iref, vdda):
    """CF and peak over DC gain of the model, from a coarse and a fine sweep of tones."""
    scale = iref / parameters["iref_ref"]
    loop = 1 + parameters["b"] * parameters["gain1"] * parameters["gain2"]
    estimate = math.sqrt(loop / (parameters["tau1"] * parameters["tau2"])) * scale / (2 * math.pi)
    coarse = np.geomspace(COARSE_SPAN[0] * estimate, COARSE_SPAN[1] * estimate, TONES)
    frequency, gain, _ = model_response(folder, parameters_text, coarse, iref, vdda, "coarse")
    peak = int(np.argmax(gain))
    if peak in (0, len(gain) - 1):
        raise fit.MeasureError("the model peaks at the edge of its coarse sweep")
    fine = np.geomspace(frequency[peak] * (1 - FINE_SPAN), frequency[peak] * (1 + FINE_SPAN), TONES)
    frequency, gain, dc = model_response(folder, parameters_text, fine, iref, vdda, "fine")
    cf, peak_over_first = measure.centre_frequency(frequency, gain)
    return cf, peak_over_first + 20 * math.log10(gain[0] / dc)


# CHANNEL

def channel_centre(folder, header, netlist):
    """CF and peak gain of the channel from a deck with the content of benches/ac.sp."""
    lines = open(os.path.join(ROOT, "benches", "ac.sp")).read().replace("$ROOT", ROOT).splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    channel = os.path.join(folder, "channel")
    os.makedirs(channel, exist_ok=True)
    shutil.copy(os.path.join(folder, ".spiceinit"), channel)
    with open(os.path.join(channel, "ac.sp"), "w") as file:
        file.write("\n".join(deck) + "\n")
    ngspice(channel, "ac.sp", "ac.log")
    figures_ac = figures.ac(channel)
    return figures_ac["cf_hz"], figures_ac["peak_gain_db"]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdda = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    pdk_root = os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    # the control lines that the ac deck includes name the project's root as $ROOT
    os.environ.setdefault("ROOT", ROOT)
    os.environ["PDK"] = "ihp-sg13g2"
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)

    iref = REFERENCE_A * kelvin / REFERENCE_KELVIN
    try:
        channel_cf, channel_peak = channel_centre(folder, header, netlist)
        run_blocks(folder, header, netlist)
        parameters = block_parameters(folder)
        parameters["iref_ref"] = iref
        text = model_parameters_text(parameters, iref)
        model_cf, model_peak = model_centre(folder, text, parameters, iref, vdda)
        error = fit.cf_error_pct(model_cf, channel_cf)
    except (BenchError, fit.MeasureError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for name, (printed, unit) in PRINTED.items():
        print(f"{printed} = {parameters[name] * unit:.6g}")
    print(f"model_cf_hz = {model_cf:.6g}")
    print(f"model_peak_db = {model_peak:.6g}")
    print(f"channel_cf_hz = {channel_cf:.6g}")
    print(f"channel_peak_db = {channel_peak:.6g}")
    print(f"cf_err_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
