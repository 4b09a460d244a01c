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
search and lock detection in SystemVerilog come later. Until then the band code, enables and
presets are ports of the analog top, driven by the benches.

## Results

Every figure below is from a schematic simulation (no layout is drawn yet) at the corner named,
and names the bench that made it. Limits are the specification's.

| figure | value | limit | run |
|---|---|---|---|
| phase error over the last ten reference cycles of a 1.5 us run | 2.8 ps (tt), 4.1 ps (ss), 3.6 ps (ff) | 20 ps | `lock` bench, whole transistor loop from a preset band with fb 1.0 ns late (`signoff run`) |
| settling to within 20 ps | 0.75 us (tt), 0.44 us (ss), 0.70 us (ff) | | same runs |
| phase error of earlier 3 us runs, same presets | 8.1 ps (tt), 11.2 ps (ss), 5.3 ps (ff) | 20 ps | `lock` bench at 3 us, before the run was shortened |
| wall time of one lock run, 1.5 us at a 5 ps step | 1178-1274 s | | 1.5 us runs, one core each |
| VCO cycles in each of ten feedback periods | 32 at tt, ss and ff | 32 | `cycles` bench, started in lock with fb 50-90 ps late |
| pump's net charge undoes the offset | yes at tt, ss and ff | | `cycles` bench |
| supply power in lock | 21.4 mW (tt), 18.0 mW (ss), 25.3 mW (ff) | 36 mW at tt | `cycles` bench |
| clk1g duty into 200 fF | 49.4 % | 45-55 % (stretch) | `cycles` bench, tt |
| tuning span over 32 bands, vctrl 0.35-1.35 V | 3.635-4.374 GHz | 3.9-4.1 GHz covered | `osc_tune` bench, tt, bias from kit dividers |
| band step near 4 GHz | 19.5 MHz | | `osc_tune` bench, tt |
| local Kvco where bands make 4.0 GHz (vctrl 0.5-1.27 V) | 97-152 MHz/V | | `osc` bench, tt, ±50 mV, bias from kit dividers |
| tank swing with the AAC settled, codes 0 and 31 | 0.806 and 0.812 V | 0.68-0.92 V | `osc` bench, tt, bias from kit dividers |
| open-loop crossover and phase margin at the measured Kvco | 1.48-2.29 MHz, at least 58° | 1-3 MHz, at least 50° | `model/budget.py` on the tt figures above (model) |

The phase error creeps toward the loop's static offset with the time constant of the filter
zero (R1·C1 = 0.52 us), so at the end of a 1.5 us run it is still rising by about 0.1 ps a
reference cycle (tt). The earlier 3 us runs give the settled figures, and the offset bench gives
7.3 ps of static offset at tt.

The band preset for 4.0 GHz is 13 at tt, 4 at ss and 24 at ff. The lock rows of the
specification (lock_typical, lock_corners, lock_count, lock_sign and power) are met in
`signoff run`. The other rows need benches, logic or a model that are not built yet, and stand
in `signoff/pending`.

The tuning curves at tt and the lock transient at tt:

![tuning](doc/tuning_tt.png)
![lock](doc/lock_tt.png)

## Sign-off

The project's sign-off is `signoff`, a tested command installed on the machine (`signoff
help`). Only a run whose last line reads SIGNOFF PASS is signed off. The configuration
`signoff/pll.toml` includes the specification's locked limits (`signoff/pll.limits.toml`) and
lists every leaf of `ip/` as a cell. Rows that are not met yet, and parts of the design not yet
built, stand in `signoff/pending` with their reasons, and CI prints that list.

## Using it

The tools are the ones this machine carries: ngspice, the SKY130 kit under `$PDK_ROOT`, Tcl
with tcllib, Python 3 with NumPy, gnuplot for the plots, and `signoff`. On a fresh machine two
commands do all the set-up and work:

| command | what it does |
|---|---|
| `make` | the main job: the whole transistor loop locking at tt (`signoff sim signoff/pll.toml lock --corner tt`, about 20 minutes on one core) |
| `make test` | the measurement and loop-equation tests, then `signoff run` on each configuration in `signoff/`, then the pending list |

Each block bench runs alone with `signoff sim signoff/pll.toml BENCH --corner tt` (also `ss`,
`ff`, and `--at temp=-40`), for example `osc` with `--at code=13 --at vctrl=0.85`.
`make plots` remakes the two PNG files from the tuning table and a lock run. `tclsh
scripts/tuning.tcl tt build/tuning_tt.txt` makes the tuning table.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `pll4g.spice` |
| `bench/` | block testbenches (plain ngspice decks) and the loop benches in Tcl |
| `model/` | the behavioural loop deck and the loop equations (`budget.py`) |
| `scripts/` | measurement procedures, tuning table and plots |
| `tests/` | tests of the measurements and the loop equations, with their cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design failures and the plots |
