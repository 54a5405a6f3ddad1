Design review
=============

The plan was read before design work by reviewers who had only the
specification and the plan, working by hand calculation. A second reading of
the plan added the cases R1 to R3. Each row gives the failing case, its
severity, the fix taken in the design and the test or run that covers it, with
whether that has run. Runs named here are signoff runs of signoff/corcdc.toml on
the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - An off trim plate left floating follows x beyond the rails and clamps
       through its own switch, so the reference period moves 1.5 to 3 % at
       1.3 V and 70 C and the step moves 15 to 20 % between corners.
     - high
     - The first cut pulled off plates to vss, which broke the trim law
       (L1). Each off plate now floats behind a shunt cell of half a unit,
       which holds it near the rails (L6).
     - trim_array at typ, slow_cold and fast_hot prints offplate_peak_mv: 76,
       155 and 55 mV in the whole sign-off run. ratio_error at 1.3 V and 70 C
       runs at every corner (README results).
   * - 2
     - The on-resistance of U2 and U3 adds to R1, so a small U3 puts the sensor
       ring 10 % or more below the equation.
     - high
     - U2 and U3 are about 400 Ohm at slow_cold (0.4 % of R1). R2 = R1/100.
     - frequency at typ: -7.70, -2.63 and -1.33 % at 1, 4 and 10 pF
       (frequency_equation, met). Extracted: not run, no layout yet.
   * - 3
     - A delay that does not scale with C is an offset c0 that a gain trim
       leaves in place.
     - high
     - U1 is a three-stage inverter, which cut the lag sum at 1 pF from 18 ns
       to 6 ns. The trim target carries the share of the offset that splits
       its error evenly between 1 and 10 pF (the plan's full c_off leaves
       c_off at every point, see the design notes).
     - linearity prints the fitted offset_ff at every corner: 82 fF at typ and
       167 fF at slow_cold. That drift is why ratio_error misses at slow_cold
       and 0.9 V (4.91 % FS at 0 C, 2.14 % FS at 70 C, attempt 1 in
       doc/attempts.rst, pending).
   * - 4
     - 2 pF fixed plus 31 units of 20 fF is 2.31 pF at mid-code with a 0.87 %
       step and a range of 13.4 %.
     - medium
     - C_nom = 2.0 pF at mid-code, now from 143 fixed cells and 31 trim units
       of two 11.2 fF cells each (the first cut had 40 fixed units and 31 trim
       units of 32.3 fF). Mid-code is (C(0) + C(31))/2.
     - trim_array at every corner (trim_range, trim_step, met): range 15.23 to
       15.25 %, step 0.985 to 0.988 %. The trim codes land at 8 (slow_cold),
       15 (typ) and 25 (fast_hot).
   * - 5
     - Period is affine in capacitance, so steps read from period are 2 to 3 %
       low against a 3 % window.
     - medium
     - Range and step are measured as capacitance by charge.
     - trim_array (trim_range, trim_step).
   * - 6
     - Unit mismatch gives the 15 to 16 carry a sigma of about 1.4 % of a step,
       so some parts exceed the 1 % step.
     - medium
     - The unit is two 7.2 um2 cells, sized by the step and the floating
       share. Not fixed.
     - trim_step_mismatch, a stretch row of the project's own with 10 samples:
       0.993 to 1.015 %, 1 of 10 samples over 1 % in the whole run of commit
       092ab05 (schematic). Listed as a miss.
   * - 7
     - x reaches 1.5 VDD, 1.95 V on the U1 gate at 1.3 V, and a standard ESD
       diode on sns_x would conduct.
     - high
     - The datasheet states the peak and duty. The host keeps en low between
       conversions, and the sns_x pad must not conduct within -VDD/2 to
       1.5 VDD.
     - startup and frequency print x_peak_v, x_min_v and g1_peak_v. At
       fast_hot 1.3 V with 10 pF, x and the U1 gate reach 1.91 V and -0.59 V.
   * - 8
     - A trim fed by single counts can settle one code off.
     - medium
     - The bench trims from ring frequencies. The product trim takes averaged
       counts.
     - tests/test_trim.py with +-1 count noise and a ratio 0.3 count from a
       step boundary (passes).
   * - 9
     - A stopped sensor ring stops clk_sns, and done never rises.
     - medium
     - start is synchronised into both domains. 2047 reference edges without a
       closed gate raise overflow and done. en low clears the sequence.
     - Counter testbench cases with clk_sns held and stopped mid-gate (pass).
       ``make short`` runs one conversion at typ with a 1 Ohm sensor, which
       needed about 1 ms of simulated time for the 2047-edge watchdog at
       100 kOhm, and one run there read done = 1 and overflow = 1 at
       923.9 us (bench notes). At 800 kOhm the watchdog needs about 7.2 ms.
       With conversions on the schematic, the same conversion ran at typ
       with benches/short.toml's settings but a 180-minute time-out (run
       build/lead/short, the convert deck with a 1 Ohm sensor, chgtol =
       3e-15, no stall): code
       2047, done = 1 and overflow = 1 at 7.246 ms, in 6,598 s of CPU.
       Met. ``make short`` runs it from benches/short.toml, whose time-out
       is 240 minutes.
   * - 10
     - Start-up counted from the ramp's start or end hides a slow start, and a
       bridge threshold at 0.9 V equals the slow_cold supply.
     - medium
     - Start-up counts settled periods from the supply or en at 90 %. Bridges
       switch at 0.3 and 0.7 VDD with equal delays.
     - startup at every corner: 2 cycles in both cases. The planted header
       fault fails the row (faults check, pass).
   * - 11
     - The CPU time of about 60 transistor runs was not budgeted.
     - medium
     - Trim points are one ngspice run a trial, then 1, 4 and 10 pF. The
       search reads mid-code, the code that the drawn unit law predicts and
       one neighbour, and gives up after six readings. Bench lengths are set
       in periods.
     - The whole sign-off took 38 minutes on 8 cores (260 CPU minutes),
       against 15 planned. The 10 pF conversion alone takes 15 minutes and the
       10 pF start-up at fast_hot 14. Not met, see the README.
   * - R1
     - The step measured as charge into x alone is not the step the ring sees.
     - medium
     - Capacitance is C_ring from C_dx and C_xg, both by charge, for the
       unit size, trim_range and trim_step (the linear 0.39 of the first cut
       was 7 % wrong, L1).
     - trim_array, and the period cross-check trim_period (L1).
   * - R2
     - A short low on start is seen by one clock domain only and ends in a
       false overflow.
     - medium
     - Four-phase handshake: done falls only after both domains have seen start
       low, and start may rise only while done is low.
     - Counter testbench, repeated conversions with the shortest legal low at 1
       and 10 pF (pass).
   * - R3
     - The gate opens after four sensor cycles while a ring may take 20 cycles
       to start, so a 1 pF conversion loses reference edges.
     - medium
     - The gate opens only after both domains have counted 20 cycles since en
       rose. Conversion benches raise start before en.
     - Counter testbench with start high at en and late clocks (pass). convert
       at typ with start high before en.

Review of the first landing
---------------------------

The first whole circuit was read again as a design review, with a clean-clone
CI run and runs around the landed core, and the revised plan by one more
reader. These rows carry its findings L1 to L9 in the project's terms. Runs
named here are on the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1
     - With off plates pulled to vss an off unit was C_u from x to ground, so
       the ring's own steps were 1.39, 1.16 and 0.99 % at codes 0, 15 and 30
       while the charge bench, weighting C_xg by a linear 0.39, read 0.985 %.
     - high
     - An off unit floats behind a shunt cell of its own, so it loads x by
       0.38 of a unit. trim_array measures C_dx and C_xg by charge and takes
       range and step from C_ring. Each unit has its own switch pair and plate
       node, drawn alike, so the drawn array keeps the law.
     - trim_array at every corner: range 15.18 to 15.20 %, step 0.993 to
       0.994 % (runs build/lead/ta2_*, met; the same in the whole run of
       commit e76a38e, and in the whole run of commit 7dc5486 15.18 to
       15.20 % and 0.993 to 0.994 %). trim_period checks the extracted
       ring's periods at six codes against C_ring, settled for 20 periods
       after each turn-off: 0.092 of a step at typ, 0.076 at slow_cold and
       0.121 at fast_hot in the whole run of commit 7dc5486, missed at
       fast_hot. The residuals bow at every corner, for a cause not yet known
       (design notes, Cross-check at fast_hot). Listed in signoff/pending.
   * - L2
     - c0 rose from 82 fF at typ to 167 fF at slow_cold, 0.9 V and 0 C, and
       ratio_error reached 4.91 % FS there.
     - high
     - U1's first two stages are equal ratioed stages whose switching NMOS is
       in moderate inversion at slow_cold, R1 is 800 kOhm with the body of
       every unit on n3, and x is compact.
     - c0 at every corner and every supply and temperature point of
       ratio_error (attempt 2 in doc/attempts.rst): 25.9 fF at typ, drift at
       most 4.2 fF. ratio_error at slow_cold, 0.9 V and 0 C: 0.83 % FS
       (schematic). On the drawn core all twelve points ran in the whole run
       of commit e76a38e: at most 0.74 % FS (typ, 0.9 V, 70 C), met; c0
       fitted 25.4 to 33.0 fF.
   * - L3
     - The static offset and half a trim step already took 1.36 % FS at
       10 pF, and the lead's 60 fF had not been counted.
     - high
     - The budget counts the lead and the core's own capacitance on x. The
       drawn x node is short: U1 sits above the resistor row's x end.
     - The trim bench prints c0, the chosen code and the predicted and
       measured error at each point. linearity prints the extracted wiring on
       sns_x and on the sensor ring's g1 beside c0: 0.52 fF and 11.7 fF in
       the drawn core.
   * - L4
     - The models configuration took 260 CPU minutes, and a clean-clone run
       failed on a time-out.
     - high
     - Gear with a tight truncation test, a step ceiling from R1 C, and
       records only as long as each figure needs (design notes).
     - Not met. The clean-clone run of commit 6031249 took about 620 CPU
       minutes for the models configuration (150 of them the five
       conversions at their time-out), and that of commit 7dc5486, with KLU
       as the linear solver, about 490 (the same 150), with 58 minutes of
       wall time for its spec check on 8 cores and 13 minutes of CPU for its
       longest finished run (trim_period at fast_hot). A whole conversion on
       the extracted core took 50 CPU minutes at 1 pF outside CI, and takes
       longer at larger sensors (design notes, Conversions at 800 kOhm). Three attempts are in doc/attempts.rst (Run
       time), and the target is listed in signoff/pending as run_time. The
       README lists each bench's share.
   * - L5
     - Stalled gear points were rerun with backward Euler, which reads ratios
       0.1 to 0.4 % high, so one figure could mix two integrators.
     - medium
     - Every figure uses gear. The backward-Euler rerun is gone. Every ring
       bench runs gear with the default trtol and chgtol = 1e-16, and a
       stalled point runs again from its start with the same method and
       tolerances and a ceiling scaled by 0.8, then 0.64; a point that
       stalls three times is unmeasured and fails its row.
     - The comparisons in the design notes (Integration method and step
       ceiling; Stalls on the drawn core): six settings read the 1 pF
       frequency within 0.006 %, and trtol = 0.5 against chgtol = 1e-16
       within 0.001 % at 4 pF and 10 pF. Each bench prints stalled_runs.
   * - L6
     - A floating plate with a small shunt swings past the rails at
       fast_hot, and its off NMOS clamps it.
     - high
     - The shunt is one cell, half a unit, so a plate stays near the rails.
     - trim_period prints the plate peaks and the off switch current at
       every corner, settled, after en rises and after a trim change. In the
       whole run of commit 7dc5486, with 20 periods of settling after each
       turn-off: at typ 167 mV below vss after en, 364 mV above vdd after
       the change from 15 to 16 (switch peak 0.99 uA), and 139 mV below vss
       settled; at fast_hot 236 mV below vss after en, 232 mV above vdd
       after the change (1.53 uA), and 140 mV above vdd settled (0.91 uA); at
       slow_cold at most 104 mV past a rail (0.95 uA).
   * - L7
     - A model with a fixed slope misses the ring by 1.8 to 2 % at 1 pF.
     - high
     - Slope and intercept fitted from the sensor ring at 2 and 8 pF, with
       the reference at code 31 so that the rings do not pull each other; the
       reference from the drawn unit counts, one cell by charge and the
       reference ring's extracted wiring (design notes, Model bench;
       Reference ring's wiring in the model; Sensor ring fit beside the
       reference).
     - model_agreement at every corner on the extracted core: 0.405 % (typ),
       0.532 % (slow_cold) and 0.907 % (fast_hot) in the clean-clone run of
       commit c368083, as in the single-bench runs build/m3_typ,
       build/m3_slow_cold and build/m3_fast_hot. The planted fault
       trim_bits (trim bits 3 and 4 exchanged where cdc_core wires the
       array) is caught: 7.90, 7.77 and 7.28 % at typ, slow_cold and
       fast_hot in the same run.
   * - L8
     - Counts after a fresh start repeat exactly, so their mean need not
       converge. Back to back with en high, fixed-length conversions still
       walk the gate's phase by a fixed step, and on the model the mean of
       16 missed 0.1 count at 5 of the 32 codes (worst 0.58).
     - medium
     - The product trim runs conversions back to back with en held high,
       and the counter opens each gate of a burst on the edge that closed
       the one before, so the codes telescope (design notes, Averaged counts
       at mid-code).
     - Logic bench on the model: 16 back-to-back conversions at 4 pF within
       0.1 count of 128 f_ref/f_sns, and the gate held for 127 cycles
       (planted fault gate_cycles) caught, in the clean-clone run of commit
       a746e54, in which both ran.
   * - L9
     - make setup installed into whichever python3 came first, which the
       system Python refuses.
     - low
     - make setup makes the project's own virtual environment.
     - .ci/run puts the system Python first on PATH and passes (clean-clone
       runs of commits e76a38e and 6031249).

Review of the drawn core
------------------------

The landing that drew cdc_core was read again as a design review, with a
clean-clone CI run of commit 06d40d6 and runs on the schematic beside it.
These rows carry its findings D1 to D7. Runs named build/exp, build/m_* and
build/p_* are single-bench runs outside CI, described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - No whole conversion ran on the drawn core. The five conversion runs
       ended at signoff's time-out with no value, and ``make convert`` ended
       without a code, because a conversion holds 2,400 to 4,600 ring flips
       and the extracted core costs about 23 ms of CPU a time point.
     - high
     - Conversions run on the transistor schematic of cdc_ring and
       cdc_ref_trim, the view that the specification names for them. Both
       cells are listed with a schematic key alone, and the convert deck
       wires them as cdc_core does. Every other ring bench keeps the
       extracted cdc_core. The deck runs gear with chgtol = 3e-15 and a
       160 ns ceiling, chosen from a comparison at 4 pF, stops at done and
       prints its progress every 5 us.
     - tests/test_convert_wiring.py compares the deck's wiring with
       circuits/cdc_core.spice (passes). In the clean-clone run of commit
       600e54b code_match is met at every corner: +0.165 % (typ), +0.076 %
       (slow_cold), -0.253 % (fast_hot); convert_typical reads +0.24 and
       +0.42 counts at 1 and 4 pF, and the 10 pF conversion stalls and ends
       at its 60-minute time-out (pending, with three attempts). One whole
       10 pF conversion outside CI read -0.31 counts. ``make convert`` ended
       with code 257 on a fresh clone in 29 minutes on one core.
   * - D2
     - The sign-off did not fit CI: 71 minutes of wall time for the spec
       check on 8 cores, 150 CPU minutes of it conversions that gave
       nothing.
     - high
     - The trim search predicts its code from the drawn unit law and the
       mid-code ratio and reads three codes instead of four to six. The
       start-up looks stop at the edge that the count needs, and the
       frequency record is one period shorter. Each bench's time-out is
       about three times its longest run and at most 60 minutes.
     - Clean-clone run of commit 600e54b: the whole ``.ci/run`` took 85
       minutes on 8 cores, no run over 60 minutes (the 10 pF conversion
       reached its 60-minute time-out). The ring benches took 329 CPU
       minutes, over the plan's 250 (pending, run_time).
   * - D3
     - The stalls that force chgtol = 1e-16 and the reruns come from the
       simulator, which restarts the kit's OSDI devices from a diverged
       Newton iterate after a failed step.
     - medium
     - The cause is in the design notes (Why a stalled step never recovers),
       as read in ngspice's source and not tested by a rebuild. The reruns
       with a smaller ceiling stay as the mitigation, and conversions use
       them too.
     - Design notes entry (written). Each bench prints stalled_runs.
   * - D4
     - Power does not follow the sensor (23.1 to 22.96 uW from 1 to 10 pF),
       so it is U1's quiescent current, and a 4 pF conversion costs about
       25 nJ at 800 kOhm.
     - medium
     - After the specification is built: cut U1's quiescent current with
       the offset drift held, and print energy a conversion.
     - Not started, as planned.
   * - D5
     - trim_array's operating point converged only through ngspice's
       transient fallback, because the off plates have no DC path.
     - low
     - The deck starts every plate node at 0 V with .ic, and says why.
     - trim_array at slow_cold no longer falls back, and range and step read
       as before at typ and fast_hot (runs p_ta1_*, p_ta2_typ).
   * - D6
     - The layout script is long, and the PCells' text annotations overlap
       in the layout picture.
     - low
     - After the specification is built.
     - Not started, as planned.
   * - D7
     - The reference ring does not step as charge says: 1.030 % from code 0
       to 1 and 0.923 % from 15 to 16 on the extracted core, where charge
       gives 0.994 and 0.979 %.
     - medium
     - trim_period holds the sensor ring still with a 1 nF sensor, reads five
       periods a code, and prints the largest step and the range from the
       ring's periods beside the charge figures (rows trim_period_step and
       trim_period_range). The ring's own steps still fall by 4.1 to 6.1 %
       from code 0 to 31: the drawn plate and x wiring raise an off unit's
       share, and the ring's offset moves by 54 fF between typ and fast_hot.
       No count of fixed cells meets both rows at every corner, and a
       smaller shunt would let the off plate swing past the supply, so the
       array is unchanged (design notes, Trim law of the drawn array).
     - Outside CI: step 1.0077 % (typ), 1.0006 % (slow_cold), 0.9862 %
       (fast_hot); range 15.182, 15.107 and 14.746 % (runs p_tp3_*), and
       the same in the clean-clone run of commit 600e54b.
       Both rows and the cross-check stay pending after its fourth
       attempt.

Review of the model and the logic views
---------------------------------------

These rows carry the faults found while the real-number model, its bench and
the logic bench were built, M1 to M5, from single-bench runs of each; the runs
named are described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - M1
     - With one cell by charge and the drawn unit law alone, the model put
       the reference at code 16 at 2.0105 pF, where the transistors make it
       2.1640 pF: the drawn array's wiring on the reference ring's x and
       plates adds 149.5 fF through C_ring, a 7.4 % gain term that the
       sensor ring does not share.
     - high
     - The model takes the reference ring's wiring from the extracted
       netlist (five parameters beside C_CELL), never from the reference
       ring's period (design notes, Reference ring's wiring in the model).
     - model_agreement at every corner (runs build/model_*3, and the
       clean-clone run of commit 86d5faf). With trim bits 3 and 4
       exchanged the row reads 7.90 % at typ (planted fault trim_bits).
   * - M2
     - Fitted with the reference at mid-code, the sensor ring's 2 pF point
       ran within 2.6 % of the reference at fast_hot and was pulled 0.2 %
       long, which the fit carried to +1.418 % at 1 pF.
     - high
     - The fit points run with the reference at code 31, and each point
       reads six periods (design notes, Sensor ring fit beside the
       reference).
     - fast_hot 0.885 % against the 1 % limit (run build/model_fast_hot3),
       a reading that M5 corrects to 0.907 %; the margin is small because
       of M3.
   * - M3
     - The sensor ring's period at 1 pF lies 0.4 to 0.6 % below the line
       through 2 and 8 pF at every corner, a curvature that the equation's
       two parameters cannot follow.
     - medium
     - None in the model, whose form the specification sets. The datasheet
       states the 1 pF point as the model's worst.
     - model_agreement prints each point; the 1 pF point is the worst at
       every corner.
   * - M4
     - Fixed-length conversions back to back walk the gate's phase by a
       fixed step, so the mean of 16 missed 0.1 count at 5 of 32 codes.
     - medium
     - The counter opens the next gate on the edge that closed the last
       while start is high (L8).
     - logic bench, 0 of 1,758 checks failed, worst mean 0.043 count.
   * - M5
     - The 0.885 % of M2 came from an 8 pF point that had stalled and run
       again at 0.8 of the ceiling. Run through at the full ceiling with
       three periods, the same point read 0.13 % faster and the row 1.044 %
       at fast_hot: single 8 pF periods there come up to 0.1 % short every
       few periods, at places that change with the ceiling.
     - high
     - The fit points read twelve sensor periods (design notes, Model bench
       reading length).
     - fast_hot 0.907 % (run build/m3_fast_hot and the clean-clone run of
       commit c368083); the reading's own spread at fast_hot is about the
       margin left.

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - Datasheet and README gave 0.9 to 1.3 V without U1's 2.077 V gate to
       drain at 1.3 V; two pending rows cited a missing attempts section.
     - high
     - Stated beside the supply; rows say no fix tried.
     - Reading, done.

Crossed corners
---------------

Each block's shortest bench ran once, outside CI, at crossings that the
specification's ranges allow, besides the three sign-off corners.

The ring's frequency deck at 1 pF ran on the extracted core at eight
crossings, with a private copy of the deck at trtol 0.5 (run
build/lead/crossed, configuration build/lead/crossed/crossed.toml). Every run
oscillated and stayed within 10 % of the equation:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Against the equation
     - x, lowest and highest
   * - ss, 0.9 V, 0 C, res and cap wcs
     - -4.07 %
     - -0.28 to 1.28 V
   * - ff, 0.9 V, 70 C, res and cap bcs
     - -2.95 %
     - -0.41 to 1.17 V
   * - ss, 1.0 V, 27 C, res and cap bcs
     - -2.95 %
     - -0.36 to 1.38 V
   * - ff, 1.0 V, 27 C, res and cap wcs
     - -2.54 %
     - -0.45 to 1.31 V
   * - sf, 1.0 V, 27 C
     - -2.37 %
     - -0.37 to 1.38 V
   * - fs, 1.0 V, 27 C
     - -2.76 %
     - -0.44 to 1.31 V
   * - sf, 0.9 V, 0 C, res and cap wcs
     - -3.36 %
     - -0.29 to 1.28 V
   * - fs, 1.3 V, 70 C, res and cap bcs
     - -4.49 %
     - -0.67 to 1.60 V

trim_array ran on the first sizing of the array (141 fixed cells, with
estimated plate loads, schematic) at ss with cap bcs, ff with cap wcs,
fast_hot at 0.9 V and slow_cold at 1.3 V and 70 C: range 15.10 to 15.17 % and
largest step 0.9953 %, all met. On the 143-cell array (schematic, by
charge) it ran again at all eight crossings below (run build/lead/crossed3,
configuration build/lead/crossed3/crossed.toml with the array alone): range
15.17 % (ff, 0.9 V, 70 C, cap bcs) to 15.20 %, largest step 0.9926 to
0.9947 % (ff, 1.0 V, 27 C, cap wcs), every crossing met. In that bench, whose x
swings only from VDD/2 to 1.5 VDD, no off plate went more than 1.6 mV past a
rail.

The start-up bench at 1 pF ran on the extracted core at the same eight
crossings with its bench's settings of this landing (gear, chgtol = 1e-16,
runs build/lead/crossed2/out and build/lead/crossed2/out_ss, configuration
build/lead/crossed2/crossed.toml). Both rings started in 2 cycles in the
supply-ramp case and in the late-en case at every crossing, and no run
stalled:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cycles, ramp and late en
     - x, lowest and highest
   * - ss, 0.9 V, 0 C, res and cap wcs
     - 2 and 2
     - -0.28 to 1.28 V
   * - ff, 0.9 V, 70 C, res and cap bcs
     - 2 and 2
     - -0.41 to 1.17 V
   * - ss, 1.0 V, 27 C, res and cap bcs
     - 2 and 2
     - -0.36 to 1.38 V
   * - ff, 1.0 V, 27 C, res and cap wcs
     - 2 and 2
     - -0.45 to 1.31 V
   * - sf, 1.0 V, 27 C
     - 2 and 2
     - -0.37 to 1.38 V
   * - fs, 1.0 V, 27 C
     - 2 and 2
     - -0.44 to 1.31 V
   * - sf, 0.9 V, 0 C, res and cap wcs
     - 2 and 2
     - -0.29 to 1.28 V
   * - fs, 1.3 V, 70 C, res and cap bcs
     - 2 and 2
     - -0.67 to 1.60 V

The first run at ss, 0.9 V and 0 C failed in the bench, not in the circuit:
the bench took ngspice's "Dynamic gmin stepping failed" warning, which comes
before a completed true gmin stepping, for a failed run. The bench now reads
warnings and notes as such, and that crossing was run again.

Not run at the crossings: the conversion, which takes hours of CPU a run on
this core, and the trim search.
