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
     - Off plates are pulled to vss by an NMOS instead of floating behind a
       shunt MIM. No plate but x leaves the rails.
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
     - C_nom = 2.0 pF at mid-code from 40 fixed units and 31 trim units of one
       32.3 fF cell. Mid-code is (C(0) + C(31))/2.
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
     - The unit is fixed at 21 um2 by the step, which gives a carry sigma of
       about 1 % of a step. Not fixed.
     - trim_step_mismatch, a stretch row of the project's own with 10 samples:
       0.986 to 1.005 %, 3 of 10 samples over 1 %. Listed as a miss.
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
       needs about 1 ms of simulated time for the 2047-edge watchdog. Its
       first run hit signoff's 30-minute limit, and its second was stopped
       unfinished after 11 minutes of CPU. Not recorded yet.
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
     - Trim points are one ngspice run a trial, at most six trials, then 1, 4
       and 10 pF. Bench lengths are set in periods.
     - The whole sign-off took 38 minutes on 8 cores (260 CPU minutes),
       against 15 planned. The 10 pF conversion alone takes 15 minutes and the
       10 pF start-up at fast_hot 14. Not met, see the README.
   * - R1
     - The step measured as charge into x alone is not the step the ring sees.
     - medium
     - Capacitance is C_dx + 0.39 C_xg, both by charge, for the unit size,
       trim_range and trim_step.
     - trim_array. The period cross-check is not built yet (pending).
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
