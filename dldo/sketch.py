"""Discrete-time sketch of the limit cycle, for the hand sizing in doc/sizing.md.

The array is a triode conductance, I = code I_u (VIN - V)/(VIN - VREF), the
VCO law is f_rest cosh(G k e / (n V_T)) clamped at f_max, the comparator
decides at each rising edge, and the code steps one LSB after a delay of half
a period (the second cut) or one and a half periods (the first cut).
Usage: python3 -m dldo.sketch
"""

import math

import numpy as np

CAPACITANCE = 500e-12
VREF = 1.0
COUPLING = 0.87
SLOPE = 1.4

# corner: VIN, unit current at VREG = VREF, temperature, VCO rest and top rates
CORNERS = {
    "tt": (1.20, 97.6e-6, 25.0, 1.2e6, 230e6),
    "slow": (1.14, 58.9e-6, -20.0, 0.9e6, 190e6),
    "fast": (1.32, 193.8e-6, 85.0, 1.7e6, 230e6),
}


def rate(error, gain, thermal, rest, top):
    argument = max(-50.0, min(gain * COUPLING * error / (SLOPE * thermal), 50.0))
    return min(top, rest * math.cosh(argument))


def settle(voltage, code, vin, unit, load, span):
    """VREG after span seconds at a fixed code, from the linear triode law."""
    conductance = code * unit / (vin - VREF)
    if conductance == 0:
        return max(0.0, voltage - load * span / CAPACITANCE)
    final = vin - load / conductance
    return min(vin, max(0.0, final + (voltage - final) * math.exp(-conductance * span / CAPACITANCE)))


def cycle(corner, load, gain, delay, clocks=4000):
    """Peak-to-peak ripple (mV), mean error (mV) and mean clock (MHz) of the settled cycle."""
    vin, unit, celsius, rest, top = CORNERS[corner]
    thermal = 8.617e-5 * (celsius + 273.15)
    code = round(load / unit)
    voltage, time = VREF, 0.0
    pending = []                # (time, step) of code changes not applied yet
    samples, edges = [], []
    for _ in range(clocks):
        period = 1.0 / rate(voltage - VREF, gain, thermal, rest, top)
        pending.append((time + delay * period, 1 if voltage < VREF else -1))
        end = time + period
        while pending and pending[0][0] <= end:
            when, step = pending.pop(0)
            voltage = settle(voltage, code, vin, unit, load, when - time)
            samples.append(voltage)
            time, code = when, max(0, min(255, code + step))
        voltage = settle(voltage, code, vin, unit, load, end - time)
        samples.append(voltage)
        time = end
        edges.append(time)
    tail = np.array(samples[len(samples) // 2:])
    settled = np.array(edges[len(edges) // 2:])
    return (1e3 * float(np.ptp(tail)), 1e3 * float(np.mean(tail) - VREF),
            1e-6 * (len(settled) - 1) / (settled[-1] - settled[0]))


def main():
    print("| corner | load | timing | G | ripple (mV) | mean error (mV) | mean clock (MHz) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for load in (5e-3, 1e-3):
            for label, delay, gain in (("first cut", 1.5, 10), ("second cut", 0.5, 6)):
                ripple, error, clock = cycle(corner, load, gain, delay)
                print(f"| {corner} | {load * 1e3:.0f} mA | {label} | {gain} | {ripple:.1f} | {error:.1f} | {clock:.1f} |")


if __name__ == "__main__":
    main()
