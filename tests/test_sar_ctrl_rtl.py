"""sar_ctrl in Icarus against an ideal comparator bank, as RTL and as mapped cells."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "sar_ctrl_tb.sv"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
WORDS = 30


def simulate(design, work, *plusargs):
    # the kit's functional models supply the clock gate and, for the mapped
    # netlist, every other cell
    executable = work / "bench.vvp"
    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "sar_ctrl_tb",
         "-o", str(executable), str(BENCH), str(design),
         str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")],
        capture_output=True, text=True)
    assert compile_step.returncode == 0, compile_step.stderr
    run = subprocess.run(["vvp", "-n", str(executable), *plusargs],
                         capture_output=True, text=True, cwd=work)
    assert run.returncode == 0, run.stderr
    return run.stdout


def figures(output):
    found = dict(re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE))
    assert "failures" in found and "words" in found, output
    return int(found["failures"]), int(found["words"])


@pytest.mark.parametrize("period", ["2", "8"], ids=["fast", "slow"])
def test_rtl(tmp_path, period):
    output = simulate(RTL, tmp_path, f"+period={period}")
    assert figures(output) == (0, WORDS), output


def test_mapped_netlist(tmp_path):
    build = tmp_path / "logic"
    make = subprocess.run(["make", "-s", "-f", "mk/logic.mk", "netlist", f"LOGIC_BUILD={build}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert make.returncode == 0, make.stdout + make.stderr
    output = simulate(build / "sar_ctrl.v", tmp_path)
    assert figures(output) == (0, WORDS), output


# Each edit is a slip the bench must catch: a dropped decode term, the N MSBs
# fed from the P side of the hold latches, the fine MSBs not inverted, the
# coarse codes leaving before the sampling edge, and the output gate opening
# before the first finished conversion.
SLIPS = [
    (".A (five_n), .B (one_below_three_n)", ".A (five_n), .B (one_n)"),
    ("assign result_n = coarse_result_n[bit_index]", "assign result_n = coarse_result[bit_index]"),
    ("assign result   = coarse_result[bit_index]", "assign result   = coarse_result_n[bit_index]"),
    (".D (coarse_next), .GATE_N (clk)", ".D (coarse_next_d), .GATE_N (clk)"),
    (".A (track_n), .B (primed_n), .Y (output_enable)", ".A (track_n), .B (1'b0), .Y (output_enable)"),
]


@pytest.mark.parametrize("original, slip", SLIPS, ids=["decode", "complement", "polarity", "coarse_edge", "first_word"])
def test_bench_catches_slip(tmp_path, original, slip):
    source = RTL.read_text()
    assert source.count(original) == 1
    design = tmp_path / "sar_ctrl.sv"
    design.write_text(source.replace(original, slip))
    failures, _ = figures(simulate(design, tmp_path))
    assert failures > 0
