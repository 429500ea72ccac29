import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import blocks  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

MODEL = os.path.join(ROOT, "model", "coch_channel.sv")
RESPONSE = os.path.join(ROOT, "model", "coch_response.sv")
CASES = os.path.join(HERE, "cases")



def run_icarus(folder, sources, options=()):
    binary = os.path.join(folder, "sim.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, *options, *sources], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, check=True, capture_output=True, text=True)
    return result.stdout


def ideal_parameters(folder):
    path = os.path.join(folder, "parameters.svh")
    with open(path, "w") as file:
        file.write("`define MODEL_PARAMETERS .b(20.0), .tau1(348e-6), .tau2(348e-6), .gain1(1.0), .gain2(1.0), "
                   ".split_in(1e-9), .split1(1e-9), .split2(1e-9)\n")
    return path


# MODEL

def test_ideal_section_peaks_at_omega_tau_4_37_with_7_6_db(tmp_path):
    frequency = np.geomspace(1700, 2300, 12)
    np.savetxt(tmp_path / "tones.txt", frequency)
    output = run_icarus(tmp_path, [ideal_parameters(tmp_path), MODEL, RESPONSE],
                        ["-Pcoch_response.tones=12", '-Pcoch_response.frequency_file="tones.txt"'])
    tones, gain, dc = fit.model_response(output, 12)
    cf, peak_over_first = measure.centre_frequency(tones, gain)
    peak_db = peak_over_first + 20 * math.log10(gain[0] / dc)
    assert 2 * math.pi * cf * 348e-6 == pytest.approx(4.37, abs=0.02)
    assert peak_db == pytest.approx(7.6, abs=0.1)


@pytest.mark.parametrize("step", [5e-3, -5e-3])
def test_differential_step_settles_to_its_own_sign(tmp_path, step):
    output = run_icarus(tmp_path, [MODEL, os.path.join(CASES, "model_step.sv")], [f"-DSTEP_V={step}"])
    values = dict(line.split() for line in output.splitlines() if line.startswith(("before", "after")))
    before, after = float(values["before"]), float(values["after"])
    # DC gain of the section is 1, so the output follows gm times the step: 290 nS by default
    assert abs(before) < 1e-12
    assert after == pytest.approx(290e-9 * step, rel=0.02)


def test_each_power_state_draws_its_own_current(tmp_path):
    output = run_icarus(tmp_path, [MODEL, os.path.join(CASES, "model_states.sv")])
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words and "=" in line:
            rows[words[0]] = {key: float(value) for key, value in (word.split("=") for word in words[1:])}
    expected = {
        "off": (0, 3e-9), "precharge_edge": (1, 400e-9), "precharge": (1, 400e-9), "settle_edge": (2, 150e-9),
        "settle": (2, 150e-9), "ready": (3, 170e-9), "again_edge": (1, 400e-9), "settle_again": (2, 150e-9),
        "ready_again": (3, 170e-9), "off_edge": (0, 3e-9), "off_again": (0, 3e-9),
    }
    for label, (state, current) in expected.items():
        assert rows[label]["state"] == state, label
        assert rows[label]["i_vdda"] == pytest.approx(current, rel=1e-6), label
    for label in ("off", "off_edge", "off_again"):
        assert rows[label]["ienv"] == 0 and rows[label]["iout_p"] == 0 and rows[label]["iout_n"] == 0
    assert rows["precharge"]["ienv"] == 0
    assert rows["ready"]["ienv"] == pytest.approx(0.25e-9, rel=1e-3)


# BLOCK DECKS

CORE = """* core
.subckt coch_core vdda vss vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n
xlpf1 vdda vss vbp act act_b pre pre_b g1_p g1_n s1_p s1_n k1_p k1_n coch_lpf1
xm1 k1_p g2_p vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm3 s1_p g2_n vdda vdda sg13_lv_pmos w=8u l=8u ng=8
X5 vdda g2_n k1_n vdda sg13_lv_pmos w=8e-06 l=8e-06 ng=8
xm7 s1_n g2_p vdda vdda sg13_lv_pmos w=8u l=8u ng=8
xm2 k1_p gin_n vdda vdda sg13_lv_pmos w=4u l=8u ng=4
xm10 k2_p g1_n vdda vdda sg13_lv_pmos w=10u l=4u ng=20
xm12 s2_p g1_p vdda vdda sg13_lv_pmos w=10u l=4u
+ ng=20
xm14 k2_n g1_p vdda vdda sg13_lv_pmos w=10u l=4u ng=20
xm16 s2_n g1_n vdda vdda sg13_lv_pmos w=10u l=4u ng=20
xm17 out_p g2_p vdda vdda sg13_lv_pmos w=8u l=8u ng=8
Cw1 g1_p s2_p 1f
.ends coch_core
"""


def test_open_core_splits_every_loop_tap():
    text = blocks.open_core(CORE)
    lines = text.splitlines()
    ports = lines[0].split()[2:]
    assert ports[:13] == "vdda vss vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n".split()
    assert ports[-8:] == sorted(("k1_p", "k1_n", "s1_p", "s1_n", "k2_p", "k2_n", "s2_p", "s2_n"))
    assert sorted(port for port in ports if port.startswith("held_")) == sorted(
        f"held_{node}" for node in ("k1_p", "k1_n", "s1_p", "s1_n", "k2_p", "k2_n", "s2_p", "s2_n"))
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    # the original keeps its gate and loses its drain; the copy takes the open line on the same drain
    assert devices["xm12"][1:5] == ["held_s2_p", "g1_p", "vdda_cut", "vdda"]
    assert devices["xm12_open"][1:5] == ["s2_p", "open_g1_p", "vdda", "vdda"]
    assert devices["X5"][1:5] == ["vdda_cut", "g2_n", "held_k1_n", "vdda"]
    assert devices["X5_open"][1:5] == ["vdda", "open_g2_n", "k1_n", "vdda"]
    # taps outside the loop and parasitics stay as they were
    assert devices["xm2"][1:3] == ["k1_p", "gin_n"] and devices["xm17"][1:3] == ["out_p", "g2_p"]
    assert "Cw1" in devices and "xm2_open" not in devices


def test_open_core_fails_when_a_loop_tap_is_missing():
    with pytest.raises(blocks.DeckError):
        blocks.open_core(CORE.replace("xm16 s2_n g1_n", "xm16 s2_n gin_n"))


def test_open_core_fails_without_the_core():
    with pytest.raises(blocks.DeckError):
        blocks.open_core(CORE.replace(".subckt coch_core", ".subckt coch_lpf"))


def test_open_core_reads_the_project_schematic():
    text = open(os.path.join(ROOT, "spice", "coch_core.spice")).read()
    drains = sorted(("k1_p", "k1_n", "s1_p", "s1_n", "k2_p", "k2_n", "s2_p", "s2_n"))
    assert blocks.open_core_ports(blocks.open_core(text))[-16:] == [f"held_{node}" for node in drains] + drains
    assert blocks.closed_core(text).splitlines()[0].split()[-10:] == ["g1_p", "g1_n"] + drains


# FITS

def two_pole_response(frequency, gain, slow, fast):
    s = 2j * np.pi * frequency
    return gain / ((1 + s * slow) * (1 + s * fast))


def test_fit_poles_recovers_two_poles():
    frequency = np.geomspace(10, 20e3, 67)
    gain, taus, error = fit.fit_poles(frequency, two_pole_response(frequency, 19.8, 340e-6, 6e-6), 2)
    assert gain == pytest.approx(19.8, rel=1e-6)
    assert taus[0] == pytest.approx(340e-6, rel=1e-6) and taus[1] == pytest.approx(6e-6, rel=1e-4)
    assert error < 1e-6


def test_fit_poles_recovers_one_pole():
    frequency = np.geomspace(10, 20e3, 67)
    gain, (tau,), _ = fit.fit_poles(frequency, 178e-9 / (1 + 2j * np.pi * frequency * 4e-6), 1)
    assert gain == pytest.approx(178e-9, rel=1e-6) and tau == pytest.approx(4e-6, rel=1e-6)


def test_fit_poles_rejects_a_resonance():
    frequency = np.geomspace(10, 20e3, 67)
    s = 2j * np.pi * frequency
    with pytest.raises(fit.MeasureError):
        fit.fit_poles(frequency, 1 / (1 + 0.2 * s / 1e4 + (s / 1e4) ** 2), 2)


@pytest.mark.parametrize("damage", ["nan", "zero", "short"])
def test_fit_poles_rejects_a_garbled_record(damage):
    frequency = np.geomspace(10, 20e3, 67)
    response = two_pole_response(frequency, 1.0, 340e-6, 6e-6)
    if damage == "nan":
        response[5] = np.nan
    elif damage == "zero":
        response[5] = 0
    else:
        frequency, response = frequency[:4], response[:4]
    with pytest.raises(fit.MeasureError):
        fit.fit_poles(frequency, response, 2)


def test_fit_poles_rejects_a_record_that_two_poles_miss():
    frequency = np.geomspace(10, 20e3, 67)
    s = 2j * np.pi * frequency
    response = two_pole_response(frequency, 1.0, 340e-6, 6e-6) * (1 + s * 50e-6)
    with pytest.raises(fit.MeasureError):
        fit.fit_poles(frequency, response, 2)


def test_step_time_constant_of_an_exponential():
    time = np.linspace(1e-3, 3.5e-3, 2501)
    value = np.where(time < 1.5e-3, 0.25e-9, 1.03e-9 - 0.78e-9 * np.exp(-(time - 1.5e-3) / 450e-6))
    tau, initial, final = fit.step_time_constant(time, value, 1.5e-3)
    assert tau == pytest.approx(450e-6, rel=0.01)
    assert initial == pytest.approx(0.25e-9, rel=1e-3) and final == pytest.approx(1.03e-9, rel=1e-3)


def test_step_time_constant_of_a_falling_step():
    time = np.linspace(1e-3, 3.5e-3, 2501)
    value = np.where(time < 1.5e-3, 1e-9, 0.2e-9 + 0.8e-9 * np.exp(-(time - 1.5e-3) / 200e-6))
    tau, initial, final = fit.step_time_constant(time, value, 1.5e-3)
    assert tau == pytest.approx(200e-6, rel=0.01) and final < initial


def test_step_time_constant_needs_three_time_constants():
    time = np.linspace(1e-3, 2e-3, 1001)
    value = np.where(time < 1.5e-3, 0.0, 1 - np.exp(-(time - 1.5e-3) / 450e-6))
    with pytest.raises(fit.MeasureError):
        fit.step_time_constant(time, value, 1.5e-3)


def test_step_time_constant_needs_the_step_in_the_record():
    time = np.linspace(1e-3, 3.5e-3, 2501)
    with pytest.raises(fit.MeasureError):
        fit.step_time_constant(time, np.ones_like(time), 4e-3)


def test_transconductance_of_a_tanh():
    voltage = np.arange(-0.25, 0.2501, 0.002)
    gm, vlin = fit.transconductance(voltage, 178e-9 * 0.065 * np.tanh(voltage / 0.065))
    assert gm == pytest.approx(178e-9, rel=1e-3)
    assert vlin == pytest.approx(0.065, rel=2e-3)


def test_tanh_compression_point():
    u = fit.tanh_compression()
    assert math.tanh(u) / u == pytest.approx(10 ** (-1 / 20), rel=1e-9)


def test_transconductance_rejects_a_reversed_or_linear_sweep():
    voltage = np.arange(-0.25, 0.2501, 0.002)
    with pytest.raises(fit.MeasureError):
        fit.transconductance(voltage, -1e-7 * np.tanh(voltage / 0.065))
    with pytest.raises(fit.MeasureError):
        fit.transconductance(voltage, 1e-7 * voltage)
    with pytest.raises(fit.MeasureError):
        fit.transconductance(voltage[::-1], 1e-7 * np.tanh(voltage[::-1] / 0.065))


def test_envelope_tap_of_the_ideal_detector():
    # tap 0.5 and a line step of 1 nA: the rebuilt pair rests at 0.125 nA, its larger half rises to
    # 0.25 + sqrt(0.25^2 + 0.125^2) nA, and the smoother carries twice that
    larger = 0.25e-9 + math.hypot(0.25e-9, 0.125e-9)
    assert fit.envelope_tap(0.25e-9, 2 * larger, 1e-9) == pytest.approx(0.5, rel=1e-9)


def test_envelope_tap_rejects_a_dead_detector():
    with pytest.raises(fit.MeasureError):
        fit.envelope_tap(0.25e-9, 0.25e-9, 1e-9)
    with pytest.raises(fit.MeasureError):
        fit.envelope_tap(0.25e-9, 1e-9, 0.0)


def test_state_currents_read_each_window():
    time = np.linspace(0, 3.5e-3, 3501)
    supply = np.select([time < 162e-6, time < 200e-6], [400e-9, 150e-9], 175e-9)
    currents = fit.state_currents(time, supply)
    assert currents["i_precharge"] == pytest.approx(400e-9)
    assert currents["i_settle"] == pytest.approx(150e-9)
    assert currents["i_ready"] == pytest.approx(175e-9)


def test_state_currents_need_the_precharge_in_the_record():
    time = np.linspace(120e-6, 3.5e-3, 3001)
    with pytest.raises(measure.MeasureError):
        fit.state_currents(time, np.ones_like(time))


def test_printed_values():
    text = "junk\ni(vload_p) = 4.019005e-09\n i(vload_n) = 4.018993e-09\n"
    assert fit.printed_values(text, ["i(vload_p)", "i(vload_n)"]) == {"i(vload_p)": 4.019005e-09,
                                                                       "i(vload_n)": 4.018993e-09}


@pytest.mark.parametrize("text", ["i(vload_p) = 4e-09\n", "i(vload_p) = 4e-09\ni(vload_n) = nan\n",
                                  "i(vload_p) = 4e-09\ni(vload_n) = x1\n",
                                  "i(vload_p) = 4e-09\ni(vload_n) = 1\ni(vload_n) = 2\n"])
def test_printed_values_reject_missing_or_garbled_lines(text):
    with pytest.raises(fit.MeasureError):
        fit.printed_values(text, ["i(vload_p)", "i(vload_n)"])


def test_model_response_sorts_and_splits_the_dc_line():
    text = "response 2.0e3 9e-7\nresponse 0 2.9e-7\nother\nresponse 1.5e3 6e-7\n"
    frequency, gain, dc = fit.model_response(text, 2)
    assert list(frequency) == [1.5e3, 2.0e3] and list(gain) == [6e-7, 9e-7] and dc == 2.9e-7


@pytest.mark.parametrize("text", ["response 2.0e3 9e-7\nresponse 1.5e3 6e-7\n",
                                  "response 0 2.9e-7\nresponse 2.0e3 9e-7\n",
                                  "response 0 2.9e-7\nresponse 2.0e3 9e-7\nresponse 1.5e3 nan\n",
                                  "response 0 2.9e-7\nresponse 2.0e3 9e-7\nresponse 1.5e3\n"])
def test_model_response_rejects_missing_or_garbled_lines(text):
    with pytest.raises(fit.MeasureError):
        fit.model_response(text, 2)


def test_model_levels_sorts_by_input():
    text = "level 1e-2 8e-9 5e-9 3.8e-7\nlevel 1e-3 9e-10 7e-10 1.4e-7\n"
    amplitude, output, envelope, supply = fit.model_levels(text, 2)
    assert list(amplitude) == [1e-3, 1e-2] and list(output) == [9e-10, 8e-9]
    assert list(envelope) == [7e-10, 5e-9] and list(supply) == [1.4e-7, 3.8e-7]


@pytest.mark.parametrize("text", ["level 1e-2 8e-9 5e-9 3.8e-7\n", "level 1e-2 8e-9 5e-9\nlevel 1e-3 9e-10 7e-10 1e-7\n",
                                  "level 1e-2 8e-9 5e-9 nan\nlevel 1e-3 9e-10 7e-10 1e-7\n",
                                  "level 1e-2 8e-9 x 1e-7\nlevel 1e-3 9e-10 7e-10 1e-7\n"])
def test_model_levels_reject_missing_or_garbled_lines(text):
    with pytest.raises(fit.MeasureError):
        fit.model_levels(text, 2)


def test_cf_error_in_both_directions():
    assert fit.cf_error_pct(2100.0, 2000.0) == pytest.approx(5.0)
    assert fit.cf_error_pct(1900.0, 2000.0) == pytest.approx(5.0)
    assert fit.cf_error_pct(2000.0, 1900.0) == pytest.approx(100 * 100 / 1900)
    with pytest.raises(fit.MeasureError):
        fit.cf_error_pct(2000.0, 0.0)
    with pytest.raises(fit.MeasureError):
        fit.cf_error_pct(float("nan"), 2000.0)


# PARAMETERS FROM THE BLOCK RECORDS

def write_block_records(folder, act_high=False):
    """Records of the block runs with known parameters, as the decks write them."""
    frequency = np.geomspace(100, 10e3, 41)
    s = 2j * np.pi * frequency
    iin = 178e-9 / (1 + s * 5e-6)
    lpf1 = -iin * 19.8 / ((1 + s * 330e-6) * (1 + s * 1.5e-6))
    lpf2 = iin * 0.995 / ((1 + s * 346e-6) * (1 + s * 1.1e-6))
    np.savetxt(folder / "response.dat", np.column_stack(
        [frequency, iin.real, iin.imag, lpf1.real, lpf1.imag, lpf2.real, lpf2.imag]))
    np.savetxt(folder / "gm_ac.dat", np.column_stack([frequency, iin.real, iin.imag]))
    voltage = np.arange(-0.25, 0.2501, 0.002)
    np.savetxt(folder / "transfer.dat", np.column_stack([voltage, 178e-9 * 0.066 * np.tanh(voltage / 0.066)]))
    (folder / "gm_rest.txt").write_text("i(vread_gin_p) = 1.96e-09\ni(vread_gin_n) = 1.94e-09\n")
    (folder / "rest.txt").write_text(
        "i(vunit_g1_p) = 5.1e-10\ni(vunit_g1_n) = 4.9e-10\n"
        "i(vheld_s2_p) = 1.0e-08\ni(vheld_s2_n) = 1.0e-08\ni(vheld_k2_p) = 1.0e-08\ni(vheld_k2_n) = 1.0e-08\n"
        "i(vload_p) = 4.0e-09\ni(vload_n) = 4.1e-09\n")
    time = np.linspace(0, 3.5e-3, 3501)
    supply = np.select([time < 162e-6, time < 200e-6], [390e-9, 155e-9], 175e-9)
    envelope = np.full_like(time, 0.25e-9)
    # the stepped envelope: rest 0.25 nA, a line step of 1 nA through a tap of 0.5, tau 450 us
    larger = 0.25e-9 + math.hypot(0.25e-9, 0.125e-9)
    step = np.where(time < 1.5e-3, 0.25e-9, 2 * larger - (2 * larger - 0.25e-9) * np.exp(-(time - 1.5e-3) / 450e-6))
    line = np.where(time < 1.5e-3, 0.0, 1e-9)
    np.savetxt(folder / "settle.dat", np.column_stack([time, supply, envelope, step, line]))
    off_time = np.linspace(0, 2e-3, 201)
    act = np.full_like(off_time, 1.2 if act_high else 1e-6)
    np.savetxt(folder / "powerdown.dat", np.column_stack([off_time, np.full_like(off_time, 0.57e-9), act]))


def test_block_parameters_from_known_records(tmp_path):
    import bench
    write_block_records(tmp_path)
    parameters = bench.block_parameters(str(tmp_path))
    expected = {
        "gm": 178e-9, "vlin": 0.066, "iqs": math.sqrt(1.96e-9 * 1.94e-9), "split_in": 5e-6,
        "tau1": 330e-6, "split1": 1.5e-6, "b": 20.0, "gain1": 19.8 / 20.0, "iq1": 0.5e-9,
        "tau2": 346e-6, "split2": 1.1e-6, "gain2": 0.995, "iq2": math.sqrt(4.0e-9 * 4.1e-9),
        "env_pedestal": 0.25e-9, "env_tau": 450e-6, "env_tap": 0.5,
        "i_precharge": 390e-9, "i_settle": 155e-9, "i_ready": 175e-9, "i_off": 0.57e-9,
    }
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=0.01), name


def test_block_parameters_fail_when_the_bias_stays_on(tmp_path):
    import bench
    write_block_records(tmp_path, act_high=True)
    with pytest.raises(fit.MeasureError):
        bench.block_parameters(str(tmp_path))


def test_block_parameters_fail_without_a_record(tmp_path):
    import bench
    write_block_records(tmp_path)
    (tmp_path / "rest.txt").unlink()
    with pytest.raises(OSError):
        bench.block_parameters(str(tmp_path))


def test_settled_guesses_keep_and_copy():
    nodes = ["g1_p", "g1_n", "g2_p", "g2_n"] + blocks.LOOP_DRAINS
    state = "\n".join(f".ic v(xdut.{node}) = {0.5 + index / 100}" for index, node in enumerate(nodes))
    state += "\n.ic v(xdut.xenv.c) = 0.95\n.ic v(xdut.xenv2.c) = 0.81\n.ic v(inp) = 0.4\n.ic v(open_g1_p) = 1.08\n"
    lines = blocks.settled_guesses(state)
    assert ".nodeset v(xdut.g1_p) = 0.5" in lines and ".nodeset v(open_g1_p) = 0.5" in lines
    assert ".nodeset v(xdut.filter_g1_p) = 0.5" in lines and ".nodeset v(open_g2_n) = 0.53" in lines
    assert ".nodeset v(xdut.k1_n) = 0.54" in lines and ".nodeset v(hold_k1_n) = 0.54" in lines
    assert ".nodeset v(xdut.xenv.c) = 0.95" in lines
    assert not any("xenv2" in line or "v(inp)" in line or "1.08" in line for line in lines)


def test_settled_guesses_need_every_copied_node():
    with pytest.raises(blocks.DeckError):
        blocks.settled_guesses(".ic v(xdut.g1_p) = 0.97\n")
    with pytest.raises(blocks.DeckError):
        blocks.settled_guesses("")
