# Model and transistors on the edge bands

The `agree` bench runs the whole transistor loop and the loop model on the same 1 ns phase step
from lock, on the band that the logic's rule picks at vmid. The local Kvco differs most from
that middle band near the ends of the 0.35-1.35 V vctrl window (design review, R3), so two more
benches make the same comparison on the bands that lock nearest each end. `agree_low` and
`agree_high` run `tclsh model/characterise.tcl agree low` and `agree high`. They sit in
`bench/long.toml` next to `lock_full`, because a run takes 19-29 minutes of one core, and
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
0.23-0.31 V above its lock point and falls at most 40 mV below it (the six runs below). A
high-end band therefore needs 0.30 V of room and a low-end band 0.05 V, and then the whole step
stays inside the window where the pump and the band fit are measured. The highest vctrl seen
was 1.327 V (high end, tt). Because the bands lie 0.12-0.19 V apart at the ends, the low-end
bands lock 0.09-0.14 V above 0.40 V, and the high-end band is the middle band's neighbour at all
three corners.

| corner | middle band | low-end band | next band out | high-end band | next band out |
|---|---|---|---|---|---|
| tt | 12 | 10 at 0.537 V | 9 at 0.367 V | 13 at 1.003 V | 14 at 1.136 V |
| ss | 3 | 1 at 0.517 V | 0 at 0.330 V | 4 at 1.006 V | 5 at 1.170 V |
| ff | 23 | 21 at 0.485 V | 20 at 0.311 V | 24 at 0.943 V | 25 at 1.067 V |

## Results

Each row is one `signoff sim bench/long.toml agree_low --corner C` (or `agree_high`) run at
commit f7b768e. The transistor loop is the schematic, and the model is fitted to schematic
blocks at the same corner (tt 1.80 V and 27 °C, ss 1.71 V and 125 °C, ff 1.89 V and −40 °C).
Kvco is the sweep's slope over 0.1 V around the lock point, and in brackets the band fit's local
slope from ±50 mV, which the model uses. The error is the largest of the three relative
differences, against the 20 % of the agreement row.

| run | band | lock vctrl | Kvco (MHz/V) | transistors: peak, overshoot, settling | model | error | wall |
|---|---|---|---|---|---|---|---|
| agree_low, tt | 10 | 0.537 V | 110.1 (103.6) | 296 ns, 8.13 %, 144 ns | 320 ns, 7.56 %, 160 ns | 11.11 % | 1333 s |
| agree_low, ss | 1 | 0.517 V | 119.2 (126.3) | 264 ns, 11.49 %, 328 ns | 288 ns, 12.55 %, 392 ns | 19.51 % | 1144 s |
| agree_low, ff | 21 | 0.485 V | 98.5 (79.7) | 384 ns, 11.20 %, 480 ns | 408 ns, 9.45 %, 168 ns | 65.00 % | 1525 s |
| agree_high, tt | 13 | 1.003 V | 132.3 (133.4) | 248 ns, 14.72 %, 448 ns | 272 ns, 13.97 %, 432 ns | 9.68 % | 1325 s |
| agree_high, ss | 4 | 1.006 V | 122.5 (142.8) | 256 ns, 21.56 %, 680 ns | 280 ns, 20.40 %, 560 ns | 17.65 % | 1714 s |
| agree_high, ff | 24 | 0.943 V | 111.8 (109.0) | 328 ns, 17.91 %, 616 ns | 312 ns, 15.88 %, 600 ns | 11.31 % | 1596 s |

Every run finished and settled inside its 0.96 µs limit (the transistor runs stopped at 438-790
ns). The six ran at the same time on a shared 8-core machine, so the wall times are longer than
those of a lone run. The transistor loop took 755-1434 s of them, the sweep 156-233 s, the block
fits 114-158 s and the model 4-6 s.

Five of the six runs are within 20 %. The low-end band at ff misses by 65 % on settling alone,
while its peak time and overshoot are 6.3 % and 15.6 % apart. Both overshoots lie close to the
10 % band there, and the settling time jumps from before the overshoot to after it when the
overshoot crosses 10 % (doc/failures.md, Loop model). The two ss runs come closest to the limit,
and there too settling gives the largest difference, because the tails pass slowly through the
10 % band.
