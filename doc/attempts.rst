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
