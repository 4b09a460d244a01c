# Time step of the oscillator benches

The oscillator benches integrate with trap at a fixed 5 ps step, which is 50 steps a cycle at
4 GHz. Trap keeps the amplitude of an LC tank but lags its phase, and reads the frequency low by
about (ωh)²/12, or 0.13 % at 50 steps a cycle. We bounded that bias once by running the `osc`
bench at 5 ps and at 1.25 ps (200 steps a cycle) with nothing else changed.

| figure | 50 steps (5 ps) | 200 steps (1.25 ps) | 50 against 200 |
|---|---|---|---|
| frequency | 4.00729 GHz | 4.01240 GHz | −5.1 MHz (−0.127 %) |
| tank swing, peak differential | 0.8096 V | 0.8104 V | −0.75 mV |
| local Kvco from the ±50 mV steps | 152.1 MHz/V | 152.5 MHz/V | −0.25 % |
| capacitance on vctrl | 0.493 pF | 0.479 pF | +2.9 % |
| AAC integrator (vint) | 0.4456 V | 0.4454 V | |
| wall time on one core | 174 s | 660 s | |

Both runs are schematic simulations of the `osc` bench at tt (1.80 V, 27 °C) with code 13 and
vctrl at 0.85 V, with the deck as committed in b91c190, which still takes its bias from kit
dividers. `make step-bound` repeats them (`scripts/step_bound.tcl` with
`bench/step_bound.toml`) and writes the figures to `build/step_bound/step_bound.txt`. The bench
has since moved to the bias block, and the pair was not rerun on that version. The bias comes
from trap on the tank, not from the bias network, so we expect the same figure.

The 50-step frequency is 0.127 % low, close to the 0.132 % that (ωh)²/12 predicts, and the
200-step run is itself within about 0.01 % by the same estimate. At 4 GHz the bias is 5 MHz, a
quarter of the 19.5 MHz band step and half of the band search's 10.4 MHz count resolution. A
tuning curve from 5 ps runs therefore reads the vctrl for 4.0 GHz about 34 mV higher than a
fine-step run would. Swing and gain move by well under 1 %. We keep 5 ps for the frequency and
swing benches and apply no correction, and a bench that picks a band or a vctrl window from a
5 ps run should keep 5 MHz of its margin for this bias.
