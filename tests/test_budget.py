"""Known answers for model/budget.py (python3 tests/test_budget.py)."""
import contextlib
import io
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import budget  # noqa: E402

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

# Third-order impedance at one frequency, against the network worked by hand
s = 2j * math.pi * 2e6
r1, c1, c2, r3, c3 = 13e3, 40e-12, 1e-12, 2e3, 0.8e-12
vcp = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
expected = vcp * (1 / (s * c3)) / (r3 + 1 / (s * c3))
assert abs(budget.impedance(s, r1, c1, c2, r3, c3) / expected - 1) < 1e-12

# --check passes on the first cut and fails when Icp is a quarter of it
with contextlib.redirect_stdout(io.StringIO()):
    assert budget.main(["--check"]) == 0
    assert budget.main(["--check", "--icp", "50e-6"]) == 1

print("test_budget: all passed")
