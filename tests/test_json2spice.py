import copy
import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import json2spice  # noqa: E402

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CASE = Path(__file__).parent / "cases" / "two_cells.json"


@pytest.fixture(scope="module")
def ports():
    return json2spice.kit_ports(KIT_SPICE)


def test_supply_pins_follow_kit_port_order(ports):
    text = json2spice.convert(json.loads(CASE.read_text()), "pair", ports)
    lines = text.splitlines()
    assert lines[0] == ".subckt pair a clk q vdd vss"
    assert "x0 q clk n5 a vdd vss sg13g2_dfrbpq_1" in lines
    assert "x1 n5 a vdd vss sg13g2_inv_1" in lines
    assert lines[-1] == ".ends"


def test_unknown_cell_fails(ports):
    netlist = json.loads(CASE.read_text())
    netlist["modules"]["pair"]["cells"]["$inv"]["type"] = "nokit_inv_1"
    with pytest.raises(SystemExit):
        json2spice.convert(netlist, "pair", ports)


def test_unconnected_pin_fails(ports):
    netlist = json.loads(CASE.read_text())
    broken = copy.deepcopy(netlist)
    del broken["modules"]["pair"]["cells"]["$flop"]["connections"]["RESET_B"]
    with pytest.raises(SystemExit):
        json2spice.convert(broken, "pair", ports)


def test_constant_connection_fails(ports):
    netlist = json.loads(CASE.read_text())
    netlist["modules"]["pair"]["cells"]["$flop"]["connections"]["RESET_B"] = ["1"]
    with pytest.raises(SystemExit):
        json2spice.convert(netlist, "pair", ports)
