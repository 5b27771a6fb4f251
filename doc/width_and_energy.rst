Compare width and search energy
===============================

The four compare devices of the ternary cell set both the one-bit miss's
discharge current and most of the matchline's capacitance. We chose their
width on the whole array's schematic with the search bench, and measured what
extraction adds with the cell bench on the extracted cell. The cell is now
drawn at 0.84 um, with one matchline drain column shared by its two stacks, and
the precharge devices and searchline drivers are sized for the lighter lines.
On the schematic the search takes 0.880 ns at ss and 22.1 fJ per bit at tt.
Delay, cycle and energy all meet the specification there, but the energy misses
the aim of 20 fJ that leaves room for extraction, and none of the other energy
levers keeps the delay budget. ``search_energy`` therefore stays open.

Design
------

.. list-table:: What changed against the design at 1.68 um
   :header-rows: 1
   :widths: 30 25 45

   * - Part
     - Now
     - Before
   * - compare devices, all four
     - 0.84 um
     - 1.68 um
   * - compare strip of ``tcam_cell``
     - VSS, SLB, X, ML, Y, SL, VSS, with the matchline's drain shared by both stacks
     - ML, X, SLB, VSS, SL, Y, ML, with a met1 strap joining the two drains
   * - matchline to met3
     - one via stack on the shared drain
     - one stack on the middle of the met1 strap
   * - matchline shields
     - as far off as the cell allows, up to 1.5 um (1.225 um at 0.84 um)
     - 0.9 um
   * - compare ground
     - met2 straps from each end column down to the VSS rail
     - li1 from the middle column down to the substrate tap
   * - ``ml_sense`` precharge
     - 3 um
     - 5 um
   * - ``replica_load`` precharge
     - 4 um
     - 6.5 um
   * - ``control`` precharge NAND
     - 3.5 um
     - 6 um
   * - ``sl_driver`` output stages
     - 3.5 um PMOS, 1.75 um NMOS
     - 6 um, 3 um
   * - dummy cell, replica cell and replica load stacks
     - 0.84 um, with the shared drain
     - 1.68 um

The schematics give the two storage devices on the matchline a drain area of
W x 0.14 um and a perimeter of W + 0.28 um, half of the shared column between
two gates at contacted pitch, which is what Magic extracts from the layout
(0.1176 um2 and 1.12 um at 0.84 um). The replica load's storage devices get the
same, as they would in a layout of pairs. LVS matched the layout with the
schematic's default areas and with these, so they only tell the schematic
simulation what the layout draws.

The cell is 7.08 um by 4.43 um, 31.4 um2, against 35.4 um2 at 1.68 um. The
last 0.01 um of height came later, with the array's mirrored rows (The ternary cell, section Area). It
passes DRC, LVS and extraction in ``signoff run signoff/tcam16x16.toml``, and so
does the cell with the compare-stack fault planted, in a scratch run of the same
checks on a patched copy.

Method
------

``benches/width_sweep.py`` copies the schematics, benches and sign-off files
into a folder for each width and corner, sets the four compare devices of
``tcam_cell``, ``dummy_cell`` and ``replica_cell`` and the replica load's stacks
to the width, and runs ``signoff sim signoff/tcam16x16.toml search --schematic``
there. Further device sizes are set with ``--set``. The search bench is the one
described in The search path, with one change made during this work: the delay
search now follows a search in which both timed words match, with the far
column masked, so each timed MATCH falls from a latched 1. Before the change, a
fast matchline could pull MATCH down before the opened window had raised it
past VDD/2, and the bench then printed its 5 ns period for a correct miss. The
first shared-drain run at tt did exactly that.

Extraction adds wire to the matchline that the schematic lacks. To see how much
it costs at each width, the cell bench (``benches/tcam_cell.sp``) now has one
word of 16 cells on one matchline, loaded with copies of ``ml_sense``'s
precharge device and sense inverter. Every cell stores 1, the first is searched
for 0 and the rest for 1, and the bench times the one-bit miss from the
searchline's midpoint to the matchline at the sense trip, which a DC sweep of a
second copy of the inverter finds. ``signoff sim signoff/tcam16x16.toml cell
--corner ss`` runs it on the extracted cell, and ``--schematic`` on the
schematic, in a copy made for each width.

Width sweep
-----------

The first sweep kept the periphery as drawn for 1.68 um and the drains unshared.
The figures at 0.6, 0.84 and 1.26 um are from ``python3 benches/width_sweep.py
--widths 0.6 0.84 1.26 --corners ss tt`` with the bench before the priming
search. Those at 1.68 um are from the sign-off run recorded in The search path.

.. list-table:: Width sweep, periphery as drawn for 1.68 um
   :header-rows: 1

   * - W (um)
     - Delay at ss (ns)
     - Matchline stage at ss (ps)
     - Cycle at ss (ns)
     - Energy at tt (fJ per bit)
     - Matchlines
     - Searchlines
     - Sense
     - Control
   * - 0.6
     - 0.999
     - 253
     - 3.11
     - 22.67
     - 7.49
     - 4.78
     - 0.91
     - 9.48
   * - 0.84
     - 0.964
     - 223
     - 3.22
     - 26.46
     - 10.12
     - 5.91
     - 0.95
     - 9.48
   * - 1.26
     - 0.951
     - 206
     - 3.39
     - 33.23
     - 14.77
     - 7.90
     - 1.08
     - 9.47
   * - 1.68
     - 0.954
     - 203
     - 3.57
     - 39.05
     - 18.35
     - 10.08
     - 1.12
     - 9.50

The delay at ss hardly moves with the width, because the matchline is only a
fifth of the path and the lighter searchlines at narrow widths win back part
of the slower discharge. The energy falls by 16 fJ from 1.68 to 0.6 um. On the
schematic alone even 0.6 um would meet every row.

Extraction
----------

.. list-table:: One word's one-bit miss at ss, cell bench (ps)
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Layout
     - 0.6 um
     - 0.72 um
     - 0.84 um
     - 1.0 um
     - 1.68 um
   * - first layout, extracted (precharge 5 um)
     -
     -
     - 453
     -
     - 306
   * - a via stack on each drain, shields at up to 1.5 um, extracted
     - 530
     -
     - 395
     -
     - 285
   * - same, schematic
     - 222
     -
     - 192
     -
     - 175
   * - shared drain, extracted
     - 456
     - 382
     - 336
     - 298
     -
   * - shared drain, schematic
     - 189
     - 172
     - 161
     - 154
     -

The second and third rows ran with a 2.5 um precharge below 1 um and 5 um above,
the last two with 3 um. The word on the extracted cell takes 1.6 to 2.4 times as
long as on the schematic. Magic finds 2.39 fF of wiring on each cell's
matchline in the first layout at 1.68 um, 1.19 fF of it to VSS, mostly the
shields, and most of the rest to the stacks' gates and inner nodes under the
met1 strap. A via stack on each drain in place of
the strap gave 2.22 fF, shields at 1.5 um instead of 0.9 um 2.03 fF (2.0 um gave
1.97 fF, and does not fit at narrow widths), and the shared drain with its one
stack 1.66 fF at 0.84 um. The schematic's cell at 0.84 um carries 2.83 fF, so
the wiring adds more than half again, and its share grows as the devices
narrow. The penalty in time is that charge over the stack's current, 267 ps at
0.6 um against 174 ps at 0.84 um.

Periphery and the shared drain
------------------------------

Each candidate below is one ``width_sweep.py`` run at ss and tt. The shared
drain runs at 0.6 and 0.72 um used the periphery sized for 0.84 um and the bench
with the priming search. The shared drain at 0.84 um ran before the priming
search, and its tt run printed the 5 ns period described above.

.. list-table:: Candidates
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Candidate
     - Delay at ss (ns)
     - Cycle at ss (ns)
     - Energy at tt
     - Matchlines
     - Searchlines
     - Control
   * - 0.6 um, precharge 2.5 um, replica 3.25 um, NAND 3 um, driver 3/1.5 um
     - 0.943
     - 3.01
     - 19.17
     - 7.19
     - 3.73
     - 7.34
   * - 0.6 um, precharge 2 um, replica 2.6 um, NAND 2.5 um, driver 2.5/1.25 um (tt only)
     -
     -
     - 18.55
     - 7.11
     - 3.59
     - 6.92
   * - 0.84 um, precharge 3 um, replica 4 um, NAND 3.5 um, driver 3.5/1.75 um
     - 0.927
     - 3.14
     - 23.13
     - 9.53
     - 5.04
     - 7.71
   * - the same with the shared drain
     - 0.879
     - 3.07
     - 22.04
     - 8.46
     - 5.04
     - 7.72
   * - 0.72 um, shared drain, periphery for 0.84 um
     - 0.885
     - 3.00
     - 20.57
     - 7.55
     - 4.47
     - 7.69
   * - 0.6 um, shared drain, periphery for 0.84 um
     - 0.898
     - 2.92
     - 18.96
     - 6.51
     - 3.90
     - 7.68

The smaller precharge NAND speeds up the enable stage, so sizing the periphery
down made the path faster as well as cheaper. The shared drain takes 37 ps off
the matchline stage at 0.84 um and 1.1 fJ off the matchlines. We did not run
the smallest periphery at ss, since it saved only 0.6 fJ more.

Choice
------

We estimate the extracted delay as the schematic's delay at ss plus the word's
extraction penalty from the cell bench, plus about 60 ps for the searchlines'
met2 and the periphery's wiring, which are not drawn yet.

.. list-table:: Estimated delay after extraction at ss, with the shared drain
   :header-rows: 1

   * - W (um)
     - Schematic (ns)
     - Word penalty (ns)
     - Estimate (ns)
     - Energy at tt on the schematic (fJ per bit)
   * - 0.6
     - 0.898
     - 0.267
     - 1.22
     - 18.96
   * - 0.72
     - 0.885
     - 0.210
     - 1.16
     - 20.57
   * - 0.84
     - 0.880
     - 0.174
     - 1.11
     - 22.07

At 0.6 um the estimate is over the 1.2 ns limit, and at 0.72 um it leaves 40 ps.
We chose 0.84 um, the narrowest width whose estimate leaves about 0.1 ns. It
meets the aim of about 1.0 ns at ss on the schematic with 0.12 ns to spare, and
misses the energy aim of 20 fJ by 2 fJ.

Delay budget
------------

The budget at 0.84 um gives each stage its time on the schematic (sign-off run
below) plus what we expect extraction to add. After the matchline the
searchline gets the most, because met2 over 17 rows adds about 40 % to its
load. The matchline's share is the
extracted word's 336 ps plus the 23 ps by which the array's matchline stage
exceeds the word bench on the schematic (184 ps against 161 ps), from the real
driver's slower searchline edge and the dummy cell, rounded up to 380 ps.

.. list-table:: Delay budget at ss after extraction (ps)
   :header-rows: 1

   * - Stage
     - Schematic
     - Budget
   * - CLK to searchline enable
     - 204
     - 220
   * - searchline driver to the far row
     - 161
     - 220
   * - one-bit-miss matchline to the trip
     - 184
     - 380
   * - sense stage
     - 127
     - 140
   * - window latch
     - 79
     - 90
   * - MATCH into 10 fF
     - 122
     - 150
   * - total
     - 877
     - 1200

The cell bench's stack-current row (at least 220 uA at ss), which came from the
1.68 um budget, is replaced by ``cell_word_miss``: the word's one-bit miss on
the extracted cell at ss, at most 355 ps, the matchline's 380 ps less the 23 ps
that the array adds and a rounding of 2 ps. It measures 336 ps. The bench still
prints the stack's current, now into a matchline at VDD (128 uA at ss,
extracted).

Energy levers
-------------

We applied the architecture's levers in order at 0.84 um.

.. list-table:: Levers
   :header-rows: 1
   :widths: 22 48 30

   * - Lever
     - What we measured or worked out
     - Outcome
   * - 0, the compare width
     - 26.5 fJ at 0.84 um as drawn, 23.1 fJ with the periphery sized for it (runs above)
     - adopted
   * - 1, shared matchline drains
     - Drawn inside the cell, between the two stacks, rather than between mirrored neighbours, because the compare strip sits between the storage halves. 22.0 fJ, 37 ps faster at ss, extracted wiring 1.66 fF a cell.
     - adopted
   * - 2, selective precharge
     - Timing worked out, not simulated. The architecture puts the cost at about 300 ps or more at ss. From our stages, a four-cell segment's evaluation, about a quarter of the 184 ps matchline stage, and its sense stage of 127 ps come to about 170 ps before the other twelve cells can even start to precharge, on top of the 1.11 ns estimate. Matchline energy would fall to about a third, about 5.5 fJ less.
     - not adopted, the delay budget cannot hold it
   * - 3, reduced-swing searchlines
     - ``python3 benches/reduced_swing.py``: the word's one-bit miss through a 3.5 um NMOS follower takes 1012 ps at ss against 162 ps at full swing, and the line reaches 0.59 of VDD (0.62 at tt, which would save about 1.9 fJ).
     - not adopted, the stack current falls six-fold
   * - 4, non-return-to-zero searchlines
     - Worked out, not simulated. With random keys half the columns keep their key bit from search to search, which would save about 2.5 fJ of the 5.0 fJ on the searchlines. A footer on each word's ground costs about 0.8 fJ in its gates, and in series with every stack we expect it to slow the matchline by about a third, about 110 ps after extraction. The searchlines also need break-before-make, or a matching word can see SL and SLB high together.
     - not adopted, about 1.7 fJ for a delay the budget cannot hold

Extraction will add the wiring above to the matchlines, 1.66 fF a cell, about
5.1 fJ per bit, and about 8 fF of met2 to each searchline, about 1.7 fJ. From
22.1 fJ on the schematic we therefore expect about 29 fJ after extraction. Only
selective precharge would bring it under 25 fJ, and it breaks the delay limit.
Before the levers we tried the architecture's other schemes again at 0.84 um,
with ``PYTHONPATH=. python3 benches/precharge_scheme.py`` on today's schematic
(one word and a replica, Matchline precharge and sense scheme).

.. list-table:: Schemes on one word at 0.84 um
   :header-rows: 1

   * - Scheme
     - Corner
     - One-bit miss from the balanced start (ps)
     - Strobe slack (ps)
     - Match margin (mV)
     - Energy per discharged word (fJ)
   * - NMOS to VDD - Vtn
     - ss
     - 452
     - -97
     - 152
     - 84
   * - NMOS to VDD - Vtn
     - tt
     - 293
     - -33
     - 282
     - 104
   * - PMOS to VDD
     - ss
     - 252
     - 29
     - 768
     - 112
   * - PMOS to VDD
     - tt
     - 180
     - 18
     - 937
     - 132
   * - current race
     - ss
     - 615
     - 197
     - 728
     - 165
   * - current race
     - tt
     - 373
     - 126
     - 706
     - 197

The NMOS precharge would take about a fifth off the matchline energy, about
1.8 fJ per bit at tt, but its replica still strobes 97 ps before a balanced
one-bit miss at ss, and its match margin after a 1 ns phase is 152 mV before
any mismatch. The current race is the slowest and costs the most on a miss.
Neither replaces the PMOS precharge, and the NMOS saving alone would leave
about 27 fJ after extraction. We keep
``search_energy`` open with its schematic figure. With the three recorded
attempts (levers 2 to 4) and this estimate, we take the row to be out of reach
at the chosen width, unless the layout issue cuts the matchline's wiring well
below 1.66 fF a cell.

Results at 0.84 um
------------------

All figures are from one run of ``signoff run -j 3 signoff/tcam16x16.toml`` on
the schematic, the same run that CI makes.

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
     - 0.595
     - 2.20
     - 661
     - 146
     - 933
     - 675
     - 0
     - 22.07
   * - ss, 1.62 V, 100 C
     - 0.880
     - 3.07
     - 974
     - 219
     - 775
     - 630
     - 0
     - 18.11
   * - ff, 1.98 V, -40 C
     - 0.416
     - 1.64
     - 464
     - 99
     - 1073
     - 724
     - 0
     - 25.96
   * - limit
     - 1.2
     - 4.0 at ss
     -
     -
     - 150 (nominal)
     - 150 (nominal)
     - 0
     - 25 at tt

.. list-table:: Energy per bit by part (fJ)
   :header-rows: 1

   * - Corner
     - Matchline precharge
     - Searchlines
     - Sense
     - Control and latches
     - Total
   * - tt
     - 8.47
     - 5.03
     - 0.85
     - 7.72
     - 22.07
   * - ss
     - 7.12
     - 3.99
     - 0.75
     - 6.25
     - 18.11
   * - ff
     - 9.55
     - 6.17
     - 1.03
     - 9.22
     - 25.96

.. list-table:: Stage times at ss (ps)
   :header-rows: 1

   * - Stage
     - ss
     - tt
     - ff
   * - CLK to searchline enable
     - 204
     - 146
     - 110
   * - searchline driver to the far row
     - 161
     - 112
     - 82
   * - one-bit-miss matchline to the trip
     - 184
     - 124
     - 88
   * - sense stage
     - 127
     - 90
     - 59
   * - window latch
     - 79
     - 43
     - 25
   * - MATCH into 10 fF
     - 122
     - 77
     - 49

With CLK high for 0.4 ns and the key changed just after CLK falls, the last two
searches gave no wrong MATCH at any corner. The cell bench on the extracted
cell gives the word's one-bit miss in 230, 336 and 170 ps at tt, ss and ff,
against the row's 355 ps at ss (``signoff sim signoff/tcam16x16.toml cell``).

Starting levels
---------------

Under the PMOS precharge every line's balanced level is VDD. The search bench
prints word 8's level at the delay search's edge, after the precharge has
held it since the table was written, and the replica's at the same edge,
after the precharge phase that follows the priming search. It also prints the
proof word's and the replica's
lowest level at the edge of each full match that follows a search the word
missed, which includes the shortest precharge phase the proof allows. The
crossings are from ``signoff sim signoff/tcam16x16.toml search --schematic
--corner ss --at temp=-40`` and ``... --corner ff --at temp=100 --at
vdd=1.62``.

.. list-table:: Matchline levels at a search's edge (V)
   :header-rows: 1

   * - Corner
     - VDD
     - Word, balanced
     - Replica, balanced
     - Word, lowest after a miss
     - Replica, lowest after a miss
     - Sense trip
   * - tt, 27 C
     - 1.80
     - 1.800
     - 1.799
     - 1.791
     - 1.789
     - 0.932
   * - ss, 100 C
     - 1.62
     - 1.620
     - 1.619
     - 1.598
     - 1.597
     - 0.901
   * - ff, -40 C
     - 1.98
     - 1.980
     - 1.980
     - 1.965
     - 1.958
     - 0.980
   * - ss, -40 C
     - 1.62
     - 1.620
     - 1.619
     - 1.593
     - 1.601
     - 0.794
   * - ff, 100 C, 1.62 V
     - 1.62
     - 1.620
     - 1.619
     - 1.610
     - 1.607
     - 0.902

The lines start within 30 mV of VDD after the shortest precharge phase at every
corner and crossing, 690 mV or more above the sense trip. The margin bench of
the next issue starts each line at its corner's lowest level here, and the
one-bit miss at its balanced level.

Crossings
---------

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
     - 0.903
     - 3.30
     - 1013
     - 230
     - 878
     - 710
     - 0
     - 16.79
   * - ff, 1.62 V, 100 C
     - 0.603
     - 2.24
     - 662
     - 147
     - 778
     - 586
     - 0
     - 18.38

Nothing broke at either crossing. The slow, cold crossing is again the slowest
case, 0.903 ns and a cycle of 3.30 ns, because its sense stage takes 182 ps
against 127 ps at ss. The cell bench at the crossings, ``signoff sim
signoff/tcam16x16.toml cell --corner ss --at temp=-40`` and ``... --corner ff
--at temp=100 --at vdd=1.62``, gave no write error or read flip, read swings of
1354 and 1498 mV, and the word's one-bit miss in 297 and 234 ps on the
extracted cell.

The compare-stack fault
-----------------------

The compare-stack fault now draws the X and SLB stack at W = 0.42 um and
L = 0.6 um, one eighth of the drawn W/L of 0.84 um at 0.15 um, in the schematic
and so in the layout. Its stack gives 21.2 uA at ss against 125.6 uA as drawn
(``tests/test_weak_stack.py``). In the sign-off run above, word 8's MATCH never
falls before it is read, so the bench prints its 5 ns period at tt, ss and ff,
and ``search_delay``, met on the schematic without the fault, fails with it.
The bench counts 10 wrong MATCH results at each corner, 2 of them in the
short-clock searches, and its cycle proof fails too. Sign-off's fault check
passed in 933 s.

Hand check
----------

The energy of the matchlines and searchlines at tt is compared with a hand sum
of C x VDD x VDD for the lines that charge once in a search. The cell's
capacitances are from ``PYTHONPATH=. python3 benches/compare_width.py`` on
today's schematic: 2.83 fF on the matchline for a cell storing a value, 0.95 fF
for don't care, 4.71 fF for never match (both inner nodes joined), and 1.06 fF
on a searchline. The periphery's unit capacitances are those of The search
path, section Hand checks.

.. list-table::
   :header-rows: 1
   :widths: 20 50 10 10 10

   * - Part
     - Hand sum
     - Hand (fJ/bit)
     - Bench (fJ/bit)
     - Bench / hand
   * - Matchline precharge
     - 14 missing words a search, 679 fF with their dummy cells, precharge
       drains (3 um) and sense inputs, and the replica's 65 fF
     - 9.41
     - 8.47
     - 0.90
   * - Searchlines
     - 17 lines of 17 cells at 1.06 fF and 3.1 fF of driver drain
     - 4.54
     - 5.03
     - 1.11

The replica's 65 fF is its 16 dummy cells, its one miss cell and its load's 18
stacks, each with half a shared drain and a joined inner node. Both parts agree
as they did at 1.68 um (The search path, section Hand checks). The matchlines
take a tenth less than the sum, because the cell's capacitances are averages
over a step to 1.31 V and the junctions are smaller over the full swing. The
searchlines take a tenth more, from the output stages' crossover current.
