import pytest

from corcdc import MeasurementError
from corcdc.netlist import inner_node, node_capacitance, spice_value

EXTRACTED = """* cdc_core, extracted
.subckt cdc_core vdd vss sns_x
X0 sns_x g1 vss rppd w=0.5u l=7.6u
Cw1 sns_x vss 2.5e-16
Cw2 xsns_g1 sns_x 1.25f
Cw3 vdd vss 3f
C4 sns_x
+ en 0.5f
.ends cdc_core
.subckt other sns_x
C9 sns_x 0 1p
.ends other
"""


def test_sums_both_terminal_orders_and_continuations():
    assert node_capacitance(EXTRACTED, "cdc_core", "sns_x") == pytest.approx(0.25e-15 + 1.25e-15 + 0.5e-15)


def test_other_subckt_and_other_nodes_are_left_out():
    assert node_capacitance(EXTRACTED, "other", "sns_x") == pytest.approx(1e-12)
    assert node_capacitance(EXTRACTED, "cdc_core", "vdd") == pytest.approx(3e-15)


def test_unequal_values_in_both_orders():
    forward = ".subckt a n\nC1 n 0 2f\nC2 0 n 7f\n.ends\n"
    backward = ".subckt a n\nC1 0 n 7f\nC2 n 0 2f\n.ends\n"
    assert node_capacitance(forward, "a", "n") == pytest.approx(9e-15)
    assert node_capacitance(backward, "a", "n") == pytest.approx(9e-15)


@pytest.mark.parametrize("token, value", [("2.5e-16", 2.5e-16), ("1.25f", 1.25e-15), ("3p", 3e-12),
                                          ("1meg", 1e6), ("4.7fF", 4.7e-15), ("10", 10.0)])
def test_values(token, value):
    assert spice_value(token) == pytest.approx(value)


@pytest.mark.parametrize(
    "text, node, message",
    [
        (EXTRACTED, "sns_y", "no capacitor on node"),
        (EXTRACTED.replace(".subckt cdc_core", ".subckt core"), "sns_x", "no .subckt cdc_core"),
        (EXTRACTED.replace("2.5e-16", "2.5x"), "sns_x", "not a SPICE value"),
        (EXTRACTED.replace("Cw3 vdd vss 3f", "Cw3 vdd vss"), "sns_x", "has no value"),
        ("", "sns_x", "no .subckt"),
    ],
)
def test_missing_or_garbled_input_fails(text, node, message):
    with pytest.raises(MeasurementError, match=message):
        node_capacitance(text, "cdc_core", node)


SCHEMATIC = """.subckt cdc_core vdd vss sns_x
xsns vdd vss sns_x cdc_ring
.ends cdc_core
"""


def test_inner_node_flat_and_hierarchical():
    assert inner_node(EXTRACTED, "cdc_core", "xsns", "g1") == "xsns_g1"
    assert inner_node(SCHEMATIC, "cdc_core", "xsns", "g1") == "xsns.g1"


def test_inner_node_missing_is_an_error():
    with pytest.raises(MeasurementError):
        inner_node(SCHEMATIC, "cdc_core", "xref", "g1")
    with pytest.raises(MeasurementError):
        inner_node(SCHEMATIC, "nokit_core", "xsns", "g1")
