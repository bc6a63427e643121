"""Merging the parallel fingers of the extracted DCO core."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_parallel  # noqa: E402

HEADER = ["* dco_core, extracted by Magic", ".subckt dco_core a b g vdd"]
FOOTER = ["Cw0 a b 1.5e-15", ".ends dco_core"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def params(fields):
    return dict(item.split("=") for item in fields[6:])


def test_swapped_fingers_merge_with_their_areas():
    lines = HEADER + [
        "X0 a g b vdd sg13_lv_pmos ad=1p as=2p pd=1u ps=2u w=0.5u l=0.13u pre_layout=0",
        "X1 b g a vdd sg13_lv_pmos ad=4p as=3p pd=4u ps=3u w=0.5u l=0.13u pre_layout=0",
    ] + FOOTER
    result, count, dropped = merge_parallel.merge(lines)
    (device,) = devices(result)
    values = params(device)
    assert (count, dropped) == (1, 0)
    assert device[1:6] == ["a", "g", "b", "vdd", "sg13_lv_pmos"]
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(2e-12, rel=1e-6)
    assert float(values["as"]) == pytest.approx(3e-12, rel=1e-6)
    assert float(values["pd"]) == pytest.approx(2e-6, rel=1e-6)
    assert float(values["ps"]) == pytest.approx(3e-6, rel=1e-6)
    assert values["pre_layout"] == "0"


def test_unequal_areas_average_in_either_order():
    first = "X0 a g b vdd sg13_lv_pmos ad=1p as=1p pd=1u ps=1u w=2u l=8u"
    second = "X1 a g b vdd sg13_lv_pmos ad=3p as=5p pd=3u ps=5u w=2u l=8u"
    for order in ([first, second], [second, first]):
        result, _, _ = merge_parallel.merge(HEADER + order + FOOTER)
        (device,) = devices(result)
        assert float(params(device)["ad"]) == pytest.approx(2e-12, rel=1e-6)
        assert float(params(device)["as"]) == pytest.approx(3e-12, rel=1e-6)


def test_a_multiplier_counts_its_units():
    lines = HEADER + ["X0 a g b vdd sg13_lv_pmos w=2u l=8u m=16", "X1 a g b vdd sg13_lv_pmos w=2u l=8u"] + FOOTER
    result, _, _ = merge_parallel.merge(lines)
    (device,) = devices(result)
    assert params(device)["m"] == "17"


def test_other_gate_width_or_length_stays_apart():
    lines = HEADER + [
        "X0 a g b vdd sg13_lv_pmos w=0.5u l=0.13u",
        "X1 a vdd b vdd sg13_lv_pmos w=0.5u l=0.13u",
        "X2 a g b vdd sg13_lv_pmos w=2u l=0.13u",
        "X3 a g b vdd sg13_lv_pmos w=0.5u l=0.5u",
        "X4 a g b vdd sg13_lv_nmos w=0.5u l=0.13u",
    ] + FOOTER
    result, count, _ = merge_parallel.merge(lines)
    assert count == 5
    assert all(params(device)["m"] == "1" for device in devices(result))


def test_only_a_wholly_shorted_dummy_is_dropped():
    lines = HEADER + [
        "X0 vdd vdd vdd vdd sg13_lv_pmos w=2u l=8u",
        "X1 a g a vdd sg13_lv_pmos w=2u l=8u",
    ] + FOOTER
    result, count, dropped = merge_parallel.merge(lines)
    assert (count, dropped) == (1, 1)
    assert devices(result)[0][1:4] == ["a", "g", "a"]


def test_other_elements_pass_unchanged():
    lines = HEADER + ["X0 a g b vdd sg13_lv_pmos w=2u l=8u", "X9 a b cap_cmim l=32u w=32u"] + FOOTER
    result, _, _ = merge_parallel.merge(lines)
    assert "X9 a b cap_cmim l=32u w=32u" in result
    assert "Cw0 a b 1.5e-15" in result
    assert result[:2] == HEADER and result[-1] == ".ends dco_core"


def test_continuation_lines_are_joined():
    lines = HEADER + ["X0 a g b vdd sg13_lv_pmos", "+ w=2u l=8u", "X1 a g b vdd sg13_lv_pmos w=2u l=8u"] + FOOTER
    result, _, _ = merge_parallel.merge(lines)
    assert params(devices(result)[0])["m"] == "2"


@pytest.mark.parametrize("line", [
    "X0 a g b vdd sg13_lv_pmos l=8u",
    "X0 a g b vdd sg13_lv_pmos w=2u l=8u ad",
    "X0 a g b vdd sg13_lv_pmos w=2u l=8u ad=big",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_parallel.merge(HEADER + [line] + FOOTER)


def test_script_fails_without_devices(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("\n".join(HEADER + FOOTER) + "\n")
    script = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_parallel.py")
    done = subprocess.run([sys.executable, script, str(netlist), str(tmp_path / "out.spice")])
    assert done.returncode != 0


def test_script_fails_on_a_missing_file(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_parallel.py")
    done = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert done.returncode != 0
