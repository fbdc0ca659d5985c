"""Run one ngspice deck on the IHP SG13G2 models and read back wrdata columns."""
import os
import subprocess
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 1.2},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -20, "vdd": 1.08},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 85, "vdd": 1.32},
}


def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


def run(deck, folder, name):
    """Write the deck into folder, run ngspice in batch mode, return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: {bad[:3] or result.returncode}")
    return log


def columns(path, count):
    """Read a wrdata file of count vectors; returns x and the count y columns."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]
