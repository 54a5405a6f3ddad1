import pytest

from corcdc import MeasurementError
from corcdc.netlist import inner_node, node_capacitance, ring_wiring, spice_value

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


# WIRING AROUND THE REFERENCE CAPACITOR

ARRAY = """* cdc_core, extracted
.subckt cdc_core vdd vss ref_x ref_drv trim0
X0 ref_x ref_drv cap_cmim l=2.685u w=2.685u
X1 ref_x ref_drv cap_cmim l=2.685u w=2.685u
X2 ref_x plate_a cap_cmim l=2.685u w=2.685u
X3 plate_a vss cap_cmim l=2.685u w=2.685u
X4 ref_x plate_b cap_cmim l=2.685u w=2.685u
X5 vss vss cap_cmim l=2.685u w=2.685u
X6 plate_a trim0 ref_drv vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 ref_x ref_drv 60f
Cw1 ref_drv ref_x 9f
Cw2 ref_x vss 70f
Cw3 trim0 ref_x 3f
Cw4 ref_x plate_a 2f
Cw5 plate_b ref_x 1f
Cw6 plate_a ref_drv 0.8f
Cw7 plate_a vss 3f
Cw8 plate_b trim0
+ 2f
Cw9 plate_a plate_b 0.5f
Cw10 ref_drv vss 400f
.ends cdc_core
"""


def test_ring_wiring_known_answer():
    found = ring_wiring(ARRAY, "cdc_core", "ref_x", "ref_drv")
    assert found.plates == 2
    assert found.across == pytest.approx(69e-15)
    assert found.to_ground == pytest.approx(73e-15)
    assert found.plate_x == pytest.approx(1.5e-15)
    assert found.plate_drv == pytest.approx(0.4e-15)
    # plate_a 3 + 0.5, plate_b 2 + 0.5
    assert found.plate_ground == pytest.approx(3e-15)
    assert found.cell_sides == {(2.685e-6, 2.685e-6)}


def test_ring_wiring_ignores_the_rest_of_the_core():
    found = ring_wiring(ARRAY.replace("Cw10 ref_drv vss 400f", "Cw10 ref_drv vss 4p"), "cdc_core",
                        "ref_x", "ref_drv")
    assert found.across == pytest.approx(69e-15)


def test_ring_wiring_reports_an_odd_cell():
    found = ring_wiring(ARRAY.replace("X4 ref_x plate_b cap_cmim l=2.685u w=2.685u",
                                      "X4 ref_x plate_b cap_cmim l=2.685u w=5u"), "cdc_core", "ref_x", "ref_drv")
    assert sorted(found.cell_sides) == [pytest.approx((2.685e-6, 2.685e-6)), pytest.approx((5e-6, 2.685e-6))]


@pytest.mark.parametrize(
    "text, message",
    [
        (ARRAY.replace("cdc_core vdd", "core vdd"), "no .subckt cdc_core"),
        (ARRAY.replace("X0 ref_x ref_drv", "X0 ref_x vss").replace("X1 ref_x ref_drv", "X1 ref_x vss"),
         "no cap_cmim between"),
        ("\n".join(line for line in ARRAY.splitlines() if not line.startswith("X2 ")
                   and not line.startswith("X4 ")), "no unit plate"),
        ("\n".join(line for line in ARRAY.splitlines() if not line.startswith(("Cw", "+"))), "not extracted"),
        (ARRAY.replace("Cw2 ref_x vss 70f", "Cw2 ref_x vss 70x"), "not a SPICE value"),
        (ARRAY.replace("X2 ref_x plate_a cap_cmim l=2.685u w=2.685u", "X2 ref_x plate_a cap_cmim"), "no size"),
        (ARRAY.replace("X2 ref_x plate_a cap_cmim", "X2 ref_x cap_cmim"), "terminals"),
        ("", "no .subckt"),
    ],
)
def test_ring_wiring_missing_or_garbled_input_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        ring_wiring(text, "cdc_core", "ref_x", "ref_drv")
