# Loop model

The loop model is a behavioural ngspice deck built around the transistor blocks' own figures
at each corner. The oscillator and the ÷32 are one Verilog-A module (`vco.va`, compiled with
OpenVAF), the detector, lock window sampler, dividers and window comparator are XSPICE, and
the logic joins in through d_cosim. Pump and filter are behavioural elements whose values come
from the pump and filter benches at the same corner.

## Oscillator fit

The tank sees the bank and the varactors as parallel capacitance, so we fit

1/f² = a(band) + b(vctrl)

with a(band) the sum of a band-0 term and one term for each set bit, and b(vctrl) the
varactor's share, zero at vmid (0.85 V). The tuning run in `characterise.tcl` gets both from
one transient with the oscillator's real load and its bias from the bias block. It sweeps
vctrl over 0.35-1.35 V in nine steps on band 16, and steps through the single bits at vmid.
Each band's tuning curve then follows, and `kvco.tcl` finds where it crosses 4.0 GHz and the
local slope there from a quadratic through the three nearest points. A chord over the window
would mislead, because the slope halves from one end to the other in some bands.

`vco.va` holds b(vctrl) as a quartic about vmid, continued as a straight line outside the
window. It integrates the phase as a deviation from 4.0 GHz, so the phase node stays small
against the simulator's relative tolerance, and fb rises where the divided phase passes a whole
cycle. While `run` is low the divider is held and restarts with fb's phase at zero.

The varactor keeps drawing charge from vctrl for about 100 ns after a step, and the frequency
follows with a few percent of lag over the same time. The tuning run holds its steps 12 ns,
so the sweep lags by about 10 mV. The slope is not affected, because every point lags alike.

The frequency itself also lags a vctrl step by a little. Most of the step reaches the tank at
once, but a share of it waits for the varactor gates to return to their bias, and with the AAC
free the swing moves the frequency back by a smaller share over some 60 ns. `vco.va` carries
up to two such shares, each through a first-order lag (`share1`, `tau1`, `share2`, `tau2`).
The frequency follows vctrl less each share times the difference between vctrl and vctrl
through its lag, so a step s gives s (1 − share1 e^(−t/tau1) − share2 e^(−t/tau2)). A negative
share overshoots and comes back. The shares and time constants come from the `osc_step` bench
with the AAC free, because the logic never holds the AAC in a locked loop. `characterise.tcl`
keeps them at 0.35, 0.85 and 1.35 V for each corner (`tuning_lag`), takes the point nearest
vmid for the deck and the point nearest each band's lock vctrl for that band's margin
(`budget.py --tuning-lag`).

## Table

`characterise.tcl` writes one table a corner and temperature (`fit.txt` in the run folder);
`tests/cases/fit_tt.txt` is the one at tt, 27 °C. Its first line names the generator.

| key | contents |
|---|---|
| corner, vdd, temp | where the table was fitted |
| a0, bits | band-0 term and the five bit terms of 1/f², in 1/GHz² |
| vc, poly, vlo, vhi | the varactor's share as p1 x + p2 x² + p3 x³ + p4 x⁴ in x = vctrl − vc, and the window where the quartic holds |
| volts, share | the sweep points behind the quartic |
| pump | rows of vcp, UP gain, DN gain (A) and the charge left at zero phase error (C), all from the pump in lock |
| filter | R1, C1, C2, R3 and C3 of the filter block at the corner |
| cvar, cslow, rslow | varactor load on vctrl: a capacitance, and a second one behind a resistor for the charge that follows a step over about 100 ns |
| leak | mean current of the vctrl source before the step (A, negative when the varactors draw) |
| lag | optional: the pump's charge at once (1, since the pump rows are the prompt gains), the charge through a first-order lag as a share of it, and the lag's time constant (s) |
| tuning_lag | optional: share and time constant (s) of each lagging part of the tuning step, one or two pairs |
| bands | every band that makes 4.0 GHz inside the window: code, lock vctrl, local Kvco (Hz/V) |

## Deck writer

`loop.tcl` reads a table (`model::read_fit`) and writes the deck (`model::deck fit opts`).

| option | meaning |
|---|---|
| title, tstop, maxstep | title line, stop time and largest step |
| tstep | print step, 10 ps unless given |
| osdi | compiled `vco.va` |
| band | held band code, or `logic` for the logic through d_cosim |
| phase | fb lag at the start, held band |
| vctrl | filter state at the start |
| vcp, zr | pump node and C1 at the start, where they differ from vctrl |
| t_en | pll_en and rst_n rise here, with the logic |
| logic | with the logic: `vvp` (compiled image), `inputs` and `outputs` (digital nets in the order of the d_cosim vectors) and `stimuli` (more deck lines) |
| save, after | vectors to save and control lines after the run |

With the logic the deck drives these digital nets and reads the ones below.

| net | direction | source or use |
|---|---|---|
| d_clk_ctl | to the logic | ref ÷2 |
| d_fb2 | to the logic | fb ÷2 |
| d_rst_n, d_pll_en | to the logic | rise at t_en |
| d_late | to the logic | UP or DN still high 100 ps after the reset pulse that follows either edge |
| d_high, d_low | to the logic | vctrl above vmid + 0.125 V or below vmid − 0.125 V, sampled on clk_ctl |
| d_one, d_zero | to the logic | constants, for unused inputs such as the register bus |
| d_band0-d_band4 | from the logic | band code into the oscillator |
| d_pump_en | from the logic | holds the detector in reset while low |
| d_preset | from the logic | ties vctrl to vmid through 500 Ω (the transistor preset's buffer lands vctrl within 10 mV of vmid in 53-92 ns, well inside the 224 ns before the count) |
| d_run | from the logic | releases the divider |

`model::vco_model fit` gives the `.model` lines of the fitted oscillator alone, for decks that
put it among transistor blocks.

`model::phase_errors` gives fb's phase error at every reference edge from the phase nodes
(dphase and trun), positive when fb is late.

## Benches

`characterise.tcl model` fits the table, measures the pump's lag at vmid, prints the crossover
and margin of every band that makes 4.0 GHz (through `budget.py`, with the lag), runs a held
band from a 1 ns phase error, and with the logic in the tree runs a cold start through the
band search.

## Pump in lock

The pump's gains come from the pump as it works in lock, not from a pump with vcp held by a
source. `pump_lock_deck` wires the detector, pump, filter, preset (off), bias, lock window and
window comparator as `ip/pll4g.spice` does, with its wire loads, the varactor wells on vctrl
(`xvar 0 0 vctrl vbv varactor`) and the lock window's kit cells from their extractions in
`build/kitcells`. ref and fb come through equal kit inverters, as in the loop benches, and vcp
sits on the filter alone, with vcp, vctrl and C1 starting at 0.35, 0.85 or 1.35 V. After one
period at the centre, fb takes one period at each skew of 0, +50, −50 ps, +0.2, −0.2, +0.4 and
−0.4 ns from it. The centre puts fb within about 15 ps of the detector's balance point. With
ref from a 50 Ω source with 50 ps edges the detector balances up to 31 ps away from there (ss
−40 °C, `doc/failures.md`, Phase detector and pump), and at ss −40 °C the model then locked
46-88 ps off and gave no cold lock within 20 ps (model bench in a CI run of commit 95fa84e stopped after the model runs).

`scripts/pump_lock.tcl` reads each period's skew from the edges at VDD/2 at the detector's
inputs and integrates the pump's charge from 2 ns ahead of the ref edge. The pump carries about
0.25-0.3 pF of its own on vcp (switch drains, follower and replica inputs), which still holds
part of a period's charge at the period's end and hands it on over the next periods. With the
skews alternating each period that read as a gain 25-30 % short, so each period's charge adds
that capacitance, read at 20 MHz on the idle pump, times vcp's change over the period, and the
loop's filter gets it in C2. Of the centre and the ±0.2 and ±0.4 ns periods, those with a
positive charge give UP's gain as their slope and the rest give DN's. The long pulses of the
outer skews bend those lines, so the static offset is interpolated between the two neighbouring
skews across the balance point, and the charge at zero skew is the offset times its side's gain.
The reset pulse is the shorter of UP's and DN's pulses in each period. A separate operating
point reads the pump's currents with its switches held at the same vcp, and the bench prints
the least ratio of gain in lock to held current (`pump_lock_ratio_min`).

A period at each skew, at steps of 10 ps and at most 20 ps, is what the bench runs. Before the
±50 ps periods and the stored-charge reading, at ss, 125 C and 0.85 V it gave UP 121.0 and DN 130.6 uA and an offset of −43.2 ps in 42 s, against
123.8 and 130.8 uA and −43.6 ps from two periods a skew at 5 and 10 ps steps in 128 s. Steps of
20 and 40 ps moved the offset by 7 ps for a 12 % saving (hand runs of `pump_lock` at commit bb466ca
in the run folder of `signoff sim` at ss 125 C, schematic, extracted bank and varactor).

These gains are the pump's prompt gains. The lag run below gives the charge that follows
later as a share of the charge at once, so the loop's static gain is the prompt gain times
(fast + slow) / fast. `budget.py` takes that static gain with the lag's shape, the model deck
takes the prompt gains with the lagged share on top, and `jitter.tcl` takes the static gain,
the reset pulse and the static offset at the band's lock vctrl, interpolated between the
three runs.

The lag comes from the detector, the pump and the filter block with the varactors
as a capacitor, driven through 32 reference periods of 0, 1 ns, 0.5 ns and −0.2 ns of error
(`pump_lag_deck`). Each period's charge, with the pump's own stored charge added as in the lock
runs, is fitted as a share at once and a share through a
first-order lag (`pump_lag_fit`). In the crossover the two shares are normalised, so the
loop keeps the pump's static gain at DC. `characterise.tcl agree` takes the band, vctrl and AAC
state from the oscillator sweep of the whole-loop benches (`loop::sweep`), fits that band from
an oscillator run at three points 50 mV apart and one 0.25 V above the lock point, and fits
the pump, its lag and the filter at the corner.

Both loops take the step from the same settled state. The sweep's vctrl alone is not a lock
point for the whole loop. At tt, 27 °C, the schematic loop ran 8 MHz faster there than the
sweep read, and a loop pulling in from there is still on the R1·C1 tail at the step. So the
bench first runs the whole transistor loop for 48 ns with the pump off and reads its own
frequency and mean vctrl from fb, and the sweep's slope moves vctrl towards 4.0 GHz. There the
AAC settles on the oscillator with its load alone (its integrator at 160, 260 and 360 ns,
extrapolated as an exponential), since the sweep holds its last point only 40 ns against the
AAC's 190 ns. A second free run from that AAC state gives the last correction of vctrl. The
model, run in lock for 3 us on the band's fit, gives the static phase error and the offsets of
vcp and C1 from vctrl. The transistor loop then starts with vctrl, vcp, C1 and the AAC at that
point and reads its restart latency in the same ngspice session as `bench/cycles.tcl`. The
pump is enabled at 20 ns, after fb's first edge, so that the detector never sees the latency
as an error, and the reference edges from 26 ns hold fb at the static error. The step comes at
186 ns with fb 1 ns later still. The run goes on in 16 ns chunks and stops once the error has
stayed inside 10 % of the step for 32 ns. The bench fails when vctrl, C1 or the AAC's
integrator was more than 1 % away from its final value when the step came (vctrl and C1 against
the lock point that the step's frequency gives, the AAC against its value at the end of the
run) (`step_state_off_pct`). Each of these is a mean over one reference period, the last whole
one of the hold and the last one of the run, because the tank leaves about 40 mV peak to peak
at twice its frequency on vctrl.

The band's fit is taken about the transistors' lock point. The model starts from the
transistors' first error, their vctrl, vcp and C1 over the last whole period of the hold and
their frequency there, with its curve moved by a constant in 1/f² to give that frequency at that vctrl. Each
loop is judged about its own final error, the mean of the transistors' last four errors before
the step and of the model's last four after at least 2 us. The bench compares peak time,
overshoot and settling into 10 % of the step (`step_err_pct`, the worst of the three) and
prints the rms difference of the two error sequences edge by edge (`traj_rms_ps`). Both error
sequences are written to the run folder (`agree_transistor.txt`, `agree_model.txt`).

`characterise.tcl agree low` and `agree high` make the same comparison on the band that locks
nearest the low or the high end of the vctrl window (benches `agree_low` and `agree_high` in
`bench/long.toml`, run by `make agree-edges` outside CI). The sweep carries on from the
logic's band in the same transient and measures lock points band by band (`loop::edge_band`)
until it has the outermost band that locks within 0.40-1.05 V. The step lifts vctrl about
0.3 V above its lock point and barely below it, so the high end keeps the larger margin. The
figures are in doc/agree_edges.md.

The `lock` bench (`bench/lock.tcl`) is the settling run of the split lock form. It fits the
table at its corner as the model bench does, picks the band by the logic's rule on the fitted
f(code) at vmid and the window step, and runs `vco.va` with that band held among the
transistor bias, detector, pump, filter, preset, lock window and window comparator, with the
kit clock buffers and the wire loads of `pll4g.spice`. The model's fb reaches the detector
through a kit inverter, as ref_clk does. The varactor's load on vctrl and its leakage come
from the table. We leave the divider chain's delay (607-923 ps over the crossings in
`doc/crossings.md`) out of the model. A constant delay inside the loop only moves the
oscillator's phase in lock, and at a 2.5 MHz crossover it costs under 1 degree of margin.
