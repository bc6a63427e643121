"""DCO model arithmetic."""

import numpy as np
import pytest

from ilcm import model, search, spice

VOLTS = np.array([0.6, 0.8, 1.0])
UNIT = 20e-9
SLOPE = 0.25


def dac_table(slope=SLOPE):
    """(384 + code) units of UNIT, falling by slope per volt above 0.6 V."""
    codes = np.arange(256)[:, None]
    return (384 + codes) * UNIT * (1 - slope * (VOLTS[None, :] - 0.6))


def ring_runs(currents=(5e-6, 10e-6, 20e-6), gain=2.5e-5):
    """A ring whose vring is 0.4 V + I / gain and whose frequency is 1e14 I^0.8."""
    return [model.RingRun(current, 0.4 + current / gain, 1e14 * current ** 0.8, 0.0) for current in currents]


def reference_point(code, slope=SLOPE, gain=2.5e-5):
    # I = a (1 - s (v - 0.6)) with v = 0.4 + I / g, solved by hand
    full = (384 + code) * UNIT
    current = full * (1 + 0.2 * slope) / (1 + full * slope / gain)
    return current, 0.4 + current / gain


def test_dac_interpolates_linearly_in_vring():
    dac = model.Dac(VOLTS, dac_table())
    print("DAC between held points")
    assert dac.current(0, 0.6) == pytest.approx(384 * UNIT, rel=1e-12)
    assert dac.current(255, 0.9) == pytest.approx(639 * UNIT * (1 - SLOPE * 0.3), rel=1e-12)
    assert dac.current(128, 0.7) == pytest.approx(512 * UNIT * 0.975, rel=1e-12)


@pytest.mark.parametrize("volts", [0.59, 1.01])
def test_dac_refuses_vring_outside_its_sweep(volts):
    with pytest.raises(model.ModelError):
        model.Dac(VOLTS, dac_table()).current(10, volts)


@pytest.mark.parametrize("code", [-1, 256])
def test_dac_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        model.Dac(VOLTS, dac_table()).current(code, 0.8)


def garbled_tables():
    table = dac_table()
    nan = table.copy()
    nan[7, 1] = np.nan
    negative = -table
    swapped = table[::-1]
    return [table[:255], table[:, :2], nan, negative, swapped, [[1.0] * 3] * 255 + [[1.0] * 2]]


@pytest.mark.parametrize("table", garbled_tables())
def test_dac_refuses_a_garbled_table(table):
    with pytest.raises(model.ModelError):
        model.Dac(VOLTS, table)


@pytest.mark.parametrize("volts", [[0.6, 0.8, 0.8], [1.0, 0.8, 0.6], [0.6]])
def test_dac_refuses_held_values_out_of_order(volts):
    with pytest.raises(model.ModelError):
        model.Dac(volts, np.ones((256, len(volts))) * np.arange(1, 257)[:, None])


def test_ring_follows_a_power_law_and_a_line():
    ring = model.Ring(ring_runs())
    print("ring between and beyond its runs")
    for current in (4e-6, 7e-6, 15e-6, 25e-6):
        assert ring.frequency(current) == pytest.approx(1e14 * current ** 0.8, rel=1e-12)
        assert ring.volts(current) == pytest.approx(0.4 + current / 2.5e-5, rel=1e-12)
        assert ring.current(0.4 + current / 2.5e-5) == pytest.approx(current, rel=1e-12)


def test_ring_refuses_too_few_or_garbled_runs():
    with pytest.raises(model.ModelError):
        model.Ring(ring_runs()[:1])
    with pytest.raises(model.ModelError):
        model.Ring([*ring_runs()[:2], model.RingRun(20e-6, float("nan"), 1e9, 0.0)])
    with pytest.raises(model.ModelError):
        model.Ring([*ring_runs()[:2], model.RingRun(-20e-6, 0.6, 1e9, 0.0)])
    with pytest.raises(ValueError):
        model.Ring(ring_runs()).frequency(0.0)


@pytest.mark.parametrize("column", ["volts", "frequency"])
def test_ring_refuses_a_curve_that_falls(column):
    runs = ring_runs()
    setattr(runs[1], column, getattr(runs[0], column) * 0.99)
    with pytest.raises(model.ModelError):
        model.Ring(runs)


@pytest.mark.parametrize("code", [0, 77, 128, 255])
def test_operating_point_matches_the_hand_solution(code):
    found = model.Model(model.Dac(VOLTS, dac_table()), model.Ring(ring_runs()))
    current, volts = found.operating_point(code)
    expected, expected_volts = reference_point(code)
    print(f"code {code}: {current * 1e6:.4f} uA at {volts:.4f} V")
    assert current == pytest.approx(expected, rel=1e-9)
    assert volts == pytest.approx(expected_volts, rel=1e-9)
    assert found.frequency(code) == pytest.approx(1e14 * expected ** 0.8, rel=1e-9)


def test_a_dac_that_gives_more_current_with_vring_is_a_different_answer():
    # A swapped sign of the output conductance must move the answer, not pass unnoticed
    steady = model.Model(model.Dac(VOLTS, dac_table()), model.Ring(ring_runs()))
    rising = model.Model(model.Dac(VOLTS, dac_table(-SLOPE)), model.Ring(ring_runs()))
    assert rising.operating_point(128)[0] == pytest.approx(reference_point(128, -SLOPE)[0], rel=1e-9)
    assert rising.operating_point(128)[0] > 1.02 * steady.operating_point(128)[0]


def test_no_crossing_inside_the_sweep_fails():
    # vring of 0.4 V + I / 2e-6 passes 1 V long before the DAC's 7.7 uA
    found = model.Model(model.Dac(VOLTS, dac_table()), model.Ring(ring_runs(gain=2e-6)))
    with pytest.raises(model.ModelError):
        found.operating_point(0)


def test_error_and_search_code_on_a_known_curve():
    found = model.Model(model.Dac(VOLTS, dac_table()), model.Ring(ring_runs()))
    frequency = {code: 1e14 * reference_point(code)[0] ** 0.8 for code in range(256)}
    mult = 16
    goal = 1e14 * reference_point(100)[0] ** 0.8
    scale = mult * 1e8 / goal
    scaled = model.Model(model.Dac(VOLTS, dac_table()),
                         model.Ring([model.RingRun(run.current, run.volts, run.frequency * scale, 0.0)
                                     for run in ring_runs()]))
    print("search on a curve that meets 16 REF at code 100")
    assert found.error(100, mult) == pytest.approx(frequency[100] / 1.6e9 - 1, rel=1e-9)
    assert scaled.error(100, mult) == pytest.approx(0, abs=1e-9)
    assert scaled.error(101, mult) > 0 > scaled.error(99, mult)
    expected = search.search(lambda code: frequency[code] * scale, mult, 2).code
    assert scaled.search_code(mult) == expected
    assert abs(expected - 100) <= 1


def test_search_code_out_of_range_fails():
    found = model.Model(model.Dac(VOLTS, dac_table()), model.Ring(ring_runs()))
    with pytest.raises(model.ModelError):
        found.search_code(16)


def sweep_text(count, volts=VOLTS, scale=1.0):
    lines = []
    for number in range(count):
        for code in range(256):
            for held in volts:
                lines.append(f" {held:.10e}  {(number + 1) * (384 + code) * UNIT * scale:.10e}")
    return "\n".join(lines) + "\n"


def test_sweeps_are_read_trim_by_trim():
    first, second = model.parse_sweeps(sweep_text(2), VOLTS, 2)
    assert first.current(5, 0.8) == pytest.approx(389 * UNIT, rel=1e-9)
    assert second.current(5, 0.8) == pytest.approx(2 * 389 * UNIT, rel=1e-9)


def test_sweeps_with_missing_rows_fail():
    text = sweep_text(2)
    with pytest.raises(model.ModelError):
        model.parse_sweeps(text, VOLTS, 3)
    with pytest.raises(model.ModelError):
        model.parse_sweeps("\n".join(text.splitlines()[:-1]), VOLTS, 2)


def test_sweeps_held_elsewhere_or_garbled_fail():
    with pytest.raises(model.ModelError):
        model.parse_sweeps(sweep_text(1, volts=VOLTS + 0.01), VOLTS, 1)
    with pytest.raises(model.ModelError):
        model.parse_sweeps(sweep_text(1).replace("e-06", "e-O6", 1), VOLTS, 1)
    with pytest.raises(model.ModelError):
        model.parse_sweeps(sweep_text(1, scale=-1.0), VOLTS, 1)


def test_fed_ring_has_no_dac_and_no_bias():
    netlist = "\n".join((spice.ROOT / f"cells/{cell}.spice").read_text() for cell in ("dco_dac", "dco_core"))
    core = model.fed_core(netlist)
    top = model.fed_top((spice.ROOT / "cells/ilcm_analog.spice").read_text())
    print("dco_core_fed and ilcm_fed")
    assert core.splitlines()[0].startswith(".subckt dco_core_fed ")
    assert "dco_dac" not in core and "xring" in core and "xninj" in core
    assert top.splitlines()[0].startswith(".subckt ilcm_fed ")
    assert "dco_core_fed" in top and "ilcm_bias" not in top and "cap_cmim" not in top
    for kept in ("xpulse", "xlevel", "xout", "xdiv1", "xdiv2", "xstop", "xen", "xinj"):
        assert any(line.startswith(kept + " ") for line in top.splitlines())


def test_fed_ring_refuses_a_changed_netlist():
    analog = (spice.ROOT / "cells/ilcm_analog.spice").read_text()
    with pytest.raises(model.ModelError):
        model.fed_top(analog.replace("xwire_inj inj vss", "xtrim inj vbp"))
    with pytest.raises(model.ModelError):
        model.fed_core((spice.ROOT / "cells/dco_ring.spice").read_text())
    with pytest.raises(model.ModelError):
        model.fed_core(".subckt dco_core a b\nxring a b dco_ring\n.ends dco_core\n")


def fake_corner(monkeypatch, scale):
    """A Corner on the hand-solved DAC and a ring scaled to meet 16 REF at code 100 when scale is 1."""
    goal = 1e14 * reference_point(100)[0] ** 0.8
    ran = []

    def sweeps(name, trims, vdd=None, temp=None):
        return {trim_value: model.Dac(VOLTS, dac_table()) for trim_value in trims}

    def rings(name, starts, vdd=None, temp=None):
        ran.extend(current for current, _ in starts)
        return [model.RingRun(current, 0.4 + current / 2.5e-5, 1.6e9 * scale * (1e14 * current ** 0.8) / goal, 0.0)
                for current, _ in starts]

    monkeypatch.setattr(model, "dac_sweeps", sweeps)
    monkeypatch.setattr(model, "ring_runs", rings)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return model.Corner("fake", [10]), ran


def test_corner_refines_around_the_search_code(monkeypatch):
    corner, ran = fake_corner(monkeypatch, 1.0)
    result = corner.search(16, 10)
    expected = search.search(lambda code: 1.6e9 * (reference_point(code)[0] / reference_point(100)[0]) ** 0.8, 16, 2)
    print(f"search code {result.code} after {len(ran)} ring runs")
    assert result.code == expected.code and not result.err
    assert len(ran) >= 6
    assert min(ran[4:]) < corner.model(10).operating_point(result.code)[0] < max(ran[4:])


def test_corner_keeps_a_search_that_ends_with_err(monkeypatch):
    corner, _ = fake_corner(monkeypatch, 0.8)
    result = corner.search(16, 10)
    assert result.err and result.code == 255
