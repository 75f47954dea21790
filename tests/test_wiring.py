import os

import pytest

from measure import waves, wiring

CASE = os.path.join(os.path.dirname(__file__), "cases", "wiring_small.spice")


def read():
    with open(CASE) as handle:
        return handle.read()


def test_each_net_sums_its_capacitors_in_ff():
    total = wiring.wiring(read(), "cell")
    assert total["IN"] == pytest.approx(3.0)
    assert total["OUT"] == pytest.approx(1.5)
    assert total["n1"] == pytest.approx(3.5)


def test_only_the_named_cell_counts():
    assert "A" not in wiring.wiring(read(), "cell")
    assert wiring.wiring(read(), "other")["A"] == pytest.approx(9.0)


def test_worst_of_each_group_either_order():
    first = wiring.figures({"a": 2.0, "b": 5.0, "c": 1.0, "VSS": 40.0}, switching=("a", "b"))
    second = wiring.figures({"a": 5.0, "b": 2.0, "c": 1.0, "VSS": 40.0}, switching=("a", "b"))
    assert first["switching_max_ff"] == second["switching_max_ff"] == 5.0
    assert first["other_max_ff"] == 1.0
    assert "VSS_ff" not in first


def test_missing_cell_or_net_fails():
    with pytest.raises(waves.MeasureError, match="no complete subcircuit"):
        wiring.wiring(read(), "absent")
    with pytest.raises(waves.MeasureError, match="no wiring on"):
        wiring.figures(wiring.wiring(read(), "cell"), switching=("IN", "d1"))


def test_garbled_value_fails():
    text = read().replace("2.0e-15", "2.0eX")
    with pytest.raises(waves.MeasureError, match="value not read"):
        wiring.wiring(text, "cell")
