from pathlib import Path

import pytest

from corcdc.netlist import instances, ports

ROOT = Path(__file__).resolve().parent.parent
CORE = (ROOT / "circuits" / "cdc_core.spice").read_text()
DECK = (ROOT / "benches" / "convert.sp").read_text()

# The conversion's nets on cdc_core's ports, in the core's port order: trim0 to trim3 at
# vss and trim4 high, the sensor between sdrv and sx.
CORE_IN_DECK = "vdd 0 en 0 0 0 0 trim4 sdrv sx clk_sns clk_ref".split()


def wiring_differences(core_text, deck_text):
    """How the deck's copies of the core's instances differ from circuits/cdc_core.spice.

    The core's ports map to CORE_IN_DECK. Each inner net of the core must map to exactly one
    deck net that is neither a port's net nor another inner net's.
    """
    core = instances(core_text, "cdc_core")
    deck = instances(deck_text)
    net = dict(zip(ports(core_text, "cdc_core"), CORE_IN_DECK, strict=True))
    outside = set(net.values())
    differences = []

    for name, (subckt, nodes, parameters) in core.items():
        if name not in deck:
            differences.append(f"{name} is missing from the deck")
            continue
        deck_subckt, deck_nodes, deck_parameters = deck[name]
        if deck_subckt != subckt:
            differences.append(f"{name} is a {deck_subckt} in the deck and a {subckt} in the core")
            continue
        if len(deck_nodes) != len(nodes):
            differences.append(f"{name} has {len(deck_nodes)} nodes in the deck and {len(nodes)} in the core")
            continue
        if deck_parameters != parameters:
            differences.append(f"{name} has {deck_parameters} in the deck and {parameters} in the core")
        for position, (node, deck_node) in enumerate(zip(nodes, deck_nodes)):
            if node not in net:
                taken = set(net.values()) - outside
                if deck_node in outside or deck_node in taken:
                    differences.append(f"{name} node {position + 1}: inner net {node} is {deck_node}, "
                                       "a net used elsewhere")
                    continue
                net[node] = deck_node
            if net[node] != deck_node:
                differences.append(f"{name} node {position + 1} is {deck_node} in the deck, "
                                   f"{net[node]} ({node}) in the core")

    blocks = {subckt for subckt, _, _ in core.values()}
    for name, (subckt, _, _) in deck.items():
        if subckt in blocks and name not in core:
            differences.append(f"{name} is an extra {subckt} in the deck")
    return differences


def test_deck_wires_the_blocks_as_the_core():
    assert wiring_differences(CORE, DECK) == []


def test_deck_holds_every_block_of_the_core():
    assert {subckt for subckt, _, _ in instances(DECK).values()} >= {"cdc_ring", "cdc_ref_trim", "cap_cmim"}


@pytest.mark.parametrize("line, swapped", [
    ("xsns vdd 0 en sdrv sx clk_sns cdc_ring", "xsns vdd 0 en sx sdrv clk_sns cdc_ring"),
    ("xref vdd 0 en ref_drv ref_x clk_ref cdc_ring", "xref vdd 0 en ref_x ref_drv clk_ref cdc_ring"),
    ("xtrim ref_drv ref_x 0 0 0 0 trim4 vdd 0 cdc_ref_trim", "xtrim ref_drv ref_x 0 0 0 trim4 0 vdd 0 cdc_ref_trim"),
    ("xdecv vdd 0 cap_cmim", "xdecv 0 vdd cap_cmim"),
    ("xsns vdd 0 en sdrv sx clk_sns cdc_ring", "xsns vdd 0 en sdrv sx clk_ref cdc_ring"),
])
def test_a_swapped_node_is_found(line, swapped):
    assert line in DECK
    assert wiring_differences(CORE, DECK.replace(line, swapped)) != []


def test_a_changed_size_or_an_extra_ring_is_found():
    assert wiring_differences(CORE, DECK.replace("w=57u l=14u", "w=57u l=7u")) != []
    extra = DECK.replace("xsns vdd", "xspare vdd 0 en a b c cdc_ring\nxsns vdd")
    assert wiring_differences(CORE, extra) != []
