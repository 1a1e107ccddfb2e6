"""Measurements on ngspice results of the ALLIF testbenches."""

import numpy as np

F_CENTRE = 4.092e6
F_REJECT = 10.092e6


class MeasureError(Exception):
    pass


def run_cli(main, tag):
    """Runs a testbench's main(); a measurement that cannot be made exits non-zero."""
    import sys

    try:
        main()
    except MeasureError as err:
        print(f"{tag}: {err}", file=sys.stderr)
        sys.exit(1)


def read_wrdata(path, vectors, complex_values=False, rows=2):
    """Columns of an ngspice wrdata file: the scale, then one array per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"{path}: {err}") from err
    width = 3 if complex_values else 2
    if data.shape[0] < rows or data.shape[1] != width * vectors:
        raise MeasureError(f"{path}: expected {vectors} vectors, found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    scale = data[:, 0]
    if complex_values:
        columns = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    else:
        columns = [data[:, width * k + 1] for k in range(vectors)]
    return scale, columns


def resample(t, y, t0, t1, step):
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    grid = np.arange(t0, t1, step)
    return grid, np.interp(grid, t, y)


def tone(t, yi, yq, freq, t0, t1):
    """Complex amplitude of yi + j yq at freq (negative for the image side) over whole periods from t0."""
    periods = np.floor((t1 - t0) * abs(freq))
    if periods < 1:
        raise MeasureError("the window holds less than one period")
    t1 = t0 + periods / abs(freq)
    step = 1 / (abs(freq) * 64)
    grid, i = resample(t, yi, t0, t1, step)
    _, q = resample(t, yq, t0, t1, step)
    return np.mean((i + 1j * q) * np.exp(-2j * np.pi * freq * grid))


def mean_in(t, y, t0, t1):
    grid, v = resample(t, y, t0, t1, (t1 - t0) / 2000)
    return float(np.mean(v))


def ripple(t, y, t0, t1):
    """Peak-to-peak of y over the window after its straight-line trend is removed."""
    grid, v = resample(t, y, t0, t1, (t1 - t0) / 4000)
    trend = np.polyval(np.polyfit(grid, v, 1), grid)
    rest = v - trend
    return float(rest.max() - rest.min())


def first_rise(t, y, level, t0=0.0):
    above = np.nonzero((t >= t0) & (y > level))[0]
    if len(above) == 0:
        raise MeasureError("the signal never rises")
    return float(t[above[0]])


def settle_time(t, y, low, high, t0):
    """Time from t0 until y enters [low, high] and stays there to the end of the record."""
    if low >= high:
        raise MeasureError("empty window")
    inside = (y >= low) & (y <= high)
    if not inside[-1]:
        raise MeasureError("the signal is outside the window at the end of the record")
    outside = np.nonzero(~inside & (t >= t0))[0]
    if len(outside) == 0:
        return 0.0
    return float(t[outside[-1] + 1] - t0)


def complex_response(hi, hq):
    """Response to the desired input (I at 0 degrees, Q at -90 degrees, each 1 V differential)."""
    return (hi + 1j * hq) / 2


def _crossing(f1, m1, f2, m2, level):
    return f1 + (level - m1) * (f2 - f1) / (m2 - m1)


def centre_frequency(freq, response):
    """Midpoint and width of the -3 dB band around the peak of a band-pass response."""
    mag = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(mag))
    level = mag[peak] - 3
    lower = np.nonzero(mag[:peak] < level)[0]
    upper = np.nonzero(mag[peak:] < level)[0]
    if len(lower) == 0 or len(upper) == 0:
        raise MeasureError("a -3 dB edge lies outside the sweep")
    a = lower[-1]
    b = peak + upper[0]
    low = _crossing(freq[a], mag[a], freq[a + 1], mag[a + 1], level)
    high = _crossing(freq[b - 1], mag[b - 1], freq[b], mag[b], level)
    return float((low + high) / 2), float(high - low)


def gain_db(freq, response, f):
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside the sweep")
    return float(np.interp(f, freq, 20 * np.log10(np.abs(response))))


def rejection_db(freq, response, f_pass=F_CENTRE, f_stop=F_REJECT):
    """Gain of a complex response at f_pass over its gain at f_stop, in dB. Each frequency must be
    a point of the sweep or lie between two points at most 2 % of it apart."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 2:
        raise MeasureError("the response needs one value at each of at least two frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("the response holds values that are not numbers")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency scale does not rise")
    if np.any(np.abs(response) == 0):
        raise MeasureError("the response has no power at some frequency")
    level = 20 * np.log10(np.abs(response))
    return _level_at(freq, level, f_pass) - _level_at(freq, level, f_stop)


def _level_at(freq, level, f):
    exact = np.nonzero(np.abs(freq - f) <= 1e-6 * f)[0]
    if len(exact):
        return float(level[exact[0]])
    above = int(np.searchsorted(freq, f))
    if above == 0 or above == len(freq):
        raise MeasureError(f"{f:g} Hz lies outside the sweep")
    if freq[above] - freq[above - 1] > 0.02 * f:
        raise MeasureError(f"the sweep is too coarse at {f:g} Hz")
    return float(np.interp(f, freq[above - 1:above + 1], level[above - 1:above + 1]))


def tuning_window(vtunes, centres, f0=F_CENTRE, tolerance=0.03):
    """vtune range over which the straight-line fit of centre against vtune stays within f0 +- tolerance."""
    if len(vtunes) < 2 or len(vtunes) != len(centres):
        raise MeasureError("the map needs at least two points")
    slope, offset = np.polyfit(vtunes, centres, 1)
    if slope <= 0:
        raise MeasureError("the centre frequency does not rise with vtune")
    return float((f0 * (1 - tolerance) - offset) / slope), float((f0 * (1 + tolerance) - offset) / slope)


def settle_relative(t, y, tolerance, t0, t_final):
    """Time from t0 until y stays within tolerance of its mean after t_final."""
    final = float(np.mean(y[t >= t_final]))
    if final == 0:
        raise MeasureError("the final value is zero")
    band = abs(final) * tolerance
    return settle_time(t, y, final - band, final + band, t0)


def swing_rise(t, y, share, t0, t_final):
    """Time from t0 until a half-cycle of y (between two zero crossings) first reaches share of
    the mean half-cycle peak after t_final. A swing that does not cross zero within twice the
    final half-period is no oscillation, so a ring pulled apart at its release does not count
    until it runs."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or len(t) < 3 or not np.all(np.isfinite(y)):
        raise MeasureError("the record is empty, short or holds values that are not numbers")
    crossings = np.nonzero((t[:-1] >= t0) & ((y[:-1] < 0) != (y[1:] < 0)))[0] + 1
    halves = list(zip(crossings[:-1], crossings[1:]))
    final = [(np.max(np.abs(y[start:stop])), t[stop] - t[start]) for start, stop in halves if t[start] >= t_final]
    if len(final) < 4:
        raise MeasureError("the ring does not run at the end of the record")
    level = share * float(np.mean([peak for peak, _ in final]))
    longest = 2 * float(np.median([length for _, length in final]))
    for start, stop in halves:
        if t[stop] - t[start] > longest:
            continue
        hits = np.nonzero(np.abs(y[start:stop]) >= level)[0]
        if len(hits):
            return float(t[start + hits[0]] - t0)
    raise MeasureError("no half-cycle reaches the share of the final swing")


def lock_point(vtunes, freqs, target):
    """vtune at which a straight-line fit of frequency against vtune reaches target."""
    slope, offset = np.polyfit(vtunes, freqs, 1)
    if slope <= 0:
        raise MeasureError("the ring frequency does not rise with vtune")
    return float((target - offset) / slope)


def power_ratio_db(desired_i, desired_q, image_i, image_q):
    """Output power for the desired input over output power for its image, point by point."""
    desired = np.abs(desired_i) ** 2 + np.abs(desired_q) ** 2
    image = np.abs(image_i) ** 2 + np.abs(image_q) ** 2
    if np.any(image <= 0) or np.any(desired <= 0):
        raise MeasureError("an output with no power")
    return 10 * np.log10(desired / image)


def loop_margin(freq, loop, start=None):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain. Where the gain
    falls through unity more than once, the crossing with the least margin. With start, the
    gain's phase at the sweep's low end must lie within 45 degrees of it."""
    level = 20 * np.log10(np.abs(loop))
    if not np.all(np.isfinite(level)):
        raise MeasureError("a loop gain that is zero or not a number")
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0] + 1
    if len(falls) == 0 or level[0] < 0:
        raise MeasureError("the loop gain does not fall through unity inside the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if start is not None and abs((phase[0] - start + 180) % 360 - 180) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, not near {start:.0f}")
    worst = None
    for k in falls:
        share = level[k - 1] / (level[k - 1] - level[k])
        crossover = float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))
        margin = 180 + np.interp(np.log(crossover), np.log(freq), phase)
        margin = float((margin + 180) % 360 - 180)
        if worst is None or margin < worst[1]:
            worst = (crossover, margin)
    return worst


def double_injection(tv, ti):
    """Loop gain at a break from Middlebrook's double injection, with the loading on both sides
    kept: tv = -v_y/v_x under a series voltage and ti = -i_y/i_x under a current into the same
    point, x the side that the loop's signal enters and y the side that returns it."""
    return (tv * ti - 1) / (tv + ti + 2)


def pll_margin(freq, impedance, icp, gain_hz_per_v, delay):
    """Crossover and phase margin of a charge-pump loop: pump icp into impedance, a ring of
    gain_hz_per_v as the integrator, and a pure delay."""
    if icp <= 0 or gain_hz_per_v <= 0:
        raise MeasureError("the pump current and the ring gain must be positive")
    loop = icp * impedance * gain_hz_per_v / (2j * np.pi * freq) * np.exp(-2j * np.pi * freq * delay)
    return loop_margin(freq, loop)


def packet_response(freq, impedance, icp, gain_hz_per_v, delay, charge, times, step=20e3, top=100e6):
    """Voltage on the pump node after a charge packet lands there at t = 0, by the linear loop model:
    V = Q Z / (1 + L), with L the loop gain of pll_margin. impedance is sampled at freq, rising."""
    if icp <= 0 or gain_hz_per_v <= 0:
        raise MeasureError("the pump current and the ring gain must be positive")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the impedance needs a rising frequency scale")
    grid = np.arange(1, int(top / step) + 1) * step
    # j w Z tends to 1/C at both ends, so it is interpolated and held there
    admittance = 2j * np.pi * np.asarray(freq) * np.asarray(impedance)
    logf = np.log(np.clip(grid, freq[0], freq[-1]))
    held = np.interp(logf, np.log(freq), admittance.real) + 1j * np.interp(logf, np.log(freq), admittance.imag)
    z = held / (2j * np.pi * grid)
    loop = icp * z * gain_hz_per_v / (2j * np.pi * grid) * np.exp(-2j * np.pi * grid * delay)
    h = z / (1 + loop)
    phases = np.exp(2j * np.pi * np.outer(np.asarray(times), grid))
    return charge * 2 * step * np.real(phases @ h)


def period_average(t, y, period, times):
    """Mean of y over the period that ends at each of times."""
    ends = np.atleast_1d(times)
    slack = 1e-6 * period
    if np.any(ends - period < t[0] - slack) or np.any(ends > t[-1] + slack):
        raise MeasureError("an averaging period lies outside the record")
    midpoints = (np.arange(200) + 0.5) / 200 * period
    return np.array([float(np.mean(np.interp(end - period + midpoints, t, y))) for end in ends])
