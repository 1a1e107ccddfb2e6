import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import corewire  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "corewire_small.spice")


def lines():
    with open(CASE) as netlist:
        return netlist.readlines()


def test_ground_and_cross():
    ground, pairs = corewire.node_wiring(lines(), corewire.RING)
    # ringp: 100 to vss and 4 to bp; ringn: 150 to vss; the 20 between them is the pair's
    assert ground["ringp"] == pytest.approx(104e-15)
    assert ground["ringn"] == pytest.approx(150e-15)
    assert ground["bp"] == pytest.approx(54e-15)
    assert ground["bn"] == pytest.approx(60e-15)
    assert pairs[("ringp", "ringn")] == pytest.approx(20e-15)
    assert pairs[("bp", "bn")] == pytest.approx(5e-15)


def test_pair_order_does_not_matter():
    swapped = [line.replace("C11 v1qp v1qn", "C11 v1qn v1qp") for line in lines()]
    _, pairs = corewire.node_wiring(swapped, corewire.POLE)
    assert pairs[("v1qp", "v1qn")] == pytest.approx(9e-15)


def test_scale_letters():
    assert corewire.value("0.15p") == pytest.approx(150e-15)
    assert corewire.value("2.5e-15") == pytest.approx(2.5e-15)
    with pytest.raises(corewire.WireError):
        corewire.value("lots")


def test_node_without_wiring_fails():
    with pytest.raises(corewire.WireError):
        corewire.node_wiring([line for line in lines() if "v1ip" not in line], corewire.POLE)


def test_no_capacitors_fails():
    with pytest.raises(corewire.WireError):
        corewire.node_wiring(["X1 a b c d nmos\n"], corewire.RING)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, corewire.__file__, str(tmp_path / "none.spice"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_triode_ends():
    netlist = ["X1 a vtf b vss sg13_lv_nmos w=1u l=8u\n", "X2 c vtc d vss sg13_lv_nmos w=0.15u l=9.45u\n",
               "X3 a inp outn vss sg13_lv_nmos w=8u l=0.5u\n",
               "C1 a vss 3f\n", "C2 a outp 2f\n", "C3 d vss 7f\n", "C4 outn vss 9f\n"]
    ends = corewire.triode_ends(netlist)
    assert ends == {"a": pytest.approx(5e-15), "b": 0.0, "c": 0.0, "d": pytest.approx(7e-15)}
    assert max(ends, key=ends.get) == "d"


def test_no_triode_devices_fails():
    with pytest.raises(corewire.WireError):
        corewire.triode_ends(["X3 a inp outn vss sg13_lv_nmos w=8u l=0.5u\n", "C4 v1ip vss 9f\n"])
