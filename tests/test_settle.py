import os

import pytest

import deckrun

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_nodesets_keep_values_and_leave_driven_nodes_out():
    lines = deckrun.nodesets(os.path.join(CASES, "settled_nodes.txt"), {"vdd", "vt"}).splitlines()
    assert lines == [".nodeset v(ringp)=0.634399", ".nodeset v(xf.xcore.xring.bp)=-4.5733e-07"]


def test_garbled_or_missing_node_voltages_fail():
    with pytest.raises(deckrun.DeckError):
        deckrun.nodesets(os.path.join(CASES, "settled_garbled.txt"))
    with pytest.raises(deckrun.DeckError):
        deckrun.nodesets(os.path.join(CASES, "no_such_file.txt"))


def test_deck_without_power_down_lines_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(deckrun.DeckError, match="settling transient"):
        deckrun.settled("filter", "Vdd vdd 0 1.2\nVpd pd 0 {vdd}\n.control\nop\n.endc\n", str(tmp_path))


def test_ring_balance_is_judged_in_either_order(tmp_path):
    assert deckrun.balanced(os.path.join(CASES, "balanced_ring.txt"))
    assert not deckrun.balanced(os.path.join(CASES, "unbalanced_ring.txt"))
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(".ic v(ringp) = 0.12\n.ic v(ringn) = 1.01\n")
    assert not deckrun.balanced(str(swapped))
    near = tmp_path / "near.txt"
    near.write_text(".ic v(ringp) = 0.59\n.ic v(ringn) = 0.58\n")
    assert deckrun.balanced(str(near))


def test_garbled_or_missing_balance_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(".ic v(ringp) = x0.5\n.ic v(ringn) = 0.5\n")
    with pytest.raises(deckrun.DeckError):
        deckrun.balanced(str(garbled))
    with pytest.raises(deckrun.DeckError):
        deckrun.balanced(str(tmp_path / "none.txt"))


def test_nodes_under_a_free_prefix_get_no_nodeset():
    lines = deckrun.nodesets(os.path.join(CASES, "settled_nodes.txt"), {"vdd", "vt"}, ("xf.xcore.",)).splitlines()
    assert lines == [".nodeset v(ringp)=0.634399"]
