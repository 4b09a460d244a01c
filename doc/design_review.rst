Design review
=============

Each finding of the plan's design review stands below with its failing case, its severity,
the fix now in the design, and the test or run that covers it. A later reading of the plan
added C1 to C3, and the A rows come from the design work itself.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tank sits at 0 V common mode, so an nMOS stage hung directly on tp/tn sees at most
       0.4 V of Vgs. The buffer never switches and every band count is zero.
     - serious
     - Every stage on the tank is AC-coupled through cap_mim_m3_1 with a res_high_po bias to
       its own common mode (vco_buf, aac detectors, varactor gates).
     - The osc_tune and osc benches load the tank with the real vco_buf and first cml_div2. The
       r1_tank bench drives the chain from the transistor tank with the swing held at 0.68 V at
       ss 125 C and ff -40 C (results in R1_RESULT).
   * - R2
     - The first-cut filter crosses under 1 MHz at 100 MHz/V and loses margin at 200 MHz/V once
       the varactor capacitance on vctrl and the PFD delay are counted.
     - serious
     - Filter sized from the exact G(s) with varactor load and a half-period PFD delay: Icp
       200 uA, R1 13 kOhm, C1 40 pF, C2 1.0 pF, R3 2 kOhm, C3 0.3 pF.
     - budget.py prints crossover and margin at 100, 150 and 200 MHz/V with R and C at +-20 % and
       0.3 or 0.7 pF of varactor: 1.21-2.47 MHz and at least 54.3 deg. At the measured tt
       figures (Kvco 97-152 MHz/V, 0.27-0.73 pF on vctrl, 250 uA near-lock pump gain) it gives
       1.48-2.29 MHz and at least 58 deg. The model bench gives the rows at every corner (A4, A7).
   * - R3
     - A chord Kvco over the whole vctrl window misstates the local slope on edge bands by up
       to 50 %, so the model's bandwidth misleads.
     - serious
     - Kvco is the local slope where a band makes 4.0 GHz, from a +-50 mV step.
     - The model bench takes Kvco as the local slope of a quadratic through the three nearest
       of nine vctrl points, at each band's own lock point, and prints Kvco max/min. The
       measurement test (tests/model_kvco.test) returns 200 and 84 MHz/V on a tanh curve whose
       chord is 152. The fitted Kvco at tt, band 13, is 167.1 MHz/V at 0.869 V (model bench)
       against 154.5 MHz/V from a +-50 mV transistor step at 0.849 V with the top's tank wire
       loads (agree bench at tt). make agree-edges runs agree on the bands that lock nearest each
       end of the window at tt, ss and ff (doc/agree_edges.md). With the settled set-up
       (commit da2c7c2, extracted bank and varactor) four of the six runs agree within
       3.5-15.2 %. The low-end band misses at ss (136.8 %, overshoots either side of the 10 %
       band) and at ff, where it locks at 0.365 V on 55 MHz/V and does not settle in the
       bench's time (listed in signoff/pending).
   * - R4
     - A 5 % pump mismatch with a 400 ps reset pulse gives a 20 ps static offset, the whole
       lock limit.
     - serious
     - Replica amplifier in the pump (mismatch under 2 % over 0.35-1.35 V) and a reset pulse of
       100-250 ps at every corner.
     - The spur bench prints t_r, eps and the settled static offset at vctrl 0.35, 0.85 and
       1.35 V at every corner and temperature end: 157-163 ps, -0.2 to -0.4 % and 7.5-8.8 ps at
       tt, and at ss -40 C up to -1.42 % and 22.7 ps at 1.35 V, over the 8 ps budget (listed in
       signoff/pending as pump_offset). The lock bench gives 4.8 ps at tt.
   * - R5
     - A frequency-count lock detector misses slips under 31 MHz and stays locked when ref_clk
       stops.
     - serious
     - Lock from phase, declared after 64 clean cycles, lost on a slip; a watchdog on fb/2.
     - The logic bench (RTL in Icarus through d_cosim around a behavioural loop) runs a cold
       lock, fb 1 ns early and late, a two-cycle slip, the reference stopped for 1 us, a band
       forced by register and a calibration that can't succeed: 0 failed checks, cal_fail set
       with lock low. A single-cycle slip is caught by the lock window, which flags every
       cycle of it; the edge difference ignores one count of synchroniser skew.
   * - R6
     - Sign-off CPU time of the first plan was about 48 core-hours.
     - serious
     - One transient per corner sweeps all codes, mismatch only at the worst point, and the
       split lock form where the whole loop passes 30 minutes a corner.
     - make signoff prints the sign-off's CPU time. Measured on a shared machine, the whole loop
       runs about 0.3 ns/s with the lock window and window comparator, so CI runs the split
       form: the lock bench settles the loop with the oscillator and dividers fitted at its
       corner (19-22 minutes a corner), cycles runs ten cycles of the whole loop, and the
       whole loop locks outside CI (make lock-full). Tune and drift sweep groups of
       four codes from settled AAC states, swing and spur mismatch samples run at the nominal
       runs' worst points with a check in each nominal run, and agree runs in CI on the middle
       band only (17-22 minutes a corner on its own, of which the transistor loop takes 13-18),
       with the edge bands outside CI (make agree-edges). make step-bound gives a 0.127 % low frequency at 50 steps a cycle against 200
       (doc/step_bound.md). Tune and drift run each oscillator copy in a deck of its own,
       because ngspice's subcircuit expansion grows with the square of the deck. Sixteen
       copies spent 82 s of a 108 s run in it. With the judged figures unchanged to 0.1 mV and
       0.1 MHz, tune took 145 s instead of 303 s at ss 125 C and 127 s instead of 500 s at ff -40
       C, and drift 151 s instead of 232 s and 146 s instead of 298 s (`signoff sim` of each
       bench, schematic).
   * - R7
     - A core sized for unity loop gain on the bare coil never starts once the tank is loaded.
     - serious
     - Start-up rule gm*R_p,loaded >= 4 at ss, 125 C, 1.71 V with the AAC at its largest tail.
     - The osc_gm bench at ss 125 C, 1.71 V with the tail fully on gives gm*R_p of 7.35 at code 0
       and 4.55 at code 31. The osc_aac bench starts from a 100 uA kick within 8.2 ns at ss
       125 C and 6.3 ns at ss -40 C at codes 0 and 31, and vint settles inside its range.
   * - R8
     - The drift budget overruns the half-window when the band is chosen at one temperature end.
     - moderate
     - Lock in the chosen band, check vctrl against Vmid +- 0.125 V, step one band if outside.
     - The window comparator (vwin bench) trips within 5.8 mV of vmid +- 0.125 V at tt, ss and
       ff. The drift bench picks the band by the logic's rule (scripts/band.tcl, the same
       rule as rtl/band_search.sv, checked against each other by make logic_unit) at each
       temperature end; its figures are in the README and drift_high stays in
       signoff/pending.
   * - C1
     - fb leading ref resets the PFD before the lock window samples, so an early fb is never
       flagged and lock is declared while the loop still acquires.
     - serious
     - The lock window samples UP and DN after both the ref and the fb edge, where a locked
       cycle's pulses have ended, and flags a cycle if either sample is high. The logic bench
       tests both signs.
     - The lockwin bench, with the kit cells extracted from their layout, flags fb 200 ps early
       and 200 ps late and passes a locked cycle at tt, ss and ff, -40 and 125 C, with its
       sampling clocks 145-270 ps after a locked cycle's UP pulse ends. The logic bench runs
       both signs of phase error.
   * - C2
     - Noise on the varactor bias vbv tunes the oscillator with about the gain of vctrl but is
       left out of the jitter estimate.
     - serious
     - vbv has a kit RC low-pass in the bias block, and the jitter estimate must add the noise
       of vbv and its feed resistors through the simulated tuning gain.
     - The jitter estimate (model/jitter.tcl, run by the model bench at ss 125 C) weighs the
       .noise of the varactor gates, which carries vbv, its feed resistors and the varactor
       bias resistors, with the tuning gain of vbv measured in the same impulse run (-81
       MHz/V at ss 125 C).
   * - C3
     - The drift bench tests one start voltage per corner, while calibration accepts any vctrl
       in 0.705-0.995 V.
     - moderate
     - The drift bench starts each chosen band at both edges of the accepted range and reports
       the worst vctrl across temperature.
     - The drift bench holds, at each temperature end, the frequency that the chosen band makes
       at vmid - 0.145 V and at vmid + 0.145 V, and reads the vctrl for it from the band's
       own curves at -40, 27 and 125 C; vctrl_min_v and vctrl_max_v are the worst of both
       starts.
   * - A1
     - The oscillator benches took their bias from supply dividers, so vbv, the varactor's C-V
       position and the 4.0 GHz band at ss and ff were not the loop's.
     - serious
     - Every oscillator bench instantiates the bias block. That showed the AAC's divider pulling
       the bias block's vref to 0.66 V (swing 0.63 V); vref now has a follower and is set to
       0.89 V.
     - osc bench at code 13 with the bias block: 0.793 V (tt), 0.863 V (ss 125 C), 0.784 V (ff);
       the bias bench carries the AAC divider as vref's load.
   * - A2
     - The loop benches held band, vctrl, AAC state and restart latency typed in from earlier runs.
     - moderate
     - The cycles and lock_full benches sweep the oscillator at vmid and pick the band by the
       logic's rule. cycles reads the restart latency by stopping its own run before the pump
       starts, lock_full in a pre-run. The lock bench applies the same rule to its fitted
       oscillator. lock and lock_full fail if vctrl leaves vmid +- 0.145 V.
     - lock and cycles benches at tt, ss and ff (README).
   * - A3
     - The lock run ends while the error still creeps toward the static offset.
     - minor
     - The lock bench prints phase_drift_ps, the movement over its last ten cycles.
     - lock bench: 0.21 ps over ten cycles at tt (settling run, 2.5 us).
   * - A4
     - Kvco falls to 50-70 MHz/V near the top of the window at 125 C, which takes the crossover
       under 1 MHz.
     - serious
     - A third varactor group with its gates at vbv, now 1.50 V, above the former upper group,
       which moves to 0.82 vbv.
     - model bench: Kvco 86-173 MHz/V and crossover 1.43-2.66 MHz over tt, ss and ff at -40
       and 125 C with the former filter and a static pump; 1.18-2.01 MHz with the pump's lag and
       the filter of A7 (model fitted to schematic blocks).
   * - A5
     - The tuning range has little margin at the corners.
     - moderate
     - None needed so far.
     - tune bench: f_high at least 4.136 GHz (ss -40 C) and f_low at most 3.827 GHz (ff -40 C),
       with the three-group varactor (whole sign-off run).
   * - A6
     - The AAC must keep the core current-limited.
     - serious
     - The swing bench prints the tail's saturation margin at its worst point.
     - swing bench (schematic): 0.238 V at ss -40 C and 0.289 V at ss 125 C, read while the AAC
       moves.
   * - A7
     - The model's crossover took the pump as its static gain, while the transistor loop follows
       a pump that delivers part of each pulse's charge through a 30-80 ns lag. With the lag the
       least margin is 46.5 deg at ss -40 C.
     - serious
     - The model bench measures the lag at vmid with the detector, pump and filter blocks and
       carries it into every band's crossover and margin and into its model runs. The filter
       moves to R1 13 kOhm and C1 60 pF, which lowers the crossover away from the lag.
     - model bench at tt, ss and ff, -40 and 125 C: 1.18-2.01 MHz and at least 54.2 deg
       (model fitted to schematic blocks, one run a point); agree bench at tt, ss and ff.
   * - A8
     - The agree bench compared a model with a transistor loop that was not in the same state.
       The transistor run stopped once the error had entered 10 % of the step, before its
       overshoot had peaked, and its oscillator was up to 5.4 MHz off 4.0 GHz at the step
       (ss), where the model started on frequency. Model and transistors looked 194-227 % apart.
     - serious
     - The transistor run goes on until its overshoot has passed, up to 0.96 us. The model
       starts at the frequency that the last two errors before the step give, and runs at a 5 ps
       step so that its detector sees fb to within 5 ps.
     - agree bench at tt, ss and ff (schematic against the model fitted to it): 3.7 %, 13.3 %
       and 11.4 % from one transistor run a corner with the model rerun at 5 ps
       (doc/failures.md, Loop model); the CI figures are in README.md.
   * - V2
     - The swing rows were extrapolated. Each point dwelt 10 ns against an AAC time constant
       of 60-250 ns, and the settled swing came from the detector error, which moved a point
       by up to 71 mV at tt -40 C and 150 mV in a mismatch sample.
     - serious
     - The swing bench holds vint at trial levels and takes each point where the integrator's
       mean current is zero, its own settled state, and fails where the swing still to come
       exceeds 30 mV. The AAC's replica runs at eight times the detector's mean current and
       the detector's gate bias moved to 0.56 vref, so the set swing no longer climbs with
       temperature. The bench runs at a 5 ps step, because at 20 ps the detector misread the
       peaks and spread the swing over codes by 0.12 V where the circuit spreads it by 25-50 mV.
       Mismatch samples take codes 0, 8, 16 and 31 at both vctrl ends.
     - swing at 5 ps (schematic core and AAC, extracted bank and varactor, one signoff sim run
       each): 0.782-0.814 V at ss -40 C, 0.797-0.877 V at tt -40 C, 0.813-0.880 V at ff
       -40 C, 0.819-0.872 V at ff 27 C (before the soft start); the CI run gives every corner
       and the mismatch samples (README.md).
   * - V5
     - agree stepped a loop that had not settled, with the model starting from equal vcp, C1
       and vctrl and both judged about zero.
     - serious
     - The transistors' lock point comes from two free runs, the AAC starts from its limit
       there, the loop holds with the pump on before the step, the model starts from the
       transistors' vctrl, vcp, C1 and frequency, each loop is judged about its own final
       error, and an rms trajectory error is printed. The bench fails when the state is more
       than 1 % off at the step.
     - agree, state read as means over a reference period and the pump enabled after fb's
       first edge: 11.1 % at ss (0.97 % off at the step), 11.8 % at tt, 13.4 % at ff, one run
       a corner at commit f233adb (attempts in doc/failures.md, Loop model).
   * - V6
     - A vctrl step returned through slow varactor gate bias paths and the AAC, a 20-40 ns lag
       at ss that the model lacked.
     - moderate
     - Gate resistors of about 4 ns, divider taps bypassed to vbv, and 20 pF more on vbv in
       the bias block. The remaining slow modes are two lags in model/vco.va and in each
       band's margin.
     - osc_step at tt 27 C, ss 125 C and ff -40 C (extracted bank and varactor): 95 % within
       3.1-3.4 ns with the AAC free and 5.2-8.1 ns held; ff at 1.35 V not run.
   * - V7
     - Off bank switches had drains at vdd, and the start-up swing reached 1.55 V peak
       differential.
     - moderate
     - Off drains biased at 0.58 vdd. The AAC's integrator resets to a 1/85 replica of the
       tail instead of vss, so the tail leaves reset at 4-6 mA, and where that does not start
       the core the integrator lowers vint until it does.
     - osc_stress (schematic core and AAC, extracted bank and varactor): start-up peak
       1.035 V at ff -40 C, 1.105 V at ff 125 C, 0.799 V at ss -40 C, 0.753 V at ss 125 C,
       no terminal over the rating (doc/failures.md, Oscillator).
   * - V8
     - No row held the core current-limited, and the tail margin was printed as a mean.
     - moderate
     - Row tail_margin reads the cycle's least Vsd - Vdsat of the tail at the settled swing.
     - swing at 5 ps: 0.133 V at ss -40 C, 0.347 V at tt -40 C, 0.582 V at ff -40 C (one run
       each, schematic core and AAC, extracted bank and varactor).
   * - P2
     - An AAC below 150 kHz recovers a wake dip too slowly, one above 20 MHz loses its margin
       to the detector pole.
     - serious
     - The integrator's tails run at four times the bias, and the tuning lag is handled as in
       V6.
     - osc_aac prints recover_ns, read from the tank: 229 ns at ss -40 C and 90 ns at ff
       125 C after a wake (code 13, 0.85 V, schematic); tt was not run.
   * - V13
     - The sign-off no longer fitted CI. The clean-clone run of commit 1b7dd0b took 115 minutes
       on 8 cores and 656 core-minutes, because the swing sweeps simulated every extracted
       finger as its own device, tuning and swing ran separate sweeps, and the longest run,
       agree at ff, was queued at minute 44.
     - serious
     - The locked rows list the longest runs first. One bench, vco, reads tuning, swing and tail
       margin on the same settled points. The drawn cells are simulated from Magic's
       extraction with each transistor's fingers merged (bank 41 to 25 devices, varactor 48 to
       13), which gave the same frequency and swing as Magic's netlist to every printed digit
       at two points. agree runs one free run instead of a pre-run and two free runs. The R1
       fault reruns the model bench, and the swapped pump reruns cycles, because the spur bench
       stops on a pump that pushes the wrong way before any row can read it.
     - `make fingers-compare`; the clean-clone CI run of commit 6046a4c (60 minutes
       on 8 cores, 402.4 core-minutes, each bench's share in README.md).
   * - V14
     - The pump's matching loop followed vcp with a 4 pF replica capacitor, which puts about
       -10·D·C_rep on vcp at UP duty D. At 2, 4 and 7 ns of UP in each 8 ns the period
       currents swung 36.4, 19.7 and 11.2 % peak to peak and drove vcp to -0.66 V (pump_duty
       at ss -40 C, commit bd83125).
     - serious
     - 0.1 pF on the replica, a dump follower of three OTAs with eight times the tail current,
       and 1 pF on iref against the ripple that each pulse put on vbp. No limit cycle remains,
       but UP still delivers 4.6-12.5 % under the pump's gain and vcp leaves the window at UP
       7 ns, so the duty cases stand in `signoff/pending` (pump_duty). 8 pF from vbp to vdd
       passed every ff case but lowered the least crossover to 1.08 MHz and was taken out.
     - pump_duty at ss and ff, -40 and 125 C (`make pump-duty`, schematic, commit 11986e5);
       pump_step, offset, cp and model at ss -40 C and ff 125 C (doc/failures.md, Phase
       detector and pump).
   * - V15
     - agree's settling figure jumped with the overshoot (136.8 % on the low-end band at ss,
       with overshoots of 9.39 and 10.86 % either side of the 10 % band), and both loops did
       not start from one state.
     - serious
     - Settling is read where a fitted damped pair and real pole enter the band, with the
       crossing figure printed beside it. Both loops start from one pump-off free run of the
       whole loop, the model's band curve is shifted to its frequency and fitted about the lock
       point it gives, both final errors come from the model's static error, and the bench
       fails where the error drifts more than 1 ps a period before the step. The model still
       misses 20 % at every corner, and stands in `signoff/pending` (agreement).
     - tests/envelope.test (known envelope within 5 %, overshoots 1.5 % apart across the band
       within 20 %, short or garbled records fail); agree at tt, ss and ff and agree_low at ss
       and ff at commit 0dc21da (doc/failures.md, Loop model); agree in the CI run of commit
       6046a4c.
   * - V16
     - The least crossover sat 0.9 % above the 1 MHz row (band 30 at ff 125 C).
     - moderate
     - R1 15.6 kOhm, C2 0.05 pF, R3 1 kOhm, C3 0.1 pF.
     - model at every corner and temperature end: 1.160-2.095 MHz and at least 64.7 deg in the CI run of commit 6046a4c
       (model fitted to schematic blocks, bank and varactor extracted); spur and offset at ss
       -40 C (`signoff/pending`, pump_offset).
   * - V17
     - `make` on a fresh clone stopped at once, because nothing had built the drawn cells that
       the lock bench simulates.
     - moderate
     - The lock target builds the layout first.
     - `make` on a fresh clone of commit bd83125 with an empty HOME: layout built, then the
       settling run at tt gave 0.649 ps in 906 s.
   * - V18
     - Lock-window clocks were 0.14-0.22 ns pulses, under dfxtp_1's 0.21-0.45 ns minimum,
       so late never moved on extracted cells.
     - serious
     - A latch holds each clock low until the replica pulse ends.
     - lockwin rows, every corner, -40 and 125 C.
   * - V19
     - In lock, with the filter on vcp, the pump gave 25-30 % under the held gain that the model took.
     - serious
     - Matching low-pass on its own follower, R3 300 Ohm, gain taken in lock.
     - pump_lock_gain and model rows.
   * - V20
     - Swing with mismatch reached 0.94 V at ff -40 C; vco read it 23 mV low.
     - moderate
     - vctrl through the filter in vco; larger detector and replica, bias 0.621 vref.
     - swing rows at tt, ss and ff.
