# pll4g

pll4g is a 4.0 GHz integer-N charge-pump LC PLL in SKY130 for the fabric clock of a network
switch chip, with a 1.0 GHz CMOS tap that drives the clock spine. The reference is 125 MHz and
N = 32. It runs from 1.8 V ±5 % on a die from −40 to 125 °C, with a nominal loop bandwidth of
1.5 MHz. The oscillator carries automatic amplitude control: a pMOS cross-coupled core with its
tank referenced to ground, whose swing is sensed by AC-coupled MOS peak detectors, compared
with a replica biased at vref, and held at 0.8 V peak differential by pulling the pMOS tail
current back.

```
ref_clk ──┬────────────► PFD ══UP/DN══► pump ─vcp─► filter ─vctrl─► varactors ┐
 125 MHz  │               ▲                                   ▲ preset vmid    │ coil (pi, Q 11)
          └─► ÷2 clk_ctl  │ fb 125 MHz                                         │ 5-bit MIM bank
                          │                                                    │ pMOS core ◄── AAC
              TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄── VCO buffer ◄──────┘
                 │          1 GHz        2 GHz               clk4g_p/n (4 GHz)
                 ├─► fb/2 (band count)
                 └── spine buffer ─► clk1g (200 fF)
bias: bandgap → Icp reference, AAC vref, CML tail and buffer bias, varactor bias, vmid
```

Every block is a hand-written ngspice subcircuit on the kit's devices, one a file under `ip/`,
and `ip/pll4g.spice` connects them with estimated wire loads (`cw_*`). The sequencer, band
search, edge counter, lock detector and registers are SystemVerilog under `rtl/`. The model
runs them through d_cosim for the cold lock, while the transistor benches drive the band code,
enables and presets as ports of the analog top.

## Results

The figures below come from the clean-clone CI run of commit 5879dd2 (`.ci/run`, 8 cores), except
where the run column names another. In that run the bank and varactors are Magic's extraction
with each transistor's fingers merged (`make layout`), and every other block is its schematic.
The loop's bandwidth, margin, cold lock and jitter come from the loop model fitted to those
blocks at each corner. Limits are the specification's, except the lock window's, which are
the project's own rows in `signoff/pll.toml`.

| figure | value | limit | run |
|---|---|---|---|
| phase error over the last ten reference cycles after a 1 ns step | 0.874 ps (tt), 1.240 ps (ss), 1.103 ps (ff); settled within 20 ps after 0.95, 0.59 and 1.07 us | 20 ps | `lock`: oscillator and dividers as `model/vco.va` fitted at the corner, the rest on transistors |
| VCO cycles per feedback period, correction sign | 32, 1 at tt, ss and ff | 32, 1 | `cycles`, whole transistor loop from its own sweep's state, fb 300 ps late |
| supply power in lock, spine tap duty | 23.72 mW (tt), 20.13 (ss), 28.00 (ff); 49.36-49.59 % | 36 mW at tt, 45-55 % | `cycles` |
| tuning span and least band overlap, settled AAC | f_high at least 4.1291 GHz (ss -40 C), f_low at most 3.8710 GHz (ff -40 C), overlap at least 72.8 % (ss -40 C) | 4.1 GHz, 3.9 GHz, 30 % | `vco` at tt, ss and ff, -40, 27 and 125 C |
| settled swing and least tail margin over every code at vctrl 0.35 and 1.35 V | 0.7493-0.8267 V, 0.1419 V (ss -40 C) | 0.68-0.92 V, 0.1 V | `vco`, with vctrl through the loop filter as in the top |
| the same in ten mismatch samples at tt, ss and ff, each at -40 and 125 C | 0.7230 V least (ss 125 C, sample 3); 0.8853 V greatest (ff -40 C, sample 2) | 0.68-0.92 V | `vco` |
| vctrl for 4.0 GHz over -40 to 125 C, band chosen at either end | 0.5984-1.1218 V | 0.35-1.35 V | `drift` |
| crossover over every band that makes 4.0 GHz, least phase margin | 1.2762-2.1940 MHz (least at tt -40 C), 66.47 deg (ss -40 C) | 1-3 MHz, 50 deg | `model` at tt, ss and ff, -40 and 125 C, with the pump's gain as measured in lock (model), not signed off (`signoff/pending`, loop_margin): the lag fit behind the margin does not resolve at ss 125 C |
| pump's gain in lock against its current with the switches held, least of vcp 0.35, 0.85 and 1.35 V, UP and DN | 0.858 (ss 125 C), 0.881 (tt 125 C), 0.890 (tt -40 C), 0.892 (ff -40 C), 0.911 (ff 125 C), 0.917 (ss -40 C) | 0.90 | `model` (schematic), not met at the window's ends (`signoff/pending`, pump_lock_gain) |
| cold lock, band search included | 19.97-22.37 us | 30 us | `model` with the SystemVerilog logic through d_cosim, at tt, ss and ff, -40 and 125 C (model) |
| integrated jitter 10 kHz-40 MHz, estimate from simulated sensitivities and device noise | 1.06 ps at ss 125 C | 1.5 ps | `model` running `model/jitter.tcl`, with Icp from the pump's gain in lock and the pump's noise over its on-times at the reset pulse and the static offset (schematic sensitivities, model loop) |
| reference spur, worst of vctrl 0.35, 0.85 and 1.35 V | -73.86 dBc (ff 125 C), down to -82.50 dBc; -76.35 dBc worst of ten tt mismatch samples; each at the spur bench's own static offset (-3.1 to 21.8 ps, samples -6.2 to 18.9 ps), where the model bench's pump-in-lock run settles the loop at -2.3 to 25.8 ps | -40 dBc | `spur` |
| model against transistors on a 1 ns phase step, fitted and crossing settling | 30.8 and 30.8 % (ss), 52.9 and 52.9 % (tt), 66.9 and 327.8 % (ff); each run also stops on its own drift check | 20 % | `agree`, not met (`signoff/pending`) |
| logic bench around a behavioural loop | 0 failures, cal_fail flagged, 0 unknown outputs after reset | | `logic` (Icarus through d_cosim) |
| least overlap of neighbouring codes' capacitance | 72.85 % (ss 125 C) | 30 % | `signoff run signoff/bank.toml` in the same run |
| lock window with the kit cells extracted from their layout | no wrong flag over 13 cycles with UP or DN held across each sampling point; fb 200 ps early and late flagged and a locked cycle clean; 100 ps clean except fb 100 ps early at ff -40 C, which is flagged; sampling clocks at least 3.065 ns wide (ss -40 C) | 0 wrong flags, 0.908 ns | `lockwin` at tt, ss and ff, -40 and 125 C (schematic, kit cells extracted) |
| window comparator trip error | within 5.8 mV | 20 mV | `vwin` (schematic, the last whole run before the layout) |
| start-up peak differential swing, wake recovery to 1 % | 0.753-1.105 V over ss and ff at both temperature ends; 229 ns (ss -40 C), 90 ns (ff 125 C) | 1.2 V aim, 0.3 us | `osc_stress`, `osc_aac` at commit d8fd25f (doc/failures.md, Oscillator) |
| time to 95 % of a 20 mV vctrl step, AAC free and held | 3.1-3.4 ns and 5.2-8.1 ns | 15 ns aim | `osc_step` at tt 27 C, ss 125 C, ff -40 C (doc/failures.md, Oscillator) |
| pump at UP and DN duties of 2, 4 and 7 ns in 8 ns | DN within 5 % everywhere; UP 4.6-12.5 % under its gain, and vcp leaves the window at UP 7 ns, no limit cycle | 10 % | `pump_duty` at ss and ff, -40 and 125 C, commit 11986e5, not met (`signoff/pending`) |

The loop figures take the pump's gain as the model bench measures it in lock: the detector,
pump, filter, bias, preset, varactor wells, lock window and window comparator wired as in the
top, with vcp on the filter and fb stepped round the balance point (`model/README.md`, Pump in
lock). The pump's own 0.2-0.3 pF on vcp is counted in each period's charge and in C2. At the
window's ends the gain in lock stays under 90 % of the pump's held current at some corners,
because vcp moves about 0.1 V within a long pulse, and that row stands in `signoff/pending`
(pump_lock_gain). The lag fit gives a later share of −15 to +5 % through 8-393 ns, and at
ss 125 C its time constant sits at the top of the fit's range, so the margin's lag is listed
there too (loop_margin). All three from the CI run of commit 5879dd2.

Lock on transistors is shown by two runs, because the whole transistor loop takes about an
hour a corner. The `lock` bench settles the loop from a 1 ns phase error with the oscillator
and dividers fitted at its own corner, and `cycles` runs ten reference cycles of the whole
transistor loop from lock. Each prints a `run:` line that names what it simulated. The whole
loop still locks outside CI with `make lock-full`.

Rows not met and parts not built stand in `signoff/pending`. The oscillator runs at the
crossings in `doc/crossings.md` were made before the AAC took its present detector and gate bias.
The tuning curves (`vco` at tt 27 C), the lock transient (`lock` at tt) and the phase noise by
source (`model` at ss 125 C, an estimate from simulated sensitivities and device noise) are
drawn from the clean-clone CI run of commit 41a19e5, whose circuits are those of commit 6046a4c:

![tuning](doc/tuning_tt.png)
![lock](doc/lock_tt.png)
![phase noise](doc/phase_noise_ss.png)

## Layout

The bank and the varactors are the drawn part of the oscillator. `layout/bank.tcl` and
`layout/varactor.tcl` are Magic batch scripts that place the kit's device generators (MIM,
nfet, pfet, res_high_po), wire them with straight, hand-placed segments on metal, label every
port in the top cell and write the .mag and GDS into `build/layout/` (`make layout`, a few
seconds). `layout/draw.tcl` holds their few shared drawing procedures. Nothing drawn or
extracted is committed, and the schematic stays the hand-written `ip/bank.spice` and
`ip/varactor.spice`.

In the bank each side of the tank has one column of 31 unit plates of 3.8 um with a dummy
plate at each end. Slot s holds the bit given by the trailing zeros of s, so every bit's
plates are interleaved and centred on the column. The switches and their drain bias sit in
bands between the two columns, each beside its own trunk, so every bit's wiring has the same
shape. The fixed capacitor is two mirrored halves, one with its bottom plate on each tank
node. The varactor places its three groups from the centre outwards under their coupling
MIMs, with the gate resistors, the bias divider and the tap bypass plates below.

![bank](doc/bank.png) ![varactor](doc/varactor.png)

The `lockwin` bench simulates the kit's own cells as Magic extracts them from the kit's layout,
with junction areas and wiring capacitance: `make kitcells` runs `layout/kitcells.tcl` on every
kit cell that the detector and lock window use and writes the netlists into `build/kitcells/`.
The other benches use the kit's plain cell netlists.

`signoff run signoff/bank.toml` signs both cells off as an analog block: DRC, LVS against
the schematics, extraction, and the bench `bench/bankcap.sp`, which reads the differential
capacitance at 4 GHz for every code at vctrl 0.35 and 1.35 V and prints the least overlap of
neighbouring codes (overlap_min_pct). Its fault `bank_switch_fingers` draws bit 4's switch
with bit 3's fingers and LVS finds it. In `signoff/pll.toml` the same layout keys make every
oscillator and loop bench simulate the two cells' extracted netlists, while the other blocks
stay schematic. `doc/failures.md` (Layout) records the DRC, LVS and capacitance problems met
on the way. `make layout-plots` remakes the two pictures from the built GDS.

## Sign-off

The project's sign-off is `signoff`, a tested command installed on the machine (`signoff
help`). Only a run whose last line reads SIGNOFF PASS is signed off. The configuration
`signoff/pll.toml` includes the specification's locked limits (`signoff/pll.limits.toml`) and
lists every leaf of `ip/` as a cell. Rows that are not met yet, and parts of the design not yet
built, stand in `signoff/pending` with their reasons, and CI prints that list.

### Sign-off time

`make test` prints each bench's core-minutes, the sum and the wall time. The clean-clone CI run
of commit 5879dd2, with nothing else running on the machine, took 111 minutes on 8 cores and
782.6 core-minutes: under CI's 120-minute cut, but far over the 60 minutes and 400
core-minutes aimed at, and it stands in `signoff/pending` (cpu_time). The shares are those of
the table in "pll4g architecture", section Sign-off.

| bench | runs | core-minutes | share |
|---|---|---|---|
| agree | 3 | 190.1 | 105 |
| lock | 3 | 61.6 | 45 |
| cycles | 3 | 24.0 | 25 |
| vco, with the mismatch samples at tt, ss and ff | 69 | 354.3 | 150 |
| drift | 6 | 27.4 | 30 |
| model | 6 | 31.3 | 30 |
| spur | 16 | 16.7 | 20 |
| lockwin | 6 | 16.3 | |
| logic (the flow is not built yet) | 1 | 0.2 | 10 |
| faults: lpf_r1_decade (model, 35.7), cp_up_dn_swap (cycles, 23.4), logic_band_order, bank_switch_fingers | 11 | 59.4 | 40 |
| sum of the runs | | 782.6 | about 450 |

The rows finish at minute 91, and the faults then run 20 minutes, four runs at a time at most. Of vco,
the sixty mismatch samples take 4-5 minutes each and the nine nominal sweeps 9-11. An agree run
takes 61-66 minutes a corner, 51-55 of them in its 1.1 us of the whole transistor loop. The
runs' sum counts each run from its start to its end file.

## Using it

The tools are the ones this machine carries: ngspice, OpenVAF, Icarus Verilog, the SKY130
kit under `$PDK_ROOT`, Magic and Netgen for the drawn cells, KLayout for their pictures, Tcl
with tcllib, Python 3 with NumPy, gnuplot for the plots, and `signoff`. On a fresh machine two
commands do all the set-up and work:

| command | what it does |
|---|---|
| `make` | the main job: the drawn cells, then the settling run at tt (`signoff sim signoff/pll.toml lock --corner tt`, 15 minutes on a fresh clone) |
| `make test` | the measurement and loop-equation tests, `make layout` and `make kitcells`, then `signoff run` on each configuration in `signoff/`, the pending list, each bench's core-minutes, and the sign-off's CPU and wall time |

Longer runs stay outside CI as make targets: `make lock-full` (the whole transistor loop
locking at tt, ss and ff, about an hour a corner), `make crossings` (each block's shortest
bench at the crossings of the ranges), `make step-bound` (50 against 200 steps a cycle), and
`make logic_unit` (the Icarus cases). `make agree` runs the agree bench alone at tt, ss and ff, and `make agree-edges` runs it on the bands that lock nearest each end of the window (doc/agree_edges.md).

Each block bench runs alone with `signoff sim signoff/pll.toml BENCH --corner tt` (also `ss`,
`ff`, and `--at temp=-40`), for example `osc` with `--at code=13 --at vctrl=0.85`.
`make plots` remakes the tuning and lock plots from a `vco` run at tt 27 C (`tclsh
scripts/tuning.tcl tt build/tuning_tt.txt` writes its table) and the settling run that `make`
leaves; it needs gnuplot. `make pump-duty` drives the pump at the large UP and DN duties of
acquisition at ss and ff at both temperature ends, and `make fingers-compare` runs the `osc`
bench on Magic's netlist of the drawn cells and on the merged one and compares frequency and
swing.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `pll4g.spice` |
| `rtl/` | the sequencer, band search, edge counter, lock detector and registers in SystemVerilog |
| `bench/` | block testbenches (plain ngspice decks) and the loop benches in Tcl |
| `model/` | the behavioural loop deck and the loop equations (`budget.py`) |
| `scripts/` | measurement procedures, tuning table and plots |
| `tests/` | tests of the measurements and the loop equations, with their cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design failures and the plots |
