"""Figures of a steady-load loop run: mean error, ripple and clock rate.

Usage: python3 -m dldo.steady_figures [FILE] (default $SIGNOFF_DIR/loop1ma.txt).
The window is the run's last WINDOW seconds.
"""

import os
import sys

import numpy as np

from dldo import waveform as wf

WINDOW = 5e-6           # steady window at the end of the run, s


def figures(data, window=WINDOW):
    time = wf.column(data, "time")
    vreg = wf.column(data, "v(vreg)")
    vref = wf.column(data, "v(vref)")
    clock = wf.column(data, "v(xdut.clk)")
    end = float(time[-1])
    start = end - window
    if start <= float(time[0]):
        raise wf.WaveformError("the run is shorter than its steady window")

    steady = wf.window(time, start, end)
    high = float(np.max(clock))
    if high <= 0:
        raise wf.WaveformError("the clock never rises")
    edges = wf.crossings(time, clock, 0.5 * high)
    return {
        "err1_mv": 1e3 * wf.mean(time, vreg - vref, start, end),
        "ripple1_mv": 1e3 * float(np.ptp(vreg[steady])),
        "fclk1_mhz": 1e-6 * wf.rate(edges, start, end),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop1ma.txt")
    try:
        found = figures(wf.read(path))
    except wf.WaveformError as error:
        print(f"steady figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
