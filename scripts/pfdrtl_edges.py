"""Reference and cco edges of the pfdrtl testbench, one case after another, so that one
detector of each form sees every case."""

# divided reference, in ns
PERIOD = 1e9 / 4.092e6
START = 60.0
EDGE = 1.0

# Sweeps of lag and lead across the clean threshold. The points sit half a step off the
# transistor PFD's own threshold, since a point on it reads clean or not by a picosecond.
STEP = 0.05
SWEEP = 14

# Walking cases, each (cycles, cco period over the reference's, first cco edge after its
# reference edge in ns). The 1 % case walks through the clean window from a lead of 10 ns, the
# 5 % one through every phase error, as in acquisition.
WALKS = [(8, 1.01, -10.0), (21, 0.95, 2.0)]

# the reference stops and the cco runs on
STOPPED = 3


def segments(threshold):
    """Each case as (cycles, period ratio, first cco edge after its reference edge)."""
    low = threshold - STEP * (SWEEP - 1) / 2
    return [(1, 1.0, 0.0),
            (SWEEP, 1 + STEP / PERIOD, low),
            (SWEEP, 1 - STEP / PERIOD, -low)] + WALKS


def edges(threshold):
    """Rising-edge times of the reference and of the cco, in ns, for a clean threshold in ns."""
    if not 0.5 < threshold < 20:
        raise ValueError(f"a clean threshold of {threshold:g} ns is not a PFD's")
    ref, cco = [], []
    t = START
    for cycles, ratio, offset in segments(threshold):
        for k in range(cycles):
            ref.append(t + k * PERIOD)
            cco.append(t + offset + k * PERIOD * ratio)
        t += cycles * PERIOD
    cco += [cco[-1] + PERIOD * (k + 1) for k in range(STOPPED)]
    for earlier, later in zip(cco, cco[1:]):
        if later - earlier < PERIOD / 2 + 2 * EDGE:
            raise ValueError("cco edges closer than its high time")
    return ref, cco


# Each edge is written as this many straight pieces of one ramp, so that every piece ends in a
# breakpoint. With one piece, ngspice's step grew to 0.2 ns inside a cco edge and the next step
# failed at fast ('timestep too small' in the reference's drive buffer at 1.77 us).
PIECES = 5


def ramp(start, rising):
    """PWL points of one edge from start, in ns, the first on its lower or upper level."""
    points = []
    for k in range(PIECES + 1):
        part = k / PIECES if rising else 1 - k / PIECES
        level = "0" if part == 0 else "{vdd}" if part == 1 else f"{{vdd*{part:g}}}"
        points.append(f"{start + EDGE * k / PIECES:.4f}n {level}")
    return points


def pwl(name, node, rises):
    """A PWL source of a square wave, high for half the reference period after each rise."""
    points = ["0 0"]
    for rise in rises:
        points += ramp(rise, True) + ramp(rise + PERIOD / 2, False)
    lines = [f"{name} {node} 0 pwl("] + [f"+ {' '.join(points[k:k + 8])}" for k in range(0, len(points), 8)] + ["+ )"]
    return "\n".join(lines)
