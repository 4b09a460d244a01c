"""Known answers for model/budget.py (python3 tests/test_budget.py)."""
import contextlib
import io
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import budget  # noqa: E402
import numpy as np  # noqa: E402

# Second-order loop, C1 and R1 alone: G = K (1 + s R1 C1) / (s^2 C1) with K = Icp Kvco / N.
# With wc R1 C1 = 1 the margin is atan(1) = 45 deg and |G(wc)| = 1 needs K/C1 = wc^2/sqrt(2).
fc = 1e6
wc = 2 * math.pi * fc
icp, kvco, n = 100e-6, 100e6, 1
c1 = icp * kvco / n / (wc ** 2 / math.sqrt(2))
r1 = 1 / (wc * c1)
second_order = dict(icp=icp, kvco=kvco, n=n, r1=r1, c1=c1, c2=0.0, r3=0.0, c3=0.0, cvar=0.0, fref=0)

found_fc, found_pm = budget.crossover(second_order)
assert abs(found_fc / fc - 1) < 1e-6, found_fc
assert abs(found_pm - 45.0) < 1e-6, found_pm

# Half a 125 MHz period of delay leaves |G| alone and takes wc T/2 = 1.44 deg.
delayed = dict(second_order, fref=125e6)
found_fc, found_pm = budget.crossover(delayed)
assert abs(found_fc / fc - 1) < 1e-6, found_fc
assert abs(found_pm - (45.0 - math.degrees(wc * 4e-9))) < 1e-6, found_pm

# A pump that delivers half its current at once and half through a 100 ns lag. The loop is
# worked here from G = K (1 + s R1 C1) / (s^2 C1) times (1 + 1 / (1 + s tau)) / 2 on a fine grid.
tau = 100e-9
grid = np.logspace(5, 7, 200001)
sg = 2j * np.pi * grid
by_hand = icp * kvco / n * (1 + sg * second_order["r1"] * second_order["c1"]) / (sg ** 2 * second_order["c1"]) \
    * (1 + 1 / (1 + sg * tau)) / 2
k = np.argmin(abs(abs(by_hand) - 1))
lagged = dict(second_order, lag=(0.5, 0.5, tau))
found_fc, found_pm = budget.crossover(lagged)
assert abs(found_fc / grid[k] - 1) < 1e-4, (found_fc, grid[k])
assert abs(found_pm - (180 + math.degrees(np.angle(by_hand[k])))) < 0.01, found_pm
assert found_pm < 40, found_pm

# No lagged share leaves the loop as it was, in either order of the shares' sizes
assert budget.crossover(dict(second_order, lag=(1.0, 0.0, tau)))[1] == budget.crossover(second_order)[1]
assert budget.crossover(dict(second_order, lag=(0.8, 0.2, tau)))[1] > budget.crossover(dict(second_order, lag=(0.2, 0.8, tau)))[1]

# A lagged share that is taken back later leads, and so adds margin
assert budget.crossover(dict(second_order, lag=(1.1, -0.1, tau)))[1] > budget.crossover(second_order)[1]

# A lag with no time constant, no current, no static gain or a pump pushing the wrong way at
# once must fail
for bad in ((0.5, 0.5, 0.0), (0.0, 0.0, tau), (0.5, -0.5, tau), (-0.1, 0.6, tau)):
    try:
        budget.crossover(dict(second_order, lag=bad))
    except ValueError:
        pass
    else:
        raise AssertionError(f"lag {bad} was accepted")

# Half of Kvco through a 100 ns tuning lag is the same loop as half the pump current through it:
# 1 - 0.5 s tau / (1 + s tau) = (0.5 + 0.5 / (1 + s tau)).
tuned = budget.crossover(dict(second_order, tuning_lag=(0.5, tau)))
assert abs(tuned[0] / found_fc - 1) < 1e-9 and abs(tuned[1] - found_pm) < 1e-9, (tuned, found_fc, found_pm)

# A lagging share takes margin, an overshooting one gives it, and two pairs add
plain = budget.crossover(second_order)[1]
assert budget.crossover(dict(second_order, tuning_lag=(0.2, tau)))[1] < plain
assert budget.crossover(dict(second_order, tuning_lag=(-0.2, tau)))[1] > plain
both = budget.crossover(dict(second_order, tuning_lag=(0.2, tau, -0.2, tau)))
assert abs(both[1] - plain) < 1e-9, both

# A tuning lag with no time constant, an odd list or the whole gain lagging must fail
for bad in ((0.5, 0.0), (0.5,), (1.0, tau), (0.6, tau, 0.5, tau)):
    try:
        budget.crossover(dict(second_order, tuning_lag=bad))
    except ValueError:
        pass
    else:
        raise AssertionError(f"tuning lag {bad} was accepted")

# Third-order impedance at one frequency, against the network worked by hand
s = 2j * math.pi * 2e6
r1, c1, c2, r3, c3 = 15.6e3, 60e-12, 0.05e-12, 1e3, 0.9e-12
vcp = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
expected = vcp * (1 / (s * c3)) / (r3 + 1 / (s * c3))
assert abs(budget.impedance(s, r1, c1, c2, r3, c3) / expected - 1) < 1e-12

# --check passes on the first cut and fails when Icp is a quarter of it
with contextlib.redirect_stdout(io.StringIO()):
    assert budget.main(["--check"]) == 0
    assert budget.main(["--check", "--icp", "50e-6"]) == 1

# ---- noise budget ----------------------------------------------------------------------

cases = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# White phase noise over 10 kHz-40 MHz integrates to S0 times the band, and 1/f^2 to A (1/a - 1/b)
f = np.logspace(3, 9, 61)
assert abs(budget.integrate_psd(f, np.full_like(f, 1e-14), 1e4, 40e6) / (1e-14 * (40e6 - 1e4)) - 1) < 1e-12
found = budget.integrate_psd(f, 1e-2 / f ** 2, 1e4, 40e6)
assert abs(found / (1e-2 * (1 / 1e4 - 1 / 40e6)) - 1) < 1e-9, found

# A band outside the spectrum and a negative density must fail
for bad in (lambda: budget.integrate_psd(f, 1 / f, 1e2, 1e6),
            lambda: budget.integrate_psd(f, -1 / f, 1e4, 1e6)):
    try:
        bad()
    except ValueError:
        pass
    else:
        raise AssertionError("integrate_psd accepted a bad spectrum")

# First-order loop from a plain resistor: G = wc/s with wc = Icp R Kvco / N, so at fc both the
# low-pass and the high-pass transfer are 1/2 and the tuning transfer is Kvco^2 / (2 fc^2).
fc = 2e6
icp, kvco, n = 100e-6, 100e6, 32
r = 2 * np.pi * fc * n / (icp * kvco)
table = (np.array([1.0, 1e12]), np.array([r, r], dtype=complex))
first_order = dict(icp=icp, kvco=kvco, n=n, fref=0, z=table)
assert abs(budget.noise_transfer("vco_phase", fc, first_order) - 0.5) < 1e-9
assert abs(budget.noise_transfer("vctrl_voltage", fc, first_order) / (kvco ** 2 / fc ** 2 / 2) - 1) < 1e-9
assert abs(budget.noise_transfer("vco_frequency", fc, first_order) * fc ** 2 - 0.5) < 1e-9
lowpass = budget.noise_transfer("pump_current", fc, first_order) / (r * kvco / fc) ** 2
assert abs(lowpass - 0.5) < 1e-9, lowpass
assert budget.noise_transfer("vco_phase", fc / 100, first_order) < 1e-3
assert budget.noise_transfer("vco_phase", fc * 100, first_order) > 0.999

# White VCO phase noise S0 through that high-pass: S0 (b - a - fc (atan(b/fc) - atan(a/fc)))
grid = np.logspace(4, np.log10(40e6), 400)
values = 1e-15 * budget.noise_transfer("vco_phase", grid, first_order)
expected = 1e-15 * (40e6 - 1e4 - fc * (np.arctan(40e6 / fc) - np.arctan(1e4 / fc)))
assert abs(budget.integrate_psd(grid, values, 1e4, 40e6) / expected - 1) < 1e-3

# Input time noise at 125 MHz reaches the output N times larger inside the band
with_ref = dict(first_order, fref=125e6)
inside = budget.noise_transfer("input_time", 1e3, with_ref)
assert abs(inside / (n * 2 * np.pi * 125e6) ** 2 - 1) < 1e-4, inside

# End to end on a case file: every figure printed, and the RSS of the parts is the total
out = io.StringIO()
with contextlib.redirect_stdout(out):
    assert budget.jitter_main([os.path.join(cases, "noise_sources.txt"), "--kvco", "150e6",
                               "--icp", "200e-6"]) == 0
figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
parts = [float(v) for k, v in figures.items() if k.startswith("jitter_") and k != "jitter_ps"]
assert len(parts) == 3, figures
assert abs(math.sqrt(sum(x * x for x in parts)) / float(figures["jitter_ps"]) - 1) < 1e-3
assert "estimate" in out.getvalue()

# A garbled sources file, an unknown kind and a missing file must fail
for name in ("noise_garbled.txt", "noise_kind.txt", "noise_missing.txt"):
    try:
        budget.read_sources(os.path.join(cases, name))
    except (OSError, ValueError):
        pass
    else:
        raise AssertionError(f"read_sources accepted {name}")

print("test_budget: all passed")
