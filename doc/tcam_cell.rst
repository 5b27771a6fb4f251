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

The cell is 7.08 um wide and 5.005 um tall. From left to right it holds the X
half, the compare strip and the Y half, which is the X half mirrored so that
both storage nodes sit next to the strip. Each half has its n strip (bitline
B, node B, VSS, node, bitline) below its p strip, with the two cross-coupled
gates running straight through the gap between them. The compare strip is one
diffusion with the columns ML, NX, VSS, NY and ML, so its four devices share
their drains and ground. The storage node reaches its compare gate on an li1
track under the n strip.

Rows are mirrored in y. The VSS rail and a substrate tap run along the bottom
edge, and the VDD rail along the top edge over an n-well tap in each half's
n-well island. The islands reach the side edges, so neighbouring cells merge
them. Every implant reaches the cell's edges for the same reason. We tiled a
3 by 2 array with mirrored rows once, outside CI, and sign-off's DRC (the
kit's KLayout deck and Magic's full rules) found nothing in it. The array is
signed off for real with ``tcam_slice``.

Metal follows the architecture, section "Metal use". The wordline and both
rails are on met1, the four bitlines and both searchlines on met2. The
matchline is on met3, 0.3 um wide, with a 0.3 um VSS shield 0.9 um away on
each side. Each shield is tied down to the VSS rail in every cell through the
ground strap of each half.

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

These are the architecture's starting sizes, unchanged. Each compare device is
one finger of 1.68 um, which the design review, finding R3, sets as the floor.

=====================================  ========  ========
devices                                W (um)    L (um)
=====================================  ========  ========
pull-down, each half (MXN, MXBN, ...)  0.64      0.15
pull-up, each half                     0.42      0.15
access, each half                      0.42      0.15
compare (MCX, MCSLB, MCY, MCSL)        1.68      0.15
=====================================  ========  ========

Where an access device of 0.42 um shares its contact with a pull-down of
0.64 um, the access device keeps that contact 0.06 um farther from its gate.
This lets the wider diffusion step out 0.075 um clear of the narrower gate's
poly, which Magic's rules require.

Area
----

Sign-off measures the bounding box at 35.4 um2, under both the 70 um2 limit
and the 45 um2 stretch row (``signoff run signoff/tcam16x16.toml``). We split
it by hand into bands of the bounding box. The substrate tap band ends at the
tap's implant edge (0.66 um), the n-well tap band starts where the well
encloses the n-well tap (4.20 um), and the storage and compare columns meet
halfway across the 0.27 um diffusion gaps.

=======================================  =========  =======
part                                     um2        share
=======================================  =========  =======
storage, both halves                     17.0       48 %
compare strip                            8.1        23 %
substrate tap and VSS rail band          4.7        13 %
n-well taps and VDD rail band            5.7        16 %
=======================================  =========  =======

The staggered gate contacts cost height. Wordline contacts under the n strips
and the SL contact over the compare strip sit 0.47 um beyond their neighbours'
contacts, so that the poly bars keep 0.21 um corner to corner.

Cell bench
----------

``benches/tcam_cell.sp`` writes each half both ways through its bitlines,
reads each half back from bitlines precharged to VDD and left floating on
25 fF, and measures the one-bit-miss stack current into a matchline held at
VDD - 0.49 V. Its rows are the project's own, in ``signoff/tcam16x16.toml``.

The figures below are on the extracted netlist with resistance and
capacitance, from ``signoff sim signoff/tcam16x16.toml cell`` (the same runs
that ``signoff run`` makes), and at the two crossings from
``signoff sim signoff/tcam16x16.toml cell --corner ss --at temp=-40`` and
``signoff sim signoff/tcam16x16.toml cell --corner ff --at temp=100 --at vdd=1.62``.

==========================  ============  ==========  =============  ==========
corner                      write errors  read flips  read swing     stack
                                                      (mV)           (uA)
==========================  ============  ==========  =============  ==========
tt, 1.8 V, 27 C             0             0           1688           424
ss, 1.62 V, 100 C           0             0           1139           255
ff, 1.98 V, -40 C           0             0           1973           658
ss, 1.62 V, -40 C           0             0           1354           319
ff, 1.62 V, 100 C           0             0           1497           337
limit                       0             0           at least 800   at least 220
==========================  ============  ==========  =============  ==========

The slow corner is the worst for both the read swing and the stack current,
and both crossings lie between it and the fast corner. Extraction lowers the
stack current by 4 % at ss against the schematic (266 uA from
``signoff sim signoff/tcam16x16.toml cell --schematic``). The architecture's
measured drive, section "Device drive, measured", gives 163 uA per um for two
devices in series at ss with the matchline at VDD, or 274 uA for 1.68 um,
which matches the schematic's 266 uA within 3 %.

Quartered compare stack
-----------------------

``tests/test_quartered_stack.py`` runs the cell's schematic at ss with the four
compare devices at a quarter of W (0.42 um) and twice L (0.30 um). ngspice
gives a value with no model error, and the stack current falls from 266.5 uA
to 37.5 uA, 7.1 times less. The ratio of W/L alone predicts 8 times. This is
the groundwork for the compare-stack fault of the architecture's fault table.
Its patch, ``tests/faults/weak_compare_stack.patch``, draws the X and SLB stack
at a quarter of W and twice L. It edits the schematic only, since the layout
follows it, and in a scratch sign-off run outside CI the cell drawn at the
quartered size passed DRC and LVS. Sign-off plants it and shows that it fails
``search_delay`` (The search path).
