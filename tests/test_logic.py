import os
import subprocess
import sys
from pathlib import Path

import pytest

from logic import LogicError, cell_outputs, gate_netlist, read_summary, run, spice_lines, subcircuits, total_failures

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"


def case(name):
    return (CASES / f"logic_{name}.txt").read_text()


def test_known_answer():
    assert read_summary(case("two_failures"), "badro_ctl_tb") == 2
    assert read_summary(case("reset_one_failure"), "badro_ctl_reset_tb") == 1


def test_total_is_the_sum_in_either_order():
    first = ("badro_ctl_tb", case("two_failures"))
    second = ("badro_ctl_reset_tb", case("reset_one_failure"))
    assert total_failures([first, second]) == 3
    assert total_failures([second, first]) == 3


@pytest.mark.parametrize("name", ["no_summary", "garbled_summary", "count_mismatch", "stray_line",
                                  "no_checks", "summary_not_last"])
def test_unreadable_output_raises(name):
    with pytest.raises(LogicError):
        read_summary(case(name), "badro_ctl_tb")


def test_empty_output_raises():
    with pytest.raises(LogicError):
        read_summary("", "badro_ctl_tb")


def test_summary_of_another_bench_raises():
    with pytest.raises(LogicError):
        read_summary(case("two_failures"), "badro_ctl_reset_tb")


def netlist(edit=None):
    lines = spice_lines(CASES / "logic_ctl.spice")
    if edit:
        lines = [edit(line) for line in lines]
    return gate_netlist(subcircuits(lines), cell_outputs((CASES / "logic_cells.v").read_text()))


def test_gate_netlist_known_answer():
    text, state = netlist()
    lines = text.splitlines()
    assert lines[0] == "module badro_ctl (clk, rst, clk_ok);"
    assert "  input clk;" in lines and "  input rst;" in lines and "  output clk_ok;" in lines
    assert "  sg13g2_inv_1 X1 (.Y(nrst), .A(rst));" in lines
    assert "  sg13g2_dfrbpq_1 X2 (.Q(clk_ok), .CLK(clk), .D(next), .RESET_B(nrst));" in lines
    assert "  sg13g2_inv_1 X3 (.Y(next), .A(clk_ok));" in lines
    assert "  wire nrst;" in lines and "  wire next;" in lines
    assert state == ["clk_ok"]


@pytest.mark.parametrize("edit", [
    lambda line: line.replace(" nrst VDD VSS sg13g2_dfrbpq_1", " VDD VSS sg13g2_dfrbpq_1"),
    lambda line: line.replace("sg13g2_inv_1", "sg13g2_inv_9") if line.startswith("X3") else line,
    lambda line: line.replace("rst VDD VSS", "rst VSS VSS"),
    lambda line: line.replace(".subckt badro_ctl", ".subckt badro_other"),
    lambda line: "R1 next clk_ok 1k" if line.startswith("X3") else line,
])
def test_broken_netlist_raises(edit):
    with pytest.raises(LogicError):
        netlist(edit)


def test_missing_include_raises(tmp_path):
    deck = tmp_path / "cells.spice"
    deck.write_text('.include "nowhere.spice"\n')
    with pytest.raises(LogicError):
        spice_lines(deck)


def test_failing_command_raises(tmp_path):
    with pytest.raises(LogicError):
        run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "run.log")


def test_missing_simulator_fails(tmp_path):
    environment = {**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_NETLIST": str(CASES / "logic_ctl.spice"), "PDK_ROOT": "/nowhere"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing tool: iverilog" in done.stderr
    assert "failures =" not in done.stdout
