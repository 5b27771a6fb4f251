Design review
=============

Before any design work, the plan of the TCAM macro was read by three reviewers who had no part in it. One looked at ordinary operation, one at limits, errors and mode changes, and one at the budgets, and each reported only faults it could show with a worked case. Every fix is now part of the architecture, and no requirement was eased to make one. We keep the result as the table below, one row per finding, with the test or run that covers it. A finding whose test or run does not exist yet stays open as a row of sign-off's pending list, which CI prints on every run, and the table names that row.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
   * - R1
     - A latched miss reads 1 at the next edge, because precharge drops the strobe and reopens the latch.
     - Blocks a requirement
     - A window latch that only a search's rising edge opens and SAE closes.
     - Not built yet: the pattern bench reading MATCH at the next edge and after a write, a read and an idle cycle. Pending row ``tcam16x16:spec:pattern``.
   * - R2
     - With the strobe timed by the replica alone, a weak stack gives a wrong MATCH and no delay to measure.
     - Blocks a requirement
     - MATCH follows the word's own sense stage, and a miss that never arrives is printed and counted.
     - Not built yet: the compare-stack fault failing the delay row, and the sensitivity tool's planted case. Pending rows ``fault:quartered_stack`` and ``check:sensitivity``. Case 4 below changes what is printed.
   * - R3
     - Compare devices of 0.64 um quartered have no model and break difftap.2, so the fault cannot run.
     - Blocks a requirement
     - Compare devices of at least 1.68 um, and a fault patch that edits schematic and layout together.
     - ``tests/test_quartered_stack.py`` runs the quartered cell at ss with no model error, 266.5 uA as drawn and 37.5 uA quartered, 7.1 times less (``python3 -m pytest -q tests/test_quartered_stack.py``). Not built yet: the fault entry, which needs the search bench. Pending row ``fault:quartered_stack``.
   * - R4
     - The energy budget left out several parts, and a recount gave 25 to 35 fJ per bit against 25.
     - Blocks a requirement
     - Precharge after the searchlines fall, shields at 0.9 um, drivers clocked only on searches, a reduced matchline swing, then the levers in order.
     - Not built yet: the search bench at tt with its energy split by supply. Pending row ``tcam16x16:spec:search_energy``.
   * - R5
     - Area and perimeter terms alone give a third of Magic's capacitance for shielded met3.
     - Blocks a requirement
     - The estimate adds sidewall, overlap and fringe-shielding terms and compares each net's total.
     - Not built yet: the shielded wire's report at 0.3 and 2 um spacing, and a doubled estimate that fails. Pending row ``check:budget_report``.
   * - R6
     - Nine or ten logic stages from CLK to MATCH gave 1.3 to 2.0 ns at ss against 1.2 ns.
     - Blocks a requirement
     - Key latched in the driver, MATCH straight through the window latch and wider compare devices, five stages plus the matchline.
     - Not built yet: the search bench at ss printing each stage. Pending row ``tcam16x16:spec:search_delay``. The matchline stage alone takes 235 ps at ss in the compare width study.
   * - R7
     - CI on two cores needed 164 to 340 CPU-minutes against 60 minutes.
     - Blocks a requirement
     - One run per margin sample, a short deck for faults, a small slice, a job count from memory, and printed phase and CPU times.
     - In part. Our own ngspice runs write their start-up settings into each run folder (``hadal_tiles/spice.py``), and ``.ci/run`` prints the wall and CPU time of each step of ``make test``. Not built yet: the two-core time from the first macro run. Pending row ``finding:R7``.
   * - R8
     - A CLK high phase shorter than the time to the strobe restarted precharge mid-search.
     - Loses margin
     - Precharge starts at the later of CLK falling and SAE, and write and read publish a minimum CLK-high time.
     - Not built yet: the search and pattern benches at ss with CLK high at its minimum. Case 2 below completes the fix. Pending row ``finding:R8``.
   * - R9
     - Removing one cut of a two-cut matchline via leaves the net joined, so LVS still passes.
     - Minor
     - The fault's build step removes every cut of one layer change and confirms that the net splits.
     - Not built yet: the fault entry and a unit test of the build step on a two-cut via. Pending row ``fault:opened_ml_via``.

Second review
-------------

A second reading of the plan raised six cases worked by hand without simulation. Case 5 concerns the ternary cell, the one part that exists, so we answered it with a sweep of the compare width on the cell's schematic (Compare device width). The other five concern parts not built yet, and we decided them by reasoning from the architecture. Their rules are in Rules for the search path and periphery, which the table calls Rules. All six held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - What it found
     - Held
     - Resolution
     - Kept in
   * - 1
     - A miss can pass the margin row while SAE closes the window before the miss has passed the sense stage and the latch.
     - Yes
     - Not built yet. SAE goes through copies of the sense stage and the latch, and the margin bench checks the latched MATCH in every sample.
     - Rules, sections Window latch, Replica and Margin bench. Pending row ``case:1``.
   * - 2
     - A short CLK high phase either stalls a search with the searchlines down or lets the next key onto them.
     - Yes
     - Not built yet. A search-active signal holds the key latches and the searchlines until the later of CLK falling and SAE.
     - Rules, sections Control and Searchline driver. Pending row ``case:2``.
   * - 3
     - An NMOS-precharged word that has matched for long starts higher than the replica, which the margin deck's common start hides.
     - Yes, the size is still to be measured
     - Not built yet. The precharge's creep is measured, and the margin bench starts each line from its worst history.
     - Rules, sections Matchline precharge, Replica and Margin bench. Pending row ``case:3``.
   * - 4
     - A miss that never reaches MATCH is printed as the window's end, under 1.2 ns, so the stack fault passes.
     - Yes
     - Not built yet. The bench prints its clock period instead, and match_errors becomes a row of our own with a maximum of 0.
     - Rules, section Search bench. Pending row ``case:4``.
   * - 5
     - The 1.68 um floor serves only the planted fault, and a narrower compare device meets the delay with less energy.
     - Yes
     - Still open. The width is chosen with the search bench, and narrowing needs the fault planted as one eighth of W/L at W = 0.42 um.
     - Compare device width. Pending row ``case:5``.
   * - 6
     - ADDR and the enables pass through while CLK is high, so a change after the edge can write a second word.
     - Yes
     - Not built yet. They are latched like the key, with the write data too, and the pattern bench changes inputs just after their hold time.
     - Rules, sections Control, Decoder and write driver, and Pattern bench. Pending row ``case:6``.
