"""Static timing of the logic netlist with OpenSTA."""

import json
import re
from pathlib import Path

import pytest

import logic_sta
import wire_estimate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOP_LEVEL = ROOT / "cells" / "freqdual.spice"
SLOW = logic_sta.LIBERTY_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib"


def half_cycle_arguments(work, netlist=CASES / "sta_half_cycle.v", period=2.0, derate=0.0):
    return [str(netlist), str(CASES / "sta_half_cycle.json"),
            str(CASES / "sta_half_cycle_stat.txt"), str(TOP_LEVEL),
            "--top", "sta_half_cycle", "--period", str(period), "--derate", str(derate),
            "--liberty", str(SLOW), "--work", str(work)]


def read_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def run(arguments, capsys):
    status = logic_sta.main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def timing(corner, setup, hold):
    return logic_sta.CornerTiming(logic_sta.TimingPath(corner, setup, "a", "b"),
                                  logic_sta.TimingPath(corner, hold, "c", "d"), [], [])


# half-cycle path

@pytest.fixture(scope="module")
def half_cycle(tmp_path_factory):
    """Slack and log of the half-cycle netlist at ss, by (period, derate)."""
    runs = {}
    for period, derate in ((2.0, 0.0), (3.0, 0.0), (2.0, 0.05)):
        work = tmp_path_factory.mktemp("sta")
        assert logic_sta.main(half_cycle_arguments(work, period=period, derate=derate)) == 0
        runs[period, derate] = work / "sta_ss_n40C_1v60.log"
    return runs


def worst_setup(log):
    timing = logic_sta.parse_report(log.read_text(), "ss_n40C_1v60")
    return timing.setup


def half_cycle_setup(log):
    """The launch to capture path of the clk group, whichever path is worst."""
    setup = log.read_text().split("@@ setup")[1].split("@@ hold")[0]
    block = setup.split("Startpoint: launch")[1].split("Startpoint: ")[0]
    path = logic_sta.read_worst_path("Startpoint: launch" + block, "setup", "ss_n40C_1v60")
    assert path.end == "capture"
    return path


def test_half_cycle_path_takes_half_the_period(half_cycle):
    short = half_cycle_setup(half_cycle[2.0, 0.0])
    long = half_cycle_setup(half_cycle[3.0, 0.0])
    # the falling edge moves by half of the 1 ns longer period
    assert long.slack - short.slack == pytest.approx(0.5, abs=1e-3)


def test_derate_takes_its_share_of_the_path(half_cycle):
    plain = half_cycle[2.0, 0.0].read_text()
    path = plain.split("@@ setup")[1].split("Startpoint: launch")[1]
    arrival = float(re.search(r"(\S+)\s+data arrival time", path).group(1))
    assert 0.5 < arrival < 2.0

    derated = worst_setup(half_cycle[2.0, 0.05])
    assert (derated.start, derated.end) == ("launch", "capture")
    # The clock is ideal, so only the data path grows, by 5 %.
    loss = worst_setup(half_cycle[2.0, 0.0]).slack - derated.slack
    assert loss == pytest.approx(0.05 * arrival, abs=1e-3)


def test_script_holds_the_wire_table(half_cycle):
    script = (half_cycle[2.0, 0.0].parent / "sta_ss_n40C_1v60.tcl").read_text()
    area = wire_estimate.read_cell_area(CASES / "sta_half_cycle_stat.txt", "sta_half_cycle")
    one, two = (wire_estimate.wire_capacitance_ff(fanout, area) for fanout in (1, 2))
    assert f"array set wire_ff {{1 {one:.4f} 2 {two:.4f}}}" in script
    assert "{valid} 5.0000" in script


# worst over corners

@pytest.mark.parametrize("order", [("ss_n40C_1v60", "ff_n40C_1v95"), ("ff_n40C_1v95", "ss_n40C_1v60")])
def test_worst_corner_in_either_order(order):
    values = {"ss_n40C_1v60": (-0.7, 0.3), "ff_n40C_1v95": (0.4, -0.2)}
    timings = {corner: timing(corner, *values[corner]) for corner in order}
    assert logic_sta.worst(timings, "setup").corner == "ss_n40C_1v60"
    assert logic_sta.worst(timings, "hold").corner == "ff_n40C_1v95"

    lines = logic_sta.figures(timings)
    figures = read_figures("\n".join(lines))
    assert figures["setup_slack_ns"] == -0.7
    assert figures["hold_slack_ns"] == -0.2
    assert figures["setup_slack_ff_n40C_1v95_ns"] == 0.4
    assert "worst setup at ss_n40C_1v60 from a to b" in lines
    assert "worst hold at ff_n40C_1v95 from c to d" in lines


# output loads

def test_output_port_loads():
    module = {"ports": {
        "dacp0": {"direction": "output", "bits": [2, 3, 4, 5, 6, 7]},
        "sample": {"direction": "output", "bits": [8]},
        "cmp_clk": {"direction": "output", "bits": [9]},
        "dout": {"direction": "output", "bits": [10, 11]},
        "dec": {"direction": "input", "bits": [12, 13]},
    }}
    wires = logic_sta.read_floorplan_wires(TOP_LEVEL)
    loads = logic_sta.output_loads(module, wires)
    # wire from the floorplan plus 1.45 fF per um of receiver gate
    assert loads["dacp0[5]"] == pytest.approx(10.6 + 1.45 * 1.95)
    assert loads["dacp0[0]"] == pytest.approx(10.6 + 1.45 * 1.26)
    assert loads["sample"] == pytest.approx(27.5 + 1.45 * 6.0)
    assert loads["cmp_clk"] == pytest.approx(5.6 + 1.45 * 11.0)
    assert loads["dout[1]"] == 5.0
    assert "dec[0]" not in loads

    del wires["dacp0_5"]
    with pytest.raises(logic_sta.StaError, match="cwire_dacp0_5"):
        logic_sta.output_loads(module, wires)


# bad inputs

def test_missing_netlist_fails(tmp_path, capsys):
    status, out, err = run(half_cycle_arguments(tmp_path, netlist=CASES / "missing.v"), capsys)
    assert status == 1
    assert out == ""
    assert "file not found" in err and len(err.strip().splitlines()) == 1


def test_unlinked_netlist_fails(tmp_path, capsys):
    # the inverter becomes a cell of no library
    netlist = tmp_path / "sta_unlinked.v"
    text = (CASES / "sta_half_cycle.v").read_text()
    assert text.count("sky130_fd_sc_hd__inv_1") == 1
    netlist.write_text(text.replace("sky130_fd_sc_hd__inv_1", "nokit__inv_1"))
    status, out, err = run(half_cycle_arguments(tmp_path, netlist=netlist), capsys)
    assert status == 1
    assert out == ""
    assert "does not link" in err and "nokit__inv_1" in err


def test_stale_json_fails(tmp_path, capsys):
    # an extra load on launched in the JSON only
    netlist = json.loads((CASES / "sta_half_cycle.json").read_text())
    netlist["modules"]["sta_half_cycle"]["cells"]["spare"] = {
        "type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [6], "Y": [8]}}
    stale = tmp_path / "stale.json"
    stale.write_text(json.dumps(netlist))
    arguments = half_cycle_arguments(tmp_path)
    arguments[1] = str(stale)
    status, out, err = run(arguments, capsys)
    assert status == 1
    assert "differ in their net fanouts" in err


def test_sta_missing_from_path_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out, err = run(half_cycle_arguments(tmp_path), capsys)
    assert status == 1
    assert "not on PATH" in err


def test_sta_error_fails():
    with pytest.raises(logic_sta.StaError, match="invalid command"):
        logic_sta.check_messages('Error: run.tcl, 9 invalid command name "report"', "ss_n40C_1v60")
    with pytest.raises(logic_sta.StaError, match="not found"):
        logic_sta.check_messages("Warning 366: run.tcl line 1, port 'dec*' not found.", "ss_n40C_1v60")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max", "worst slack max INF\nworst slack max"),
    lambda text: re.sub(r"worst slack max \S+", "worst slack max INF", text),
    lambda text: re.sub(r"worst slack min \S+", "worst slack min -0.3x1", text),
    lambda text: re.sub(r"slack \((MET|VIOLATED)\)", "slack", text, count=1),
    lambda text: text.replace("Endpoint:", "End point:"),
    lambda text: text.split("@@ hold")[0],
    lambda text: re.sub(r"(-?\d+\.\d+)(\s+slack \()", r"9.9999\2", text),
])
def test_garbled_report_fails(half_cycle, garble):
    text = half_cycle[2.0, 0.0].read_text()
    logic_sta.parse_report(text, "ss_n40C_1v60")
    with pytest.raises(logic_sta.StaError):
        logic_sta.parse_report(garble(text), "ss_n40C_1v60")


# the real netlist

def test_sar_ctrl_figures(built, tmp_path, capsys):
    status, out, err = run([str(built / "sar_ctrl.v"), str(built / "sar_ctrl.json"),
                            str(built / "sar_ctrl_stat.txt"), str(TOP_LEVEL),
                            "--work", str(tmp_path)], capsys)
    assert status == 0, err
    figures = read_figures(out)
    names = ["setup_slack_ns", "hold_slack_ns", "unclocked_pins", "unconstrained_endpoints"]
    for corner in logic_sta.CORNERS:
        names += [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]
        assert (tmp_path / f"sta_{corner}.log").is_file()
    assert sorted(figures) == sorted(names)

    setups = [figures[f"setup_slack_{corner}_ns"] for corner in logic_sta.CORNERS]
    holds = [figures[f"hold_slack_{corner}_ns"] for corner in logic_sta.CORNERS]
    assert figures["setup_slack_ns"] == min(setups)
    assert figures["hold_slack_ns"] == min(holds)
    assert figures["setup_slack_ss_n40C_1v60_ns"] < figures["setup_slack_ff_n40C_1v95_ns"]
    assert re.search(r"^worst setup at \w+ from \S+ to \S+$", out, re.MULTILINE)
    assert re.search(r"^worst hold at \w+ from \S+ to \S+$", out, re.MULTILINE)


# latch time borrowing

BORROW = """
Time Borrowing Information
---------------------------------------------
clk pulse width                         1.0000
library setup time                     -0.2610
---------------------------------------------
max time borrow                         0.7390
actual time borrow                      0.1020
---------------------------------------------
"""


def test_borrow_is_read_from_the_path(half_cycle):
    text = half_cycle[2.0, 0.0].read_text()
    setup = text.split("@@ setup")[1].split("@@ hold")[0]
    assert logic_sta.read_worst_path(setup, "setup", "ss_n40C_1v60").borrow is None

    block = "Startpoint: launch" + setup.split("Startpoint: launch")[1].split("Startpoint: ")[0]
    path = logic_sta.read_worst_path(block + BORROW, "setup", "ss_n40C_1v60")
    assert path.borrow == (0.1020, 0.7390)

    with pytest.raises(logic_sta.StaError):
        logic_sta.read_worst_path(block + BORROW.replace("actual time borrow", "actual borrow"),
                                  "setup", "ss_n40C_1v60")
