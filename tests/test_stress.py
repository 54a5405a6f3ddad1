import subprocess

import pytest

from corcdc import MeasurementError
from corcdc.stress import Mos, commands, deck_nodes, mos_devices, node_pairs, read_printed, saved_nodes, worst

RING = """* two levels, as the schematic has them
.subckt ring vdd vss g1 out
xin  n1 g1 vss vss sg13_lv_nmos w=1u l=0.2u
xld  n1 vss vdd vdd sg13_lv_pmos w=0.5u l=1u
xr2  g1 mid vss rppd w=0.5u l=15.5u
xout out n1 0 0 sg13_lv_nmos w=1u l=0.13u
.ends ring
.subckt core vdd vss en x clk
xa vdd vss x clk ring
c1 x vss 1f
.ends core
"""

FLAT = """* flat, as the extractor writes it
.subckt core vdd vss en x clk
X0 xa_n1 x vss vss sg13_lv_nmos ad=0.3p w=1u l=0.2u
X1 xa_n1 vss vdd vdd sg13_lv_pmos w=0.5u l=1u
X2 x xa_mid xa_n1 rppd l=15u w=0.5u b=0
C0 x vss 1f
.ends core
"""


def test_schematic_devices_are_named_from_the_top_cell():
    devices, ports = mos_devices(RING, "core")
    assert ports == ["vdd", "vss", "en", "x", "clk"]
    assert devices == [
        Mos("xa.xin", "sg13_lv_nmos", ("xa.n1", "x", "vss", "vss")),
        Mos("xa.xld", "sg13_lv_pmos", ("xa.n1", "vss", "vdd", "vdd")),
        Mos("xa.xout", "sg13_lv_nmos", ("clk", "xa.n1", "0", "0")),
    ]


def test_flat_devices_keep_the_extracted_names():
    devices, _ = mos_devices(FLAT, "core")
    assert [device.nets for device in devices] == [("xa_n1", "x", "vss", "vss"), ("xa_n1", "vss", "vdd", "vdd")]


def test_deck_nodes_follow_the_ports():
    devices, ports = mos_devices(RING, "core")
    nodes = deck_nodes(devices, ports, ["vdd", "0", "en", "sx", "clk_sns"], "xdut")
    assert nodes[0].nets == ("xdut.xa.n1", "sx", "0", "0")
    assert nodes[2].nets == ("clk_sns", "xdut.xa.n1", "0", "0")
    assert saved_nodes(nodes) == ["clk_sns", "sx", "vdd", "xdut.xa.n1"]
    with pytest.raises(MeasurementError):
        deck_nodes(devices, ports, ["vdd", "0"], "xdut")


@pytest.mark.parametrize("text, message", [
    (RING.replace("rppd", "mystery"), "neither defined nor a known kit device"),
    (RING.replace("xout out n1 0 0", "xout out n1 0"), "terminals"),
    (RING.replace("xa vdd vss x clk ring", "xa vdd vss x ring"), "ports"),
    (RING.replace(".subckt core", ".subckt other"), "no .subckt core"),
    (RING.replace("sg13_lv_nmos", "rppd").replace("sg13_lv_pmos", "rppd"), "no MOS"),
])
def test_unreadable_netlists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        mos_devices(text, "core")


def test_pairs_are_distinct_and_skip_shorted_terminals():
    devices = [Mos("m1", "sg13_lv_nmos", ("d", "g", "0", "0")), Mos("m2", "sg13_lv_nmos", ("g", "d", "0", "0"))]
    assert node_pairs(devices) == [("0", "d"), ("0", "g"), ("d", "g")]


def test_printed_values_are_read_back_in_order():
    pairs = [("0", "d"), ("0", "g"), ("d", "g")]
    lines = commands(pairs)
    assert "let stress_0 = vecmax(abs(v(d)))" in lines
    assert "let stress_2 = vecmax(abs(v(d)-v(g)))" in lines
    text = "ngspice 5 -> print stress_0\nstress_0 = 1.000000e+00\nstress_1 = 2.5e-01\nstress_2 = 1.75\n"
    assert read_printed(text, pairs) == {("0", "d"): 1.0, ("0", "g"): 0.25, ("d", "g"): 1.75}


@pytest.mark.parametrize("text", [
    "stress_0 = 1\nstress_1 = 2\n",  # one missing
    "stress_0 = 1\nstress_1 = 2\nstress_2 = 3\nstress_2 = 3\n",  # printed twice
    "stress_0 = 1\nstress_1 = 2\nstress_7 = 3\n",  # out of range
    "stress_0 = 1\nstress_1 = 2\nstress_2 = nan-ish\n",  # garbled
    "",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(MeasurementError):
        read_printed(text, [("0", "d"), ("0", "g"), ("d", "g")])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_the_largest_in_either_order(order):
    devices = [Mos("m1", "sg13_lv_nmos", ("d1", "g", "0", "0")), Mos("m2", "sg13_lv_pmos", ("d2", "g", "vdd", "vdd"))]
    small = {("0", "d1"): 0.5, ("0", "g"): 1.2, ("d1", "g"): 1.1, ("0", "d2"): 0.4, ("d2", "g"): 0.9,
             ("g", "vdd"): 0.7, ("d2", "vdd"): 0.3}
    large = dict(small)
    large[("d2", "g")] = 2.1
    readings = [small, large] if order == 0 else [large, small]
    found = worst(devices, readings)
    assert (found.volts, found.device, found.terminals) == (2.1, "m2", "dg")


def test_worst_needs_every_pair():
    devices = [Mos("m1", "sg13_lv_nmos", ("d", "g", "0", "0"))]
    with pytest.raises(MeasurementError):
        worst(devices, [{("0", "d"): 1.0, ("0", "g"): 1.0}])
    with pytest.raises(MeasurementError):
        worst(devices, [])


def test_known_swing_in_ngspice(tmp_path):
    # the gate swings +-1.2 V about 0 and the drain sits at 0.8 V, so gate to drain peaks at 2.0 V
    netlist = """* one MOS
.subckt sg13_lv_nmos d g s b
m1 d g s b simple w=1u l=1u
.model simple nmos level=1
.ends sg13_lv_nmos
.subckt core vdd g
xm vdd g 0 0 sg13_lv_nmos
.ends core
"""
    devices, ports = mos_devices(netlist, "core")
    nodes = deck_nodes(devices, ports, ["vdd", "gate"], "xdut")
    pairs = node_pairs(nodes)
    saves = " ".join(f"v({node})" for node in saved_nodes(nodes))
    deck = "\n".join(["* known swing", netlist, "vd vdd 0 0.8", "vg gate 0 sin(0 1.2 1meg)",
                      "xdut vdd gate core", ".control", f"save {saves}", "tran 1n 3u",
                      *commands(pairs), ".endc", ".end", ""])
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = worst(nodes, [read_printed(done.stdout, pairs)])
    assert found.volts == pytest.approx(2.0, abs=0.01)
    assert found.terminals == "dg"
