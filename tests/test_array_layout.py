import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import array_layout  # noqa: E402

gdstk = pytest.importorskip("gdstk")

INVERTER = """.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_reads_devices(tmp_path):
    table = array_layout.subckts([write(tmp_path, INVERTER)])
    parts = array_layout.devices(table, "inv")
    assert table["inv"]["ports"] == ["a", "y", "vdd", "vss"]
    assert [(part["kind"], part["d"], part["g"], part["s"], part["ng"]) for part in parts] == [
        ("pmos", "y", "a", "vdd", 2), ("nmos", "y", "a", "vss", 2)]


def test_wire_estimate_fails(tmp_path):
    with pytest.raises(ValueError, match="cw_y"):
        array_layout.subckts([write(tmp_path, INVERTER.replace(".ends", "cw_y y vss 1f\n.ends"))])


def test_odd_fingers_fail(tmp_path):
    table = array_layout.subckts([write(tmp_path, INVERTER.replace("w=0.5u l=0.13u ng=2", "w=0.5u l=0.13u ng=1"))])
    with pytest.raises(ValueError, match="even"):
        array_layout.devices(table, "inv")


def test_body_off_its_rail_fails(tmp_path):
    table = array_layout.subckts([write(tmp_path, INVERTER.replace("y a vss vss", "y a vss vdd"))])
    with pytest.raises(ValueError, match="body"):
        array_layout.devices(table, "inv")


def test_cut_array_count():
    drawing = array_layout.Drawing("cuts")
    # 2 um by 0.5 um: 0.05 um enclosure, cuts of 0.19 um at 0.41 um pitch give 5 by 1
    assert drawing.cuts(array_layout.VIA2, 0, 0, 2000, 500) == 5
    # four by four or more take the wider array space
    assert drawing.cuts(array_layout.VIA2, 0, 0, 2000, 2000) == 16


def test_cut_array_too_small_fails():
    with pytest.raises(ValueError):
        array_layout.Drawing("cuts").cuts(array_layout.TOPVIA2, 0, 0, 1500, 1500)


def shape(width):
    return {"active": (0, 0, width, 400), "fingers": [(340, -180, 470, 580), (850, -180, 980, 580)],
            "stripes": [(150, (0, 400)), (660, (0, 400)), (1170, (0, 400))]}


def part(name, kind, drain, gate, source):
    return {"name": name, "kind": kind, "w": "1u", "l": "0.13u", "ng": 2, "d": drain, "g": gate, "s": source}


def test_tracks_share_only_without_overlap():
    parts = [part("x1", "nmos", "a", "in", "vss"), part("x2", "nmos", "b", "in", "vss"),
             part("x3", "nmos", "c", "a", "vss"), part("x4", "nmos", "out", "b", "vss"),
             part("x5", "nmos", "out", "c", "vss")]
    shapes = {array_layout.device_key(one): shape(1320) for one in parts}
    leaf = array_layout.Leaf("chain", ["in", "out", "vdd", "vss"], parts, shapes)
    # a runs from x1 to x3 and b from x2 to x4, so they overlap; c starts right of a's end
    assert leaf.track_of["a"] != leaf.track_of["b"]
    assert leaf.track_of["c"] == leaf.track_of["a"]
    # in goes below the inner tracks, out above them
    assert leaf.track_of["in"] < min(leaf.track_of[net] for net in "abc")
    assert leaf.track_of["out"] > max(leaf.track_of[net] for net in "abc")


def test_rail_net_takes_the_outer_stripes():
    parts = [part("x1", "nmos", "vss", "in", "out")]
    leaf = array_layout.Leaf("one", ["in", "out", "vdd", "vss"], parts, {array_layout.device_key(parts[0]): shape(1320)})
    nets = [(net, rail) for _, _, net, rail in leaf.parts[0]["stripes"]]
    assert nets == [("vss", True), ("out", False), ("vss", True)]


def test_tap_buffer_stacks_its_inverters_with_the_input_right():
    parts = [part("xp1", "pmos", "mid", "in", "vdd"), part("xn1", "nmos", "mid", "in", "vss"),
             part("xp2", "pmos", "out", "mid", "vdd"), part("xn2", "nmos", "out", "mid", "vss")]
    shapes = {array_layout.device_key(one): shape(1320) for one in parts}
    leaf = array_layout.Leaf("tap_buffer", ["in", "out", "vdd", "vss"], parts, shapes)
    x = {one["name"]: one["x"] for one in leaf.parts}
    assert x["xp2"] == x["xn2"] < x["xp1"] == x["xn1"]
    assert leaf.access["in"] > leaf.access["out"]
    # the same devices in a leaf that is not stacked take four places
    flat = array_layout.Leaf("other", ["in", "out", "vdd", "vss"], [dict(one) for one in parts], shapes)
    assert len({one["x"] for one in flat.parts}) == 4
    assert flat.width > leaf.width


def fake_array(core_access):
    from types import SimpleNamespace

    template = SimpleNamespace(height=14500, p_bottom=10200)
    track = lambda template, net: 8860 if net == "out_p" else 9300
    cell = SimpleNamespace(width=28640, access={"out_p": 900, "out_n": 1500, "rst": 26340, "vbn": 27040, "vbp": 27740},
                           track_y=track)
    tap = SimpleNamespace(width=4380, access={"in": 2290, "out": 910})
    core = SimpleNamespace(width=65340, access=core_access)
    leaves = {"delay_cell": cell, "tap_buffer": tap, "arbiter_core": core, "arbiter_load": core}
    return array_layout.Array(leaves, template)


def test_runs_to_the_core_have_one_length():
    array = fake_array({"d_p": 350, "d_n": 7190, "clk": 14030})
    lengths = {port: (array.tap_out[port] - array.turn[port]) + (array.run_end[port] - array.turn[port])
               for port in array_layout.RUN_LEVELS}
    assert max(lengths.values()) - min(lengths.values()) <= 1
    # the clock tap sits farthest right, so its run turns back the farthest
    assert array.turn["clk"] < array.tap_out["clk"] - 10000


def test_turn_on_a_metal3_column_fails():
    # a clock input that puts the clock run's turn on the slow cell's bias column
    with pytest.raises(ValueError, match="turn"):
        fake_array({"d_p": 350, "d_n": 7190, "clk": 34000})


CELL = [part("xsp", "pmos", "sp", "vbp", "vdd"), part("xsn", "nmos", "sn", "vbn", "vss"),
        part("xp", "pmos", "out", "in", "sp"), part("xn", "nmos", "out", "in", "sn")]


def column_leaf(monkeypatch, columns, slots):
    monkeypatch.setitem(array_layout.COLUMNS, "cell", columns)
    monkeypatch.setitem(array_layout.SLOTS, "cell", slots)
    shapes = {array_layout.device_key(one): shape(1320) for one in CELL}
    return array_layout.Leaf("cell", ["in", "out", "vbn", "vbp", "vdd", "vss"], [dict(one) for one in CELL], shapes)


def test_columns_put_each_pmos_over_its_nmos(monkeypatch):
    leaf = column_leaf(monkeypatch, [("xsp", "xsn"), ("xp", "xn")],
                       {"in": 0, "sn": 1, "vbn": 2, "vbp": 3, "sp": 4, "out": 5})
    x = {one["name"]: one["x"] for one in leaf.parts}
    assert x["xsp"] == x["xsn"] < x["xp"] == x["xn"]
    # two columns take two places, not four
    assert leaf.width == array_layout.snap(array_layout.MARGIN + 2 * 1320 + array_layout.DEVICE_GAP + 300)
    assert leaf.track_of["out"] == 5 and leaf.tracks == 6


def test_column_list_must_hold_every_device(monkeypatch):
    with pytest.raises(ValueError, match="columns"):
        column_leaf(monkeypatch, [("xsp", "xsn"), ("xp", None)], {})


def test_slots_must_name_every_net(monkeypatch):
    with pytest.raises(ValueError, match="no track slot for sp"):
        column_leaf(monkeypatch, [("xsp", "xsn"), ("xp", "xn")], {"in": 0, "sn": 1, "vbn": 2, "vbp": 3, "out": 5})


def test_overlapping_nets_on_one_slot_fail(monkeypatch):
    # sn and sp both run from the starver column to the switch column
    with pytest.raises(ValueError, match="overlap on slot 1"):
        column_leaf(monkeypatch, [("xsp", "xsn"), ("xp", "xn")], {"in": 0, "sn": 1, "sp": 1, "vbn": 2, "vbp": 3, "out": 5})
