#!/usr/bin/env python3
"""Plot the ramps, the threshold and clk from the waveform that benches/osc.sp writes."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import design  # noqa: E402
from measure import read_wrdata  # noqa: E402


def main(data_file, picture):
    names = ["v(xdut.rampa)", "v(xdut.rampb)", "v(xdut.vth)", "v(clk)"]
    data = read_wrdata(data_file, names)
    time = data["time"] * 1e6
    window = time > time[-1] - 100
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for name, label in zip(names[:3], ["ramp A", "ramp B", "vth"]):
        top.plot(time[window], data[name][window], label=label)
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="upper right")
    bottom.plot(time[window], data["v(clk)"][window], color="black")
    bottom.set_ylabel("clk (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"BADRO at tt, 1.2 V, 27 C, code {design.NOMINAL_CODE}\n"
                  "ngspice, every analog block extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(*sys.argv[1:3])
