The ternary cell
================

Design
------

``tcam_cell`` is the 16-transistor NOR-type ternary cell of the architecture,
section "Ternary cell". Two 6T storage halves, X and Y, share one wordline.
Two compare stacks run from the matchline to ground, each with its
storage-gated device on the matchline side and its searchline-gated device on
the ground side.

The layout generator is ``hadal_tiles/cells/tcam_cell.py``. It reads every
device size from the schematic's netlist, so one edit of
``xschem/tcam_cell.sch`` moves the layout with it. Every device is drawn by the
multi-finger MOS primitive and every via by the via array primitive.

The cell is 7.08 um wide and 4.43 um tall. From left to right it holds the X
half, the compare strip and the Y half, which is the X half mirrored so that
both storage nodes sit next to the strip. Each half has its n strip (bitline
B, node B, VSS, node, bitline) below its p strip, with the two cross-coupled
gates running straight through the gap between them. The compare strip is one
diffusion with the columns VSS, NX, ML, NY and VSS, so the two stacks share
one matchline drain between their storage devices (lever 1 of the
architecture's energy levers, Compare width and search energy). Each storage
node reaches its compare gate on an li1 track under the n strip. The two
storage gates' contacts are staggered, so the Y track turns down to the lower
one. The end ground columns go down to the VSS rail on met2 straps, which
cross over the tracks.

Rows are mirrored in y. The VSS rail and a substrate tap run along the bottom
edge, and the VDD rail along the top edge over an n-well tap in each half's
n-well island. The islands reach the side edges, so neighbouring cells merge
them. Every implant reaches the cell's edges for the same reason. We tiled a
3 by 2 array with mirrored rows once, outside CI, and sign-off's DRC (the
kit's KLayout deck and Magic's full rules) found nothing in it. The array is
signed off for real with ``tcam_slice``.

Metal follows the architecture, section "Metal use". The wordline and both
rails are on met1, the four bitlines and both searchlines on met2. The
matchline is on met3, 0.3 um wide, and reaches the shared drain through one
via stack. A 0.3 um VSS shield runs on each side, as far off as the cell's
height allows up to 1.5 um, which is 1.225 um at today's height. The
architecture started the shields at 0.9 um, and moving them out took 0.24 fF
a cell off the extracted matchline (Compare width and search energy). Each
shield is tied down to the VSS rail in every cell through the ground strap of
each half.

Ports
-----

=========  ======  ==========================================
port       metal   function
=========  ======  ==========================================
ML         met3    matchline
SL, SLB    met2    searchline pair
WL         met1    wordline
BLX, BLXB  met2    bitline pair of the X half
BLY, BLYB  met2    bitline pair of the Y half
VDD, VSS   met1    supply rails on the top and bottom edges
=========  ======  ==========================================

Device sizes
------------

The storage devices keep the architecture's starting sizes. Each compare
device is one finger of 0.84 um, chosen on the whole array's schematic with
the search bench (Compare width and search energy). The two storage devices on
the shared drain carry a drain area of W x 0.14 um and a perimeter of
W + 0.28 um in the schematic, as Magic extracts them from the layout.

=====================================  ========  ========
devices                                W (um)    L (um)
=====================================  ========  ========
pull-down, each half (MXN, MXBN, ...)  0.64      0.15
pull-up, each half                     0.42      0.15
access, each half                      0.42      0.15
compare (MCX, MCSLB, MCY, MCSL)        0.84      0.15
=====================================  ========  ========

Where an access device of 0.42 um shares its contact with a pull-down of
0.64 um, the access device keeps that contact 0.06 um farther from its gate.
This lets the wider diffusion step out 0.075 um clear of the narrower gate's
poly, which Magic's rules require.

Area
----

Sign-off measures the bounding box at 31.4 um2, under both the 70 um2 limit
and the 45 um2 stretch row (``signoff run signoff/tcam16x16.toml``). At 1.68 um
it was 35.4 um2. The substrate tap stands 0.135 um above the bottom edge, half
the diffusion spacing, so that the tap of the mirrored row below keeps 0.27 um
from it. A 3 x 3 block of mirrored cells failed ``difftap.3`` with the tap at
0.125 um, and moving it cost 0.01 um of height. We split the area by hand into
bands of the bounding box, measured before that move. The
substrate tap band ends at the tap's implant edge (0.66 um), the n-well tap
band starts where the well encloses the n-well tap (3.615 um), and the storage
and compare columns meet halfway across the 0.27 um diffusion gaps.

=======================================  =========  =======
part                                     um2        share
=======================================  =========  =======
storage, both halves                     14.2       45 %
compare strip                            6.8        22 %
substrate tap and VSS rail band          4.7        15 %
n-well taps and VDD rail band            5.7        18 %
=======================================  =========  =======

The staggered gate contacts cost height. Wordline contacts under the n strips
and the Y contact under the compare strip sit 0.47 um beyond their neighbours'
contacts, so that the poly bars keep 0.21 um corner to corner.

Cell bench
----------

``benches/tcam_cell.sp`` writes each half both ways through its bitlines,
reads each half back from bitlines precharged to VDD and left floating on
25 fF, and measures the one-bit-miss stack current into a matchline held at
VDD. It also builds one word of 16 cells on one matchline, loaded with copies
of ``ml_sense``'s 3 um precharge device and sense inverter, and times the
word's one-bit miss from the searchline's midpoint to the sense trip. Its rows
are the project's own, in ``signoff/tcam16x16.toml``. The word's row,
``cell_word_miss``, bounds that time at ss by the matchline's share of the delay
budget (Compare width and search energy, section Delay budget). It replaced a
row of at least 220 uA of stack current, which a stack at 0.84 um cannot give.

The figures below are on the extracted netlist with resistance and
capacitance, from ``signoff sim signoff/tcam16x16.toml cell`` (the same runs
that ``signoff run`` makes), and at the two crossings from
``signoff sim signoff/tcam16x16.toml cell --corner ss --at temp=-40`` and
``signoff sim signoff/tcam16x16.toml cell --corner ff --at temp=100 --at vdd=1.62``.

==========================  ============  ==========  =============  ==========  ============
corner                      write errors  read flips  read swing     stack       word's miss
                                                      (mV)           (uA)        (ps)
==========================  ============  ==========  =============  ==========  ============
tt, 1.8 V, 27 C             0             0           1690           224         230
ss, 1.62 V, 100 C           0             0           1138           128         336
ff, 1.98 V, -40 C           0             0           1974           368         170
ss, 1.62 V, -40 C           0             0           1354           163         297
ff, 1.62 V, 100 C           0             0           1498           183         234
limit                       0             0           at least 800               at most 355
                                                                                 at ss
==========================  ============  ==========  =============  ==========  ============

The slow corner is the worst for the read swing, the stack current and the
word, and both crossings lie between it and the fast corner. On the schematic
the word's miss takes 161.5 ps at ss with 125.6 uA of stack current, so
extraction adds 174 ps, nearly all of it the matchline's wiring. The
architecture's measured drive, section "Device drive, measured", gives 163 uA
per um for two devices in series at ss with the matchline at VDD, or 137 uA for
0.84 um, which is 9 % over the schematic's 125.6 uA.

Compare-stack fault
-------------------

``tests/test_weak_stack.py`` runs the cell's schematic at ss with the four
compare devices at 0.42 um, the kit's smallest modelled width, and 0.6 um
long, one eighth of the drawn W/L. ngspice gives a value with no model error,
and the stack current into a matchline at VDD falls from 125.6 uA to 21.2 uA,
5.9 times less. The ratio of W/L alone predicts 8 times. The compare-stack
fault of the architecture's fault table, ``tests/faults/weak_compare_stack.patch``,
draws the X and SLB stack at that size. It edits the schematic only, since the
layout follows it, and in a scratch sign-off run outside CI the cell drawn with
the fault passed DRC, LVS and extraction. Sign-off plants it and shows that it
fails ``search_delay`` (Compare width and search energy).
