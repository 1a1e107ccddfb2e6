import os

import numpy as np
import pytest

import deckrun
import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def quadrature(freq, amplitude, sign=1, duration=4e-6, step=1e-9):
    t = np.arange(0, duration, step)
    return t, amplitude * np.cos(2 * np.pi * freq * t), sign * amplitude * np.sin(2 * np.pi * freq * t)


def test_tone_finds_the_desired_side_only():
    t, yi, yq = quadrature(4.592e6, 0.1)
    assert abs(measure.tone(t, yi, yq, 4.592e6, 0.5e-6, 3.5e-6)) == pytest.approx(0.1, rel=1e-3)
    assert abs(measure.tone(t, yi, yq, -4.592e6, 0.5e-6, 3.5e-6)) < 1e-4


def test_tone_sees_a_swapped_sign_as_the_image():
    t, yi, yq = quadrature(4.592e6, 0.1, sign=-1)
    assert abs(measure.tone(t, yi, yq, -4.592e6, 0.5e-6, 3.5e-6)) == pytest.approx(0.1, rel=1e-3)
    assert abs(measure.tone(t, yi, yq, 4.592e6, 0.5e-6, 3.5e-6)) < 1e-4


def test_tone_window_outside_the_record_fails():
    t, yi, yq = quadrature(4.592e6, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.tone(t, yi, yq, 4.592e6, 3e-6, 5e-6)


def butterworth_band(freq, centre, width):
    s = 1j * (freq - centre) / (width / 2)
    return 1 / ((s + 1) * (s * s + s + 1))


def test_centre_frequency_of_a_known_band():
    freq = np.linspace(0.05e6, 12.05e6, 2401)
    centre, width = measure.centre_frequency(freq, butterworth_band(freq, 4.092e6, 4.4e6))
    assert centre == pytest.approx(4.092e6, rel=1e-3)
    assert width == pytest.approx(4.4e6, rel=1e-2)


def test_centre_frequency_needs_both_edges():
    freq = np.linspace(3e6, 5e6, 201)
    with pytest.raises(measure.MeasureError):
        measure.centre_frequency(freq, butterworth_band(freq, 4.092e6, 4.4e6))


def test_rejection_at_ten_megahertz_of_a_third_order_band():
    freq = np.linspace(0.05e6, 12.05e6, 2401)
    response = butterworth_band(freq, 4.092e6, 4.4e6)
    rejection = measure.gain_db(freq, response, 4.092e6) - measure.gain_db(freq, response, 10.092e6)
    assert rejection == pytest.approx(10 * np.log10(1 + (6 / 2.2) ** 6), abs=0.05)


def test_tuning_window_of_a_straight_map():
    vtunes = [0.75, 0.765, 0.78, 0.795, 0.81]
    centres = [4.092e6 * (1 + 0.5 * (v - 0.78)) for v in vtunes]
    low, high = measure.tuning_window(vtunes, centres)
    assert low == pytest.approx(0.78 - 0.06, abs=1e-6)
    assert high == pytest.approx(0.78 + 0.06, abs=1e-6)


def test_tuning_window_refuses_a_falling_map():
    with pytest.raises(measure.MeasureError):
        measure.tuning_window([0.7, 0.8], [4.2e6, 4.0e6])


def test_settle_time_counts_the_last_exit():
    t = np.linspace(0, 10e-6, 10001)
    y = np.where(t < 3e-6, 0.5, 0.78) + np.where((t > 5e-6) & (t < 5.5e-6), 0.1, 0)
    assert measure.settle_time(t, y, 0.77, 0.79, 1e-6) == pytest.approx(4.5e-6, abs=2e-9)


def test_settle_time_fails_when_outside_at_the_end():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.full_like(t, 0.5), 0.77, 0.79, 0)


def test_settle_relative_and_swing_rise():
    t = np.linspace(0, 5e-6, 5001)
    level = 1 - np.exp(-np.maximum(t - 1e-6, 0) / 0.2e-6)
    expected = 1e-6 + 0.2e-6 * np.log(1 / 0.02)
    assert 1e-6 + measure.settle_relative(t, level, 0.02, 1e-6, 4e-6) == pytest.approx(expected, abs=5e-9)
    ring = level * np.sin(2 * np.pi * 4e6 * t)
    assert measure.swing_rise(t, ring, 0.9, 1e-6, 4e-6) == pytest.approx(0.2e-6 * np.log(10), abs=0.1e-6)


def test_swing_rise_waits_for_the_ring_to_cross_zero():
    t = np.linspace(0, 5e-6, 50001)
    ring = np.where(t < 1.5e-6, 2.0 * (t >= 1e-6), 0.1 * np.sin(2 * np.pi * 4e6 * (t - 1.5e-6)))
    assert measure.swing_rise(t, ring, 0.9, 1e-6, 4e-6) == pytest.approx(0.5e-6 + 0.125e-6 + 0.0446e-6, abs=0.01e-6)
    held = np.where(t < 1.5e-6, np.where(t >= 1e-6, 0.2, -0.001), ring)
    assert measure.swing_rise(t, held, 0.9, 0.5e-6, 4e-6) == pytest.approx(1e-6 + 0.125e-6 + 0.0446e-6, abs=0.01e-6)
    with pytest.raises(measure.MeasureError):
        measure.swing_rise(t, np.where(t < 4e-6, ring, 0.1), 0.9, 1e-6, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.swing_rise(t, np.where(t < 2e-6, ring, np.nan), 0.9, 1e-6, 4e-6)


def test_ripple_ignores_the_trend():
    t = np.linspace(0, 2e-6, 20001)
    y = 0.7 + 0.01 * t / 2e-6 + 0.5e-3 * np.sin(2 * np.pi * 4e6 * t)
    assert measure.ripple(t, y, 0, 2e-6) == pytest.approx(1e-3, rel=0.15)


def test_mean_in_window():
    t = np.linspace(0, 1e-6, 1001)
    assert measure.mean_in(t, np.where(t < 0.5e-6, 1.0, 3.0), 0.5e-6, 1e-6) == pytest.approx(3.0, rel=1e-3)


def test_power_ratio_takes_the_worst_point_in_either_order():
    desired = np.array([1.0, 1.0])
    for image in (np.array([0.01, 0.1]), np.array([0.1, 0.01])):
        rejection = measure.power_ratio_db(desired, desired, image, image)
        assert rejection.min() == pytest.approx(20.0)
        assert rejection.max() == pytest.approx(40.0)


def test_lock_point_of_a_straight_ring():
    assert measure.lock_point([0.78, 0.84], [4.0e6, 4.6e6], 4.092e6) == pytest.approx(0.7892, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.lock_point([0.78, 0.84], [4.6e6, 4.0e6], 4.092e6)


def test_complex_response_of_the_desired_input():
    assert measure.complex_response(np.array([1.0]), np.array([-1j]))[0] == pytest.approx(1.0)
    assert abs(measure.complex_response(np.array([1.0]), np.array([1j]))[0]) == pytest.approx(0.0)


def test_read_wrdata_fails_on_garbled_missing_or_short_files():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), 2)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), 1)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "one_vector.txt"), 2)


def test_read_wrdata_columns():
    scale, (first,) = measure.read_wrdata(os.path.join(CASES, "one_vector.txt"), 1)
    assert list(scale) == [0.0, 1e-9]
    assert list(first) == [1.0, 1.1]


def test_deck_value_needs_a_number():
    output = "vtune = 0.78\ngarbled = abc\n"
    assert deckrun.value(output, "vtune") == 0.78
    with pytest.raises(deckrun.DeckError):
        deckrun.value(output, "garbled")
    with pytest.raises(deckrun.DeckError):
        deckrun.value(output, "missing")


def test_pll_margin_of_a_resistive_filter():
    freq = np.logspace(4, 8, 801)
    impedance = np.full(freq.shape, 1e5 + 0j)
    crossover, margin = measure.pll_margin(freq, impedance, 1e-6, 1e7 * 2 * np.pi, 0.5 / 4.092e6)
    assert crossover == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * 1e6 * 0.5 / 4.092e6, abs=0.1)


def test_pll_margin_needs_a_crossover():
    freq = np.logspace(4, 8, 101)
    with pytest.raises(measure.MeasureError):
        measure.pll_margin(freq, np.full(freq.shape, 1e-3 + 0j), 1e-6, 1e7, 0)
    with pytest.raises(measure.MeasureError):
        measure.pll_margin(freq, np.full(freq.shape, 1e5 + 0j), -1e-6, 1e7, 0)


def test_read_wrdata_of_a_single_value():
    _, (value,) = measure.read_wrdata(os.path.join(CASES, "single_value.txt"), 1, rows=1)
    assert value[0] == pytest.approx(0.7547)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "single_value.txt"), 1)


def test_standin_limits_the_step_only():
    import standin

    deck = "* deck\n.tran 0.5n {tend} 0 2n\n.save v(a)\n"
    assert standin.limit_step(deck).splitlines() == ["* deck", ".tran 0.1n {tend} 0 0.1n", ".save v(a)"]
    with pytest.raises(standin.StandinError):
        standin.limit_step("* deck\n.tran 1n 2u\n")
    with pytest.raises(standin.StandinError):
        standin.limit_step("* deck\n.op\n")


def test_packet_response_of_a_damped_capacitor_loop():
    # Z = 1/(sC + G) gives V/Q = s / (C s^2 + G s + icp K), a damped cosine of known form
    c, g, icp, k = 30e-12, 12e-6, 1e-6, 15e6
    freq = np.logspace(3, 9, 601)
    impedance = 1 / (2j * np.pi * freq * c + g)
    times = np.array([0.5e-6, 2e-6, 5e-6, 9e-6])
    alpha = g / (2 * c)
    wd = np.sqrt(icp * k / c - alpha ** 2)
    expected = 1e-13 / c * np.exp(-alpha * times) * (np.cos(wd * times) - alpha / wd * np.sin(wd * times))
    found = measure.packet_response(freq, impedance, icp, k, 0, 1e-13, times, step=5e3)
    assert found == pytest.approx(expected, abs=0.02 * 1e-13 / c)
    doubled = measure.packet_response(freq, impedance, icp, 2 * k, 0, 1e-13, times, step=5e3)
    assert np.max(np.abs(doubled - expected)) > 0.2 * 1e-13 / c


def test_packet_response_needs_positive_loop_figures():
    freq = np.logspace(3, 9, 11)
    with pytest.raises(measure.MeasureError):
        measure.packet_response(freq, 1 / (2j * np.pi * freq * 30e-12), -1e-6, 15e6, 0, 1e-13, [1e-6])
    with pytest.raises(measure.MeasureError):
        measure.packet_response(freq[::-1], 1 / (2j * np.pi * freq * 30e-12), 1e-6, 15e6, 0, 1e-13, [1e-6])


def test_period_average_removes_the_ripple():
    t = np.linspace(0, 2e-6, 20001)
    y = 0.75 + 0.01 * np.sin(2 * np.pi * 4.092e6 * t) + np.where(t > 1e-6, 0.002, 0)
    found = measure.period_average(t, y, 1 / 4.092e6, [0.8e-6, 1.9e-6])
    assert found == pytest.approx([0.75, 0.752], abs=2e-5)
    with pytest.raises(measure.MeasureError):
        measure.period_average(t, y, 1 / 4.092e6, [2.5e-6])


LADDER_REJECTION = 10 * np.log10(1 + (6 / 2.2) ** 6)


def test_rejection_of_the_ideal_ladder_from_its_ac_record():
    freq, (hi, hq) = measure.read_wrdata(os.path.join(CASES, "rej10_ladder.txt"), 2, complex_values=True)
    rejection = measure.rejection_db(freq, measure.complex_response(hi, hq))
    assert rejection == pytest.approx(LADDER_REJECTION, abs=0.01)


def test_rejection_with_the_quadrature_sign_swapped_fails():
    freq, (hi, hq) = measure.read_wrdata(os.path.join(CASES, "rej10_ladder.txt"), 2, complex_values=True)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq, measure.complex_response(hi, -hq))


def test_rejection_interpolates_a_fine_sweep_and_keeps_its_sign():
    freq = np.linspace(0.05e6, 12.05e6, 241)
    response = butterworth_band(freq, 4.092e6, 4.4e6)
    assert measure.rejection_db(freq, response) == pytest.approx(LADDER_REJECTION, abs=0.1)
    mirrored = butterworth_band(freq, 10.092e6, 4.4e6)
    assert measure.rejection_db(freq, mirrored) == pytest.approx(-LADDER_REJECTION, abs=0.1)


def test_rejection_needs_both_frequencies_in_a_fine_sweep():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "rej10_short.txt"), 2, complex_values=True)
    freq = np.linspace(3e6, 9e6, 121)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq, butterworth_band(freq, 4.092e6, 4.4e6))
    coarse = np.array([4.092e6, 9e6, 11e6])
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(coarse, butterworth_band(coarse, 4.092e6, 4.4e6))


def test_rejection_refuses_garbled_responses():
    freq = np.array([4.092e6, 10.092e6])
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq, np.array([1.0, np.nan]))
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq, np.array([1.0]))
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq[::-1], np.array([0.05, 1.0]))
