"""Figures of the loop bench, from the waveforms that its deck writes.

The deck's own load program and reset give the timeline: reset release, the
start of the ramp up and of the ramp back down. Usage: python3 -m dldo.loop_figures [FILE]
(default $SIGNOFF_DIR/loop.txt).
"""

import math
import os
import sys

import numpy as np

from dldo import waveform as wf

BAND = 0.020            # settling band, V
STEADY = 2e-6           # steady window before the ramp, s
TAIL = 2e-6             # window for the new mean after a step, s
HOLD = 1e-6             # time in band before a window ends that counts as settled, s


def timeline(data):
    time = wf.column(data, "time")
    reset = wf.column(data, "v(rst_n)")
    program = wf.column(data, "v(prog)")
    high = float(np.max(reset))
    released = wf.crossings(time, reset, 0.5 * high)
    if len(released) == 0:
        raise wf.WaveformError("reset is never released")
    low, top = float(program[0]), float(np.max(program))
    if top <= low:
        raise wf.WaveformError("the load program has no step")
    margin = 0.01 * (top - low)
    up = wf.crossings(time, program, low + margin)
    down = wf.crossings(time, program, top - margin, rising=False)
    if len(up) == 0 or len(down) == 0 or down[0] <= up[0]:
        raise wf.WaveformError("the load program has no ramp up and back down")
    return {"release": float(released[0]), "up": float(up[0]), "down": float(down[0]),
            "end": float(time[-1]), "level": 0.5 * high}


def figures(data):
    times = timeline(data)
    time = wf.column(data, "time")
    vreg = wf.column(data, "v(vreg)")
    vref = wf.column(data, "v(vref)")
    clock = wf.column(data, "v(xdut.clk)")
    release, up, down, end = times["release"], times["up"], times["down"], times["end"]
    if up - STEADY <= release or end - down <= TAIL or down - up <= TAIL:
        raise wf.WaveformError("the timeline leaves no room for the steady and settling windows")

    # Droop and overshoot count from the settled level before the step
    reference = wf.mean(time, vreg, up - STEADY, up)
    error = vreg - vref
    steady = wf.window(time, up - STEADY, up)
    found = {
        "err_mv": 1e3 * wf.mean(time, error, up - STEADY, up),
        "ripple_mv": 1e3 * float(np.ptp(vreg[steady])),
        "droop_mv": 1e3 * (reference - float(np.min(vreg[wf.window(time, up, down)]))),
        "overshoot_mv": 1e3 * (float(np.max(vreg[wf.window(time, down, end)])) - reference),
    }

    settled = wf.last_outside(time, error, 0.0, BAND, release, up, HOLD)
    found["startup_us"] = math.nan if settled is None else 1e6 * (settled - release)

    settle = []
    for start, stop in ((up, down), (down, end)):
        level = wf.mean(time, vreg, stop - TAIL, stop)
        done = wf.last_outside(time, vreg, level, BAND, start, stop, HOLD)
        settle.append(math.nan if done is None else done - start)
    found["settle_us"] = math.nan if any(map(math.isnan, settle)) else 1e6 * max(settle)

    edges = wf.crossings(time, clock, times["level"])
    found["fclk_rest_mhz"] = 1e-6 * wf.rate(edges, up - STEADY, up)
    found["fclk_peak_mhz"] = 1e-6 * wf.peak_rate(edges, up, end)
    return found


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.txt")
    try:
        found = figures(wf.read(path))
    except wf.WaveformError as error:
        print(f"loop figures: {error}", file=sys.stderr)
        return 1
    unmeasured = [name for name, value in found.items() if not math.isfinite(value)]
    for name, value in found.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    if unmeasured:
        # Left unprinted, so that their rows fail rather than pass on a stand-in value
        print(f"loop figures: never settled: {', '.join(unmeasured)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
