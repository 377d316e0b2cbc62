# Extracted wiring tests

from pathlib import Path

import pytest

from model import extraction

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("text, value", [
    ("4.963e-17", 4.963e-17), ("49.63a", 49.63e-18), ("1.2f", 1.2e-15), ("3meg", 3e6), ("2.5pF", 2.5e-12),
])
def test_spice_numbers(text, value):
    assert extraction.parse_value(text) == pytest.approx(value)


COMPARATOR_NETS = ["sf", "az1", "az1_n", "az2", "az2_n", "step", "step_n", "decision", "vth", "vbp", "vbn", "vdda", "vddd"]


def case_blocks(path):
    return {"xcomparator": ("comparator", extraction.subcircuit_ports(path, "comparator"),
                            extraction.subcircuit_capacitors(path, "comparator"))}


def test_channel_adds_its_wiring():
    path = CASES / "coupling.spice"
    channel = extraction.subcircuit_capacitors(path, "pixel_channel")
    wiring = extraction.channel_wiring(channel, case_blocks(path), COMPARATOR_NETS, ["xcomparator"])
    assert [(first, second) for first, second, _ in wiring] == [
        ("0", "xcomparator.a"), ("az1", "xcomparator.a"), ("az2_n", "xcomparator.b"), ("decision", "xcomparator.b")]
    assert [farads for _, _, farads in wiring] == pytest.approx([1e-18, 15e-18, -9e-18, 7e-18])
    assert "Cwiring3 az2_n xcomparator.b -9e-18" in extraction.wiring_lines(wiring)


def test_deck_nodes():
    assert extraction.deck_node("vss", ["sf"], ["xcomparator"]) == "0"
    assert extraction.deck_node("sf", ["sf"], ["xcomparator"]) == "sf"
    assert extraction.deck_node("xcomparator_out1", ["sf"], ["xcomparator"]) == "xcomparator.out1"
    assert extraction.deck_node("xcsa_cascode", ["sf"], ["xcomparator"]) == "0"


def test_port_count_mismatch_fails():
    path = CASES / "coupling.spice"
    blocks = {"xcomparator": ("comparator", ["in", "vth"], extraction.subcircuit_capacitors(path, "comparator"))}
    with pytest.raises(extraction.ExtractionError, match="block comparator has 2 ports where the channel connects 14"):
        extraction.channel_wiring({}, blocks, COMPARATOR_NETS, ["xcomparator"])


def test_missing_subcircuit_fails():
    with pytest.raises(extraction.ExtractionError, match="no subcircuit missing_block"):
        extraction.subcircuit_capacitors(CASES / "coupling.spice", "missing_block")


def test_garbled_capacitor_fails():
    with pytest.raises(extraction.ExtractionError, match="coupling_garbled.spice, line 3: unreadable capacitor"):
        extraction.subcircuit_capacitors(CASES / "coupling_garbled.spice", "pixel_channel")


def test_missing_netlist_fails():
    with pytest.raises(extraction.ExtractionError, match="no such netlist"):
        extraction.subcircuit_capacitors(CASES / "no_such_netlist.spice", "pixel_channel")


def test_renamed_floating_node_fails():
    path = CASES / "coupling.spice"
    channel = extraction.subcircuit_capacitors(path, "pixel_channel")
    renamed = {tuple(sorted(net.replace("xcomparator_b", "xcomp_b") for net in pair)): value
               for pair, value in channel.items()}
    block = extraction.subcircuit_capacitors(path, "comparator")
    with pytest.raises(extraction.ExtractionError, match="channel netlist has no capacitor on its floating node xcomparator_b"):
        extraction.check_floating(renamed, block)


def test_schematic_channel_holds_the_block(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt pixel_channel in cal clk rst_n vth hit vdda vddd vss\n"
                    "Xcomparator sf vth az1 az1_n az2 az2_n step step_n decision vbp vbn vdda vddd vss comparator\n"
                    ".ends pixel_channel\n")
    assert extraction.instantiates(path, "pixel_channel", "comparator")
    assert not extraction.instantiates(CASES / "coupling.spice", "pixel_channel", "comparator")
