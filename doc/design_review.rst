Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below stands with the failing case they worked, its severity, the fix now in the design, and
the test or run that covers it. A later reading of the plan added C1 to C3.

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
       1.48-2.29 MHz and at least 58 deg. The bandwidth rows at every corner wait for the model.
   * - R3
     - A chord Kvco over the whole vctrl window misstates the local slope on edge bands by up
       to 50 %, so the model's bandwidth misleads.
     - serious
     - Kvco is the local slope where a band makes 4.0 GHz, from a +-50 mV step.
     - Local slopes are reported by the oscillator bench. The slope-extraction test and the
       model comparison on both edge bands wait for the loop model.
   * - R4
     - A 5 % pump mismatch with a 400 ps reset pulse gives a 20 ps static offset, the whole
       lock limit.
     - serious
     - Replica amplifier in the pump (mismatch under 2 % over 0.35-1.35 V) and a reset pulse of
       100-250 ps at every corner.
     - The pump benches give t_r of 136-243 ps and a mismatch within 1.5 % over 0.35-1.35 V at
       every corner and temperature end. The measured offset is at most 6.6 ps except at ss
       -40 C with vcp at 1.35 V, where it is 19.8 ps (listed in signoff/pending). In the whole
       loop the lock bench settles at 8.1 ps (tt), 11.2 ps (ss) and 5.3 ps (ff) after 3 us,
       and reads 2.8, 4.1 and 3.6 ps after 1.5 us, while the error still creeps toward its
       offset.
   * - R5
     - A frequency-count lock detector misses slips under 31 MHz and stays locked when ref_clk
       stops.
     - serious
     - Lock from phase, declared after 64 clean cycles, lost on a slip; a watchdog on fb/2.
     - Waits for the logic and the lock window sampler (listed in signoff/pending).
   * - R6
     - Sign-off CPU time of the first plan was about 48 core-hours.
     - serious
     - One transient per corner sweeps all codes, mismatch only at the worst point, and the
       split lock form where the whole loop passes 30 minutes a corner.
     - Measured wall times on one core, on the machine the benches were written on: the osc
       bench takes 23 s for 590 ns, the whole loop 36 s for the 83 ns of the cycles bench at a
       2 ps step and about 480 s for a 3 us lock run at a 5 ps step. On the slower cores of a
       later machine the cycles bench takes 198-204 s and the 1.5 us lock run 1178-1274 s
       (signoff run, six runs side by side). The whole loop stays under 30 minutes a corner,
       so the lock row uses the whole transistor loop. The make target that compares 50 and
       200 steps a cycle on one code is not written yet.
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
     - Waits for the logic, the window comparator and the drift bench (listed).
   * - C1
     - fb leading ref resets the PFD before the lock window samples, so an early fb is never
       flagged and lock is declared while the loop still acquires.
     - serious
     - The lock window samples UP and DN at t_r + 100 ps after both the ref and the fb edge,
       and flags a cycle if either sample is high. The logic bench tests both signs.
     - Waits for the lock window sampler and the logic (listed in signoff/pending).
   * - C2
     - Noise on the varactor bias vbv tunes the oscillator with about the gain of vctrl but is
       left out of the jitter estimate.
     - serious
     - vbv has a kit RC low-pass in the bias block, and the jitter estimate must add the noise
       of vbv and its feed resistors through the simulated tuning gain.
     - The bias_noise bench (.noise, tt) gives vbv 88 nV/rtHz at 100 kHz and 20 nV/rtHz at 1 MHz,
       with the kit RC filter ahead of the output follower that feeds the varactor's group
       divider. The jitter estimate that must carry this term is not built (listed in
       signoff/pending).
   * - C3
     - The drift bench tests one start voltage per corner, while calibration accepts any vctrl
       in 0.705-0.995 V.
     - moderate
     - The drift bench starts each chosen band at both edges of the accepted range and reports
       the worst vctrl across temperature.
     - Waits for the drift bench (listed in signoff/pending).
