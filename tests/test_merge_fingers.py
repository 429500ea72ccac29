import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* coch_core, extracted by Magic
.subckt core a b g vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
Cw0 a g 1e-16
X1 b g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1u l=0.26u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1u l=0.13u pre_layout=0
X4 a b cap_cmim l=28.1u w=28.1u
.ends
"""


def params(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_parallel_fingers_become_one_device_with_summed_width_and_areas():
    merged = merge_fingers.merge(NETLIST.split("\n"))
    x0 = [line for line in merged if line.startswith("X0 ")]
    assert len(x0) == 1
    found = params(x0[0])
    assert float(found["w"]) == pytest.approx(2e-6)
    assert float(found["l"]) == pytest.approx(0.13e-6)
    assert found["ng"] == "2"
    assert float(found["ad"]) == pytest.approx(0.3e-12)
    assert float(found["as"]) == pytest.approx(0.4e-12)
    assert float(found["ps"]) == pytest.approx(3e-6)
    assert not any(line.startswith("X1 ") for line in merged)


def test_other_length_series_finger_capacitors_and_order_are_kept():
    merged = merge_fingers.merge(NETLIST.split("\n"))
    names = [line.split()[0] for line in merged if line and line[0] in "XC"]
    assert names == ["X0", "Cw0", "X2", "X3", "X4"]
    assert params([line for line in merged if line.startswith("X2 ")][0])["ng"] == "1"
    assert params([line for line in merged if line.startswith("X3 ")][0])["ng"] == "1"
    assert "X4 a b cap_cmim l=28.1u w=28.1u" in merged


def test_garbled_or_multiplied_devices_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=1u l=0.13u ng=2"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=1x l=0.13u"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos l=0.13u"])


def test_missing_or_continued_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
    continued = tmp_path / "continued.spice"
    continued.write_text(".subckt core a\nX0 a a a a sg13_lv_nmos\n+ w=1u l=1u\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge", str(continued), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge", str(empty), str(tmp_path / "out.spice")])
