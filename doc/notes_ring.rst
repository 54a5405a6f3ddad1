Ring offset notes
=================

These notes come from the rework of the ring for its offset c0 and the drift
of c0 with supply and temperature. c0 is fitted from the sensor-ring periods
at 2 and 8 pF (sensor model of the bench fixture), c0 = (8 T2 - 2 T8)/(T8 - T2)
pF. Unless a note says otherwise, a figure comes from the schematic of a lone
sensor ring behind the bench supply (10 Ohm and the core's supply decoupling),
simulated with gear, reltol = 1e-4 and the step ceiling given. A ceiling over
1 ns leaves an error of a few fF in c0 (Step ceiling scaled with R1), so
those figures compare designs only roughly. The exploration decks and their
logs are not kept in the project.

Ratioed first stage behind a minimum-length inverter
----------------------------------------------------

Failure
   With U1's first stage made ratioed (NMOS 1/0.2 um, PMOS load 0.5/1 um with
   its gate at vss) and the second stage left a minimum-length inverter, c0 of
   a ring at R1 = 100 kOhm and compact wiring on x still moved by 18 fF from
   1.0 V and 27 C to 0.9 V and 0 C at slow_cold (82.8 to 100.8 fF), against
   69 fF for the first cut's three inverters and 8 fF wanted. Step ceiling
   0.9 ns.

Cause
   The second stage switches near VDD/2 with both devices below threshold at
   slow_cold and 0.9 V, the same fault as the first cut's first stage. The
   ratioed stage's output also rests at its own switching point, about 0.1 V
   away from that of the inverter, so it must slew that far before the second
   stage moves.

Fix
   The second stage is a copy of the first. The pair then sits at one
   switching point and acts as one gain stage, and the same drift fell to
   9.9 fF (75.2 to 85.1 fF).

R1's own capacitance at 400 kOhm
--------------------------------

Failure
   With R1 raised to 400 kOhm as 20 units of 0.5/38.7 um, c0 at typical was
   54.3 fF where the delays alone should have fallen well under the 72 fF of
   the same ring at 100 kOhm. Step ceiling 3.6 ns.

Cause
   The kit's rppd carries 90 aF/um2 and 25 aF/um of edge to its body terminal,
   about 76 fF for the whole string at that length. Tied to vss it loads x as
   a distributed RC, which adds to the offset like any fixed capacitance on x
   and grows with R1.

Fix
   The body terminal of every R1 unit is tied to n3, the driven end, so the
   string's capacitance is charged by U3 instead of by R1. In layout that is
   an n-well under the resistor row tied to n3, and its junction to the
   substrate is estimated at 1.6 pF on n3. The same ring then read 32.8 fF.
   The well is new to the floorplan, and its rules and extraction are still
   to be checked when the layout is drawn.

Lag of the ratioed pair with the supply
---------------------------------------

Failure
   At R1 = 400 kOhm with the ratioed pair, c0 at slow_cold fell from 38.6 fF
   at 1.0 V and 27 C to 27.5 fF at 1.3 V and 70 C, a drift of -11.1 fF against
   8 fF. Step ceiling 3.6 ns.

Cause
   A run with U1 replaced by an ideal switch (a behavioural source, for
   analysis only) read 14.6 to 19.7 fF over the same points, so U1 still gave
   8 to 26 fF. The PMOS loads set the pair's current, which rises about 2.5
   times from 0.9 to 1.3 V, and with it the pair's bandwidth. Doubling both
   devices of the pair changed nothing (the load of each stage doubles too)
   and stalled 2 of 12 runs, and four stages in place of two read no better
   and stalled 4 of 12.

Fix
   R1 is 800 kOhm, which halves again the offset that a given lag makes. In
   cdc_core at a 1 ns ceiling the same drift is -3.5 fF (26.96 to 23.46 fF),
   and the largest drift of the row's points is -4.2 fF (Attempts on rows not
   met, ratio error, attempt 2).

Step ceiling scaled with R1
---------------------------

Failure
   With the ceiling scaled from 1 ns at 100 kOhm to 8 ns at 800 kOhm, 14 of
   30 cdc_core runs of the c0 table stalled with "timestep too small" on vdd,
   and the runs that ended read periods up to 10.7 ns short at 2 pF against a
   0.5 ns run (typical, 1.0 V, 27 C, lone ring).

Cause
   The error sits at U1's regenerative switch, which takes about a nanosecond
   whatever R1 is, so it does not shrink when the ramp slows. An error of a
   fixed time a period is an offset of its own, about 0.6 fF a nanosecond at
   800 kOhm. The stalls again named the rppd units beside x.

Fix
   Periods for c0 use a 1 ns ceiling. Against 0.5 ns the 2 pF periods at
   typical and slow_cold (1.0 V and 27 C, 0.9 V and 0 C, 1.3 V and 70 C) then
   agree within 0.36 ns, 0.2 fF of c0, where 2 ns left up to 3.2 ns and 4 ns
   up to 6.0 ns. At 1 ns, 4 of the 30 cdc_core runs still stalled, and each
   was run again with a 0.9 ns ceiling. Every bench keeps the first cut's
   ceiling (1 ns, and 2 ns with backward Euler for start-up) while its record
   grows with R1, because the scaled ceilings stalled (next note). A run at
   1 ns costs about eight times as many steps a period as the first cut's at
   100 kOhm, so the ceiling does not follow R1 C as was planned.

Long runs stall at 800 kOhm
---------------------------

Failure
   Every bench run of this design that covered hundreds of microseconds with
   a scaled ceiling stalled with "timestep too small" on vdd: the frequency
   deck at 10 pF (gear, 2 ns, at 100 us of 600 us), the power deck at 10 pF
   (gear, 2 ns, at 223 us) and the start-up deck at fast_hot and 10 pF
   (backward Euler, 8 ns, at 160 us of the supply-ramp case). The start-up
   deck at slow_cold and 1 pF stalled at 11 us of its ramp case (backward
   Euler, 8 ns), and its late-enable case showed 2 cycles for both rings. In
   the fast_hot trim run at 1.3 V and 70 C the 1 pF point stalled with gear
   at 1 ns and was rerun by the bench with backward Euler.

Cause
   The stall is the one of the first cut, at U1's switch, and a run meets it
   with a small chance at every step near an edge. At 800 kOhm a record is
   eight times longer than at 100 kOhm, and a coarse ceiling puts large steps
   right before the switch, which is where Newton failed in the first cut.

Fix
   The decks are back at the first cut's ceilings, and the runs above are
   listed as unmeasured. A copy of the frequency deck at 10 pF with a 1 ns
   ceiling ran through in 25 CPU minutes (-0.006 % against the equation), and
   a copy of the power deck at 10 pF with backward Euler at 2 ns in 21 CPU
   minutes (23.5 uW), both at typical. At those ceilings the frequency and power decks take
   about eight times the steps of the first cut at 10 pF, and the conversion
   deck more, so these benches need a cheaper and stall-free way to run
   before CI can carry them.
