#!/usr/bin/env python3
"""Routing violations and derated slack at slow and fast of the counter, routed by the stock OpenROAD flow."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "badro_ctl.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
STAGES = ("logs", "objects", "reports", "results")
PLACE = Path("ihp-sg13g2") / "badro_ctl" / "base"

# Two threads: the block is a few cells, and signoff runs other benches beside this one.
CORES = 2
FLOW_MINUTES = 20

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKER_LINES = (re.compile(r"\tsrcs:.*$"), re.compile(r"\tcomment: .*$"),
                re.compile(rf"\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$"))
ANTENNA_LINES = (re.compile(r"  Pin: +\S+ \(\S+\)$"), re.compile(r"    Layer: \S+$"),
                 re.compile(rf"      (Partial|Cumulative) area ratio: +{NUMBER}$"),
                 re.compile(rf"      Required ratio: +{NUMBER} \([A-Za-z ]+\) ?(\(VIOLATED\))?$"))
ELECTRICAL = re.compile(r"^max (slew|fanout|cap) violation count (\S+)$", re.MULTILINE)
WORST = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
FLIP_FLOP = re.compile(r"sg13g2_s?df\w*$")
ANNOTATION = re.compile(r"^Found (\S+) (unannotated|partially unannotated) drivers\.$", re.MULTILINE)


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or unreadable."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text()


# REPORT PARSING
def route_drc_count(path):
    """Markers in the detailed router's DRC report (-output_drc); an empty report means none."""
    count = 0
    marker = None
    for line in read(path).splitlines():
        if line.startswith("violation type: "):
            if marker is not None and not marker:
                raise FlowError(f"{path}: a violation without its box")
            count += 1
            marker = False
        elif marker is not None and any(form.match(line) for form in MARKER_LINES):
            marker = marker or line.startswith("\tbbox")
        elif line.strip():
            raise FlowError(f"{path}: unreadable line {line!r}")
    if marker is not None and not marker:
        raise FlowError(f"{path}: a violation without its box")
    return count


def antenna_count(path):
    """Nets in check_antennas' report, which lists only the violating ones; each must mark a violation."""
    nets = []
    for line in read(path).splitlines():
        if line.startswith("Net: "):
            nets.append(False)
        elif nets and any(form.match(line) for form in ANTENNA_LINES):
            nets[-1] = nets[-1] or line.endswith("(VIOLATED)")
        elif line.strip():
            raise FlowError(f"{path}: unreadable line {line!r}")
    if not all(nets):
        raise FlowError(f"{path}: a net listed with no violation")
    return len(nets)


def electrical_count(path):
    """Max slew, fanout and capacitance violations in the flow's final report, over both its corners."""
    found = {}
    for kind, value in ELECTRICAL.findall(read(path)):
        if kind in found or not value.isdigit():
            raise FlowError(f"{path}: max {kind} violation count given twice or not as a count")
        found[kind] = int(value)
    missing = {"slew", "fanout", "cap"} - found.keys()
    if missing:
        raise FlowError(f"{path}: no max {', '.join(sorted(missing))} violation count")
    return sum(found.values())


def corner_slack(path):
    """(setup, hold) in ns from one corner's STA log, whose every net must carry its parasitics."""
    text = read(path)
    annotation = dict((kind, count) for count, kind in ANNOTATION.findall(text))
    if annotation != {"unannotated": "0", "partially unannotated": "0"}:
        raise FlowError(f"{path}: drivers without parasitics, or no annotation report ({annotation})")
    found = {}
    for side, value in WORST.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{path}: worst slack {side} is {value!r}") from None
        if side in found or not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{path}: worst slack {side} given twice, or unconstrained ({value})")
        found[side] = number
    if found.keys() != {"max", "min"}:
        raise FlowError(f"{path}: no worst slack {' or '.join(sorted({'max', 'min'} - found.keys()))}")
    return found["max"], found["min"]


def spice_counter(path, seen=()):
    """(signal ports, flip-flops) of the badro_ctl subcircuit in a SPICE netlist, through its .include lines."""
    path = Path(path)
    lines = []
    for line in read(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include" and inside is None and len(words) == 2:
            included = path.parent / words[1].strip("\"'")
            if included.resolve() not in seen:
                found = spice_counter(included, (*seen, path.resolve()))
                if found:
                    return found
        elif keyword == ".subckt" and len(words) > 1 and words[1] == "badro_ctl":
            inside = {"ports": {word for word in words[2:] if word not in ("VDD", "VSS")}, "flip_flops": 0}
        elif inside is not None and keyword.startswith(".ends"):
            return inside["ports"], inside["flip_flops"]
        elif inside is not None and keyword.startswith("x"):
            cell = [word for word in words if "=" not in word][-1]
            inside["flip_flops"] += bool(FLIP_FLOP.match(cell))
    if inside is not None:
        raise FlowError(f"{path}: the badro_ctl subcircuit has no .ends")
    return None


def routed_counter(path):
    """(signal ports, flip-flops) of the routed netlist that the flow writes."""
    text = read(path)
    ports = {name.strip() for names in re.findall(r"^\s*(?:input|output|inout)\s+(?:\[[^]]*\]\s*)?([^;]+);", text,
                                                  re.MULTILINE) for name in names.split(",")}
    if not re.search(r"^module badro_ctl\b", text, re.MULTILINE) or not ports:
        raise FlowError(f"{path}: no module badro_ctl with its ports")
    flip_flops = len(re.findall(r"^\s*sg13g2_s?df\w*\s+\S+\s*\(", text, re.MULTILINE))
    return ports, flip_flops


def same_counter(netlist, routed):
    """The routed block must be the counter that the transistor benches simulate."""
    simulated = spice_counter(netlist)
    if simulated is None:
        raise FlowError(f"{netlist}: no badro_ctl subcircuit")
    built = routed_counter(routed)
    if simulated != built:
        raise FlowError(f"ports and flip-flops differ: {sorted(simulated[0])} and {simulated[1]} in {netlist}, "
                        f"{sorted(built[0])} and {built[1]} in {routed}")


def figures(reports, sta_logs):
    """The bench's figures from the flow's reports folder and {corner: STA log}."""
    reports = Path(reports)
    # Violations are the router's DRC markers, the nets that break an antenna rule, and the max slew,
    # fanout and capacitance violators of the flow's final report, which holds both corners.
    violations = (route_drc_count(reports / "5_route_drc.rpt") + antenna_count(reports / "drt_antennas.log")
                  + electrical_count(reports / "6_finish.rpt"))
    slacks = [corner_slack(path) for path in sta_logs.values()]
    if not slacks:
        raise FlowError("no timing corner was read")
    return {"violations": violations, "setup_slack_ns": min(setup for setup, _ in slacks),
            "hold_slack_ns": min(hold for _, hold in slacks)}


# RUNNING
def tool(name):
    found = shutil.which(name)
    if not found:
        raise FlowError(f"missing tool: {name}")
    return found


def flow_python():
    """An interpreter with PyYAML, which the flow's own scripts import."""
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable):
        if candidate and subprocess.run([candidate, "-c", "import yaml"], capture_output=True).returncode == 0:
            return candidate
    raise FlowError("no Python with PyYAML for the flow's scripts ($PYTHON_EXE or this one)")


def run(command, log, folder, env, minutes):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran over {minutes} minutes, see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit code {done.returncode}), see {log}")


def flow_variables(folder, make, env, names):
    done = subprocess.run([*make, *(f"print-{name}" for name in names)], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+): *(.*)$", done.stdout, re.MULTILINE))
    if done.returncode != 0 or not all(values.get(name, "").split() for name in names):
        raise FlowError(f"the flow gives no {', '.join(names)}: {done.stderr.strip()[-300:]}")
    return {name: values[name].split() for name in names}


def main(arguments):
    if len(arguments) > 1 or not (arguments or os.environ.get("SIGNOFF_DIR")):
        raise FlowError("usage: benches/flow.py [FOLDER], or with $SIGNOFF_DIR set")
    folder = Path(arguments[0] if arguments else os.environ["SIGNOFF_DIR"]).resolve()
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ROOT / "build" / "spice" / "badro_ctl.spice"))
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not flow_home.is_absolute() or not (flow_home / "Makefile").is_file():
        raise FlowError("$FLOW_HOME does not hold OpenROAD-flow-scripts")
    folder.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(folder / stage / PLACE, ignore_errors=True)

    # Qt, which the flow's final images load, wants a private runtime folder.
    runtime = folder / "runtime"
    runtime.mkdir(mode=0o700, exist_ok=True)
    env = dict(os.environ, FLOW_HOME=str(flow_home), PYTHON_EXE=flow_python(), XDG_RUNTIME_DIR=str(runtime))
    make = [tool("make"), "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            f"NUM_CORES={CORES}", f"OPENROAD_EXE={tool('openroad')}", f"OPENSTA_EXE={tool('sta')}",
            f"YOSYS_EXE={tool('yosys')}", f"KLAYOUT_CMD={tool('klayout')}"]
    run(make, folder / "flow.log", folder, env, FLOW_MINUTES)

    results = folder / "results" / PLACE
    same_counter(netlist, results / "6_final.v")

    # SIGN-OFF TIMING
    libraries = flow_variables(folder, make, env, [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    sta_logs = {}
    for corner in CORNERS:
        sta_logs[corner] = folder / f"sta_{corner}.log"
        corner_env = dict(env, BADRO_LIB=" ".join(libraries[f"{corner.upper()}_LIB_FILES"]),
                          BADRO_SDC=str(SDC), BADRO_RESULTS=str(results))
        run([tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], sta_logs[corner], folder,
            corner_env, 5)

    for name, value in figures(folder / "reports" / PLACE, sta_logs).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"flow: {error}")
