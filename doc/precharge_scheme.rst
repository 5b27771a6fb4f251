Matchline precharge and sense scheme
====================================

The architecture first planned to precharge each matchline through an NMOS to
about VDD - Vtn. Its section "Search operation" measured how far that line
creeps over history and asks for the scheme to be chosen again on one word
before the sense stage is drawn. We compared three schemes on one word and a
replica, chose a PMOS precharge to VDD, and designed ``ml_sense``, the window
latch and the replica for it.

Method
------

``benches/precharge_scheme.py`` builds each scheme around three lines of
``tcam_cell`` schematics at today's compare width of 1.68 um. Every cell stores
1.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Line
     - What it is
   * - match
     - 16 cells, all searched for 1, so the word matches. In the second search
       its first cell misses, so the third search starts it one precharge phase
       after a miss.
   * - miss
     - 16 cells, the first searched for 0, a one-bit miss in every search.
   * - replica
     - The same 16 cells as the miss and five more that store a value and are
       never searched, 1.31 times a word's load. It is a one-bit miss where the
       lines fall and a full match in the current race.

Each line has its own precharge or reset device, scaled by its load, on a
supply of its own, and a sense inverter with a 3 fF load. The first search
starts from the DC operating point with the precharge on and the search off,
which is each scheme's balanced level. Every later search follows a precharge
phase of 1 ns after a discharge. Each search lasts 2 ns, and the searchlines
rise in 50 ps.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Scheme
     - Precharge and sense
     - Decision
   * - NMOS
     - NMOS of 4 um from VDD, sense inverter of 0.42 um P and 2 um N (trip
       681 mV at ss)
     - the one-bit miss's sense crossing
   * - PMOS
     - PMOS of 2 um to VDD, sense inverter of 2 um P and 0.42 um N (trip
       897 mV at ss)
     - the one-bit miss's sense crossing
   * - current race
     - NMOS reset of 1 um to ground, a PMOS source of 12 um in series with a
       12 um switch, stopped by the replica's sense output through a NAND, and
       the same low-trip inverter as the NMOS scheme
     - the full match's sense crossing, since a miss is known only once every
       match has arrived

The race's sources must give less current than one compare stack sinks with
the line held 150 mV below the trip, or a one-bit miss would rise past it. A DC
deck finds that current, 225 uA at ss and 372 uA at tt, and the gate bias that
gives it, and the search deck holds the sources at that bias with an ideal
source. That stands for a bias generator that tracks the compare stack, which
is the race's best case.

The figures below come from one run of ``PYTHONPATH=. python3
benches/precharge_scheme.py`` after ``make netlists``, which takes about six
minutes on one core. The delay is the later of the decisions from the balanced
start and from a minimum precharge phase, timed from the searchline's
midpoint. The strobe slack pairs the replica's earliest sense crossing with
that latest decision, and a negative slack means that a strobe at the
replica's crossing closes the window before the slowest one-bit miss has been
sensed. The margins are taken at the replica's sense crossing in the first
and third searches. The energy is that of the last whole cycle, a precharge
phase and a search, of a word that missed in the search before.

.. list-table:: One word with its replica, at 1.68 um
   :header-rows: 1

   * - Scheme
     - Corner
     - Trip (mV)
     - Balanced (mV)
     - After 1 ns phase (mV)
     - Spread (mV)
     - Delay (ps)
     - Strobe slack (ps)
     - Match margin (mV)
     - Miss margin (mV)
     - Energy per word (fJ)
   * - NMOS
     - ss
     - 681
     - 1240
     - 827
     - 413
     - 448
     - -112
     - 124
     - 406
     - 173
   * - NMOS
     - tt
     - 724
     - 1390
     - 1018
     - 373
     - 298
     - -42
     - 269
     - 453
     - 215
   * - PMOS
     - ss
     - 897
     - 1620
     - 1577
     - 43
     - 264
     - 25
     - 681
     - 240
     - 240
   * - PMOS
     - tt
     - 930
     - 1800
     - 1791
     - 9
     - 186
     - 20
     - 881
     - 274
     - 282
   * - current race
     - ss
     - 681
     - 0
     - 1
     - 34
     - 593
     - 176
     - 728
     - 231
     - 320
   * - current race
     - tt
     - 724
     - 0
     - 0
     - 3
     - 362
     - 127
     - 800
     - 228
     - 383

For the NMOS scheme the balanced level and the level after the phase are the
line's two extremes over history, and their difference is the spread. For the
other two the spread is the largest difference on any of the three lines,
which the replica's larger load sets.

Choice
------

We chose the PMOS precharge to VDD. At ss it decides a one-bit miss in
264 ps from its worst start, against 448 ps for the NMOS line from its
balanced level and 593 ps for the race. Its start moves by at most 43 mV over
history, which is the replica not quite recovering in a 1 ns phase, against
413 mV for the NMOS line.

The NMOS scheme fails twice at the replica ratio of 1.31. The replica, which
discharges on every search, starts from the low level after one phase, so at
ss its sense crossing comes 112 ps before that of a one-bit miss that starts
balanced, and the strobe would close the window on a miss not yet sensed. Its
matching line starts only 146 mV above the trip after one phase, and the droop
during the search leaves 124 mV at the strobe, under the specification's
150 mV before any mismatch. Holding the first would take a replica ratio of at
least 1.75 (1.31 x 448 / 336 ps) before any allowance for capture and
mismatch, which lengthens the strobe and the cycle. Holding the second would
take a longer precharge phase or a lower trip, and an inverter's trip goes
little lower than the 681 mV used here (646 mV at ss with an NMOS of 4 um).

The race needs no history either, but its match rises only at the current
that a one-bit miss can hold down, and its sources keep drawing that current
from every missing word until the replica stops them. It is both the slowest
and, at 383 fJ per missing word at tt, the most costly.

The PMOS precharge costs energy. A discharged word takes 282 fJ per search at
tt, 1.31 times the NMOS scheme's 215 fJ. The compare width and the
architecture's energy levers, which the next issue sets on the whole array,
have to win that back.

Design change
-------------

This changes the architecture's section "Search operation", which describes the
NMOS precharge and the creep it brings.

- Every matchline and the replica's are precharged through a PMOS to VDD while
  search-active is clear and the searchlines are low. The sense stage is an
  inverter with a strong PMOS, whose trip sits at 55 % of VDD at ss, 52 % at
  tt and 49 % at ff.
- A line's start is VDD whatever its history, and it is the balanced level,
  the DC operating point with the precharge on and the search off, at every
  corner. The slowest start of a one-bit miss, the start of the replica and the
  start of a matching word are therefore the same level. Findings C1 to C3 of
  the review of the changed plan came from the NMOS line's creep, which this
  design does not have. The benches still start every line from its balanced
  level. The cycle proof kept the idle stretch that finding C2 asked for until
  the extracted runs made its cost count, and then dropped it.
- The replica ratio no longer has to cover a difference in start levels, only
  mismatch and the capture path, so the architecture's 1.2 to 1.5 stands.
