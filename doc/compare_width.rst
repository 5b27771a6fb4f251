Compare device width
====================

The four compare devices of the ternary cell set the current that discharges a one-bit miss, and their drains and inner nodes make up most of the matchline's capacitance. The architecture (section Ternary cell) puts them at 1.68 um, so that the compare-stack fault, a quarter of W at twice L, lands on the kit's smallest modelled width of 0.42 um. Case 5 of the second review argues that this floor costs more energy than the delay budget needs. We swept the width on the cell's schematic to test that claim before anything else is built on the cell.

Method
------

Each run takes the schematic netlist of the cell and sets all four compare devices to one width at L = 0.15 um. The storage halves stay as drawn. Every deck runs in one ngspice thread with fixed time steps on the kit's combined model library.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Deck
     - Corner
     - What it measures
   * - stack
     - ss, 1.62 V, 100 C
     - Current of the X and SLB stack into a matchline held at VDD - 0.49 V, with the cell storing 1 and SLB raised. This is the cell bench's stack figure on the schematic.
   * - load
     - tt, 1.8 V, 27 C
     - Charge that a held source delivers when the matchline steps from 0 to 1.31 V, divided by 1.31 V. We take it once with the cell storing a value, so that one storage device is on and joins its stack's inner node to the matchline, and once storing don't care, with both off. The same deck steps SL from 0 to 1.8 V to give the searchline load of one cell.
   * - word
     - ss, 1.62 V, 100 C
     - Sixteen cells on one floating matchline that starts at VDD - 0.49 V. Every cell stores 1, one is searched for 0 and the rest for 1. We time the matchline from the searchline's midpoint to 0.45 V below its start, the sense trip of the delay budget.

The charge method gives the average capacitance over the whole precharge swing, which is what the precharge energy needs. For delay we use the word run directly, and also C x 0.45 V / I with the tt capacitance. The two agree within 5 %.

Besides its cells, a word carries 2 fF of matchline wire per cell, taken from the architecture's schematic study, and 3 fF that we allow for the sense stage input and the precharge device, neither of which is designed yet. That gives 35 fF that does not scale with the compare width. A searchline column is 17 rows, each with one cell's gate load and 0.8 fF of wire from the same study. The driver's own output capacitance is left out.

For energy per search at tt we count the 15 words of 16 that miss, plus the replica word as 1.3 words, each drawing its capacitance times 1.31 V from the 1.8 V supply through the NMOS precharge. On the searchlines, one line of each of the 17 columns rises, and each draws its capacitance times 1.8 V squared. Both are divided by 256 bits. The path delay adds 640 ps for the other stages of the architecture's budget (section Search delay at ss) to the word run.

Results
-------

The figures below come from one run of ``PYTHONPATH=. python3 benches/compare_width.py`` on the schematic netlist that ``make netlists`` wrote at the time, with ngspice 45. The decks and logs are kept in ``build/compare_width``. The run takes about four minutes on one core, and a second run gave the same figures. Since then the two storage devices share one matchline drain, so the same command on today's schematic gives lower matchline capacitances, 2.83 fF instead of 3.17 fF for a cell storing a value at 0.84 um (Compare width and search energy).

.. list-table:: One-bit-miss delay at ss
   :header-rows: 1

   * - W (um)
     - stack (uA)
     - cell ML, value (fF)
     - cell ML, don't care (fF)
     - word ML (fF)
     - C x 0.45 V / I (ps)
     - word run (ps)
     - path (ps)
   * - 0.42
     - 49.2
     - 1.61
     - 0.67
     - 60.8
     - 556
     - 546
     - 1186
   * - 0.60
     - 78.5
     - 2.28
     - 0.94
     - 71.5
     - 410
     - 431
     - 1071
   * - 0.84
     - 120.0
     - 3.17
     - 1.30
     - 85.8
     - 322
     - 336
     - 976
   * - 1.26
     - 192.4
     - 4.74
     - 1.93
     - 110.8
     - 259
     - 266
     - 906
   * - 1.68
     - 266.5
     - 6.32
     - 2.56
     - 136.1
     - 230
     - 235
     - 875

.. list-table:: Matchline and searchline energy per search at tt
   :header-rows: 1

   * - W (um)
     - cell SL (fF)
     - SL column (fF)
     - matchlines (fJ per bit)
     - searchlines (fJ per bit)
     - together (fJ per bit)
   * - 0.42
     - 0.53
     - 22.6
     - 9.1
     - 4.9
     - 14.0
   * - 0.60
     - 0.76
     - 26.5
     - 10.7
     - 5.7
     - 16.4
   * - 0.84
     - 1.06
     - 31.7
     - 12.9
     - 6.8
     - 19.7
   * - 1.26
     - 1.60
     - 40.8
     - 16.6
     - 8.8
     - 25.4
   * - 1.68
     - 2.15
     - 50.1
     - 20.4
     - 10.8
     - 31.2

At 1.68 um we measure 266.5 uA and 136 fF, where the plan took 220 uA and 110 fF. Both are about a fifth higher, so the discharge time still agrees with the budget's 225 ps, but the plan's 110 fF understates the matchline's energy. At 0.6 um the case's 79 uA matches our 78.5 uA. Its 62 fF is low because it scales the wire and sense load along with the devices. With the 71.5 fF we measure, the discharge takes 431 ps rather than about 350 ps, and the path about 1.07 ns rather than 1.0 ns.

The matchlines and searchlines together fall from 31.2 fJ per bit at 1.68 um to 16.4 fJ at 0.6 um. The architecture's schematic study adds 0.3 pJ for the sense stages and estimates 1.5 pJ for control, latches and clock, together 7.0 fJ per bit. With those, the whole search comes to about 38 fJ per bit at 1.68 um (the case's 37), 27 fJ at 0.84 um and 23 fJ at 0.6 um, against the specification's 25 fJ. Our searchline figure leaves out the drivers, so it is about 0.4 pJ under the study's 3.2 pJ at 1.68 um.

The planted fault
-----------------

The fault as the architecture names it, a quarter of W at twice L, cannot be planted below 1.68 um. At every narrower width in the sweep a quarter of W is under 0.42 um, and ngspice stopped with "could not find a valid modelname" in each of those runs.

The case proposes planting it at W = 0.42 um instead, with L lengthened to give one eighth of the drawn W/L, which is L = 0.504 um / W. That fault simulated with no model error at every width. The faulty word's run below puts the faulty cell in place of the one-bit miss.

.. list-table:: Fault at W = 0.42 um and one eighth of the drawn W/L, at ss
   :header-rows: 1

   * - drawn W (um)
     - fault L (um)
     - fault stack (uA)
     - word run (ps)
     - path (ps)
   * - 0.42
     - 1.20
     - 11.5
     - 2698
     - 3338
   * - 0.60
     - 0.84
     - 16.1
     - 2194
     - 2834
   * - 0.84
     - 0.60
     - 20.7
     - 1960
     - 2600
   * - 1.26
     - 0.40
     - 28.9
     - 1757
     - 2397
   * - 1.68
     - 0.30
     - 37.5
     - 1640
     - 2280

At 1.68 um this is the same device as the quartered fault, and its 37.5 uA matches the quartered-stack test. At every width the fault takes the path well past 1.2 ns, and the script stops with an error if it ever does not.

Conclusion
----------

The case holds. A narrower compare device meets the delay budget at ss with less energy, and the delay budget does not need 1.68 um. At 0.84 um the path is about 0.98 ns, which leaves about 220 ps for extraction and for the other stages' estimates, and the search comes to about 27 fJ per bit before any energy lever. At 0.6 um the path is about 1.07 ns and the search about 23 fJ per bit with no lever, with only about 130 ps to spare. At 0.42 um the path reaches the limit. We did not count the lighter searchlines, which would speed their drivers, nor mismatch, which grows as the devices narrow and which only the margin bench can settle.

Narrowing the devices changes the compare-stack fault of the architecture's fault table, which would then be planted as one eighth of W/L at W = 0.42 um rather than as a quarter of W at twice L. It also moves the cell bench's 220 uA stack row and the matchline's budget. The layout is no obstacle, since it follows the schematic's sizes. In scratch sign-off runs outside CI, DRC and LVS passed on the cell drawn with compare devices of 0.42, 0.6 and 0.84 um, and of 0.42 um at L = 0.3 and 0.84 um. At 0.84 um and below the cell is 31.3 um2 instead of 35.4 um2.

We chose the width later with the search bench on the whole array, 0.84 um (Compare width and search energy).
