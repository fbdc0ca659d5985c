"""Run one ngspice deck of a command bench in $SIGNOFF_DIR and read back its measures."""
import fcntl
import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r'(?i)^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$')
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


def deck_key(deck):
    """A digest of what a deck simulates: its lines and those of every file that it includes, in
    order, without comments or blank lines. The kit's model libraries (.lib) count by their path.
    Two decks with the same key give the same figures."""
    digest = hashlib.sha256()

    def read(path, depth):
        if depth > 20:
            raise SimulationError(f"{path}: includes nested more than 20 deep")
        try:
            text = path.read_text()
        except OSError as error:
            raise SimulationError(f"{path}: cannot read an included file ({error.strerror})") from error
        for line in text.splitlines():
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            match = INCLUDE.match(line)
            if match:
                read((path.parent / match[1]).resolve(), depth + 1)
            else:
                digest.update(line.encode() + b"\n")

    read(Path(deck).resolve(), 0)
    return digest.hexdigest()


def shared(store, key, compute):
    """compute() once for each key among the runs that share store, the others reading its result.
    A run that finds the key being computed waits for it; a failed compute leaves nothing behind,
    so the next run computes again."""
    store.mkdir(parents=True, exist_ok=True)
    result = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return json.loads(result.read_text())
        found = compute()
        scratch = store / f"{key}.{os.getpid()}.tmp"
        scratch.write_text(json.dumps(found))
        scratch.replace(result)
        return found


def simulate(name, title, body, wanted, temp=None, vdd=None, share=False):
    """Write DIR/name.sp with the corner's models and the cells, run it, return {measure: value}.

    With share, runs of one signoff call whose decks have the same key (deck_key) simulate it
    once: the trim at 27 C and 1.2 V is the same in every drift run of a corner."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = folder / f"{name}.header.spice"
    header.write_text(corner_header(temp, vdd))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                               body, ".end", ""]))
    if not share:
        return run(folder, deck, name, wanted)
    # A run folder is OUT/spec/BENCH/POINT, so every bench of one output folder shares the store.
    store = folder.parent.parent / "shared-decks"
    key = deck_key(deck)

    def first():
        (store / f"{key}.from").write_text(f"{deck}\n")
        return run(folder, deck, name, wanted)

    found = shared(store, key, first)
    if not (folder / f"{name}.log").exists():
        origin = (store / f"{key}.from").read_text().strip()
        (folder / f"{name}.log").write_text(f"not simulated here: the same deck ran as {origin}\n")
    missing = [measure for measure in wanted if measure not in found]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}")
    return {measure: found[measure] for measure in wanted}


def run(folder, deck, name, wanted):
    """Run deck in folder with ngspice, log it as name.log, return {measure: value} for wanted."""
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
