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

The oscillator's bank and varactors are drawn, and every oscillator and loop bench now
simulates their extracted netlists with the other blocks on their schematics. The table below
gives the figures moved since, each from a `signoff sim` run of one bench at one corner (one
run a point, bank and varactor extracted), beside the schematic figure of the last whole run
before the layout. Limits are the specification's.

| figure | extracted bank and varactor | schematic | limit | run |
|---|---|---|---|---|
| phase error over the last ten reference cycles | 1.02 ps (tt), 2.26 ps (ff) | 1.44 ps (tt), 2.42 ps (ff) | 20 ps | `lock` at tt at commit a5b24eb, before the AAC and vbv changes, and at ff at commit 4f4646b |
| VCO cycles per feedback period, correction sign, power, tap duty | 32, 1, 24.14 mW, 49.4 % (tt) | 32, 1, 24.1 mW (tt) | 32, 1, 36 mW, 45-55 % | `cycles --corner tt` at commit 28b6245 |
| crossover and margin over every band making 4.0 GHz, cold lock | 1.34-1.87 MHz, 54.1 deg, 22.4 us (ss -40 C); 1.42-1.92 MHz, 57.6 deg, 22.0 us (tt -40 C); 1.17-1.76 MHz, 60.8 deg, 21.6 us (ff -40 C) | 1.19-1.99 MHz and at least 54.5 deg over every corner | 1-3 MHz, 50 deg, 30 us | `model`, ss at commit a9c20ce and ff at 4f4646b with the tuning lag in the model, tt at ad57be9 without it (model fitted to the blocks) |
| settled swing and least tail margin over every code at vctrl 0.35 and 1.35 V | 0.782-0.814 V, 0.133 V (ss -40 C); 0.797-0.877 V, 0.347 V (tt -40 C); 0.813-0.880 V, 0.582 V (ff -40 C); 0.830-0.875 V in tt mismatch sample 1 at -40 C | 0.734-0.885 V over every corner, estimated from the detector error | 0.68-0.92 V, 0.1 V | `swing` at a 5 ps step, each point at its settled AAC state, at commits a4680fc (ss) and 17cbabc (tt, ff) |
| start-up peak differential swing, wake recovery to 1 % | 0.753-1.105 V over ss and ff at both temperature ends; 229 ns (ss -40 C), 90 ns (ff 125 C) | 1.55 V (ss -40 C) before the soft start | 1.2 V aim, 0.3 us | `osc_stress`, `osc_aac` at commit d8fd25f (doc/failures.md, Oscillator) |
| time to 95 % of a 20 mV vctrl step, AAC free and held | 3.1-3.4 ns and 5.2-8.1 ns | 8.1-12.6 ns and 14.7-16.7 ns before the vbv capacitor | 15 ns aim | `osc_step` at tt 27 C, ss 125 C, ff -40 C (doc/failures.md, Oscillator) |
| model against transistors on a 1 ns phase step | 11.1 % (ss), 11.8 % (tt), 13.4 % (ff), from the transistors' settled lock point | 20.39 % (ss) from an unsettled start | 20 % | `agree` at commit f233adb, before the AAC's soft start (doc/failures.md, Loop model) |
| tuning span and least band overlap, settled AAC | f_high at least 4.146 GHz (ss -40 C), f_low at most 3.874 GHz (ff -40 C), overlap at least 73.6 % (ss 125 C) | 4.137 GHz, 3.828 GHz, 82.7 % | 4.1 GHz, 3.9 GHz, 30 % | `tune` in the whole CI run of commit 5135524 |
| vctrl for 4.0 GHz over -40 to 125 C, band chosen at either end | 0.616-1.100 V over tt, ss and ff | 0.605-1.112 V | 0.35-1.35 V | `drift` in the whole CI run of commit 5135524 |
| least overlap of neighbouring codes | 72.85 % (ss 125 C) | 82.65 % | 30 % | `signoff run signoff/bank.toml` and `bankcap --schematic` |

The rest of this section is the last whole `signoff run` on the schematic, before the layout
(268.4 core-minutes, 53 minutes on 8 cores; the CI run that followed took 281.5, over the 200
core-minute aim), except the lock window and window comparator row, which is from `signoff
sim` of those benches, and the lock figure at ff, which is from the CI run that followed (the
first run's lock at ff stopped in its operating point, see doc/failures.md).

| figure | value | limit | run |
|---|---|---|---|
| phase error over the last ten reference cycles, 2.0 us from fb 1 ns late | 1.44 ps (tt), 3.22 ps (ss), 2.42 ps (ff); settled within 20 ps after 1.09, 0.99 and 1.15 us | 20 ps | `lock`, settling run: oscillator and dividers as `model/vco.va` fitted at the corner (model), bias, detector, pump, filter, preset and windows on transistors (schematic) |
| band and vctrl for 4.0 GHz by the logic's rule | 12 at 0.856 V (tt), 2 at 0.731 V (ss), 23 at 0.776 V (ff) on transistors; 12 at 0.871 V (tt), 3 at 0.829 V (ss), 23 at 0.800 V (ff) on the fit | | sweep inside `cycles` (schematic); fit inside `lock` (model) |
| VCO cycles per feedback period, correction sign | 32, 1 at tt, ss and ff | 32, 1 | `cycles`, whole transistor loop from its own sweep's state, fb 300 ps late (schematic) |
| supply power in lock | 24.1 mW (tt), 21.5 (ss), 27.9 (ff) | 36 mW at tt | `cycles` (schematic) |
| tuning span and least band overlap, settled AAC | 3.43-4.14 GHz (ss) to 3.83-4.56 GHz (ff); f_high at least 4.137 GHz (ss -40 C), f_low at most 3.828 GHz (ff -40 C); overlap at least 82.7 % | 3.9-4.1 GHz covered, 30 % | `tune` (schematic) |
| vctrl for 4.0 GHz over -40 to 125 C, band chosen at either end | 0.605-1.112 V over tt, ss and ff | 0.35-1.35 V | `drift` (schematic) |
| settled swing over every code at vctrl 0.35 and 1.35 V | 0.734-0.885 V over tt, ss and ff at -40, 27 and 125 C; 0.726-0.888 V over twenty tt mismatch samples at -40 and 125 C (`signoff sim` swing --samples 10 at commit 4c64214) | 0.68-0.92 V | `swing`, estimate from the detector error (schematic) |
| reference spur, worst of vctrl 0.35, 0.85, 1.35 V | -81.7 dBc (ss -40 C), down to -86.7 dBc elsewhere; -75.2 dBc worst of ten tt mismatch samples | -40 dBc | `spur` (schematic) |
| loop crossover and margin over every band making 4.0 GHz, with the pump's lag | 1.19-1.99 MHz and at least 54.5 deg over tt, ss and ff at -40 and 125 C, with Kvco 88-170 MHz/V | 1-3 MHz, 50 deg | `model`, fitted to schematic blocks (model) |
| cold lock, band search included | 21.7-22.4 us | 30 us | `model` with the SystemVerilog logic through d_cosim (model) |
| integrated jitter 10 kHz-40 MHz, estimate from simulated sensitivities and device noise | 0.91 ps at ss 125 C | 1.5 ps | `model` running `model/jitter.tcl` (schematic sensitivities, model loop) |
| model against transistors on a 1 ns phase step | 9.09 % (tt), 20.39 % (ss), 7.18 % (ff); at ss the transistors settle in 824 ns against the model's 656 ns | 20 % | `agree` (model against schematic) |
| logic bench around a behavioural loop | 0 failures, cal_fail flagged, 0 unknown outputs after reset | | `logic` (Icarus through d_cosim) |
| lock window and window comparator | both signs flagged at tt, ss, ff; trip error within 5.8 mV | 20 mV | `lockwin`, `vwin` (schematic) |

Lock on transistors is shown by two runs, because the whole transistor loop takes about an
hour a corner. The `lock` bench settles the loop from a 1 ns phase error with the oscillator
and dividers fitted at its own corner, and `cycles` runs ten reference cycles of the whole
transistor loop from lock. Each prints a `run:` line that names what it simulated. The whole
loop still locks outside CI with `make lock-full`.

Rows not met and parts not built stand in `signoff/pending`. At the crossings in
`doc/crossings.md` the settled swing is 0.75-0.88 V (schematic), inside the 0.68-0.92 V row. The
tuning curves, the lock transient and the phase noise by source:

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

## Using it

The tools are the ones this machine carries: ngspice, OpenVAF, Icarus Verilog, the SKY130
kit under `$PDK_ROOT`, Magic and Netgen for the drawn cells, KLayout for their pictures, Tcl
with tcllib, Python 3 with NumPy, gnuplot for the plots, and `signoff`. On a fresh machine two
commands do all the set-up and work:

| command | what it does |
|---|---|
| `make` | the main job: the settling run at tt (`signoff sim signoff/pll.toml lock --corner tt`, about 12 minutes on one core) |
| `make test` | the measurement and loop-equation tests, `make layout`, then `signoff run` on each configuration in `signoff/`, the pending list and the sign-off's CPU time |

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
