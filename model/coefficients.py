"""Capacitor values of the LDI leapfrog, fitted to the third-order Butterworth prototype."""

import argparse

import numpy as np
from scipy.optimize import brentq

SAMPLE_RATE = 50e6
CORNER = 2e6
ORDER = 3
TONES = (0.4e6, 0.8e6, 2e6, 4e6, 8e6)

UNIT = 0.25e-12            # branch capacitor per side, the unit of the array
CF_MID = 2e-12             # middle integrator before node scaling


def butterworth_db(frequency):
    return -10 * np.log10(1 + (np.asarray(frequency) / CORNER) ** (2 * ORDER))


def node_gains(frequency, caps):
    """V1, V2 and V3 over the input, from the charge equations of one clock cycle.

    (CF1 + CD1) V1[n] = CF1 V1[n-1] + CIN Vin[n-1] - C12 V2[n-1]
    CF2 V2[n]         = CF2 V2[n-1] + C21 V1[n] - C23 V3[n]
    (CF3 + CD3) V3[n] = CF3 V3[n-1] + C32 V2[n-1]
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    gains = np.empty((len(frequency), 3), complex)
    for index, delay in enumerate(np.exp(-2j * np.pi * frequency / SAMPLE_RATE)):
        system = np.array([
            [caps["cf1"] + caps["cd1"] - caps["cf1"] * delay, caps["c12"] * delay, 0],
            [-caps["c21"], caps["cf2"] * (1 - delay), caps["c23"]],
            [0, -caps["c32"] * delay, caps["cf3"] + caps["cd3"] - caps["cf3"] * delay],
        ])
        gains[index] = np.linalg.solve(system, [caps["cin"] * delay, 0, 0])
    return gains


def response_db(frequency, caps):
    """Output gain relative to DC, in dB."""
    gain = np.abs(node_gains(frequency, caps)[:, 2]) / np.abs(node_gains(0.0, caps)[0, 2])
    return 20 * np.log10(gain)


def starting_caps(cf_outer):
    # ladder C1 = C3 = 1, L2 = 2 with equal terminations: k1 = k3 = w0T, k2 = w0T/2, input branch 2 k1
    return {"cf1": cf_outer, "cin": 2 * UNIT, "cd1": UNIT, "c12": UNIT,
            "cf2": CF_MID, "c21": UNIT, "c23": UNIT,
            "cf3": cf_outer, "c32": UNIT, "cd3": UNIT}


def fit():
    # outer integrators set the corner, so one value puts 2 MHz at -3.01 dB
    cf = brentq(lambda value: response_db(CORNER, starting_caps(value))[0] - butterworth_db(CORNER), 0.6e-12, 1.5e-12, xtol=1e-18)
    caps = starting_caps(cf)

    # scale V2 to the swing of V3; V1 stays, since scaling it would raise CF1 and slow integrator_in
    grid = np.logspace(4, np.log10(SAMPLE_RATE / 2), 600)
    peaks = np.abs(node_gains(grid, caps)).max(axis=0)
    scale = peaks[1] / peaks[2]
    caps["cf2"] *= scale
    caps["c12"] *= scale
    caps["c32"] *= scale
    return caps


def report(caps):
    grid = np.logspace(4, np.log10(SAMPLE_RATE / 2), 600)
    peaks = np.abs(node_gains(grid, caps)).max(axis=0)
    lines = ["Capacitors per side (pF), branches referenced to VCM:"]
    lines += [f"  {name.upper():4s} {value * 1e12:.4f}" for name, value in caps.items()]
    lines += ["Coefficients:",
              f"  k_in  {caps['cin'] / caps['cf1']:.4f}   k_12 {caps['c12'] / caps['cf1']:.4f}   d1 {caps['cd1'] / caps['cf1']:.4f}",
              f"  k_21  {caps['c21'] / caps['cf2']:.4f}   k_23 {caps['c23'] / caps['cf2']:.4f}",
              f"  k_32  {caps['c32'] / caps['cf3']:.4f}   d3 {caps['cd3'] / caps['cf3']:.4f}",
              "Peak node gain over the input: " + "  ".join(f"V{index + 1} {peak:.3f}" for index, peak in enumerate(peaks)),
              "Gain relative to DC (dB), fit against prototype:"]
    fitted, prototype = response_db(TONES, caps), butterworth_db(TONES)
    lines += [f"  {tone / 1e6:4.1f} MHz  {a:8.3f}  {b:8.3f}" for tone, a, b in zip(TONES, fitted, prototype)]
    lines.append(f"Largest deviation at 0.4 to 4 MHz: {np.max(np.abs(fitted - prototype)[:4]):.3f} dB")
    return "\n".join(lines)


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    print(report(fit()))
