import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import wire_loads  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "wire_loads")
LEAF = {"ap": "inp", "an": "inn", "obp": "inp", "obn": "inn"}


def case(name):
    return os.path.join(CASES, name)


def test_share_counts_the_pair_twice_and_drops_the_leaf():
    shares = wire_loads.routing_share(case("flat.spice"), [(case("leaf.spice"), LEAF)])
    flat, inside, share = shares["inp"]
    # flat: 30 to vss, 10 to inn counted twice, 5 to the leaf's inner node
    assert flat == pytest.approx(55e-15)
    # leaf: ap 4 to an twice, 5 and 10; obp 2; ap to obp is inside the net and not counted
    assert inside == pytest.approx(25e-15)
    assert share == pytest.approx(30e-15)


def test_each_side_of_a_pair_on_its_own():
    shares = wire_loads.routing_share(case("flat.spice"), [(case("leaf.spice"), LEAF)])
    assert shares["inn"] == pytest.approx((55e-15, 23e-15, 32e-15))
    assert shares["outp"][2] == pytest.approx(3e-15)
    assert shares["vbi"][2] == pytest.approx(50e-15)


def test_units():
    assert wire_loads.value("0.05p") == pytest.approx(5e-14)
    assert wire_loads.value("1.1177e-13") == pytest.approx(1.1177e-13)
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.value("4q")


@pytest.mark.parametrize("name", ["garbled.spice", "truncated.spice", "absent.spice"])
def test_bad_leaf_fails(name):
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.routing_share(case("flat.spice"), [(case(name), {"ap": "inp", "an": "inn"})])


def test_flat_netlist_without_a_top_level_net_fails():
    with pytest.raises(wire_loads.NetlistError, match="no capacitance on"):
        wire_loads.routing_share(case("leaf.spice"), [(case("leaf.spice"), LEAF)])


def test_a_port_that_the_leaf_lacks_fails():
    with pytest.raises(wire_loads.NetlistError, match="no port"):
        wire_loads.routing_share(case("flat.spice"), [(case("leaf.spice"), {"oap": "ap2"})])
