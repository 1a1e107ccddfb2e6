import os
import sys

import pytest

import measure

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import core_fc  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "extraction_marks.spice")


def case():
    with open(CASE) as f:
        return f.read()


def test_every_transistor_at_pre_layout_1():
    text, devices = core_fc.gate_charge(case())
    assert devices == 3
    assert text.count("pre_layout=1") == 3 and "pre_layout=0" not in text
    # nothing else moves
    assert text.replace("pre_layout=1", "pre_layout=0") == case()


def test_a_transistor_without_its_mark_fails():
    text = case().replace("w=1u l=2u pre_layout=0", "w=1u l=2u")
    with pytest.raises(measure.MeasureError):
        core_fc.gate_charge(text)


def test_a_mark_on_another_device_fails():
    text = case().replace("w=8.12u", "w=8.12u pre_layout=0")
    with pytest.raises(measure.MeasureError):
        core_fc.gate_charge(text)


@pytest.mark.parametrize("text", ["", "* no devices\n.subckt x a\n.ends x\n", "X0 a b c vss sg13_lv_nmos w=8u pre_layout=0x\n"])
def test_empty_or_garbled_extraction_fails(text):
    with pytest.raises(measure.MeasureError):
        core_fc.gate_charge(text)
