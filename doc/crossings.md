# Crossings of the operating ranges

The sign-off corners pair slow transistors with heat and high passives (ss) and fast transistors
with cold and low passives (ff). The specification's ranges also allow the other combinations,
so we ran each block's shortest bench once, outside CI, at four crossings. Every figure here is
from a schematic simulation of the bench named, at the crossing named.

The first pass found faults that have since been mended, and the affected runs were made
again on the mended circuits with `scripts/crossings.tcl`. vref now reaches the AAC through a
follower in the bias block, vbv has a stronger tap, and the preset has an lvt nMOS and its own buffer. The `bias`,
`pump_preset`, `preset_vmid` (a new bench), `osc_gm` and `osc` runs below are from the present
circuits, and the `bias`, `osc` and `osc_gm` runs were made again after vbv moved to 1.50 V and
the varactor to three groups. The other blocks are as they were in the first pass. The
oscillator runs were made before the AAC took its present detector sizes and gate bias
(doc/failures.md, Oscillator), and have not been made again since.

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
line. Bench names given to `scripts/crossings.tcl` run only those benches.

## Benches

| blocks | bench | what it shows | wall time a run |
|---|---|---|---|
| bias | `bias` | power-up, enable, every output into its load, Icp·R | 3-4 s |
| cp | `cp` | UP and DN currents, mismatch and disabled leakage at vcp 0.35, 0.85 and 1.35 V | 4-5 s |
| pfd (with cp) | `pfd` | reset pulse, path skew, static offset and gain sign | 280-499 s |
| lpf | `pump_lpf` | R1, C1, C2, R3 and C3 as the kit makes them | 2 s |
| preset | `pump_preset` | buffer error under load, on-resistance, settling from 0.35 V, injection, off leakage | 13-15 s |
| preset with the bias block | `preset_vmid` | settling from 0.35 V and from 1.35 V with vmid from the bias block, error while the band count runs | 5-7 s |
| tspc_div2 | `div_tspc` | division at 1.2 GHz into its next stage | 34-43 s |
| vco_buf, cml_div2, cml2cmos, clk_buf, restart, tspc_div2 | `divchain` | the ÷32 chain from a 4 GHz tank-like source, release, duty and edges of clk1g | 38-49 s |
| coil, vco_core, varactor, bank, aac | `osc` at codes 0 and 31, vctrl 0.85 V | start-up, frequency, settled swing, local Kvco, AAC state, first ÷2 as load | 124-161 s |
| vco_core with the loaded tank | `osc_gm` at codes 0 and 31 | start-up margin gm·Rp | 2 s |

## Summary

| block | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| bias | works | works | works | works |
| cp | works | works | works | works |
| pfd | misses the offset budget (19.8 ps) | works | works | works |
| lpf | works | works | works | works |
| preset | works | works | works | works |
| preset fed from the bias block | works | works | works | works |
| tspc_div2 | works | works | works | works |
| clock path | works | works | works | works |
| oscillator and AAC | works, swing 0.75 V | works, swing 0.86 V | works, swing 0.77 V | works, swing 0.86 V |

Every oscillator swing is inside the specification's 0.68-0.92 V, with 44 mV left at ff_hot_low
and 74 mV at ss_cold.

Besides the detector's offset at ss_cold, one item stays open. vbv now settles within 2 µs after
en at every crossing, but takes 2.23 µs at the ss corner (see the bias section). The detector's UP and DN paths differ by more than their 3 ps design target
at every crossing, as they already do at tt.

## Bias

The bias runs were repeated on the present block, with the vbv tap at 1.50 V and the vbv
follower's lvt loads (`make crossings`, run `bias` at each crossing, December 2026 tree; the tt
column is `signoff sim signoff/pll.toml bias --corner tt` of the same tree).

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | tt |
|---|---|---|---|---|---|
| iref (µA) | 18.15 | 21.73 | 17.90 | 22.18 | 20.01 |
| Icp from the pump mirror (µA) | 185.0 | 215.5 | 176.4 | 224.1 | 200.5 |
| Icp·R1 (V) | 2.533 | 2.518 | 2.538 | 2.530 | 2.544 |
| vref (V) | 0.875 | 0.867 | 0.885 | 0.866 | 0.879 |
| vbv (V) | 1.449 | 1.418 | 1.484 | 1.415 | 1.466 |
| vmid (V) | 0.844 | 0.839 | 0.852 | 0.839 | 0.848 |
| supply power (mW) | 0.70 | 0.82 | 0.82 | 0.83 | 0.84 |
| Icp within 1 % after power-up (µs) | 1.94 | 2.10 | 1.00 | 1.90 | 2.21 |
| vbv within 1 % after power-up (µs) | 3.00 | 2.42 | 3.19 | 2.34 | 3.03 |
| Icp within 1 % after en (µs) | 0.77 | 1.18 | 1.10 | 1.38 | 0.65 |
| vbv within 1 % after en (µs) | 1.99 | 1.50 | 1.72 | 1.62 | 1.79 |

The block starts and holds every output at all four crossings. Icp·R1 stays within 1.1 % of
tt while Icp itself moves by ±12 %, and the loop gain does not follow the res corner. vref
stays 5-24 mV under its 0.89 V tap, which is the follower's offset under the AAC's divider. vbv
spans 1.415-1.484 V, lowest at ss_rc_low (51 mV under tt), and the varactors' C–V curve moves
with it. Before the lvt loads, vbv at ss_cold sat 70 mV under tt with its 1.23 V tap. The tt column
is the `bias` bench at tt from `signoff/pll.toml`, for comparison. The bench ramps the supply
over the first 1 µs, so the power-up rows include the ramp.

In the first pass vbv took 8.9 µs after en at tt, and at three crossings it was still outside
1 % at the end of the bench's 10 µs window. Only the 10 µA tap charged the 20 pF low-pass
capacitor, and the tap looks like 1.2 V behind its own 120 kΩ resistor. Even with the low-pass
resistor shorted by the one-shot, the capacitor settled with a time constant of 120 kΩ × 21.8 pF
= 2.6 µs, which is about 12 µs to 1 % from zero. The one-shot's short was also an nMOS with its
gate at vdd, which stops conducting about 0.2 V below the tap. In a probe of the `bias` bench
at ss_cold (a copy with extra measures, not committed), bvf stalled at 0.86-0.98 V while the tap
rose from 1.0 to 1.15 V, so the last part went through the 330 kΩ resistor.

The vbv tap is now eight 10 µA units into eight tap resistors in parallel. This gives the same
voltage from 15 kΩ, and the capacitor charges in about 0.3 µs. A pMOS beside the nMOS short
passes the top of the range. The low-pass resistor grew from 330 to 443 kΩ, so that the pole
with the tap's resistance stays at about 18 kHz, and the output mirrors' filter capacitor shrank
from 50 to 45 µm sides to make room for the eight new gates on vgo. The DC levels are unchanged
(`bias_vbv` at tt, ss and ff reads the same vbv, bvtap and bvf to 0.1 mV), vbv's noise at
100 kHz went from 87.5 to 84.5 nV/√Hz and iref's stayed at 9.9 pA/√Hz (`bias_noise`, tt), and
the block draws 0.11-0.13 mW more.

With the 1.23 V tap, vbv settled within 1 % in 1.3-1.8 µs after en at the crossings and at tt,
and in 0.90 µs at ff. With the 1.50 V tap it takes 1.50-1.99 µs at the crossings and 1.79 µs at
tt (runs above). The `bias` bench from `signoff/pll.toml` at the other temperature end of each
corner (tt at −40 and 125 °C, ss at −40 °C, ff at 125 °C) gives 1.42-1.99 µs, and ff at −40 °C
1.13 µs. At ss (125 °C with high passives) it takes 2.23 µs, so it is still just over the 2 µs
that the cold-lock budget gives the bias, and `vbv_settle` stays in signoff/pending with that
figure. The price of the stronger tap was a slower Icp after en at tt, 0.69 µs against 0.17 µs,
and 2.19 µs against 1.15 µs after power-up (1.23 V tap). The eight new gates load vgo, and their drains' fast swing at start-up
is the likely coupling path. Icp stays within the 2 µs after en at every run.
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
| C1 (pF) | 66.99 | 53.06 | 66.98 | 53.06 |
| C2 (pF) | 0.235 | 0.181 | 0.235 | 0.182 |
| R3 (kΩ) | 2.20 | 1.82 | 2.23 | 1.79 |
| C3 (pF) | 0.341 | 0.263 | 0.341 | 0.263 |

These are from `tclsh scripts/crossings.tcl pump_lpf` with R1 at 13 kΩ, C1 at 60 pF and C2 at
0.2 pF.

The filter follows its passive corner and little else. Because Icp tracks 1/R, Icp·R1 and
with it the crossover hold, while the zero and poles move with R1·C1 from 0.62 µs (ss_rc_low)
to 0.97 µs (ff_rc_high). The model's margin rows must cover that spread with either
transistor corner. The extraction check on a known network reads 0.34 % at every crossing.

## Preset

The preset holds vctrl at vmid during the band search and for the 256 ns after a band step. A
transmission gate connects vctrl to a local node, vset, and a two-stage amplifier in unity gain
drives vset from vmid. The amplifier's inverting input is vctrl itself, so the gate's drop while
C1 charges sits inside the loop, and only that input's gate (about 0.1 pF) is added to vctrl.
With the preset off, that gate changed the `pump_loop` bench's 100 mV lead step by 0.17 mV at
tt (schematic, against the switch alone). The output stage is a 64 µm pMOS against a 160 µA nMOS sink, so it sources and sinks well over
the 30-40 µA that C1 draws through R1 and R3 from either window end. The amplifier is sized for
about 220 µA while en is high and draws nothing with en low. vset is then tied to vmid through a
small gate, so the open switch sees the same voltages as before and leaks the same. vmid from
the bias block now drives only a gate.

### What the band count needs

During the search, preset stays high. Each trial band gets 16 clk_ctl cycles (256 ns) before
the edge count is sampled, and the count then runs for 192 cycles (3.072 µs). The count passes
through a two-flop synchroniser, so the edges it sees can be up to two cycles older. vctrl must
therefore sit at vmid from 224 ns after preset rises to the end of the count. The first trial
after a lock timeout starts from wherever the loop left vctrl, and we take the two window ends
(0.35 V and 1.35 V) as the cases to cover.

We require vctrl within 10 mV of vmid over that whole interval. At the steepest local Kvco at
vmid in the oscillator runs (182 MHz/V, ss_cold, code 0), 10 mV moves the frequency by 1.8 MHz.
That is a fifth of one count (4 GHz / 384 = 10.4 MHz) and under a tenth of the 19.5 MHz band
step quoted in "Time step of the oscillator benches".
The window check's band step gets the same 256 ns before the pump turns on.

### Switch

In the first pass the gate's nMOS and pMOS were standard 20 µm devices, and at ss_cold both saw
only about 0.85 V of gate drive with their body effect, so the pair read 2.1 kΩ at vmid and a
preset from 0.35 V took 1.24 µs. The nMOS is now an lvt device of the same size, and the pMOS is
32 µm wide to take back the larger turn-off charge of the lvt channel. With en low the nMOS gate
sits at least 0.35 V below both of its terminals, because vctrl stays inside 0.35-1.35 V. At
125 °C a 20 µm lvt nMOS then leaks no more than the standard one (an operating-point comparison
at ss and ff, not committed).

The `pump_preset` bench drives vmid from a source and checks the block alone. The buffer error
is the offset of vctrl from vmid with 20 µA drawn from or pushed into vctrl, and the
on-resistance is the gate's drop at 20 µA.

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| buffer error, 20 µA drawn, pushed (mV) | −0.6, 0.5 | −0.5, 0.5 | −0.1, 0.3 | −0.8, 0.2 | −0.3, 0.3 | −0.5, 0.4 | −0.1, 0.3 |
| on-resistance at vmid (Ω) | 315 | 132 | 58 | 252 | 118 | 252 | 58 |
| settling from 0.35 V to within 10 mV (ns) | 45 | 34 | 39 | 34 | 36 | 40 | 31 |
| injection step at release (mV) | −0.2 | 1.3 | −2.5 | 2.2 | 0.3 | −0.5 | −0.4 |
| C1 behind vctrl after 3 µs (mV) | −9.5 | −1.1 | −10.0 | −1.3 | −3.7 | −13.1 | −0.6 |
| leakage with en low at vctrl 0.35 V, 1.35 V (pA) | 1.1, −1.0 | 35, −70 | 1.5, −0.8 | 27, 25 | 1.3, −0.9 | 27, 25 | 1.5, −0.8 |

These are schematic runs of `pump_preset`, at the crossings through `scripts/crossings.tcl` and at
tt, ss and ff through `signoff sim signoff/pll.toml`. The leakage is the same as with the switch
alone at every point. The injection step is smaller everywhere than with the switch alone
(−4.8, −1.4, −6.1, −2.3, −4.2, −4.3 and −4.7 mV in the same order), because the charge that the
buffer's input gate gives back at turn-off has the other sign. The settling now takes 31-45 ns
instead of 1-9 ns, because the buffer needs that long to start (see below). C1 still lags vctrl
because it sits behind R1 and R3, but the count only sees vctrl.

### With the bias block

The `preset_vmid` bench feeds each of two copies of the block from its own bias block, with the
loop filter and a 0.5 pF varactor estimate on vctrl. One copy starts from 0.35 V and the other
from 1.35 V, and the error is taken against vmid just before en rises.

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| vmid before the preset (V) | 0.844 | 0.839 | 0.852 | 0.839 | 0.848 | 0.841 | 0.848 |
| within 10 mV of vmid from 0.35 V, 1.35 V (ns after en) | 86, 79 | 66, 67 | 69, 66 | 73, 72 | 69, 70 | 92, 89 | 53, 54 |
| vctrl against vmid 224 ns after en, from 0.35 V, 1.35 V (mV) | −0.45, 0.28 | −0.21, 0.12 | 0.03, 0.17 | −0.43, −0.22 | −0.08, 0.11 | −0.17, 0.00 | 0.00, 0.11 |
| worst error from 224 ns to the end of the count (mV) | 0.45, 0.28 | 0.22, 0.12 | 0.10, 0.17 | 0.43, 0.27 | 0.08, 0.11 | 0.17, 0.05 | 0.07, 0.12 |
| vmid swing after en, from 0.35 V, 1.35 V (mV) | 8.2, 6.9 | 14.1, 11.4 | 9.5, 6.9 | 13.3, 11.4 | 11.7, 8.8 | 10.2, 8.6 | 12.7, 9.4 |

Without mismatch the worst error during the count is under 0.5 mV at every point. Before the
buffer, with the bias block's follower driving vctrl through the gate, vctrl was 0.16-0.21 V
from vmid 256 ns after en and needed 2.3-3.0 µs at the crossings to come within 10 mV. vmid
itself is kicked by up to 14 mV through the input pair's gate when en rises and is back before
the count starts.

A 20 µA step drawn from vctrl 2 µs after en (hand runs of the ss and ff decks, not committed)
pulled vctrl down by 21 and 10 mV, and it came back within 35 and 10 ns with under 0.2 mV of
overshoot, so the buffer's loop is well damped with the filter on it.

The buffer's own offset comes from mismatch. We ran the tt deck of `preset_vmid` by hand with the
kit's mismatch switched on, for seeds 1-10 (20 copies of the buffer, schematic, not committed).
The worst error during the count was 2.5 mV rms and 5.8 mV at most, so the 10 mV limit is
about four times the rms. The same samples put vmid anywhere from 0.80 to 0.90 V,
which moves the tuning point and is a matter for the bias block, not the preset.

Note that vctrl first moves the wrong way. With en low the amplifier's first-stage output sits at
vdd, which keeps the output pMOS off, and until o1 has fallen to the pMOS threshold the sink
alone pulls vctrl towards ground from either window end. At ss vctrl reached about 0.03 V before
the loop took over. A delay on the sink's bias (100 kΩ and 0.3 pF, tried at tt, ss and ff on an
earlier sizing and not committed) cut the dip but left the sink still rising during the count,
with 4.1-4.6 mV of error at ss 224 ns after en. The dip ends long before the count starts and
vctrl stays inside the supply, so we kept the simpler circuit.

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

The `osc` bench runs with every bias from the bias block and the top's wire loads on the tank.
Each run settles for 500 ns at vctrl 0.85 V and then steps vctrl by ±50 mV for the local gain.
The runs below are from the present oscillator, with the three-group varactor, vbv at 1.50 V
and the AAC integrator's 16/2 pair (`signoff sim bench/crossings.toml osc` at each crossing and
code, December 2026 tree, 2.5-3 minutes a run).

| figure | code | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| frequency (GHz) | 0 | 4.055 | 4.467 | 4.066 | 4.465 |
| | 31 | 3.476 | 3.885 | 3.474 | 3.893 |
| settled swing, peak differential (V) | 0 | 0.754 | 0.862 | 0.769 | 0.861 |
| | 31 | 0.760 | 0.876 | 0.780 | 0.875 |
| local Kvco at 0.85 V (MHz/V) | 0 | 135 | 166 | 133 | 171 |
| | 31 | 85 | 113 | 82 | 116 |
| AAC integrator vint (V) | 0 | 0.27 | 0.55 | 0.52 | 0.49 |
| | 31 | 0.16 | 0.42 | 0.43 | 0.36 |
| core and AAC power (mW) | 0 | 6.6 | 7.5 | 7.7 | 6.7 |
| | 31 | 10.1 | 11.3 | 11.4 | 10.1 |
| vref at the AAC (V) | both | 0.875 | 0.867 | 0.885 | 0.866 |
| vbv at the varactors (V) | both | 1.438 | 1.403 | 1.474 | 1.400 |

The oscillator starts from its kick at every crossing and code, and the first ÷2 toggles at
half the tank frequency each time. With the two-group varactor and vbv at 1.23 V the same runs
gave 4.081-4.495 GHz at code 0 and 3.485-3.912 GHz at code 31, swings of 0.728-0.858 V, and a
Kvco at 0.85 V of 161-182 MHz/V at code 0 and 105-121 MHz/V at code 31. Only the tuning moved
much: the third group flattens the C-V curve, so the slope at 0.85 V is lower at the crossings
that run cold, where vctrl for 4.0 GHz sits higher in the window.

Every settled swing is inside the specification's 0.8 V ±15 % (0.68-0.92 V). The lowest is
0.754 V at ss_cold and code 0, 74 mV above the floor, and the highest 0.876 V at ff_hot_low and
code 31, 44 mV under the ceiling. The larger integrator pair raised the swing by 11-30 mV
against the same runs with the former 4/0.5 pair. The swing falls by 0.09-0.11 V from 125 to
−40 °C (ss_rc_low to
ss_cold, ff_hot_low to ff_rc_high). That uses about half of the ±15 % band, so mismatch must
fit in what is left, mostly at the cold end.

The integrator sits between 0.16 and 0.55 V after 500 ns. Its lowest value, at ss_cold and
code 31, leaves the tail the least current in reserve. The oscillator supply carries 5.9 mA
there, while `osc_gm` gives 8.8 mA of tail with the tail gate at ground.

| `osc_gm`, core at its largest tail | code | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| gm of the pair (mS) | both | 25.3 | 22.1 | 31.9 | 22.2 |
| tail current (mA) | both | 8.8 | 14.5 | 16.5 | 11.7 |
| Rp of the loaded tank (Ω) | 0 | 304 | 386 | 307 | 379 |
| | 31 | 210 | 260 | 219 | 255 |
| gm·Rp | 0 | 7.7 | 8.5 | 9.8 | 8.4 |
| | 31 | 5.3 | 5.7 | 7.0 | 5.7 |

Start-up keeps a gm·Rp of at least 5.3 against the design rule of 4 (`osc_gm`, rerun with the
three-group varactor).

The frequency at vctrl 0.85 V spans 3.47-4.07 GHz with high capacitance and 3.89-4.47 GHz with
low. With high capacitance code 0 reaches 4.1 GHz only above vctrl 0.85 V, and the tune bench
shows that it does inside the window (f_high at least 4.136 GHz over the sign-off corners). The
local Kvco at 0.85 V ranges from 82 MHz/V (ff_rc_high, code 31) to 171 MHz/V (ss_rc_low, code
0). Code 31 at 0.85 V is not a lock point at any of these crossings, since it makes 3.47-3.89
GHz there.
