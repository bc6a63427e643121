"""DCO model arithmetic."""

import math

import numpy as np
import pytest

from ilcm import model, search, spice, trim

VOLTS = np.array([0.6, 0.8, 1.0])
UNIT = 20e-9
SLOPE = 0.25


def dac_table(slope=SLOPE, unit=UNIT):
    """(384 + code) units of unit, falling by slope per volt above 0.6 V."""
    codes = np.arange(256)[:, None]
    return (384 + codes) * unit * (1 - slope * (VOLTS[None, :] - 0.6))


def ring_runs(currents=(5e-6, 10e-6, 20e-6), gain=2.5e-5, scale=1.0):
    """A ring whose vring is 0.4 V + I / gain and whose frequency is scale 1e14 I^0.8."""
    return [model.RingRun(current, 0.4 + current / gain, scale * 1e14 * current ** 0.8, 0.0) for current in currents]


def reference_point(code, slope=SLOPE, gain=2.5e-5, unit=UNIT):
    # I = a (1 - s (v - 0.6)) with v = 0.4 + I / g, solved by hand
    full = (384 + code) * unit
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


def basis_sweeps(unit=UNIT, leak=0.0):
    """Sweeps at the BASIS_CODES of a DAC of unit sources, each bit that is off leaking leak."""
    rows = []
    for code in model.BASIS_CODES:
        off = 8 - bin(code).count("1")
        rows.append(((384 + code) * unit + off * leak) * np.ones(VOLTS.size))
    return np.array(rows)


def test_bits_add_up_to_every_code():
    dac = model.superpose(VOLTS, basis_sweeps(leak=1e-12))
    print("superposed DAC at codes 0, 100, 255")
    assert dac.current(0, 0.8) == pytest.approx(384 * UNIT + 8e-12, rel=1e-12)
    assert dac.current(100, 0.8) == pytest.approx(484 * UNIT + 5e-12, rel=1e-12)
    assert dac.current(255, 0.8) == pytest.approx(639 * UNIT, rel=1e-12)


def test_bits_that_do_not_add_up_fail():
    sweeps = basis_sweeps()
    sweeps[9] *= 1.001
    with pytest.raises(model.ModelError):
        model.superpose(VOLTS, sweeps)


@pytest.mark.parametrize("cut", [slice(0, 9), slice(0, 10, 2)])
def test_superpose_refuses_missing_sweeps(cut):
    with pytest.raises(model.ModelError):
        model.superpose(VOLTS, basis_sweeps()[cut])


def test_span_is_linear_in_the_code():
    low, high = 384 * UNIT * np.ones(3), 639 * UNIT * np.ones(3)
    dac = model.span(VOLTS, [low, high])
    assert dac.current(128, 0.8) == pytest.approx(512 * UNIT, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.span(VOLTS, [high, low])
    with pytest.raises(model.ModelError):
        model.span(VOLTS, [low, [np.nan] * 3])


def evaluate(source, index):
    """A selector B-source's level, in units of VDD, with its selector at index."""
    expression = source.split("v=", 1)[1].replace("{vdd}", "1").replace("v(codesel)", "x").replace("v(trimsel)", "x")
    return eval(expression, {"u": lambda value: 1.0 if value > 0 else 0.0, "x": float(index)})


@pytest.mark.parametrize("name,width,values", [("code", 8, model.BASIS_CODES), ("trim", 4, (3, 12, 5))])
def test_selectors_put_each_value_on_the_pins(name, width, values):
    print(f"{name} pins for selector indices 0 to {len(values) - 1}")
    for index, value in enumerate(values):
        levels = [evaluate(model.selected(name, bit, values), index) for bit in range(width)]
        assert levels == [float(value >> bit & 1) for bit in range(width)]


def sweep_text(count, codes=model.BASIS_CODES, volts=VOLTS, scale=1.0, by_code=False):
    """Rows as ngspice appends them, trim number k giving k + 1 times the unit DAC."""
    blocks = {(number, index): [f" {held:.10e}  {(number + 1) * (384 + code) * UNIT * scale:.10e}" for held in volts]
              for number in range(count) for index, code in enumerate(codes)}
    order = sorted(blocks, key=lambda key: (key[1], key[0]) if by_code else key)
    return "\n".join(line for key in order for line in blocks[key]) + "\n"


@pytest.mark.parametrize("codes", [model.BASIS_CODES, model.RANGE_CODES])
@pytest.mark.parametrize("by_code", [False, True])
def test_sweeps_are_read_trim_by_trim_or_code_by_code(codes, by_code):
    first, second = model.parse_sweeps(sweep_text(2, codes, by_code=by_code), VOLTS, 2, codes, by_code)
    assert first.current(5, 0.8) == pytest.approx(389 * UNIT, rel=1e-9)
    assert second.current(5, 0.8) == pytest.approx(2 * 389 * UNIT, rel=1e-9)


def test_sweeps_with_missing_rows_fail():
    text = sweep_text(2)
    with pytest.raises(model.ModelError):
        model.parse_sweeps(text, VOLTS, 3)
    with pytest.raises(model.ModelError):
        model.parse_sweeps("\n".join(text.splitlines()[:-1]), VOLTS, 2)
    with pytest.raises(model.ModelError):
        model.parse_sweeps(sweep_text(1, (0, 128, 255)), VOLTS, 1, (0, 128, 255))


def test_sweeps_held_elsewhere_or_garbled_fail():
    with pytest.raises(model.ModelError):
        model.parse_sweeps(sweep_text(1, volts=VOLTS + 0.01), VOLTS, 1)
    with pytest.raises(model.ModelError):
        model.parse_sweeps(sweep_text(1).replace("e-06", "e-O6", 1), VOLTS, 1)
    with pytest.raises(model.ModelError):
        model.parse_sweeps(sweep_text(1, scale=-1.0), VOLTS, 1)


def test_ring_follows_a_power_law_and_a_line():
    ring = model.Ring(ring_runs())
    print("ring between and beyond its runs")
    for current in (4e-6, 7e-6, 15e-6, 25e-6):
        assert ring.frequency(current) == pytest.approx(1e14 * current ** 0.8, rel=1e-12)
        assert ring.current_for(1e14 * current ** 0.8) == pytest.approx(current, rel=1e-12)
        assert ring.volts(current) == pytest.approx(0.4 + current / 2.5e-5, rel=1e-12)
        assert ring.current(0.4 + current / 2.5e-5) == pytest.approx(current, rel=1e-12)


def test_spread_is_the_product_of_log_distances_to_the_runs_used():
    ring = model.Ring(ring_runs((10e-6, 11e-6, 20e-6)))
    print("spread between, on and beyond the runs")
    assert ring.spread(10.5e-6) == pytest.approx(math.log(1.05) * math.log(11 / 10.5), rel=1e-12)
    assert ring.spread(15e-6) == pytest.approx(math.log(15 / 11) * math.log(20 / 15), rel=1e-12)
    assert ring.spread(11e-6) == pytest.approx(0, abs=1e-15)
    assert ring.spread(25e-6) == pytest.approx(math.log(25 / 11) * math.log(25 / 20), rel=1e-12)
    assert ring.spread(5e-6) == pytest.approx(math.log(2) * math.log(2.2), rel=1e-12)


def test_ring_refuses_too_few_or_garbled_runs():
    with pytest.raises(model.ModelError):
        model.Ring(ring_runs()[:1])
    with pytest.raises(model.ModelError):
        model.Ring([*ring_runs()[:2], model.RingRun(20e-6, float("nan"), 1e9, 0.0)])
    with pytest.raises(model.ModelError):
        model.Ring([*ring_runs()[:2], model.RingRun(-20e-6, 0.6, 1e9, 0.0)])
    with pytest.raises(ValueError):
        model.Ring(ring_runs()).frequency(0.0)
    with pytest.raises(ValueError):
        model.Ring(ring_runs()).current_for(-1.0)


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
    assert found.volts(code) == pytest.approx(expected_volts, rel=1e-9)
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


def scaled_model(goal_code=100, mult=16, scale=1.0):
    """The hand-solved model with its ring scaled to meet mult REF at goal_code, times scale."""
    goal = 1e14 * reference_point(goal_code)[0] ** 0.8
    runs = ring_runs(scale=scale * mult * trim.REFERENCE_HZ / goal)
    return model.Model(model.Dac(VOLTS, dac_table()), model.Ring(runs))


def test_error_and_search_code_on_a_known_curve():
    found = model.Model(model.Dac(VOLTS, dac_table()), model.Ring(ring_runs()))
    frequency = {code: 1e14 * reference_point(code)[0] ** 0.8 for code in range(256)}
    mult = 16
    scaled = scaled_model()
    scale = mult * 1e8 / frequency[100]
    print("search on a curve that meets 16 REF at code 100")
    assert found.error(100, mult) == pytest.approx(frequency[100] / 1.6e9 - 1, rel=1e-9)
    assert scaled.error(100, mult) == pytest.approx(0, abs=1e-9)
    assert scaled.error(101, mult) > 0 > scaled.error(99, mult)
    expected = search.search(lambda code: frequency[code] * scale, mult, 2).code
    assert scaled.search_code(mult) == expected
    assert expected == 101


def test_search_code_out_of_range_fails():
    found = model.Model(model.Dac(VOLTS, dac_table()), model.Ring(ring_runs()))
    with pytest.raises(model.ModelError):
        found.search_code(16)


@pytest.mark.parametrize("error,code", [(0.0, 100), (0.003, 102), (-0.003, 98), (0.5, 255), (-0.5, 0)])
def test_code_nearest_an_error(error, code):
    # One code is about 0.15% of frequency here, so 0.3% is two codes either way
    assert scaled_model().code_nearest(error, 16) == code


@pytest.mark.parametrize("scale,expected", [(1.001, (99, 100)), (0.999, (100, 101)),
                                            (0.5, (254, 255)), (2.0, (0, 1))])
def test_bracket_holds_the_target_between_its_codes(scale, expected):
    found = scaled_model(scale=scale)
    low, high = found.bracket(16)
    print(f"ring scaled by {scale}: codes {low} and {high}")
    assert (low, high) == expected
    if 0 < low < 254:
        assert found.frequency(low) < 1.6e9 <= found.frequency(high)


def test_search_goal_is_where_the_count_passes_the_target():
    goal = model.search_goal(16)
    assert goal == pytest.approx(1.6e9 * (1 + 0.5 / 1024), rel=1e-12)
    assert search.window_count(goal * 1.00001, 2) == 1025
    assert search.window_count(goal * 0.99999, 2) == 1024
    assert model.search_goal(8, 0) == pytest.approx(0.8e9 * (1 + 0.5 / 32), rel=1e-12)


def test_plan_spans_many_targets_with_few_runs():
    wanted = list(55e-6 * np.exp(0.11 * np.arange(9)))
    planned = model.plan(wanted, [54e-6, 140e-6], 0.02)
    print(f"{len(planned)} runs: {', '.join(f'{current * 1e6:.1f}' for current in planned)} uA")
    assert 2 <= len(planned) <= 4
    assert all(model.spread(current, [54e-6, 140e-6, *planned]) <= 0.02 for current in wanted)


def test_plan_serves_a_close_pair_with_one_run():
    planned = model.plan([100e-6, 100.2e-6], [80e-6, 120e-6], 1e-3)
    assert planned == [pytest.approx(math.sqrt(100e-6 * 100.2e-6), rel=1e-12)]


@pytest.mark.parametrize("run,side", [(100.1e-6, -1), (99.9e-6, 1)])
def test_plan_brackets_a_current_beside_a_run_from_the_other_side(run, side):
    planned = model.plan([100e-6], [60e-6, run, 160e-6], 1e-4)
    assert planned == [pytest.approx(100e-6 * (1 + side * model.BRACKET), rel=1e-12)]


def test_plan_adds_nothing_where_the_runs_are_close():
    assert model.plan([100e-6, 101e-6], [99e-6, 102e-6], 1e-3) == []


def test_spread_needs_two_runs():
    assert model.spread(100e-6, [100e-6]) == math.inf


def test_clusters_merge_only_neighbours():
    found = model.clusters([100e-6, 100.2e-6, 110e-6, 100.1e-6])
    assert len(found) == 2
    assert found[0][0] == pytest.approx(100.1e-6, rel=1e-4)
    assert found[0][1:] == (100e-6, 100.2e-6)
    assert found[1] == (pytest.approx(110e-6, rel=1e-12), 110e-6, 110e-6)


def cell(name):
    return (spice.ROOT / f"cells/{name}.spice").read_text()


def test_logical_lines_join_continuations_and_drop_comments():
    text = "* title\nxa a b ; note\n+ c d $ more\n\nxb e f\n"
    assert model.logical_lines(text) == ["xa a b c d", "xb e f"]
    with pytest.raises(model.ModelError):
        model.logical_lines("+ a b\n")


def test_fed_ring_keeps_the_core_with_its_bias_off():
    top = model.fed_top(cell("ilcm_analog"))
    print("ilcm_fed")
    lines = top.splitlines()
    names = [line.split()[0] for line in lines]
    assert lines[0].startswith(".subckt ilcm_fed ") and " slow vring " in lines[0] and names[-1] == ".ends"
    assert "xbias" not in names and "ilcm_bias" not in top
    assert "vfed_vbp vbp vdd 0" in lines and "vfed_vbc vbc vdd 0" in lines
    for kept in ("xcore", "xpulse", "xslow", "xlevel", "xcode0", "xcd7", "xen", "xenp", "xcen", "xcbe"):
        assert kept in names


@pytest.mark.parametrize("change", [("xbias vdd vss ibias trim0", "xbias vdd vss ibias trim1"),
                                    ("vbp vbc ilcm_bias", "vbp vbc ilcm_bias\nxbias3 vdd vss ibias trim0 trim1 "
                                     "trim2 trim3 vbp vbc ilcm_bias"),
                                    ("start rep n0 n1 n2 n3 n4 dco_core", "start rep n0 n1 n2 n3 n4 dco_core2")])
def test_fed_top_refuses_a_changed_netlist(change):
    analog = cell("ilcm_analog")
    assert change[0] in analog
    with pytest.raises(model.ModelError):
        model.fed_top(analog.replace(*change))


def edges(frequency, periods, start=2.3e-9):
    return np.arange(2e-9, 2e-9 + periods * 10e-9 + 1e-12, 10e-9), np.arange(start, periods * 10e-9 + 4e-9,
                                                                                 1 / frequency)


def test_judged_frequency_counts_the_last_periods():
    ref, out = edges(1.6e9 * 1.001, 14)
    frequency, drift = model.judged_frequency(ref, out, 10)
    assert frequency == pytest.approx(1.6016e9, rel=1e-6)
    assert drift == pytest.approx(0, abs=1e-6)


def test_judged_frequency_sees_a_ring_that_still_moves():
    ref, out = edges(1.6e9, 14)
    late = out > ref[9]
    out = np.concatenate([out[~late], out[~late][-1] + np.cumsum(np.full(np.count_nonzero(late), 1 / 1.61e9))])
    frequency, drift = model.judged_frequency(ref, out, 10)
    print(f"drift {drift * 100:.3f}%")
    assert 1.6e9 < frequency < 1.61e9
    assert drift > 0.003


@pytest.mark.parametrize("late", [1.6e9 * 1.002, 1.6e9 * 0.998])
def test_judged_frequency_drift_is_the_move_between_halves(late):
    # The ring steps by 0.2% at the middle of the judged periods, up or down
    ref, out = edges(1.6e9, 14)
    kept = out[out < ref[9]]
    out = np.concatenate([kept, kept[-1] + np.cumsum(np.full(100, 1 / late))])
    _, drift = model.judged_frequency(ref, out, 10)
    assert drift == pytest.approx(0.002, rel=0.2)


def test_judged_frequency_ignores_a_swing_within_each_period():
    # The period swings by 3% within each reference period, as the pulse generator's draw makes it, while the
    # mean stays 0.25% off eight times REF: the halves count the same
    period = 1 / (0.8e9 * 1.0025)
    times, now = [], 2.3e-9
    while now < 2e-9 + 14 * 10e-9 + 2e-9:
        times.append(now)
        phase = ((now - 2e-9) % 10e-9) / 10e-9
        now += period * (1 + 0.03 * math.sin(2 * math.pi * phase))
    ref = np.arange(2e-9, 2e-9 + 14 * 10e-9 + 1e-12, 10e-9)
    frequency, drift = model.judged_frequency(ref, np.array(times), 10)
    print(f"drift of a swinging ring {drift * 100:.4f}%")
    assert frequency == pytest.approx(0.8e9 * 1.0025, rel=2e-3)
    assert drift < 5e-4


def test_judged_frequency_needs_enough_periods():
    ref, out = edges(1.6e9, 8)
    with pytest.raises(ValueError):
        model.judged_frequency(ref, out, 10)


@pytest.mark.parametrize("margins,worst", [({"xcb": 0.08, "xc7": -0.02}, ("xc7", -0.02)),
                                           ({"xc7": -0.02, "xcb": 0.08}, ("xc7", -0.02)),
                                           ({"xc0": 0.05, "xcb": 0.04}, ("xcb", 0.04)),
                                           ({"xcb": 0.04, "xc0": 0.05}, ("xcb", 0.04))])
def test_worst_margin_is_the_smallest(margins, worst):
    assert model.worst_margin(margins) == worst


@pytest.mark.parametrize("code,devices", [(0, ["xcb"]), (0x81, ["xcb", "xc0", "xc7"]), (119, ["xcb", "xc0", "xc1", "xc2",
                                                                                          "xc4", "xc5", "xc6"])])
def test_cascodes_on_follow_the_code(code, devices):
    assert [device for _, device in model.cascodes_on(code)] == devices


def test_cascodes_on_refuse_a_code_out_of_range():
    with pytest.raises(model.ModelError):
        model.cascodes_on(256)


def test_worst_margin_needs_a_cascode():
    with pytest.raises(model.ModelError):
        model.worst_margin({})


def test_margin_must_agree_with_the_device():
    assert model.checked_margin(0.0808, 0.08081, "xcb") == 0.0808
    for vsat in (0.0812, -0.0808, float("nan")):
        with pytest.raises(model.ModelError):
            model.checked_margin(0.0808, vsat, "xcb")


# Conditions on a fake corner: the DAC of trim t gives (5.5 + t) units of 16.5 nA a code unit at any vring, and the
# ring runs at 1.6 GHz near 131 uA with f = k I^0.8 and vring = 0.5 V + I / 1 mS

FAKE_VOLTS = np.array([0.2, 0.6, 1.0])


def fake_unit(trim_value):
    return (5.5 + trim_value) * 16.5e-9


def fake_frequency(current, scale):
    return scale * 1.6e9 * (current / 131e-6) ** 0.8


def fake_dac(trim_value):
    return model.Dac(FAKE_VOLTS, (384 + np.arange(256))[:, None] * fake_unit(trim_value) * np.ones(3))


class Fake:
    def __init__(self, monkeypatch, scale=1.0, vdd="1.2", temp="27", offset=0.0):
        self.runs, self.sweeps = [], []

        def sweeps(name, trims, codes=model.BASIS_CODES, step=model.DAC_STEP, vdd=None, temp=None):
            self.sweeps.append((name, tuple(trims), codes, vdd, temp))
            return {value: fake_dac(value) for value in trims}

        def rings(name, starts, vdd=None, temp=None):
            self.runs.append((name, [current for current, _ in starts], vdd, temp))
            return [model.RingRun(current, 0.5 + current / 1e-3, fake_frequency(current, scale), 0.0)
                    for current, _ in starts]

        monkeypatch.setattr(model, "dac_sweeps", sweeps)
        monkeypatch.setattr(model, "ring_runs", rings)
        monkeypatch.setattr(model, "guess_volts", lambda current: 0.5 + current / 1e-3 + offset)
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        monkeypatch.setenv("SIGNOFF_TEMP", temp)

    def count(self):
        return sum(len(currents) for _, currents, _, _ in self.runs)


def exact_search(mult, trim_value, scale=1.0):
    def frequency(code):
        return fake_frequency((384 + code) * fake_unit(trim_value), scale)

    return search.search(frequency, mult, 2)


def test_conditions_search_matches_the_exact_curve(monkeypatch):
    fake = Fake(monkeypatch)
    conditions = model.Conditions("fake")
    result = conditions.search(16, 10)
    expected = exact_search(16, 10)
    print(f"search code {result.code} after {fake.count()} ring runs")
    assert (result.code, result.err) == (expected.code, expected.err)
    assert 3 <= fake.count() <= 5
    ring = conditions.ring()
    model_now = conditions.model(10)
    for code in (result.code - 1, result.code):
        assert ring.spread(model_now.operating_point(code)[0]) <= model.SPREAD


def test_conditions_keep_a_search_that_ends_with_err(monkeypatch):
    Fake(monkeypatch, scale=0.5)
    result = model.Conditions("fake").search(16, 0)
    assert result.err and result.code == 255


def test_conditions_nearest_code_on_both_sides(monkeypatch):
    Fake(monkeypatch)
    conditions = model.Conditions("fake")
    for mult in (12, 16):
        code = conditions.nearest_code(mult, 8)
        exact = {value: abs(fake_frequency((384 + value) * fake_unit(8), 1.0) - mult * 1e8) for value in range(256)}
        print(f"N = {mult}: code {code}")
        assert code == min(exact, key=exact.get)


def test_production_trim_puts_the_code_nearest_mid_range(monkeypatch):
    fake = Fake(monkeypatch)
    conditions = model.Conditions("production", 1.2, 27)
    chosen = model.production_trims(conditions, [8, 16])
    for mult in (8, 16):
        codes = {value: exact_search(mult, value) for value in range(16)}
        expected = trim.choose({value: None if result.err else result.code for value, result in codes.items()})
        print(f"N = {mult}: trim {chosen[mult]}, code {codes[chosen[mult]].code}")
        assert chosen[mult] == expected
    assert chosen[16] > chosen[8]
    assert any(codes == model.RANGE_CODES and len(trims) == 16 for _, trims, codes, _, _ in fake.sweeps)
    assert all(vdd == 1.2 and temp == 27 for _, _, vdd, temp in fake.runs)


def test_bench_start_at_production_reuses_the_runs(monkeypatch):
    fake = Fake(monkeypatch)
    start = model.bench_start(16)
    expected = exact_search(16, start.trim)
    assert start.code == expected.code and not start.result.err
    assert start.result.release_cycles == expected.cycles + 2
    assert start.error == pytest.approx(start.model.error(start.code, 16), rel=1e-12)
    assert start.vring == pytest.approx(start.model.volts(start.code), rel=1e-12)
    assert 0 < start.error < 0.004
    assert {(vdd, temp) for _, _, vdd, temp in fake.runs} == {(1.2, 27)}


@pytest.mark.parametrize("process,volts", [("tt", 0.86), ("ss", 0.92), ("ff", 0.78), (None, 0.86)])
def test_guess_volts_follow_the_process(monkeypatch, process, volts):
    if process is None:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
    assert model.guess_volts(130e-6) == pytest.approx(volts, rel=1e-12)
    assert model.guess_volts(130e-6 * math.e) == pytest.approx(volts + 0.18, rel=1e-12)


def test_runs_started_far_off_run_again_from_their_own_vring(monkeypatch):
    fake = Fake(monkeypatch, offset=0.05)
    conditions = model.Conditions("fake")
    conditions.add([120e-6, 140e-6])
    names = [name for name, _, _, _ in fake.runs]
    print(f"batches {names}")
    assert [currents for _, currents, _, _ in fake.runs] == [[120e-6], [120e-6], [140e-6]]
    assert [run.current for run in conditions.runs] == [120e-6, 140e-6]


def test_a_prior_ring_gives_the_start(monkeypatch):
    Fake(monkeypatch, offset=1.0)
    prior = model.Ring(ring_runs())
    conditions = model.Conditions("fake", prior=prior)
    assert conditions.start(10e-6) == pytest.approx(0.8, rel=1e-12)
    conditions.runs.append(model.RingRun(10e-6, 0.85, 1e9, 0.0))
    assert conditions.start(15e-6) == pytest.approx(1.05, rel=1e-12)


def test_bench_start_at_a_corner_searches_there(monkeypatch):
    fake = Fake(monkeypatch, vdd="1.08", temp="105")
    start = model.bench_start(8)
    assert {(vdd, temp) for _, _, vdd, temp in fake.runs} == {(1.2, 27), (None, None)}
    assert start.code == exact_search(8, start.trim).code


def test_production_trim_judges_a_near_tie_on_the_full_tables(monkeypatch):
    # Scaled so that 1.6 GHz falls near code 111 at trim 10 and code 145 at trim 9, 17 codes either side of 128
    fake = Fake(monkeypatch, scale=1.02833)
    chosen = model.production_trims(model.Conditions("production", 1.2, 27), [16])[16]
    codes = {value: exact_search(16, value, 1.02833).code for value in (9, 10)}
    print(f"codes {codes}, trim {chosen}")
    assert abs(abs(codes[9] - 128) - abs(codes[10] - 128)) <= 1
    assert chosen == trim.choose(codes)
    assert {trims for _, trims, codes, _, _ in fake.sweeps if codes == model.BASIS_CODES} == {(9,), (10,)}


def test_counted_window_counts_a_steady_ring():
    ref, out = edges(1.6e9 * 0.997, 6)
    frequency, drift = model.counted_window(ref, out)
    assert frequency == pytest.approx(1.6e9 * 0.997, rel=1e-6)
    assert drift == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("late", [1.6e9 * 1.003, 1.6e9 * 0.997])
def test_counted_window_sees_a_ring_that_moves(late):
    ref, out = edges(1.6e9, 6)
    kept = out[out < ref[3]]
    out = np.concatenate([kept, kept[-1] + np.cumsum(np.full(60, 1 / late))])
    frequency, drift = model.counted_window(ref, out)
    print(f"drift {drift * 100:+.3f}%")
    assert math.copysign(1, drift) == math.copysign(1, late - 1.6e9)
    assert 0.002 < abs(drift) < 0.004


@pytest.mark.parametrize("volts,drift,bad", [(0.925, 0.0, False), (0.875, 0.0, False), (0.935, 0.0, True),
                                             (0.865, 0.0, True), (0.9, 0.0024, False), (0.9, -0.0026, True),
                                             (0.9, float("nan"), True)])
def test_unsettled_runs_started_far_off_or_moving(volts, drift, bad):
    assert model.unsettled(model.RingRun(100e-6, volts, 1e9, drift), 0.9) == bad


@pytest.mark.parametrize("scale", [0.93, 1.0, 1.08])
def test_a_prior_ring_aims_the_second_run_at_the_target(monkeypatch, scale):
    fake = Fake(monkeypatch, scale=scale)
    prior = model.Ring([model.RingRun(current, 0.5 + current / 1e-3, fake_frequency(current, 1.0), 0.0)
                        for current in (100e-6, 160e-6)])
    conditions = model.Conditions("fake", prior=prior)
    conditions.reach([1.6e9], [131e-6])
    exact = 131e-6 / scale ** 1.25
    second = fake.runs[1][1][0]
    print(f"ring scaled by {scale}: second run at {second * 1e6:.3f} uA, target {exact * 1e6:.3f} uA")
    assert [currents for _, currents, _, _ in fake.runs][0] == [131e-6]
    assert second == pytest.approx(exact if scale != 1.0 else 131e-6 * math.exp(model.BRACKET), rel=1e-6)
