# Model and transistors on the edge bands

The `agree` bench runs the whole transistor loop and the loop model on the same 1 ns phase step
from lock, on the band that the logic's rule picks at vmid. The local Kvco differs most from
that middle band near the ends of the 0.35-1.35 V vctrl window (design review, R3), so two more
benches make the same comparison on the bands that lock nearest each end. `agree_low` and
`agree_high` run `tclsh model/characterise.tcl agree low` and `agree high`. They sit in
`bench/long.toml` next to `lock_full`, because a run takes 24-35 minutes of one core, and
`make agree-edges` runs both at tt, ss and ff. The CI bench `agree` is unchanged.

## Choosing the band

The edge band comes from the same oscillator transient as the middle band (`loop::sweep`), so
its code, lock vctrl and AAC state are found the same way. Once the logic's search and window
step have picked the middle band, `loop::edge_band` guesses every band's lock point from f(code)
at vmid and the middle band's slope. It measures the best guess with `loop::band_point` at two
vctrl points 0.1 V apart around the guessed lock point, and then walks one band at a time,
outwards while a band locks inside the limits and back in once one does not. The outermost band
inside is kept, its code is set again, and the AAC settles there before the loop starts.

The limits are 0.40 V and 1.05 V. On the step, the mean of vctrl over a reference period rises
0.23-0.31 V above its lock point and falls at most 40 mV below it (the first six runs, at
commit f7b768e). A high-end band therefore needs 0.30 V of room and a low-end band 0.05 V, and
then the whole step stays inside the window where the pump and the band fit are measured.

The sweep's lock point is only a guess for the whole loop. With the pump off, the loop at that
point ran 4-13 MHz fast, and the two free runs that the bench then made moved the lock point
0.05-0.10 V down (table below, commit da2c7c2). The low-end band at ff lands at 0.365 V, below
the 0.40 V limit. The bench now makes one free run at the sweep's point, moves the band's fitted
curve to the frequency it measures and starts the loop where that curve makes 4.0 GHz.

| corner | middle band | low-end band: sweep, loop | next band out | high-end band: sweep, loop | next band out |
|---|---|---|---|---|---|
| tt | 12 | 10 at 0.507 V, 0.450 V | 9 at 0.322 V | 14 at 1.033 V, 0.987 V | 15 at 1.137 V |
| ss | 3 | 1 at 0.511 V, 0.417 V | 0 at 0.303 V | 4 at 0.985 V, 0.894 V | 5 at 1.095 V |
| ff | 25 | 22 at 0.413 V, 0.365 V | 21 at 0.207 V | 27 at 1.050 V, 1.013 V | 28 at 1.170 V |

## Results

Each row is one `signoff sim bench/long.toml agree_low --corner C` (or `agree_high`) run at
commit da2c7c2, with the agree bench's settled set-up: the loop takes the step from its lock
point, the state is read as means over a reference period, and each loop is judged about its own
final error. The bank and varactor are the extracted cells, the rest of the transistor loop is
the schematic, and the model is fitted to blocks at the same corner (tt 1.80 V and 27 °C, ss
1.71 V and 125 °C, ff 1.89 V and −40 °C). Kvco is the sweep's slope at its lock point. The error
is the largest of the three relative differences, against the 20 % of the agreement row.

| run | band | lock vctrl | Kvco (MHz/V) | transistors: peak, overshoot, settling | model | error | wall |
|---|---|---|---|---|---|---|---|
| agree_low, tt | 10 | 0.449 V | 108.7 | 368 ns, 11.56 %, 504 ns | 352 ns, 11.27 %, 464 ns | 7.94 % | 2117 s |
| agree_low, ss | 1 | 0.416 V | 110.1 | 288 ns, 9.39 %, 152 ns | 304 ns, 10.86 %, 360 ns | 136.8 %, failed | 1709 s |
| agree_low, ff | 22 | 0.365 V | 92.5 (55.3 in the band fit) | not settled by 950 ns | | failed | |
| agree_high, tt | 14 | 0.988 V | 139.2 | 272 ns, 10.38 %, 320 ns | 272 ns, 10.74 %, 328 ns | 3.48 % | 1638 s |
| agree_high, ss | 4 | 0.895 V | 137.8 | 240 ns, 11.98 %, 296 ns | 256 ns, 13.72 %, 336 ns | 14.52 % | 1434 s |
| agree_high, ff | 27 | 1.014 V | 123.3 | 352 ns, 12.57 %, 528 ns | 336 ns, 11.30 %, 448 ns | 15.15 % | 1837 s |

The six ran three at a time beside other work on a shared 8-core machine. Four are within 20 %.

The low-end run at ss stopped on the bench's own check, because the transistor loop took the step
1.72 % away from its final state (vctrl, C1 or AAC), against 1 %, and the ref-held error drifted
8.3 ps in the hold. Its figures are printed all the same. Both overshoots lie near 10 %, on
either side of it (9.39 % and 10.86 %), so the transistors settle before the overshoot and the
model after it. Peak time and overshoot are 5.6 % and 15.7 % apart.

The low-end run at ff locks in the flat bottom of the varactor's curve. The band fit gives 55.3
MHz/V at 0.365 V, about half of the middle band's, so the loop's bandwidth halves and the step
does not settle into 10 % within the bench's 0.96 µs.

The first set of runs (commit f7b768e, schematic bank and varactor, before the settled set-up)
gave 9.7-19.5 % on five runs and 65 % on the low-end band at ff, again with the overshoots on
either side of 10 % (doc/failures.md, Loop model).

## Runs with one shared state and the fitted settling

At commit 0dc21da both loops start from one pump-off free run, settling is read from a fitted
damped pair and real pole, and the pump is the one with the 0.1 pF replica capacitor. The two
low-end runs were repeated there with `signoff sim bench/long.toml agree_low --corner C`. The
high-end runs were not repeated.

| run | band | transistors: peak, overshoot, settling fitted / crossed | model | error fitted / crossed | wall |
|---|---|---|---|---|---|
| agree_low, ss | 1 | 336 ns, 6.44 %, 365 / 176 ns | 416 ns, 10.10 %, 546 / 448 ns | 56.87 / 154.55 %, drift 1.14 ps a period | 39.6 min |
| agree_low, ff | 22 | 504 ns, 12.30 %, 731 / 696 ns | 840 ns, 8.78 %, 746 / 328 ns | 66.67 / 66.67 %, state 22.4 % off | 45.8 min |

The fitted figure no longer jumps with the overshoot, but the model now peaks later than the
transistors at every corner, so both runs miss 20 %. At ff the band that `loop::edge_band` picks
locks at 0.270 V by the step's frequency, below the window, because its 0.40 V limit is checked
on the sweep's lock point, 0.14 V above the whole loop's (doc/failures.md, Loop model).
