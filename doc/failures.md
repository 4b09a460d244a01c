# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design.
Figures are from schematic simulations with the bench named.

## Oscillator

**First tank ran at 7.2 GHz with a 1.4 V swing.** The tank capacitance had been sized from
estimates, and the tank needs about 2.9 pF a side. The bank gained a fixed 0.9 pF differential
MIM and a 31 fF unit, and the varactor grew by half.

**Tail current a twentieth of the design.** A DC check gave 0.2 mA where 4.7 mA was expected,
because mult= on the kit's FET, MIM and res_high_po devices only scales their mismatch. Every
device is now sized by w, nf and MIM w/l.

**Resistors off by a factor of six.** res_high_po is about 325 Ohm a square, not 2 kOhm. Every
bias and coupling resistor was resized from the measured 720 + 997 (l + 0.25) Ohm of the
0.35 um device.

**AAC too slow.** The integrator slewed at 0.5 V/us on 10 uA through 40 kOhm of degeneration,
and the swing was still 1.07 V at 300 ns. The tails are now 20 and 40 uA with 1.2 kOhm.

**Kvco from 44 to 218 MHz/V across the window.** A single varactor group has one steep C-V
step. Two groups with gates at vbv and 0.58 vbv flatten it to 124-152 MHz/V at the lock points.

**Tuning flattened at the top of the window.** With source and drain on the well, the channel
inverted on negative gate peaks. Source and drain now sit at the tank's DC level.

**Hold leakage of 15 V/ms at ff 125 °C.** The pMOS half of the output transmission gate leaked
with its gate and source at vdd. The hold and output switches are now nMOS only (vint stays
below 0.6 V), and leakage is 73 pA.

**Swing dip after wake.** The tail gate's charge dumped onto vint and the swing fell to 0.58 V.
A 10 pF integrator and a smaller tail gate leave a dip to 0.64 V at ss −40 °C, which recovers
in 0.4 us (still open for the relock budget).

**vbv pulled down by its load.** The varactor's group divider draws about 7 uA from vbv, which
the bias block's 330 kOhm output filter could not supply. The filter now sits ahead of a
follower with an 80 uA tail, and the tap is set 30 mV high for the follower's offset.

**Swing under 0.68 V in one mismatch sample with three varactor groups.** The whole sign-off
run gave 0.664 V at tt −40 °C in mismatch sample 5, and `swing` at that corner with 10 samples
gave the same 0.664 V, at code 0 and vctrl 1.35 V. Most of the spread comes from the AAC.
Mismatch is drawn device by device in netlist order, so the added varactor devices gave the AAC
a new draw in every sample. With the two-group varactor and vbv back at 1.23 V, the same run
gave sample 5 0.745 V and no sample under 0.720 V. The new draw put sample 5's integrator null
at −24.5 mV against −9.4 mV nominal. The detector gives only 0.28-0.30 V of error a volt of
swing, so every mV at the integrator's input moves the settled swing by about 3.5 mV. DC runs of
the integrator alone (40 seeds at tt −40 °C) give its 4/0.5 pMOS pair and 4/1 mirror a null
sigma of 6.1 mV, about 21 mV of swing, and the bench's own nulls over its 10 samples had a sigma
of 6.6 mV. All figures here are from the schematic.

The three groups also lower the nominal swing at the top of the window, which left less room for
that draw. At tt −40 °C, code 0 and 1.35 V the settled swing is 0.730 V against 0.748 V with two
groups. The detector holds the positive peaks of tp and tn at 0.432 V in both cases, but with
three groups the negative peaks are 25 mV shallower, and the tank's common mode swings 67 mV
peak to peak at twice the frequency against 43 mV (nominal runs of the sample deck with tp and
tn saved).

We kept the detector as it is and enlarged the integrator pair to 16/2 and its mirror to 16/4,
at the same W/L, which adds no current. The DC runs then give a null sigma of 1.55 mV. The
nominal null also moves from −7.7 to −2.2 mV, because the longer mirror is less sensitive to
the 0.3-0.4 V between its two drains, and this raises every settled swing by 10-35 mV. The fix
was kept. `swing` gives:

| run | before | after |
|---|---|---|
| tt −40 °C, 10 samples | 0.664-0.810 V, sample 5 at 0.664 V | 0.727-0.815 V, sample 5 at 0.729 V |
| tt 125 °C, 10 samples | 0.736-0.879 V | 0.757-0.881 V |
| tt −40 °C, tt 27 °C | 0.730-0.757 V at −40 °C | 0.755-0.783 V, 0.795-0.812 V |
| ss −40 °C, 27 °C, 125 °C | 0.703-0.723 V at −40 °C, 0.768-0.810 V at 125 °C | 0.734-0.760 V, 0.773-0.791 V, 0.803-0.843 V |
| ff −40 °C, 27 °C, 125 °C | 0.846-0.873 V at 125 °C | 0.774-0.809 V, 0.817-0.840 V, 0.856-0.885 V |

The ff figure under "before" is from the whole sign-off run, the others from `swing` runs with
the former integrator. The integrator null's sigma over the samples fell from 6.6 to 1.6 mV at
−40 °C and from 6.4 to 1.5 mV at 125 °C. The higher swing takes a little margin from the tail,
which reads 0.238 V at ss −40 °C and 0.289 V at ss 125 °C (0.248 and 0.303 V before). `tune` gives f_high 4.137 GHz at ss −40 °C and 4.140 GHz at ss 125 °C, f_low
3.828 GHz at ff −40 °C and at least 82.7 % overlap, against 4.136, 4.140 and 3.827 GHz and at
least 82.8 % in the whole sign-off run. The larger pair loads vdet and vrep with more gate, but
`osc_aac` at ss −40 °C reads the same loop as before (72.8° against 72.5°, settling in 357
against 385 ns), and 0.687 V of swing after wake-up against 0.650 V.

**Swing read long before the AAC settled.** The `swing` bench dwelt 10 ns on a point against an
AAC time constant of 60-250 ns and extrapolated the settled swing from the detector error, with
the detector gain taken from the start-up and the integrator null from a fit of its slope. The
extrapolation moved a swing by up to 71 mV at tt −40 °C and 150 mV in a mismatch sample, and the
sweep failed its own sample-point check at every corner. The bench now holds vint through
100 Ohm at trial levels and finds, point by point, the level at which the integrator's mean output
current is zero, which is the settled state. Two trials a point are usual. The swing still to
come from the last trial is printed as `settle_shift_mv`, and the bench fails above 30 mV. With
the former AAC the nominal sweep at tt −40 °C read 0.698-0.791 V with a largest shift of −4.8 mV
(the mean-based estimate gave 0.688-0.791 V with −71.3 mV). The tail margin is now the least of
Vsd − Vdsat over the window (`tail_margin_min_v`), which reads 0.389 V there against 0.453 V for
the difference of the means. A step of vint onto the 10 pF rang under trap after a resume,
because no breakpoint marks an alter, hence the 100 Ohm.

**Set swing climbed with temperature and corner.** With the settled swing measured, the former
AAC gave 0.687-0.744 V at ss −40 °C and 0.834-0.951 V at ff 125 °C (nominal sweeps, without
code 0 at 0.35 V, whose trials had not yet converged in those runs).
The detector conducts only near the peaks, at several times its mean current, while the replica
ran at the mean current. The difference of their Vgs grows with temperature and sets part of
the swing. The replica now runs at eight times the detector's mean current (5 kOhm load), and
the detector's gate bias moved from 0.72 to 0.57 vref to bring the swing back to the middle of
the window. The set swing then spanned 0.739-0.813 V at ss −40 °C and 0.776-0.882 V at ff
125 °C. Ten mismatch samples at tt −40 °C read 0.681 V at the least (code 0, 1.35 V), leaving
aside one that the bench misread, so the bias moved on to 0.56 vref. All figures here are from the schematic.

| run (0.56 vref) | least | greatest | tail margin |
|---|---|---|---|
| ss −40 °C, nominal sweep | 0.755 V | 0.833 V | 0.137 V |
| tt −40 °C, nominal sweep | 0.764 V | 0.880 V | 0.369 V |
| ff 125 °C, nominal sweep | 0.796 V | 0.910 V | 0.631 V |
| tt −40 °C, 10 mismatch samples | 0.738 V | 0.905 V | 0.360 V |
| tt 125 °C, nominal sweep | 0.773 V | 0.872 V | 0.457 V |
| tt 125 °C, mismatch samples 1-9 | 0.745 V | 0.894 V | 0.466 V |

The ss −40 °C sweep ran before the longer hold below. The swing still varies by about 0.12 V
across the codes and both ends of vctrl at tt −40 °C, the least at code 0 and 1.35 V. That
spread, and not the corners, now uses most of the window, and ff 125 °C reads within 10 mV of
its top.

**Settled swing over the row at ff.** With the detector bias at 0.56 vref the nominal sweeps
at the corners not run while the AAC was changed gave 0.797-0.926 V at ff 27 °C, over the
0.92 V row at code 0 and 0.35 V, and 0.792-0.919 V at ff −40 °C, where the bench stopped on
its sample-point check because the least swing (code 8, 1.35 V) lay 16 mV under the sample
points' least. Ten tt mismatch samples at −40 °C read 0.725-0.921 V, over the row in one
sample. ss read 0.748-0.838 V and tt 27 °C 0.775-0.889 V (one `signoff sim swing` run a
point, core and AAC schematic, bank and varactor extracted). The spread over codes and both
vctrl ends, about 0.12 V at one corner, is now the larger part of the window. Moving the
detector bias back up lowers the top but brings the tt mismatch samples' least towards
0.68 V, so the fix has to narrow the spread over codes, which is not done yet. The sample
points also need a code in the middle at 1.35 V.

**Most of the swing spread came from the 20 ps step.** We looked for what the detector sees
besides the amplitude by holding vint at the swing bench's settled levels in short decks of
the same circuit (tt 27 °C, core and AAC schematic, bank and varactor extracted) and reading
the tank and the detector at several maximum steps. The tank's common mode does carry a
component at twice the frequency, 50-145 mV peak to peak and changing with code and vctrl, and
the detector follows the positive single-ended peaks. But the swing for a given tail current
and the detector's reading both move with the time step, by different amounts at each code:

| code, vctrl, vint | 20 ps | 10 ps | 5 ps | 2.5 ps |
|---|---|---|---|---|
| 0, 0.35 V, 0.4689 V | 0.890 V, −1.9 mV | 0.865 V, +6.6 mV | 0.858 V, +10.7 mV | not run |
| 0, 1.35 V, 0.5072 V | 0.777 V, −2.0 mV | 0.791 V, −7.7 mV | 0.792 V, −9.1 mV | not run |
| 0, 0.35 V, 0.4815 V | not run | not run | 0.812 V, −2.0 mV | 0.811 V, −1.2 mV |

Each entry gives the swing and the detector's output less the replica's. The integrator's null
is near −2 mV, so at 5 ps the first row's level is far from settled, although the bench at
20 ps reads it as settled at 0.889 V. A copy of the `swing` bench with a 5 ps step (the bench's
only change, sample points, tt 27 °C, nominal) read 0.812-0.836 V where the bench itself reads
0.775-0.889 V at the same five points. At 5 ps the present AAC therefore holds the swing
within about 25 mV over codes and vctrl at that corner, and the 0.12 V spread is mostly an
error of the 20 ps step. The 5 ps copy took about four times as long (sample run 6 min
against 89 s). Over the five sample points, nominal unless a sample is named:

| run | bench, 20 ps | copy, 5 ps |
|---|---|---|
| tt 27 °C | 0.775-0.889 V | 0.812-0.836 V |
| ss −40 °C | 0.748-0.838 V (ss, all temperatures) | 0.790-0.823 V |
| ff 27 °C | 0.797-0.926 V (sweep) | 0.824-0.875 V |
| tt −40 °C, mismatch sample 2 | 0.800-0.921 V | 0.841-0.892 V |

These ran with the AAC before its integrator tails were doubled. At ff the spread is still
about 50 mV at 5 ps, the most at code 0 and 0.35 V. Full sweeps, the other corners and the
other mismatch samples have not been run at 5 ps. The swing bench now runs at 5 ps, 50 steps a cycle, as the tool notes give
for frequency, and its mismatch samples take codes 0, 8, 16 and 31 at both vctrl ends. At tt
-40 C it then read 0.797-0.877 V nominal and 0.830-0.888 V in samples 1 and 2 (commit 17cbabc).

We also tried a peak-to-peak detector, with pMOS followers on the same gates for the negative
peaks and a second input stage into the integrator's mirror, so that the common mode cancels.
The bench at 20 ps still read 0.825-0.925 V over the sample points at tt 27 °C, and the pMOS
followers sat at 1.31 V, which leaves no headroom for their loads at 1.71 V. It was not kept.

**Mismatch sample read low after a large trial step.** A trial held 20 ns after a vint step of
tens of mV read the detector while it was still falling through its 10 ns pole. In one tt −40 °C
sample the code 0 point at 1.35 V read 0.666 V with a detector error of −12.8 mV at zero
integrator current. A trial after a step over 10 mV now holds 50 ns, and every point takes two
trials at least. The same sample then reads 0.738 V there, with −2.2 mV of error.

**Swing bench read some points before the bank settled.** Every point held its first trial
20 ns (2 ns more a unit of the largest bit changed) and every further one 20 or 50 ns, settled
or not. After a code step that switches bits off, their drains recharge from the 4 pF on voff
and the swing still creeps for some 50 ns, so those points read up to 4.8 mV from a copy of the
bench at 2915148 with three times the holds (first trial 60 ns and 4 ns a unit, then 40 or
80 ns), which we take as the reference. Two trials a mV or two apart also gave the swing's
slope against vint only to within a factor of two at some points. In a trial version of the
new bench at ss −40 °C a swing read from the sampled extremes of a 4 ns window gave a sixth
of that slope and let single-trial points through with up to 22 mV still to come.

The bench now starts each point at a level predicted from the points before it and holds a
trial until the held current moves by at most 0.01 uA from one 4 ns window to the next. Slopes
for a single trial are medians over the earlier points, with the gain taken from the median
ratio of current slope to swing slope, and the slope against vint uses the rms swing. A point
stops after one trial where that moves the swing by at most 6 mV. The sample points gained
code 8 at 1.35 V, where the ff −40 °C sweep found its least swing, so that sweep now passes
its sample-point check and reads 0.792-0.918 V (df30c14, wall_s 190). Nominal sweeps (bank and
varactor extracted, the rest schematic, one `signoff sim swing` run each at 2915148 and
df30c14, beside other jobs on the same machine):

| run | largest difference from the reference | points over 3 mV | simulated | wall_s |
|---|---|---|---|---|
| tt 27 °C, fixed holds (2915148) | 3.7 mV | 3 | 3.06 us | 304 |
| tt 27 °C, settled holds | 2.3 mV | 0 | 2.07 us | 199 |
| ss −40 °C, fixed holds (2915148) | 4.8 mV | 9 | 3.50 us | 347 |
| ss −40 °C, settled holds | 2.2 mV | 0 | 2.30 us | 229 |

Against the fixed holds the new bench moves a point's swing by up to 4.1 mV at tt 27 °C and
4.3 mV at ss −40 °C, a point's tail margin by up to 8.4 mV (lower, where the margin is 0.18 V
or more) and the least tail margin by 1.4 mV. The cost falls to two thirds, not half. Most
of what is left is the 54 single-trial points (23 ns on average) and the bank's tail after
the larger steps, and shorter holds (6 ns and 1.5 ns a unit) read points up to 5.6 mV off the
reference at tt 27 °C. Mismatch sample 1 at tt −40 °C and at 125 °C took 51 and 50 s for six
points at df30c14 against 75 and 68 s for five at 2915148, and the points both visit moved by
3.3 mV at most.

**Tuning step fit of `osc_step` broke at ss.** The bench fitted one exponential to the bins from
4 ns after the step and took the slow share from the bins within half a bin of 4 ns. At ss
125 °C and 1.35 V no bin centre fell inside that window, so the run stopped after its last
point. One exponential also fits the response poorly where the AAC is free, because the
frequency overshoots and comes back by a few percent over some 60 ns (tt 27 °C, 0.35 V: a
return of 18 % through 11.5 ns and −4.4 % through 58 ns). The bench now fits one and two
exponentials and keeps two where they take a tenth or more off the residual and both time
constants lie inside the fitted range. A mode at the range's end is the divider's slow leak,
which a 500 ns run can't resolve (tt 27 °C, 0.85 V, AAC held). The slow share is interpolated
between the bins on either side of 4 ns. `tclsh bench/osc_step.tcl reread DIR` prints the
figures of a finished run again.

**Tuning lag of 6-11 % through the vbv follower.** A vctrl step couples about a quarter of
itself onto the varactor gates, and their resistors return that charge to vbv and the bypassed
divider taps within about 4 ns. The taps' bypass lands it on vbv, which had only the follower's
1.8 pF. In a 300 ns copy of the ss 125 °C, 0.35 V, AAC held deck with vbv saved, vbv jumped
1.7 mV on the 20 mV step and rang back over some 50 ns. The frequency followed vbv, with 9.6 %
of the step still to come 4 ns after it and 95 % reached after 16.7 ns. The same deck with 20 pF
more on vbv kept vbv within 0.4 mV. The bias block now has a further 20 pF MIM on vbv, which
also keeps the follower's output pole dominant. `osc_step` gives (extracted bank and varactor,
worst of 0.35, 0.85 and 1.35 V, time to 95 % and share still to come at 4 ns):

| corner | AAC | before | after |
|---|---|---|---|
| tt 27 °C | free | 8.1 ns, 7.7 % | 3.4 ns, 4.2 % |
| tt 27 °C | held | 14.7 ns, 11.0 % | 5.4 ns, 6.5 % |
| ss 125 °C | free | 12.6 ns, 8.0 % | 3.4 ns, 4.5 % |
| ss 125 °C | held | 16.7 ns, 9.6 % | 5.2 ns, 6.3 % |
| ff −40 °C | free | not run | 3.1 ns, 3.4 % (0.35 and 0.85 V only) |
| ff −40 °C | held | not run | 8.1 ns, 8.6 % (0.35 and 0.85 V only) |

The remaining slow modes, 2-4 % of the step through 17-65 ns with the AAC free, are carried in
`vco.va` (Loop model). The `bias`, `bias_noise` and loop benches have not been rerun with the
larger vbv capacitance.

**Wake recovery close to the relock budget.** `osc_aac` now prints `recover_ns`, the time from
en rising to the end of the last 1 ns window whose swing lies more than 1 % from the final
swing. It reads the tank, so the detector's 16 MHz pole and the core's restart from standby
are in it, and the run goes on 1 us past the tuning step so that the final swing is read
500 ns after the wake. With the integrator tails at twice the bias the swing came back in
280 ns at ss −40 °C, against the 300 ns of the relock budget. The tails now run at four times
the bias (`osc_aac`, schematic, code 13, 0.85 V):

| run | tails | recover_ns | settle_ns | swing after wake, 30-40 ns |
|---|---|---|---|---|
| ss −40 °C | twice the bias | 280 | 333 | 0.729 V of 0.811 V |
| ss −40 °C | four times | 229 | 267 | 0.726 V of 0.805 V |
| ss −40 °C | eight times | 206 | 225 | 0.705 V of 0.789 V |
| ff 125 °C | four times | 90 | 374 | 0.791 V of 0.810 V |

Eight times gained little more and moved the integrator's null, which lowered the swing by
18 mV against four times, so four times was kept. Its effect on the settled swing over the codes has not been
measured.

**Start-up swing of 2.6 V at ff −40 °C.** The AAC left reset with vint at vss, so the tail
started at its largest current (11-13 mA), and the swing rose long before the
integrator could act. `osc_stress` at ff −40 °C gave a start-up peak of 2.632 V differential at
6.8 ns (code 0), with 2.80 V across the core pair's gate and source and 208 terminal voltages
over the 1.95 V rating during start-up, none once settled. A fixed reset level does not serve
every corner. In short decks of the `swing` circuit started from enable (5 ps step, not kept),
vint reset to 0.45 V kept ff −40 °C, code 0 at 1.08 V, but ff 125 °C went to 1.51 V at 0.44 V,
and ss 125 °C, code 31 did not start at 0.50 V (4.5 mA) within 150 ns. The core there needs
about 4.7 mA to start at all, while ff −40 °C, code 0 passes 1.2 V at about 4.6 mA, so no start
current is right at both ends.

vint now resets to the gate voltage of a 2/0.25 pMOS diode, a 1/85 replica of the tail, loaded
by 6 kOhm, so the start current tracks the tail's threshold and the supply. Where it is too
little to start the core, the integrator lowers vint until the core starts, so the start stays
certain but slow. `osc_stress` (schematic core and AAC, extracted bank and varactor):

| run | start-up peak | at | settled swing | over rating |
|---|---|---|---|---|
| ff −40 °C, vint reset to vss | 2.632 V | 6.8 ns (code 0) | 0.878, 0.856 V | 208 |
| ff −40 °C, tail replica | 1.035 V | 10.7 ns (code 0) | 0.878, 0.856 V | 0 |
| ss 125 °C, tail replica | 0.753 V, no overshoot | 662 ns (code 31) | 0.742, 0.753 V | 0 |
| ff 125 °C, tail replica | 1.105 V | 14.1 ns (code 0) | 0.817, 0.800 V | 0 |

At ss 125 °C the swing reaches its settled level only after 300 ns at code 0 and 662 ns at
code 31. The former reset was not run at ss 125 °C for comparison. The loop benches settle the AAC for 250 ns at code 0
after enable and have not been rerun, so their bands at ss 125 °C may be read before the
swing has settled. `osc_aac` at ss −40 °C (code 13, 0.85 V) now reaches 0.4 V of swing 76 ns
after enable instead of 4.5 ns, settles in 355 ns instead of 267 ns, and still recovers from a
wake in 230 ns.

**Swing mismatch sample stalled at 5 ps.** In the whole CI run of commit 1320132, tt mismatch
sample 3 at -40 C stopped making progress at code 31, 0.35 V, after the bench had stepped vint
down to 0.325 V: its ngspice ran at full CPU for over ten minutes on a 12 ns stretch of the
transient, where a sample's whole run takes about 4.5 minutes. Sample 3 at 125 C was also past
that time when the run was stopped, and both stalled again in the next whole run (commit c8688ad).
Every other sample that ran to its end read within the rows. The cause was the bench's tie
cell ringing under trap, and the fix is under Bias.

**Settled swing read low with vctrl on a source.** At ff −40 °C, code 0 and vctrl 0.35 V,
`vco` read 0.8804 V, while a free-running copy of the oscillator wired as in `ip/pll4g.spice`
settled at 0.9035 V. We split the gap with short decks made from the bench's own deck at
commit 7a18989 (AAC free unless held, the swing as the mean parabolic peaks over the last
100 ns, extracted bank and varactor, schematic otherwise, ff −40 °C, code 0, not kept):

| deck at 0.35 V | step | swing | vint |
|---|---|---|---|
| `vco`'s own reading, held trials and predicted shift | 5 ps | 0.8804 V | 0.5350 V |
| bench deck | 5 ps | 0.8804 V | 0.5350 V |
| bench deck, vint held at 0.5350 V through 100 Ohm | 5 ps | 0.8804 V | 0.5350 V |
| bench deck, second divider, converter and spine added | 5 ps | 0.8804 V | 0.5350 V |
| bench deck, vctrl through the loop filter and preset gate, vcp on 1 MOhm | 5 ps | 0.9032 V | 0.5337 V |
| filter and the whole divider load, vcp on 1 MOhm | 5 ps | 0.9032 V | 0.5337 V |
| filter and the whole divider load, vcp on a source | 5 ps | 0.9035 V | 0.5335 V |
| the same, vint held at 0.5337 V through 100 Ohm | 5 ps | 0.9032 V | 0.5337 V |
| bench deck | 2.5 ps | 0.8769 V | 0.5354 V |
| filter and the whole divider load, vcp on 1 MOhm | 2.5 ps | 0.9034 V | 0.5335 V |

The whole gap comes from the vctrl node. The prediction, the hold through 100 Ohm and the
second divider moved nothing, and the rms measure sits 6.5 mV under the parabolic one in both
decks. A source right on vctrl holds the varactors' common node still at twice the tank
frequency, and the tank's common mode then swings 86 mV peak to peak against 30 mV with the
filter, where vctrl itself moves 29 mV. Each side's positive peak, which the detectors take
against ground, reached 0.4622 V at 0.880 V of swing with the source and 0.4575 V at 0.903 V
with the filter, so the AAC settled 23 mV lower. The step does not explain it. With the
source on vctrl, 5 ps read 3.5 mV over 2.5 ps, so at 2.5 ps the gap is 26.5 mV, while with
the filter the two steps agree within 0.2 mV.

`vco` now drives vcp from its tuning source, with the loop filter and the preset gate (off)
between vcp and vctrl, as in the top. Both come last in the deck so that the mismatch samples
keep their draws. `signoff sim signoff/pll.toml vco --corner ff --at temp=-40 --samples 0 -j 1`
(extracted bank and varactor, schematic otherwise):

| figure | commit 7a18989 | commit 9e3bd4a |
|---|---|---|
| vpk_min_v | 0.8122 V (code 0, 1.35 V) | 0.8881 V (code 0, 1.35 V) |
| vpk_max_v | 0.8804 V (code 0, 0.35 V) | 0.9040 V (code 7, 0.35 V) |
| tail_margin_min_v | 0.5819 V (code 31, 0.35 V) | 0.5517 V (code 31, 0.35 V) |
| wall_s | 588 | 642 |

At 1.35 V the change is 76 mV. Free-running copies at code 0 and 1.35 V (5 ps) settled at
0.8132 V with the source on vctrl and 0.8884 V with the filter, against the bench's 0.8122 V
before and 0.8881 V after. Two mismatch samples at ff −40 °C on the new deck (the same
command with `--samples 2`, commit 9e3bd4a) read their greatest swing at code 0 and 0.35 V,
0.9224 V in sample 1 and 0.9654 V in sample 2, both over the 0.92 V row. Sample 2 read
0.9405 V on commit c355963 with the source on vctrl. The other corners have not been rerun. The benches that build their own oscillator deck (`osc_step`,
`osc_stress`, the oscillator deck of `spur`, the loop sweep behind the `lock` fit, and
`osc_sweep` away from its preset case) still drive vctrl from a source.

**Swing over the row in an ff mismatch sample.** The locked row `swing_mismatch_high` read
0.9405 V in ff −40 °C sample 2 (code 0, 0.35 V) against 0.92 V, and the least sample of
`swing_mismatch_low` read 0.7023 V at ss 125 °C against 0.68 V, so the samples spanned 238 mV
of the 240 mV window. At commit 7a18989 the `vco` bench gives the nominal sweeps below, and the
ten ff −40 °C samples read a greatest swing of 0.8302-0.9405 V, with a sigma of 30 mV
(`signoff sim signoff/pll.toml vco --corner C --at temp=T`, with `--samples 10` for the
samples, bank and varactor extracted, the rest schematic, here and in every run of this entry).

| corner | −40 °C | 125 °C |
|---|---|---|
| ff | 0.8122-0.8804 V | 0.7879-0.8294 V |
| tt | 0.8047-0.8458 V | 0.7650-0.8159 V |
| ss | 0.7824-0.8136 V | 0.7428-0.8018 V |

A free-running deck of the same circuit at ff −40 °C, code 0 and 0.35 V (5 ps step, 1.2 us,
peak over the last 100 ns) settles at 0.8804 V, as the bench reads.

Most of the spread over corners is the detector's own set point. We drove the AAC and the
bias block with an ideal 4 GHz differential sine, held vint at 0.45 V through 100 Ohm and
found the amplitude at which the integrator's held current is zero (short decks, 5 ps, not
kept). The detector alone then sets 0.901 V at ff −40 °C, 0.884 V at tt −40 °C, 0.869 V at
ss −40 °C, 0.831 V at ff 125 °C, 0.825 V at tt 125 °C and 0.816 V at ss 125 °C. vref moves
only 10 mV of that (0.880 V at ff −40 °C against 0.871 V at ss 125 °C, and the set swing
follows vref at 1.05 V a volt). The rest is the replica at eight times the detector's mean
current, whose overdrive grows faster with temperature than the detector's at its peaks. With
8/0.5 devices and the replica at four times the mean, the set swing moves by only 3-11 mV from
−40 to 125 °C, but ff −40 °C then sits 40 mV over ss −40 °C. The tank's waveform takes a
further 20-75 mV off the sine's figure, the most at ss 125 °C, code 0 and 0.35 V.

With mismatch on, the same decks put most of the sample spread in vref itself. Seven
ff −40 °C samples gave vref 0.860-0.933 V (sigma about 25 mV), which the swing follows one for
one. With vref from an ideal source, the AAC alone moved the set swing by −24, −6 and +6 mV in
three samples. DC runs at tt 27 °C (40-60 samples each) rank the AAC's own parts:

| part | sigma |
|---|---|
| detector and replica nfet 4/0.5 at 12 uA, Vgs | 2.6 mV |
| the same at 8/0.5 | 1.9 mV |
| integrator pfet 16/2, Vgs | 1.05 mV |
| mirror nfet 16/4, Vgs | 0.47 mV |
| replica load, res_high_po l = 4 | 2.4 % |
| detector load, l = 39 | 0.67 % |
| divider, l = 87 and 111 | 0.36 and 0.32 % |

vref's spread comes from the bias block's vref tap and follower, like vmid's
(`signoff/pending`, vmid_mismatch), and is not changed here. Within the AAC the replica's
short load and the two 4/0.5 pairs lead.

Attempt 1 moved the detector's gate bias from 0.56 to 0.569 vref (commit 28cbca9). It lowered
every swing by 17-20 mV, which is too little at the top and too much at the bottom: ff −40 °C
read 0.7963-0.8611 V nominal and 0.8787 and 0.9203 V in samples 1 and 2 (`--samples 2`), still
0.3 mV over the row, and ss 125 °C read 0.7262-0.7841 V, which puts its least sample near
0.686 V. It was not kept.

Attempt 2 (commit b93e3ed) narrows the set point's spread and the AAC's own mismatch. The
replica runs at five times the detector's mean current, through five copies of the detector's
load resistor, and the detector and replica devices are 8/0.5 with coupling MIMs of about
100 fF (7 by 7 um), so the coupling ratio stays about the same. The gate bias moved to 0.603 vref to centre the result.
In the sine decks, with the gate bias at 0.59 vref on the way, the set swing spanned 0.838 V
(ss 125 °C) to 0.890 V (ff −40 °C), against 0.816-0.901 V before. The runs give:

| run | before, 7a18989 | attempt 2, b93e3ed |
|---|---|---|
| ff −40 °C, nominal sweep | 0.8122-0.8804 V | 0.7774-0.8490 V |
| ff −40 °C, f_low and least overlap | 3.8742 GHz, 77.8 % | 3.8689 GHz, 77.9 % |
| ff −40 °C, ten samples, greatest swing | 0.8302-0.9405 V, sigma 30 mV | 0.8183-0.9082 V, sigma 27 mV |
| ss −40 °C, nominal sweep | 0.7824-0.8136 V | 0.7496-0.7806 V |
| ss −40 °C, tail margin, f_high, least overlap | 0.1327 V, 4.1315 GHz, 73.1 % | 0.1422 V, 4.1252 GHz, 73.0 % |
| ss 125 °C, nominal sweep | 0.7428-0.8018 V | 0.7368-0.7936 V |
| least of `swing_mismatch_low`, greatest of `swing_mismatch_high` | 0.7023 V (ss 125 °C), 0.9405 V (c355963) | 0.7136 V (ss 125 °C, sample 3), 0.9082 V (ff −40 °C, sample 2) |
| free-running deck, ff −40 °C, code 0, 0.35 V | 0.8804 V | 0.8484 V |

The rows' run was `signoff run signoff/pll.toml --only spec --items 'swing_mismatch_*'`, and
every run of attempt 2 was on b93e3ed. `osc_stress` gives a start-up peak of 1.036 V at 10.7 ns at ff −40 °C (code 0, 1.035 V at
10.7 ns at d8fd25f) and 0.775 V without overshoot at ss −40 °C, with no terminal voltage over
the rating. `osc_aac` (code 13, 0.85 V) recovers from a wake in 207 ns at ss −40 °C (230 ns in
the entry on the start-up swing) and 99 ns at ff −40 °C, with a 76° loop. The larger coupling MIMs load the tank a
little more, so f_high at ss −40 °C fell by 6 MHz. At ff 125 °C the samples' greatest swing
is 0.8824 V, 26 mV under ff −40 °C. These runs still drove vctrl from a source, as the bench
did before the entry above. With vctrl through the filter (commit 3c13925, the same circuit)
every swing reads higher: ff −40 °C gave 0.8499-0.8655 V nominal and a greatest swing of
0.9257 V in sample 2, still 5.7 mV over the row, and ss 125 °C gave 0.7834-0.8085 V nominal and
0.7565 V at the least, in sample 3. The devices and the replica's current were kept.

Attempt 3 (commit a8f63fd) moved the gate bias on to 0.621 vref, which lowers every swing by
about 35-40 mV and centres the two extremes in the window. ff −40 °C now reads 0.8124-0.8267 V
nominal and 0.8853 V in sample 2, and ss 125 °C reads 0.7493-0.7701 V nominal and 0.7230 V in sample 3 (`--samples 3` at
both corners, commit a8f63fd). The tail margin grows a little with the lower swing (0.5531 V
at the least in those ff samples). The fix was kept. Most of what is left of the sample spread
is vref's, which this entry did not change.

## Bias

**Start-up stopped at half current.** At ff and −40 °C the Banba core balanced with the pnp
devices off and iref settled at 10.3 uA, because the core also balances on its resistors
alone. The start-up detector now watches a copy of the core current instead of the Vbe node.

**High-current latch.** With the amplifier tail fed from the core, the DC solution at tt and
at ss −40 °C sat at 2.7 times the design current. The tail is now fed from a resistor that en
switches off.

**Amplifier pair in triode when cold at low supply.** At ss −40 °C and 1.71 V, vref was 5 %
low. The amplifier now senses the Vbe nodes 0.12 V higher through an extra resistor in each
branch.

**Off-switch leakage at ff 125 °C.** Leakage of 0.15 um off-switches on the output gate line,
through the 50 kOhm filter, pulled every output 3.5 % low. The switches now have L = 1 um.

**Slow vbv.** The vbv low-pass settled in 13 to 15 us. A follower and a one-shot after en that
shorts the filter resistor bring it to 1.2 to 3 us from en.

**Model bin error.** A pfet with W = 0.42 um and L = 20 um fails the model's parameter check at
ss. L = 8 um is used.

**vbv one-shot short off near the tap level.** With the vbv tap raised to 1.23 V, the nMOS that
shorts the low-pass during the one-shot stopped conducting about 0.2 V below the tap, and the
20 pF charged through the tap's own 120 kOhm in any case (2.6 us), so vbv took 8.9 us at tt to
settle within 1 % after en. Three trial changes on the schematic did not help: a pMOS beside
the short alone stayed limited by the tap, an unloaded follower of the tap on the capacitor left
its 40 mV offset, and a switched eight-times copy of the tap came out 3 % low and disturbed Icp
through vgo. The tap itself is now eight units into eight resistors in parallel (15 kOhm), with a
pMOS beside the short, and vbv settles in 1.3-1.8 us at tt and the crossings and 2.17 us at ss.

**vbv follower in triode when cold.** The follower's pMOS mirror load (pfet_01v8, L = 2 um)
needs 1.35 V of gate drive at ss −40 °C, so at 1.71 V the drain of the input device sat 34 mV
above the tail and vbv read 1.134 V against a tap of 1.217 V (operating point of the bias block
with 7.5 uA on vbv, schematic). That shifted the varactor's C-V curve about 0.08 V lower at
that corner alone. The loads are now pfet_01v8_lvt, and the same operating point gives vbv within
13-24 mV of its tap at every corner, also with vbv raised to 1.50 V for the third varactor group.
With that tap the `bias` bench reads vbv 1.466 V (tt), settling within 1 % in 1.79 µs after en at
tt, 2.23 µs at ss (2.17 µs before) and 1.13 µs at ff, and `bias_noise` reads 108 nV/√Hz on vbv
at 100 kHz (84.5 before). The tuning gain of vbv falls by about a third at the same time, and
the jitter estimate hardly moves (Loop model).

**Operating point only through gmin stepping, and a singular matrix at ss.** Newton starts every
deck from all nodes at zero, and from there it reached the bias core only by gmin stepping in
nearly every loop and oscillator deck of the whole CI run of commit c8688ad. In lock at ss it
met a singular matrix at the emitter of the pnp xq2b on the way, so the run was voided, although
gmin stepping then found the same point as the bias block alone (vref 0.880 V). The path depends
on the whole deck. A copy cut to 20 ps repeats the line when run with the project's ngspice
settings (hsa compatibility), Sparse 1.3 fails the direct solve without the line, and an ideal
en in place of the tie cell converges directly. The block's operating point is right, so the
block is unchanged. Every deck that holds the bias block now sets its core nodes (x, y, yq, xp,
yp, vgp, vgo, ad, ta, nb, det, st) with a .nodeset at values fitted to the block alone at tt 27
°C, ss 125 °C and ff −40 °C, with the Vbe side linear in temperature (`spice::bias_nodeset`).
Copies of the CI decks of lock, cycles, agree, tune, drift, swing and spur at ss, tt and ff, cut
to 20 ps, then print no singular line, and at ss and tt most of them converge without gmin
stepping. At ff every one still needs it, with or without the nodeset. `lock` at ss now runs
without the line (it still takes gmin stepping) and reads 1.391 ps, as before the KLU change.

**Tie cell ringing under trap stalled a swing sample.** In `swing` at tt −40 °C, mismatch sample
3, the output hi of the kit tie cell (conb_1), which enabled the bias block and fed the hold and
rst inverters, swung between −4.7 and 7.3 V at every time step from 18 ns on. The cell's 5 Ohm
poly resistor with only gates on it has a time constant far below the 5 ps step, and trap does
not damp such a node. The bias block's enb rose to 0.32 V and st to 0.45 V on the negative
swings, vref fell from 0.836 V at the operating point to 0.792 V at 528 ns, and right after the
resume at 528.04 ns the step fell to about 1 fs, where ngspice stalled (replay of the CI run's
session commands, schematic). In the first 60 ns of that sample, 2 fF on enb and st left hi
swinging as before, 5 fF on en cut it to −0.8 to 4.4 V, a 10 kOhm resistor into en kept the bias
block quiet while hi rang on, and 20 fF on hi stalled the run before 60 ns. The bias block is
not the source of the ringing, so it is unchanged. The swing bench now takes hi from a kit
inverter placed last in the deck, and the tie cell stays in its place so that mismatch is still
drawn in the same order. The same 60 ns then hold hi within 0.4 mV of 1.8 V and vref at 0.8362
V. `swing` at tt −40 °C with 3 samples then runs sample 3 to its end in 240 s, with a swing of
0.7653-0.7969 V (0.7653-0.8884 V over the 3 samples, nominal 0.7966-0.8767 V).

**Tie cell in the other bench decks.** The decks that still enable from the tie cell were
probed at tt −40 °C (schematic, one `signoff sim` run each at commit 7387f12 with hi and lo
saved), and none rang:

| Deck | hi | lo |
|---|---|---|
| tune, oscillator sweep (22 runs) | 1.79997-1.80003 V | −38.5 to +54.8 µV |
| spur, oscillator deck | 1.79999-1.80001 V | −61.8 to +69.8 µV |
| spur, lock deck, nominal and samples 1-3 | 1.79989-1.80007 V | −0.3 to +0.6 µV |
| osc_stress | 1.79999-1.80001 V | −38.6 to +53.5 µV |
| osc_step at 0.85 V, with its pre-runs | 1.79997-1.80003 V | −39.9 to +68.3 µV |
| cycles, whole loop | 1.79857-1.80174 V | −1.04 to +1.15 mV |
| lock | 1.79986-1.80013 V | −4.1 to +3.3 µV |

The cycles extremes fall in the first 52 ps, as the run leaves its initial state. The spur DC
deck solves operating points only and the plain `.sp` block decks were not probed.

We then drove hi and lo from kit inverters placed last in every one of these decks, as in
swing. At tt the reruns matched (tune identical, lock 0.503 ps, agree 11.76 %, spur −86.78
against −86.77 dBc, agree at ss 11.11 against 11.37 %). At ff −40 °C, however, the free-running
loop deck of agree then failed source stepping as well as gmin stepping, and ngspice's
fallback transient operating point started vctrl at 0.221 V in place of its .ic of 0.832 V.
Two copies of that deck cut to 20 ps, differing only in the two inverters, repeat both starts.
From the wrong start the bench put lock at 0.985 V against 0.794 V, and its transistor loop had
not settled when the run reached its 60 minutes. Because no deck rang and the inverters cost
the loop deck its operating point at ff, the decks keep the tie cell. The free runs now check
that vctrl starts at the value they set.

## Clock path

**Buffer starved at vcm = 0.9 V.** The tail sat at 0.07 V and the buffer ran on 1 mA. The input
common mode is now 1.26 V with a 24 um input pair.

**First divider stuck balanced.** A 0.39 V clock never fully steered the 6 um clock pair and the
hold pair's loop gain was below one, so the second divider free-ran at 5.5 GHz. The clock and
hold pairs are now 12 um with a larger load.

**Release glitch at ff 125 °C, 1.71 V.** The first divider's swing was only 0.28 V and the second
divider free-ran for 3 ns after release. The load went from 554 to 692 Ohm, giving 0.46 V.

**TSPC stage toggling on release.** With its clock resting high in reset, the precharged node
floated. Reset now also holds that node high.

**Slow restart.** The larger reset load slowed the dfrtp_1 to 455 ps, so restart uses a
dfrtp_4.

**cml2cmos duty and clk_buf edges.** The duty was 52.7 % and the spine rise 111 ps at tt. The
first inverter's pMOS went from 2 to 3 um and the last spine stage was doubled.

## Phase detector and pump

**mult= does nothing to the kit's FET, MIM and res_high_po values.** It only scales their
mismatch, so a tenfold mirror gave 20 uA. Every multiple is now a repeated instance, and C1 is
20 equal plates.

**Reset pulse too long.** Waiting for the flip-flops' own reset-to-Q gave 315 ps at ss. The
outputs are now cut by a separate fast path, with the flip-flop reset only as a hold input.

**Output skew from unequal loads and a slow complement.** Unequal switch loads gave 24 ps of
skew, and a slow upb left −15 to −21 fC a cycle. Switch widths are now equal and the outputs
are split by an inverter and a half-width transmission gate before equal drivers.

**Body effect on the UP switches.** With their wells on vdd the UP source fell into triode at
vcp = 1.35 V. The wells now sit on the switches' own source node.

**Dump follower offset and replica saturation.** At ss −40 °C the dump node sat 72 mV below vcp
and the replica amplifier saturated at 1.35 V (2.9 % mismatch). Wider loads and three
amplifiers in parallel fixed both. The offset at ss −40 °C and vcp = 1.35 V is still 19.8 ps,
against an 8 ps budget (listed in signoff/pending).

**Preset switch nearly off when cold at low supply.** At ss −40 °C and 1.71 V both 20 um devices
of the preset's transmission gate had about 0.85 V of gate drive with their source at vmid, and
the pair read 2.1 kOhm. A preset from 0.35 V took 1.24 us against the 256 ns preset phase of a
band step. The nMOS is now lvt (323 Ohm and 8.5 ns there), and the pMOS is 32 um wide to balance
the larger turn-off charge.

**vmid follower too weak for the preset.** With vmid from the bias block's follower (20 uA tail),
a preset from 0.35 V took 2.3-3.0 us at the crossings, and vctrl was still 0.16-0.21 V off after
256 ns, because C1 draws more current through R1 than the follower can source, and a 5T follower's
error grows with its load as I/gm. The preset block now has its own two-stage buffer that senses
vctrl and is sized to source and sink well over 100 uA. Without mismatch, vctrl is within 0.5 mV
of vmid from 224 ns after en to the end of the band count, from either window end, at tt, ss,
ff and the crossings.

**Preset buffer out of headroom at ss 125 C.** The first buffer had 4/1 pMOS loads and a 32/1
output device for 160 uA, and at ss 125 C and 1.71 V the output gate sat at 0.39 V with the
first stage in triode, so vctrl was 4-8 mV off during the count. A 1 pF delay on the sink's
bias also stretched the bias ramp to about 100 ns. Doubling the pMOS widths, a 20 uA bias and
the sink's gate straight on the bias brought the error under 1 mV.

**Preset buffer offset and turn-off charge.** With a 6/1 lvt input pair, mismatch samples at tt
put vctrl up to 8.4 mV from vmid (16 copies). A 12/2 pair brought that to 4.0 mV, but the charge
its gate gives back at turn-off stepped vctrl by +3.3 to +4.2 mV, against −4.2 to −4.7 mV from
the switch alone. An 8/1.5 pair with 16/2 loads sits between the two. It gives 2.5 mV rms
(20 copies, 5.8 mV at most), and the two charges nearly cancel (−2.5 to +2.2 mV at every point).

**Pump, large duty.** The `pump_duty` bench holds UP and then DN on for 2, 4 and 7 ns of each 8
ns period for 1.04 us, with a bench sink drawing the nominal average current from vcp. A case
passes when the mean current of the last 64 periods is within 10 % of the gain at vcp 0.85 V,
the period currents stay within 5 % peak to peak, and vcp stays inside 0.35-1.35 V. With the 4
pF replica capacitor every case failed at ss −40 °C (commit bd83125, schematic). The period
currents swung 36 %, 20 % and 11 % peak to peak at UP 2, 4 and 7 ns, and at UP 4 and 7 ns the
mean fell 49 % and 26 % short while vcp was driven to −0.66 V. We take this for the instability
that the architecture's cp row describes: the matching loop puts about −10·D·C_rep on vcp, which
at 4 pF is far above vcp's own 1.4 pF.

With 0.1 pF on vrep and three wide dump followers (commit 11582e9) no case limit-cycles any
more, but UP duty still delivers too little and vcp drains out of the window. Each figure below
is the mean error against the gain, from `signoff sim signoff/pll.toml pump_duty` at the corner
and temperature (schematic), with the lowest vcp where it left the window.

| corner | UP 2 ns | UP 4 ns | UP 7 ns | DN 2, 4, 7 ns | worst peak to peak |
|---|---|---|---|---|---|
| ss −40 °C | −8.6 % | −8.0 % | −10.2 %, vcp 0.05 V | −3.8, −4.9, −5.4 % | 4.3 % |
| ss 125 °C | −10.0 % | −8.5 %, vcp 0.34 V | −6.3 %, vcp 0.30 V | −5.3, −4.9, −4.3 % | 1.5 % |
| ff −40 °C | −17.4 % | −14.6 % | −7.8 %, vcp 0.25 V | −6.1, −5.4, −3.4 % | 3.9 % |
| ff 125 °C | −15.3 % | −11.4 % | −6.9 %, vcp 0.27 V | −4.8, −3.4, −1.2 % | 2.1 % |

Attempt 1, 1 pF on iref. A copy of the UP 2 ns deck at ff −40 °C with the steering currents
probed gave 52.1 uA against 52.0 uA nominal with vcp held at 0.85 V, and 44 uA with the filter
on vcp. With the filter, vbp rose by 15 mV during each UP pulse and the current into vcp fell to
about 130 uA in the pulse, while the UP source still matched DN on average (195.6 uA). iref,
which the DN drains and the followers' tails couple to, rippled by 20 mV at the pulse rate, and
it reaches vbp through the UP master's fixed sink and the replica DN. 1 pF on iref halved that
ripple. In 300 ns runs of the same copy, 2 pF more on pb, 2 pF from vbp to vdd, a 4 pF low-pass
capacitor on vflt or one matching amplifier in place of three each moved UP 2 ns by 1-4 % of the
nominal. None was kept, since a vbp capacitor also slows a matching loop that already overshoots
(below) and one amplifier left vrep 71 mV under vflt (27 mV with three) at UP 7 ns at ss −40 °C.
Holding vbp at its mean with a source gave 51.3 uA (−1.3 %). Commit 11986e5 gives:

| corner | UP 2 ns | UP 4 ns | UP 7 ns | DN 2, 4, 7 ns | worst peak to peak |
|---|---|---|---|---|---|
| ss −40 °C | −6.8 % | −7.0 % | −8.8 %, vcp 0.17 V | −2.9, −3.8, −4.3 % | 2.4 % |
| ss 125 °C | −7.6 % | −6.6 % | −5.7 %, vcp 0.34 V | −4.8, −4.3, −3.7 % | 1.4 % |
| ff −40 °C | −10.2 % | −11.4 %, vcp 0.28 V | −4.6 % | −4.9, −4.3, −2.5 % | 2.6 % |
| ff 125 °C | −12.5 % | −10.0 %, vcp 0.26 V | −6.8 %, vcp 0.28 V | −3.6, −2.8, −1.0 % | 2.1 % |

Two causes remain. At ff, vbp still ripples by 11-14 mV with the pulse, which leaves UP 2 and 4
ns 10-12.5 % short. At UP 7 ns the steady UP current at ss −40 °C with vcp held at 0.85 V is 195
uA (copy of the deck at commit 11582e9, and 195.4 uA from the `cp` bench), 6 % under the 207.8
uA that the bench takes as nominal. That gain comes from pulses 1 ns longer and carries the
switching edges, and the DN side shows the same 6 % (196.7 against 208.2 uA). At UP 7 ns the
dump also sits 0.24-0.3 V under vcp at ss −40 °C. We estimate that the followers' tails run
short of headroom there at 1.71 V. With the sink fixed at the nominal current, the shortfall
drains vcp out of the window within the run.

Attempt 2, 8 pF from vbp to vdd (commit 7a9965f). In the copy of the deck, a choke that kept the
matching amplifiers' current steady over a period left 4-6 mV of ripple on vbp, so the ripple
comes in at vbp itself. 2 pF and 4 pF from vbp to vdd made the matching loop overshoot a 0.1 V
step on vcp by 152 and 137 mV at ff 125 °C (`pump_step`), against 58 mV with none. With 8 pF,
which we take to make vbp the loop's dominant pole, the overshoot is 7.4 mV up and 13.6 mV down
at ff 125 °C, and the step takes 427 ns to 90 % at ss −40 °C. The duty bench gives:

| corner | UP 2 ns | UP 4 ns | UP 7 ns | DN 2, 4, 7 ns | worst peak to peak |
|---|---|---|---|---|---|
| ss −40 °C | −5.5 % | −6.5 % | −8.8 %, vcp 0.17 V | −2.9, −3.8, −4.3 % | 2.3 % |
| ss 125 °C | −5.7 % | −5.0 % | −5.8 %, vcp 0.34 V | −4.9, −4.3, −3.7 % | 1.5 % |
| ff −40 °C | −3.4 % | −2.9 % | −2.3 % | −4.3, −4.0, −2.4 % | 1.4 % |
| ff 125 °C | −7.5 % | −6.2 % | −5.7 % | −3.2, −2.0, −0.8 % | 1.9 % |

Every ff case passes, but the slower matching loop brings more of the pump's charge late. The
model bench at ff 125 °C fits 164.3 uA at once and 41.4 uA through 171.3 ns of 237.9 uA, against
160.5 uA and 12.6 uA through 163.1 ns without the capacitor, and the least crossover falls from
1.160 to 1.082 MHz (band 30), under the 1.15 MHz that the design review aims at. At ss the least
margin and crossover barely move (65.4° and 1.410 MHz at −40 °C, 66.5° and 1.452 MHz at 125 °C).
The capacitor was taken out again, so the pump stands as in commit 11986e5, and the gap is
listed in `signoff/pending` (pump_duty). For UP 7 ns at ss, six wide followers in place of three
were tried in a 300 ns copy of the deck at ss −40 °C. They brought the dump from 0.24 to 0.14 V
under vcp but moved the current by 0.2 %, so the dump is not what holds UP 7 ns back, and no
third attempt was made on it.

The smaller replica capacitor moves other figures too. The matching loop now overshoots a 0.1 V
step on vcp by 57.6 mV at ff 125 °C, against none with 4 pF (`pump_step`, commit 11986e5 and
bd83125). The wide followers raise the pump's supply current from 308 to 455 uA at ss −40 °C and
from 382 to 692 uA at ff 125 °C, and the disabled leakage at ff 125 °C from 483 to 785 pA at vcp
0.35 V, under the 1 nA of the architecture's cp row (`cp`, same commits). At commit 11582e9 the
model bench stopped at ff 125 °C, because its lag fit gave a negative slow part (207 uA at once,
−54 uA through the lag). At commit 11986e5 the model bench fits the pump's slow part at 392.5 ns
at ss, the top of its fit's 400 ns grid, so the fit no longer resolves it there. Its least phase
margin is 65.5° at ss −40 °C, 66.5° at ss 125 °C and 69.2° at ff 125 °C, with the least
crossover 1.160 MHz at ff 125 °C (`model`, model fitted to schematic blocks).

**Pump gain lost in the short pulses of lock.** In lock the pump gave far less charge per
period for a change of phase than its steady current. We measured it with a hand deck that is
not a committed bench: detector, pump, filter, bias block, preset (off), the extracted varactor
on vctrl, lockwin and vwin wired as in the top, ref through 50 Ohm with 50 ps edges and fb from
a kit inverter. fb was held 8 periods at each skew (the zero-charge point, then ±0.2 and ±0.4 ns
round it), and the gain is the slope of the mean charge of the last 3 periods of each skew
(schematic with the extracted varactor and kit cells, ngspice through the corner's `signoff
sim` init, commit 0b531ee). The pump's own current for comparison comes from a DC run of the
same pump and bias block with the switches held and vcp on a source. It is 164.5 uA at ss 125
°C and 237.2 uA at ff −40 °C (vcp 0.85 V), not 200 uA, because the bias block makes Icp track
the resistor corner.

A copy of the pump with zero-volt probes in each branch on vcp split the charge at ss 125 °C,
vcp 0.85 V. The switches themselves gave 174 uA of gain, against 189 uA with vcp on a source.
The matching amplifier's low-pass (55 kOhm, 2 pF) took 5-6 fC a period from vcp for the whole
hold after each step, which cost about 27 uA. The dump followers' input gates took about 6 uA.
On vbp, iref and pb the ripple was 3-5 mV, 1-2 mV and about 1 mV, too little to matter at this
corner. Charge alternated by ±2.3 fC from one period to the next. That comes from the vwin
comparators, clocked at 62.5 MHz, kicking vctrl, and it went away with vwin taken out.

Attempt 1 fed the low-pass from the dump node. The gain rose to 168.6 uA, but in the `cp` bench
at ss −40 °C the UP current fell 10.7 % under DN at vcp 0.35 V. With UP held on, the followers
can't hold the dump, which sags to 0.20 V, and the replica was matched there.

Attempt 2, kept, feeds the low-pass from its own small follower of vcp (one more cp_ota). The
table gives the gain in lock as the ±0.2 and ±0.4 ns slopes against the pump's own current
(hand deck as above, schematic, commit 82b40d1, before at commit 0b531ee). Points left blank
were not run.

| corner | vcp | pump current | before | after |
|---|---|---|---|---|
| ss 125 °C | 0.35 V | 151.8 uA | | 143.1, 131.0 uA |
| ss 125 °C | 0.85 V | 164.5 uA | 138.4, 130.1 uA | 168.6, 157.7 uA |
| ss 125 °C | 1.35 V | 165.1 uA | 122.6, 114.4 uA | 151.3, 139.6 uA |
| ss −40 °C | 0.35 V | 168.9 uA | | 163.6, 154.0 uA |
| ss −40 °C | 0.85 V | 178.1 uA | | 184.4, 175.1 uA |
| ss −40 °C | 1.35 V | 177.9 uA | | 150.1, 142.9 uA |
| ff −40 °C | 0.35 V | 222.2 uA | | 196.2, 184.7 uA |
| ff −40 °C | 0.85 V | 237.2 uA | 193.5, 183.1 uA | 232.7, 220.4 uA |
| ff −40 °C | 1.35 V | 239.8 uA | | 222.0, 217.7 uA |
| ff 125 °C | 0.35 V | 196.9 uA | | 170.8, 158.1 uA |
| ff 125 °C | 0.85 V | 216.7 uA | | 205.2, 204.9 uA |
| ff 125 °C | 1.35 V | 219.6 uA | | 210.5, 200.4 uA |
| tt −40 °C | 0.85 V | 203.0 uA | | 204.4, 195.7 uA |
| tt 125 °C | 0.85 V | 186.5 uA | | 188.8, 178.0 uA |
| tt 125 °C | 1.35 V | 188.0 uA | | 177.5, 168.3 uA |

The `cp` bench moves the UP/DN mismatch by at most 0.34 points (worst 1.57 % at ss −40 °C, 1.35
V), leaves the leakage and the UP source's headroom as they were, and adds 6-17 uA of supply
current. `pump_step` gives 57.5 and 38.6 mV of overshoot at ff 125 °C against 57.6 and 39.6 mV.
The replica now settles 4.8 mV lower after the step at ss −40 °C (0.9350 against 0.9398 V), so
the bench's 90 % crossing at 0.94 V is never reached there and that figure fails. At ff −40 °C
and ss 125 °C the 90 % times grow from 276 to 429 ns and from 411 to 550 ns for the same
reason.

The `spur` bench at ss and ff, −40 and 125 °C (schematic, commits 0b531ee and 82b40d1) reads a
worst spur of −74.88 dBc at ff 125 °C against −76.54 dBc at ff −40 °C before, and −71.39 against
−71.70 dBc over the mismatch samples. Its static offsets move by at most 1.6 ps (ff −40 °C, 0.85
V, 10.18 against 8.54 ps), and at ss −40 °C they stay at 14.3-27.6 ps.

At 0.85 V every point now lies within 10 % of the pump's current. At the window's ends it
does not. At 1.35 V, vcp rises about 0.11 V within a long UP pulse, xu follows it from 1.42 to
1.52 V, and the UP source leaves saturation (its current falls from 155 to 121 uA within the
pulse at ss 125 °C), so the slopes fall 8-20 % short at ss. At 0.35 V they fall 6-20 % short at
ss 125 °C and at ff. We expect the DN sink to meet the same limit as vcp falls within a DN pulse,
but we did not probe it. The hand deck's zero-charge point sits 28-31 ps early on fb at ss 125
°C, 0.85 V, before and after, so the static offset is untouched.

Attempt 3 lowered R3 from 1 kOhm to 300 Ohm (two 600 Ohm pieces in parallel), so C3 and the
varactors take a pulse's charge while the pulse lasts. We first probed the DN side at 0.35 V
(ff 125 °C, hand deck at commit 664e46e). In the −0.4 ns hold, vcp fell from 0.273 to 0.171 V
within the 630 ps DN pulse, xd followed it from 0.265 to 0.159 V, and the DN current never
passed 100 uA. The hold also moves vcp's period mean, because the mean pump current flows
through R1. By the hold's last period the mean sat at 0.245 V, where the held DN current is
172.0 uA against 195.7 uA at 0.35 V (DC operating point of the pump and bias block with the
switches held, schematic, commit 664e46e). The UP side at 1.35 V is the mirror image. At ss 125
°C the +0.4 ns hold put vcp's mean at 1.45-1.47 V, where the held UP current is 162.9 uA at
1.45 V and 156.8 uA at 1.5 V (same DC run).

Two changes were tried at the two worst points (hand deck, schematic, on commit 664e46e with
only the change applied). The wide trial doubled the width of every source, sink and mirror
unit (UP units, master and replica 32/0.5, DN units, reference, fixed sink, replica DN and the
pb mirror 4/1) and of the OTA tails, so every ratio and tail current stayed as it was.

| change | ss 125 °C, 1.35 V | ff 125 °C, 0.35 V |
|---|---|---|
| none | 151.3, 139.6 uA | 170.8, 158.1 uA |
| R3 300 Ohm | 159.6, 146.2 uA | 180.5, 166.4 uA |
| wide units | 142.3, 134.0 uA | 184.2, 169.3 uA |

The wide units raise the held current at 0.35 V (207.0 against 196.9 uA at ff 125 °C, same DC
run on the wide pump) but lose gain at 1.35 V, so R3 was kept. Within the +0.4 ns UP pulse at
ss 125 °C it cut vcp's rise from 0.089 to 0.064 V, and the UP current reached 105-120 uA
against 80-97 uA.

The table gives the gain in lock for R3 at 300 Ohm at every corner end (hand deck, schematic,
commit 437a773, the 1.35 V point at ss 125 °C and the 0.35 V point at ff 125 °C from the trial
above with the same netlist). The percentages compare each slope with the pump's held current
at the same vcp. Blank cells were not run for attempt 2.

| corner | vcp | pump current | attempt 2 (±0.2, ±0.4 ns) | attempt 3 (±0.2, ±0.4 ns) |
|---|---|---|---|---|
| tt −40 °C | 0.35 V | 191.0 uA |  | 184.0, 173.7 uA (−3.7, −9.0 %) |
| tt −40 °C | 0.85 V | 203.0 uA | 204.4, 195.7 uA (+0.7, −3.6 %) | 208.8, 200.2 uA (+2.9, −1.4 %) |
| tt −40 °C | 1.35 V | 204.1 uA |  | 192.9, 185.4 uA (−5.5, −9.2 %) |
| tt 125 °C | 0.35 V | 171.0 uA |  | 159.5, 146.9 uA (−6.7, −14.1 %) |
| tt 125 °C | 0.85 V | 186.5 uA | 188.8, 178.0 uA (+1.2, −4.6 %) | 194.7, 183.3 uA (+4.4, −1.7 %) |
| tt 125 °C | 1.35 V | 188.0 uA | 177.5, 168.3 uA (−5.6, −10.5 %) | 185.7, 175.0 uA (−1.2, −6.9 %) |
| ss −40 °C | 0.35 V | 168.9 uA | 163.6, 154.0 uA (−3.1, −8.8 %) | 168.3, 159.1 uA (−0.3, −5.8 %) |
| ss −40 °C | 0.85 V | 178.1 uA | 184.4, 175.1 uA (+3.5, −1.7 %) | 187.8, 178.7 uA (+5.4, +0.4 %) |
| ss −40 °C | 1.35 V | 177.9 uA | 150.1, 142.9 uA (−15.6, −19.7 %) | 156.2, 147.7 uA (−12.2, −17.0 %) |
| ss 125 °C | 0.35 V | 151.8 uA | 143.1, 131.0 uA (−5.7, −13.7 %) | 148.7, 136.4 uA (−2.1, −10.1 %) |
| ss 125 °C | 0.85 V | 164.5 uA | 168.6, 157.7 uA (+2.5, −4.1 %) | 173.8, 162.4 uA (+5.7, −1.3 %) |
| ss 125 °C | 1.35 V | 165.1 uA | 151.3, 139.6 uA (−8.4, −15.4 %) | 159.6, 146.2 uA (−3.3, −11.4 %) |
| ff −40 °C | 0.35 V | 222.2 uA | 196.2, 184.7 uA (−11.7, −16.9 %) | 207.6, 195.4 uA (−6.6, −12.1 %) |
| ff −40 °C | 0.85 V | 237.2 uA | 232.7, 220.4 uA (−1.9, −7.1 %) | 238.1, 226.2 uA (+0.4, −4.7 %) |
| ff −40 °C | 1.35 V | 239.8 uA | 222.0, 217.7 uA (−7.4, −9.2 %) | 230.2, 223.3 uA (−4.0, −6.9 %) |
| ff 125 °C | 0.35 V | 196.9 uA | 170.8, 158.1 uA (−13.3, −19.7 %) | 180.5, 166.4 uA (−8.3, −15.5 %) |
| ff 125 °C | 0.85 V | 216.7 uA | 205.2, 204.9 uA (−5.3, −5.4 %) | 213.0, 214.9 uA (−1.7, −0.8 %) |
| ff 125 °C | 1.35 V | 219.6 uA | 210.5, 200.4 uA (−4.1, −8.7 %) | 218.8, 207.3 uA (−0.4, −5.6 %) |

Every slope rose, by 1.9-5.1 points, but the fault is not closed. The ±0.2 ns slope stays 12.2
% short at ss −40 °C, 1.35 V, and the ±0.4 ns slopes stay 10.1-17.0 % short at six of the
twelve points at the window's ends. At 0.85 V the ±0.2 ns slope now lies up to 5.7 % above the
held current (ss 125 °C). What is left comes from the hold itself. A ±0.4 ns hold carries vcp's
mean 0.1-0.13 V beyond the window's end through R1, and there the source or sink has less
headroom in DC already, as listed above. No further change was tried.

The budget command with R3 at 300 Ohm and 1 kOhm (`python3 model/budget.py --kvco 100e6 200e6
--icp 165e-6 --r1 15.6e3 --c1 60e-12 --c2 0.05e-12 --r3 300 --c3 0.1e-12 --cvar 0.6e-12
--spread 0 --fixed-icp`, model) gives a least margin of 72.07° against 71.66°. The `spur` bench
at ss and ff, −40 and 125 °C (`signoff sim signoff/pll.toml spur --corner ss,ff --at
temp=-40,125 -j 4`, schematic, commit 437a773) reads a worst spur of −74.07 dBc at ff 125 °C
against −74.88 dBc at commit 82b40d1, and −71.26 against −71.39 dBc over the mismatch samples.
Its static offsets moved by at most 1.5 ps (ss −40 °C, 0.35 V, 13.55 against 14.99 ps). The
`cp` and `pump_step` benches hold no filter, so they were not rerun, and neither were the loop
benches (lock, cycles, agree, offset, noise_lpf, pump_lpf, pump_loop, pump_preset, pump_duty).

**Static offset followed the reference edge.** The model bench's pump-in-lock deck
(`characterise::pump_lock_deck`, ss 125 °C, vcp 0.85 V, schematic, commit b8805ce) read a
static offset of −56.7 ps with ref_clk from a 50 Ohm source with 50 ps edges and +19.2 ps with
ref_clk from a kit inverter (sky130_fd_sc_hd__inv_2), as fb is driven. The loads on ref_clk and
fb are the same in both (one detector flip-flop, the two clocks of a replica detector, the
lock window's nand2, a clkbuf_2 and 10 fF), so the cause is the edge itself. With the internal
nodes saved in copies of the two decks, ref_clk rose in 40 ps (10-90 %) from the source and in
196 ps from the inverter, and the flip-flop's clock inverter (dfrtp_1, CLK to its inner clock)
took 71 ps from the fast edge and 121 ps from the slow one. The rest of the flip-flop and the
output drivers took the same time for both. The reset pulse was 212 ps in both decks.

The deck's own reading adds to that, because it fits a line to each side's points and the pump's
gain in lock falls for long pulses (122 uA from the UP points 160-360 ps late against 135 uA
from 20-220 ps). We therefore also ran the same deck with fb in 30 ps steps around zero and
took the zero of the charge between the two points either side of it ("fine" below). At commit
b8805ce this gave −47.4 ps with the 50 Ohm source and +9.8 ps with the inverter.

Attempt 1, equal buffers inside pfd (commit 016eb75). A buffer ahead of each flip-flop does not
remove the effect by itself, since its own first stage also delays a slow edge. In a hand
bench of ideal ramps into each candidate and a dfrtp_1, at tt, ss and ff and at −40 and
125 °C, a 250 ps ramp came out 38-69 ps later than a 40 ps one on the bare flip-flop, 13-39 ps
later with buf_1 (200 ps ramp) and between 11 ps earlier and 15 ps later with the chosen
buffer, which is an inverter of 3 um nMOS and 0.84 um pMOS into a 0.42/0.84 um inverter. Its low trip point cancels most of the slow edge's lag. ref and fb pass through
identical copies inside pfd, so the lock window's replicas have them too. Hand runs of the
pump-in-lock deck at vcp 0.85 V through ngspice with the sign-off init give the figures below
(commit 016eb75 unless named, schematic, with the extracted kit cells that the deck takes).

| corner | fitted, 50 Ohm | fitted, inverter | fine, 50 Ohm | fine, inverter | reset pulse |
|---|---|---|---|---|---|
| ss 125 °C, commit b8805ce | −56.7 ps | +19.2 ps | −47.4 ps | +9.8 ps | 212 ps |
| ss 125 °C | −15.8 ps | +17.9 ps | −7.1 ps | +8.6 ps | 212 ps |
| ss −40 °C | −18.1 ps | +12.6 ps | −21.4 ps | +9.5 ps | 236 ps |
| tt 27 °C | −0.6 ps | +15.2 ps | +1.9 ps | +9.2 ps | 169 ps |
| tt −40 °C | +1.1 ps | +10.6 ps | | | 174 ps |
| tt 125 °C | +0.3 ps | +10.7 ps | | | 162 ps |
| ff −40 °C | +3.8 ps | +9.8 ps | +13.3 ps | +8.1 ps | 136 ps |
| ff 125 °C | +9.5 ps | +8.2 ps | +12.6 ps | +4.8 ps | 129 ps |

At ss 125 °C the fitted offsets read −11.4 and +23.2 ps at vcp 0.35 V and −19.3 and +9.4 ps
at 1.35 V. The fine zeros with the two drives now agree within 8 ps at tt and ff, where the 50 Ohm
edge comes out 5-8 ps late at ff, but not at ss, where it comes out 16 ps (125 °C) and 31 ps
(−40 °C) early. Resizing the first stage or moving it to lvt or hvt devices only moved the whole spread of
about 25 ps in the ramp bench between the ss −40 °C and ff 125 °C ends, so no second attempt was
made on the sizes. The fitted offsets with the inverter stay at 8-18 ps, against the 8 ps budget.

The model bench at ss 125 °C (`signoff sim signoff/pll.toml model --corner ss --at temp=125`,
model fitted to schematic blocks) gives:

| figure | commit b8805ce | commit 016eb75 |
|---|---|---|
| static offset at vcp 0.35, 0.85, 1.35 V | −52.1, −56.7, −59.0 ps | −11.4, −15.8, −19.3 ps |
| UP and DN gain in lock at 0.85 V | 121.0, 130.6 uA | 122.3, 130.0 uA |
| least and greatest crossover | 1.230, 1.751 MHz | 1.233, 1.756 MHz |
| least phase margin | 67.6° | 67.4° |
| model_phase_err_ps | 66.8 | 46.0 |
| cold_lock_us | not printed | not printed |

The held band still ends 45 ps off (66 ps before) and the cold start 87 ps off (89 ps
before), so neither settles within 20 ps and the bench prints no cold-lock time. The model
takes its zero-error charge from the UP line of the fit, which crosses zero at −33 ps at
0.85 V while the fine zero of the same deck is −7 ps, so most of what is left comes from the
pump's gain falling for long pulses rather than from the detector. The pump's ratio of gain in
lock to held current is 0.665 at both commits, against the 0.90 of pump_lock_gain.

The lock window rows hold at every corner end on this detector (`signoff run signoff/pll.toml
--only spec --items 'lockwin_*'`, commit 016eb75): no flag or sign errors, and the narrowest
sampling clock pulse is 3.065 ns (ss −40 °C) against 0.908 ns. The `pfd` bench at ss −40 °C
gives a reset pulse of 231-243 ps, with UP and DN within −2.4 to +1.7 ps of each other on
the rising edge and −9.4 to −2.4 ps on the falling edge. The other corners'
reset pulses come from the pump-in-lock runs above, where the reader also requires exactly one
UP and one DN pulse in every period.

**Pump's gain read at its own port.** The model bench's pump-in-lock deck (commit bb466ca)
integrated the current at the pump's port, one period at each skew with the skews alternating.
The pump carries 0.2-0.3 pF of its own on vcp (idle pump, AC at 20 MHz: 0.25 pF at ss 125 °C,
0.29 pF at ff −40 °C), which still held part of a period's charge at the period's end and gave
it back over the next periods with the next skew's sign. With the matching low-pass mended
(commit e9ccad6) the deck still read 123 and 131 uA at ss 125 °C, 0.85 V, against 164.5 uA held
and 168.6 uA from eight-period holds. Each period now adds that capacitance times vcp's change,
and C2 gets it. The deck then reads 154.6 and 155.1 uA there (`signoff sim signoff/pll.toml model`,
commit 3642f7f, schematic). The lines through the ±0.2 and ±0.4 ns points are bent by the long
pulses, so their zero crossings sat 26 ps from the balance point. The offset now comes from
±50 ps points across it (commit ce90cd7).

**Model's offset from a 50 Ohm reference.** With ref from a 50 Ohm source with 50 ps edges the
deck balanced 28-30 ps early on fb at ss −40 °C, and the model that took that offset locked its
held band 46 ps and its cold start 88 ps off, so cold_lock gave no figure there (CI run of
commit 95fa84e, stopped after its model runs). The loop benches drive ref and fb through equal
kit inverters, and so does the deck now: at ss −40 °C the model settles 3.6 ps off and the cold
lock takes 25.28 us (`signoff sim signoff/pll.toml model --corner ss --at temp=-40`, commit
0856d46, schematic).

## Loop model

**Time step too small at a reference edge.** The behavioural loop stopped at about 300 ns with a
40 ps step limit under trap. A 20 ps limit runs through.

**False static offset from a sharp pump switch.** A tanh-switched pump put each edge's charge
between two time points and left 5 to 25 ps of false offset. The behavioural pump's current now
follows the up/dn voltages linearly.

**Least crossover under 1 MHz at the top of the window when hot.** The varactor's C-V curve
moves about 0.25 V lower from −40 to 125 °C. At 125 °C the band that makes 4.0 GHz near the top
of the window therefore sits on the tail of the upper varactor group, with a local Kvco of 62
MHz/V (ss), 66 MHz/V (tt) and 70 MHz/V (ff). The steepest band, at ss −40 °C, has 186 MHz/V, so
the spread is 3.0:1 against a 3:1 bandwidth window. Icp·R1 is not the cause, because it stays
within 2.74-2.89 V at all six points (pump gain at vcp 0.85 V). With 200 µA and C2 = 1 pF the
`model` bench gave the figures below (model fitted to schematic blocks, one `signoff sim` run a
point).

| corner, temp | Kvco (MHz/V) | crossover (MHz) | margin (deg) |
|---|---|---|---|
| tt −40 °C | 132-174 | 1.63-2.20 | 58.1 |
| tt 125 °C | 66-149 | 0.92-1.92 | 60.2 |
| ss −40 °C | 149-186 | 1.89-2.31 | 54.7 |
| ss 125 °C | 62-185 | 0.86-2.18 | 55.9 |
| ff −40 °C | 105-166 | 1.29-2.11 | 60.0 |
| ff 125 °C | 70-136 | 0.99-1.76 | 59.8 |

We kept every band that makes 4.0 GHz in the figure and fitted the loop around the spread.
Crossover rises more slowly than Kvco where the loop gain falls faster than 1/f, so the 3.0:1
Kvco spread gives about 2.75:1 in crossover when the pole of C2, C3 and the varactors sits close
above the fastest band. Trial values on the six fitted tables (model/budget.py) led to R1 of
15.8 kOhm and C2 of 0.2 pF. The larger R1 lifts the slow bands, and the smaller C2 keeps the
pole near 7 MHz (tt), so the fast bands keep their margin. The pump stays at 200 µA and C1 at 40
pF, so the preset and start-up timing hardly change. The same `model` runs after the change give
these figures.

| corner, temp | crossover (MHz) | margin (deg) |
|---|---|---|
| tt −40 °C | 2.00-2.71 | 60.7 |
| tt 125 °C | 1.11-2.38 | 63.6 |
| ss −40 °C | 2.34-2.87 | 57.2 |
| ss 125 °C | 1.05-2.72 | 59.2 |
| ff −40 °C | 1.56-2.58 | 63.3 |
| ff 125 °C | 1.19-2.16 | 65.5 |

Rows loop_bw_low, loop_bw_high and phase_margin are met at every point, and the jitter estimate
at ss 125 °C is 0.980 ps (0.979 ps before). The `spur` bench reads −78.4 dBc at ss −40 °C and
−80.4 to −83.8 dBc at the other five points (schematic). The crossover window keeps only about 5
% at each end (1.049 MHz at ss 125 °C and 2.866 MHz at ss −40 °C), because the spread still
comes from the oscillator. A flatter Kvco at the top of the window when hot would widen it, for
example a third varactor group whose transition lies above the upper group's.

The first attempt raised the pump to 240 µA (twelve units a side) with C2 at 0.3 pF. It gave
1.04-2.87 MHz and at least 58.5 deg at the same six points and a jitter estimate of 0.976 ps,
but the pump's charge at zero phase error grew from −1.1 to −1.8 fC (ss −40 °C, vcp 0.85 V). The
static offset of the `spur` bench at ss −40 °C, which has an 8 ps budget, shows the cost of each
attempt, with the original values in the first row (schematic).

| pump, R1, C2 | offset at 0.35 V | at 0.85 V | at 1.35 V | spur |
|---|---|---|---|---|
| 200 µA, 13 kOhm, 1 pF | 13.3 ps | 13.6 ps | 22.4 ps | −84.2 dBc |
| 240 µA, 13 kOhm, 0.3 pF | 17.9 ps | 15.8 ps | 24.9 ps | −78.6 dBc |
| 200 µA, 15.8 kOhm, 0.2 pF | 16.3 ps | 14.4 ps | 22.6 ps | −78.4 dBc |

The filter change costs less offset and leaves the pump alone, so it was kept.

A further attempt, not kept, put the upper varactor group on pfet_01v8_hvt devices, which moves
its C-V transition about 0.08 V higher. It was run as the `model` bench's tuning deck alone at
the six points. The tuning slope at 4.0 GHz, taken over each 125 mV step of the sweep, then
spans 69-177 MHz/V instead of 59-187 MHz/V across the six points, and with the present filter
the crossover spans 1.05-2.67 MHz. The least crossover only moves to ff 125 °C (band 29 at 1.32
V, 62 MHz/V), because at ff 125 °C the C-V curve is too narrow for the window at both ends (94
MHz/V at the bottom, 69 MHz/V at the top). That half percent at the low end did not justify new
tune, drift and swing runs. An lvt upper group moves the transition the other way (42 MHz/V at
1.12 V, ss 125 °C).

**Model oscillator 5.8 MHz fast without the top's wire loads.** The agree bench's band fit ran
the oscillator without the 8 fF tank and 5 fF vtail wire loads that the top and the loop
benches' sweep carry. At the sweep's 0.849 V for 4.0 GHz it gave 4.0056 GHz at tt, so the model
started a step with a frequency error of its own. With the loads the fit gives 3.9999 GHz. The
model bench's tuning run still has the same gap.

**Agree step taken before the pump woke.** With the pump enabled 3 ns before the 1 ns step, as
in the cycles bench, the pump's mirrors and matching loop delivered almost nothing for the first
two reference cycles, and vctrl still carried a 17 mV dip from the varactors' start-up. At tt
the transistors peaked at 216 ns with 26.6 % overshoot and settled in 416 ns, against 248 ns,
9.0 % and 120 ns in the model (71 % apart). The pump is now enabled at 10.5 ns, the step comes
at 58 ns, and the model starts from the transistors' C1 voltage rather than from vctrl.

**Overshoot 24 % on transistors against 13 % in the model.** With the pump awake, the model
follows the transistors within 35 ps while the error falls from 1 ns to 300 ps (80 ns). Below
that the transistors' error keeps falling about 75 ps a cycle through zero, while the model's
rate drops to 40 ps. C1 agrees within 2 mV for 220 ns, but the mean of vctrl over a cycle
rises later and falls later on transistors (20 mV lower than the model 16 ns into the step, 43
mV higher at 88 ns), so the proportional path lags more than the filter and varactor values
give. At tt the figures are peak 208 against 240 ns, overshoot 24.3 against 12.9 % and
settling 400 against 376 ns (46.9 %). Two block effects are suspected. The varactor's slow
charge is read from a 50 mV step while the loop moves vctrl by 0.25 V. The pump bench holds
vcp with a source, so it can't see a pump current that depends on where vcp has just been
(matching loop and dump follower, whose settling bench/pump_step.sp measures). The block runs
in the next entries found the cause in the pump.

At ss the same bench gives peak 208 against 240 ns, overshoot 39.9 against 21.3 % and settling
528 against 608 ns (46.7 %). The restart latency there is 457 ps, and the loop, with the pump
already on, is still taking it out when the step comes at 58 ns. The step starts from 881 ps
with vctrl 0.11 V above C1, so at ss the bench compares the model with a loop that is not yet
quiet. The ref edges from 26 ns on should first move by the latency alone, so that the loop
waits in lock for the step.

**Overshoot 22.5 % on transistors against 8.9 % in the model (present filter).** With R1 15.8
kOhm and C2 0.2 pF the agree bench at tt gave peak 176 against 208 ns, overshoot 22.5 against
8.9 % and settling 320 against 96 ns (70 %, schematic, 893 s). We looked for the missing lag in
four blocks, each driven as in the loop.

The oscillator (band 13, AAC from the sweep, tt) was stepped on vctrl by +50, −50, +250 and −250
mV from 0.849 V and held 300-400 ns each, through the deck of characterise::oscillator_deck.
About 92 % of the frequency change comes within one 4 ns window, and the other 8 % follows with
a time constant of about 25 ns (7.72 of 8.38 MHz on the −50 mV step, 37.2 of 40.5 MHz on +250
mV). That adds about 1 degree of lag at 2 MHz, too little to matter. The same oscillator driven
with the transistor loop's own vctrl waveform from the step followed the loop's frequency within
a steady 1.5-2.7 MHz offset. The model's curve, a quadratic through three points 50 mV apart,
read 50.9 MHz at the peak of the excursion (1.133 V) where the oscillator gave 44.3 MHz, so the
band fit now adds a point 0.25 V above the lock point and fits the curvature through all four.
Alone, that moved the comparison from 70 to 67 % (model rerun on the saved transistor step).

The varactor's charge on the same steps gave 0.45 pF at once, 0.60-0.66 pF after 40 ns and a
tail that keeps growing for some 300 ns on the +50 mV step, against 0.479 pF and 0.284 pF behind
110 kOhm in the band fit. On the 250 mV steps it was smaller (0.41 pF at once and 0.60 pF after
80 ns). The fit is close enough for the loop, and the varactors were left as they were.

The pump was the cause. Driven by the detector with the loop's own phase errors from the step,
and with vcp following the loop's vctrl, it delivered 173 fC in the first period for 994 ps,
where its 250 ps gain of 218 µA gives 217 fC. Later in the step it delivered more than the gain
gives (140 against 101 fC at 467 ps), and it still pushed up 31 fC with fb already 2 ps early.
The matching amplifier's 2 pF low-pass on vcp takes 15-25 fC a period while vcp rises and gives
it back as vcp falls. The rest comes from the pump's own currents, which follow long pulses with
a lag. The bench now measures it at the
corner as a block. characterise::pump_lag_deck drives the detector, the pump and the filter,
with the varactors as a capacitor, through 32 periods of 0, 1 ns, 0.5 ns, −0.2 ns and 0 error,
and pump_lag_fit reads the charge of each period as a part at once and a part through a
first-order lag. At tt it gives 146.3 µA at once and 109.7 µA through 61.5 ns, against the
218.4 µA gain (52 s). The model's pump now sends those two shares of its pulses' current, the
second through a lag of that time constant. Rerun on the saved transistor step at tt, with the
curve from the oscillator steps above, the model then gave peak 184 ns, overshoot 21.7 % and
settling 296 ns (7.5 %).

The detector's delay at the reference edge was not measured on its own. It is inside the pump
runs above, since they count charge per period from the detector's inputs.

**Transistor loop at a 10 ps step.** Doubling the step of the agree bench's transistor run read a
restart latency of 89.7 ps against 20.8 ps at 5 ps (tt). Trapezoidal integration at 25 points a
cycle runs the tank about 0.5 % (some 21 MHz) slower than at 5 ps, so the sweep's vctrl, found
at 5 ps, no longer gives 4.0 GHz and the loop would still be pulling in at the step. The run was
stopped there and stays at 5 ps.

**Agree within 20 % at tt only, once the pump's lag was in the model.** With the lag and the
wider band fit, the agree bench gave these figures (schematic, one `signoff sim` run each).
They come from the bench with the hold described in the next entry. Before the hold, tt gave
9.1 % (model peak 192 ns) and ff 21.3 % (settling 376 against 296 ns).

| corner | transistors: peak, overshoot, settling | model | worst | wall |
|---|---|---|---|---|
| tt | 176 ns, 22.5 %, 320 ns | 200 ns, 20.5 %, 304 ns | 13.6 % | 974 s |
| ss | 192 ns, 33.6 %, 416 ns | 200 ns, 29.5 %, 328 ns | 21.2 % | 1264 s |
| ff | 184 ns, 20.7 %, 384 ns | 176 ns, 19.9 %, 296 ns | 22.9 % | 1074 s |

The first periods now agree closely. At ss the two errors stay within 6 ps for the first 48 ns
of the step and within 26 ps at 80 ns. The miss is in the settling time, because after the
overshoot both tails pass slowly through the 10 % band (94 ps at ss), so a small difference in
the tail moves the settling time by several periods. At ss the transistors sat at −62 ps before
the step and their tail is still at −83 ps 456 ns into it. The model's tail reaches −38 ps at
420 ns and then drifts away from zero again (−56 ps at 552 ns), so its static point differs
from the transistors'. The model takes that point from the pump bench's charge at zero error
and the leakage on vctrl, and why the loop sits further out is not found yet.

Each run costs 16 to 21 core-minutes. The transistor loop takes 706-979 s of it, the sweep
135-156 s, the block fits 122-128 s (of which the pump's lag run 52-57 s) and the model 1-2 s.
That is above the 12 minutes a corner that the CI sign-off can take, so the bench stays in
bench/long.toml.

**Agree step at ss taken while the loop still pulled in.** At ss the restart latency is 457
ps, and the step at 58 ns came while the loop was still taking it out (861 ps at the step,
vctrl 0.838 V against 0.742 V on C1). That run gave 23.6 %. The ref edges from 26 ns now move
by the latency alone, so the loop waits in lock for the step (938 ps at the step, vctrl 0.721
V against 0.739 V on C1), and ss gave 21.2 %.

**Crossover under 1 MHz at ff 125 C once the fit carried the wire loads.** The model and lock
benches' tuning run lacked the top's 8 fF tank and 5 fF vtail wire loads, so the fit ran about
5.8 MHz fast against the loop benches' sweep (tt). With the loads the fit and the transistor
sweep pick the same band at tt (12), and the lock bench settles there at 5.9 ps. At ff 125 C a
band now makes 4.0 GHz near the top of the window at 53 MHz/V, and the least crossover is
0.92 MHz (whole `signoff run`), under the 1 MHz row. The filter values above were chosen on the
faster fit. The remedy stays a flatter Kvco at the top of the window.

**Kvco spread of 3.5:1 with two varactor groups.** After the fit carried the wire loads, the
bands that make 4.0 GHz spanned 53-187 MHz/V over the six points, 53 MHz/V at the top of the
window at ff 125 °C and 187 MHz/V in the middle at ss −40 °C. The two groups' transitions lie
0.5 V apart, so their slopes add up to one hump about 1 V wide, and the 0.25 V shift of the C-V
curve with temperature leaves one end of the window on a tail of that hump. The pump and the
filter were left alone. The varactor now has a third group whose gates sit above the upper
group's, so that its transition covers the top of the window when hot. Its gates take vbv, which
is raised from 1.23 V to 1.50 V, and a three-tap divider puts the other two groups at 0.82 vbv
and 0.48 vbv, close to their former 1.23 V and 0.717 V. A separate bias output for the new group
would have changed the port list of the bias block and the varactor in every bench. The groups
are 35, 35 and 50 µm a side (upper, middle, lower), so the total width and the tuning range stay
about the same. The weights came from a scan on a short large-signal C-V deck of one group at a
time, and were then checked on the model bench's own tuning deck.

The `model` bench gives these figures with the same pump and filter (one `signoff sim` run a
point, model fitted to schematic blocks). The first pair of columns is from the same bench on the
two-group varactor.

| corner, temp | Kvco before (MHz/V) | crossover before (MHz) | Kvco (MHz/V) | crossover (MHz) | margin (deg) |
|---|---|---|---|---|---|
| tt −40 °C | 115-175 | 1.72-2.73 | 106-167 | 1.61-2.58 | 61.0 |
| tt 125 °C | 131-149 | 2.00-2.35 | 109-140 | 1.67-2.25 | 63.3 |
| ss −40 °C | 137-187 | 2.18-2.88 | 126-173 | 1.96-2.66 | 57.9 |
| ss 125 °C | 101-176 | 1.67-2.61 | 101-163 | 1.66-2.46 | 60.2 |
| ff −40 °C | 113-165 | 1.68-2.57 | 102-156 | 1.55-2.44 | 63.5 |
| ff 125 °C | 53-136 | 0.92-2.17 | 86-131 | 1.43-2.11 | 65.1 |

The spread is now 86-173 MHz/V (2.0:1), and the crossover keeps 43 % above the 1 MHz row and
11 % under the 3 MHz row. The jitter estimate at ss 125 °C is 0.969 ps (0.964 ps before), and
the tuning gain of vbv there falls from −116 to −81 MHz/V. Two trial varactors with ideal sources on
the gates (1.23 V and 0.717 V on the two lower groups) went through the bench's tuning deck with
the pump and filter fits of the two-group runs. With the upper group at 1.45 V they gave
1.43-2.73 MHz at ss −40 °C, ss 125 °C, ff 125 °C and tt 125 °C, and at 1.55 V 1.34-2.64 MHz at
all six points.

The upper group adds capacitance at the top of the window, so the tuning range moves down a
little. The `tune` bench gives f_high 4.136 GHz at ss −40 °C (4.168 GHz before), 4.141 GHz at
ss 27 °C and 4.140 GHz at ss 125 °C (4.150 GHz before), and f_low 3.824 GHz at ff 125 °C, with
at least 82.8 % overlap. `drift` gives 0.596-0.989 V (ss, band chosen at −40 °C) and 0.682-1.014
V (ff, chosen at 125 °C). `swing` gives 0.703-0.723 V at ss −40 °C (0.717-0.732 V before),
0.768-0.810 V at ss 125 °C and 0.846-0.873 V at ff 125 °C. `lock` at tt settles to 1.17 ps and
`cycles` at tt reads 32, 1 and 23.7 mW (all schematic). Two benches stop on their own checks.
`drift` at ss with the band chosen at 125 °C stops in the AAC pre-run at −40 °C and 0.35 V,
where vint comes within 1 mV of its settled value in 10 ns and then creeps by 0.15 and 0.18 mV
over the last two thirds of the run, which the settling check reads as a run-away. Run on to 600 ns, the same
pre-run deck settles at 0.2550 V, 0.65 mV under its value at 90 ns, so vint approaches in two
modes of opposite sign and the check misreads it. `swing` at ss 27 °C finds its
greatest swing at code 19 and 1.35 V, 10.8 mV above its sample points, against a 10 mV
tolerance. A trial with vbv at 1.45 V and the divider re-ratioed stopped in both benches the
same way.

Both are mended in the benches, with their checks as they were. The AAC pre-run is repeated
once at twice its length when its integrator fails the settling check, so `drift` at ss 125 °C
reruns that pre-run at 180 ns and gives 0.696-1.123 V. The swing's mismatch samples now also
visit code 16 at both window ends, so `swing` at ss 27 °C finds its extremes within the
tolerance of a sample point (0.741-0.758 V), and a tt −40 °C run with two samples gives
0.733-0.810 V (all schematic, one `signoff sim` run each).

**Margin under 50° once the crossover carried the pump's lag.** The agree bench showed that the
loop's step follows a pump that delivers part of its charge through a lag of 40-80 ns, and the
model bench's crossover and margin had taken the pump as its static gain alone. The model bench
now runs the same detector, pump and filter deck at vmid and carries the lag's shape, normalised
to the static gain, into every band's open loop (model/budget.py, `--lag`). With R1 15.8 kOhm
and C1 40 pF the least margin fell to 46.5° at ss −40 °C (band 5, 173 MHz/V, pump 141 µA at
once and 101 µA through 82 ns), while ff 125 °C kept 55.9°. The loop equations with that lag
gave R1 13 kOhm and C1 60 pF, which lower the crossover away from the lag and keep the zero at
0.78 µs. The pump and C2 stay as they were. The same bench then gives these figures (model
fitted to schematic blocks, one `signoff sim` run a point).

| corner, temp | crossover (MHz) | margin (deg) | lag (ns) | cold lock (µs) |
|---|---|---|---|---|
| tt −40 °C | 1.30-2.01 | 57.3 | 50.6 | 21.7 |
| tt 125 °C | 1.35-1.79 | 60.1 | 43.7 | 21.8 |
| ss −40 °C | 1.51-1.99 | 54.2 | 71.2 | 22.6 |
| ss 125 °C | 1.30-1.86 | 55.5 | 64.5 | 22.0 |
| ff −40 °C | 1.27-1.96 | 60.8 | 37.7 | 21.3 |
| ff 125 °C | 1.18-1.74 | 63.8 | 28.2 | 21.3 |

The jitter estimate at ss 125 °C is 0.967 ps. The lag is measured at vmid only, and the jitter
estimate's closed-loop transfers still take the pump without it.

**Agree far apart once the filter damped the transistor loop.** With R1 13 kOhm and C1 60 pF
the transistor loop at tt takes the 1 ns step with a peak at 152 ns, 4.4 % overshoot and
settling into 10 % at 120 ns (agree bench, schematic), where the former filter gave 176 ns, 22.5
% and 320 ns. The model of the same band, run again on the saved transistor step, gives 280 ns,
12.4 % and 392 ns with the pump's lag, and 424 ns, 8.5 % and 144 ns without it. Either way the
figures are more than 20 % apart. The bench also stopped at tt and ff, because the model, run
twice as long as the quickly settling transistors, was still outside 10 % at its end. The model
now runs at least as long as the transistor loop may (0.7 us). The lag fitted from errors of
0.2-1 ns makes the model slower than the transistors with this filter, so the margin figures
that carry it are on the safe side. In the whole sign-off run the bench gives 226.7 % at tt and
194.1 % at ff, and at ss the transistor loop had not settled into 10 % of the step by 694 ns, so
that corner has no figure. The agreement row stays open.

**Agree transistor run stopped before its overshoot.** The bench ended the transistor run once
the error had stayed inside 10 % of the step for 32 ns. With the damped loop that came before
the overshoot had peaked, so at tt the run stopped at 214 ns with the error at −43 ps and still
growing, and printed 4.4 % overshoot and 120 ns settling. Run on, the same step peaks at −140 ps
264 ns after the step and settles in 432 ns. The run now goes on until the error has also fallen a
quarter below its overshoot, and its limit rose from 0.7 to 0.96 µs. The limit is set by
ngspice's alter, which takes under a thousand words, and the moved reference of a 1.0 µs run
has 1002 (alter: too many args).

**Transistor oscillator off frequency when the step comes.** The sweep's vctrl left the ss
oscillator 5.4 MHz fast at the step (the last two errors before it fell by 10.7 ps in a period),
and the model's curve put the same C1 voltage 3.2 MHz fast, so the two loops pulled in from
different frequencies during the step. Driven on its own with the loop's vctrl waveform, the ss
oscillator ran 2.7 to 4.7 MHz faster than the band fit over the whole step, and part of its
tuning followed vctrl through a lag of some 20-40 ns. The gates' 20 kOhm bias resistors with
their coupling capacitors, and the divider behind groups a and b, give time constants of that
order, but this was not run on its own. The model now starts at the vctrl where its curve gives the transistors' frequency
before the step. On the saved ss step this moved the model from 248 ns, 21.1 % and 464 ns
to 248 ns, 25.1 % and 696 ns, against the transistors' 232 ns and 25.0 %. Adding the
oscillator's lag (20 % through 20 ns) to the model moved overshoot by 2 points only and is
not in the model.

**Model tail stalled at a 20 ps step.** The detector's bridge sees fb only at time points, so
at a 20 ps step the model's tail moved in stairs of about 10 ps near the 10 % band and settled
in 696 ns at ss, against 584 ns at 5 ps and at 2 ps. The model of the agree bench runs at 5 ps
(6 s instead of 3 s).

With these three changes one `signoff sim` run of the agree bench a corner gave the transistor
figures below, and the model, rerun at 5 ps on each saved transistor step, the model figures.

| corner | transistors: peak, overshoot, settling | model | worst | transistor run |
|---|---|---|---|---|
| tt | 264 ns, 14.1 %, 432 ns | 272 ns, 14.5 %, 448 ns | 3.7 % | 534 ns in 784 s |
| ss | 232 ns, 25.0 %, 664 ns | 248 ns, 24.4 %, 576 ns | 13.3 % | 758 ns in 1061 s |
| ff | 320 ns, 16.3 %, 552 ns | 304 ns, 14.4 %, 520 ns | 11.4 % | 662 ns in 1056 s |

The settling times fall on the slow tail of the loop's zero (R1·C1 = 780 ns), which crosses the
10 % band at 0.7 ps a period at ss and 2.6 ps at ff (transistor runs above), so a tail 5 ps
apart moves the settling time by 15-60 ns.

**Agree on the low-end band at ff 65 % apart on settling alone.** On band 21 at ff, which locks
at 0.485 V with the flattest local Kvco of the six edge runs (79.7 MHz/V in the band fit), the
model follows the transistors within 5 ps for the first 200 ns of the step. Past the zero
crossing the transistors' error goes on to −115 ps and the model's to −97 ps, on either side of
the 10 % band (103 ps). The transistors therefore settle after their overshoot (480 ns) and the
model before it (168 ns), while peak time and overshoot are 6.3 % and 15.6 % apart (`agree_low`
at ff, schematic, doc/agree_edges.md). The settling figure jumps wherever the overshoot lies
near 10 % of the step, so there a small difference in overshoot shows as a large one in
settling. Why the model overshoots less on this band is not found yet. The other five edge runs
are within 9.7-19.5 %.

**Agree step taken from a loop still pulling in.** The step came at 58 ns, 47 ns after the pump
woke, from the sweep's vctrl with vcp, C1 and vctrl equal, and the 10 % band was taken about
zero. At tt, 27 °C, the whole schematic loop ran at 4.0108 GHz at the sweep's 0.8246 V with the
pump off, where the sweep read 4.0024 GHz, so the transistors were still pulling in on the
R1·C1 tail at the step. The bench now finds the whole loop's own lock point with the pump off,
holds the loop there with the pump on until 186 ns, judges each loop about its own final error
and prints an rms trajectory error. The attempts, each one `signoff sim` run (schematic):

1. One free run and the sweep's slope (119 MHz/V), tt. Stopped at 154 ns, because the error
   still rose 1.1 ps a period with C1 10 mV below vctrl, so the loop sat about 0.6 MHz slow.
2. Secant through two free runs, ss. The loop held −14 ps before the step, but the AAC,
   which the sweep holds at its last point only 40 ns, rose from 0.402 to 0.418 V during the
   hold and to 0.435 V by the end, and vctrl followed it 11 mV down. Transistors peak 232 ns,
   overshoot 13.8 %, settling 328 ns, model 216 ns, 19.3 % and 328 ns, so 39.0 %, with a
   trajectory error of 59.3 ps rms. The bench failed its own check (state 4.1 % off, the AAC)
   after 1726 s. The band's fit was still taken about the sweep's 0.879 V, and the model
   stepped at 0.775 V where the transistors sat at 0.715 V.
3. The AAC from its exponential limit on the oscillator alone at the lock point, the band's
   fit about the lock point, and the model started at the transistors' vctrl with its curve
   moved to their frequency (ss and ff). The AAC now stays within 0.7 % through the hold at
   ss (0.4369 to 0.4393 V), but vctrl still sinks 22 mV below C1 during the hold (0.714 to
   0.692 V against 0.715 V), so the pump's start-up is not over by 186 ns at ss. At ff the
   hold held 13 ps with vctrl 4 mV below C1. At ss the transistors peak at 224 ns with
   12.4 % overshoot and settle in 296 ns about their own 4.3 ps, and the model gives 240 ns,
   16.9 % and 376 ns about −16.1 ps, so 37.0 %, with a trajectory error of 35.5 ps rms. The
   error still drifted 20 ps over the last ten periods of the hold, and C1 sat 2.5 % above the
   lock point that the step's frequency gives (0.715 against 0.698 V), so the bench failed its
   own check after 2112 s (685 s of it the free runs and the AAC run). A longer hold, or C1
   preset below vctrl by the pump's start-up charge, is the next thing to try.
4. The state read as means over one reference period, and the pump enabled at 20 ns, ss and
   tt (commit f0d731e). The 2.4 % of attempt 3 was mostly the reading. The tank leaves about
   40 mV peak to peak at 8 GHz on vctrl, and the sample 0.2 ns before the step fell near its
   trough (0.6905 V against a period mean of 0.7086 V, ss). The check had judged C1 against a
   lock point 17 mV too low, and the model had started with vctrl 18 mV under vcp, its curve
   moved by 5.8 MHz, and C1 17 mV above its own lock point, so it pulled in along the R1·C1
   tail through the whole step. The model alone, rerun on the saved ss step of attempt 3 with
   the means, gave 240 ns, 13.2 % and 320 ns against 224 ns, 12.0 % and 288 ns (11.1 %, 13.0
   ps rms). The pump at 10.5 ns also took the restart latency as one error at 18 ns (482 ps
   at ss), and that kick rang through the hold, so it now comes on after fb's first edge. Its
   own wake-up still leaves some 5 fC of UP charge a period that fades over about 60 ns, and at
   ss the hold rings with 9 ps and 8 mV on vctrl. Figures of this attempt: ss 0.96 % off at
   the step, 224 ns, 11.9 % and 288 ns against 240 ns, 13.3 % and 320 ns (11.86 %, 13.3 ps
   rms, 1605 s), tt 0.09 % off, 288 ns, 11.5 % and 408 ns against 264 ns, 12.3 % and 360 ns
   (11.76 %, 12.2 ps rms, 1879 s).
5. The step at 106 ns, ss (commit 97cd01f). The hold's ring left vctrl and C1 within 0.05 %,
   but the step came at its far end, and the transistors' final error read −6.5 ps against
   3.4 ps at 186 ns. Transistors 224 ns, 10.5 % and 256 ns, model 240 ns, 13.2 % and 320 ns,
   so 25.5 % (18.2 ps rms, 1183 s). The step went back to 186 ns.
6. Attempt 4 with the free runs stopped at 48 ns and the oscillator decks on KLU (commit
   f233adb), one `signoff sim` run a corner (schematic). The set-up check passes at every
   corner, though at ss only just, because the step comes while the wake-up ring still holds
   vctrl 7 mV under its lock point.

| corner | state off | transistors: peak, overshoot, settling | model | worst | rms | wall |
|---|---|---|---|---|---|---|
| ss, 125 °C | 0.97 % | 224 ns, 11.9 %, 288 ns | 240 ns, 13.0 %, 320 ns | 11.1 % | 13.1 ps | 1259 s |
| tt, 27 °C | 0.09 % | 288 ns, 11.5 %, 408 ns | 264 ns, 12.3 %, 360 ns | 11.8 % | 12.5 ps | 1541 s |
| ff, −40 °C | 0.12 % | 360 ns, 14.3 %, 592 ns | 400 ns, 12.3 %, 584 ns | 13.4 % | 27.2 ps | 1863 s |

At ss and tt the model still overshoots by about a point. Its peak comes 16 ns late at ss
and 24 ns early at tt. At ff it overshoots two points less than the transistors and peaks 40
ns late. At ss C1 follows the transistors within 1 mV through the whole step, so the net
charge agrees. The difference lies in the mean of vctrl over a period. The model's
is up to 6 mV higher in the first 24 ns, up to 9 mV lower at 64-112 ns, and up to 18 mV
higher at 160-200 ns, where the error has turned negative and the pump's lagged UP charge
keeps vctrl up. The pump's lag is the likely cause. Its run (pump_lag_deck) gives 137, 136,
143, 152, 162 and 171 fC for the six 1 ns periods at ss, a charge that starts late and then
climbs, and one pole through 58.5 ns fits it with 5.4 fC rms. The model alone, rerun on the
saved ss step of attempt 4, moves little with two or three poles fitted to the same run (13.3
and 13.4 % overshoot), and a 40 ns lag with the same shares gave 232 ns, 11.4 % and 280 ns.
The pump run itself prefers 58.5 ns (6.3 fC rms at 40 ns), so the lag is left as fitted.

7. Attempt 6 after the AAC's soft start and fourfold integrator tails, in the whole CI run of
   commit a85a853 (extracted bank and varactor). ss and tt hold (11.37 % and 11.76 %), but ff
   reads 21.13 %: transistors 352 ns, 14.06 % and 568 ns, close to attempt 6, against a model
   that now peaks at 304 ns and settles in 448 ns (19.4 ps rms). The model moved, not the
   transistors. The pump's lag fit at ff gives 191.8 µA at once and 95.8 µA through 39.6 ns
   against 249.2 µA of pump gain, 15 % over it (8 % at ss, 12 % at tt), which would make the
   model's loop fast. The row is listed in signoff/pending.

   The model alone was rerun on the saved steps of that CI run (same fit, one fit entry
   changed at a time). At ff the lag shares move the model most: scaled to sum to one (0.667
   and 0.333) it gives 360 ns, 12.97 % and 552 ns (7.7 %), and attempt 6's shares (0.899 and
   0.146 through 55.8 ns) give 368 ns, 11.8 % and 512 ns. The slow vctrl branch of attempt 6
   (3.16 pF through 1.2 MOhm) alone moves nothing. Attempt 6 at ff found that branch, so its
   lag run had 4.1 pF on vctrl, against 0.91 pF now, where the step's charge drifted 5.0 %
   and was read as one capacitance, as at tt and ss. Scaling the shares is no fix, though.
   At ss the model is already slower than the transistors, and scaled it gives 264 ns against
   224 ns, and the trajectory error grows at every corner (ss 13.4 to 36.0 ps rms, tt 12.7 to
   41.2, ff 19.4 to 31.6). So the lag run's extra 9-15 % of charge is real in that run but
   does not carry over to the loop's step the same way at each corner, and it was left as
   fitted.

The parts of the bench's wall in attempt 6 are below, against the CI run of commit 5135524 at
ss. The free runs gained most from KLU, which the loop run already used. The transistor loop
takes 1.4-1.8 s a nanosecond with the 5 ps step, and it must run some 330 ns (ss) to 640 ns
(ff) past the step before the error has settled and passed its overshoot. One corner therefore
can't come under 15 minutes on one core with this bench. The wall also moves with the load
that other runs put on the machine (the loop took 925 s at ss in attempt 4 and 702 s in
attempt 6 for the same 518 ns).

| part | ss, 5135524 | ss | tt | ff |
|---|---|---|---|---|
| sweep | 215 s | 172 s | 182 s | 182 s |
| free runs and AAC | 543 s | 245 s | 240 s | 305 s |
| band, pump, filter and lag fits | 172 s | 133 s | 130 s | 137 s |
| transistor loop | 1133 s | 702 s (518 ns) | 981 s (662 ns) | 1232 s (822 ns) |
| whole bench | 2073 s | 1259 s | 1541 s | 1863 s |

**vctrl load read from a drifting charge.** With the varactor's 4 ns gate resistors the
load on vctrl is one capacitance, but in the whole CI run of commit 5135524 the step's charge
fell from 0.871 to 0.829 pF over the hold at ff −40 °C (model and lock benches) and rose in a
straight line from 0.907 to 0.926 pF at tt (agree), neither settled nor shaped like one slow
branch, and the benches stopped. The drift comes after the step's own charge is in, from the
AAC moving and from leakage that differs from the 10 ns before the step. Where the three
charges lie within 10 % of the first third's, the load is now that first third's charge, and
the bench prints the drift. The model bench at ff −40 °C then gave 1.17-1.76 MHz, 60.8° and
a cold lock in 21.6 us, and lock at ff 2.26 ps (one `signoff sim` run each, commit 4f4646b).

**Agree apart once the pump's pulse charge fell short of its gain.** The agree bench now
fits the band about the lock point that the sweep's slope gives from the free run, reads the
settling from a damped pair and one real pole fitted to the error 0.2-0.9 us after the step's
first edge, and judges both loops about the model's static error. With the pump's 0.1 pF
replica and wide dump follower (commit 0dc21da), one `signoff sim` run a point, three or four
at a time beside other simulations on the machine's eight cores, gave the figures below (model against the schematic loop, bank and varactor extracted). The fitted
settling is the bench's figure, and the crossing of the 10 % band is printed beside it.

| run | transistors: peak, overshoot, settling fitted and crossed | model | worst, fitted and crossed | state off, drift | wall, CPU |
|---|---|---|---|---|---|
| agree, ss 125 °C | 288 ns, 8.34 %, 351 and 152 ns | 352 ns, 9.09 %, 397 and 152 ns | 22.22 %, 22.22 % | 2.24 %, 0.66 ps | 42.2, 41.7 min |
| agree, tt 27 °C | 328 ns, 6.78 %, 372 and 176 ns | 408 ns, 11.43 %, 580 and 536 ns | 68.55 %, 204.55 % | 1.28 %, 0.30 ps | 43.3, 42.8 min |
| agree, ff −40 °C | 352 ns, 10.75 %, 469 and 416 ns | 456 ns, 14.84 %, 751 and 728 ns | 60.05 %, 75.00 % | 0.82 %, 0.50 ps | 46.5, 45.9 min |
| agree_low, ss 125 °C (band 1) | 336 ns, 6.44 %, 365 and 176 ns | 416 ns, 10.10 %, 546 and 448 ns | 56.87 %, 154.55 % | 2.13 %, 1.14 ps | 39.6, 39.5 min |
| agree_low, ff −40 °C (band 22) | 504 ns, 12.30 %, 731 and 696 ns | 840 ns, 8.78 %, 746 and 328 ns | 66.67 %, 66.67 % | 22.40 %, −15.96 ps | 45.8, 45.8 min |

No run meets the 20 % of the specification's agreement row. At ss and tt the bench also stopped
on its own state check (1 %), and on the low-end band at ss on its drift check (1 ps a period).
In the four runs that started near lock the model peaks 64-104 ns after the transistors, and
over the last four periods of the record, near 1.1 us, its error still stands 37-62 ps below
its static error, where the transistors' stands within 23 ps of it. The pump's lag run points to the late peak. A 1 ns
error now gives 183 fC in its first period and 154-170 fC in the next five at ff, against the
251 µA of the pump's DC gain, and 123-128 fC at ss against 185 µA. The fit reads that as 65-67
% of the gain at once and 17-19 % through a lag of 253-393 ns, at the end of its 400 ns grid,
so the model carries a slow pump that the loop does not show.

The same bench on the earlier pump (commit 0dc21da with ip/cp.spice of bd83125) gave 20.32 % at ss
(184 against 192 ns, 16.66 against 20.05 %, 269 against 309 ns fitted, stopped on a drift of
1.55 ps a period and a state 2.24 % off), 64.72 % at tt (200 against 200 ns, 9.57 against
15.76 %, 236 against 301 ns fitted, state 1.28 % off) and 34.96 % at ff (264 against 208 ns,
9.83 against 13.26 %, 356 against 290 ns fitted, state 0.63 % off), with the lag fitted at
43.7-71.2 ns and 128-133 % of the gain. So the pump change slowed the transistor loop itself
(peak 184 to 288 ns at ss, 200 to 328 ns at tt, 264 to 352 ns at ff), and the model slowed
more. On the earlier pump the overshoot is the largest gap, at every corner.

The set-up moved too. The free run's frequency and the sweep's slope put the fit 0.05-0.15 V
below the sweep's point, and the moved curve's 4.0 GHz point then lay within 4.6-9.5 mV of the
lock point that the step's frequency gives (ss −4.6, tt +9.5, ff +5.7 and low-end ss +9.0 mV).
That is still more than the 1 % state check allows for C1 at tt. At ss the AAC had not settled,
because its preset is the sweep's state at a vctrl 0.14 V higher (vint 0.414 V at the preset,
0.434 V at the step and 0.444 V at the end). Before the step the transistors' error sat 4-43 ps
away from the model's static error of ±2.5 ps. On the low-end band at ff the step's frequency
puts the loop's lock point at 0.270 V, below the 0.35 V window and 64 mV under the moved curve's
0.334 V, so that loop was still pulling in at the step (−16 ps a period).

Not fixed here. The model's pump has to follow the mended pump's charge a pulse before the
step can be compared, and the AAC's preset has to come from the loop's lock point.

## Loop filter

**Margin under 54° at ss once the window is centred.** The design review asks for a least
crossover at least 15 % above the 1 MHz row (1.15 MHz) and a margin of at least 54° over every
band that makes 4.0 GHz, at every corner and temperature end. With R1 15.6 kOhm, C2 0.05 pF,
R3 1 kOhm and C3 0.1 pF (C1 stays at 60 pF) the model bench gave the figures below. Each row is
one run of `signoff sim signoff/pll.toml model --corner C --at temp=T` at commit 7ab04ee, with
the model fitted to schematic blocks and the extracted bank and varactor.

| corner, temp | least crossover | greatest crossover | least margin | cold lock |
|---|---|---|---|---|
| tt −40 °C | 1.559 MHz (band 9, 0.459 V) | 2.105 MHz (band 15, 1.312 V) | 54.67° (band 15) | 19.69 us |
| tt 125 °C | 1.735 MHz (band 10, 0.430 V) | 2.072 MHz (band 14, 0.925 V) | 55.97° (band 14) | 21.65 us |
| ss −40 °C | 1.513 MHz (band 0, 0.424 V) | 2.099 MHz (band 5, 1.224 V) | 52.16° (band 5) | 22.42 us |
| ss 125 °C | 1.583 MHz (band 6, 1.208 V) | 2.054 MHz (band 4, 0.943 V) | 51.94° (band 4) | 21.18 us |
| ff −40 °C | 1.381 MHz (band 21, 0.393 V) | 2.019 MHz (band 27, 1.215 V) | 58.19° (band 27) | 21.60 us |
| ff 125 °C | 1.182 MHz (band 30, 1.344 V) | 1.996 MHz (band 27, 0.951 V) | 60.72° (band 26) | 21.96 us |

The least crossover is band 30 at ff 125 °C, where the varactor gives 72.5 MHz/V, 18 % above
the row, and the greatest keeps 30 % under 3 MHz. The jitter estimate at ss 125 °C is 0.897 ps.
The margin misses 54° at ss at both temperature ends.

The cause is the pump's lag, not the filter. At ss the pump's lag run gives 62 % of its gain at
once and 58 % through 74.7 ns (36 ns at ff), and near a 2 MHz crossover that slow part costs
14.5° on band 4 at ss 125 °C. Without it `model/budget.py` gives 66.4° for the same band and
filter. We tried the loop-gain levers on the fitted tables of these runs with `model/budget.py`.
The ff 125 °C table was not kept, so its filter there is the ff −40 °C one with R1 scaled by
temperature as at tt, which gives back the bench's 1.182 MHz.

| change | ff 125 °C, band 30 | ss 125 °C, band 4 | ss −40 °C, band 5 |
|---|---|---|---|
| today's filter | 1.182 MHz | 51.94° | 52.16° |
| R1 2.5 % lower | 1.156 MHz | 52.48° | 52.71° |
| R1 10 % lower | 1.078 MHz | 54.06° | 54.29° |
| C1 100 pF, R1 2.5 % lower | 1.151 MHz | 53.83° | 54.13° |
| R1 at 0.7 and Icp at 1.4 times today's | not run | 54.17° | not run |
| R1 13 kOhm, C2 0.2 pF, R3 2 kOhm, C3 0.3 pF (before) | not run | 50.78° | not run |

No R1 meets both, because the flattest and the steepest band are 1.74:1 apart in crossover and
the margin at ss falls by about 1° for each 70 kHz of crossover. Trading R1 for Icp gains little,
since the zero moves up as R1 falls, and the Icp it needs is far outside the pump's 200 µA and
its ±12.5 % trim. A larger C1 helps by about 1°, not enough, and costs area and preset time. So
R1 stays at 15.6 kOhm, which meets the crossover target (1.182 MHz against 1.15 MHz). A shorter pump lag closes the
gap: with its slow part at 40 ns the same filter gives 54.5° on band 4 at ss 125 °C. The gap is
listed in `signoff/pending` (loop_margin).

## Loop on transistors

**The first whole-loop run ran the VCO at 6 GHz.** The CML dividers free-ran because the
tank's swing had collapsed: the bias block's vref was 0.55 V while the AAC needs 1.0 V for
0.8 V of swing. vref is now 1.0 V from the bandgap, and the buffer's vcm is 1.26 V.

**Loop bench waveforms written into the project root.** The deck's wrdata wrote where ngspice
was started. The loop benches now start ngspice in their own run folder.

**Kit driver cells missing from the loop benches.** A command bench's netlist holds only the
kit cells that the listed cells use, so the bench's own kit inverter and tie cell were unknown.
The bench copies those two subcircuits from the kit's netlist.

**Pump pushed the wrong way at ss.** Nothing set the pump's replica node while the pump was
disabled, so it rested wherever leakage left it (1.67 V at ss against vcp at 0.85 V). After
enable the matching amplifier held the UP mirror off for about 200 ns, only DN current flowed,
and vctrl fell while fb was late (the cycles bench gave correction_sign = 0 at ss). The pump's
own benches never saw it because their operating point is taken enabled. A transmission gate
now ties the replica node to vcp while disabled, and each amplifier opens its load then, so
the disabled leakage stays under 1 nA.

**Limit cycle at ss.** At ss the loop rang at about 5 MHz with ±250 ps of phase error and vctrl
clipped flat at 0.72 V each period. The pump's matching amplifier drove the replica node
straight from vcp, and the replica can only move through an UP/DN imbalance that the UP mirror
copies ten times into the pump. Tracking the ripple and the proportional swing of vcp was
positive feedback, worth about −0.95 pF on vcp during a pulse, and at ss it drove the UP gate to
the rail. The amplifier now sees vcp through a 110 ns kit RC low-pass, which carries no DC
current, so static matching is unchanged. The loop locks at ss with 9.7 ps.

**Correction sign misread from vctrl.** Over ten cycles the loop takes out most of a 70 ps
offset and overshoots, so vctrl, which carries the proportional step of the last error, ended
lower than it began at ss although the pump's net charge was positive. The cycles bench now
reads the sign from the voltage on C1, which holds the net charge.

**Static phase offset of 11-13 ps at tt.** The restart flop and the clk_ctl divider on ref_clk,
and the fb/2 divider on fb, slowed the ref_clk edge to 131 ps against 98 ps on fb, and the
PFD's flip-flops add delay as their clock edge slows (0.2-0.3 ps per ps). The offset bench
split it into +18 ps from the ref_clk loads, −10 ps from the fb loads and +3.3 ps from the pump
and detector. Kit clock buffers now take those three loads off the PFD inputs (7.3 ps in the
offset bench at tt).

**Lock bench past its time-out in CI.** The lock bench ran 3 us of the whole loop at a 5 ps
step, which took about 480 s on the machine it was written on. CI failed after 2404 s, just
past the bench's 40-minute time-out. On a later machine 40 ns of the same deck took 28 s and a
1.5 us run 1085 s, so 3 us needs about 35 minutes a corner on cores of that speed. The run is
now 1.5 us, twice the slowest settling time (0.75 us at tt), and the time-out is 60 minutes.

**vref pulled to 0.66 V by the AAC.** The bias block's vref tap drives 10 uA into about
100 kOhm, and the AAC's detector bias divider (about 180 kOhm) hangs on it, so in the loop vref
sat at 0.66 V and the tank swing at 0.63 V (ss 125 C, tt), under the 0.68 V limit. The
oscillator benches took vref from kit dividers and the bias bench loaded vref with a capacitor
only, so neither showed it; the jitter estimate's bench did. vref now comes from a follower
like vbv's, and the bias bench carries the divider as a load. With a stiff vref the swing per
volt of vref is about 0.9 at tt, so vref is set to 0.89 V: the osc bench at code 13 gives
0.793 V (tt), 0.863 V (ss 125 C) and 0.784 V (ff), with vref at 0.871-0.880 V under the load.

**Correction sign blind to a swapped pump at ss.** With fb 100 ps late, the cycles bench at
ss gave correction_sign = 1 even with UP and DN exchanged at the pump (the cp_up_dn_swap
fault). The oscillator starts about 0.07 % fast at ss (4.0026 GHz from the sweep), so even
against the swapped pump the error fell from 71 ps through zero within seven cycles, and C1
still ended 0.36 mV higher. fb now starts 300 ps late. At ss the error then falls from 271 to
56 ps with C1 rising 4.9 mV, and with the swapped pump it turns back up from 245 ps with C1
falling 3.7 mV (correction_sign = 0).

**Whole-loop lock runs too long for CI.** With the lock window and the window comparator the
whole loop grew to 893 devices, and a 1.5 us run passed 90 minutes at tt. CI was cut at its
two-hour limit with the three lock corners still running. The lock bench is now the settling
run that the specification allows in its place: the oscillator and dividers as `model/vco.va`
fitted at the corner, everything else on transistors, and `cycles` shows ten reference cycles
of the whole transistor loop. The settling run still costs about 9 ms a time point, more than
half of it in the lock window's 358 devices, and needs 20 ps steps to place the model's fb
edge within about 1 ps, so 2.0 us takes some 15 minutes a corner. The whole loop stays
available as `make lock-full`.

**Settling run at a 50 ps step.** To save sign-off time the settling run was tried with a 50 ps
step limit in place of 20 ps (`signoff sim signoff/pll.toml lock`, schematic with the fitted
oscillator). It ran in about half the time at tt and ss, but the figures moved: 5.46 against
5.91 ps at tt, 5.28 against 1.39 ps at ss with settling at 1.20 against 0.91 us, and at ff the
error still moved 7.4 ps over the last ten cycles against 1.4 ps. A 10 ps run at tt gave 3.58
ps. The run stays at 20 ps, and its phase error carries about 2 ps of step dependence.

**Pump asleep for the first cycles of `cycles`.** The cycles bench enabled the pump at 22 ns,
3 ns before the first moved ref edge, while the pump's mirrors and matching loop take about 20
ns to deliver after pump_en, so the first two of the ten cycles ran on a pump that moved almost
nothing. The pump is now enabled at 10.5 ns, as in `agree`. At ss the error then falls from
271 to 36 ps over the ten cycles (schematic, `signoff sim signoff/pll.toml cycles --corner ss`).

**Lock bench stopped in its operating point at ff.** After the AAC's integrator pair grew, the
fitted oscillator moved slightly and the whole sign-off run's lock deck at ff failed its
operating point: dynamic and true gmin stepping and source stepping all ran out, and ngspice
stopped with "Transient op failed, timestep too small" at the fb driver's nMOS drain. The
model's phase nodes are held only by their .ic there. The same deck converged under ngspice's own start-up
file and failed under the sign-off's (ngbehavior hsa), with vctrl at 0.800, 0.804 or 0.810 V.
The previous run's deck, which passed, had already failed dynamic gmin stepping and needed true
gmin stepping. The deck now allows 1000
iterations a step (itl1), with which true gmin stepping converges at ff.

**Lock at ss voided by the bias block's operating point.** In the whole CI run of commit
c8688ad the lock deck at ss printed "Warning: singular matrix" at the emitter of the bias
block's pnp xq2b before its operating point, which ngspice then found by gmin stepping. The
run went to its end, but the bench voids any run with such a line, so lock_corners at ss had
no value. The same bench at ss had given 1.391 ps in a single run a little earlier, without
the agree bench's KLU changes, and a copy of the CI deck cut to 20 ps needed gmin stepping
but printed no such line. That copy had been run without the project's ngspice settings. The
cause and the fix are under Bias.

## Logic, model and corner benches

**Oscillator benches biased from supply dividers.** The oscillator benches took vref, vbv, vcm
and vbn from kit resistor dividers on the supply, so vbv followed vdd and the sheet corner (1.14 V
at ss, 1.26 V at ff against 1.18-1.20 V from the bias block). Every oscillator and divider bench
now instantiates the bias block, enabled from t = 0.

**Band sweep misread a code whose bank bit had not turned on.** With 8 ns a code, the loop
benches' sweep read code 16 about 330 MHz high, because an off bit holds its switch drains at
vdd through 20 kOhm and a switch conducts only after they fall by a threshold. The sweep now
holds each code according to the highest bit it turns on (4.5-30 ns).

**Tune and drift read frequency before the AAC settled.** The integrator's time constant is
about 190 ns, so a reading 5-8 ns after a start saw 0.4-1.8 V of swing, and frequency moves with
swing. drift_high missed at 1.43 V (tt -40 C) and 1.49 V (ff -40 C) from this alone. The benches
now start each group of four codes from a settled state extrapolated from short pre-runs, and
the same runs give 0.994 and 0.995 V. One settled state can't serve all 32 codes, since the
settled vint spans 0.27-0.49 V across the bank at ss 125 C.

**Pre-run extrapolated from a slewing integrator.** In the whole CI run of commit c8688ad, tune
at tt 125 °C read code 3 at 0.573 V and drift at ff 125 °C read codes 0-3 at 0.53-0.57 V, and both
benches stopped on their own swing check. From the AAC start the integrator slews rather than
settles (vint rose a straight 2 mV/ns for the whole 90 ns pre-run at ff 125 °C), so the
extrapolation reached 0.83 V for a settled 0.74 V, with up to 0.25 V still to come at the other
corners. A copy whose extrapolated remainder exceeds 20 mV is now run again from its
extrapolated state, twice at most (ff 125 °C: 0.856 V after the first pass, 0.746 V after the
second, search codes then at 0.814-0.856 V, `signoff sim` drift at ff 125 °C; tune at tt 125 °C
0.757-0.841 V). The tune run took 356 s instead of 213 s.

**Lock window sampled too early at ss.** Kit delay cells moved from 660 to 699 ps across the
corners while the detector's locked UP pulse moved from 581 to 784 ps, so every locked cycle
was flagged at ss. The sampling clocks now come from replica detectors with both inputs on one
edge, and UP and DN have their own flip-flops, because an OR of the two cost 170 ps of window.

**Lock window never sampled on the kit cells' layout.** Its sampling clocks were the replica
detector's UP pulse, inverted and delayed, which reached the flip-flops as low pulses of
0.135-0.217 ns, under dfxtp_1's minimum low pulse of 0.208 ns at tt and 0.454 ns at ss in the
kit's Liberty. With the kit cells extracted from their layout (junction areas and wiring
capacitance, `make kitcells`) the flip-flops never took D, and late stayed high or low
whatever UP and DN did: 5-8 wrong flags over 13 checks, a locked cycle flagged at four of six
corner and temperature ends (lockwin bench at tt, ss and ff, -40 and 125 C, commit d4e93c5).
The plain kit netlists had sampled, so the former bench passed. Each clock is now held low
from its input's falling edge by a latch that the replica pulse's rise arms, and an AND
opens it where that pulse ends, so the clocks are low about 4.4 ns and high at least 3.10 ns.
Behind the AND, no buffer flagged fb 100 ps either way at ss, a dlygate4sd1_1 missed 200 ps at ss,
and a buf_1 flags 200 ps both ways and passes 100 ps at tt and ss (ff flags 100 ps early).
Every held cycle is flagged right at all six ends (lockwin bench on the mended window).
The model's window had sampled 50 ps after a locked pulse and did not hold its flag, so it
now flags 150 ps and holds its flag over two reference cycles as the circuit does.

**Loop decks lost their start at ff -40 C with the arming latches.** With the mended lock
window, the cycles deck's operating point at ff -40 C failed gmin and source stepping, and
ngspice's transient op came out with vctrl at 0.22 V against its .ic of 0.83 V (supply power
35.4 mW against 28.8 mW with the former window). The lock deck at ff needed 33736 Newton
iterations in its first 20 ns against 4648 before, and a whole run passed its 40-minute
time-out. A .nodeset of the latches changed nothing. With 1 TOhm from every node to ground
(rshunt, under 2 pA a node) the operating point converges by source stepping with vctrl at
0.832 V, and the lock deck takes 4538 iterations (operating-point and 20 ns runs of the
decks of `signoff sim cycles` and `lock` at ff, by hand).

**Division ratio read as 33 from a VCO edge on the fb edge.** With the mended lock window on
ref and fb, the cycles bench at tt read 32 VCO cycles in nine feedback periods and 33 in one,
while every fb period was 7.966-7.985 ns, 32 periods of 249.2 ps. The divider's delay had put a
VCO edge within 1 ps of each fb edge, so counting from the fb edges themselves moved an edge
from one period to the next on jitter alone. The count now runs between boundaries halfway
between VCO edges, at the VCO edge nearest each fb edge (the same run reads 32 in every
period, and a swallowed cycle still reads 31 in tests/post.test).

**Window comparator followed its last decision.** The StrongARM latch nodes drove the hold
latch directly, and the loaded side moved the high trip point up to 12 mV toward the last
decision. Equal inverters now load both nodes ahead of a NOR hold latch (worst trip error
-5.8 mV at tt, ss and ff).

**Model detector flip-flops at the 1 ns XSPICE default.** Only clock and reset delays had been
set, so UP and DN overlapped for 1.15 ns a cycle and the model locked 37-46 ps early at ff 125 C.
The output delays are now 1 ps.

**Varactor load on vctrl read at a third of its value.** The charge window opened on the first
tank edge after the step and missed the fast charge. The model now fits a fast capacitance and a
slow one behind a resistor (0.47 pF and 0.26 pF behind 111 kOhm at tt).

**Jitter kicks bunched on the cycle, and spectra read on the wrong grid.** Kicks offset by
golden-ratio shares of 250 ps fell in four groups, so the sensitivity is now a three-harmonic
least-squares fit. Tank spectra interpolated onto the output grid were extrapolated at 4 GHz
and put the coil at 0.48 ps instead of 0.05 ps; each spectrum is now read on its own grid.

**A .noise that never ran.** With both pump switches on, .noise stopped without convergence and
the script read the operating-point plot as noise. An explicit operating point now precedes
each .noise, and the script fails on an aborted analysis or an unknown plot.

**Spur bench start-up pulse.** With the detector enabled in the operating point, one flip-flop
state pumped 256 fC before fb started and moved vctrl by 90 mV. The pump now starts from the
operating point and the detector reset is held over the first ref edge.

**Whole loop slowed by the lock window and window comparator.** The two blocks take the top
from 483 to 893 devices, and a 1.5 us lock run at tt passed its 90-minute time-out on one core.
The lock bench now runs 1.0 us, 0.3 us past the slowest settling seen, and the split form of
the lock row is the way out (listed in signoff/pending).

**Bias core pushed off its point by trapezoidal ringing.** In `swing` at tt 125 °C, mismatch
sample 3 reads 0.757 V against 0.831 V nominal (0.736 V with the former AAC integrator), because
vref falls from 0.889 to about 0.82 V during the run. From about 110 ns the bias block's enb and
its start-up node st alternate at every time step, by up to 0.25 V on enb. The core amplifier
then loses balance (x and y end up 19 mV apart) and the core current falls by 6 %, which
accounts for about 50 mV of the sample's low swing. The same deck holds vref at 0.889 V with
gear, the bias block alone holds it with trap, and Sparse in place of KLU rings as well, so the
integration method causes it and not the circuit (schematic, first 300 ns of the sample's deck).
The bench's tie cell ringing under trap (Bias) is the likely source. With the fix there, `swing`
at tt 125 °C with 3 samples runs sample 3 to its end with 0.7256-0.7737 V (nominal
0.7641-0.8166 V), and vref was not read in that run.

**Logic left dead by a capital in the run folder's path.** In a whole CI run from a clone under
`mktemp -d` (a folder named with capitals), the logic bench's behavioural loop never locked and
the model bench's cold lock ran past its 45 minutes, while the same sources passed elsewhere.
ngspice lowercases a whole model line, its quoted strings too, so d_cosim handed vvp an image
path that did not exist; vvp printed "Unable to open input file" and the co-simulation went on
with no ports (or hung), with no line that the benches took for an error. The image now goes by
its own lower-case name, as ngspice runs in the run folder, and both lines vvp and d_cosim print
then void the run (tests/spice.test).

## Layout

The bank and the varactor are drawn by `layout/bank.tcl` and `layout/varactor.tcl` (`make
layout`), and `make layout-plots` makes `doc/bank.png` and `doc/varactor.png` from the built GDS.
Figures here come from `signoff run signoff/bank.toml` or `signoff sim signoff/bank.toml
bankcap` on the extracted layout, unless they name the schematic.

**Device generators drew broken devices.** With `units microns` set in the cell script, the
first varactor had 910 errors in Magic's full rules, most of them inside the kit's pfets and
resistors (contacts under 0.17 um, diffusion under 0.42 um). The generators read the box in
Magic's internal units. The scripts now keep the internal units and give every coordinate in um.

**Folded resistors read 0.35 um long.** The chain's resistors are the generator's snakes, and
Magic reads their length from the GDS as the segments' sum less a fixed share for the bends. A
19 um resistor drawn as four 5.695 um segments read 19.36 um, 1.9 % long, and failed LVS against
the 1 % tolerance, while segments on the 10 nm grid read within 0.01 um. Segment lengths are now
rounded to 10 nm.

**Hold capacitor over the MIM size limit.** The schematic's xc_boff on voff is one 44 x 44 um
plate, and the generator's limit is 30 um. It was drawn as four 22 x 22 um plates in parallel,
which LVS matched with the schematic's plate by area. The schematic now lists four 22 um plates
itself, and the varactor's tap bypass as six 28.5 um plates a tap, so both match plate by plate.

**Tank nodes loaded unequally by the fixed capacitor.** The fixed capacitor was one 21 um plate
with tn on its bottom plate, and the bottom plate's capacitance to the substrate loaded tn alone.
`signoff extract` of that bank gave 69.9 fF of wiring on tp and 79.6 fF on tn. The schematic now
splits it into two 14.79 um halves facing opposite ways. They are drawn one above the other as
mirror images, each with its top plate on the near sheet and its bottom contact on the far one,
and the run gives 81.2 fF on tp and 81.4 fF on tn (44.0 fF on each in the varactor). Both sides
rose because the second pair of bars and the longer sheets add metal to the substrate.

**Extracted tank capacitance above the schematic.** The first extracted bank and varactor gave
1153.7-1661.5 fF across the tank at tt 27 °C against 1031.5-1555.0 fF on the schematic, and the
least overlap fell from 86.2 % (codes 15 and 16) to 78.2 % (codes 7 and 8). About 40 fF came
from Magic counting metal 4 over each MIM as coupling to its bottom plate (39.6 fF tp-tn over
the fixed capacitor, 2.0 fF on every unit plate), which the MIM's own top plate shields. The top
contacts now cover 30 % of each plate (20 % of the fixed one), the tank sheets run beside the
columns instead of over them, and the trunks are 0.6 um wide at a 2.4 um pitch instead of 1.0 at
1.6 um, which cut dp3-dp4 coupling from 16.8 to 10.6 fF. The same run then gave 1127.6-1618.6 fF
and 78.3 % at codes 15 and 16, and 1129.1-1620.6 fF and 77.9 % with the dummy plates added at
the column ends since. Of the 96 fF still added at code 0, the bank brings 69 fF and
the varactor 27 fF (the bench's deck with one cell extracted and the other schematic). Most of
it is real. The bottom plates, stubs and trunk of bit 4 put 31 fF from dp4 to vss, and the
switch's own drain and source strips put 18 fF between dp4 and dn4, so every bit's off
capacitance rises. The loop has not been run on the extracted cells yet, and a tuning range
lower by roughly this capacitance is to be expected there.

With the varactor's short gate resistors, 20 kOhm source returns and tap bypass plates, and the
fixed capacitor in halves, the run gives 1129.1-1620.7 fF at tt 27 °C against 1028.0-1551.7 fF on
the schematic (`signoff sim signoff/bank.toml bankcap --schematic`), and the least overlap over
every corner and temperature is 72.85 % at ss 125 °C against 82.65 % on the schematic, both at
codes 15 and 16. The varactor's wiring rose from 312 to 1401 fF. Most of it is the metal 4 sheet
over each bypass grid, counted as 460 fF from vbb and 454 fF from vba to the vbv bottom plates,
in parallel with the 10 pF that the schematic asks for, and 173 fF from vbv to the substrate.

## Sign-off time

The clean-clone CI run of commit 1b7dd0b took 115 minutes on 8 cores and 656 core-minutes, 5
minutes short of CI's cut. The clean-clone CI run of commit 6046a4c took 60 minutes and 402.4
core-minutes. The saving came from one vco sweep in place of the tune and swing sweeps (197
core-minutes with tune, now 59.8 for the nine nominal runs and 51.1 for the twenty samples),
the merged fingers (cycles and drift 23-29 % shorter at one point each), the longest runs
queued first, and the UP/DN swap fault moved from cycles to spur and back to cycles at 13.3
core-minutes. agree is the one bench far over its share (146.3 against 105), because its
transistor loop took 41-44 minutes a corner under the run's full load. The run before it, of
commit 41a19e5, took 57 minutes and 383.5 core-minutes, with two faults stopped on their
benches (below).

### Faults on the mended pump

In the clean-clone CI run of commit 41a19e5 two faults were not caught. lpf_r1_decade stopped
the model bench at five of its six points, because with R1 at a tenth the pump's lag fit gave a
negative slow part (196 uA at once and −8.7 uA through the lag at tt −40 °C) and the fit refused
it. The mended pump's matching loop follows vcp and takes back part of each pulse's charge, so a
negative slow part is real. The fit and the loop equations now take it, and fail only a pump
with no charge at once or no static gain. The patched copy then gives 0.571 MHz and 18.0 deg at
tt −40 °C, so loop_bw_low fails as it should (`signoff sim model --corner tt --at temp=-40` on
the patched copy). The nominal points gave a positive slow part, so their figures do not move.

cp_up_dn_swap stopped the spur bench on its own check that the held UP and DN currents flow the
right way (−178 uA), so no row went from pass to fail. The fault moved back to cycles, where
the swapped pump reads correction_sign = 0 at tt in 5.7 minutes (`signoff sim cycles --corner
tt` on the patched copy), at about 20 core-minutes for the three corners.

### model

The model bench runs at the three corners and both temperature ends, and the fault
lpf_r1_decade reruns it at the same six points to read loop_bw_low, so the fault costs what the
bench costs. At commit 7ab04ee a run took 95-120 s, and 264 s at ss 125 °C, where the jitter
estimate alone takes 160 s. The six runs took 13.0 minutes of wall time and 12.8 CPU-minutes
against the architecture's share of 30 (`signoff sim signoff/pll.toml model --corner C --at
temp=T`, one run at a time, with about eight other simulations on the machine's eight cores).
Most of a run is the tuning run (47-66 s), then the pump's lag run (18-27 s), the cold lock
(9-34 s) and the pump's charge run (9-14 s).

Two cuts keep every figure.

| cut | part, point | before | after |
|---|---|---|---|
| pump lag run at a 20 ps step instead of 10 ps (commit 5d7da63) | lag deck, tt 125 °C | 34.9 s | 19.2 s |
| tuning run saves only the five vectors it writes (commit e8eba6b) | tuning deck, tt 125 °C | 53.3 s, 573 MB | 47.7 s, 221 MB |
| pump decks save only the current they integrate (commit e8eba6b) | lag deck, tt 125 °C | 19.2 s | 18.6 s |

Each pair is the same saved deck run twice with ngspice in a row. The tuning output file and
the lag run's charges came out identical. The 20 ps step moves the lag run's charges by at most
1.1 fC, against charges of up to 214 fC (tt 125 °C).

At commit e8eba6b the six runs printed exactly the figures of commit 7ab04ee. They took 14.3
minutes of wall time and 13.7 CPU-minutes, so the cut does not show in the whole runs, because
the load on the machine moved the parts by more than that (the cold lock, which did not change,
took 10-34 s against 9-20 s). The fault's run at tt −40 °C took 114 s.

### vco

The vco bench replaces the separate tune and swing runs. It holds every code at both ends of the
vctrl window at its settled AAC state, 5 ps a step, and reads frequency, swing and tail margin
there. The architecture's share is 10 core-minutes for each of the nine nominal runs and 3 for
each of the 20 mismatch samples. We timed every nominal run and four samples with `signoff sim
signoff/pll.toml vco -j 1 --samples 0 --corner C --at temp=T` (the samples with `--samples 2`),
one ngspice process a run, on a machine shared with other work (load average 4-8 on 8 cores).
The bank and varactor come from build/merged, the rest is schematic. The runs at ss -40 C, ff
125 C and tt -40 C are on commit 7ab04ee, the others on 283088d, which left the bench's files as
they were. Every run met its rows and read an AAC correction of 5.2-8.0 mV against the bench's
30 mV limit. Closest to their rows were the tail margin at ss -40 C, 0.133 V at code 31 and 0.35
V (at least 0.1 V), tune_high there at 4.132 GHz (at least 4.1) and the greatest swing of sample
2 at tt -40 C, 0.905 V (at most 0.92).

| corner, temp | simulated (ns) | ngspice (s) | wall (min) | CPU (min) |
|---|---|---|---|---|
| ss -40 C | 1992 | 324 | 5.5 | 5.5 |
| ss 27 C | 2168 | 407 | 6.9 | 6.5 |
| ss 125 C | 2204 | 425 | 7.2 | 6.9 |
| tt -40 C | 1792 | 335 | | |
| tt 27 C | 1876 | 360 | 6.1 | 5.9 |
| tt 125 C | 1912 | 405 | | |
| ff -40 C | 1800 | 359 | 6.1 | 5.9 |
| ff 27 C | 1808 | 420 | 7.1 | 7.1 |
| ff 125 C | 1852 | 299 | 5.0 | 5.0 |
| tt -40 C, samples 1 and 2 | 708, 752 | 130, 143 | | |
| tt 125 C, samples 1 and 2 | 800, 796 | 173, 144 | | |

The tt runs and their samples shared one signoff call each, so only ngspice's own elapsed time
is given for them. Each process ran on one thread, and its CPU time was within 6 % of its wall
time. The nine nominal runs come to about 55 core-minutes against the share of 90. The samples
take 2.2-2.9 minutes, so 20 of them come to 44-58 against 60. This is the tighter share. The two
samples at tt 125 C simulated the same 160 thousand timepoints in 144 and 173 s, which shows how
much the machine's load alone moves a run.

Nearly all of a run is ngspice's transient. At ss -40 C it took 321 of the run's 324 s. The
bench's readings took 1.4 s, and reading back the written waveforms took 1.8 s, so the session's
stops and resumes cost nothing we could measure. The transient took 399,348 timepoints at the 5
ps step (62 rejected), with 3.14 Newton iterations a point. Of its time, the device load took
231 s (72 %), factoring 47 s, solving 15 s and the truncation check 13 s. The matrix has 1200
equations. 579 of them are the body nodes of the kit's MOSFET model, three for each of the 193
MOSFETs, so the cost follows the device count. The bias block holds 72 of those MOSFETs and the
bench's nine kit inverters (band code, enable, hold, reset and the enable level) hold 36. The
first point, with start-up and four trials (216 ns), took 34 s, and the first point after the
vctrl ramp took 45 s, because the varactor gates need 200 ns to return after the ramp. Together
they are a quarter of the run. All runs are inside their share, so the step, the trial schedule
and the bench's drivers were left as they are.

The whole CI run of commit 1b7dd0b, on Magic's netlist and under its full load, took 12-15
minutes a swing sweep and about 5 a sample. Merging the fingers accounts for part of that drop.
We compared one point on both netlists with the vco bench's own deck at tt 27 C (commit 283088d)
with the band code, vctrl and vint held at the bench's settled level, a 400 ns transient and the
bench's readings (`osc_sweep::frequency` and `osc_swing::amplitude`) over 360-400 ns. Only the
cells file differed (build/merged against build/magic), and the decks were made by hand and not
kept.

| point | netlist | equations | ngspice (s) | frequency (GHz) | swing (V) |
|---|---|---|---|---|---|
| code 0, 1.35 V, vint 0.5014 V | Magic | 1455 | 129.8 | 4.337425359 | 0.81472211 |
| code 0, 1.35 V, vint 0.5014 V | merged | 1200 | 78.1 | 4.337425359 | 0.81472211 |
| code 31, 0.35 V, vint 0.3732 V | Magic | 1455 | 84.8, 100.9 | 3.660494791 | 0.82397886 |
| code 31, 0.35 V, vint 0.3732 V | merged | 1200 | 76.8, 85.2 | 3.660494791 | 0.82397886 |

Frequency and swing agree to every printed digit, far inside the 0.1 % that the reduction needs,
and both netlists took the same 80,026 timepoints and the same iterations to within one. The
merged netlist took 40 % less time at code 0 and 9-16 % less at code 31, where two runs of each
show how far the machine's load moves these times. The fixed-seed mismatch samples are drawn in
netlist order, so the merged netlist draws other samples than Magic's did, and the sample
figures above and in the sign-off are those of the merged netlist.

### Merged fingers

Magic extracts every finger of the bank switches and the varactors as a device of its own, 41 in
the bank and 48 in the varactor, and a deck's cost follows its device count. `make layout` now
writes a second netlist of each cell into build/merged, in which `scripts/fingers.tcl` joins
identical parallel fingers (the same model, the same four nodes in the same order and the same
w, l, areas and perimeters) into one device with m and mult set to their count. Capacitors,
resistors and every other line are kept as Magic wrote them. Edge fingers, whose areas
differ, and fingers with drain and source the other way round stay apart, so the bank keeps 25
devices and the varactor 13. Every bench of `signoff/pll.toml` simulates the merged netlists,
and `-D extracted=build/magic` gives Magic's own.

The merged netlists are signed off as the project's extraction. `signoff run
signoff/bank.toml` at commit 7ab04ee gives SIGNOFF PASS: LVS matches the bank's 95 devices and
9 ports and the varactor's 36 devices and 4 ports against the schematics, the wiring is 744.4 fF
in the bank and 1401.1 fF in the varactor (the same 146 and 63 capacitors as in Magic's
netlists), cap_overlap reads 72.85 % at ss 125 °C (at least 30 %), and the layout fault
bank_switch_fingers is still caught by LVS (bit 4's switch at W=52 against 104 um).

`make fingers-compare` runs the osc bench at tt 27 °C (code 13, vctrl 0.85 V, the AAC settled
for 500 ns from enable) on both netlists and fails where frequency or swing differ by more than
0.1 %. The run below is from commit 5909a94, extracted layout, on the shared 8-core machine at
a load of 4-6.

| netlist | MOSFETs in the deck | f (GHz) | peak swing (V) | ngspice (s) | simulated ns a second |
|---|---|---|---|---|---|
| Magic | 244 | 3.99349 | 0.810533 | 155.3 | 3.80 |
| merged | 193 | 3.99349 | 0.810532 | 111.4 | 5.29 |

An earlier pair of the same runs at a load of 7-8 (commit fbc6746) took 131.8 and 104.3 s, so
the merged deck takes 21-28 % less time. The frequency is the same to six digits and the swing
differs by 0.0001 %. The kit's FETs are subcircuits, and ngspice honours m on them here: had it
dropped m, the varactor would have kept 13 of its 48 fingers and the frequency would have moved
by far more than 0.1 %. Note that the fixed-seed mismatch samples are drawn device by device in netlist order, so the merged netlist
gives different samples from Magic's (one draw for each merged device, its sigma scaled by
1/sqrt(mult) in the kit's models).

The same saving holds in the loop benches, which ran with the same figures to the last printed
digit on both netlists (commit 5909a94's benches, load 7-8):

| bench | Magic (s) | merged (s) | saving |
|---|---|---|---|
| cycles at tt (`signoff sim signoff/pll.toml cycles --corner tt`) | 387 | 298 | 23 % |
| its oscillator sweep | 136 | 104 | 24 % |
| its whole transistor loop, 108 ns | 247 | 191 | 23 % |
| drift at tt −40 °C (`... drift --corner tt --at temp=-40`) | 234 | 167 | 29 % |

Both netlists take the same time points and Newton iterations. Each merged finger takes five
equations out of the matrix, which are the kit model's internal nodes (1449 to 1194 in the
oscillator sweep, 5598 to 5343 in the whole loop).

### Loop benches

The loop filter on this commit is R1 15.6 kOhm, C2 0.05 pF, R3 1 kOhm and C3 0.1 pF. At tt the
benches give, on the extracted bank and varactor with fingers merged:

| bench and run | figures | rows |
|---|---|---|
| lock, `signoff sim signoff/pll.toml lock --corner tt`, commit fbc6746 | band 12 at 0.842 V, 998.7 ps at the start, phase_err_ps 0.649, drift over the last ten cycles 0.488 ps, settled into 20 ps at 0.882 us | lock_typical and lock_corners at most 20 ps: met at tt |
| cycles, `... cycles --corner tt`, commit 5909a94 | ratio 32, correction_sign 1, 24.55 mW, tap duty 49.36 %, restart latency −10.9 ps | lock_count, lock_sign, power, tap_duty: met at tt |
| drift, `... drift --corner tt --at temp=-40`, commit 5909a94 | band 12, vctrl for 4.0 GHz 0.795 V at −40 °C, 0.777 V at 27 °C, 0.746 V at 125 °C, 0.658-0.992 V from the accepted window edges | drift_low, drift_high: met at tt −40 °C |

The settling of 0.882 us is inside the 1.5 us that the cold-lock budget allows for phase
settling into 20 ps, though the run starts from 1 ns of phase error against the budget's 0.5 ns.

Where the time goes, from ngspice's own counts (`rusage all`, now written to every loop
session's log and to the lock deck's log). The lock deck's counts are from a second lock run at
commit 5909a94, which gave the same figures.

| deck | MOSFETs | equations | time points | step | iterations a point | wall |
|---|---|---|---|---|---|---|
| lock: tuning run of the oscillator for the fit, 294 ns | 193 | | | 5 ps | | 47-50 s |
| lock: settling run, 2.0 us | 800 | 4375 | 103,017 | 20 ps limit, 19.4 ps mean | 3.36 | 593 and 785 s |
| cycles: oscillator sweep, 573 ns | 193 | 1194 | 114,643 | 5 ps | 3.16 | 104 s |
| cycles: whole transistor loop, 108 ns | 965 | 5343 | 21,785 | 5 ps | 3.24 | 191 s |
| drift: 30 batch runs of one oscillator (90 ns pre-runs, 19 and 8 ns readings) | 193 | | | 10 and 5 ps | | 167 s |

Every deck runs at its step limit nearly everywhere (2 rejected points of 103,017 in the lock
deck, 35 of 114,643 in the sweep and none in the whole loop), and Newton takes between three and
four iterations a point. The stops of the sessions cost nothing measurable, since the sweep's
time points add up to its simulated time at 5 ps. Device evaluation takes 71-74 % of the
analysis time and the sparse factor 9-15 %, so the time follows the device count times the
number of points. Of the lock deck's 800 MOSFETs the lock window holds 358, the pump 106, the
detector 101 and the bias block 72. The lock window stays, because it loads up, dn, ref_clk and
fb as in pll4g, and a 50 ps step limit has already been shown to move the phase error (Loop on
transistors). The same lock deck took 593 s and 785 s in two runs with the same time
points, so about a quarter of a run's time depends on what else the machine is running. In
drift the 30 runs each pay for ngspice's start (reading the kit's models, expanding the deck
and its operating point). One of its 8 ns curve decks took 2.48 s, and the same deck stopped at
10 ps took 1.32 s, so about 40 s of the 167 s is starting. The copies run apart because
ngspice's subcircuit expansion grows with the square of the deck (scripts/osc_sweep.tcl), and
each starts from its own .ic, which a session cannot alter between runs, so they stay apart. The
only cut found here that leaves the simulated circuit as it is was the merged fingers.

At these times the three lock runs take 33-42 core-minutes against a share of 45 (11-14 minutes
a run at tt), three cycles runs about 15 against 25 (5.0 minutes at tt) and six drift runs about
17 against 30 (2.8 minutes at tt −40 °C). Only tt was run here, so the ss and ff runs may differ.

### agree

One agree run a corner took 42.2 (ss), 43.3 (tt) and 46.5 minutes (ff) of wall time and 41.7,
42.8 and 45.9 CPU-minutes, 130.4 in all against the architecture's share of 105 (35 a corner)
(`signoff sim signoff/pll.toml agree --corner C -j 1 --samples 0`, commit 0dc21da with the
pump's 0.1 pF replica, three at a time beside other simulations on the machine's eight cores).
The transistor loop takes 83-85 % of a run.

| part | ss | tt | ff |
|---|---|---|---|
| sweep | 170 s | 173 s | 196 s |
| free run | 113 s | 121 s | 151 s |
| band, pump, filter and lag fits, model in lock | 98 s | 101 s | 112 s |
| transistor loop to 1107 ns | 2149 s | 2198 s | 2326 s |
| model step | 2 s | 2 s | 3 s |
| whole bench | 2533 s | 2596 s | 2788 s |

At ff the loop ran 223,089 time points, all at the 5 ps limit and none rejected, and device
evaluation took 1708 s of its 2295 s of analysis (ngspice's counts in the loop session's log).
The time therefore follows the simulated span, and no cut was found that leaves what is
simulated as it is. Ending the settling fit at 0.7 us instead of 0.9 us would take 200 ns off
the loop, about 7 minutes at ff, but it changes the measurement, and the model's fitted
settling at ff, 751 ns, lies beyond such a record, so the bench would stop there.

### Loop benches at twice their time

The clean-clone CI run of commit a8f63fd took 146 minutes and 1035.4 core-minutes, with lock,
agree and cycles at about twice their time in the run of commit 51b5d3a. The cause was the
machine, not the circuits. The first 0.2 us of the lock deck at tt (10,313 points each) took
85.8 s at commit 51b5d3a and 91.4 s at a8f63fd alone on the machine, so the changes between the
two (among them the detector's input buffers, the pump's follower and R3) cost 6.5 %. Eight copies of the a8f63fd deck at once took
84-117 s each. The CI run had other simulations beside it, and its lock runs took 32-37 minutes
against 19-23 in a run alone.

Fix: the sign-off time is taken with nothing else on the machine. KLU now solves the
pump-in-lock, pump-lag, lock-window and jitter decks. The lock window's detector deck at tt
-40 C took 151 s before and 102 s after, with the same time points and waveforms within 0.5 uV.
A pump-in-lock deck took 53.7 s before and 47.9 s after. The clean-clone CI run of commit
5879dd2, alone on the machine, took 111 minutes and 782.6 core-minutes (README.md, Sign-off
time), still over the shares of agree, lock, vco, model and the faults.

The pump-in-lock runs (three a corner) put model at 31.3 core-minutes against 30. The R1 fault
reruns them as well, which puts the faults at 59.4 against 40. A 40 ps step limit in the
pump-in-lock deck cut its time by a quarter but moved single periods' charges by up to 6.6 fC at
vcp 0.35 V (tt -40 C), so the limit stays at 20 ps. The lock window is the larger cost: the
first 0.2 us of the lock deck at tt took 98.5 s with it and 44.3 s with its instance taken out.
It held 358 of the deck's 800 MOSFETs at commit 5909a94 (Loop benches, above), mostly its two
replica detectors and five flip-flops, and it is also in the whole-loop and pump-in-lock decks.
