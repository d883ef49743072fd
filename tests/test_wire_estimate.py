"""The logic's wire estimate and its place in the SPICE netlist."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

import wire_estimate
import yosys_to_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# cells of netlist_known: inv_1 3.7536 + dfrtp_1 25.024 + nor2b_1 6.256 um2
KNOWN_AREA = 35.0336


def wires(text):
    """Estimated wire capacitance in fF by node, from the cwire lines."""
    found = re.findall(r"^cwire_(\S+) (\S+) vss ([0-9.]+)f$", text, re.MULTILINE)
    assert all(name == node for name, node, _ in found)
    return {node: float(value) for _, node, value in found}


def header_total(text):
    found = re.search(r"^\* (\d+) nets, ([0-9.]+) fF of estimated wire in all$", text, re.MULTILINE)
    assert found, text[:600]
    return int(found.group(1)), float(found.group(2))


# the rule

def test_rule_by_hand():
    # 1000 um2 of cells at 50 % is a 2000 um2 block, side 44.721 um. Four loads:
    # 44.721 x (0.5 + 0.9 x (2 - 1)) = 62.610 um, at 0.161 fF/um 10.080 fF.
    assert wire_estimate.wire_length_um(4, 1000.0) == pytest.approx(62.610, abs=1e-3)
    assert wire_estimate.wire_capacitance_ff(4, 1000.0) == pytest.approx(10.080, abs=1e-3)


def test_doubling_the_area():
    for fanout in (1, 3, 20):
        ratio = (wire_estimate.wire_capacitance_ff(fanout, 2000.0)
                 / wire_estimate.wire_capacitance_ff(fanout, 1000.0))
        assert ratio == pytest.approx(math.sqrt(2))


def test_doubling_the_fanout():
    # (0.5 + 0.9 x (sqrt(8) - 1)) / (0.5 + 0.9 x (sqrt(4) - 1)) = 2.1456 / 1.4
    ratio = wire_estimate.wire_capacitance_ff(8, 1000.0) / wire_estimate.wire_capacitance_ff(4, 1000.0)
    assert ratio == pytest.approx(1.53256, abs=1e-5)


def test_more_loads_never_less_wire():
    values = [wire_estimate.wire_capacitance_ff(fanout, 1000.0) for fanout in range(0, 40)]
    assert values[0] == 0.0
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


def test_bad_inputs_fail():
    with pytest.raises(wire_estimate.WireEstimateError):
        wire_estimate.wire_capacitance_ff(2, 0.0)
    with pytest.raises(wire_estimate.WireEstimateError):
        wire_estimate.wire_capacitance_ff(-1, 1000.0)


# cell area from the Yosys report

def test_cell_area_read():
    area = wire_estimate.read_cell_area(CASES / "netlist_known_stat.txt", "netlist_known")
    assert area == pytest.approx(KNOWN_AREA)


def test_report_without_area_fails(tmp_path):
    report = tmp_path / "stat.txt"
    report.write_text((CASES / "netlist_known_stat.txt").read_text().replace("Chip area", "Chip size"))
    with pytest.raises(wire_estimate.WireEstimateError, match="no cell area"):
        wire_estimate.read_cell_area(report, "netlist_known")
    with pytest.raises(wire_estimate.WireEstimateError, match="not found"):
        wire_estimate.read_cell_area(tmp_path / "missing.txt", "netlist_known")


def test_report_of_another_module_fails():
    with pytest.raises(wire_estimate.WireEstimateError, match="no cell area"):
        wire_estimate.read_cell_area(CASES / "netlist_known_stat.txt", "sar_ctrl")


# the writer

def test_known_netlist_wires():
    known = json.loads((CASES / "netlist_known.json").read_text())
    text = yosys_to_spice.convert(known, yosys_to_spice.read_cell_pins(KIT_CELLS),
                                  "netlist_known", "netlist_known.json", KNOWN_AREA)
    # Block 70.067 um2, side 8.3706 um. One load: 8.3706 x 0.5 x 0.161 = 0.674 fF.
    # Two loads (inverted, and q with its port): 8.3706 x (0.5 + 0.9 x 0.41421) x 0.161 = 1.176 fF.
    assert wires(text) == {"clk": 0.674, "rst_n": 0.674, "a": 0.674, "q": 1.176, "y": 0.674,
                           "inverted": 1.176}
    assert header_total(text) == (6, pytest.approx(5.0))
    assert "0.161 fF/um" in text and "(0.5 + 0.9 x (sqrt(fanout) - 1))" in text
    assert "at 50% utilisation" in text


def test_unreadable_area_writes_nothing(tmp_path):
    report = tmp_path / "stat.txt"
    report.write_text("=== netlist_known ===\n")
    output = tmp_path / "out.spice"
    status = yosys_to_spice.main([str(CASES / "netlist_known.json"), "--top", "netlist_known",
                                  "--stat", str(report), "--cells", str(KIT_CELLS),
                                  "-o", str(output)])
    assert status == 1
    assert not output.exists()


def test_sar_ctrl_wires(built):
    text = (built / "sar_ctrl.spice").read_text()
    netlist = json.loads((built / "sar_ctrl.json").read_text())
    area = wire_estimate.read_cell_area(built / "sar_ctrl_stat.txt", "sar_ctrl")
    estimated = wires(text)

    # every net with a load carries the rule's capacitance for its fanout
    module = netlist["modules"]["sar_ctrl"]
    fanouts = yosys_to_spice.net_fanouts(module)
    assert len(estimated) == len(fanouts)
    for port in ("clk", "rst_n", "sample", "cmp_clk", "dacp0_5", "dacn3_0", "dec3", "dout0"):
        assert port in estimated
    assert estimated["clk"] == pytest.approx(
        wire_estimate.wire_capacitance_ff(fanouts[module["ports"]["clk"]["bits"][0]], area), abs=1e-3)
    for node, value in estimated.items():
        assert value > 0, node

    count, total = header_total(text)
    assert count == len(estimated)
    assert total == pytest.approx(sum(estimated.values()), abs=0.05)
    assert f"{area:.1f} um2 of cells" in text
