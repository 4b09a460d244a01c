#!/usr/bin/env python3
"""Crossover and phase margin of the pll4g loop from the exact third-order filter.

G(s) = (Icp/2pi) Z(s) (2pi Kvco/s) / N exp(-s T/2), where Z(s) is the pump current to vctrl
through C2 || (R1 + 1/sC1) on vcp and R3 into C3 plus the varactors on vctrl, and T/2 is the
PFD's sampling delay of half a reference period.
"""
import argparse
import itertools
import sys

import numpy as np

LIMITS = {"fc_min_mhz": 1.0, "fc_max_mhz": 3.0, "pm_min_deg": 50.0}


def impedance(s, r1, c1, c2, r3, c3):
    """Pump current to vctrl in ohms; c3 holds C3 and the varactors."""
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + s * c3 / (1 + s * r3 * c3)
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(f, p):
    s = 2j * np.pi * f
    z = impedance(s, p["r1"], p["c1"], p["c2"], p["r3"], p["c3"] + p["cvar"])
    g = p["icp"] / (2 * np.pi) * z * 2 * np.pi * p["kvco"] / s / p["n"]
    if p["fref"] > 0:
        g = g * np.exp(-s / (2 * p["fref"]))
    return g


def crossover(p):
    """Unity-gain frequency (Hz) and phase margin (deg)."""
    f = np.logspace(2, 10, 4001)
    below = np.nonzero(np.abs(open_loop(f, p)) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossing between 100 Hz and 10 GHz")
    low, high = np.log(f[below[0] - 1]), np.log(f[below[0]])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(open_loop(np.exp(middle), p)) > 1:
            low = middle
        else:
            high = middle
    fc = float(np.exp(0.5 * (low + high)))

    # sum the angles factor by factor, so nothing wraps past -180 deg
    s = 2j * np.pi * fc
    z = impedance(s, p["r1"], p["c1"], p["c2"], p["r3"], p["c3"] + p["cvar"])
    delay = np.degrees(np.pi * fc / p["fref"]) if p["fref"] > 0 else 0.0
    margin = 180 + np.degrees(np.angle(z)) - 90 - delay
    return fc, float(margin)


def corners(p, kvcos, spread, cvars, icp_tracks_r):
    """Every case of Kvco, R and C scale and varactor load."""
    scales = sorted({1 - spread, 1.0, 1 + spread})
    for kvco, r_scale, c_scale, cvar in itertools.product(kvcos, scales, scales, cvars):
        case = dict(p, kvco=kvco, cvar=cvar)
        for name in ("r1", "r3"):
            case[name] = p[name] * r_scale
        # the varactors are MOS, so the MIM corner leaves them alone
        for name in ("c1", "c2", "c3"):
            case[name] = p[name] * c_scale
        # Icp = Vbg/R from the same resistor type keeps Icp*R1 fixed
        if icp_tracks_r:
            case["icp"] = p["icp"] / r_scale
        yield case, r_scale, c_scale


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kvco", type=float, nargs="+", default=[100e6, 150e6, 200e6],
                        help="VCO gain in Hz/V (default 100e6 150e6 200e6)")
    parser.add_argument("--icp", type=float, default=200e-6, help="pump current in A")
    parser.add_argument("--r1", type=float, default=13e3)
    parser.add_argument("--c1", type=float, default=40e-12)
    parser.add_argument("--c2", type=float, default=1.0e-12)
    parser.add_argument("--r3", type=float, default=2e3)
    parser.add_argument("--c3", type=float, default=0.3e-12)
    parser.add_argument("--cvar", type=float, nargs="+", default=[0.3e-12, 0.7e-12],
                        help="varactor load on vctrl in F")
    parser.add_argument("--n", type=float, default=32, help="division ratio")
    parser.add_argument("--fref", type=float, default=125e6,
                        help="reference in Hz, sets the T/2 delay (0 leaves it out)")
    parser.add_argument("--spread", type=float, default=0.2, help="R and C spread, 0.2 = +-20 %%")
    parser.add_argument("--fixed-icp", action="store_true",
                        help="keep Icp at its value at every R corner instead of Icp*R fixed")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if any case is outside 1-3 MHz or below 50 deg")
    args = parser.parse_args(argv)

    nominal = {name: getattr(args, name) for name in ("icp", "r1", "c1", "c2", "r3", "c3", "n", "fref")}
    rows = []
    for case, r_scale, c_scale in corners(nominal, args.kvco, args.spread, args.cvar,
                                          not args.fixed_icp):
        fc, margin = crossover(case)
        rows.append((case["kvco"], r_scale, c_scale, case["cvar"], case["icp"], fc, margin))

    print("Icp tracks R" if not args.fixed_icp else "Icp fixed")
    print(f"{'kvco MHz/V':>10} {'R':>5} {'C':>5} {'cvar pF':>8} {'icp uA':>7} {'fc MHz':>7} {'pm deg':>7}")
    failures = 0
    for kvco, r_scale, c_scale, cvar, icp, fc, margin in rows:
        bad = not (LIMITS["fc_min_mhz"] <= fc / 1e6 <= LIMITS["fc_max_mhz"]) or margin < LIMITS["pm_min_deg"]
        failures += bad
        print(f"{kvco / 1e6:10.0f} {r_scale:5.2f} {c_scale:5.2f} {cvar * 1e12:8.2f} {icp * 1e6:7.1f}"
              f" {fc / 1e6:7.3f} {margin:7.1f}{'  out' if bad else ''}")

    fcs = [row[5] / 1e6 for row in rows]
    margins = [row[6] for row in rows]
    print(f"bw_min_mhz = {min(fcs):.4f}")
    print(f"bw_max_mhz = {max(fcs):.4f}")
    print(f"pm_min_deg = {min(margins):.2f}")
    print(f"cases_out = {failures}")
    if args.check and failures:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
