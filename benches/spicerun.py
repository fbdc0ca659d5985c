"""Run one ngspice deck of a command bench in $SIGNOFF_DIR and read back its measures."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"(?i)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|failed!|out of interval")


class SimulationError(RuntimeError):
    """ngspice did not give the figures asked for."""


def corner_header(temp=None, vdd=None):
    """The header signoff wrote for this corner, with the temperature and supply set where given."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the corner header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("the corner header has no single .param vdd line")
    return text


def simulate(name, title, body, wanted, temp=None, vdd=None):
    """Write DIR/name.sp with the corner's models and the cells, run it, return {measure: value}."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = folder / f"{name}.header.spice"
    header.write_text(corner_header(temp, vdd))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                               body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: {bad[:2] or ['exit code ' + str(done.returncode)]}")
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [measure for measure in wanted if measure not in found]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}")
    return {measure: found[measure] for measure in wanted}
