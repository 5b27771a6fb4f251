Layout of the search path
=========================

Every leaf cell of the search path now has a layout generator in
``hadal_tiles/cells``. Each generator reads its device sizes from its
schematic's netlist, as ``tcam_cell`` does, so one schematic edit moves the
layout too. Each cell carries its own n-well and substrate taps, labels every
port on metal, and passes DRC, LVS with sizes and extraction with resistance
and capacitance as a cell of ``signoff/tcam16x16.toml``. The two wire
primitives that the tiler will draw the matchlines and searchline pairs with
are in ``hadal_tiles/primitives.py``.

The tiler in ``hadal_tiles/tiler.py`` places these cells into an array and
wires them, and it draws ``tcam_slice``, which passes DRC, LVS with pins and
sizes, and extraction with resistance and capacitance. The margin bench has
run on the slice's schematic and, nominally, on its extraction, outside CI.
Section `What is not built yet`_ lists what remains.

Floorplan
---------

The array is built of rows of ``tcam_cell`` 7.08 um wide and 4.43 um tall.
Rows are mirrored in y, so neighbouring rows share a VSS or a VDD rail. The
replica column is at the far left of every word, the real columns follow with
column 0 next to it, and the sense cells stand at the right end of each row.
The replica word is the top row, and the searchline drivers sit in a band
below the bottom row.

Cells that stand in a row are pitched to it. They have the row's height, its
met1 rails at the same heights, and the matchline on met3 entering at their
left edge at the row's matchline height. The other periphery cells use only
li1, met1 and met2, and give each port as a met2 pad at least 0.42 um square
with free met3 above, so that the tiler can route between them on met3 and
met4.

.. list-table:: Leaf cells as drawn
   :header-rows: 1
   :widths: 16 18 66

   * - Cell
     - Size (um)
     - How it fits the floorplan
   * - ``tcam_cell``
     - 7.08 x 4.43
     - The array's cell. BLXB, BLX, SLB, SL, BLY and BLYB run on met2 over its
       full height, and the matchline and its two VSS shields on met3 over its
       full width.
   * - ``dummy_cell``, ``replica_cell``
     - 7.08 x 4.43
     - Variants of ``tcam_cell``'s generator with the same outline and ports.
       Only the ties of the hold-0 storage gates and of the compare storage
       gates differ (table below).
   * - ``replica_load``
     - 10.615 x 4.43
     - Pitched to the replica row. The precharge device is two fingers of
       2 um, and the 18 load stacks share their matchline drains in pairs,
       as the schematic's junction areas assume. PRE_N and VDDML are pads.
   * - ``ml_sense``
     - 5.255 x 4.43
     - Pitched to a word's row. VDDML, PRE_N, WIN and WIN_N run as vertical
       met2 buses over its full height at x = 1.355, 1.82, 3.115 and 3.795 um,
       so the sense cells of mirrored rows join into one bus each. MATCH is a
       pad.
   * - ``sl_driver``
     - 7.08 x 8.445
     - One column wide, so the drivers abut. VSS, LE, LE_N, VDD, VDDSL and
       SLEN are met1 lines across its width, which abutting drivers join
       into buses. SL and SLB leave at its top edge on met2 at x = 2.25 and
       4.83 um. KEY and KMASK are pads.
   * - ``control``
     - 20.71 x 15.35
     - Two bands of device rows around met1 routing channels, with pads
       only. CLK and SE at the bottom, SLEN, LE and LE_N on the left, PRE_N,
       WIN, WIN_N, SAE, RML and RSL at the top, and a VDD and a VSS pad at
       both the top and the bottom.

.. list-table:: Gate ties of the array's cell variants
   :header-rows: 1
   :widths: 25 25 25 25

   * - Variant
     - MXP, MXN, MYP, MYN gates
     - MCX gate
     - MCY gate
   * - ``tcam_cell``
     - node B of the half
     - X
     - Y
   * - ``dummy_cell``
     - VDD
     - VSS
     - VSS
   * - ``replica_cell``
     - VDD
     - VDD
     - VSS

Two changes came from putting cells side by side. A 3 x 3 block of mirrored
``tcam_cell`` rows failed ``difftap.3``, because each row's substrate tap
stood 0.125 um from the shared VSS edge, 0.25 um from its mirror image. The
tap now stands 0.135 um from the edge, which made the cell 0.01 um taller and
its area 31.36 um2 (``signoff run signoff/tcam16x16.toml``). And the wordline
runs on met1 through the whole row, the replica column's dummy cell
included, so the array's schematic now puts each word's dummy cell on that
word's wordline, where it was on VSS before. While a write raises the
wordline, the dummy's halves hold 0 against their bitlines, which are tied
to VDD. This costs a little current during writes and nothing in a search.

Each cell was also checked in the company it will keep, in scratch
DRC-only runs outside CI: three abutting ``sl_driver`` cells, a
``tcam_cell`` with an ``ml_sense`` on its right and mirrored copies above and
below, a ``tcam_cell`` with a ``replica_load`` on its right, and a 3 x 3 block
of mixed array cells with mirrored rows. All were clean in KLayout and Magic.

The search bench on the extracted leaf cells
--------------------------------------------

Until ``tcam16x16`` has a layout of its own, the search bench simulates the
array's schematic and takes each laid-out leaf cell from its extraction. For
each corner, sign-off writes the cells into one ``cells.spice`` in a fixed
order. The extraction of every laid-out cell that the deck instantiates at its
top level comes first, and then the schematic of every cell without a layout,
with all the subcircuits it calls. The array's schematic calls every leaf cell,
so a leaf cell that the deck instantiates is defined twice in that file.
ngspice keeps the first definition of a subcircuit and ignores a later one
with a warning ("redefinition of .subckt ..., ignored"), so the extraction is
what runs. A leaf cell that the deck does not instantiate has only its
schematic's definition.

Our mechanism rests on that rule of ngspice. Each deck holds one idle copy of
every leaf cell that it takes from its extraction, named ``xanchor_<cell>``,
on a supply of its own that no figure reads, with its inputs tied so that it
never switches. The trip copy of ``ml_sense`` serves for the sense stage.
Before this change the deck instantiated only that trip copy, so the figures
we recorded "with the periphery extracted" took only ``ml_sense`` from its
extraction (design review, finding E1).

``hadal_tiles/definitions.py`` reads the files that a sign-off run assembles,
in order, and fails when the first definition of a leaf cell in any corner's
``cells.spice`` is not that cell's own extraction. ``make`` runs it after each
sign-off run of ``tcam16x16``, on every laid-out cell for ``make signoff`` and
on the deck's own cells for ``make test``. One of its tests runs ngspice on a
netlist that defines a subcircuit twice and checks that the first definition
is the one simulated, so a later ngspice that changed the rule would fail it.

The search bench comes in three decks, all written by
``benches/search_bench.py`` from the same table, keys and clock. They differ
only in their idle copies and their title lines.

.. list-table:: Search decks
   :header-rows: 1
   :widths: 22 38 40

   * - Deck
     - Leaf cells taken from their extraction
     - Run by
   * - ``search.sp``
     - All seven: ``tcam_cell``, ``dummy_cell``, ``replica_cell``,
       ``replica_load``, ``ml_sense``, ``sl_driver`` and ``control``
     - ``make signoff``, outside CI
   * - ``search_periphery.sp``
     - ``ml_sense``, ``sl_driver``, ``control`` and ``replica_load``
     - By hand, ``make signoff-tcam16x16 SEARCH_DECK=search_periphery.sp``
   * - ``search_timing.sp``
     - ``ml_sense``, ``control`` and ``replica_load``
     - ``make test`` and CI

CI runs the timing deck because a corner of ``search.sp`` takes about
95 CPU-minutes at tt and ss and 163 at ff, which does not fit CI's 60 minutes on two cores
(section `Simulation cost`_). In CI's figures ``tcam_cell``, ``dummy_cell``,
``replica_cell`` and ``sl_driver`` therefore come from the array's schematic.

Search figures after extraction
-------------------------------

The first table gives the search bench at ss with each set of cells taken
from its extraction. Each column is one run of the same bench, all but the
second at this change. The schematic's column is ``signoff sim
signoff/tcam16x16.toml search --schematic --corner ss``, the timing deck's is
from ``.ci/run`` on a clean clone, and the last two are ``signoff sim
... -D search_deck=DECK --corner ss`` of the periphery and full decks. The
second column is CI's run of the change before this one, whose deck took only
``ml_sense`` from its extraction.

.. list-table:: Search bench at ss by the leaf cells taken from their extraction
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure at ss
     - Schematic
     - ``ml_sense``, previous CI
     - Timing deck, CI
     - Periphery deck
     - Full deck
   * - delay (ns)
     - 0.880
     - 1.007
     - 1.127
     - 1.188
     - 1.445
   * - enable stage (ps)
     - 204
     - 204
     - 293
     - 320
     - 325
   * - searchline stage (ps)
     - 161
     - 161
     - 174
     - 213
     - 264
   * - matchline stage (ps)
     - 184
     - 199
     - 199
     - 202
     - 421
   * - sense stage (ps)
     - 127
     - 85
     - 86
     - 85
     - 159
   * - latch stage (ps)
     - 79
     - 213
     - 228
     - 220
     - 123
   * - output stage (ps)
     - 122
     - 143
     - 143
     - 144
     - 149
   * - release (ps)
     - 425
     - not recorded
     - 613
     - 647
     - 646
   * - restore (ps)
     - 971
     - not recorded
     - 1440
     - 1511
     - 1693
   * - cycle (ns)
     - 3.07, proven
     - 3.20, proven
     - 4.52, proven
     - 4.75 measured, proof failed
     - 5.15 measured, proof failed
   * - wrong MATCH results
     - 0
     - 0
     - 0
     - 11
     - 12
   * - short-clock errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - match margin (mV)
     - 775
     - 781
     - 777
     - 777
     - 807
   * - miss margin (mV)
     - 630
     - 602
     - 779
     - 780
     - 714
   * - capture slack (ps)
     - 219
     - 113
     - 360
     - 372
     - 437
   * - energy at ss (fJ per bit)
     - 18.11
     - 19.49
     - 20.94
     - 25.42
     - 33.41

The second table gives the full deck, ``search.sp`` with every leaf cell
extracted, at the three corners beside the schematic (``signoff sim ...
--corner C`` and ``--schematic --corner C`` at this change). The energy row is
judged at tt and the cycle at ss, but the bench prints every figure at every
corner.

.. list-table:: Full deck against the schematic at each corner
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss, schematic
     - ss, extracted
     - ff, schematic
     - ff, extracted
   * - delay (ns)
     - 0.595
     - 0.989
     - 0.880
     - 1.445
     - 0.416
     - 0.710
   * - stages: enable, searchline, matchline, sense, latch, output (ps)
     - 146, 112, 124, 90, 43, 77
     - 228, 190, 293, 105, 79, 92
     - 204, 161, 184, 127, 79, 122
     - 325, 264, 421, 159, 123, 149
     - 110, 82, 88, 59, 25, 49
     - 174, 144, 213, 59, 60, 58
   * - release, restore (ps)
     - 316, 686
     - 483, 1192
     - 425, 971
     - 646, 1693
     - 232, 512
     - 375, 895
   * - cycle (ns)
     - 2.20, proven
     - 3.68, proven
     - 3.07, proven
     - 5.15 measured, proof failed
     - 1.64, proven
     - 2.80, proven
   * - wrong MATCH results
     - 0
     - 0
     - 0
     - 12
     - 0
     - 0
   * - short-clock errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - match, miss margin (mV)
     - 933, 675
     - 967, 755
     - 775, 630
     - 807, 714
     - 1073, 724
     - 1111, 811
   * - capture slack (ps)
     - 146
     - 281
     - 219
     - 437
     - 99
     - 189
   * - energy (fJ per bit)
     - 22.07
     - 37.65
     - 18.11
     - 33.41
     - 25.96
     - 45.57
   * - of which matchlines, searchlines, sense, control and latches
     - 8.47, 5.03, 0.85, 7.72
     - 14.03, 10.00, 1.01, 12.61
     - 7.12, 3.99, 0.75, 6.25
     - 12.14, 9.74, 0.83, 10.70
     - 9.55, 6.17, 1.03, 9.21
     - 16.62, 12.78, 1.25, 14.92
   * - CPU time of the run (s)
     - 376
     - 5777
     - 335
     - 5562
     - 496
     - 9791

At ss the full deck measured a cycle of 5.15 ns, and the proof at that
period gave 12 wrong MATCH results. The bench therefore prints its own period
of 5 ns as the cycle, which fails the row, and ``match_errors`` at ss counts
the 12. The periphery deck fails the same way, with 11 wrong results at
4.75 ns, while the timing deck's proof at 4.52 ns holds. The proof's failures
therefore need the searchline drivers' extraction. CI's timing deck fails
``search_cycle`` at ss on its measured figure, over the 4 ns limit, but not on
its proof. The failing proof shows only in ``make signoff`` for now.

Almost all of the loss is wiring capacitance inside our own cells. With every
leaf cell extracted, the matchline stage at ss grows from 184 ps on the
schematic to 421 ps. ``tcam_cell``'s matchline carries 1.66 fF of wiring per
cell, 1.03 fF of it to VSS, from the sum of the capacitors on ML's pieces in
its extraction. The enable stage grows from 204 to 325 ps, and the release
and the restore from 425 and 971 ps to 646 and 1693 ps. With a 50 % clock
those two alone ask for a period of twice their sum, 4.68 ns, before the
bench's 10 % guard. The energy at tt rises from 22.07 to
37.65 fJ per bit, and every part grows, the matchlines from 8.47 to 14.03 fJ
and ``control`` with the window latches from 7.72 to 12.61 fJ. The issues
that follow choose the energy scheme and then redraw the cells against
per-net budgets.

Simulation cost
---------------

We measured each lever on the same deck and corner as its baseline, one
ngspice thread each, with ``/usr/bin/time`` around ``signoff sim``, or around
ngspice in a copy of a sign-off run folder with one line changed. Up to five
runs shared the machine, so CPU time is the figure to compare, not wall time.

.. list-table:: Levers, each against its baseline on the same deck and corner
   :header-rows: 1
   :widths: 20 17 17 17 17 12

   * - Lever
     - Deck and corner
     - Baseline, CPU and peak memory
     - With the lever
     - Figures moved
     - Taken
   * - Proof without the 1 us idle stretch
     - Periphery, tt
     - 1818 s, 4.70 GB
     - 1388 s, 4.70 GB
     - None, every printed figure equal
     - Yes
   * - Fixed gmin ladder, ``gminsteps=10``
     - Timing, ff
     - 1238 s, 4.54 GB
     - 969 s, 4.54 GB
     - Delay 0.12 % longer, energy 0.05 % higher, miss margin 0.7 mV lower
     - Yes
   * - KLU, ``.options klu``
     - Full, tt
     - 5777 s, 4.77 GB
     - Stopped at the first time point after 523 s, 4.82 GB
     - No figure printed
     - No
   * - KLU, ``.options klu``
     - Timing, ss
     - 680 s, 4.54 GB
     - Operating point not found after 1155 s, when we stopped it
     - No figure printed
     - No
   * - KLU, ``.options klu``
     - Periphery, ss
     - First transient done in about 900 s
     - First transient not done after 1200 s, when we stopped it
     - No figure printed
     - No
   * - Reduction of the resistor networks
     - Periphery, tt
     - 1388 s, 4.70 GB
     - 1267 s, 4.70 GB
     - Delay 0.13 % shorter, energy 0.11 % higher
     - No
   * - Fewer cells extracted, the timing deck
     - ss
     - Full deck, 5562 s, 4.77 GB
     - 680 s, 4.54 GB
     - Every figure (first table)
     - In CI only

Dropping the proof's idle stretch saved a quarter of the periphery deck's run
at tt and moved no printed figure, since under the PMOS precharge nothing
happens on the lines in those cycles. It is taken, and the proof's transient
is now about 60 ns long at tt instead of 1.06 us.

At ff the operating point fails direct Newton iteration. ngspice's default
then tries dynamic gmin stepping, which spent 213 s on the timing deck before
it failed, and true gmin stepping found the point in 28 s more. Before the
second transient the two took 86 and 18 s. With ``gminsteps=10`` the fixed
ladder fails in 14 s and source stepping finds the point in 25 s, and in 14
and 16 s before the second transient. The run took 969 s against 1238 s.
The figures moved by 0.12 % at most. We take that to be the two paths ending
at slightly different points, each converged only to ngspice's relative
tolerance of 0.1 %, but we have not shown it. At tt
and ss direct Newton iteration converges, so the option does nothing there,
and the cell bench printed the same figures with it. It is taken, through
sign-off's own ``[spice]`` options.

Where KLU fails, it fails in the operating point. On the full deck at
tt, dynamic gmin stepping failed under KLU, and true gmin stepping ended on a
solution with 8967 nodes between the rails, against 1290 under ngspice's
default sparse solver on the same deck. There, the sense node of
``control``'s idle copy sat at 0.87 V and the supply drew 7.3 mA, and the
first time step failed at ``control``'s PRE_N ("Timestep too small ... trouble
with node xdut.xcontrol.pre_n__label4xt5"). On the periphery deck at ss the
operating point converged only by source stepping, to the same point as the
default solver's, and the transient then ran slower than under the default
solver. On the timing deck at ss, which CI runs, dynamic gmin, true gmin and
source stepping all failed, and ngspice's transient operating point had not
ended after 1155 s, when we stopped it. The default solver runs the whole
corner in 680 s. We have not found why KLU misses the operating point that
the default solver finds. The schematic is where KLU gains, 366 s against
597 s in the review run, so it stays out until our cells' resistor networks
are budgeted.

The reduction in ``hadal_tiles/reduction.py`` joins the ends of resistors
under 1 ohm and leaves out resistors of 1 Mohm or more that the rest of the
network shunts to within 0.1 %. Our extracted cells hold few of either. In
the periphery deck it joined 40 resistors and left out 134 of 3008, and the
run took 1267 s against 1388 s, 9 % less. Delay moved by 0.13 % and energy
by 0.11 %, well inside the 2 % that the architecture allows. Sign-off could
take it through a cell's ``extracted`` path, fed from ``signoff extract``.
We have not taken it, because 9 % does not change what fits in CI, while it
would make sign-off judge our netlist in place of Magic's. The resistors that
cost the time are the pieces of 100 ohm to 100 kohm, 145 of the 193 in each
``tcam_cell``, which do matter. The per-net budgets will cut those in the
layout.

The second transient holds the energy searches, the cycle proof and the
short-clock searches. Energy is judged at tt, and the cycle and the short
clock at ss, but ``search_match_errors`` is judged at every corner and counts
the energy searches and the proof too. Running the second transient only at
tt and ss would drop those searches from the row at ff, so we did not try it.
Leaving out only the energy's measure lines at ss and ff saves no simulated
time, and we did not measure it. For the same reason the bench cannot be
split so that the compare-stack fault re-runs only a short delay deck. The
specification names the delay, cycle and energy figures all as the search
bench's, and sign-off runs the whole bench for the fault at each corner.

The review's merged networks, each cell's resistors shorted, took about
17 CPU-minutes a corner, but the delay came out 9 to 12 % short. Like any
reduction that fails the 2 % test, it can help design work and cannot stand
in for sign-off.

What remains is to simulate fewer extracted cells in CI. The timing deck
takes ``control``, ``replica_load`` and ``ml_sense`` from their extraction,
which gives every stage of ``control``'s enable, release and restore, the
sense stage and the capture slack as extracted, and takes 680 s at ss
against the full deck's 5562 s. The searchline drivers cost about 13 CPU-
minutes a corner and the array's cells about 70 more, so they stay out of CI.

The next table gives the CPU time of every sign-off item of ``tcam16x16``
against the architecture's budget. The timing deck's corners are hand runs of
copies of CI's run folders, with the gmin option at ff. The install, build, unit test and primitives times are CI's own
(``.ci/run`` on a clean clone of the change before the gmin option), and the
DRC, LVS, extraction, cell bench and rebuilt times come from ``signoff run -j 1
--only ITEM signoff/tcam16x16.toml`` under ``/usr/bin/time``.

.. list-table:: CPU time of each sign-off item against the budget
   :header-rows: 1
   :widths: 40 10 30 20

   * - Item
     - Runs
     - CPU time
     - Budget (CPU-min)
   * - Install, build and unit tests
     - 1
     - 102 s
     - 4
   * - Primitives sign-off
     - 1
     - 9 s
     - 2
   * - DRC, LVS and extraction of the seven leaf cells
     - 1
     - 8, 5 and 9 s
     - 12
   * - Committed files rebuilt, lock
     - 1
     - 1 s and about 1 s
     - Not budgeted
   * - Cell bench at tt, ss and ff
     - 3
     - 81, 66 and 84 s
     - Not budgeted
   * - Search bench on the timing deck, tt, ss and ff (CI)
     - 3
     - 746, 680 and 969 s, 40 CPU-min
     - 15
   * - Compare-stack fault on the timing deck, tt, ss and ff (CI)
     - 3
     - About 2345 s, 39 CPU-min, from CI's total less the other items
     - 9
   * - Search bench on the full deck, tt, ss and ff (``make signoff``)
     - 3
     - 5777, 5562 and 9791 s, without the gmin option at ff
     - 15
   * - Margin bench on the extracted slice
     - 120
     - Not built. About 685 s a sample from the nominal run above, 1,370
       CPU-min in all
     - 40
   * - Budget check, pattern bench, leakage, fidelity, opened-via fault
     - None yet
     - Not built
     - 21

CI on a clean clone of the change before the gmin option took 64 minutes on
two jobs, 62 of them in the sign-off run of ``tcam16x16``, which used
5263 CPU-seconds (``.ci/run``, with up to four of our other ngspice runs on
the machine). Sign-off runs the three search corners first and the fault's
three after them, and with two jobs tt and ss run together and ff then runs
alone, so each set takes about as long as ss and ff in turn. The gmin option
takes about 270 s from each ff run, which lies on that path twice. From
that run's 3727 s, less twice the 269 s that the option saved in the hand
runs at ff, the sign-off run should take about 53 minutes on two jobs, and CI
about 55 with the 107 s of install, build and unit tests before it. That is inside
60 minutes, with little to spare. CI on a clean clone with the option took
33 minutes on three jobs, 1849 s of them in the sign-off run of
``tcam16x16``, and 4999 CPU-seconds in all.

The full deck does not fit. Its three corners and the fault's three take
about 700 CPU-minutes, nearly six hours on two cores, and the margin bench's
120 extracted samples would add about 1,370 CPU-minutes more. The levers
measured here take a quarter at most, where the budget of 24 CPU-minutes for
the search bench and the fault asks for a factor of about 30. The rest has to come from the layouts, with fewer and larger
pieces of wiring under the per-net budgets. Until then CI runs the timing
deck and ``make signoff`` runs the full deck, and the pending rows say which
cells each figure took from its extraction.

Wire primitives
---------------

``shielded_wire`` draws a signal wire with a grounded shield on each side at
a given spacing, and via stacks from the shields down to a tie layer at given
places. ``differential_route`` draws a true and a complement wire along a
Manhattan path at a given pitch, evens out the lengths that the corners make
unequal, and adds a detour to reach a target length, both wires within one
grid step of each other. Each raises ``LayoutError`` on a size or a path it
cannot draw legally, and ``tests/test_primitives.py`` holds those cases.

.. list-table:: Test instances in ``signoff/primitives.toml``
   :header-rows: 1
   :widths: 28 72

   * - Cell
     - What it holds
   * - ``shielded_wire_test``
     - An inverter driving 100 um of shielded met3 into a load inverter,
       drawn twice, at 0.3 um and at 2 um shield spacing, with the shields
       tied to VSS at both ends and every 28.32 um.
   * - ``differential_route_test``
     - A pair of inverters driving an SL and SLB pair around a U-turn with a
       target length of 50 um into two load inverters.

Both pass DRC, LVS and extraction (``signoff run signoff/primitives.toml``).
Magic extracts 23.9 fF on the 100 um wire at 0.3 um spacing and 10.5 fF at
2 um, summed over the whole net of the extracted netlist, including its via
drops and stubs. The design review's estimate for the first was about 25 fF.
The budget report that holds an estimate of these against the extraction is
not built yet.

The tiler
---------

``tcam_array(layout, name, words, bits)`` draws an array of any even number
of words and any number of bits, each word with its sense stage, under the
replica word, with the searchline drivers, the replica column and control.
The same code will draw ``tcam16x16``. The slice is ``tcam_array`` at 2
words and 16 bits. The tiler reads every position it needs from the ports
that the leaf generators return, and it works in named steps: place the
cells, route the searchlines, the enables, the sense buses and the replica's
nets, tie the replica column, route the supplies and label the ports.

.. list-table:: What the tiler draws
   :header-rows: 1
   :widths: 20 80

   * - Part
     - How it is drawn
   * - Rows
     - Words from the bottom up, the replica word on top. Every other row is
       mirrored in y and placed by its top edge, so that the rows of each
       pair meet at their VSS rails and their n-wells face each other across
       their VDD rails. The tiler draws only an even number of words, which
       leaves the replica word unmirrored.
   * - Matchlines
     - The cells' own met3 matchline and its two VSS shields, joined by
       abutment along the word. Every cell ties both shields to VSS through
       its two ground straps, so each word's shields are tied at both ends
       and in every cell. We lay no shielded wire over them: the primitive's
       tie stacks would overlap each cell's own via2 cuts into cuts of an
       illegal size, and the cells' run is already the shielded wire.
   * - Searchlines
     - Each driver stands under its column, mirrored in x so that its SLB
       leaves on the left of its SL as in the cell. The pair rises 3.7 um on
       met2 by the differential route at the driver's pitch of 2.58 um, and
       then both wires step in by the same 0.86 um to the cell's pitch, so
       the two lengths are equal. The tiler raises ``LayoutError`` if they
       differ by more than a grid step.
   * - Control
     - Below the sense column and right of the drivers. LE, SLEN and LE_N
       run through a 3.2 um channel on met2 to the drivers' met1 lines.
       PRE_N, WIN and WIN_N rise from control's top edge on met3 tracks to
       the sense column's met2 buses, and the PRE_N bus runs on into the
       replica load's row to its pad.
   * - Replica nets
     - RML drops on met4 from the replica load's matchline via to control's
       RML pad. The replica column's SLB is taken from its driver's output
       along the drivers' top edge on met3 to control's RSL pad. The replica
       column's bitlines are tied to VDD above the array, its driver's key
       and mask to VSS, and the replica word's wordline to VSS at the
       array's left edge. The replica column's driver is ``replica_driver``,
       the driver drawn with its LE and LE_N lines stopping a met1 space
       short of column 0's driver. Both lines run out past the array's left
       edge on met1 and join the driver's VDD rail there.
   * - Supplies
     - Every row's rails and the drivers' rails run out to two met4 straps,
       VDD and VSS, at the array's left edge. Control's bottom supply pads
       reach the same straps on met3 lines under control, and VDDML takes
       VDD from control's top VDD pad. Nothing is strapped on met4 over the
       cells yet.

The slice has one VDD, as its schematic has. The macro's schematic gives the
matchline precharge, the drivers' output stages and the sense stages
supplies of their own, and the tiler does not draw those apart yet. The sense
stages' VDD rails abut the array's, so the macro will need a break in them
(``cell:tcam16x16`` in the pending list).

.. list-table:: The slice's layout (``signoff run signoff/tcam16x16.toml --only drc,lvs,pex``)
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Bounding box
     - 147.87 x 36.94 um, 5462.3 um2
   * - DRC
     - No violation in KLayout's deck or Magic's full rules
   * - LVS
     - 1511 devices and 108 ports match, with sizes
   * - Extraction
     - 1206 fF and 31,833 resistors of wiring

The slice's schematic
---------------------

``xschem/array_netlist.py`` types out ``tcam_slice`` with the same code as
``tcam16x16``. It has the control, the replica column and word with the
replica load, 16 searchline drivers and the replica column's driver, and two
real words with their sense stages and window latches. Word 0 is the margin
bench's full match and word 1 its one-bit miss, one row farther from the
drivers. Every part runs on one VDD, and ML0, ML1, RML and SAE are pins, so
that the bench can probe them on the extracted netlist.

The slice's searchlines cross three rows instead of seventeen, so its
searchline stage is faster than the macro's. The margins compare the words
with the replica, which sees the same searchlines, so they move much less
than the delay.

Margin bench
------------

``benches/margin.sp`` is written by ``benches/margin_bench.py``. Each run is
one mismatch sample, and it does all its work in one ngspice transient, so
the sample keeps its mismatch.

1. With CLK low, bench switches tie both matchlines to one source, which
   ramps from 1.25 V down to 0.65 V and back up at 80 mV/ns, across every
   corner's trip. Each word's trip is the matchline level at which its own
   sense stage's output crosses VDD/2, and the bench takes the mean of the
   crossing on the way down and the one on the way up, which cancels most of
   the stage's lag.
2. The switches open, and the precharge restores both lines. Both words are
   written through the bitlines.
3. A first search, in which word 0 misses at the far column and word 1
   matches. The replica starts from its balanced level, the precharge having
   held it since the start, so this search's strobe is the latest.
4. The measured search one period later, with CLK at 3.5 ns and a 50 % duty
   cycle. Word 0 now matches after the shortest precharge phase that period
   allows, word 1 misses at the far column from its balanced level, and the
   replica starts from its level after a minimum-period search.
5. At the strobe, ``match_mv`` is word 0's matchline above its trip and
   ``miss_mv`` is word 1's trip above its matchline. ``delay_ns`` is the
   rising edge to word 1's MATCH falling, or the period where it never falls.
   ``latched_errors`` counts wrong MATCH values of both words read just before
   the edge after each of the two searches.

The period of 3.5 ns is above every search cycle that the search bench has
proven, 3.07 ns at ss and 3.30 ns at the slow, cold crossing on the
schematic. The minimum period that the datasheet publishes must not be
shorter, or these margins must be run again at it. With the PMOS precharge
every line is back within 3 mV of VDD at the measured search's edge, so the
history of each line costs almost nothing here.

``tests/test_margin_bench.py`` runs the deck's measurements on a stand-in
slice with known trips and waveforms. It checks that each margin is taken
against its own word's trip and in the right sense, that a sense stage lagging
by 100 ps still gives its trip within 2 mV while each single crossing is off by
about 8 mV, that a trip just inside the ramps is found and one just above them
fails, the delay against a known edge, the period printed for a miss that
never falls, and the error count both with no wrong result and with two.

Results on the schematic
------------------------

These are scratch runs outside CI of ``signoff sim signoff/tcam16x16.toml
margin --schematic --samples 6`` on the slice's schematic, with seeds 1 to 6
at each corner. At ff, samples 2 and 3 were still in gmin stepping at the
trip sweep's operating points after more than ten minutes, and we stopped
them. Nodesets for both words' storage nodes made every ff sample do the
same, so we took them out again. The ff figures below are of the samples that
finished. A sample that stalls fails its row by time-out rather than passing,
but the bench must converge in every sample before it joins CI, and this is
the first thing to mend in it.

.. list-table:: Margin bench on the slice's schematic, worst sample and its seed
   :header-rows: 1
   :widths: 12 10 17 17 17 15 12

   * - Corner
     - Samples
     - match_mv
     - miss_mv
     - capture slack (ps)
     - delay_ns
     - Errors
   * - tt
     - 6
     - 886 (seed 3)
     - 646 (seed 3)
     - 123 (seed 3)
     - 0.565 (seed 3)
     - 0
   * - ss
     - 6
     - 709 (seed 3)
     - 588 (seed 3)
     - 176 (seed 3)
     - 0.842 (seed 3)
     - 0
   * - ff
     - 4
     - 1053 (seed 1)
     - 712 (seed 5)
     - 98 (seed 5)
     - 0.384 (seed 6)
     - 0

The nominal run at ss gave 768 mV, 650 mV and 0.824 ns (``signoff sim
signoff/tcam16x16.toml margin --corner ss --schematic --samples 0``). Both
margins stand far above 150 mV, because the replica's extra load makes the
strobe come late. The capture slack, from the miss's window latch changing
to the strobe, is the figure that a smaller replica ratio would use up first,
and it is smallest at ff. We keep the replica load at 18 stacks, about 1.3
times a word's matchline by the hand sum and 1.5 counted by stacks, until the
40 samples run on the extracted slice.

Margin bench on the extracted slice
-----------------------------------

With the slice laid out, ``signoff sim`` takes its extraction, with
resistance and capacitance, in place of its schematic. The deck needed two
changes first, a solver and a way to find the trips, and we tried each
candidate on the same runs. All runs here are outside CI, ``signoff sim
signoff/tcam16x16.toml margin --corner C`` with the margin bench added to a
scratch copy of the configuration, one ngspice thread each.

.. list-table:: Candidates for the margin deck on the extracted slice
   :header-rows: 1
   :widths: 24 50 26

   * - Candidate
     - Measured
     - Taken
   * - Default solver
     - The first operating point of the extracted slice at ss had not
       finished after 24 CPU-minutes, and we stopped it.
     - No
   * - KLU (``.option klu``)
     - The same point in 16 s. KLU falls back to gmin stepping at every DC
       point, on the schematic too.
     - Yes
   * - Trip by a DC sweep in 50 mV steps, then 5 mV steps around each
       crossing (63 points)
     - The deck as it was, and the reference for the others on the
       schematic.
     - No
   * - Trip by the 50 mV sweep alone (21 points)
     - Within 0.3 mV of the reference on the schematic at tt, ss and ff
       (0.21, 0.06 and 0.27 mV). On the extracted slice about 23
       CPU-seconds a point at tt and ss. At ff every point fails gmin and
       source stepping and takes ngspice's transient operating point, the
       nominal run took 3267 CPU-seconds, and it gave trips of 1.0075 and
       0.9768 V for two sense stages that are the same circuit.
     - No (commit 2653167 ran it)
   * - Trip by two ramps in the transient, 1.25 to 0.65 V and back at
       80 mV/ns, the mean of the two crossings
     - Within 0.9 mV of the reference on the schematic at tt, ss and ff
       (0.39, 0.84 and 0.43 mV). On the extracted slice 3 to 4 mV above
       the 50 mV sweep at tt and ss, and the two words' trips agree within
       0.7 mV at every corner. One transient, so the ff operating point is
       found once.
     - Yes

The ramps' trip lies a few millivolts high on the extracted slice, where
the sense stage's lag is less even between its two edges. That makes the
match margin a little low and the miss margin a little high, by 3 to 4 mV
against margins of 550 mV and more.

.. list-table:: Margin bench, nominal, on the slice's schematic and its extraction
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - tt: sch, ext sweep, ext ramps
     - ss: sch, ext sweep, ext ramps
     - ff: sch, ext sweep, ext ramps
   * - match_mv
     - 946, 939, 934
     - 768, 677, 660
     - 1097, 1043, 1079
   * - miss_mv
     - 698, 810, 815
     - 650, 750, 752
     - 747, 874, 867
   * - delay_ns
     - 0.554, 0.907, 0.908
     - 0.824, 1.331, 1.332
     - 0.384, 0.641, 0.641
   * - capture slack (ps)
     - 149, 371, 374
     - 222, 503, 499
     - 101, 266, 262
   * - trip of word 0 (V)
     - 0.931, 0.923, 0.927
     - 0.897, 0.893, 0.896
     - 0.978, 1.008, 0.972
   * - full match's start at the measured edge (V)
     - 1.799, 1.792, 1.791
     - 1.618, 0.744, 0.696
     - 1.979, 1.979, 1.979
   * - latched errors
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - CPU (s)
     - 40, 538, 445
     - 39, 619, 494
     - 260, 3267, 674

The schematic's figures are from the deck before these changes, with
``--schematic``. The slice's own search delay at ss is 1.332 ns on its
extraction against 0.824 ns on its schematic, over the 1.2 ns that the
project row for it will hold. It is close to the 1.445 ns of the whole array
with every leaf cell extracted.

The capture slack grew with extraction, from 222 to 499 ps at ss and from
101 to 262 ps at ff, because the replica's path to the strobe slowed more
than a word's sense stage and latch did. We keep the replica load at 18
stacks. The slack would allow a smaller ratio, which would buy back delay
and energy, once the margins hold in 40 samples at every corner.

At ss the measured search's full match starts from about 0.7 V, not from
VDD. The first search's SAE pulse runs from 1.80 to 4.11 ns after its edge,
past the measured edge at 3.5 ns, and precharge starts only 3.24 ns after
the first edge (diagnostic runs of both decks with PRE_N and SAE saved).
The 3.5 ns period is shorter than any cycle that the search bench can prove
with control extracted, so at ss these margins are taken at a harder point
than any clock the macro can run at. The full match's start moves steeply
with that overlap: the ramp deck's first search starts its precharge 13 ps
later than the sweep deck's, its full match starts 48 mV lower, and its
match margin is 17 mV less.

.. list-table:: Margin bench on the extracted slice, worst sample and its seed
   :header-rows: 1
   :widths: 12 16 16 16 14 14 12

   * - Corner
     - Samples
     - match_mv
     - miss_mv
     - delay_ns
     - capture slack (ps)
     - Errors
   * - tt
     - 16, ramps
     - 883 (seed 6)
     - 733 (seed 13)
     - 0.950 (seed 12)
     - 329 (seed 13)
     - 0
   * - ss
     - 40, sweep
     - 491 (seed 32)
     - 647 (seed 12)
     - 1.425 (seed 12)
     - 412 (seed 12)
     - 0
   * - ss
     - 4, ramps
     - 607 (seed 1)
     - 677 (seed 3)
     - 1.388 (seed 1)
     - 441 (seed 1)
     - 0
   * - ff
     - 16, ramps
     - 1025 (seed 6)
     - 789 (seed 13)
     - 0.666 (seed 12)
     - 233 (seed 13)
     - 0

The ss samples ran on the sweep deck of commit 2653167 (``signoff sim ...
margin --corner ss --samples 40``, 507 CPU-seconds a sample), the tt and ff
samples on the ramp deck (``--samples 16``, 406 and 479 CPU-seconds a
sample). Four ss seeds run on both decks gave margins within 3.4 mV of each
other, except the miss margin of seed 1, 12 mV higher on the ramp deck, whose
first search's history differs as the nominal run's does. Every sample kept
more than 150 mV of margin and none latched a wrong MATCH. The slice's own
search delay at ss was over 1.2 ns in every sample, 1.294 to 1.425 ns. At ss
the full match started the measured search anywhere from 0.39 to 0.97 V,
which is why the match margin spreads so widely there (491 to 745 mV). The
40 samples at tt and ff are not run.

Magic's resistance extraction of the slice is not the same from run to run.
Four extractions gave 31,817 to 31,846 resistors and 22,416 to 22,569
capacitors with the same total capacitance, and the order of the devices
changed. Eight ff seeds run twice, on two extractions, gave trips 1.3 to
2.9 mV apart and margins 1.1 to 3.0 mV apart.

Crossings
---------

We ran the margin bench once outside CI at the two crossings that the
corners allow, with three samples each, ``signoff sim ... margin --schematic
--corner ss --at temp=-40 --samples 3`` and ``... --corner ff --at temp=100
--at vdd=1.62 --samples 3`` on the slice's schematic. Every sample converged
and gave no wrong MATCH.

.. list-table:: Margin bench at the crossings, worst of three samples
   :header-rows: 1
   :widths: 24 16 16 20 14 10

   * - Crossing
     - match_mv
     - miss_mv
     - capture slack (ps)
     - delay_ns
     - Errors
   * - ss, 1.62 V, -40 C
     - 813 (seed 3)
     - 676 (seed 3)
     - 180 (seed 3)
     - 0.864 (seed 3)
     - 0
   * - ff, 1.62 V, 100 C
     - 722 (seed 3)
     - 551 (seed 3)
     - 121 (seed 3)
     - 0.570 (seed 3)
     - 0

The miss margin is least at the fast, hot crossing, where the replica's
strobe comes soonest after the miss, and it stays well above 150 mV.

On the extracted slice we ran the ramp deck with two samples at each
crossing, ``signoff sim ... margin --corner ss --at temp=-40 --samples 2``
and ``... --corner ff --at temp=100 --at vdd=1.62 --samples 2``.

.. list-table:: Margin bench on the extracted slice at the crossings, worst of two samples
   :header-rows: 1
   :widths: 24 16 16 20 14 10

   * - Crossing
     - match_mv
     - miss_mv
     - capture slack (ps)
     - delay_ns
     - Errors
   * - ss, 1.62 V, -40 C
     - none
     - none
     - none
     - 3.5, the period
     - 2 in each sample
   * - ff, 1.62 V, 100 C
     - 773 (seed 2)
     - 708 (seed 2)
     - 345 (seed 2)
     - 0.926 (seed 1)
     - 0

At the slow, cold crossing both samples fail. The first search's SAE pulse
and search-active still hold when the measured search's edge comes, so
neither line is precharged again (both start that search at about 0 V) and
no strobe follows the measured edge. After the measured search both words
read wrong: the miss's MATCH never falls, so the bench prints the period as
the delay, and the full match's MATCH is never set. The 3.5 ns period is far shorter than the 4.92 ns cycle that CI's
timing deck proved at this crossing, so this is the cycle's failure seen
from the margin bench. It stands in the pending list as
``crossing:margin_ss_cold`` until the cycle is closed (findings D2 and D3).

We also ran CI's timing deck of the search bench once at each crossing,
``signoff sim -D search_deck=search_timing.sp --corner ss --at temp=-40`` and
``... --corner ff --at temp=100 --at vdd=1.62``, with ``control``,
``replica_load`` and ``ml_sense`` from their extraction and the gmin option.
Both converged and gave no wrong MATCH.

.. list-table:: Timing deck of the search bench at the crossings, beside its ss corner
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss, 1.62 V, 100 C (CI)
     - ss, 1.62 V, -40 C
     - ff, 1.62 V, 100 C
   * - delay (ns)
     - 1.127
     - 1.172
     - 0.787
   * - stages (ps)
     - 293, 174, 199, 86, 228, 143
     - 281, 171, 184, 151, 236, 142
     - 216, 129, 145, 44, 155, 95
   * - release, restore (ps)
     - 613, 1440
     - 720, 1516
     - 469, 1006
   * - cycle (ns)
     - 4.52, proven
     - 4.92, proven
     - 3.25, proven
   * - wrong MATCH results, short-clock errors
     - 0, 0
     - 0, 0
     - 0, 0
   * - match, miss margin (mV)
     - 777, 779
     - 885, 772
     - 781, 757
   * - energy (fJ per bit)
     - 20.94
     - 19.89
     - 21.58

The slow, cold crossing is slower than the ss corner itself, by 45 ps in the
delay and 0.40 ns in the cycle, mostly in the sense stage and the release.
The specification judges only its three corners, so no row fails there, but
the delay and the cycle have to be closed at this crossing too, and the
pending list holds it as ``crossing:search_ss_cold``.

Cost
----

Each sample took about 48 CPU-seconds on the schematic, from the time of the
slow, cold crossing's run of three samples and the nominal case (3 min 13 s of
CPU for four runs). The first version of the deck swept 180 points in 5 mV
steps and took 3 minutes. The architecture's CI budget planned 20 s a sample
and 40 CPU-minutes for the 120 samples. At 48 s the same runs take about 96
CPU-minutes, 48 minutes on two cores on top of the rest of CI, before the
extraction's resistors slow each run further. So the bench is not in the CI
configuration yet.

Before the slice had a layout, we measured what extraction does to a
sample's cost by running the nominal margin deck at ss by hand with the seven
leaf cells' extractions ahead of the slice's schematic, so that every leaf
cell came from its extraction and only the wiring between cells was left
out. It took 685 CPU-seconds and 1.4 GB, against 62 CPU-seconds for the same
deck on the schematic, eleven times as much.

On the slice's own extraction, with KLU, a sample of the ramp deck takes
about 406 CPU-seconds at tt, 434 at ss and 479 at ff (16, 4 and 16 samples),
each peaking at 1.46 GB. The sweep deck took 507 at ss (40 samples) and 3267
for the nominal run at ff. At the ramp deck's cost the 120 samples take
about 880 CPU-minutes, 22 times the architecture's budget of 40, so the bench
stays out of the configuration and CI.

With the slice's DRC, LVS and extraction in it, ``.ci/run`` on a clean clone
of commit 2653167, held to two cores with ``taskset`` and an empty HOME,
passed in 70 minutes. Its steps took 5, 8, 96 and 11 CPU-seconds for the
install, the build, the unit tests and the primitives' sign-off, and
5983 CPU-seconds and 68 minutes of wall time for the sign-off of
``tcam16x16``, against 4729 CPU-seconds before. The other six cores were busy
with margin samples, and one extraction of the slice took 13 minutes in that
run, where the same step takes 8 to 19 s alone, in the same clone with an
empty HOME too. Without it the run would have taken about 57 minutes. The
margin bench's 120 samples would add about 440 minutes on two cores.

The power-up benches add two runs of the extracted slice at ss to the
sign-off of ``tcam16x16``, about 6 minutes each, and their planted fault a
third. Sign-off runs the two faults side by side and gives each half of the
jobs, so the compare-stack fault's three search corners no longer run at
once. Its run at ff, whose cycle proof runs at the 5 ns period that the
fault makes the bench print, comes last. Outside CI it took 16 minutes.
``.ci/run`` on a clean clone of commit d8a03f7 with an empty HOME passed in
45 minutes on four jobs (run ci2). The sign-off of ``tcam16x16`` took 2526 s
of wall time and 5778 CPU-seconds, 907 s of it in the rows and 1618 s in the
faults. The same run on commit ca58939 took 53 minutes (run ci1). We have not
run CI on two cores since.

What is not built yet
---------------------

Each of these stands in ``signoff/pending``.

* The margin bench in the configuration, with its 40 samples at tt, ss and ff
  on the extracted slice, the ``margin_errors`` row and the slice's own
  extracted search delay at ss. The 120 samples cost 22 times the
  architecture's budget, and only the 40 at ss have run.
* The margin bench at the slow, cold crossing, which fails at its 3.5 ns
  period until the cycle is closed.
* The tiler's separate supplies for the macro.
* The budget report of the shielded wire (design review R5).
* The search bench with every leaf cell extracted in CI, which needs about a
  thirtieth of its present cost (design review D5).
