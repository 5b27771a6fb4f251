The search path
===============

The search path takes a key into the array and a MATCH bit out of every word.
It is built from six leaf cells, each drawn as an xschem schematic, and the
array's schematic ``tcam16x16`` is typed out from them by
``xschem/array_netlist.py``. Their layouts and the tiler that joins them into
``tcam_slice`` are described in Layout of the search path. The
matchline precharge and sense scheme was chosen first, on one word
(Matchline precharge and sense scheme), and every cell below is designed for
a PMOS precharge to VDD.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - What it does
   * - ``control``
     - Latches SE, makes search-active and the searchline enable, the key
       latches' enable, the window and the precharge, and makes the strobe SAE
       from the replica matchline.
   * - ``sl_driver``
     - One per column and one for the replica column. Latches the key and mask
       bits and drives SL and SLB. The replica column's copy has its key and
       mask tied to VSS and its latches' enables LE and LE_N tied to VDD, so
       its latches pass the low inputs at all times and hold no state.
   * - ``ml_sense``
     - One per word. Precharges the matchline, senses it and holds MATCH in
       the window latch.
   * - ``dummy_cell``
     - The replica column's cell on every word, and the replica word's cell
       on every real column. It is ``tcam_cell`` with both compare stacks' storage
       gates tied to VSS, so it never pulls down, and with each storage half
       tied to hold 0, so that it has one operating point.
   * - ``replica_cell``
     - The replica word's cell in the replica column. Its X stack's storage
       gate is tied to VDD, so it pulls the replica matchline down on every
       search.
   * - ``replica_load``
     - The replica matchline's extra load, 18 stacks whose storage device is
       on and whose searchline device is off, and its precharge device scaled
       with it.

The replica column sits at the far end of every matchline from the sense
stages, and the replica word is the last row, farthest from the searchline
drivers. The replica word is therefore a one-bit miss at the far corner on
every search. The compare devices of the dummy cells, the replica cell and the
replica load are as wide as the cell's and follow it when the width changes.

Each part of the search path has a supply of its own, so that the search
bench can integrate the energy of each part. The matchline precharge is on
VDDML, the searchline drivers' output stages on VDDSL and the sense stages on
VDDSENSE. Control, the latches and the cells share VDD. The wordlines and
bitlines are ports of the array until the write and read periphery exists.

.. list-table:: Ports of tcam16x16 today
   :header-rows: 1
   :widths: 28 14 58

   * - Port
     - Direction
     - Function
   * - CLK, SE
     - input
     - clock and search enable
   * - KEY0 to KEY15, KMASK0 to KMASK15
     - input
     - key and mask, latched inside the searchline drivers. They must be held
       from the rising edge of CLK until CLK falls, with CLK high for at least
       0.4 ns.
   * - MATCH0 to MATCH15
     - output
     - 1 where a word matched
   * - WL0 to WL15, BLX0 to BLYB15
     - inout
     - wordlines and bitlines, until the write and read periphery drives them
   * - VDD, VDDML, VDDSL, VDDSENSE, VSS
     - supply
     - control and cells, matchline precharge, searchline drivers, sense stages, ground

A search
--------

While CLK is low and no search is active, the key latches are transparent, the
searchlines are low and every matchline is precharged to VDD. A rising edge
with the latched SE high sets search-active. The searchline enable follows in
one stage, the precharge turns off, the key latches close, and the window
latches open. One stage later each driver raises SL or SLB of its column, or
neither where the column is masked.

A word that misses pulls its matchline down through one or more compare
stacks. Its sense inverter, whose strong PMOS puts the trip near 55 % of VDD
at ss, raises its output, the open window latch passes it, and MATCH falls.
A matching word's line stays at VDD and its MATCH stays high. While the window
is open MATCH follows the sense stage, so a word that missed in the search
before has MATCH high from the window's opening until its own miss arrives.
MATCH is valid one search delay after the edge.

The replica matchline falls through its one stack with about 1.3 times the
load of a word whose cells all store a value (65 fF against 51 fF at a compare
width of 0.84 um, in the hand sums of Compare width and search energy). Its copy of the sense stage and of the window latch's capture
path, then two inverters, make SAE. SAE closes every window, so MATCH holds
until the next search opens it. It also clears search-active once CLK is low.
With search-active clear the drivers let the searchlines fall, and once the
replica column's searchline is low the precharge turns on. The replica line
rises again and SAE falls. Write, read and idle cycles never set
search-active, so they never open a window.

Special cases
-------------

KEY and KMASK must be held from the rising edge of CLK until CLK falls, with
CLK high for at least 0.4 ns. The key latches' NMOS pass devices close one
stage after CLK rises, through a NOR of CLK and search-active, but their PMOS
ones close only when LE_N rises a stage later. A key bit that changes 250 ps
after the rising edge can still pass the key latch and turn a full match into
a miss. The search and margin benches change their inputs 250 ps after each
rising edge, so they do not keep to this hold time.

With CLK high for at least 0.4 ns, a high phase shorter than the time to the
strobe does not cut the search short, since search-active holds until SAE
(design review finding R8, second review case 2). The key latches stay closed
while search-active is set, so a key that changes just after CLK falls does
not reach the searchlines during the search. The search bench checks both at
ss, with CLK high for 0.4 ns and the key changed 0.1 ns after CLK falls. A
shorter high phase is not safe. With CLK high for 0.3 ns at ss, a key changed
just after CLK fell reached the searchlines on the extracted slice.

The loop from search-active through the replica and SAE back to
search-active has a mid-rail DC solution as well as the idle one, and at ff
the operating point found it. The search and margin benches steer the
operating point to the idle state with one nodeset.

The macro has no reset, so it must search after any power-up. The only state
on the loop from search-active to the strobe is search-active itself, since
the replica driver's latches hold none, the column drivers' latches set only
their own searchlines and the window latches only MATCH. Search-active set
turns the searchline enable on, so the replica's searchline rises, the
replica matchline falls, SAE rises, and search-active clears once CLK is low.

The power-up benches check this on the extracted slice. They start it with
search-active set, the replica matchline at VDD and the replica driver's key
latch, or its mask latch, at 1, held only while the operating point is found.
They then write both words and make two searches at a 6 ns period. Each
counts a start that the operating point did not keep, a wrong MATCH and a read
with search-active still set as errors. Sign-off holds both at ss (rows
``powerup_key_errors`` and ``powerup_mask_errors``), and we ran the other
corners and both crossings once outside CI with ``signoff sim
signoff/tcam16x16.toml powerup_key powerup_mask``.

.. list-table:: Power-up benches on the extracted slice, time from the start to search-active clearing and errors
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Key latch at 1
     - Mask latch at 1
   * - tt, 1.8 V, 27 C
     - 1.65 ns, 0 errors
     - 1.65 ns, 0 errors
   * - ss, 1.62 V, 100 C
     - 2.40 ns, 0 errors
     - 2.40 ns, 0 errors
   * - ff, 1.98 V, -40 C
     - 1.19 ns, 0 errors
     - 1.19 ns, 0 errors
   * - ss, 1.62 V, -40 C
     - 2.64 ns, 0 errors
     - 2.64 ns, 0 errors
   * - ff, 1.62 V, 100 C
     - 1.63 ns, 0 errors
     - 1.63 ns, 0 errors

At ff, ngspice's gmin and source stepping often fail on the extracted slice,
and it falls back to its transient operating point, which ignores the start.
Both benches lost their start that way at ff, and each counted three errors
for it. The ff figures above come from runs that kept the start. For the mask
latch it was an earlier run of the same deck, before the bench checked the
start, whose log shows the start in its operating point. For the key latch it
was a copy of the deck in which the nodes that follow from the start were
held as well and source stepping took 20 steps. We have not simulated the
supply rising.

Search bench
------------

``benches/search.sp`` is written by ``benches/search_bench.py``, which holds
the table, the keys and every expected MATCH. It runs twice in one ngspice
run. The first run makes a search with the far column masked, in which both
timed one-bit-miss words match, and then times one search from every line's
balanced level, in which they miss. Each timed MATCH therefore falls from a
latched 1, however fast its matchline is. Under the PMOS precharge the
balanced level is VDD, the line's DC operating point with the precharge on and
the search off. The second run repeats the eight energy
searches back to back at the measured cycle, then alternates a full match and
a one-bit miss on word 0, and ends with a one-bit miss and a full match with
CLK high for 0.4 ns. The second of these has its key changed to the miss again
just after CLK falls. The proof once ran 1 us of non-search cycles before those
two searches, for a replica that had crept (finding C2). Under the PMOS
precharge no line creeps, so that stretch is gone, which also shortened the
proof's transient by about 1 us.

The table is written through the bitlines before the first search of each
run, one word every 0.6 ns, rather than loaded with ``.ic``. We tried
``.ic`` first. ngspice spends about half a second on each node with an
initial condition in the operating point of a circuit this size, 255 s for the
table's 512 storage nodes at tt, and at ff it fell into gmin stepping and had
not finished after 30 minutes. With the writes, the first part of the deck
alone took 196 s at ss in a scratch run outside sign-off. Every wrong stored
value shows as a wrong MATCH.

.. list-table:: Figures the bench prints
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Measured as
   * - ``delay_ns``
     - From CLK rising through VDD/2 to MATCH of the later of the two one-bit
       misses at the far column falling through VDD/2, with 10 fF on every
       output. Where a MATCH has not fallen when it is read, the bench prints
       its 5 ns period and counts the bit in ``match_errors``.
   * - ``stage_*_ps``
     - The stages of the architecture's delay table on word 8: CLK to the
       searchline enable, enable to the far column's SLB, SLB to the matchline
       at the sense trip, trip to the sense output, sense output through the
       window latch, and the latch to MATCH.
   * - ``trip``
     - The sense trip, the mean of a copy's crossings as its input falls and
       rises again, which lies within 10 mV of its DC trip at every corner
       (``tests/test_sense_trip.py``).
   * - ``cycle_ns``
     - 1.1 times the longer of two periods: one whose high phase ends before
       the strobe, and one with CLK high for half the period. Each is built from
       the first run's evaluate phase (edge to SAE), release (CLK falling to
       search-active clearing) and restore (until SAE has fallen and the
       replica and word 8 are back at 95 % of VDD). The never-match word
       restores last but cannot give a wrong match. The second run proves the
       period, and where any MATCH there is wrong the bench prints 5 ns.
   * - ``energy_fj``
     - Every supply integrated over the eight energy searches at the proven
       cycle, divided by 8 x 256, with each part on its own supply.
   * - ``match_errors``
     - Wrong MATCH results over both runs, every word read just before the
       next edge. A MATCH is right only above 80 % or below 20 % of VDD.
   * - ``short_clock_errors``
     - Wrong MATCH results of the last two searches.
   * - ``match_margin_mv``, ``miss_margin_mv``
     - At SAE rising in the first run, the lower matching line (words 0 and 9)
       above the trip, and the higher one-bit miss (words 8 and 11) below it.
   * - ``start_word_balanced``, ``start_replica_balanced``
     - Word 8's matchline at the delay search's edge, its balanced level, and
       the replica's, after the precharge phase that follows the priming
       search.
   * - ``start_word_minimum``, ``start_replica_minimum``
     - Word 0's matchline and the replica's at the edge of each full match of
       word 0 that follows a search it missed in the second run, the lowest of
       each.

The table's word k matches energy key k, word 8 is key 0 with the far column
flipped, word 9 is all don't care, word 10 is all never-match, and word 11 is
key 0 with a never-match cell in the far column. Key 0 has a 0 in the far
column, so both one-bit misses of the delay search pull down through the X and
SLB stack, the stack that the compare-stack fault weakens.

Results on the schematic
------------------------

All figures in this section, and in Crossings, Sizing and Hand checks below,
are at the first compare width of 1.68 um, from one run of ``signoff run -j 5
signoff/tcam16x16.toml`` on the schematic, the same run that CI made then. The
spec check took 12 minutes of wall time for the three corners, and the fault
11 more. The cell is now drawn at 0.84 um, with a shared matchline drain and a
smaller precharge and searchline driver, and its figures are in Compare width
and search energy.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - Cycle (ns)
     - Strobe (ps)
     - Capture slack (ps)
     - Match margin (mV)
     - Miss margin (mV)
     - Wrong MATCH
     - Energy (fJ per bit)
   * - tt, 1.8 V, 27 C
     - 0.606
     - 2.57
     - 742
     - 188
     - 920
     - 718
     - 0
     - 39.1
   * - ss, 1.62 V, 100 C
     - 0.954
     - 3.57
     - 1090
     - 260
     - 763
     - 680
     - 0
     - 32.0
   * - ff, 1.98 V, -40 C
     - 0.450
     - 1.90
     - 514
     - 116
     - 1061
     - 756
     - 0
     - 44.8
   * - limit
     - 1.2
     - 4.0 at ss
     -
     -
     - 150 (nominal)
     - 150 (nominal)
     - 0
     - 25 at tt

The capture slack is the time from word 8's window latch output rising to
the strobe. With CLK
high for 0.4 ns and the key changed just after CLK falls, the last two
searches gave no wrong MATCH at any corner. The row holds at ss.

.. list-table:: Stage times against the architecture's budget at ss (ps)
   :header-rows: 1

   * - Stage
     - Budget
     - ss
     - tt
     - ff
   * - CLK to searchline enable
     - 130 to 260
     - 221
     - 158
     - 117
   * - searchline driver to the far row
     - 150
     - 202
     - 141
     - 102
   * - one-bit-miss matchline to the trip
     - 235
     - 203
     - 138
     - 98
   * - sense stage
     - 100
     - 128
     - 76
     - 57
   * - window latch
     - 130
     - 76
     - 41
     - 24
   * - MATCH into 10 fF
     - 130
     - 122
     - 50
     - 50
   * - total
     - 875 to 1005
     - 952
     - 604
     - 448

The searchline driver is two gates against the budget's one, so it runs
52 ps over, and the window latch's transfer gate takes half a stage.

.. list-table:: Energy per bit by part (fJ)
   :header-rows: 1

   * - Corner
     - Matchline precharge
     - Searchlines
     - Sense
     - Control and latches
     - Total
   * - tt
     - 18.35
     - 10.08
     - 1.12
     - 9.50
     - 39.05
   * - ss
     - 15.74
     - 7.76
     - 0.86
     - 7.62
     - 31.98
   * - ff
     - 19.94
     - 12.27
     - 1.14
     - 11.41
     - 44.76

The search energy is over the specification's 25 fJ at tt by more than half.
The matchline precharge is the largest part, and the PMOS precharge costs 1.31
times the NMOS's matchline energy (Matchline precharge and sense scheme). The
next issue chooses the compare width and the energy levers on these figures,
and ``search_energy/schematic`` stays open until then.

Crossings
---------

We ran the search bench once outside CI at the two crossings the ranges allow,
with ``signoff sim signoff/tcam16x16.toml search --schematic --corner ss --at
temp=-40`` and ``... --corner ff --at temp=100 --at vdd=1.62``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay (ns)
     - Cycle (ns)
     - Strobe (ps)
     - Capture slack (ps)
     - Match margin (mV)
     - Miss margin (mV)
     - Wrong MATCH
     - Energy (fJ per bit)
   * - ss, 1.62 V, -40 C
     - 0.968
     - 3.90
     - 1119
     - 271
     - 865
     - 729
     - 0
     - 29.7
   * - ff, 1.62 V, 100 C
     - 0.626
     - 2.63
     - 742
     - 183
     - 772
     - 625
     - 0
     - 32.1

Nothing broke at either crossing. The slow, cold crossing has the longest
cycle we measured, 3.90 ns against 3.57 ns at ss, within 0.1 ns of the
specification's 4 ns on the schematic. Its sense stage takes 180 ps there
against 128 ps at ss, and its sense trip falls to 794 mV. That trip is the mean
of the ramp's two crossings, which ``tests/test_sense_trip.py`` holds to the DC
trip only at tt, ss and ff.

Sizing
------

We resized after the first whole-array runs. The first and last rows below
are sign-off runs at ss on the schematic, and the two between are scratch runs
of the first part of the deck alone, at ss, outside sign-off.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Sizes
     - Delay (ns)
     - Evaluate (ps)
     - Release (ps)
     - Restore (ps)
     - Cycle (ns)
   * - first sizes (precharge 2 um, searchline output stage 4/2 um)
     - 1.012
     - 1144
     - 503
     - 1467
     - 4.33
   * - precharge 4 um, stronger enable, output stage 6/3 um, MATCH pull-down 1 um
     - 0.972
     - 1087
     - 457
     - 1205
     - 3.66
   * - precharge 6 um, its NAND 8 um, AOI PMOS 4 um, driver NAND PMOS 2 um
     - 1.058
     - 1173
     - 419
     - 1099
     - 3.34
   * - chosen: precharge 5 um, its NAND 6 um, AOI PMOS 3 um, driver NAND PMOS 1 um
     - 0.954
     - 1090
     - 457
     - 1164
     - 3.57

The first row is from a sign-off run of an earlier deck, and its cycle is
worked out here with the bench's present formula. The first three rows loaded
the table with ``.ic`` and had dummy cells with free storage halves, and the
last wrote the table. The third sizes loaded search-active and the enable
too much and cost 100 ps of delay for 0.3 ns of cycle. We kept the delay, since
extraction adds more to it relative to its limit.

Hand checks
-----------

The energy of each part at tt is compared with a hand sum of C x VDD x VDD for
the nodes that charge once in a search. The cell capacitances are from the
compare width study (6.32 fF on the matchline for a cell storing a value,
2.56 fF for don't care, 2.15 fF on a searchline). The periphery's are 1.26
and 1.10 fF per um of nfet and pfet gate and 0.73 and 0.52 fF per um of drain,
from ``PYTHONPATH=. python3 benches/unit_capacitance.py``.

.. list-table::
   :header-rows: 1
   :widths: 20 50 10 10 10

   * - Part
     - Hand sum
     - Hand (fJ/bit)
     - Bench (fJ/bit)
     - Bench / hand
   * - Matchline precharge
     - 14 missing words a search, 1469 fF with their precharge drains and
       sense inputs, and the replica's 144 fF
     - 20.4
     - 18.35
     - 0.90
   * - Searchlines
     - 17 lines of 17 cells at 2.15 fF and 5.3 fF of driver drain
     - 9.0
     - 10.08
     - 1.12
   * - Sense
     - 14 sense outputs and window latch nodes of 5.6 fF, and one MATCH of
       12.4 fF rising
     - 1.15
     - 1.12
     - 0.97
   * - Control and latches
     - the enable (91 fF), precharge (106 fF), key latch enables (81 fF),
       window (36 fF), search-active (66 fF), strobe path (44 fF), the drivers'
       NAND outputs (211 fF) and the key bits that change (56 fF)
     - 8.8
     - 9.50
     - 1.08

The matchlines take a tenth less than the hand sum because the study's
capacitances are averages over a step to 1.31 V, and the junctions are smaller
over the full swing to VDD. The searchlines take a tenth more, from the output
stages' crossover current. The sense sum counts no MATCH that rises when a
window opens on a word that missed before. Most misses are of several bits,
and their sense output rises before the window latch can pass the precharged
state. A one-bit miss can pulse MATCH high, which the bench's energy includes.

The stage times are compared with a count of gates at the architecture's
130 ps for a stage at ss with a fan-out of four, and the matchline with C x
swing / I: word 8 carries 109 fF, falls from 1.62 V to the 0.90 V trip, and
its stack gives 266 uA at ss.

.. list-table::
   :header-rows: 1

   * - Stage at ss
     - Hand (ps)
     - Bench (ps)
     - Bench / hand
   * - enable, two gates
     - 260
     - 221
     - 0.85
   * - searchline, two gates
     - 260
     - 202
     - 0.78
   * - matchline, 109 fF x 0.72 V / 266 uA
     - 295
     - 203
     - 0.69
   * - sense, one gate
     - 130
     - 128
     - 0.98
   * - window latch, half a gate
     - 65
     - 76
     - 1.17
   * - output, one gate
     - 130
     - 122
     - 0.94

The matchline runs 30 % faster than C x swing / I because the 266 uA is the
stack's current with the line at VDD - 0.49 V, and near VDD at the start of the
swing it carries more.

Parts not built yet
-------------------

The second review's cases set rules for parts that come later.

The decoder takes the latched ADDR and raises a wordline only while CLK is
high on a latched WE or RE (case 6). ADDR, WE, RE, WDATA and WCARE go through
latches like the key's, transparent while CLK is low and closed from the rising
edge. The Liberty gives setup and hold times for every latched input against
the rising edge.

The margin bench is written and checks the latched MATCH of both words after
each of its two searches (case 1), starting each line from its worst history
at each corner (Layout of the search path). Its 40 samples at each corner, and
the row of our own that counts wrong results with a maximum of 0, wait for the
slice's layout.

The pattern bench changes every input just after its hold time following each
rising edge, and reads MATCH at the next rising edge and again after a write, a
read and an idle cycle (finding R1, case 6). It also runs at ss with CLK high
at its published minimum (finding R8).
