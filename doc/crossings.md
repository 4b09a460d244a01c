# Crossings of the operating ranges

The sign-off corners pair slow transistors with heat and high passives (ss) and fast transistors
with cold and low passives (ff). The specification's ranges also allow the other combinations,
so we ran each block's shortest bench once, outside CI, at four crossings. Every figure here is
from a schematic simulation of the bench named, at the crossing named. The circuits were not
changed for these runs.

Note that these runs were made before vref got its follower in the bias block. At that time
the AAC's detector divider pulled vref to about 0.67 V, so the oscillator rows below show the
low swing of that fault, not of the present design. The other blocks do not use vref. The
oscillator crossings must be run again with `make crossings` (listed in signoff/pending).

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ff_rc_high | ff | 1.89 V | −40 °C | high |
| ss_rc_low | ss | 1.71 V | 125 °C | low |

The last two keep the supply and temperature of the ff and ss sign-off corners and swap the
passives. The crossings live in `bench/crossings.toml`, outside `signoff/`, so that CI never runs
them. `make crossings` runs the list one bench at a time through `signoff sim` and writes each
run's printed figures to `build/crossings/BENCH.CROSSING.txt`, with its wall time in the first
line.

## Benches

| blocks | bench | what it shows | wall time a run |
|---|---|---|---|
| bias | `bias` | power-up, enable, every output into its load, Icp·R | 3-4 s |
| cp | `cp` | UP and DN currents, mismatch and disabled leakage at vcp 0.35, 0.85 and 1.35 V | 4-5 s |
| pfd (with cp) | `pfd` | reset pulse, path skew, static offset and gain sign | 280-499 s |
| lpf | `pump_lpf` | R1, C1, C2, R3 and C3 as the kit makes them | 2 s |
| preset | `pump_preset` | on-resistance, settling from 0.35 V, injection, off leakage | 8-9 s |
| tspc_div2 | `div_tspc` | division at 1.2 GHz into its next stage | 34-43 s |
| vco_buf, cml_div2, cml2cmos, clk_buf, restart, tspc_div2 | `divchain` | the ÷32 chain from a 4 GHz tank-like source, release, duty and edges of clk1g | 38-49 s |
| coil, vco_core, varactor, bank, aac | `osc` at codes 0 and 31, vctrl 0.85 V | start-up, frequency, settled swing, local Kvco, AAC state, first ÷2 as load | 228-416 s |
| vco_core with the loaded tank | `osc_gm` at codes 0 and 31 | start-up margin gm·Rp | 2 s |

## Summary

| block | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| bias | works | works | works | works |
| cp | works | works | works | works |
| pfd | misses the offset budget (19.8 ps) | works | works | works |
| lpf | works | works | works | works |
| preset | works, settles in 1.24 µs | works | works | works |
| tspc_div2 | works | works | works | works |
| clock path | works | works | works | works |
| oscillator and AAC | misses the swing (0.58 V) | works, swing 0.70-0.71 V | misses the swing (0.61 V) | works, swing 0.69 V |

The swing is low because the AAC loads vref to 0.66-0.68 V, at every crossing and at tt (see
the oscillator section). The detector's UP and DN paths also differ by more than their 3 ps
design target at every crossing, as they already do at tt.

## Bias

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | tt |
|---|---|---|---|---|---|
| iref (µA) | 18.15 | 21.73 | 17.90 | 22.18 | 20.01 |
| Icp from the pump mirror (µA) | 185.0 | 215.5 | 176.4 | 224.1 | 200.5 |
| Icp·R1 (V) | 2.533 | 2.518 | 2.538 | 2.530 | 2.544 |
| vref (V) | 0.994 | 0.987 | 1.003 | 0.987 | 0.998 |
| vbv (V) | 1.055 | 1.140 | 1.120 | 1.134 | 1.133 |
| vmid (V) | 0.844 | 0.839 | 0.852 | 0.839 | 0.848 |
| supply power (mW) | 0.44 | 0.52 | 0.52 | 0.53 | 0.53 |
| Icp within 1 % after power-up (µs) | 2.10 | 2.00 | 1.50 | 1.66 | 1.03 |
| vbv within 1 % after en (µs) | over 10 | 8.96 | over 10 | over 10 | 8.92 |

The block starts and holds every output at all four crossings. Icp·R1 stays within 1.1 % of
tt while Icp itself moves by ±12 %, and the loop gain does not follow the res corner. The tt
column is the `bias` bench at tt from `signoff/pll.toml`, for comparison.

Two figures need attention, although neither is new at the crossings. vbv is lowest at ss_cold,
78 mV under tt, and the varactors' C–V curve moves with it. vbv also settles slowly. After en
the bench reads 8.9 µs at tt, and at three crossings vbv is still outside 1 % at the end of the
bench's 10 µs window, against the 2 µs that the cold-lock budget gives the bias.

## Charge pump

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| Icp UP and DN at 0.85 V (µA) | 195.4, 196.7 | 198.2, 198.5 | 198.7, 199.4 | 196.6, 197.4 |
| worst mismatch over 0.35-1.35 V | −1.50 % | +0.67 % | −0.37 % | −0.54 % |
| leakage with en low, switches on (pA) | 15 | 466 | 17 | 657 |

The pump works at every crossing. The mismatch stays inside the 2 % design target and the
leakage under 1 nA at 125 °C. The bench feeds iref from a 20 µA source, so these currents leave
out the bias block's own spread.

## Phase detector

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | tt |
|---|---|---|---|---|---|
| reset pulse t_r (ps) | 231-243 | 155-169 | 138-149 | 208-225 | 166-180 |
| rise skew of DN to UP (ps) | −2.5 to 1.9 | −1.8 to 5.9 | −1.3 to 1.7 | −3.5 to 6.3 | −2.2 to 3.6 |
| fall skew of DN to UP (ps) | −9.4 to −2.4 | −9.4 to 0.1 | −8.3 to −1.4 | −11.9 to −1.9 | −9.6 to −2.1 |
| static offset at vcp 0.35, 0.85, 1.35 V (ps) | 3.3, 6.6, 19.8 | −1.0, −0.9, 1.4 | −2.7, 2.0, −1.8 | −3.0, 2.3, 5.8 | −1.1, 3.1, 2.5 |
| gain sign | + | + | + | + | + |

The detector and pump keep the right sign and a reset pulse inside 100-250 ps everywhere. Two
points miss. At ss_cold with vcp at 1.35 V the static offset is 19.8 ps, against the 8 ps
budget. This is the same point as the ss corner at −40 °C, already listed as `pump_offset` in
`signoff/pending`. The UP and DN paths also differ by more than the 3 ps design target. The fall
skew is up to −11.9 ps (ss_rc_low, vcp 0.35 V) and the rise skew up to 6.3 ps (ss_rc_low,
1.35 V). The fall skew is already −9.6 ps at tt, so this is not a crossing effect, and its
effect is inside the offset row above. The tt column is the `pfd` bench at tt from
`signoff/pll.toml`.

## Loop filter

| element | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| R1 (kΩ) | 14.27 | 11.85 | 14.50 | 11.66 |
| C1 (pF) | 44.80 | 35.36 | 44.80 | 35.36 |
| C2 (pF) | 1.133 | 0.891 | 1.133 | 0.891 |
| R3 (kΩ) | 2.20 | 1.82 | 2.23 | 1.79 |
| C3 (pF) | 0.341 | 0.263 | 0.341 | 0.263 |

The filter follows its passive corner and little else. Because Icp tracks 1/R, Icp·R1 and
with it the crossover hold, while the zero and poles move with R1·C1 from 0.41 µs (ss_rc_low)
to 0.65 µs (ff_rc_high). The model's margin rows must cover that spread with either
transistor corner. The extraction check on a known network reads 0.34 % at every crossing.

## Preset

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | tt | ss |
|---|---|---|---|---|---|---|
| on-resistance at vmid (Ω) | 2090 | 237 | 80 | 463 | 234 | 463 |
| settling from 0.35 V to within 10 mV (ns) | 1239 | 5.4 | 1.6 | 222 | 5.4 | 140 |
| injection step at release (mV) | −5.3 | −2.5 | −6.2 | −3.0 | −4.5 | −5.0 |
| C1 behind vctrl after 3 µs (mV) | −13.2 | −1.2 | −9.9 | −1.2 | −3.9 | −13.9 |
| leakage with en low (pA) | 1.1 | −123 | 1.4 | −63 | 1.2 | −63 |

The preset holds vctrl at vmid everywhere, but at ss_cold its transmission gate is nearly off.
Both devices see only about 0.85 V of gate drive at −40 °C, and the on-resistance is nine
times that at tt. A preset from the bottom of the window then takes 1.24 µs, five times the
0.25 µs settle of one band-search decision. The sequencer should apply the preset while the bias
settles, before the first decision. The tt and ss columns are the `pump_preset` bench from
`signoff/pll.toml`.

## Dividers and clock path

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| `div_tspc`: ratio of q and qb at 1.2 GHz | 2, 2 | 2, 2 | 2, 2 | 2, 2 |
| `div_tspc`: q duty | 55.7 % | 54.6 % | 53.5 % | 56.2 % |
| `divchain`: input cycles a fb cycle | 32 | 32 | 32 | 32 |
| `divchain`: first fb period after release (cycles) | 32.02 | 32.02 | 32.02 | 32.02 |
| `divchain`: first fb edge against its ref edge (ps) | 279 | −159 | −255 | 270 |
| `divchain`: clk4g swing, peak differential (V) | 0.657 | 0.494 | 0.625 | 0.488 |
| `divchain`: cml2cmos duty | 49.9 % | 51.0 % | 51.0 % | 49.9 % |
| `divchain`: clk1g duty into 200 fF | 48.9 % | 48.8 % | 48.2 % | 50.6 % |
| `divchain`: clk1g rise and fall (ps) | 83, 56 | 71, 60 | 55, 40 | 83, 67 |
| `divchain`: chain latency (ps) | 923 | 703 | 607 | 894 |

The whole chain divides by 32 with no slip at every crossing, the first fb edge after release
lands within 0.28 ns of its ref edge, and clk1g keeps its duty and edges inside the design
targets (45-55 % and 100 ps). The `divchain` bench, as merged from the oscillator work, takes
vbn and vcm from the bias block and drives the buffer from a 20 Ω sine source at 4 GHz with
0.68 V peak differential. It shows the chain at 4 GHz only. The `osc` runs below add the first ÷2 on the
real tank from 3.48 to 4.51 GHz.

## Oscillator and amplitude control

The `osc` bench runs as merged from the oscillator work, with every bias from the bias block and
the top's wire loads on the tank. Each run settles for 500 ns at vctrl 0.85 V and then steps
vctrl by ±50 mV for the local gain.

| figure | code | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| frequency (GHz) | 0 | 4.070 | 4.505 | 4.076 | 4.496 |
| | 31 | 3.486 | 3.909 | 3.480 | 3.912 |
| settled swing, peak differential (V) | 0 | 0.576 | 0.711 | 0.608 | 0.695 |
| | 31 | 0.579 | 0.704 | 0.613 | 0.693 |
| local Kvco (MHz/V) | 0 | 166 | 179 | 152 | 195 |
| | 31 | 103 | 122 | 94 | 131 |
| AAC integrator vint (V) | 0 | 0.32 | 0.60 | 0.56 | 0.55 |
| | 31 | 0.23 | 0.48 | 0.48 | 0.43 |
| core and AAC power (mW) | 0 | 5.2 | 6.1 | 6.4 | 5.4 |
| | 31 | 7.9 | 9.3 | 9.3 | 8.2 |
| vref at the AAC (V) | both | 0.665 | 0.671 | 0.682 | 0.660 |
| vbv at the varactors (V) | both | 1.119 | 1.164 | 1.210 | 1.161 |

The oscillator starts from its kick at every crossing and code, and the first ÷2 toggles at
half the tank frequency each time. After 500 ns the AAC integrator sits between 0.23 and 0.60 V,
away from both rails.

| `osc_gm`, core at its largest tail | code | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| gm of the pair (mS) | both | 25.3 | 22.1 | 31.9 | 22.3 |
| tail current (mA) | both | 8.8 | 14.5 | 16.5 | 11.7 |
| Rp of the loaded tank (Ω) | 0 | 302 | 394 | 302 | 386 |
| | 31 | 209 | 263 | 218 | 258 |
| gm·Rp | 0 | 7.6 | 8.7 | 9.6 | 8.6 |
| | 31 | 5.3 | 5.8 | 7.0 | 5.7 |

Start-up keeps a gm·Rp of at least 5.3 against the design rule of 4.

The swing misses the specification's 0.68 V floor at both cold crossings, 0.58 V at ss_cold and
0.61 V at ff_rc_high, and sits only 13 mV above it at ss_rc_low. The cause is vref, which reads
0.66-0.68 V at the AAC against 0.99-1.00 V in the `bias` bench. The bias block's vref is a
10 µA tap into 100 kΩ of res_high_po, and the AAC's detector-bias divider (0.72·vref, about
200 kΩ to ground) hangs on it directly. That pulls vref down to about 10 µA × (100 kΩ ∥
200 kΩ) = 0.67 V, and the set swing, a ratio of vref, follows it. The top connects the two
blocks the same way, and the loss is not a crossing effect. A DC check of the bias block with
the AAC on vref reads 0.673 V at tt against 0.998 V without it (schematic, not committed). The
`bias` bench loads vref with 1 pF only and can't show it. On top of the low vref the swing is about 0.1 V lower cold than hot
(ff_rc_high against ff_hot_low). We changed no circuit. A buffer on vref, or a divider
ten times higher in value, would remove the loading, and the swing rows must then be rerun at
every corner and at both temperature ends.

The frequency at vctrl 0.85 V spans 3.48-4.08 GHz with high capacitance and 3.91-4.51 GHz with
low. With high capacitance code 0 reaches 4.1 GHz only above vctrl 0.85 V, and the tune bench
must show that it does inside the window. The local Kvco ranges from 94 MHz/V (ff_rc_high,
code 31) to 195 MHz/V (ss_rc_low, code 0), close to the 100-200 MHz/V of the design, though
these codes at 0.85 V are not all lock points.
