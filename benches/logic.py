#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "badro_ctl"
BENCHES = ["badro_ctl_tb", "badro_ctl_reset_tb"]
SUPPLIES = {"vdd", "vss"}
STATE_PINS = {"Q", "Q_N"}  # flip-flop and latch outputs
TIMEOUT = 600
SHOWN = 10  # FAIL lines printed for each run, all of them are in its log

FAIL = re.compile(r"^FAIL at [0-9]+\.[0-9]+ ns: \S.*$")
SUMMARY = re.compile(r"^(\w+): ([0-9]+) checks, ([0-9]+) failures$")
INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


class LogicError(RuntimeError):
    """A bench or netlist that did not give a result, or gave one that cannot be read."""


# BENCH OUTPUT
def read_summary(text, bench):
    """Failures that a bench reports in its last line, checked against its FAIL lines."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicError(f"{bench}: no output")
    *body, last = lines
    for line in body:
        if not FAIL.match(line):
            raise LogicError(f"{bench}: unreadable line {line!r}")
    match = SUMMARY.match(last)
    if not match:
        raise LogicError(f"{bench}: no summary line, last line {last!r}")
    if match[1] != bench:
        raise LogicError(f"{bench}: summary of {match[1]}")
    checks, failures = int(match[2]), int(match[3])
    if checks == 0:
        raise LogicError(f"{bench}: no checks made")
    if failures != len(body):
        raise LogicError(f"{bench}: summary gives {failures} failures, {len(body)} printed")
    return failures


def total_failures(outputs):
    """Sum over (bench, output) pairs."""
    return sum(read_summary(text, bench) for bench, text in outputs)


# GATE-LEVEL NETLIST
# The gate-level runs take the counter from the SPICE netlist that the transistor benches
# simulate, so a fault planted there or a stale build shows here too.
def spice_lines(path, seen=None):
    """Lines of a SPICE file and of the files it includes, continuations joined."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            result += spice_lines(path.parent / match[1], seen)
        else:
            result.append(line)
    return result


def subcircuits(lines):
    """{name: (pins, body lines)} of every .subckt."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LogicError(f"nested .subckt {words[1]} in {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise LogicError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise LogicError(f".subckt {current} has no .ends")
    return found


def cell_outputs(verilog):
    """{cell: output pins} from the kit's Verilog models."""
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(.*?\);(.*?)\bendmodule\b", verilog, re.S):
        pins = set()
        for declaration in re.findall(r"^\s*output\s+([^;]+);", match[2], re.M):
            pins.update(name.strip() for name in declaration.split(","))
        outputs[match[1]] = pins
    if not outputs:
        raise LogicError("no module in the kit's Verilog models")
    return outputs


def verilog_name(node):
    return node if IDENTIFIER.match(node) else f"\\{node} "


def gate_netlist(circuits, outputs, top=CELL):
    """The top subcircuit as structural Verilog of kit cells, and the nets that hold state."""
    if top not in circuits:
        raise LogicError(f"no .subckt {top} in the netlist")
    ports, body = circuits[top]
    ports = [port for port in ports if port.lower() not in SUPPLIES]
    driven, nets, instances, state = set(), [], [], []
    for line in body:
        words = line.split()
        if words[0][0].upper() != "X":
            raise LogicError(f"{top}: not a cell instance: {line}")
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell not in circuits or cell not in outputs:
            raise LogicError(f"{top}: cell {cell} of {name} has no SPICE or Verilog model")
        pins = circuits[cell][0]
        if len(pins) != len(nodes):
            raise LogicError(f"{top}: {name} has {len(nodes)} nodes, {cell} has {len(pins)} pins")
        connections = []
        for pin, node in zip(pins, nodes):
            if pin.lower() in SUPPLIES:
                if node.lower() != pin.lower():
                    raise LogicError(f"{top}: supply pin {pin} of {name} on {node}")
                continue
            if pin in outputs[cell]:
                driven.add(node)
                if pin in STATE_PINS:
                    state.append(node)
            if node not in ports and node not in nets:
                nets.append(node)
            connections.append(f".{pin}({verilog_name(node)})")
        instances.append(f"  {cell} {verilog_name(name)} ({', '.join(connections)});")
    if not instances:
        raise LogicError(f"{top}: no cells")
    text = [f"module {top} ({', '.join(map(verilog_name, ports))});"]
    text += [f"  {'output' if port in driven else 'input'} {verilog_name(port)};" for port in ports]
    text += [f"  wire {verilog_name(net)};" for net in nets]
    text += instances + ["endmodule", ""]
    return "\n".join(text), state


# RUNS
def run(command, log, cwd=ROOT):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return done.stdout


def main():
    for variable in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if variable not in os.environ:
            raise LogicError(f"{variable} is not set")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells, primitives = models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"
    if not cells.is_file() or not primitives.is_file():
        raise LogicError(f"no kit Verilog models in {models}")

    circuits = subcircuits(spice_lines(os.environ["SIGNOFF_NETLIST"]))
    text, state = gate_netlist(circuits, cell_outputs(cells.read_text()))
    if not state:
        raise LogicError(f"{CELL}: no flip-flop in the netlist")
    gates = folder / f"{CELL}_gates.v"
    gates.write_text(text)

    # The clock-stop check watches the counter register in the RTL and every flip-flop output
    # in the gates.
    designs = {
        "rtl": ([ROOT / "rtl" / f"{CELL}.sv"], "dut.cnt"),
        "gates": ([gates, cells, primitives], "{" + ", ".join(f"dut.{verilog_name(net)}" for net in state) + "}"),
    }

    outputs = []
    for design, (sources, register) in designs.items():
        for bench in BENCHES:
            name = f"{bench}.{design}"
            image = folder / f"{name}.vvp"
            run(["iverilog", "-g2012", f"-DCOUNTER_STATE={register}", "-o", str(image), "-s", bench,
                 str(ROOT / "benches" / f"{bench}.sv"), *map(str, sources)], folder / f"{name}.compile.log")
            text = run(["vvp", "-n", str(image)], folder / f"{name}.log", cwd=folder)
            failures = read_summary(text, bench)
            for line in [line for line in text.splitlines() if FAIL.match(line)][:SHOWN]:
                print(f"{name}: {line}")
            print(f"{name}: {failures} failures")
            outputs.append((bench, text))

    print(f"failures = {total_failures(outputs)}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        sys.exit(f"logic: {error}")
