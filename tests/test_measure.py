"""Measurements on synthetic waveforms with known answers."""

import math

import numpy as np
import pytest

from ilcm import measure
from ilcm.measure import MeasureError

VDD = 1.2
REF = 10e-9
EDGE = 50e-12


def clock_samples(rising, falling):
    """PWL samples of a clock that crosses VDD/2 exactly at the given edge times."""
    events = sorted([(time, 1) for time in rising] + [(time, 0) for time in falling])
    time, value = [0.0], [0.0]
    for when, level in events:
        start, stop = (0.0, VDD) if level else (VDD, 0.0)
        time += [when - EDGE / 2, when + EDGE / 2]
        value += [start, stop]
    time.append(time[-1] + 1e-9)
    value.append(value[-1])
    return np.array(time), np.array(value)


def grid(first, period, count):
    return first + period * np.arange(count)


# edge times

def test_rising_edges_interpolate():
    time = np.array([0.0, 100e-12, 200e-12, 300e-12])
    value = np.array([0.0, 1.2, 1.2, 0.0])
    assert measure.rising_edges(time, value, 0.6) == pytest.approx([50e-12], abs=1e-18)
    assert measure.rising_edges(time, value, 0.3) == pytest.approx([25e-12], abs=1e-18)


def test_rising_edges_ignore_falling_edges():
    rising = [1e-9, 3e-9, 5e-9]
    falling = [2e-9, 4.5e-9]
    time, value = clock_samples(rising, falling)
    assert measure.rising_edges(time, value, VDD / 2) == pytest.approx(rising, abs=1e-18)
    inverted = measure.rising_edges(time, VDD - value, VDD / 2)
    assert inverted == pytest.approx(falling, abs=1e-18)


def test_rising_edges_hysteresis():
    time = np.array([0, 1, 2, 3, 4, 5, 6], dtype=float) * 1e-10
    value = np.array([0.0, 0.7, 0.55, 0.7, 1.2, 0.0, 1.2])
    assert len(measure.rising_edges(time, value, 0.6)) == 3
    assert len(measure.rising_edges(time, value, 0.6, hysteresis=0.1)) == 2


@pytest.mark.parametrize("time,value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_rising_edges_reject_bad_waveforms(time, value):
    with pytest.raises(MeasureError):
        measure.rising_edges(time, value, 0.5)


def test_pulse_widths_of_unequal_pulses():
    # A pulse cut by the trace's end, or high from its start, is not whole
    time, value = clock_samples([1e-9, 3e-9, 5e-9], [1.3e-9, 3.45e-9])
    assert measure.pulse_widths(time, value, VDD / 2) == pytest.approx([0.3e-9, 0.45e-9], abs=1e-15)
    inverted = measure.pulse_widths(time, VDD - value, VDD / 2)
    assert inverted == pytest.approx([1.7e-9, 1.55e-9], abs=1e-15)


@pytest.mark.parametrize("time,value", [
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 0.0, 0.0])),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.2, 1.2])),
    (np.array([0.0, 1e-9]), np.array([0.0, float("nan")])),
])
def test_pulse_widths_need_a_whole_pulse(time, value):
    with pytest.raises(MeasureError):
        measure.pulse_widths(time, value, 0.6)


def test_periods_in_order():
    assert measure.periods([0.0, 1e-9, 2.5e-9]) == pytest.approx([1e-9, 1.5e-9])
    with pytest.raises(MeasureError):
        measure.periods([1e-9])
    with pytest.raises(MeasureError):
        measure.periods([2e-9, 1e-9])


# counts per reference period

def test_counts_with_edges_on_reference_edges():
    refs = grid(5e-9, REF, 11)
    outs = grid(5e-9, REF / 8, 90)
    counts = measure.counts_per_period(refs, outs, 8, end_time=refs[-1] + 1e-9)
    assert counts.tolist() == [8] * 10


def test_counts_find_extra_and_missing_edges():
    refs = grid(5e-9, REF, 11)
    outs = list(grid(5e-9, REF / 16, 176))
    del outs[5 * 16 + 3]
    outs = sorted(outs + [5e-9 + 3 * REF + 1.4 * REF / 16])
    counts = measure.counts_per_period(refs, outs, 16, end_time=refs[-1] + 1e-9)
    expected = [16] * 10
    expected[3] = 17
    expected[5] = 15
    assert counts.tolist() == expected


def test_counts_window_starts_half_an_output_period_late():
    refs = grid(5e-9, REF, 5)
    period = REF / 16
    base = list(grid(5e-9, period, 80))
    early = sorted(base + [refs[2] + 0.4 * period])
    late = sorted(base + [refs[2] + 0.6 * period])
    assert measure.counts_per_period(refs, early, 16, end_time=1e-6).tolist() == [16, 17, 16, 16]
    assert measure.counts_per_period(refs, late, 16, end_time=1e-6).tolist() == [16, 16, 17, 16]


def test_counts_drop_cut_windows_and_keep_dead_ones():
    refs = grid(5e-9, REF, 6)
    outs = grid(5e-9, REF / 8, 17)
    counts = measure.counts_per_period(refs, outs, 8, end_time=refs[-1])
    assert counts.tolist() == [8, 8, 0, 0]
    counts = measure.counts_per_period(refs, [], 8, end_time=refs[-1] + 1e-9)
    assert counts.tolist() == [0] * 5


def test_counts_reject_bad_input():
    with pytest.raises(MeasureError):
        measure.counts_per_period([5e-9], [1e-9], 8, end_time=1e-6)
    with pytest.raises(MeasureError):
        measure.counts_per_period(grid(0, REF, 3), [1e-9], 0, end_time=1e-6)
    with pytest.raises(MeasureError):
        measure.counts_per_period(grid(0, REF, 3), [2e-9, 1e-9], 8, end_time=1e-6)
    with pytest.raises(MeasureError):
        measure.counts_per_period(grid(0, REF, 3), [1e-9], 8, end_time=5e-9)


def test_periods_off_counts_only_the_last_periods():
    counts = [9, 7] + [8] * 3 + [9, 8, 8, 7, 8, 8, 8, 8, 8, 8]
    assert measure.periods_off(counts, 8, 10) == 2
    assert measure.periods_off(counts[::-1], 8, 10) == 4
    assert measure.periods_off([8] * 10, 8, 10) == 0
    with pytest.raises(MeasureError):
        measure.periods_off([8] * 9, 8, 10)


def test_settle_cycle():
    assert measure.settle_cycle([6, 9, 8, 7, 8, 8, 8], 8) == 4
    assert measure.settle_cycle([9, 7, 8, 8], 8) == 2
    assert measure.settle_cycle([7, 9, 8, 8], 8) == 2
    assert measure.settle_cycle([8, 8, 8], 8) == 0
    assert measure.settle_cycle([16, 15, 16], 16) == 2
    with pytest.raises(MeasureError):
        measure.settle_cycle([8, 8, 7], 8)
    with pytest.raises(MeasureError):
        measure.settle_cycle([], 8)


# first edge after each injection

def spread_case(delays):
    refs = grid(5e-9, REF, len(delays) + 1)
    outs = []
    for ref, delay in zip(refs, delays):
        outs += list(ref + delay + grid(0.0, REF / 8, 8))
    return refs, np.array(outs)


def test_edge_spread():
    refs, outs = spread_case([300e-12, 120e-12, 100e-12, 130e-12])
    assert measure.edge_spread(refs, outs, start=1) == pytest.approx(30e-12, abs=1e-18)
    assert measure.edge_spread(refs, outs) == pytest.approx(200e-12, abs=1e-18)
    assert measure.first_edge_delays(refs, outs, 1) == pytest.approx([120e-12, 100e-12, 130e-12], abs=1e-18)

    refs, outs = spread_case([300e-12, 130e-12, 100e-12, 120e-12])
    assert measure.edge_spread(refs, outs, start=1) == pytest.approx(30e-12, abs=1e-18)


def test_edge_spread_rejects_empty_periods():
    refs, outs = spread_case([100e-12, 120e-12, 110e-12])
    kept = outs[(outs < refs[1]) | (outs >= refs[2])]
    with pytest.raises(MeasureError):
        measure.edge_spread(refs, kept)
    with pytest.raises(MeasureError):
        measure.edge_spread(refs, outs, start=3)
    with pytest.raises(MeasureError):
        measure.edge_spread(refs, [])


# time-interval error

def test_tie_of_single_displacements():
    refs = grid(5e-9, REF, 5)
    outs = grid(5e-9 + 200e-12, REF / 16, 64)
    outs[5] += 20e-12
    outs[40] += 5e-12
    assert measure.tie_peak_to_peak(refs, outs, 16) == pytest.approx(20e-12, abs=1e-17)
    outs[40] -= 20e-12
    assert measure.tie_peak_to_peak(refs, outs, 16) == pytest.approx(35e-12, abs=1e-17)
    error = measure.time_interval_error(refs, outs, 16)
    assert error[5] - error[0] == pytest.approx(20e-12, abs=1e-17)
    assert error[40] - error[0] == pytest.approx(-15e-12, abs=1e-17)


def test_tie_of_frequency_error_accumulates():
    refs = grid(5e-9, REF, 5)
    outs = grid(5e-9 + 100e-12, REF / 8 * (1 + 1e-3), 32)
    assert measure.tie_peak_to_peak(refs, outs, 8) == pytest.approx(31 * REF / 8 * 1e-3, rel=1e-6)
    assert measure.tie_peak_to_peak(refs, outs, 16) > 1e-9


def test_tie_shows_missing_edge_as_a_period():
    refs = grid(5e-9, REF, 5)
    outs = np.delete(grid(5e-9 + 100e-12, REF / 8, 32), 12)
    assert measure.tie_peak_to_peak(refs, outs, 8) == pytest.approx(REF / 8, rel=1e-9)


def test_tie_starts_at_the_given_reference_edge():
    refs = grid(5e-9, REF, 5)
    outs = grid(5e-9 + 100e-12, REF / 8, 32)
    outs[3] += 50e-12
    assert measure.tie_peak_to_peak(refs, outs, 8) == pytest.approx(50e-12, abs=1e-17)
    assert measure.tie_peak_to_peak(refs, outs, 8, start=1) == pytest.approx(0.0, abs=1e-17)


def test_tie_rejects_bad_input():
    refs = grid(5e-9, REF, 3)
    with pytest.raises(MeasureError):
        measure.tie_peak_to_peak(refs, [6e-9], 8)
    with pytest.raises(MeasureError):
        measure.tie_peak_to_peak(refs, grid(6e-9, 1e-9, 10), 0)
    with pytest.raises(MeasureError):
        measure.tie_peak_to_peak(refs, grid(6e-9, 1e-9, 10), 8, start=2)


# reading ngspice output

def test_parse_wrdata_layouts():
    pairs = "0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n2e-9 0.5 2e-9 0.6\n"
    time, (first, second) = measure.parse_wrdata(pairs, 2)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert first.tolist() == [0.1, 0.3, 0.5]
    assert second.tolist() == [0.2, 0.4, 0.6]

    single = " time v(ref) v(out)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n"
    time, (first, second) = measure.parse_wrdata(single, 2)
    assert first.tolist() == [0.1, 0.3]
    assert second.tolist() == [0.2, 0.4]


@pytest.mark.parametrize("text,count", [
    ("", 1),
    ("0 0.1\n", 1),
    ("0 0.1\n1e-9 0.2 3\n", 1),
    ("0 0.1\n1e-9 abc\n", 1),
    ("0 0.1\n1e-9 0.2\n", 2),
    ("0 0.1 0 0.2\n1e-9 0.3 2e-9 0.4\n", 2),
    ("1e-9 0.1\n0 0.2\n", 1),
    ("0 0.1\n1e-9 nan\n", 1),
    ("0 0.1 garbage\n1e-9 0.2 0.3\n2e-9 0.2 0.3\n", 2),
    ("0 0.1\n2e-9 0.2\n1e-9 0.3\n", 1),
    ("1e-9 0.1\n1e-9 0.2\n", 1),
])
def test_parse_wrdata_rejects_garbled_output(text, count):
    with pytest.raises(MeasureError):
        measure.parse_wrdata(text, count)


def test_parse_wrdata_keeps_the_last_of_a_repeated_time():
    print("repeated time point, as ngspice writes at an event")
    time, (value,) = measure.parse_wrdata("0 0.0\n1e-9 0.2\n1e-9 0.9\n2e-9 1.0\n", 1)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(value) == [0.0, 0.9, 1.0]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


NGSPICE_LOG = """
Circuit: lock bench
No. of Data Rows : 617768
t_rst               =  5.002500e-08
t_inj               =  5.760070e-06 at=  5.760070e-06
code_final          =  8.300000e+01
Note: Simulation executed from .control section
"""


def test_parse_values():
    values = measure.parse_values(NGSPICE_LOG, ["t_inj", "CODE_FINAL"])
    assert values == {"t_inj": 5.76007e-06, "CODE_FINAL": 83.0}


@pytest.mark.parametrize("text", [
    NGSPICE_LOG.replace("code_final          =  8.300000e+01\n", ""),
    NGSPICE_LOG.replace("8.300000e+01", "failed"),
    NGSPICE_LOG + "code_final = 84\n",
    "",
])
def test_parse_values_rejects_missing_or_failed(text):
    with pytest.raises(MeasureError):
        measure.parse_values(text, ["t_inj", "code_final"])


# from a wrdata file to the lock figures

def test_lock_figures_from_wrdata_file(tmp_path):
    mult = 8
    refs = grid(5e-9, REF, 13)
    delays = [0.0] * 3 + [80e-12, 60e-12, 90e-12, 70e-12, 75e-12, 85e-12, 65e-12, 80e-12, 70e-12, 75e-12]
    outs = []
    for index, (ref, delay) in enumerate(zip(refs[:-1], delays)):
        cycles = [5, 11, 9][index] if index < 3 else mult
        outs += list(ref + delay + 40e-12 + grid(0.0, REF / cycles, cycles))
    outs = np.array(outs)
    period = REF / mult

    ref_time, ref_value = clock_samples(refs, refs + REF / 2)
    out_time, out_value = clock_samples(outs, outs + np.minimum(np.diff(np.append(outs, outs[-1] + period)) / 2, period / 2))
    time = np.union1d(ref_time, out_time)
    time = time[time <= refs[-1] + 1e-9]
    ref_column = np.interp(time, ref_time, ref_value)
    out_column = np.interp(time, out_time, out_value)
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, ref_column, time, out_column]), fmt="%.15e")

    time, (ref_wave, out_wave) = measure.read_wrdata(path, 2)
    ref_edges = measure.rising_edges(time, ref_wave, VDD / 2)
    out_edges = measure.rising_edges(time, out_wave, VDD / 2)
    assert ref_edges == pytest.approx(refs, abs=1e-16)
    assert out_edges == pytest.approx(outs, abs=1e-16)

    counts = measure.counts_per_period(ref_edges, out_edges, mult, end_time=time[-1])
    assert counts.tolist() == [5, 11, 9] + [8] * 8
    assert measure.settle_cycle(counts, mult) == 3
    assert measure.periods_off(counts, mult, 8) == 0
    assert measure.periods_off(counts, mult, 9) == 1
    settled = measure.settle_cycle(counts, mult)
    assert measure.edge_spread(ref_edges, out_edges, settled) == pytest.approx(30e-12, abs=1e-15)
    assert measure.tie_peak_to_peak(ref_edges, out_edges, mult, settled) == pytest.approx(30e-12, abs=1e-15)


def locked_trace(mult, error, delay=50e-12, periods=12):
    """Reference edges every 10 ns, and an output that restarts at each one and runs error slow."""
    ref = np.arange(periods + 1) * 10e-9
    step = 10e-9 / mult * (1 + error)
    out = np.concatenate([begin + delay + step * np.arange(mult) for begin in ref[:-1]])
    return ref, out


@pytest.mark.parametrize("mult,error", [(16, 0.005), (16, -0.003), (8, 0.012)])
def test_locked_residual_known_error(mult, error):
    ref, out = locked_trace(mult, error)
    print(f"residual at N = {mult}, error {error}")
    assert measure.locked_residual(ref, out, mult) == pytest.approx(error, abs=1e-9)


def test_locked_residual_skips_the_injected_period():
    ref, out = locked_trace(16, 0.002)
    # pull each injected edge early, as injection does
    out = out.copy()
    out[::16] -= 20e-12
    assert measure.locked_residual(ref, out, 16) == pytest.approx(0.002, abs=1e-9)


def test_locked_residual_skips_a_displaced_second_edge():
    ref, out = locked_trace(16, 0.002)
    # Push the edge after each injected one late. A skip shorter than 1.5
    # output periods takes it in and shortens the mean period by 30 ps / 14.
    out = out.copy()
    out[1::16] += 30e-12
    assert measure.locked_residual(ref, out, 16) == pytest.approx(0.002, abs=1e-9)
    out[1::16] += 300e-12
    assert measure.locked_residual(ref, out, 16) != pytest.approx(0.002, abs=1e-4)


def test_locked_residual_start_index():
    ref, fast = locked_trace(16, -0.010, periods=6)
    _, slow = locked_trace(16, 0.004, periods=6)
    out = np.concatenate([fast[fast < 30e-9], slow[slow >= 30e-9]])
    assert measure.locked_residual(ref, out, 16, start=3) == pytest.approx(0.004, abs=1e-9)
    assert measure.locked_residual(ref, out, 16, start=2) == pytest.approx((-0.010 + 3 * 0.004) / 4, abs=1e-9)
    assert measure.locked_residual(ref, out, 16) == pytest.approx((3 * -0.010 + 3 * 0.004) / 6, abs=1e-9)


@pytest.mark.parametrize("ref,out,mult", [
    ([], [1e-9, 2e-9], 16),
    ([0, 10e-9], [], 16),
    ([0, 10e-9], [1e-9, np.nan], 16),
    ([0, 10e-9], [1e-9, 2e-9], 1),
    ([0, 10e-9], [1e-9], 16),
])
def test_locked_residual_bad_input(ref, out, mult):
    with pytest.raises(measure.MeasureError):
        measure.locked_residual(ref, out, mult)


def test_edge_spread_wraps_an_edge_found_a_period_late():
    # locked edges 5 ps before and after the reference edge, N = 8 at 100 MHz
    refs = np.arange(6) * 10e-9
    early = [ref - 5e-12 + 1.25e-9 * k for ref in refs[:-1] for k in range(1, 9)]
    late = [ref + 5e-12 + 1.25e-9 * k for ref in refs[:-1] for k in range(8)]
    outs = np.sort(np.concatenate([early[:16], late[16:]]))
    print("edges on both sides of the reference edge")
    assert measure.edge_spread(refs, outs) > 1e-9
    assert measure.edge_spread(refs, outs, mult=8) == pytest.approx(10e-12, abs=1e-15)


def test_edge_spread_wrap_keeps_a_real_spread():
    refs = np.arange(5) * 10e-9
    outs = np.sort(np.concatenate([ref + delay + 1.25e-9 * np.arange(8)
                                   for ref, delay in zip(refs[:-1], (300e-12, 340e-12, 310e-12, 330e-12))]))
    assert measure.edge_spread(refs, outs, mult=8) == pytest.approx(40e-12, abs=1e-15)
    assert measure.edge_spread(refs, outs, mult=8) == measure.edge_spread(refs, outs)


# counted frequency

SWING_FAST, SWING_SLOW = 574e-12, 614e-12


def swinging_ring(periods, phase=0.3, fast=SWING_FAST, slow=SWING_SLOW, mean=None):
    """Rising edges of a ring whose period swings between fast and slow within each reference period.

    The instantaneous frequency is f0 (1 + a cos(2 pi t / REF)), so the mean
    over any whole reference period is exactly f0.
    """
    high, low = 1 / fast, 1 / slow
    depth = (high - low) / (high + low)
    mean = (high + low) / 2 if mean is None else mean

    def cycles(time):
        return phase + mean * (time + depth * REF / (2 * np.pi) * np.sin(2 * np.pi * time / REF))

    def rate(time):
        return mean * (1 + depth * np.cos(2 * np.pi * time / REF))

    end = periods * REF
    targets = np.arange(np.ceil(cycles(0.0)), np.floor(cycles(end)) + 1)
    times = (targets - phase) / mean
    for _ in range(30):
        times -= (cycles(times) - targets) / rate(times)
    return grid(0.0, REF, periods + 1), times, mean


def stepped_ring(periods, first_edge=120e-12):
    """A ring that takes each period in `periods` from the first edge after each reference edge."""
    refs = grid(0.0, REF, len(periods) + 1)
    outs, edge = [], first_edge
    for stop, period in zip(refs[1:], periods):
        while edge < stop:
            outs.append(edge)
            edge += period
    outs.append(edge)
    return refs, np.array(outs)


def test_counted_frequency_of_a_steady_ring():
    refs = grid(0.0, REF, 11)
    outs = grid(37e-12, REF / 16 * 1.001, 200)
    assert measure.counted_frequency(refs, outs, 0, 10) == pytest.approx(16 / REF / 1.001, rel=1e-9)
    assert measure.counted_frequency(refs, outs, 3, 4) == pytest.approx(16 / REF / 1.001, rel=1e-9)


def test_counted_frequency_of_a_swinging_ring():
    refs, outs, mean = swinging_ring(40)
    periods = np.diff(outs)
    print(f"ring period swings from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps")
    assert periods.min() == pytest.approx(SWING_FAST, abs=1e-12)
    assert periods.max() == pytest.approx(SWING_SLOW, abs=1e-12)

    counted = measure.counted_frequency(refs, outs, 2, 34)
    print(f"counted {counted / 1e9:.6f} GHz against {mean / 1e9:.6f} GHz")
    assert counted == pytest.approx(mean, rel=1e-4)

    # the old estimate: ten periods after the start, a count rounded from it
    begin = np.searchsorted(outs, refs[2])
    estimate = 10 / (outs[begin + 10] - outs[begin])
    span = refs[34] - refs[2]
    edges = np.count_nonzero((outs >= refs[2]) & (outs < refs[34]))
    print(f"{edges} edges counted, {round(estimate * span)} from the ten-period estimate")
    assert abs(round(estimate * span) - edges) >= 1
    assert round(counted * span) == edges


def test_counted_frequency_counts_half_open():
    refs = grid(0.0, REF, 3)
    outs = grid(0.0, REF / 8, 17)
    # an output edge on each reference edge is counted at the start only
    assert measure.counted_frequency(refs, outs, 0, 2) == pytest.approx(8 / REF, rel=1e-12)
    assert measure.counted_frequency(refs, outs, 0, 1) == pytest.approx(8 / REF, rel=1e-12)


@pytest.mark.parametrize("refs,outs,first,last", [
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), 2, 2),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), 3, 1),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), -1, 2),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), 0, 5),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), 0.0, 2),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 20), 0, 4),
    (grid(0.0, REF, 5), grid(25e-9, REF / 8, 40), 0, 4),
    (grid(0.0, REF, 5), [], 0, 2),
    (grid(0.0, REF, 5), [1e-9, 2e-9, np.nan], 0, 2),
    (grid(0.0, REF, 5), [2e-9, 1e-9, 3e-9], 0, 2),
    ([0.0], grid(1e-10, REF / 8, 40), 0, 1),
    ([], grid(1e-10, REF / 8, 40), 0, 1),
])
def test_counted_frequency_rejects_bad_input(refs, outs, first, last):
    with pytest.raises(MeasureError):
        measure.counted_frequency(refs, outs, first, last)


def test_period_frequencies_follow_each_period():
    periods = [625e-12, 610e-12, 640e-12, 600e-12]
    refs, outs = stepped_ring(periods)
    frequencies = measure.period_frequencies(refs, outs, 0, 4)
    assert frequencies == pytest.approx([1 / period for period in periods], rel=1e-9)
    assert measure.period_frequencies(refs, outs, 1, 3) == pytest.approx([1 / 610e-12, 1 / 640e-12], rel=1e-9)
    with pytest.raises(MeasureError):
        measure.period_frequencies(refs, outs, 2, 2)
    with pytest.raises(MeasureError):
        measure.period_frequencies(refs, outs, 0, 5)


@pytest.mark.parametrize("periods", [
    [625e-12, 630e-12, 621e-12, 627e-12],
    [627e-12, 621e-12, 630e-12, 625e-12],
])
def test_frequency_drift_takes_the_extremes(periods):
    refs, outs = stepped_ring(periods)
    frequencies = [1 / period for period in periods]
    expected = (1 / 621e-12 - 1 / 630e-12) / np.mean(frequencies)
    assert measure.frequency_drift(refs, outs, 0, 4) == pytest.approx(expected, rel=1e-9)
    print(f"drift {measure.frequency_drift(refs, outs, 0, 4):.5f}")


def test_frequency_drift_of_a_swinging_ring_near_the_target():
    # a swing of 3.4 % within the reference period, 0.02 % from 16 times the reference
    refs, outs, _ = swinging_ring(12, mean=16 / REF * (1 - 2e-4))
    drift = measure.frequency_drift(refs, outs, 0, 11)
    print(f"drift of a swinging ring {drift:.2e}")
    assert drift < 1e-4


def test_frequency_drift_of_a_stepped_ring():
    refs, outs = stepped_ring([625e-12] * 6 + [625e-12 * 1.001] * 4)
    assert measure.frequency_drift(refs, outs, 0, 10) == pytest.approx(1e-3, rel=2e-3)
    assert measure.frequency_drift(refs, outs, 0, 6) == pytest.approx(0.0, abs=1e-12)


def test_frequency_drift_rejects_bad_input():
    refs, outs = stepped_ring([625e-12] * 4)
    with pytest.raises(MeasureError):
        measure.frequency_drift(refs, outs, 1, 2)
    with pytest.raises(MeasureError):
        measure.frequency_drift(refs, outs[:10], 0, 4)
    with pytest.raises(MeasureError):
        measure.frequency_drift(refs, [], 0, 4)


# drift of the first edge

# Each wrap is unwrapped by REF / 16, which is 0.1 % short of the free ring's own period.
WRAP_ERROR = 0.7e-12


def free_ring(error, mult=16, periods=40, first_edge=30e-12):
    """A ring with no injection, error fast (negative) or slow (positive) against mult times the reference."""
    refs = grid(0.0, REF, periods + 1)
    outs = grid(first_edge, REF / mult * (1 + error), mult * periods + mult)
    return refs, outs


@pytest.mark.parametrize("first_edge", [30e-12, 200e-12, 400e-12, 600e-12])
def test_a_free_ring_passes_counts_but_not_edge_figures(first_edge):
    refs, outs = free_ring(-0.001, first_edge=first_edge)
    step = -0.001 * REF
    counts = measure.counts_per_period(refs, outs, 16, end_time=refs[-1] + 1e-9)
    start = counts.size - 10
    print(f"first edge {first_edge * 1e12:.0f} ps: {measure.periods_off(counts, 16, 10)} periods off")
    drift = measure.edge_drift(refs, outs, start, 16)
    assert drift == pytest.approx(9 * step, abs=WRAP_ERROR)
    assert drift < -80e-12
    assert measure.edge_spread(refs, outs, start, 16) == pytest.approx(9 * -step, abs=1e-15)


def test_a_free_ring_often_shows_no_periods_off():
    phases = np.linspace(0.0, 625e-12, 16, endpoint=False)
    clean = 0
    for first_edge in phases:
        refs, outs = free_ring(-0.001, first_edge=first_edge)
        counts = measure.counts_per_period(refs, outs, 16, end_time=refs[-1] + 1e-9)
        clean += measure.periods_off(counts, 16, 10) == 0
    print(f"{clean} of {phases.size} start phases show no period off")
    assert clean >= phases.size // 2


@pytest.mark.parametrize("error", [0.001, -0.001, 0.0005])
def test_edge_drift_sign_follows_the_error(error):
    refs, outs = free_ring(error, first_edge=300e-12)
    assert measure.edge_drift(refs, outs, 5, 16) == pytest.approx(34 * REF * error, abs=WRAP_ERROR)


def test_edge_drift_unwraps_across_the_output_period():
    # a free ring 0.1 % slow, first edge 20 ps before the wrap to 0
    refs, outs = free_ring(0.001, first_edge=625e-12 - 20e-12)
    delays = measure.first_edge_delays(refs, outs, 0)
    assert np.ptp(delays) > 500e-12
    assert measure.edge_drift(refs, outs, 0, 16) == pytest.approx(39 * REF * 0.001, abs=WRAP_ERROR)


def test_edge_drift_of_a_locked_ring():
    delays = [200e-12, 100e-12, 60e-12, 50.3e-12, 49.8e-12, 50.2e-12, 49.9e-12]
    refs, outs = spread_case(delays)
    assert measure.edge_drift(refs, outs, 3, 8) == pytest.approx(49.9e-12 - 50.3e-12, abs=1e-17)
    assert abs(measure.edge_drift(refs, outs, 3, 8)) < 1e-12
    assert measure.edge_drift(refs, outs, 0, 8) == pytest.approx(49.9e-12 - 200e-12, abs=1e-17)


def test_edge_drift_keeps_a_step_under_half_an_output_period():
    # a 200 ps move in one period stands at N = 16 (625 ps) and would fold at 312.5 ps
    refs, outs = spread_case([400e-12, 200e-12, 210e-12])
    assert measure.edge_drift(refs, outs, 0, 8) == pytest.approx(-190e-12, abs=1e-17)
    refs = grid(0.0, REF, 4)
    outs = np.sort(np.concatenate([ref + delay + grid(0.0, REF / 16, 16)
                                   for ref, delay in zip(refs[:-1], (400e-12, 200e-12, 210e-12))]))
    assert measure.edge_drift(refs, outs, 0, 16) == pytest.approx(-190e-12, abs=1e-17)
    assert measure.edge_drift(refs, outs, 0, 32) != pytest.approx(-190e-12, abs=1e-12)


def test_edge_drift_of_edges_on_both_sides_of_the_reference():
    refs = np.arange(6) * 10e-9
    early = [ref - 5e-12 + 1.25e-9 * k for ref in refs[:-1] for k in range(1, 9)]
    late = [ref + 5e-12 + 1.25e-9 * k for ref in refs[:-1] for k in range(8)]
    outs = np.sort(np.concatenate([early[:16], late[16:]]))
    assert measure.edge_drift(refs, outs, 0, 8) == pytest.approx(10e-12, abs=1e-16)
    outs = np.sort(np.concatenate([late[:16], early[16:]]))
    assert measure.edge_drift(refs, outs, 0, 8) == pytest.approx(-10e-12, abs=1e-16)


@pytest.mark.parametrize("refs,outs,start,mult", [
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), 3, 8),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), 4, 8),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 40), 0, 0),
    (grid(0.0, REF, 5), [], 0, 8),
    (grid(0.0, REF, 5), grid(1e-10, REF / 8, 12), 0, 8),
    (grid(0.0, REF, 5), [1e-9, np.nan, 3e-9], 0, 8),
    ([0.0], grid(1e-10, REF / 8, 40), 0, 8),
])
def test_edge_drift_rejects_bad_input(refs, outs, start, mult):
    with pytest.raises(MeasureError):
        measure.edge_drift(refs, outs, start, mult)


# edge spread over the settled periods

@pytest.mark.parametrize("begin,end", [(200e-12, 60e-12), (13e-12, 139e-12)])
def test_edge_spread_of_a_settling_edge(begin, end):
    # the first edge settles exponentially over 60 periods; the last ten are judged from 30 on
    index = np.arange(60)
    delays = end + (begin - end) * np.exp(-index / 8)
    refs, outs = spread_case(delays)
    judged = 60 - 10
    settled = abs(begin - end) * (np.exp(-judged / 8) - np.exp(-59 / 8))
    whole = abs(begin - end) * (1 - np.exp(-59 / 8))
    print(f"spread {measure.edge_spread(refs, outs, judged, 8) * 1e12:.3f} ps settled, "
          f"{measure.edge_spread(refs, outs, 0, 8) * 1e12:.1f} ps from the start")
    assert measure.edge_spread(refs, outs, judged, 8) == pytest.approx(settled, abs=1e-17)
    assert measure.edge_spread(refs, outs, 0, 8) == pytest.approx(whole, abs=1e-16)
    assert measure.edge_spread(refs, outs, 0, 8) > 100e-12
    assert measure.edge_spread(refs, outs, judged, 8) < 1e-12


# Start-up from EN
REF_START = 2e-9 + 10e-9 * np.arange(60)


def ring_start(enable, delay, period, count, ramp=()):
    """Edges of a ring that starts delay after enable, its first periods stretched by the ramp factors."""
    steps = [period * factor for factor in ramp] + [period] * (count - len(ramp))
    return enable + delay + np.concatenate(([0.0], np.cumsum(steps)))


def test_start_time_of_a_steady_ring():
    edges = ring_start(20e-9, 3e-9, 0.625e-9, 200)
    assert measure.start_time(REF_START, edges, 20e-9) == pytest.approx(3e-9 + 9 * 0.625e-9, abs=1e-15)


def test_start_time_waits_for_the_period_to_settle():
    # 10 ns at twice the period, then the final period: the reference period from 42 ns is the first settled one
    edges = ring_start(20e-9, 2e-9, 1e-9, 100, [2.0] * 10)
    assert measure.start_time(REF_START, edges, 20e-9) == pytest.approx(22e-9, abs=1e-15)
    assert measure.start_time(REF_START, edges, 20e-9, count=30) == pytest.approx(edges[29] - 20e-9, abs=1e-15)


def test_start_time_passes_a_swing_within_the_reference_period():
    swing = [1.1 if (index % 8) < 4 else 0.9 for index in range(300)]
    edges = ring_start(20e-9, 3e-9, 1.25e-9, 150, swing)
    assert measure.start_time(REF_START, edges, 20e-9) == pytest.approx(edges[9] - 20e-9, abs=1e-15)


def test_start_time_ignores_an_edge_before_enable():
    edges = np.concatenate(([10e-9], ring_start(20e-9, 3e-9, 0.625e-9, 200)))
    assert measure.start_time(REF_START, edges, 20e-9) == pytest.approx(3e-9 + 9 * 0.625e-9, abs=1e-15)


def test_start_time_passes_a_lone_edge_and_a_gap():
    # one edge as vring rises, then nothing for over a reference period, then the ring from 34.5 ns
    edges = np.concatenate(([21.6e-9], ring_start(20e-9, 14.5e-9, 1e-9, 100)))
    assert measure.start_time(REF_START, edges, 20e-9) == pytest.approx(22.5e-9, abs=1e-15)


@pytest.mark.parametrize("edges", [np.array([21e-9]), np.array([]), ring_start(20e-9, 3e-9, 1e-9, 8)])
def test_start_time_of_a_held_ring_is_infinite(edges):
    assert measure.start_time(REF_START, edges, 20e-9) == math.inf


def test_start_time_of_a_ring_that_never_settles_is_infinite():
    beat = 1 + 0.1 * np.sign(np.sin(2 * np.pi * np.arange(500) / 37))
    edges = ring_start(20e-9, 3e-9, 1e-9, 500, beat)
    assert measure.start_time(REF_START, edges, 20e-9) == math.inf


@pytest.mark.parametrize("refs, edges, enable", [
    (REF_START, np.array([3e-9, 2e-9, 4e-9]), 0.0), (REF_START, np.array([1e-9, np.nan]), 0.0),
    (REF_START, np.ones((2, 2)), 0.0), (REF_START, np.array([1e-9, 2e-9]), math.nan),
    (np.array([1e-9]), np.array([1e-9, 2e-9]), 0.0)])
def test_start_time_rejects_bad_input(refs, edges, enable):
    with pytest.raises(MeasureError):
        measure.start_time(refs, edges, enable)


# injection phase

def phase_case(free_delay, locked_delay, mult=8, free_scale=1.002):
    """Reference edges, output edges free-running up to edge 4 and locked after it, and the pulse start."""
    ref = grid(0.0, REF, 12)
    period = REF / mult
    free = ref[4] + free_delay + free_scale * period * np.arange(-3 * mult, 0)
    locked = np.concatenate([edge + locked_delay + period * np.arange(mult) for edge in ref[4:11]])
    return ref, np.concatenate([free, locked]), ref[4] + 100e-12


def test_injection_phase_known_answer():
    period = REF / 8
    ref, out, pulse = phase_case(0.6 * period, 0.2 * period)
    assert measure.injection_phase(ref, out, pulse, 8, 6) == pytest.approx(0.4, abs=0.01)


def test_injection_phase_sign():
    period = REF / 8
    ref, out, pulse = phase_case(0.2 * period, 0.6 * period)
    assert measure.injection_phase(ref, out, pulse, 8, 6) == pytest.approx(0.6, abs=0.01)
    ref, out, pulse = phase_case(0.6 * period, 0.2 * period)
    assert measure.injection_phase(ref, out, pulse, 8, 6) == pytest.approx(0.4, abs=0.01)


def test_injection_phase_uses_mult():
    period = REF / 16
    ref, out, pulse = phase_case(0.75 * period, 0.25 * period, mult=16)
    assert measure.injection_phase(ref, out, pulse, 16, 6) == pytest.approx(0.5, abs=0.01)
    assert measure.injection_phase(ref, out, pulse, 8, 6) != pytest.approx(0.5, abs=0.05)


def test_injection_phase_against_another_lock():
    period = REF / 8
    ref, out, pulse = phase_case(0.6 * period, 0.2 * period)
    assert measure.injection_phase(ref, out, pulse, 8, 6, locked=0.5 * period) == pytest.approx(0.1, abs=0.01)
    assert measure.injection_phase(ref, out, pulse, 8, 6, locked=0.7 * period) == pytest.approx(0.9, abs=0.01)
    assert measure.locked_delay(ref, out, 6, 8) == pytest.approx(0.2 * period, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.injection_phase(ref, out, pulse, 8, 6, locked=float("nan"))


def test_injection_phase_bad_input():
    period = REF / 8
    ref, out, pulse = phase_case(0.6 * period, 0.2 * period)
    with pytest.raises(MeasureError):
        measure.injection_phase(ref, out, ref[1] + 1e-10, 8, 6)
    with pytest.raises(MeasureError):
        measure.injection_phase(ref, out, pulse, 8, 3)
    with pytest.raises(MeasureError):
        measure.injection_phase(ref, out[out > ref[4]], pulse, 8, 6)
    with pytest.raises(MeasureError):
        measure.injection_phase(ref, out[::-1], pulse, 8, 6)
    with pytest.raises(MeasureError):
        measure.injection_phase(ref, out, float("nan"), 8, 6)


# DAC settling

def test_settling_error_known_answer():
    assert measure.settling_error(100.2e-6, 100e-6) == pytest.approx(0.002, rel=1e-9)
    assert measure.settling_error(99.9e-6, 100e-6) == pytest.approx(0.001, rel=1e-9)


def test_settling_error_takes_the_settled_value_as_reference():
    # swapped arguments give a different answer, so a swap cannot pass
    assert measure.settling_error(200e-6, 100e-6) == pytest.approx(1.0)
    assert measure.settling_error(100e-6, 200e-6) == pytest.approx(0.5)


@pytest.mark.parametrize("value,settled", [
    (1e-4, 0.0), (0.0, 1e-4), (-1e-4, 1e-4), (1e-4, -1e-4), (float("nan"), 1e-4), (1e-4, float("inf")),
    (None, 1e-4), ("failed", 1e-4),
])
def test_settling_error_rejects_bad_input(value, settled):
    with pytest.raises(MeasureError):
        measure.settling_error(value, settled)


def rippled(mean, ripple, period, count, points=40):
    time = np.linspace(0.0, count * period, count * points + 1)
    return time, mean + ripple * np.sin(2 * math.pi * time / period)


def test_cycle_average_removes_the_ripple():
    period = 600e-12
    time, value = rippled(200e-6, 20e-6, period, 40)
    edges = grid(0.0, period, 41)
    # a window of 10.5 periods, where a plain mean is off by the half cycle
    start, stop = 3.2 * period, 13.7 * period
    plain = value[(time >= start) & (time <= stop)].mean()
    average = measure.cycle_average(time, value, edges, start, stop)
    print(f"plain mean {plain * 1e6:.4f} uA, whole cycles {average * 1e6:.4f} uA")
    assert average == pytest.approx(200e-6, rel=1e-4)
    assert abs(plain / 200e-6 - 1) > 5e-4


def test_cycle_average_follows_the_window():
    period = 500e-12
    time = np.linspace(0.0, 20 * period, 2001)
    value = np.where(time < 10 * period, 1.0, 3.0)
    edges = grid(0.0, period, 21)
    assert measure.cycle_average(time, value, edges, 0.0, 9 * period) == pytest.approx(1.0)
    assert measure.cycle_average(time, value, edges, 11 * period, 20 * period) == pytest.approx(3.0)
    assert measure.cycle_average(time, value, edges, 5 * period, 15 * period) == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("start,stop,edges", [
    (2e-9, 1e-9, grid(0.0, 500e-12, 21)),
    (1.1e-9, 1.4e-9, grid(0.0, 500e-12, 21)),
    (0.0, 5e-9, grid(1e-9, 500e-12, 1)),
    (0.0, 20e-9, grid(5e-9, 500e-12, 30)),
    (0.0, 5e-9, [1e-9, np.nan]),
])
def test_cycle_average_rejects_bad_windows(start, stop, edges):
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        measure.cycle_average(time, np.ones_like(time), edges, start, stop)
