import pytest

from pulsetread import rules
from pulsetread.layout.cell import Cell
from pulsetread.layout.lanes import Lanes

R = rules.load()


def cell(sites=12):
    return Cell(name="pt_ck12__nokit_lanes", sites=sites, rules=R)


def test_overlapping_nets_take_lanes_clear_of_each_other():
    c = cell()
    lanes = Lanes(c)
    lanes.tap("a", 1150, 1575, "down")
    lanes.tap("a", 3910, None)
    lanes.tap("b", 2070, 1575, "down")
    lanes.tap("b", 3450, None)
    chosen = lanes.route()
    assert set(chosen) == {"a", "b"}
    assert chosen["a"] != chosen["b"]
    assert chosen["a"] <= 1575 and chosen["b"] <= 1575
    a = lanes.shapes(lanes.taps["a"], chosen["a"])
    b = lanes.shapes(lanes.taps["b"], chosen["b"])
    assert lanes.clashes("a", a, {"b": b}) == []


def test_a_net_pulled_both_ways_finds_no_lane():
    c = cell()
    lanes = Lanes(c)
    lanes.tap("split", 1150, 1575, "down")
    lanes.tap("split", 3450, 2055, "up")
    with pytest.raises(rules.RuleError, match="no lane for split"):
        lanes.route()


def test_two_drops_in_one_column_cannot_both_route():
    c = cell()
    lanes = Lanes(c)
    lanes.tap("a", 2070, 1575, "down")
    lanes.tap("a", 4370, None)
    lanes.tap("b", 2070, 1200, "down")
    lanes.tap("b", 3910, None)
    with pytest.raises(rules.RuleError, match="no lane for"):
        lanes.route()


def test_kept_metal_blocks_a_lane():
    c = cell()
    lanes = Lanes(c)
    lanes.tap("a", 1150, None)
    lanes.tap("a", 3910, None)
    for lane in range(c.y(1), c.y(10) + 1, 170):
        lanes.keep("wall", "met2", (0, lane - 70, 6000, lane + 70))
    with pytest.raises(rules.RuleError, match="no lane for a"):
        lanes.route()


def test_a_via_by_a_rail_lies_along_it():
    c = cell()
    lanes = Lanes(c)
    lanes.tap("a", 1150, None)
    lanes.tap("a", 3910, None)
    low = lanes.shapes(lanes.taps["a"], c.y(1))
    mid = lanes.shapes(lanes.taps["a"], c.y(5))
    via_landing = [b for layer, b in low if layer == "met1" and b[2] - b[0] > b[3] - b[1]]
    assert via_landing, "a via on the lane beside VGND has a landing long along x"
    assert all(b[3] - b[1] >= b[2] - b[0] for layer, b in mid if layer == "met1" and b[2] - b[0] != 140)


def test_a_fixed_lane_is_taken_and_one_its_taps_forbid_fails():
    c = cell()
    lanes = Lanes(c)
    lanes.tap("a", 1150, 1575, "down")
    lanes.tap("a", 3910, None)
    lanes.fix_lane("a", c.y(2))
    assert lanes.route() == {"a": c.y(2)}

    c = cell()
    lanes = Lanes(c)
    lanes.tap("a", 1150, 1575, "down")
    lanes.tap("a", 3910, None)
    lanes.fix_lane("a", c.y(8))          # above the tap that keeps the lane below it
    with pytest.raises(rules.RuleError, match="fixed for a is not a track row"):
        lanes.route()
