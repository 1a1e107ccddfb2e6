import pytest

import deckrun
import measure


def fake_ring(monkeypatch, frequency):
    runs = []

    def ring_tones(points, range11=False, name="ring", stop=8.3e-6):
        runs.append((name, range11, list(points)))
        return [(frequency(v), 0.1) for v in points]

    monkeypatch.setattr(deckrun, "ring_tones", ring_tones)
    return runs


def test_lock_and_gain_of_a_straight_line(monkeypatch):
    runs = fake_ring(monkeypatch, lambda v: 4.092e6 + 16e6 * (v - 0.756))
    vlock, gain = deckrun.ring_lock(range11=True)
    assert vlock == pytest.approx(0.756, abs=1e-6)
    assert gain == pytest.approx(16e6, rel=1e-6)
    assert [name for name, _, _ in runs] == ["ring11_0", "ring11_1", "ring11_2"]
    assert all(range11 for _, range11, _ in runs)


def test_curved_ring_locks_close_in_either_start_order(monkeypatch):
    def curve(v):
        return 4.092e6 + 16e6 * (v - 0.74) + -5e6 * (v - 0.74) ** 2

    fake_ring(monkeypatch, curve)
    forward, gain = deckrun.ring_lock()
    fake_ring(monkeypatch, curve)
    backward, _ = deckrun.ring_lock(start=(0.80, 0.70))
    assert curve(forward) == pytest.approx(4.092e6, rel=1e-3)
    assert backward == pytest.approx(forward, abs=1e-9)
    assert gain == pytest.approx(16e6, rel=0.15)


def test_falling_ring_fails(monkeypatch):
    fake_ring(monkeypatch, lambda v: 4.092e6 - 16e6 * (v - 0.756))
    with pytest.raises(measure.MeasureError):
        deckrun.ring_lock()
