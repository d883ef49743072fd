"""Pin order of the sar_ctrl SPICE netlist against the kit's cell subcircuits."""

import json
import re
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RAILS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
KNOWN_AREA = 35.0336

sys.path.insert(0, str(ROOT / "tools"))
import yosys_to_spice  # noqa: E402


def expected_sar_ctrl_ports():
    ports = ["clk", "rst_n"] + [f"dec{bit}" for bit in range(7)] + ["sample", "cmp_clk"]
    for side in ("dacp", "dacn"):
        ports += [f"{side}{dac}_{bit}" for dac in range(4) for bit in range(6)]
    return ports + [f"dout{bit}" for bit in range(6)] + ["valid", "vddd", "vss"]


# Independent readers, so that a fault in the converter's own parsing
# cannot hide here.

def kit_pins(path):
    text = Path(path).read_text()
    text = text.replace("\n+", " ")
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return pins


def read_spice(text):
    text = text.replace("\n+", " ")
    ports, instances = None, []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "xX":
            instances.append((fields[0], fields[1:-1], fields[-1]))
    return ports, instances


def pin_problems(spice_text, netlist, top, pins):
    """Map every instance node back to a Yosys bit through the kit's pin order.

    Instance Xn is the n-th cell of the Yosys netlist. A pin in the wrong
    position shows up as one bit on two nodes, one node on two bits, or a
    port bit on a node of another name.
    """
    module = netlist["modules"][top]
    ports, instances = read_spice(spice_text)
    cells = list(module["cells"].values())
    problems = []
    if len(instances) != len(cells):
        problems.append(f"{len(instances)} instances for {len(cells)} cells")

    bit_to_node = {}
    node_to_bit = {}
    for name, port in module["ports"].items():
        names = yosys_port_names(name, len(port["bits"]))
        for bit, bit_name in zip(port["bits"], names):
            bit_to_node[bit] = bit_name
            node_to_bit[bit_name] = bit

    for (instance, nodes, cell_type), cell in zip(instances, cells):
        if cell_type not in pins:
            raise LookupError(f"{instance} uses {cell_type}, which is not a kit cell")
        if cell_type != cell["type"]:
            problems.append(f"{instance} is {cell_type}, the netlist cell is {cell['type']}")
            continue
        order = pins[cell_type]
        if len(nodes) != len(order):
            problems.append(f"{instance} has {len(nodes)} nodes for {len(order)} pins")
            continue
        for pin, node in zip(order, nodes):
            if pin in RAILS:
                if node != RAILS[pin]:
                    problems.append(f"{instance} pin {pin} on {node}, expected {RAILS[pin]}")
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                continue
            bit = bits[0]
            if bit_to_node.setdefault(bit, node) != node:
                problems.append(f"{instance} pin {pin} on {node}, its net is {bit_to_node[bit]}")
            if node_to_bit.setdefault(node, bit) != bit:
                problems.append(f"{instance} pin {pin}: node {node} joins two nets")
    return problems


def yosys_port_names(name, width):
    if width == 1:
        return [name]
    return [f"{name}_{bit}" if name[-1].isdigit() else f"{name}{bit}" for bit in range(width)]


@pytest.fixture(scope="module")
def pins():
    assert KIT_CELLS.is_file(), f"kit cell library missing: {KIT_CELLS}"
    return kit_pins(KIT_CELLS)


@pytest.fixture(scope="module")
def known():
    return json.loads((CASES / "netlist_known.json").read_text())


# fixture cells

def test_known_cells_follow_kit_order(known):
    text = yosys_to_spice.convert(known, yosys_to_spice.read_cell_pins(KIT_CELLS),
                                  "netlist_known", "netlist_known.json", KNOWN_AREA)
    expected = (CASES / "netlist_known.spice").read_text()
    assert read_spice(text) == read_spice(expected)


def test_known_netlist_passes(known, pins):
    text = (CASES / "netlist_known.spice").read_text()
    assert pin_problems(text, known, "netlist_known", pins) == []


def test_swapped_pin_is_caught(known, pins):
    text = (CASES / "netlist_swapped.spice").read_text()
    problems = pin_problems(text, known, "netlist_known", pins)
    assert any(problem.startswith("X0 pin A") for problem in problems), problems


def test_swapped_rail_is_caught(known, pins):
    text = (CASES / "netlist_known.spice").read_text()
    text = text.replace("X1 clk inverted rst_n vss vss vddd vddd", "X1 clk inverted rst_n vddd vss vss vddd")
    problems = pin_problems(text, known, "netlist_known", pins)
    assert any(problem.startswith("X1 pin VGND") for problem in problems), problems


def test_unknown_cell_fails(known, pins):
    netlist = json.loads(json.dumps(known))
    netlist["modules"]["netlist_known"]["cells"]["inverter"]["type"] = "sky130_fd_sc_hd__inv_99"
    with pytest.raises(yosys_to_spice.NetlistError, match="inv_99"):
        yosys_to_spice.convert(netlist, yosys_to_spice.read_cell_pins(KIT_CELLS),
                               "netlist_known", "netlist_known.json", KNOWN_AREA)

    text = (CASES / "netlist_known.spice").read_text().replace("inv_1", "inv_99")
    with pytest.raises(LookupError, match="inv_99"):
        pin_problems(text, known, "netlist_known", pins)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(yosys_to_spice.NetlistError, match="not found"):
        yosys_to_spice.read_cell_pins(tmp_path / "missing.spice")

    status = yosys_to_spice.main([str(CASES / "netlist_known.json"), "--top", "netlist_known",
                                  "--stat", str(CASES / "netlist_known_stat.txt"),
                                  "--cells", str(tmp_path / "missing.spice"),
                                  "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


def test_open_input_fails(known):
    netlist = json.loads(json.dumps(known))
    del netlist["modules"]["netlist_known"]["cells"]["register"]["connections"]["RESET_B"]
    with pytest.raises(yosys_to_spice.NetlistError, match="RESET_B"):
        yosys_to_spice.convert(netlist, yosys_to_spice.read_cell_pins(KIT_CELLS),
                               "netlist_known", "netlist_known.json", KNOWN_AREA)


# synthesized sar_ctrl

def test_sar_ctrl_ports(built):
    text = (built / "sar_ctrl.spice").read_text()
    ports, _ = read_spice(text)
    assert ports == expected_sar_ctrl_ports()
    assert text.splitlines()[0].startswith("* Generated by tools/yosys_to_spice.py")
    assert ".include" not in text.lower() and ".lib" not in text.lower()


def test_sar_ctrl_pins(built, pins):
    netlist = json.loads((built / "sar_ctrl.json").read_text())
    text = (built / "sar_ctrl.spice").read_text()
    _, instances = read_spice(text)
    assert {cell_type for _, _, cell_type in instances} <= set(pins)
    assert pin_problems(text, netlist, "sar_ctrl", pins) == []


def test_sar_ctrl_cell_budget(built):
    _, instances = read_spice((built / "sar_ctrl.spice").read_text())
    types = [cell_type for _, _, cell_type in instances]
    assert len(types) <= 150
    assert types.count("sky130_fd_sc_hd__dlxbn_2") == 3
    assert types.count("sky130_fd_sc_hd__dlclkp_1") == 1


def test_sar_ctrl_code_drivers(built, pins):
    """Every code net has its own driver, and the P and N nets of a bit have drivers of one
    kind and size (a NAND each, or a NAND and a NOR)."""
    _, instances = read_spice((built / "sar_ctrl.spice").read_text())
    drivers = {}
    for name, nodes, cell_type in instances:
        for pin, node in zip(pins[cell_type], nodes):
            if pin in {"Y", "X", "HI", "LO"} and re.fullmatch(r"dac[pn]\d_\d", node):
                assert node not in drivers, f"{node} has two drivers"
                drivers[node] = cell_type.removeprefix("sky130_fd_sc_hd__")
    assert len(drivers) == 48
    for dac in range(4):
        for bit in range(6):
            pair = {drivers[f"dacp{dac}_{bit}"], drivers[f"dacn{dac}_{bit}"]}
            kinds = {cell.rsplit("_", 1)[0] for cell in pair}
            sizes = {cell.rsplit("_", 1)[1] for cell in pair}
            allowed = [{"inv"}, {"conb"}] if bit < 3 else [{"nand2"}, {"nand2", "nor2"}]
            assert kinds in allowed and len(sizes) == 1, f"bit {bit} of DAC {dac}: {pair}"


def test_kit_cells_simulate_with_their_layout_parasitics(built):
    # every kit cell in the logic netlist and the benches, and no other, has its
    # own entry in the sign-off configuration
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\b", (built / "sar_ctrl.spice").read_text()))
    for deck in (ROOT / "tb").glob("*.spice"):
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\b", deck.read_text()))
    config = tomllib.loads((ROOT / "signoff" / "freqdual.toml").read_text())
    listed = {cell["name"]: cell for cell in config.get("cell", []) if cell["name"].startswith("sky130_fd_sc_hd__")}
    assert used == set(listed)
    for cell in listed.values():
        assert cell.get("parasitics") == "c" and cell.get("schematic") == ""
