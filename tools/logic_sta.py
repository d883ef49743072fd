#!/usr/bin/env python3
"""Static timing of the synthesized sar_ctrl with OpenSTA at the kit's slow and fast corners."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import wire_estimate
import yosys_to_spice

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY_DIR = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]
LIBERTY_FILES = [LIBERTY_DIR / f"sky130_fd_sc_hd__{corner}.lib" for corner in CORNERS]

TOP = "sar_ctrl"
INPUTS = ("clk", "rst_n", "dec")

# input capacitance per um of gate width: the kit's inv_1 A pin over its 1.65 um
GATE_FF_PER_UM = 1.45

# receivers of the output ports, um of gate width
RECEIVER_WIDTH_UM = {
    r"dac[pn]\d_5": 1.95,
    r"dac[pn]\d_[0-4]": 1.26,
    r"sample": 2 * 3.0,
    r"cmp_clk": 11.0,
}

# dout and valid leave the macro, and the benches load them with 5 fF and no wire
BENCH_PORTS = r"dout\d|valid"
BENCH_LOAD_FF = 5.0

# the DAC's settling limit: the MSB step settles to 0.1 LSB within 0.5 ns
DAC_SETTLING_NS = 0.5

# two reports of one slack at four digits may differ in the last digit
SLACK_AGREEMENT_NS = 1.5e-4


class StaError(Exception):
    pass


@dataclass
class TimingPath:
    corner: str
    slack: float
    start: str
    end: str
    borrow: tuple = None


@dataclass
class CornerTiming:
    setup: TimingPath
    hold: TimingPath
    unclocked: list
    unconstrained: list


# netlist and loads

def corner_name(liberty):
    name = Path(liberty).name
    name = name.removesuffix(".lib")
    return name.split("__", 1)[-1]


def read_module(json_path, top):
    try:
        netlist = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise StaError(f"cannot read the JSON netlist {json_path}: {error}") from None
    module = netlist.get("modules", {}).get(top) if isinstance(netlist, dict) else None
    if not isinstance(module, dict) or "ports" not in module or "cells" not in module:
        raise StaError(f"module {top} not in {json_path}")
    return module


def port_bits(module):
    """(STA name, SPICE node, direction) of every port bit."""
    bits = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        offset = port.get("offset", 0)
        nodes = yosys_to_spice.port_bit_names(name, width, offset)
        for index, node in enumerate(nodes):
            sta_name = f"{name}[{offset + index}]" if width > 1 or offset else name
            bits.append((sta_name, node, port["direction"]))
    return bits


def read_floorplan_wires(spice_path):
    """Wire capacitance in fF by net, from the cwire_<net> lines of the top level."""
    text = Path(spice_path).read_text()
    found = re.findall(r"^cwire_\S+\s+(\S+)\s+vss\s+([0-9.eE+-]+)f\s*$", text,
                       re.MULTILINE | re.IGNORECASE)
    return {net: float(value) for net, value in found}


def output_loads(module, floorplan_wires):
    """Pin load in fF on every output port bit: its floorplan wire and its receiver."""
    loads = {}
    for sta_name, node, direction in port_bits(module):
        if direction != "output":
            continue
        if re.fullmatch(BENCH_PORTS, node):
            loads[sta_name] = BENCH_LOAD_FF
            continue
        widths = [width for pattern, width in RECEIVER_WIDTH_UM.items() if re.fullmatch(pattern, node)]
        if not widths:
            raise StaError(f"no receiver known for output port {sta_name}")
        if node not in floorplan_wires:
            raise StaError(f"no floorplan wire cwire_{node} for output port {sta_name}")
        loads[sta_name] = floorplan_wires[node] + GATE_FF_PER_UM * widths[0]
    return loads


def wire_table(fanouts, cell_area):
    """Estimated wire in fF for every fanout up to the largest in the netlist."""
    largest = max(fanouts, default=1)
    return {fanout: wire_estimate.wire_capacitance_ff(fanout, cell_area)
            for fanout in range(1, largest + 1)}


# Tcl

def tcl_script(liberty, netlist, top, period, derate, wires, loads):
    table = " ".join(f"{fanout} {value:.4f}" for fanout, value in wires.items())
    port_rows = "\n".join(f"  {{{port}}} {value:.4f}" for port, value in loads.items())
    return f"""\
# {top} at {corner_name(liberty)}, written by tools/logic_sta.py
read_liberty {{{liberty}}}
read_verilog {{{netlist}}}
link_design {top}
set_cmd_units -time ns -capacitance fF

# check types
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# ideal clock
create_clock -name clk -period {period:g} [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# derate
set_timing_derate -late -cell_delay -net_delay {1 + derate:g}
set_timing_derate -early -cell_delay -net_delay {1 - derate:g}

# inputs
# rst_n is released three quarters of a clock after a rising edge, as the converter benches
# release it, so that every register leaves reset on the same edge.
set_input_transition 0.1 [all_inputs]
set_input_delay {0.75 * period:g} -clock clk [get_ports rst_n]

# comparator decisions
# A decision lands at most 2.4 ns after the clk edge that raises the bank clock (0.9 ns to
# the bank clock, 1.5 ns in the bank), and the word registers take it two clocks later.
set decisions [get_ports dec*]
set_input_delay -max 2.4 -clock clk $decisions
set_input_delay -min 0.9 -clock clk $decisions
set_multicycle_path -setup 2 -from $decisions
set_multicycle_path -hold 1 -from $decisions

# output port loads, fF
foreach {{port load}} {{
{port_rows}
}} {{
  set_load -pin_load $load [get_ports $port]
}}

# wire estimate by fanout, fF
# A net's fanout counts its load pins and the output ports on it, as in yosys_to_spice.py.
array set wire_ff {{{table}}}
set output_ports {{}}
foreach port [all_outputs] {{
  lappend output_ports [get_full_name $port]
}}
set fanouts {{}}
foreach net [get_nets *] {{
  set fanout [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  if {{[lsearch -exact $output_ports [get_full_name $net]] >= 0}} {{
    incr fanout
  }}
  if {{$fanout == 0}} continue
  if {{![info exists wire_ff($fanout)]}} {{
    error "net [get_full_name $net] has $fanout loads, more than the wire table holds"
  }}
  set_load $wire_ff($fanout) $net
  lappend fanouts $fanout
}}
puts "@@ fanouts [lsort -integer $fanouts]"

# outputs
# The DAC codes must be at the arrays {DAC_SETTLING_NS:g} ns (the DAC's settling limit) before the
# comparator clock leaves the block, which is a clock plus the earliest cmp_clk after the edge
# that launched them, whether a coarse code (falling edge) or a fine code (rising edge).
set_output_delay 0 -clock clk [get_ports -quiet {{sample cmp_clk dout* valid}}]
set codes [get_ports -quiet {{dacp* dacn*}}]
if {{[llength $codes] > 0}} {{
  set comparator_clock [lindex [find_timing_paths -path_delay min -to [get_ports cmp_clk]] 0]
  set comparator_clock_ns [expr {{[$comparator_clock data_arrival_time] * 1e9}}]
  puts "@@ comparator clock $comparator_clock_ns"
  set_output_delay -max [expr {{{DAC_SETTLING_NS:g} - $comparator_clock_ns}}] -clock clk $codes
}}

# reports
puts "@@ setup"
report_checks -path_delay max -digits 4
puts "@@ hold"
report_checks -path_delay min -digits 4
puts "@@ worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "@@ endpoints"
check_setup -verbose
puts "@@ end"
"""


# reports

def section(text, name, corner):
    found = re.search(rf"^@@ {name}\b(.*?)(?=^@@ )", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise StaError(f"no {name} section in the sta report of {corner}")
    return found.group(1)


def read_worst_slack(text, kind, corner):
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise StaError(f"no worst {kind} slack in the sta report of {corner}")
    try:
        value = float(found[0])
    except ValueError:
        raise StaError(f"unreadable worst {kind} slack {found[0]!r} at {corner}") from None
    if value != value or abs(value) == float("inf"):
        raise StaError(f"no {kind} slack at {corner} (worst slack {found[0]})")
    return value


def read_worst_path(text, check, corner):
    paths = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]:
        start = re.search(r"^Startpoint: (\S+)", block, re.MULTILINE)
        end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not (start and end and slack):
            raise StaError(f"unreadable {check} path in the sta report of {corner}")
        # A path into an open latch borrows time and reads zero slack, so the borrow is kept.
        borrow = None
        if "Time Borrowing Information" in block:
            most = re.search(r"^max time borrow\s+(-?\d+\.\d+)", block, re.MULTILINE)
            actual = re.search(r"^actual time borrow\s+(-?\d+\.\d+)", block, re.MULTILINE)
            if not (most and actual):
                raise StaError(f"unreadable time borrowing in the sta report of {corner}")
            borrow = (float(actual.group(1)), float(most.group(1)))
        paths.append(TimingPath(corner, float(slack.group(1)), start.group(1), end.group(1), borrow))
    if not paths:
        raise StaError(f"no {check} path in the sta report of {corner}")
    return min(paths, key=lambda path: path.slack)


def read_pin_list(text, what):
    found = re.search(rf"^Warning: There (?:are|is) (\d+) {what}\.\n((?:  \S+\n)*)", text, re.MULTILINE)
    if not found:
        return []
    pins = found.group(2).split()
    if len(pins) != int(found.group(1)):
        raise StaError(f"{found.group(1)} {what} announced, {len(pins)} listed")
    return pins


def parse_report(text, corner):
    """Worst setup and hold path and the unchecked pins from one corner's sta output."""
    worst = section(text, "worst", corner)
    timing = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        slack = read_worst_slack(worst, kind, corner)
        path = read_worst_path(section(text, check, corner), check, corner)
        if abs(path.slack - slack) > SLACK_AGREEMENT_NS:
            raise StaError(f"worst {check} path at {corner} has {path.slack} ns, "
                           f"but the worst slack is {slack} ns")
        timing[check] = path
    endpoints = section(text, "endpoints", corner)
    return CornerTiming(timing["setup"], timing["hold"],
                        read_pin_list(endpoints, r"unclocked register/latch pins?"),
                        read_pin_list(endpoints, r"unconstrained endpoints?"))


def read_fanouts(text, corner):
    found = re.search(r"^@@ fanouts ([\d ]*)$", text, re.MULTILINE)
    if not found:
        raise StaError(f"no net fanouts in the sta report of {corner}")
    return sorted(int(value) for value in found.group(1).split())


def check_messages(text, corner):
    for line in text.splitlines():
        if "Creating black box" in line:
            raise StaError(f"netlist does not link at {corner}: {line.strip()}")
        if line.startswith("Error") or re.match(r"Warning( \d+)?: .*not found", line):
            raise StaError(f"sta at {corner}: {line.strip()}")


def worst(timings, check):
    return min((getattr(timing, check) for timing in timings.values()), key=lambda path: path.slack)


# run

def run_corner(liberty, script, log):
    corner = corner_name(liberty)
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    check_messages(text, corner)
    if result.returncode != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise StaError(f"sta at {corner} exited with {result.returncode}: {last[0]}")
    return text


def time_netlist(arguments):
    for path in [arguments.netlist, arguments.json, arguments.stat, arguments.top_level,
                 *arguments.liberty]:
        if not Path(path).is_file():
            raise StaError(f"file not found: {path}")
    if shutil.which("sta") is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    if not arguments.period > 0:
        raise StaError(f"clock period must be positive, got {arguments.period}")
    if not 0 <= arguments.derate < 1:
        raise StaError(f"derate must be at least 0 and below 1, got {arguments.derate}")

    module = read_module(arguments.json, arguments.top)
    inputs = {name for name, port in module["ports"].items() if port["direction"] == "input"}
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise StaError(f"{arguments.top} lacks the input ports {', '.join(missing)}")
    fanouts = sorted(yosys_to_spice.net_fanouts(module).values())
    area = wire_estimate.read_cell_area(arguments.stat, arguments.top)
    wires = wire_table(fanouts, area)
    loads = output_loads(module, read_floorplan_wires(arguments.top_level))

    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    timings = {}
    for liberty in arguments.liberty:
        corner = corner_name(liberty)
        script = work / f"sta_{corner}.tcl"
        script.write_text(tcl_script(Path(liberty).resolve(), Path(arguments.netlist).resolve(),
                                     arguments.top, arguments.period, arguments.derate, wires, loads))
        text = run_corner(liberty, script, work / f"sta_{corner}.log")
        if read_fanouts(text, corner) != fanouts:
            raise StaError(f"{arguments.netlist} and {arguments.json} differ in their net fanouts")
        timings[corner] = parse_report(text, corner)
    return timings


def figures(timings):
    lines = []
    setup = worst(timings, "setup")
    hold = worst(timings, "hold")
    lines.append(f"setup_slack_ns = {setup.slack:.4f}")
    lines.append(f"hold_slack_ns = {hold.slack:.4f}")
    for corner, timing in timings.items():
        lines.append(f"setup_slack_{corner}_ns = {timing.setup.slack:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {timing.hold.slack:.4f}")

    # The hold latches open on a data signal, so their pins are listed as unclocked, not failed.
    unclocked = max((timing.unclocked for timing in timings.values()), key=len)
    unconstrained = max((timing.unconstrained for timing in timings.values()), key=len)
    lines.append(f"unclocked_pins = {len(unclocked)}")
    lines.append(f"unconstrained_endpoints = {len(unconstrained)}")

    lines.append(f"worst setup at {setup.corner} from {setup.start} to {setup.end}")
    if setup.borrow:
        lines.append(f"the latch at {setup.end} borrows {setup.borrow[0]:.4f} ns of at most "
                     f"{setup.borrow[1]:.4f} ns")
    lines.append(f"worst hold at {hold.corner} from {hold.start} to {hold.end}")
    if unclocked:
        lines.append(f"unclocked pins: {' '.join(unclocked)}")
    if unconstrained:
        lines.append(f"unconstrained endpoints: {' '.join(unconstrained)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Verilog netlist from Yosys")
    parser.add_argument("json", help="the same netlist as Yosys JSON")
    parser.add_argument("stat", help="Yosys stat -liberty report, for the cell area")
    parser.add_argument("top_level", help="top-level SPICE deck with the cwire_<net> wires")
    parser.add_argument("--period", type=float, default=2.0, help="clock period in ns")
    parser.add_argument("--derate", type=float, default=0.05, help="late and early derate")
    parser.add_argument("--liberty", nargs="+", default=[str(path) for path in LIBERTY_FILES])
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--work", default=".", help="folder for the sta scripts and logs")
    arguments = parser.parse_args(argv)

    try:
        timings = time_netlist(arguments)
    except (StaError, wire_estimate.WireEstimateError, yosys_to_spice.NetlistError, OSError) as error:
        print(f"logic_sta: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(timings)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
