Attempts on rows not met
========================

Each attempt on a row that the design misses is kept here with its figure, the
run that made it and what was learnt. A row stays on signoff/pending until it is
met, or until three attempts and their analysis show it out of reach.

Ratio error after one-point trim
--------------------------------

Attempt 1
   Design of this commit: R1 of 100 kOhm, U1 as three inverters, trim target
   with the balanced offset share of an 82 fF offset (design notes). Schematic,
   whole sign-off run of 2026-12-19.

   The worst point was slow_cold at 0.9 V and 0 C with 4.91 % FS, against
   1.5 % FS, and slow_cold at 0.9 V and 70 C gave 2.14 % FS. Every other point
   of the row lay between 0.68 and 1.12 % FS, and the ten mismatch samples at
   typical between 0.71 and 0.79 % FS where they ran to the end.

   At slow_cold, 0.9 V and 0 C the ratios after trim were 0.5427, 1.9656 and
   4.7793 at 1, 4 and 10 pF, against 0.5, 2 and 5. The error grows with the
   sensor and changes sign, which is the pattern of an offset that moved after
   the trim: a delay that does not scale with C adds the same offset to both
   rings, and with a 2 pF reference about 90 fF more of it pulls the 10 pF
   ratio down by 4.4 %. The linearity bench fitted the sensor-ring offset at
   82 fF at typical and 167 fF at slow_cold, 0.9 V and 0 C.

   Next: cut the delays that do not scale with C at weak corners (U1 and U2
   drive at ss and 0.9 V), raise R1 so that the same delay is a smaller
   offset, or enlarge the reference so that its own offset weighs less, and
   keep the trim target's offset share.

Attempt 2
   Design of this commit: U1's first two stages are equal ratioed stages (NMOS
   1/0.2 um against an always-on PMOS load of 0.5/1 um), R1 is 800 kOhm with
   the body of every unit on n3, and x is compact (3 fF in the ring and 5 fF
   to the sns_x pad, estimates). Schematic. The offset c0 was fitted in
   cdc_core with both rings on the bench supply, trim code 16, from the
   sensor-ring periods at 2 and 8 pF with the bench's sensor model. Gear,
   reltol = 1e-4 and a 1 ns ceiling, and 0.9 ns for the four runs that
   stalled at 1 ns.

   =========== ============ ============== ============== ============== ==============
   Corner      1.0 V, 27 C  0.9 V, 0 C     0.9 V, 70 C    1.3 V, 0 C     1.3 V, 70 C
   =========== ============ ============== ============== ============== ==============
   typ         25.93        28.30 (+2.37)  28.48 (+2.55)  22.90 (-3.03)r 24.14 (-1.79)
   slow_cold   26.96        30.70 (+3.73)  29.89 (+2.92)r 22.80 (-4.16)  23.46 (-3.51)
   fast_hot    25.40        26.98 (+1.58)  27.85 (+2.46)  23.48 (-1.92)r 25.09 (-0.30)
   =========== ============ ============== ============== ============== ==============

   c0 in fF, with the drift from 1.0 V and 27 C of the same corner in
   brackets, and r where a run of the pair took the 0.9 ns ceiling. The
   static offset is 25.9 fF at typical against the 40 fF of the offset
   budget, and the largest drift 4.2 fF against its 8 fF. A lone ring at 400 kOhm with U1 replaced by an ideal
   switch read 15 to 20 fF (3.6 ns ceiling, so a few fF uncertain), which is
   the capacitance on x and the delays of U2 and U3. U1 gives the rest.

   ratio_error from the trim bench, one run for each point (schematic, gear
   with a 1 ns ceiling), against 1.5 % FS. At fast_hot the 1 pF point stalled
   with gear and the bench ran it again with backward Euler, which reads
   ratios 0.1 to 0.4 % high, so that figure mixes two methods.

   =========== ============= ========= ============================ ==========
   Corner      Point         Trim code Ratios at 1, 4 and 10 pF     % FS
   =========== ============= ========= ============================ ==========
   slow_cold   0.9 V, 0 C    10        0.50798, 1.9954, 4.9626      0.83
   slow_cold   1.3 V, 70 C   10        0.50758, 2.0035, 4.9886      0.25
   slow_cold   0.9 V, 70 C   10        0.50853, 1.9989, 4.9720      0.62
   fast_hot    1.3 V, 70 C   27        0.50857, 2.0047, 4.9908      0.21
   =========== ============= ========= ============================ ==========

   Where attempt 1 read 4.91 % FS, slow_cold at 0.9 V and 0 C now reads
   0.83 % FS, and its error still grows with the sensor and changes sign
   between 1 and 10 pF. At 10 pF the reading is 0.75 % low. The static offset
   left by the target gives about 0.26 % FS there (0.89 c0 over 9 pF), the
   drift of 3.7 fF about 0.16 % FS, and the trim step the rest, so the row has
   about 0.7 % FS of margin at the worst point run. The other points of the
   row were not run on this design (typical at all four, fast_hot at 0.9 V
   and at 1.3 V and 0 C, and slow_cold at 1.3 V and 0 C), nor were the
   mismatch samples, so the row stays pending until they have run.

   The whole sign-off run on the drawn core (clean-clone run of commit
   092ab05, extracted netlist, trim bench with gear and trtol = 1) measured two
   more points, both at fast_hot: 0.70 % FS at 0.9 V and 70 C (code 18, c0
   25.7 fF) and 0.45 % FS at 1.3 V and 70 C (c0 25.5 fF). Its other ten points
   and nine of its ten mismatch samples stalled in ngspice and gave no value.

   The whole sign-off run of commit e76a38e on the drawn core (clean clone,
   extracted netlist, trim bench with gear, the default trtol and chgtol =
   1e-16, a stalled point run again with a smaller ceiling) measured all
   twelve points. Errors at 1, 4 and 10 pF after the one-point trim at 1.0 V
   and 27 C, against 1.5 % FS:

   =========== ============= ========= ============================ ==========
   Corner      Point         Trim code Errors at 1, 4 and 10 pF     % FS
   =========== ============= ========= ============================ ==========
   typ         0.9 V, 0 C    9         0.217, 0.010, 0.553          0.55
   typ         1.3 V, 0 C    9         0.200, 0.046, 0.359          0.36
   typ         0.9 V, 70 C   9         0.207, 0.057, 0.743          0.74
   typ         1.3 V, 70 C   9         0.215, 0.058, 0.603          0.60
   slow_cold   0.9 V, 0 C    1         0.247, 0.068, 0.446          0.45
   slow_cold   1.3 V, 0 C    1         0.232, 0.220, 0.027          0.23
   slow_cold   0.9 V, 70 C   1         0.251, 0.090, 0.383          0.38
   slow_cold   1.3 V, 70 C   1         0.235, 0.146, 0.104          0.23
   fast_hot    0.9 V, 0 C    18        0.260, 0.204, 0.052          0.26
   fast_hot    1.3 V, 0 C    18        0.250, 0.235, 0.006          0.25
   fast_hot    0.9 V, 70 C   18        0.195, 0.006, 0.622          0.62
   fast_hot    1.3 V, 70 C   18        0.189, 0.013, 0.460          0.46
   =========== ============= ========= ============================ ==========

   The worst point is typ at 0.9 V and 70 C, 0.74 % FS, at 10 pF; the
   fitted sensor-ring offset ranged from 25.4 to 33.0 fF over the twelve
   points. The row is met on the drawn core with attempt 2, so no third
   attempt was made. One of the twelve runs met a stall and ran its points
   again with a smaller ceiling (stalled_runs in each run's output). The
   whole run of commit 6031249 read the same twelve figures.

Ring-period cross-check
-----------------------

The project's own row trim_period_crosscheck holds the reference ring's
periods at codes 0, 1, 15, 16, 30 and 31 against C_ring by charge, within a
tenth of a step after fitting gain and ring offset. The attempts below are on
the bench's settling and reading. The array itself was not changed.

Attempt 1
   Two reference periods of settling in every window. Whole run of commit
   6031249 on the drawn core: 0.057 of a step at typ, 0.084 at slow_cold and
   0.30 at fast_hot, the largest residuals in the windows right after en and
   after the first trim changes.

Attempt 2
   Four and eight periods in every window, on copies of the deck at fast_hot
   (runs exp/S_tpfh and exp/S8_tpfh): 0.19 and 0.12 of a step.

Attempt 3
   32 periods in the two windows that follow a turn-off and two in the
   others (run exp/tp6_fh, fast_hot): 0.118 of a step, with every period
   settled (design notes, Cross-check at fast_hot). The residuals bow, -0.07
   at codes 0 and 31 and +0.10 to +0.12 at codes 15 and 16, so longer
   settling no longer helps. The bench keeps 20 periods after a turn-off,
   and as committed (with KLU and the charge meter's new level) it read
   0.092 at typ, 0.076 at slow_cold and 0.121 at fast_hot (run exp/tp5).

Attempt 4
   The sensor ring held still by a 1 nF sensor, five nominal periods
   measured a code, and the ring's own largest step and range printed beside
   the charge figures (design notes, Reference ring with the sensor ring
   held still). On the extracted core the cross-check read 0.059 at typ,
   0.055 at slow_cold and 0.108 at fast_hot (runs build/p_tp3_typ,
   build/p_tp3_sc and build/p_tp3_fh). The ring's largest step read 1.0077,
   1.0006 and 0.9862 % and its range 15.182, 15.107 and 14.746 %, so the
   new rows trim_period_step (at typ and slow_cold) and trim_period_range
   (at fast_hot) are not met. The bow was traced by hand calculation and
   short simulations to the drawn array's plate and x wiring, which the
   schematic copy lacks, and to the ring itself, which bends by 0.013 of a
   step beyond its own C_ring at typ and by 0.06 at fast_hot (design notes,
   Trim law of the drawn array). No count of fixed cells meets both new rows
   at every corner, because typ needs the steps 0.8 % smaller and fast_hot
   1.7 % larger, and a smaller shunt, which would straighten the law, lets
   the floating plates swing further past the rails at fast_hot. The array
   was not changed.

Analysis
   Settling explains the first two attempts. With the sensor ring still,
   about a third of what remained at typ was the sensor ring's beat. The
   rest of the bow comes from comparing the extracted ring with a
   schematic copy of the array, whose plates and x node carry none of the
   drawn wiring, and from the ring's own bend beyond C_ring, which is
   largest at fast_hot. The cross-check stays listed with 0.108 of a step at
   fast_hot. The ring's steps fall by 4.1 to 6.1 % from code 0 to 31 and its
   offset moves by 54 fF between typ and fast_hot, so its largest step and
   its range cannot both be met at every corner by sizing the array as
   drawn. That needs an off unit that loads x less without a floating plate
   that swings further, and a ring offset that holds across the corners.

Run time
--------

The plan asks for the models configuration in 120 CPU minutes or less, with no
single run over 10 minutes. This is a target of the plan rather than a row of
the specification, and it stays listed in signoff/pending as run_time.

Attempt 1
   The first whole circuit, on the schematic: 260 CPU minutes, and a
   clean-clone run failed on a time-out of the 10 pF start-up at fast_hot
   (design review, L4).

Attempt 2
   Records only as long as each figure needs, one transient for a trim
   search, and a step ceiling from R1 C (design notes, Where the time goes).
   About 220 CPU minutes were expected on the schematic. On the drawn core
   the whole run of commit 6031249 took about 620 CPU minutes, 150 of them
   the five conversions at their time-out, with the longest finished run at
   37 minutes (start-up at fast_hot with 10 pF and two stalls): the
   extracted core costs about four times the schematic's device loading a
   Newton iteration, and chgtol = 1e-16, which ended the stalls, keeps the
   steps short.

Attempt 3
   KLU as the linear solver (design notes, Linear solver): 2.4 ms an
   iteration against 3.2 ms at 10 pF, and 86 s against 109 s for the 1 pF
   frequency run, with the same frequencies. The whole run of commit
   7dc5486 took about 490 CPU minutes, 150 of them the conversions at their
   time-out, and its longest finished run 13 minutes (trim_period at
   fast_hot, whose settling after a turn-off grew in the same commit); the
   README has each bench's share.

Attempt 4
   The trim search predicts its code from the ratio at mid-code and reads
   three codes where it read four to six, the start-up looks end at the
   edge that the count needs, and the frequency record is a period shorter
   (design notes, Trim search by prediction, Start-up records and looks,
   Frequency record). Every figure that was run before and after read the
   same. In time points, which do not depend on the host's load, a trim run
   at typ fell by 11 % (45,063 to 40,117), a run at the trim point by about
   16 % (counted from the old search's readings, whose fifth, code 16, now
   comes first; the old bench was not run there), and the start-up runs by
   6 to 7 %. In CPU seconds at typ on this host the four trim runs took
   2,295 s against 2,720 s, and the start-up and frequency runs 14 to 26 %
   less, partly from the host's load (the 0.6 V start-up runs, whose
   records did not change, took 1 and 18 % less). Scaled from the whole run of commit
   7dc5486 by the time points, the ring benches would take about 310 CPU
   minutes (trim about 178, start-up 55, frequency 9.5, the others as
   there) against about 340, and the longest run stays near 12 minutes.
   The clean-clone run of commit 600e54b then measured 329 CPU minutes for
   the ring benches (trim 186.1, start-up 61.5, trim_period 31.6,
   linearity 28.8, frequency 10.2, power 6.8, trim_array 4.4), with three
   runs of our own on the machine beside it and trim_period's longer
   windows added (design notes, Reference ring with the sensor ring held
   still). The plan's 250 minutes for the ring benches are still not met.

Attempt 5
   The trim search keeps the predicted code without reading its neighbour
   where the law through the mid-code reading has predicted that reading and
   the neighbour across the target would cost more (design notes, Trim search
   without the neighbour's reading). In the clean-clone run of commit b75cf37
   21 of the 22 trim runs read two codes, every code and figure was as before,
   and the trim bench took 135.5 CPU minutes against 186.1. The ring benches
   took 264.1 CPU minutes (trim 135.5, start-up 61.3, trim_period 28.1,
   linearity 20.3, frequency 10.7, power 4.7, trim_array 3.5), with two
   ngspice runs of our own beside the run for most of it. Linearity and power,
   which did not change, took 20.3 and 4.7 minutes against 28.8 and 6.8 in
   the run of commit 600e54b, so the host's load moves a bench's CPU by up to
   30 %. The untrimmed figure of the ten mismatch samples then took its
   reference at mid-code from the search's first reading instead of walking
   the 1 and 10 pF points to mid-code, which moved those ratios by at most
   0.061 % and the reported row by +0.010 to +0.019 % FS. In the
   clean-clone run of commit a746e54, with two ngspice runs of our own beside
   it throughout, the same ring benches took 334.6 CPU minutes (trim 183.9,
   start-up 59.7, trim_period 39.1, linearity 31.7, frequency 8.6, power 7.4,
   trim_array 4.0), although the trim bench's work was the same as in the run
   of commit b75cf37 or less. The best figure is therefore the 264.1 minutes
   of that run, still over the plan's 250. A last clean-clone run of commit
   795bea7, with the machine otherwise idle, took 281.9 CPU minutes for
   the ring benches (trim 145.7).

   Three more ways were measured and dropped (design notes, Trim search
   without the neighbour's reading). A looser chgtol (1e-15, 3e-15) stalled
   at most points and moved ratios by up to 0.35 %, step ceilings of R1 C/50
   and R1 C/25 moved them by up to 0.13 %, and one measured period in place
   of two moved them by up to 0.20 %, against the 0.05 % allowed to
   integration.

Analysis
   Device loading is 70 to 80 % of every run on the extracted core, and a
   ring flip costs about 60 to 130 steps of three to five Newton iterations
   each, whatever the step ceiling between flips. The conversion rows need
   whole conversions, 132 sensor periods with 400 to 1,600 ring flips, on
   the transistors at every corner, and each of them alone is over 10
   minutes of CPU on the extracted core. The target is out of reach with
   whole conversions on the extracted netlist in the models configuration;
   the plan's real-number model is the view for long records.

   What is left of the ring benches is mostly flips that the figures need.
   A 10 pF point needs one settling period and two measured periods of the
   sensor ring, in which the reference ring flips five times as often, so
   it is about a third of each trim run (14,077 of 40,117 time points at
   typ) and most of each 10 pF start-up. A trim run at the trim point also
   walks the 1 and 10 pF points to code 16 for the untrimmed figure, which
   costs about as much as a fresh 1 pF point (6,938 time points at typ).
   The four supply and temperature points of a corner each repeat the same
   search at 1.0 V and 27 C, because a run shares no results with another.

Model bench
   The model bench, which came after the five attempts, is a ring bench on
   the extracted core too. In the clean-clone run of commit 86d5faf it took
   60.7 CPU minutes at three corners, and the ring benches 398.2 in all
   (337.5 without it, where b75cf37 took 264.1 on a busier host). It reads
   six periods a point, three times the other benches, because two periods
   left the fast_hot point over the row (design notes, Sensor ring fit
   beside the reference). Its fit points now read twelve sensor periods and
   its 10 pF point three (Model agreement at fast_hot, attempt 6), which
   took 1,026 to 1,268 CPU seconds a corner on a host with six ngspice runs
   (runs build/m3_typ, build/m3_slow_cold and build/m3_fast_hot).
   run_time stays listed.

Whole CI run
------------

The specification aims at 30 minutes for the whole of CI on 8 cores, and the
plan at 90, with 120 as its limit. Each figure below is a clean-clone run of
``.ci/run`` with nothing else on the machine.

Attempt 1
   Commit 795bea7, before the model bench and its fault existed: 67.1
   minutes, with the 10 pF conversion finished after two stalls and reruns
   in 52 minutes.

Attempt 2
   Commit 86d5faf, with the model bench and the trim-bits fault: 121.2
   minutes, over the plan's limit. The spec check took 75.7 minutes and the
   three faults 41.9. The trim-bits fault reruns the model bench at three
   corners on the two cores that signoff gives a fault, and one session a
   corner took 19 to 22 minutes of wall time in the spec check, so the
   fault took two of them in a row.

Attempt 3
   Commit c368083: the model bench runs its five points two at a time in
   ngspice processes of their own (design notes, Model bench reading
   length). 84.0 minutes: the build, the unit tests and
   signoff/cdc_core.toml 2.8, the spec check 63.3 and the faults 17.9, of
   which the trim-bits fault's model runs took 9.0, 9.0 and 8.8 minutes a
   corner. Within the plan's aim of 90 minutes. The benches that did not
   change took 10 to 21 % less CPU than in attempt 2, from the host. The
   clean-clone run of commit 83adbaa, with only the logic bench's typical
   set and the docs changed, took 84.3 minutes: spec check 65.4, faults
   15.7.

Analysis
   The spec check is bounded by CPU. Its benches took about 460 CPU minutes
   (ring benches 336.2, conversions 118.8, flow 3.5), which is 57 minutes on
   8 cores before any run waits for another. The 10 pF conversion alone took
   39.6 CPU minutes on one thread, and one ngspice run is one thread, so no
   schedule of the conversion rows on the transistor schematic finishes CI
   in 30 minutes; neither does a spec check whose ring benches alone need
   42 minutes of 8 cores. trim_period, the last row, starts when the earlier
   rows free their cores and ends the spec check. The 30 minutes stay
   listed in signoff/pending as ci_time.

Conversion at 10 pF within 60 CPU minutes
-----------------------------------------

The plan gives each conversion on the schematic at most 60 CPU minutes, and
CI ends a run after 60 minutes of wall time. The 10 pF conversion at typ is
the longest: about 2.68 ms of simulated time and 4,700 ring flips. Runs of the
convert bench on the schematic, gear, trtol = 1 (ngspice's setting for decks
with XSPICE devices), reltol = 1e-4, KLU and a 160 ns ceiling (design notes,
Conversions on the schematic).

Attempt 1
   chgtol = 1e-15 (run build/m_c10). At 1,135 us it had taken 26.8 CPU
   minutes, so the whole conversion would have taken about 63. It stalled
   ("timestep too small") at 1.302 ms after 1,997 s (1,037,339 Newton
   iterations), and its rerun at 0.8 of the ceiling was stopped at 370 us to
   free the core.

Attempt 2
   chgtol = 3e-15, which cut the 4 pF conversion's iterations by 16 % with
   the same code (run build/exp/c10_chg3). It ran at about 50 us of
   simulated time a CPU minute, so a whole conversion takes about 55 CPU
   minutes, but it stalled at 2.334 ms, count 533, after 2,855 s (1,580,926
   iterations). Its rerun at 0.8 of the ceiling stalled at 77.3 us after
   92 s, and the third run, at 0.64, had reached 565 us when signoff's
   60-minute time-out ended the bench, as it would in CI, so the run gave
   no value.

Attempt 3
   chgtol = 1e-14, a looser charge tolerance that would cut the cost of a
   flip further (run build/lead/c10/out, bench convert_chg14, a copy of the
   deck that differs only in that line). It stalled at 24.8 us, its reruns
   at 0.8 and 0.64 of the ceiling at 172.7 and 57.3 us, all before the gate
   opened, in 255 s of CPU. A charge tolerance this loose lets the step run
   into U1's flip, as the default did on the drawn core (design notes,
   Stalls on the drawn core).

   Alongside it, to look for a setting that avoids the stall, runs at
   chgtol = 3e-16 (160 ns ceiling) and at chgtol = 3e-15 with a 100 ns
   ceiling, started beside it, reached 620 us and 275 us without a
   stall, at 21 to 26 us of simulated time a CPU minute on a machine with
   seven other jobs, and were stopped to free cores for the clean-clone
   run. A copy that set ceiling_scale = 0.64 in the deck ran at the full
   ceiling instead, because the deck runner's own ceiling_scale line comes
   last and wins, and it was stopped too.

Result on an idle host
   In the clean-clone run of commit 795bea7, with nothing else on the
   machine, the 10 pF conversion stalled at the same two places, and its
   third run at 0.64 of the ceiling finished in 52 minutes of wall time
   (3,126 CPU seconds): code 639, -0.04 counts, done without overflow. On
   the busier hosts of the runs of commits b75cf37 and a746e54 the same run
   reached its 60-minute time-out, so the point is met with about 8 minutes
   of margin on an idle host only.

Attempt 4
   In the clean-clone run of commit dc2d8dc, on an otherwise idle machine,
   the 10 pF conversion stalled at 870 us after 13.5 minutes and its rerun
   at 0.8 of the ceiling at 77 us after 1.5 minutes, exactly as in the run of
   795bea7, so both stalls repeat from run to run. Its third run, at 0.64,
   went at about 56 us of simulated time a minute of wall time (620 us after
   10 minutes, 1,215 us after 20.6), too slow to reach done at 2.70 ms within
   the time-out. Since the deck is deterministic, the two runs that stall
   only spend 15 minutes of the 60, so the deck now starts a sensor above
   5 pF at 0.64 of the ceiling, the run that has gone through every time,
   and 1 and 4 pF stay at the full ceiling, where no conversion has stalled.
   In the clean-clone run of commit 86d5faf it ran through with no stall:
   code 639, -0.04 counts, done at 2.703 ms, 578,489 time points (the same
   as the third run of 795bea7), 2,851 CPU seconds and 49 minutes of wall
   time, with the other benches of the run beside it.

Analysis
   Without a stall the 10 pF conversion fits in 60 CPU minutes with about
   5 minutes to spare, on a machine loaded as ours was. A stall costs the
   conversion up to that point again, so one stall is enough to pass the
   limit, and at the time no whole 10 pF conversion had run with this deck. Three
   stalls came in about 7,600 flips of the 10 pF runs, where
   the three 4 pF runs with chgtol 1e-15 and 3e-15 at typ and slow_cold
   (about 8,000 flips) met none; these counts are small. A looser charge
   tolerance stalls sooner (attempt 3) and a tighter one costs more CPU a
   flip (chgtol = 1e-16 costs about 45 % more than 1e-15 at 4 pF). The
   stalls turned out to repeat exactly from run to run, so the deck starts
   at the ceiling that runs through (attempt 4), and the row's 10 pF point
   is met in CI with about 11 minutes of its time-out to spare. Before
   that, one whole run outside CI (build/lead/c10/out, bench convert_chg16,
   a copy of the deck at chgtol = 1e-16, the ring benches' setting) ran
   through with no
   stall in 4,463.5 s of CPU (74.4 minutes, beside the clean-clone run and
   two other conversions): code 639, done at 2.702 ms, ratio 4.994594, so
   -0.31 counts (-0.048 %) from 128 times the ratio, within the row's
   2 counts.

Averaged counts at the trim point
---------------------------------

The logic bench asks that 16 back-to-back conversions with en high average
within 0.1 count of 128 f_ref/f_sns, at 4 pF and trim code 16, where the trim
search takes its first reading. All runs are of the counter on the real-number
model with the typical estimates, in Icarus (design notes, Averaged counts at
mid-code). Attempts 2 and 3 ran in a sweep bench outside the project with the
same model, parameters and counter, and it is not committed.

Attempt 1
   The counter as it is, with the shortest legal start low (run
   build/logic_sim). The mean was 238.5625 against 238.7084, 0.146 count off.
   Over the 32 trim codes at 4 pF five codes missed 0.1, the worst code 25 by
   0.582.

Attempt 2
   More conversions with the same host. With 32 conversions three codes missed
   0.1 (worst 0.520), and with 64 two did (worst 0.451).

Attempt 3
   A host that waits a random 0 to 20 us before each start, with a fixed seed,
   so that the gate opens a varying number of sensor cycles later. With 16
   conversions ten codes missed 0.1 (worst 0.229), and with 64 four did (worst
   0.129).

Analysis
   Every conversion takes 140 sensor cycles, so the gate's phase moves by the
   fraction of 140 f_ref/f_sns, and where that lies near an integer the phase
   hardly moves within any practical burst. Random waits spread the phase but
   converge only as one over the square root of the count, about 0.12 count
   for 16 conversions at an even split. Neither the host nor the number of
   conversions bounds the error at every ratio. Gates that telescope would
   bound it near 1/K count for K conversions by arithmetic.

Attempt 4
   Gates that follow on from each other while start stays high, so that the
   codes of a burst telescope (design notes, Averaged counts at mid-code). The
   mean of 16 conversions at code 16 is within 0.1 count, and over the 32 codes
   at 4 pF the worst is 0.042 count (run build/logic of the counter's working
   copy). Met.

Model agreement at fast_hot
---------------------------

Attempt 1
   The model bench with the sensor ring fitted at 2 and 8 pF and the
   reference at code 16, the reference from one cell by charge and the
   extracted wiring (run build/model_fast_hot). ratio_error_pct read
   1.418 %, with +1.418, +0.117 and -0.011 % at 1, 4 and 10 pF. At typ and
   slow_cold the same bench read 0.274 and 0.352 %. At fast_hot the
   reference at code 16 runs within 2.6 % of the sensor ring at 2 pF and
   lengthened its period there by 0.19 to 0.23 % against codes 0 and 31
   (design notes, Sensor ring fit beside the reference).

Attempt 2
   Eight periods a point in place of two, reference at code 16, at 1, 2 and
   8 pF (ringsim on the extracted core of the same run, outside the bench).
   The 2 pF period read 3.29757 us against 3.29815 us from two periods, and
   the model computed from these readings with the same equations and the
   run's reference misses 1 pF by 1.27 %. A longer window does not remove the
   pull.

Attempt 3
   The fit points with the reference at code 31, the comparison points at
   code 16 (run build/model_fast_hot2). ratio_error_pct read 1.096 %, with
   +1.096, +0.297 and +0.271 % at 1, 4 and 10 pF, and 0.503 % at typ and
   0.581 % at slow_cold.

Analysis
   After attempt 3, three terms remained at fast_hot. The sensor ring's 1 pF
   period lies 0.4 to 0.5 % below the line through 2 and 8 pF (0.6 % at typ
   and 0.5 % at slow_cold), and it moved by under 0.07 % with the reference at
   codes 0, 16 and 31, so it is the ring's own curvature. The reference ring
   read 0.19 to 0.24 % slower at the 1 pF point than at 4 and 10 pF in the
   same session. The model's reference sits 0.25 % below the transistors'
   slope between 4 and 10 pF, where typ shows 0.09 %, which matches the
   reference ring bending beyond C_ring at fast_hot (attempts, Ring-period
   cross-check). The equation's two parameters cannot follow the curvature,
   so the remaining lever in the bench is the reading itself: two periods a
   point leave the rings' pull on each period in every figure.

Attempt 4
   As attempt 3, with each point read over six periods in place of two
   (run build/model_fast_hot3, one stall at 8 pF and its rerun, 1,399 CPU
   seconds). ratio_error_pct read 0.885 %, with +0.885, +0.360 and +0.459 %
   at 1, 4 and 10 pF. The 2 pF point read 3.29313 us, so the fit's offset
   fell from 32.29 to 29.71 fF, and the reference at the 1 pF point read
   within 0.15 % of the other points. Met, with 0.115 % to spare, so the
   curvature and the reference's 0.25 % remain and leave little margin.

Attempt 5
   The points in processes of their own, two at a time, with the 8 and
   10 pF points read over three sensor periods (run build/m2_fast_hot, no
   stall). ratio_error_pct read 1.044 %, with +1.044, +0.271 and +0.247 % at
   1, 4 and 10 pF. The 1, 2 and 4 pF points read as in attempt 4 to the
   last digit; the 8 pF point read 76.855 kHz against 76.758 kHz. In attempt
   4 that point had stalled at the full ceiling and run again at 0.8 of it,
   and in this run it ran through at the full ceiling. Single 8 pF periods
   at fast_hot come up to 0.1 % short every few periods, at places that
   change with the ceiling, so a read of three or six periods depends on
   where they fall, and attempt 4 met the row by that reading (design notes,
   Model bench reading length).

Attempt 6
   The fit points read over twelve sensor periods, the compared points as
   in attempt 4 and the 10 pF point over three sensor periods with the
   reference over six (run build/m3_fast_hot, the 8 pF point stalled at the
   full ceiling and ran again at 0.8 of it, 1,268 CPU seconds).
   ratio_error_pct read 0.907 %, with +0.907, +0.348 and +0.366 % at 1, 4
   and 10 pF, and 0.405 % at typ and 0.532 % at slow_cold. Met, with
   0.093 % to spare. Computed from the model's equation with the readings
   of the longer records outside the bench, the 1 pF figure lies between
   0.91 and 0.97 % for twelve-period reads in different windows, so the
   margin at fast_hot is about the size of what is left of the rings' pull
   in the reading.
