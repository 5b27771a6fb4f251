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

The tiler is not built yet, so ``tcam_slice`` has a schematic but no layout,
and the margin bench has run only on that schematic, outside CI. Section
`What is not built yet`_ lists what remains of the issue.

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

The search bench with the periphery extracted
----------------------------------------------

Once a leaf cell has a layout, ``signoff run`` simulates the array's
schematic with that cell's extracted netlist in place of its schematic. The
search bench therefore now runs with ``control``, ``sl_driver``, ``ml_sense``
and the dummy cells extracted with resistance and capacitance, while
``tcam_cell`` still comes from its schematic. That moved its figures
(``.ci/run`` on a clean clone of this change).

.. list-table:: Search bench at ss before and after the periphery's extraction
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - All schematic
     - Periphery extracted
   * - delay at ss (ns)
     - 0.880
     - 1.007
   * - cycle at ss (ns)
     - 3.07
     - 3.20
   * - energy at tt (fJ per bit)
     - 22.07
     - 23.96

At ss the sense stage and the window latch together take 298 ps, against
206 ps before, the matchline stage 199 ps against 184 ps, and MATCH into
10 fF 143 ps against 122 ps. The enable and searchline stages did not move.
Adding the extracted cell's 230 ps penalty on the matchline and searchlines
that we estimated before (0.880 ns on the schematic against about 1.11 ns
expected after extraction, in Compare width and search energy) gives about
1.24 ns, over the 1.2 ns limit. The latch's extracted wiring is where we look
first. The capture slack, from word 8's latch to the strobe, is now 32 ps at
ff, 61 ps at tt and 113 ps at ss, which the margin bench on the extracted slice
must confirm before the replica ratio can stay.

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
one mismatch sample, and it does all its work in one ngspice run, so the
sample keeps its mismatch.

1. Bench switches tie both matchlines to one source, which a DC sweep moves
   through every corner's trip, first in 50 mV steps and then in 5 mV steps
   around the first crossing. Each word's trip is the matchline level at which
   its own sense stage's output crosses VDD/2.
2. The switches open, and the transient starts in a precharge phase with CLK
   low. Both words are written through the bitlines.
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
against its own word's trip and in the right sense, the delay against a known
edge, the period printed for a miss that never falls, and the error count both
with no wrong result and with two.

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

The slice has no layout yet, so no sample has run on its extraction. To
measure what extraction does to a sample's cost we ran the nominal margin
deck at ss by hand with the seven leaf cells' extractions ahead of the
slice's schematic, so that every leaf cell came from its extraction and only
the wiring between cells was left out. It took 685 CPU-seconds and 1.4 GB,
against 62 CPU-seconds for the same deck on the schematic, eleven times as
much. It gave 793 mV of match margin, 718 mV of miss margin, 439 ps of
capture slack, a delay of 1.314 ns and no wrong MATCH, against 768 mV,
650 mV, 222 ps and 0.824 ns on the schematic. At that cost the 120 samples
take about 1,370 CPU-minutes, against the 40 of the architecture's budget.

What is not built yet
---------------------

Each of these stands in ``signoff/pending``.

* The tiler, and with it the layout of ``tcam_slice`` and its DRC, LVS and
  extraction.
* The margin bench's 40 samples at tt, ss and ff on the extracted slice, the
  ``margin_errors`` row and the slice's own extracted search delay at ss.
* The crossings on the extracted slice.
* The budget report of the shielded wire (design review R5).
