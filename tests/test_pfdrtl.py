import os
import sys

import numpy as np
import pytest

import measure
import pfdrtl_edges

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pfdrtl  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def square(starts, widths, end=100e-9, edge=50e-12, high=1.2):
    """A wave of straight-edged pulses, as ngspice writes it."""
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start, 0.0), (start + edge, high), (start + edge + width, high), (start + 2 * edge + width, 0.0)]
    points.append((end, 0.0))
    t, y = zip(*points)
    return np.array(t), np.array(y)


def test_pulses_have_their_widths_from_half_swing():
    t, y = square([10e-9, 40e-9], [1e-9, 2.5e-9])
    found = pfdrtl.pulses(t, y, 0.6)
    assert [start for start, _ in found] == pytest.approx([10.025e-9, 40.025e-9], abs=1e-13)
    assert [width for _, width in found] == pytest.approx([1.05e-9, 2.55e-9], abs=1e-13)


def test_width_difference_is_the_worst_pair_in_either_order():
    first = [(10e-9, 1.0e-9), (40e-9, 2.0e-9)]
    second = [(10.02e-9, 1.03e-9), (40e-9, 2.2e-9)]
    assert pfdrtl.width_difference(first, second) == pytest.approx(0.2e-9)
    assert pfdrtl.width_difference(second, first) == pytest.approx(0.2e-9)
    swapped = [(10.02e-9, 1.2e-9), (40e-9, 2.03e-9)]
    assert pfdrtl.width_difference(first, swapped) == pytest.approx(0.2e-9)


def test_a_missing_pulse_counts_its_whole_width():
    first = [(10e-9, 1.0e-9), (40e-9, 2.0e-9)]
    second = [(10e-9, 1.0e-9)]
    assert pfdrtl.width_difference(first, second) == pytest.approx(2.0e-9)
    assert pfdrtl.width_difference(second, first) == pytest.approx(2.0e-9)


def test_clean_differences_count_cycles_past_the_slack():
    edges = [0.0, 20e-9, 40e-9, 60e-9]
    grid = np.arange(0, 80e-9, 5e-12)
    first = np.interp(grid, *square([25e-9, 45e-9], [10e-9, 10e-9], end=80e-9))
    # the second bit rises 5 ns late in the second cycle and 0.3 ns late in the third
    second = np.interp(grid, *square([30e-9, 45.3e-9], [5e-9, 9.7e-9], end=80e-9))
    assert pfdrtl.clean_differences(grid, first, second, 0.6, edges, 80e-9) == 1
    assert pfdrtl.clean_differences(grid, second, first, 0.6, edges, 80e-9) == 1
    # 1.5 ns late in the last cycle too
    third = np.interp(grid, *square([30e-9, 45.3e-9, 61.5e-9], [5e-9, 9.7e-9, 5e-9], end=80e-9))
    fourth = np.interp(grid, *square([25e-9, 45e-9, 60e-9], [10e-9, 10e-9, 6.5e-9], end=80e-9))
    assert pfdrtl.clean_differences(grid, fourth, third, 0.6, edges, 80e-9) == 2


def test_clean_cycles_outside_the_record_fail():
    t, y = square([25e-9], [10e-9], end=50e-9)
    with pytest.raises(measure.MeasureError):
        pfdrtl.clean_differences(t, y, y, 0.6, [0.0, 20e-9], 80e-9)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "transistor.txt"), 5)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), 5)


def test_threshold_from_the_second_calibration_cycle():
    # cco 2 ns late, up ends 0.55 ns after it, the ref sample rises 3.2 ns after ref; the first
    # cycle's sample is 0.3 ns later and must not count
    start = pfdrtl_edges.START * 1e-9
    second = start + pfdrtl_edges.PERIOD * 1e-9
    grid = np.arange(0, 600e-9, 5e-12)
    up = np.interp(grid, *square([start + 0.2e-9, second + 0.2e-9], [2.35e-9, 2.35e-9], end=600e-9, edge=1e-15))
    sample = np.interp(grid, *square([start + 3.5e-9, second + 3.2e-9], [20e-9, 20e-9], end=600e-9, edge=1e-15))
    assert pfdrtl.threshold(grid, up, sample, 0.6, 2.0) == pytest.approx(3.2 - 0.55, abs=0.01)
    with pytest.raises(measure.MeasureError):
        pfdrtl.threshold(grid, np.zeros_like(grid), sample, 0.6, 2.0)
    with pytest.raises(measure.MeasureError):
        one = np.interp(grid, *square([start + 0.2e-9], [2.35e-9], end=600e-9, edge=1e-15))
        pfdrtl.threshold(grid, one, sample, 0.6, 2.0)


def test_capture_offset_is_the_corners_setup_fall():
    path = os.path.join(CASES, "loop_timing.svh")
    assert pfdrtl.capture_offset("tt", path) == pytest.approx(-0.031)
    assert pfdrtl.capture_offset("slow", path) == pytest.approx(-0.117)
    assert pfdrtl.capture_offset("fast", path) == pytest.approx(0.007)
    with pytest.raises(measure.MeasureError):
        pfdrtl.capture_offset("typ", path)
    with pytest.raises(measure.MeasureError):
        pfdrtl.capture_offset("tt", os.path.join(CASES, "garbled_wrdata.txt"))
    with pytest.raises(measure.MeasureError):
        pfdrtl.capture_offset("tt", os.path.join(CASES, "no_such_file.svh"))


def test_too_few_transistor_pulses_fail():
    ref, cco = pfdrtl_edges.edges(3.0)
    t = np.arange(0, (cco[-1] + 200) * 1e-9, 1e-9)
    flat = (t, [np.full_like(t, 1.2)] + [np.zeros_like(t)] * 4)
    with pytest.raises(measure.MeasureError):
        pfdrtl.compare(flat, flat, ref, cco)


def test_sweeps_walk_50_ps_a_cycle_across_the_threshold_and_the_fast_case_5_percent():
    ref, cco = pfdrtl_edges.edges(3.0)
    phase = np.array(cco[:len(ref)]) - np.array(ref)
    lag = slice(1, 1 + pfdrtl_edges.SWEEP)
    lead = slice(1 + pfdrtl_edges.SWEEP, 1 + 2 * pfdrtl_edges.SWEEP)
    assert np.diff(phase[lag]) == pytest.approx(0.05, abs=1e-9)
    assert np.diff(phase[lead]) == pytest.approx(-0.05, abs=1e-9)
    assert phase[lag][0] < 3.0 < phase[lag][-1]
    assert -phase[lead][0] < 3.0 < -phase[lead][-1]
    assert min(abs(abs(phase[1:1 + 2 * pfdrtl_edges.SWEEP]) - 3.0)) == pytest.approx(0.025, abs=1e-9)
    fast = 1 + 2 * pfdrtl_edges.SWEEP + pfdrtl_edges.WALKS[0][0]
    assert np.diff(cco[fast:fast + 5]) == pytest.approx(0.95 * pfdrtl_edges.PERIOD)
    assert len(cco) == len(ref) + pfdrtl_edges.STOPPED
    with pytest.raises(ValueError):
        pfdrtl_edges.edges(-3.0)


def test_source_edges_are_one_straight_ramp_in_pieces():
    text = pfdrtl_edges.pwl("Vref", "refs", [60.0, 304.0]).replace("{vdd}", "1.2").replace("{vdd*", "1.2*")
    numbers = text.split("pwl(")[1].replace("+", " ").replace(")", " ").replace("}", " ").replace("n ", " ").split()
    values = [eval(word) for word in numbers]
    t, y = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) >= 0)
    edge = pfdrtl_edges.EDGE
    assert np.interp(60.0 + 0.3 * edge, t, y) == pytest.approx(0.36)
    assert np.interp(60.0 + edge, t, y) == pytest.approx(1.2)
    fall = 60.0 + pfdrtl_edges.PERIOD / 2
    assert np.interp(fall + 0.25 * edge, t, y) == pytest.approx(0.9, abs=1e-3)
    assert np.interp(fall + edge, t, y) == pytest.approx(0.0, abs=1e-3)
    assert np.count_nonzero((t > 60.0) & (t < 60.0 + edge)) == pfdrtl_edges.PIECES - 1
