import os
import subprocess
import sys

import numpy as np
import pytest

import deckrun
import measure

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import stability  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def two_poles(freq, gain, p1, p2):
    s = 2j * np.pi * freq
    return gain / (1 + s / (2 * np.pi * p1)) / (1 + s / (2 * np.pi * p2))


def test_loop_margin_of_two_poles():
    freq = np.logspace(3, 9, 2401)
    crossover, margin = measure.loop_margin(freq, two_poles(freq, 50, 1e6, 20e6), start=0)
    # |T| = 1 where (1 + x^2)(1 + x^2/400) = 2500, x = f / 1 MHz
    x = np.sqrt((-(1 + 1 / 400) + np.sqrt((1 + 1 / 400) ** 2 + 4 / 400 * 2499)) / (2 / 400))
    assert crossover == pytest.approx(x * 1e6, rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(x) + np.arctan(x / 20)), abs=0.1)


def test_loop_margin_of_a_swapped_sign_fails():
    freq = np.logspace(3, 9, 601)
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(freq, -two_poles(freq, 50, 1e6, 20e6), start=0)


def test_loop_margin_takes_the_worst_crossing_in_either_order():
    freq = np.logspace(3, 9, 601)
    # gain falls through unity at 10^5.25 Hz, rises above it again, falls through it again at 10^7.5 Hz
    level = np.interp(np.log10(freq), [3, 6, 7, 8, 9], [30, -10, 10, -10, -20])
    for first, second in ((-120, -160), (-160, -120)):
        phase = np.interp(np.log10(freq), [3, 5.25, 6.5, 7.5, 9], [0, first, -140, second, -200])
        loop = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
        crossover, margin = measure.loop_margin(freq, loop, start=0)
        assert margin == pytest.approx(20, abs=0.5)
        assert crossover == pytest.approx(10 ** 5.25 if first == -160 else 10 ** 7.5, rel=0.01)


def test_double_injection_keeps_the_loading():
    # controlled source -A with output impedance z1 into a load z2: tv = A + z1/z2 and
    # ti = (1 + A) z2/z1, while the loop gain is A z2/(z1 + z2)
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    gain = 100 / (1 + s / 2e8)
    z1 = 1e3 + 0 * s
    z2 = 1e3 / (1 + s * 1e3 * 318e-12)
    found = measure.double_injection(gain + z1 / z2, (1 + gain) * z2 / z1)
    assert np.allclose(found, gain * z2 / (z1 + z2), rtol=1e-9)
    # swapping the two runs' roles gives the same loop gain; swapping a sign does not
    assert np.allclose(measure.double_injection((1 + gain) * z2 / z1, gain + z1 / z2), found)
    assert not np.allclose(measure.double_injection(-(gain + z1 / z2), (1 + gain) * z2 / z1), found)


def test_open_line_needs_one_cmfb_on_the_net():
    text = "XCM a b vcm cmc nbc pdb vdd vss cmfb kt=3\nXG a b c d vt nba nbb pba pbb cmc vdd vss gm_cell\n"
    opened = stability.open_line(text, "XCM", "cmc", "t")
    assert opened.splitlines()[0] == "XCM a b vcm cmc_d nbc pdb vdd vss cmfb kt=3"
    assert "XG a b c d vt nba nbb pba pbb cmc vdd vss gm_cell" in opened
    with pytest.raises(deckrun.DeckError):
        stability.open_line(text, "XCM", "cmx", "t")
    with pytest.raises(deckrun.DeckError):
        stability.open_line(text, "XG", "d", "t")
    with pytest.raises(deckrun.DeckError):
        stability.open_line(text + text, "XCM", "cmc", "t")


def test_known_loop_in_ngspice(tmp_path):
    with open(os.path.join(CASES, "known_loop.spice")) as block:
        known = stability.open_line(block.read(), "XCM", "line", "k")
    deck = (f"* known loop\n{known}.global z_k_v z_k_i\nX1 0 known\n"
            "Vz_k_v z_k_v 0 dc 0 ac 0\nVz_k_i z_k_i 0 dc 0 ac 0\n"
            f".control\n{stability.injection_runs('k', 'x1', 'line', 'known')}\n.endc\n.end\n")
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    freq, loop = stability.loop_gain(str(tmp_path), "known", "k")
    expected = two_poles(freq, 50, 1e6, 20e6)
    assert np.allclose(loop, expected, rtol=2e-3)
    crossover, margin = measure.loop_margin(freq, loop, start=0)
    reference = measure.loop_margin(np.logspace(3, 9, 4801), two_poles(np.logspace(3, 9, 4801), 50, 1e6, 20e6))
    assert crossover == pytest.approx(reference[0], rel=5e-3)
    assert margin == pytest.approx(reference[1], abs=0.3)


def test_loop_gain_of_a_garbled_record_fails(tmp_path):
    (tmp_path / "g_k_v.txt").write_text("1e3 1 0 0.5 0\n1e4 1 0 nan 0\n")
    (tmp_path / "g_k_i.txt").write_text("1e3 1 0 0.5 0\n1e4 1 0 0.5 0\n")
    with pytest.raises(measure.MeasureError):
        stability.loop_gain(str(tmp_path), "g", "k")
    os.remove(tmp_path / "g_k_i.txt")
    (tmp_path / "g_k_v.txt").write_text("1e3 1 0 0.5 0\n1e4 1 0 0.5 0\n")
    with pytest.raises(measure.MeasureError):
        stability.loop_gain(str(tmp_path), "g", "k")
