#!/usr/bin/env python3
"""Crossover, phase margin and jitter of the pll4g loop from the exact third-order filter.

G(s) = (Icp/2pi) Z(s) (2pi Kvco/s) / N exp(-s T/2), where Z(s) is the pump current to vctrl
through C2 || (R1 + 1/sC1) on vcp and R3 into C3 plus the varactors on vctrl, and T/2 is the
PFD's sampling delay of half a reference period. `budget.py jitter` carries each noise source
through its closed-loop transfer and integrates the output phase noise.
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


def filter_z(f, p):
    """Pump current to vctrl, from the table p["z"] = (f, complex z) where there is one."""
    if "z" in p:
        table_f, table_z = p["z"]
        magnitude = np.exp(np.interp(np.log(f), np.log(table_f), np.log(np.abs(table_z))))
        angle = np.interp(np.log(f), np.log(table_f), np.unwrap(np.angle(table_z)))
        return magnitude * np.exp(1j * angle)
    s = 2j * np.pi * np.asarray(f)
    return impedance(s, p["r1"], p["c1"], p["c2"], p["r3"], p["c3"] + p["cvar"])


def pump_shape(f, p):
    """Pump current per unit of its static gain: a share at once and a share through a
    first-order lag, normalised so the loop keeps the static gain at DC. A negative lagged
    share is a charge taken back later, which leads. 1 without p["lag"]."""
    if not p.get("lag"):
        return np.ones_like(np.asarray(f, dtype=float)) + 0j
    fast, slow, tau = p["lag"]
    if fast <= 0 or fast + slow <= 0 or tau <= 0:
        raise ValueError(f"pump lag needs a positive share at once, a positive sum and tau > 0, not {p['lag']}")
    s = 2j * np.pi * np.asarray(f)
    return (fast + slow / (1 + s * tau)) / (fast + slow)


def tuning_shape(f, p):
    """Frequency per unit of static Kvco: the step reaches the tank at once but for shares that
    come through first-order lags, p["tuning_lag"] = (share, tau, ...). A negative share
    overshoots. 1 without p["tuning_lag"]."""
    lag = p.get("tuning_lag")
    if not lag:
        return np.ones_like(np.asarray(f, dtype=float)) + 0j
    if len(lag) % 2 or any(tau <= 0 for tau in lag[1::2]) or sum(lag[0::2]) >= 1:
        raise ValueError(f"tuning lag needs (share, tau) pairs with tau > 0 and shares under 1, not {lag}")
    s = 2j * np.pi * np.asarray(f)
    shape = np.ones_like(s)
    for share, tau in zip(lag[0::2], lag[1::2]):
        shape = shape - share * s * tau / (1 + s * tau)
    return shape


def open_loop(f, p):
    s = 2j * np.pi * f
    z = filter_z(f, p)
    g = p["icp"] / (2 * np.pi) * z * 2 * np.pi * p["kvco"] / s / p["n"] * pump_shape(f, p) * tuning_shape(f, p)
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
    z = filter_z(fc, p)
    delay = np.degrees(np.pi * fc / p["fref"]) if p["fref"] > 0 else 0.0
    margin = 180 + np.degrees(np.angle(z)) + np.degrees(np.angle(pump_shape(fc, p))) \
        + np.degrees(np.angle(tuning_shape(fc, p))) - 90 - delay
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


# source kinds and their units: phase at the output (rad^2/Hz), frequency at the output (Hz^2/Hz),
# voltage on vctrl (V^2/Hz), current into vcp (A^2/Hz), time at the PFD input (s^2/Hz)
KINDS = ("vco_phase", "vco_frequency", "vctrl_voltage", "pump_current", "input_time")


def noise_transfer(kind, f, p):
    """|transfer|^2 from a source of this kind to the output phase in rad."""
    f = np.asarray(f, dtype=float)
    g = open_loop(f, p)
    high_pass = np.abs(1 / (1 + g)) ** 2
    if kind == "vco_phase":
        return high_pass
    if kind == "vco_frequency":
        return high_pass / f ** 2
    if kind == "vctrl_voltage":
        return high_pass * (p["kvco"] / f) ** 2
    if kind == "pump_current":
        return high_pass * np.abs(filter_z(f, p) * p["kvco"] / f) ** 2
    if kind == "input_time":
        return np.abs(p["n"] * g / (1 + g)) ** 2 * (2 * np.pi * p["fref"]) ** 2
    raise ValueError(f"unknown noise source kind {kind!r}")


def integrate_psd(f, psd, low, high):
    """Integral of a spectrum from low to high, each interval taken as a power law."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f[0] > low or f[-1] < high:
        raise ValueError(f"spectrum covers {f[0]:g}-{f[-1]:g} Hz, not {low:g}-{high:g} Hz")
    if np.any(psd < 0) or np.any(np.diff(f) <= 0):
        raise ValueError("a spectrum needs rising frequencies and no negative density")
    grid = np.unique(np.concatenate(([low, high], f[(f > low) & (f < high)])))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300))))
    total = 0.0
    for fa, fb, sa, sb in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        k = np.log(sb / sa) / np.log(fb / fa)
        if abs(k + 1) < 1e-9:
            total += sa * fa * np.log(fb / fa)
        else:
            total += sa * fa / (k + 1) * ((fb / fa) ** (k + 1) - 1)
    return float(total)


def read_sources(path):
    """Sources file: 'source NAME KIND' lines, a 'freq NAME ...' header, then rows of numbers."""
    kinds = {}
    names = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "source":
                if len(fields) != 3 or fields[2] not in KINDS:
                    raise ValueError(f"{path}:{number}: bad source line {line.strip()!r}")
                kinds[fields[1]] = fields[2]
            elif fields[0] == "freq":
                names = fields[1:]
                if sorted(names) != sorted(kinds):
                    raise ValueError(f"{path}:{number}: columns {names} do not match sources {sorted(kinds)}")
            else:
                if names is None or len(fields) != len(names) + 1:
                    raise ValueError(f"{path}:{number}: expected {0 if names is None else len(names) + 1} numbers")
                try:
                    values = [float(x) for x in fields]
                except ValueError:
                    raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
                if not all(np.isfinite(values)):
                    raise ValueError(f"{path}:{number}: non-finite field in {line.strip()!r}")
                rows.append(values)
    if names is None or len(rows) < 2:
        raise ValueError(f"{path}: no sources or fewer than two rows")
    table = np.array(rows)
    return table[:, 0], {name: (kinds[name], table[:, i + 1]) for i, name in enumerate(names)}


def read_z(path):
    """Filter table: rows of 'freq re(z) im(z)' in ohms."""
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != 3 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected rows of three finite numbers")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def output_noise(freqs, sources, p, grid):
    """Output phase noise of each source in rad^2/Hz on the grid."""
    result = {}
    for name, (kind, psd) in sources.items():
        values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(psd, 1e-300))))
        result[name] = values * noise_transfer(kind, grid, p)
    return result


def jitter_main(argv):
    parser = argparse.ArgumentParser(prog="budget.py jitter",
                                     description="integrated jitter from noise sources through the closed loop")
    parser.add_argument("sources", help="sources file written by model/jitter.tcl")
    parser.add_argument("--kvco", type=float, required=True, help="VCO gain in Hz/V")
    parser.add_argument("--icp", type=float, required=True, help="pump current in A")
    parser.add_argument("--z", help="filter table, freq re im (ohm); default the first-cut values")
    parser.add_argument("--cvar", type=float, default=0.5e-12, help="varactor load without --z")
    parser.add_argument("--n", type=float, default=32)
    parser.add_argument("--fref", type=float, default=125e6)
    parser.add_argument("--f0", type=float, default=4.0e9, help="output frequency in Hz")
    parser.add_argument("--low", type=float, default=10e3)
    parser.add_argument("--high", type=float, default=40e6)
    parser.add_argument("--table", help="write output phase noise per source in dBc/Hz")
    args = parser.parse_args(argv)

    p = dict(icp=args.icp, kvco=args.kvco, n=args.n, fref=args.fref, cvar=args.cvar,
             r1=13e3, c1=40e-12, c2=1.0e-12, r3=2e3, c3=0.3e-12)
    if args.z:
        p["z"] = read_z(args.z)
    freqs, sources = read_sources(args.sources)
    fc, margin = crossover(p)
    grid = np.logspace(np.log10(args.low), np.log10(args.high), 400)
    noise = output_noise(freqs, sources, p, grid)

    print("note: jitter is an estimate from simulated sensitivities and device noise, "
          f"integrated {args.low:g}-{args.high:g} Hz through the closed loop (model)")
    print(f"loop_fc_mhz = {fc / 1e6:.4f}")
    print(f"loop_pm_deg = {margin:.2f}")
    total = 0.0
    for name, values in noise.items():
        variance = integrate_psd(grid, values, args.low, args.high)
        total += variance
        print(f"jitter_{name}_ps = {np.sqrt(variance) / (2 * np.pi * args.f0) * 1e12:.4f}")
    print(f"jitter_ps = {np.sqrt(total) / (2 * np.pi * args.f0) * 1e12:.4f}")

    if args.table:
        names = list(noise)
        with open(args.table, "w") as handle:
            handle.write("freq " + " ".join(names) + " total\n")
            for i, f in enumerate(grid):
                values = [noise[name][i] for name in names]
                cells = [10 * np.log10(max(v / 2, 1e-300)) for v in values + [sum(values)]]
                handle.write(f"{f:.6e} " + " ".join(f"{c:.3f}" for c in cells) + "\n")
    return 0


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
    parser.add_argument("--lag", type=float, nargs=3, metavar=("FAST", "SLOW", "TAU"),
                        help="pump current as a share at once and a share through a lag of TAU s")
    parser.add_argument("--tuning-lag", type=float, nargs="+", metavar="SHARE TAU",
                        help="shares of Kvco that come through lags of TAU s, in pairs")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if any case is outside 1-3 MHz or below 50 deg")
    args = parser.parse_args(argv)

    nominal = {name: getattr(args, name) for name in ("icp", "r1", "c1", "c2", "r3", "c3", "n", "fref", "lag",
                                                 "tuning_lag")}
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
    if sys.argv[1:2] == ["jitter"]:
        try:
            sys.exit(jitter_main(sys.argv[2:]))
        except (OSError, ValueError) as error:
            print(f"budget.py jitter: {error}", file=sys.stderr)
            sys.exit(1)
    sys.exit(main())
