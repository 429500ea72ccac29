import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))

import settled_deck  # noqa: E402

DECK = """Title line
.include cells.spice
vdda vdda 0 1.2
.control
tran 5u 1.5m
.endc
xdut vdda 0 coch_channel
.end
"""

STATE = """* Intermediate Transient Solution
* Circuit: title
* Recorded at simulation time: 0.0015
.ic v(vdda) = 1.2
.ic v(xdut.vbp) = 0.969676
.ic v(xdut.xcore.g1_p) = 0.967618
.ic v(xdutx) = 0.5
"""


def test_circuit_lines_drop_the_control_section_and_the_end(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    assert settled_deck.circuit_lines(str(deck)) == [
        "Title line", ".include cells.spice", "vdda vdda 0 1.2", "xdut vdda 0 coch_channel"]


def test_circuit_lines_fail_on_an_open_control_section(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.replace(".endc\n", ""))
    with pytest.raises(SystemExit):
        settled_deck.circuit_lines(str(deck))


def test_state_lines_keep_only_the_nodes_inside_xdut(tmp_path):
    state = tmp_path / "settled.ic"
    state.write_text(STATE)
    assert settled_deck.state_lines(str(state)) == [
        ".nodeset v(xdut.vbp) = 0.969676", ".nodeset v(xdut.xcore.g1_p) = 0.967618"]


def test_state_lines_fail_on_an_empty_state(tmp_path):
    state = tmp_path / "settled.ic"
    state.write_text("* Intermediate Transient Solution\n.ic v(vdda) = 1.2\n")
    with pytest.raises(SystemExit):
        settled_deck.state_lines(str(state))
    with pytest.raises(OSError):
        settled_deck.state_lines(str(tmp_path / "absent.ic"))


def test_main_fails_outside_ngspice(tmp_path):
    with pytest.raises(SystemExit):
        settled_deck.main([str(tmp_path / "copy.cir")])


def test_main_writes_the_state_and_the_overrides_last(tmp_path, monkeypatch):
    deck, state, copy = tmp_path / "run.sp", tmp_path / "settled.ic", tmp_path / "copy.cir"
    deck.write_text(DECK)
    state.write_text(STATE)
    monkeypatch.setattr(settled_deck, "running_deck", lambda: str(deck))
    assert settled_deck.main([str(copy), "--state", str(state), "bench_hold=0", "tone_hz=2052.56"]) == 0
    assert copy.read_text().splitlines()[-6:] == [
        "* SETTLED STATE", ".nodeset v(xdut.vbp) = 0.969676", ".nodeset v(xdut.xcore.g1_p) = 0.967618",
        ".param bench_hold=0", ".param tone_hz=2052.56", ".end"]
    with pytest.raises(SystemExit):
        settled_deck.main([str(copy), "tone_hz"])


def test_main_holds_the_state_as_initial_conditions(tmp_path, monkeypatch):
    deck, state, copy = tmp_path / "run.sp", tmp_path / "sleep.ic", tmp_path / "copy.cir"
    deck.write_text(DECK)
    state.write_text(STATE)
    monkeypatch.setattr(settled_deck, "running_deck", lambda: str(deck))
    assert settled_deck.main([str(copy), "--hold", str(state), "power_on=0"]) == 0
    assert copy.read_text().splitlines()[-5:] == [
        "* HELD STATE", ".ic v(xdut.vbp) = 0.969676", ".ic v(xdut.xcore.g1_p) = 0.967618", ".param power_on=0", ".end"]
    with pytest.raises(OSError):
        settled_deck.main([str(copy), "--hold", str(tmp_path / "absent.ic")])
    with pytest.raises(SystemExit):
        settled_deck.main([str(copy), "--hold", str(state), "--state", str(state)])


def test_main_copies_a_control_block_before_the_end(tmp_path, monkeypatch):
    deck, control, copy = tmp_path / "run.sp", tmp_path / "run.control", tmp_path / "copy.cir"
    deck.write_text(DECK)
    control.write_text("* NO-TONE RUN\n.control\ntran 2u 6.8m 0 5u uic\nwrdata quiet.dat i(vload_e)\n.endc\n")
    monkeypatch.setattr(settled_deck, "running_deck", lambda: str(deck))
    assert settled_deck.main([str(copy), "--control", str(control), "tone_scale=1e-4"]) == 0
    assert copy.read_text().splitlines()[-7:] == [
        "xdut vdda 0 coch_channel", ".param tone_scale=1e-4", ".control", "tran 2u 6.8m 0 5u uic",
        "wrdata quiet.dat i(vload_e)", ".endc", ".end"]


def test_control_lines_fail_on_anything_but_one_control_block(tmp_path):
    control = tmp_path / "run.control"
    for text in ("", "tran 1u 1m\n", ".control\ntran 1u 1m\n", ".control\nrun\n.endc\n.control\nrun\n.endc\n"):
        control.write_text(text)
        with pytest.raises(SystemExit):
            settled_deck.control_lines(str(control))
    with pytest.raises(OSError):
        settled_deck.control_lines(str(tmp_path / "absent.control"))
