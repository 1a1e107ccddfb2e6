import numpy as np
import pytest

import ringmeasure
from measure import MeasureError


def ring(freq, amplitude, duration=8e-6, step=2e-9, sign=1):
    t = np.arange(0, duration, step)
    return t, sign * amplitude * np.sin(2 * np.pi * freq * t + 0.3)


def test_settled_tone_of_a_known_ring():
    t, y = ring(4.092e6, 0.1)
    freq, amplitude, drift = ringmeasure.settled_tone(t, y, 0.2e-6)
    assert freq == pytest.approx(4.092e6, rel=1e-5)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert abs(drift) < 1e-4


def test_settled_tone_counts_cycles_not_crossings():
    t, y = ring(4.092e6, 0.1, sign=-1)
    freq, _, _ = ringmeasure.settled_tone(t, y, 0.2e-6)
    assert freq == pytest.approx(4.092e6, rel=1e-5)


def test_settled_tone_refuses_a_drifting_ring():
    t = np.arange(0, 8e-6, 1e-9)
    phase = 2 * np.pi * 4.092e6 * t * (1 + 0.02 * t / 8e-6)
    with pytest.raises(MeasureError):
        ringmeasure.settled_tone(t, 0.1 * np.sin(phase), 0.2e-6)


def test_settled_tone_needs_enough_cycles():
    t, y = ring(4.092e6, 0.1, duration=6e-6)
    with pytest.raises(MeasureError):
        ringmeasure.settled_tone(t, y, 0.2e-6, cycles=8)
    with pytest.raises(MeasureError):
        ringmeasure.settled_tone(t, y, 0.2e-6, skip=22)
    with pytest.raises(MeasureError):
        ringmeasure.settled_tone(t, np.full_like(t, np.nan), 0)


def test_tracking_ratios_and_worst_deviation():
    ratios, worst = ringmeasure.tracking_ratios([4.0e6, 4.1e6, 4.2e6], [4.0e6, 4.0e6, 4.2e6])
    assert list(ratios) == pytest.approx([1.0, 1.025, 1.0])
    assert worst == pytest.approx(2.5)
    _, worst = ringmeasure.tracking_ratios([3.9e6], [4.0e6])
    assert worst == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        ringmeasure.tracking_ratios([4.0e6, 4.1e6], [4.0e6])
    with pytest.raises(MeasureError):
        ringmeasure.tracking_ratios([], [])


def test_settled_tone_skips_the_start():
    t = np.arange(0, 8e-6, 1e-9)
    y = np.sin(2 * np.pi * np.where(t < 2e-6, 3e6 * t, 3e6 * 2e-6 + 4.092e6 * (t - 2e-6)))
    freq, _, _ = ringmeasure.settled_tone(t, y, 0, skip=20)
    assert freq == pytest.approx(4.092e6, rel=1e-4)


def test_lock_search_on_a_bent_curve():
    # 16 MHz/V at 0.75 V, bending upwards; exact lock at 0.75 V
    def tone(vtune):
        return 4.092e6 + 16e6 * (vtune - 0.75) + 40e6 * (vtune - 0.75) ** 2, 0.1

    vlock, points = ringmeasure.lock_search(tone, (0.70, 0.85), 4.092e6)
    assert vlock == pytest.approx(0.75, abs=2e-3)
    assert len(points) == 3
    assert points[2][0] == pytest.approx(0.7389, abs=1e-4)


def test_lock_search_refuses_a_falling_ring_or_one_start_point():
    with pytest.raises(MeasureError):
        ringmeasure.lock_search(lambda v: (8e6 - 5e6 * v, 0.1), (0.70, 0.85), 4.092e6)
    with pytest.raises(MeasureError):
        ringmeasure.lock_search(lambda v: (4e6, 0.1), (0.70,), 4.092e6)


def follow(frequency):
    runs = []

    def tone(vtune):
        runs.append(vtune)
        return frequency(vtune), 0.08

    return tone, runs


def test_follow_search_on_a_straight_line():
    tone, runs = follow(lambda v: 4.092e6 + 20e6 * (v - 0.70))
    vlock, gain, points = ringmeasure.follow_search(tone, 0.77, 4.092e6, 16e6)
    assert vlock == pytest.approx(0.70, abs=1e-6)
    assert gain == pytest.approx(20e6, rel=1e-6)
    assert runs[0] == 0.77
    assert runs[1] == pytest.approx(0.77 - 1.4e6 / 16e6)
    assert len(points) == 3


def test_follow_search_on_a_curve_from_either_side():
    def curve(v):
        return 4.092e6 + 13e6 * (v - 0.84) - 8e6 * (v - 0.84) ** 2

    for gain in (9e6, 25e6):
        tone, _ = follow(curve)
        vlock, slope, _ = ringmeasure.follow_search(tone, 0.77, 4.092e6, gain)
        assert curve(vlock) == pytest.approx(4.092e6, rel=2e-4)
        assert slope == pytest.approx(13e6, rel=0.05)


def test_follow_search_keeps_the_last_two_points_apart():
    tone, runs = follow(lambda v: 4.092e6 + 16e6 * (v - 0.75))
    vlock, _, _ = ringmeasure.follow_search(tone, 0.77, 4.092e6, 16e6, spacing=0.005)
    assert vlock == pytest.approx(0.75, abs=1e-6)
    assert abs(runs[2] - runs[1]) == pytest.approx(0.005)


def test_follow_search_refuses_a_falling_ring_or_no_tone():
    tone, _ = follow(lambda v: 4.092e6 - 16e6 * (v - 0.75))
    with pytest.raises(MeasureError):
        ringmeasure.follow_search(tone, 0.77, 4.092e6, 16e6)
    tone, _ = follow(lambda v: float("nan"))
    with pytest.raises(MeasureError):
        ringmeasure.follow_search(tone, 0.77, 4.092e6, 16e6)
    tone, _ = follow(lambda v: 4.092e6)
    with pytest.raises(MeasureError):
        ringmeasure.follow_search(tone, 0.77, 4.092e6, 0)
