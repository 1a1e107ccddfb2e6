import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import refsteps  # noqa: E402


def corners(text):
    points = []
    for match in re.finditer(r"pulse\(0 1u (\S+)n (\S+)n (\S+)n (\S+)n", text):
        delay, rise, fall, width = map(float, match.groups())
        points += [delay, delay + rise, delay + rise + width, delay + rise + width + fall]
    return sorted(round(point, 2) for point in points)


def test_committed_file_is_generated():
    assert (ROOT / "benches" / "refsteps.spice").read_text() == refsteps.text()


def test_windows_cover_both_edges_every_tenth_of_a_ns():
    points = corners(refsteps.text())
    rising = [p for p in points if p < 30]
    falling = [p for p in points if p > 30]
    assert rising[0] == 9.5 and rising[-1] >= 16.5
    assert falling[0] == 40.05 and falling[-1] >= 47.05
    for window in (rising, falling):
        gaps = [b - a for a, b in zip(window, window[1:])]
        assert max(gaps) <= 0.1 + 1e-9
