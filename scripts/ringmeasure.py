"""Frequency and amplitude of the tuning ring, timed once its amplitude has settled."""

import numpy as np

from measure import MeasureError, lock_point


def rising_crossings(t, y):
    """Times where y rises through zero, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or len(t) < 2 or not np.all(np.isfinite(y)):
        raise MeasureError("the record is empty, short or holds values that are not numbers")
    index = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def settled_tone(t, y, t0, skip=20, cycles=None, least=4, tolerance=2e-3):
    """Frequency over whole cycles after the first skip from t0 (cycles of them, or all that the
    record holds), half the peak-to-peak there, and the relative drift of the frequency between
    the window's two halves.

    A drift above tolerance fails, because an amplitude still moving moves the frequency.
    """
    crossings = rising_crossings(t, y)
    crossings = crossings[crossings >= t0]
    available = len(crossings) - skip - 1
    needed = least if cycles is None else cycles
    if available < needed:
        raise MeasureError(f"{max(available, 0)} whole cycles after the first {skip}, {needed} needed")
    cycles = available if cycles is None else cycles
    crossings = crossings[skip : skip + cycles + 1]
    freq = cycles / (crossings[-1] - crossings[0])
    half = cycles // 2
    first = half / (crossings[half] - crossings[0])
    second = (cycles - half) / (crossings[-1] - crossings[half])
    drift = (second - first) / freq
    if abs(drift) > tolerance:
        raise MeasureError(f"the ring is not settled, its frequency moves {100 * drift:.3f} % within the window")
    t = np.asarray(t, dtype=float)
    window = (t >= crossings[0]) & (t <= crossings[-1])
    values = np.asarray(y, dtype=float)[window]
    return float(freq), float((values.max() - values.min()) / 2), float(drift)


def tracking_ratios(centres, rings):
    """Filter centre over ring frequency at each point, and the worst deviation from 1 in percent."""
    centres = np.asarray(centres, dtype=float)
    rings = np.asarray(rings, dtype=float)
    if len(centres) == 0 or centres.shape != rings.shape or np.any(rings <= 0) or np.any(centres <= 0):
        raise MeasureError("tracking needs one positive filter centre for each ring frequency")
    ratios = centres / rings
    return ratios, float(100 * np.max(np.abs(ratios - 1)))


def lock_search(tone, start, target):
    """vtune where the ring runs at target, from tone(vtune) = (frequency, amplitude): a straight
    line through the two start points gives a third, and the line through the third and the
    nearer start point gives the answer. Returns it with every (vtune, frequency, amplitude) run."""
    if len(start) != 2 or start[0] == start[1]:
        raise MeasureError("the lock search starts from two different vtunes")
    points = [(vtune, *tone(vtune)) for vtune in start]
    guess = lock_point([p[0] for p in points], [p[1] for p in points], target)
    near = min(points, key=lambda p: abs(p[0] - guess))
    third = (guess, *tone(guess))
    if third[0] == near[0]:
        return guess, points + [third]
    return lock_point([third[0], near[0]], [third[1], near[1]], target), points + [third]


def follow_search(tone, start, target, gain, spacing=0.005):
    """vtune where the ring runs at target, for a ring that runs on from one point to the next:
    tone(vtune) = (frequency, amplitude). The first point, at start, steps to a second by the
    nominal gain in Hz/V, the line through the two gives a third, and the answer lies on the line
    through the second and third. A third point closer than spacing to the second is moved out
    to spacing. Returns the answer, the gain on that line and every (vtune, frequency, amplitude) run."""
    if not gain > 0 or not spacing > 0:
        raise MeasureError("the follow search needs a positive gain and spacing")

    def run(vtune):
        freq, amplitude = tone(vtune)
        if not np.isfinite(freq) or freq <= 0:
            raise MeasureError(f"the ring gave no frequency at vtune {vtune:.4f} V")
        return vtune, freq, amplitude

    points = [run(start)]
    second = start + (target - points[0][1]) / gain
    if second == start:
        second = start + spacing
    points.append(run(second))
    third = lock_point([p[0] for p in points], [p[1] for p in points], target)
    if abs(third - second) < spacing:
        third = second + spacing if third >= second else second - spacing
    points.append(run(third))
    last = points[1:]
    vlock = lock_point([p[0] for p in last], [p[1] for p in last], target)
    return vlock, (last[1][1] - last[0][1]) / (last[1][0] - last[0][0]), points
