# ngspice run tests

import pytest

from model import spice

DIVIDER = """Divider
V1 top 0 1.2
R1 top middle 1k
R2 middle 0 3k
.control
set num_threads=1
op
let middle = v(middle)
echo "result middle = $&middle"
.endc
.end
"""


def test_result_lines(tmp_path):
    results = spice.run(DIVIDER, "divider", tmp_path)
    assert results["middle"] == pytest.approx(0.9, rel=1e-6)
    assert spice.expect(results, ["middle"], "divider") == [pytest.approx(0.9, rel=1e-6)]


def test_failed_deck_fails(tmp_path):
    broken = DIVIDER.replace("R2 middle 0 3k", "X2 middle 0 nosuch_block")
    with pytest.raises(spice.SimulationError, match="broken.log"):
        spice.run(broken, "broken", tmp_path)


def test_missing_result_fails():
    with pytest.raises(spice.SimulationError, match="no result for switching"):
        spice.expect({"middle": 0.9}, ["switching"], "channel.log")


def test_unfilled_field_fails():
    with pytest.raises(spice.SimulationError, match="unfilled fields"):
        spice.render("channel", header="header.spice", netlist="cells.spice")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "hit.txt"
    path.write_text(" 0 0.5 0 0.2\n 1e-9 0.51 1e-9\n")
    with pytest.raises(spice.SimulationError, match="hit.txt, line 2: 3 columns where 4 were expected"):
        spice.read_table(path, 4)
