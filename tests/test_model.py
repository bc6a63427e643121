"""DCO model on synthetic DAC tables and ring runs."""

import numpy as np
import pytest

from ilcm import measure, model, runs, spice, trim

TRIMS = np.arange(16)[:, None]
CODES = np.arange(256)[None, :]


def unit_table(scale=1e-8):
    """A synthetic DAC of (6 + TRIM)(384 + code) units, the same at every output voltage."""
    return scale * (6 + TRIMS) * (trim.BASE_UNITS + CODES) * np.ones((16, 256))


def linear_model(slope=1e13, scale=1e-8):
    dac = model.Dac([0.8, 1.0], [unit_table(scale), unit_table(scale)])
    ring = model.Ring([(50e-6, 0.85, slope * 50e-6), (350e-6, 0.95, slope * 350e-6)])
    return model.Model(dac, ring)


def test_dac_is_piecewise_linear_in_the_held_voltage():
    tables = [unit_table(), 1.1 * unit_table(), 1.15 * unit_table()]
    dac = model.Dac([0.9, 1.0, 1.1], tables)
    print("DAC current between the sweeps, and beyond the last one")
    assert dac.current(3, 40, 0.95) == pytest.approx(1.05 * tables[0][3][40], rel=1e-12)
    assert dac.current(3, 40, 1.05) == pytest.approx(1.125 * tables[0][3][40], rel=1e-12)
    assert dac.current(3, 40, 1.2) == pytest.approx(1.2 * tables[0][3][40], rel=1e-12)
    assert dac.current(3, 40, 0.8) == pytest.approx(0.9 * tables[0][3][40], rel=1e-12)


@pytest.mark.parametrize("table", [np.ones((16, 255)), -unit_table(), np.where(CODES == 7, np.nan, unit_table())])
def test_dac_refuses_a_garbled_table(table):
    with pytest.raises(model.ModelError):
        model.Dac([0.9, 1.0], [table, unit_table()])


def test_dac_refuses_sweeps_in_the_wrong_order():
    with pytest.raises(model.ModelError):
        model.Dac([1.0, 0.9], [unit_table(), unit_table()])


def test_dac_refuses_a_trim_it_did_not_sweep():
    table = np.where(TRIMS == 4, np.nan, unit_table())
    dac = model.Dac([0.9, 1.0], [table, table])
    assert dac.current(5, 0, 0.95) > 0
    with pytest.raises(model.ModelError):
        dac.current(4, 0, 0.95)


def test_ring_interpolates_a_power_law_and_vring():
    points = [(current, 0.5 + 1e3 * current, 4e11 * current ** 0.8) for current in (100e-6, 200e-6, 300e-6)]
    ring = model.Ring(reversed(points))
    print("ring frequency and vring between runs given in either order")
    assert ring.frequency(150e-6) == pytest.approx(4e11 * 150e-6 ** 0.8, rel=1e-12)
    assert ring.volts(250e-6) == pytest.approx(0.75, rel=1e-12)
    assert ring.volts(400e-6) == pytest.approx(0.9, rel=1e-12)


@pytest.mark.parametrize("points", [[(100e-6, 0.9, 1e9)],
                                    [(100e-6, 0.9, 1e9), (200e-6, 0.95, 0.9e9)],
                                    [(100e-6, 0.9, 1e9), (200e-6, float("nan"), 1.5e9)],
                                    [(100e-6, 0.9, 1e9), (-200e-6, 0.95, 1.5e9)]])
def test_ring_refuses_missing_or_garbled_runs(points):
    with pytest.raises(model.ModelError):
        model.Ring(points)


def test_operating_current_of_a_dac_in_triode():
    # I = I0 - g (v - 0.9) and v = 0.6 + b I give I = (I0 - g (0.6 - 0.9)) / (1 + g b)
    base = unit_table()
    conductance, resistance = 1e-4, 3e3
    dac = model.Dac([0.9, 1.0], [base, base - conductance * 0.1])
    ring = model.Ring([(100e-6, 0.6 + resistance * 100e-6, 1e9), (300e-6, 0.6 + resistance * 300e-6, 2e9)])
    found = model.Model(dac, ring).current(7, 200)
    expected = (base[7][200] + conductance * 0.3) / (1 + conductance * resistance)
    assert found == pytest.approx(expected, rel=1e-9)
    assert abs(found - base[7][200]) > 1e-6


def test_model_returns_each_run_at_its_own_point():
    dac = model.Dac([0.9, 1.0], [unit_table(), 0.97 * unit_table()])
    found = {(10, 100): (1.45e9, 0.93), (10, 180): (1.72e9, 0.96), (4, 50): (0.9e9, 0.91)}
    built = model.Model(dac, model.Ring(model.ring_points(dac, found)))
    for (trim_value, code), (frequency, volts) in found.items():
        assert built.frequency(trim_value, code) == pytest.approx(frequency, rel=1e-9)
        assert built.volts(trim_value, code) == pytest.approx(volts, abs=1e-9)


def test_search_lands_on_the_last_code_not_above_target():
    # f = 1e13 I and I = 1e-8 (6 + TRIM)(384 + code): at trim 10, code 116 gives exactly 800 MHz
    built = linear_model()
    assert built.frequency(10, 116) == pytest.approx(8e8, rel=1e-12)
    assert built.error(10, 117, 8) > 0 > built.error(10, 115, 8)
    assert built.search_code(8, 10) == 116


def test_production_trim_is_nearest_mid_code():
    # N = 8: trim 10 ends on code 116 and trim 9 on code 149, so trim 10 is 12 codes from 128 and wins
    built = linear_model()
    assert built.search(8, 9).code == 149
    assert built.choose_trim(8) == 10


def test_search_off_the_codes_fails():
    with pytest.raises(model.ModelError):
        linear_model(slope=1e12).search_code(8, 0)


def wrdata(path, period, swing=0.0, start=0.9, drift=0.0, stop=1.5e-7, step=2e-12):
    """REF at 100 MHz, an output whose period swings within each reference period, and vring."""
    time = np.arange(0, stop, step)
    ref = np.where((time - 2e-9) % 1e-8 < 5e-9, 1.2, 0.0) * (time >= 2e-9)
    phase = (time / period + swing / (2 * np.pi) * np.sin(2 * np.pi * time / 1e-8)) * (1 + drift * time / stop)
    out = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    vring = np.full_like(time, start)
    np.savetxt(path, np.column_stack([time, ref, out, vring]))


def test_block_run_counts_through_a_swinging_period(tmp_path):
    period = 1 / 1.6016e9
    wrdata(tmp_path / "point0.dat", period, swing=0.3)
    frequency, drift, volts = runs.read_block(tmp_path / "point0.dat", 1.2, 3, 10, 0.9)
    print(f"counted {frequency / 1e9:.6f} GHz from a period that swings by 2% within each reference period")
    assert frequency == pytest.approx(1.6016e9, rel=2e-5)
    assert abs(drift) < 2e-5
    assert volts == pytest.approx(0.9)


def pulled_wrdata(path, ratio, pull, stop=1.5e-7, step=2e-12):
    """A ring that each REF edge pulls by pull cycles times the sine of its phase, so counts beat with REF."""
    time = np.arange(0, stop, step)
    edges = 2e-9 + 1e-8 * np.arange(int(stop / 1e-8) + 1)
    phase = np.zeros_like(time)
    start = 0.0
    for begin, end in zip(np.concatenate([[0.0], edges]), np.concatenate([edges, [stop + step]])):
        inside = (time >= begin) & (time < end)
        phase[inside] = start + (time[inside] - begin) * ratio / 1e-8
        start += (end - begin) * ratio / 1e-8
        start += pull * np.sin(2 * np.pi * start)
    ref = np.where((time - 2e-9) % 1e-8 < 5e-9, 1.2, 0.0) * (time >= 2e-9)
    out = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    np.savetxt(path, np.column_stack([time, ref, out, np.full_like(time, 0.9)]))


def test_block_run_drift_ignores_the_beat_with_ref(tmp_path):
    pulled_wrdata(tmp_path / "point0.dat", 5.28, 0.02)
    time, (ref_wave, out_wave, _) = measure.read_wrdata(tmp_path / "point0.dat", 3)
    ref = measure.rising_edges(time, ref_wave, 0.6)
    out = measure.rising_edges(time, out_wave, 0.6)
    naive = measure.counted_frequency(ref, out, 8, 13) / measure.counted_frequency(ref, out, 3, 8) - 1
    _, drift, _ = runs.read_block(tmp_path / "point0.dat", 1.2, 3, 10, 0.9)
    print(f"halves of five periods differ by {naive * 100:.3f}%, beat-matched halves by {drift * 100:.4f}%")
    assert abs(naive) > 1e-3
    assert abs(drift) < 2e-4


def test_block_run_shows_a_drift_with_its_sign(tmp_path):
    wrdata(tmp_path / "point0.dat", 1 / 1.6e9, drift=0.01)
    _, drift, _ = runs.read_block(tmp_path / "point0.dat", 1.2, 3, 10, 0.9)
    assert 0.003 < drift < 0.01


def test_block_run_refuses_a_start_it_did_not_get(tmp_path):
    wrdata(tmp_path / "point0.dat", 1 / 1.6e9, start=0.92)
    with pytest.raises(spice.SimulationError):
        runs.read_block(tmp_path / "point0.dat", 1.2, 3, 10, 0.9)


def test_block_run_refuses_a_short_or_missing_trace(tmp_path):
    wrdata(tmp_path / "point0.dat", 1 / 1.6e9, stop=8e-8)
    with pytest.raises(measure.MeasureError):
        runs.read_block(tmp_path / "point0.dat", 1.2, 3, 10, 0.9)
    with pytest.raises(OSError):
        runs.read_block(tmp_path / "absent.dat", 1.2, 3, 10, 0.9)


def test_dac_ports_are_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt dco_dac vdd vbp vbc enb cb0 cb1\n+ cb2 vring\nm1 a b c d x\n.ends\n")
    assert runs.ports(netlist, "dco_dac") == ["vdd", "vbp", "vbc", "enb", "cb0", "cb1", "cb2", "vring"]
    with pytest.raises(spice.SimulationError):
        runs.ports(netlist, "dco_ring")


def test_a_source_current_is_saved_as_its_branch():
    assert runs.saved_name("i(vsupply)") == "vsupply#branch"
    assert runs.saved_name("v(xip.vring)") == "v(xip.vring)"


def fake_block_runs(asked):
    """Block runs of a ring with f = 1e13 I and vring = 0.6 + 1e3 I, recording each point asked for."""
    def block_runs(name, points, vdd=None, temp=None):
        asked.extend((trim_value, code) for trim_value, code, _ in points)
        found = {}
        for trim_value, code, _ in points:
            current = 1e-8 * (6 + trim_value) * (trim.BASE_UNITS + code)
            found[(trim_value, code)] = (1e13 * current, 0.6 + 1e3 * current)
        return found
    return block_runs


def test_refinement_runs_a_pair_around_the_search_code(monkeypatch):
    asked = []
    monkeypatch.setattr(runs, "corner", lambda: {"vdd": 1.2, "temp": 27.0})
    monkeypatch.setattr(runs, "block_runs", fake_block_runs(asked))
    monkeypatch.setattr(runs, "dac_currents", lambda name, holds, trims, vdd, temp: [unit_table()] * len(holds))
    made = model.Corner("synthetic")
    made.add(model.SPAN_POINTS)
    print("N = 8 at trim 10 lands on code 116, bracketed by runs two codes away")
    assert made.refined_code(8, 10) == 116
    assert (10, 114) in asked and (10, 118) in asked
    assert made.model.error(10, 116, 8) == pytest.approx(0, abs=1e-12)
