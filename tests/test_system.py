import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import deckrun  # noqa: E402
import measure  # noqa: E402
import system  # noqa: E402


def write_run(folder, desired_gain, image_gain, ready_at=3.5e-6, end=8e-6):
    """tran.txt and lock.txt as the system deck writes them, with known tones."""
    t = np.linspace(0, end, 4001)
    vtf = np.full_like(t, 0.75)
    ready = np.where(t > ready_at, 1.2, 0.0)
    idd = np.full_like(t, 0.6e-3)
    pre = np.where(t > 1.5e-6, 0.0, 1.2)
    w = 2 * np.pi * system.F_TONE
    out = desired_gain * system.A_DESIRED * np.exp(1j * w * t) + image_gain * system.A_IMAGE * np.exp(-1j * w * t)
    columns = []
    for vector in (vtf, ready, idd, out.real, out.imag, pre):
        columns += [t, vector]
    np.savetxt(os.path.join(folder, "tran.txt"), np.column_stack(columns))
    with open(os.path.join(folder, "lock.txt"), "w") as lock:
        lock.write(f"0 0.75 0 {end}\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_transient_figures_have_known_answers(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_run(tmp_path, desired_gain=2.0, image_gain=0.02)
    vlock, _, _ = system.transient_figures(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert vlock == pytest.approx(0.75)
    assert found["sel_db"] == pytest.approx(40.0, abs=0.05)
    assert found["ready_us"] == pytest.approx(3.0, abs=0.01)
    assert found["pre_us"] == pytest.approx(1.0, abs=0.01)
    assert found["idd_ma"] == pytest.approx(0.6, rel=1e-3)


def test_desired_and_image_are_not_swapped(tmp_path, capsys):
    write_run(tmp_path, desired_gain=0.02, image_gain=2.0)
    system.transient_figures(str(tmp_path))
    assert figures(capsys.readouterr().out)["sel_db"] == pytest.approx(-40.0, abs=0.05)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        system.transient_figures(str(tmp_path))
    write_run(tmp_path, 1.0, 0.1)
    (tmp_path / "lock.txt").write_text("0 nan 0 8e-6\n")
    with pytest.raises(measure.MeasureError):
        system.transient_figures(str(tmp_path))


def test_map_deck_sets_every_input_to_the_common_mode(monkeypatch):
    deck = system.map_deck([0.72, 0.735, 0.75, 0.765, 0.78])
    assert deck.count("dc " + system.INPUT_LEVEL) == 4
    assert "Vt vt 0 0.75000" in deck
    assert "foreach vmap 0.7200 0.7350 0.7500 0.7650 0.7800" in deck
    monkeypatch.setattr(deckrun, "TEST_FILTER", deckrun.TEST_FILTER.replace("dc 0.9", "dc 0.8"))
    with pytest.raises(measure.MeasureError):
        system.map_deck([0.75])
