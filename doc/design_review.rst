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
     - In part. ``ml_sense`` has the window latch and ``control`` opens it only on a search's edge. The search bench reads every MATCH just before the next edge, after back-to-back searches and after the alternating full match and one-bit miss, with no wrong result at tt, ss and ff on the schematic (``signoff run signoff/tcam16x16.toml``, row ``search_match_errors``). Not built yet: the pattern bench reading MATCH after a write and a read. Pending row ``tcam16x16:spec:pattern``.
   * - R2
     - With the strobe timed by the replica alone, a weak stack gives a wrong MATCH and no delay to measure.
     - Blocks a requirement
     - MATCH follows the word's own sense stage, and a miss that never arrives is printed and counted.
     - In part. The compare-stack fault (``tests/faults/weak_compare_stack.patch``) fails ``search_delay`` on the schematic: word 8's MATCH never falls before it is read, and the bench prints its 5 ns period at tt, ss and ff with 10 wrong MATCH results (``signoff run signoff/tcam16x16.toml``, check faults). Not built yet: the sensitivity tool's planted case. Pending row ``check:sensitivity``.
   * - R3
     - Compare devices of 0.64 um quartered have no model and break difftap.2, so the fault cannot run.
     - Blocks a requirement
     - Compare devices of at least 1.68 um, and a fault patch that edits schematic and layout together.
     - The compare devices are now 0.84 um (case 5), and the fault is one eighth of the drawn W/L at the smallest modelled width, W = 0.42 um and L = 0.6 um. ``tests/test_weak_stack.py`` runs it at ss with no model error, 125.6 uA as drawn and 21.2 uA weakened, 5.9 times less, into a matchline at VDD (``python3 -m pytest -q tests/test_weak_stack.py``). The weakened cell passes DRC, LVS and extraction in a scratch sign-off run of a patched copy. The fault entry ``weak_compare_stack`` patches the cell's schematic, which the layout follows, and fails ``search_delay`` (R2).
   * - R4
     - The energy budget left out several parts, and a recount gave 25 to 35 fJ per bit against 25.
     - Blocks a requirement
     - Precharge after the searchlines fall, shields at 0.9 um, drivers clocked only on searches, a reduced matchline swing, then the levers in order.
     - In part. The search bench at tt splits the energy by supply: 22.07 fJ per bit on the schematic at 0.84 um, 8.47 on the matchlines, 5.03 on the searchlines, 0.85 in the sense stages and 7.72 in control and latches (``signoff run signoff/tcam16x16.toml``). A hand sum gives 9.41 and 4.54 fJ for the matchlines and searchlines. The levers were tried in order, and the shared drain is adopted (Compare width and search energy). Not yet after extraction, where we expect about 29 fJ. Pending row ``tcam16x16:spec:search_energy``.
   * - R5
     - Area and perimeter terms alone give a third of Magic's capacitance for shielded met3.
     - Blocks a requirement
     - The estimate adds sidewall, overlap and fringe-shielding terms and compares each net's total.
     - In part. The shielded wire's test instance is drawn at 0.3 and 2 um spacing, and Magic extracts 23.9 and 10.5 fF on its 100 um of met3 (``signoff run signoff/primitives.toml``; Layout of the search path, section Wire primitives). In ``tcam_slice`` the words' matchlines run between the cells' own shields, and sign-off extracts the slice with resistance and capacitance, 1207 fF of wiring (``signoff run signoff/tcam16x16.toml``, check pex). Not built yet: the budget report's estimate against those figures, and a doubled estimate that fails. Pending row ``check:budget_report``.
   * - R6
     - Nine or ten logic stages from CLK to MATCH gave 1.3 to 2.0 ns at ss against 1.2 ns.
     - Blocks a requirement
     - Key latched in the driver, MATCH straight through the window latch and wider compare devices, five stages plus the matchline.
     - The search bench prints each stage. On the schematic at ss the path is 877 ps in six stages at the compare width of 0.84 um, with 184 ps on the matchline (``signoff run signoff/tcam16x16.toml``; Compare width and search energy, section Delay budget). Not yet after extraction. Pending row ``tcam16x16:spec:search_delay``.
   * - R7
     - CI on two cores needed 164 to 340 CPU-minutes against 60 minutes.
     - Blocks a requirement
     - One run per margin sample, a short deck for faults, a small slice, a job count from memory, and printed phase and CPU times.
     - In part. Our own ngspice runs write their start-up settings into each run folder (``hadal_tiles/spice.py``), and ``.ci/run`` prints the wall and CPU time of each step of ``make test``. The margin bench finds its trips and runs its searches in one transient. A sample took about 48 CPU-seconds on the slice's schematic, and on the slice's extraction about 406, 434 and 479 CPU-seconds at tt, ss and ff with KLU, against the 20 s the budget planned, so its 120 samples are not in CI (Layout of the search path, section Cost). With the slice's DRC, LVS and extraction added, CI on two cores took 70 minutes on a loaded machine, of which 13 were one extraction of the slice that takes 8 to 19 s alone (Layout of the search path, section Cost). Not built yet: the two-core time from the first macro run. Pending row ``finding:R7``.
   * - R8
     - A CLK high phase shorter than the time to the strobe restarted precharge mid-search.
     - Loses margin
     - Precharge starts at the later of CLK falling and SAE, and write and read publish a minimum CLK-high time.
     - In part. The search bench ends with a one-bit miss and a full match with CLK high for 0.4 ns at the measured cycle, and gave no wrong MATCH at ss (row ``search_short_clock``, ``signoff run signoff/tcam16x16.toml``). Not built yet: the pattern bench, and write and read's published minimum. Pending row ``finding:R8``.
   * - R9
     - Removing one cut of a two-cut matchline via leaves the net joined, so LVS still passes.
     - Minor
     - The fault's build step removes every cut of one layer change and confirms that the net splits.
     - Not built yet: the fault entry and a unit test of the build step on a two-cut via. Pending row ``fault:opened_ml_via``.

Second review
-------------

A second reading of the plan raised six cases worked by hand without simulation. Case 5 concerns the ternary cell, the one part that existed then, so we answered it first with a sweep of the compare width on the cell's schematic (Compare device width), and later on the whole array (Compare width and search energy). The other five concerned parts not built then, and we decided them by reasoning from the architecture. The search path's design note (The search path) now holds the rules for the parts built since and for those still to come. All six held for the plan.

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
     - In part. SAE comes from the replica matchline through copies of the sense stage and of the window latch's capture path, in ``control``. On the schematic at 0.84 um the strobe comes 219 ps after word 8's latch has passed its miss at ss (Compare width and search energy, section Results at 0.84 um). The margin bench reads both words' latched MATCH after each of its two searches and counts the wrong ones. In scratch runs on the slice's schematic it found none in 6 samples at tt and ss and 4 at ff, with at least 98 ps from the miss's latch to the strobe (Layout of the search path, section Results on the schematic). On the slice's extraction it found none in 40 samples at ss and 16 at tt and ff, with at least 233 ps, outside CI (Layout of the search path, section Margin bench on the extracted slice). Not built yet: the 40 samples at tt and ff, and the bench in CI.
     - The search path, sections Design and Parts not built yet; Layout of the search path. Pending row ``case:1``.
   * - 2
     - A short CLK high phase either stalls a search with the searchlines down or lets the next key onto them.
     - Yes, with CLK high for at least 0.4 ns
     - In part. Search-active holds the key latches closed and the searchlines on until the later of CLK falling and SAE. With CLK high for 0.3 ns at ss, a key changed just after CLK fell reached the searchlines on the extracted slice. The search bench's last two searches, with CLK high for 0.4 ns and a key that changes just after CLK falls, gave no wrong MATCH at ss (row ``search_short_clock``, ``signoff run signoff/tcam16x16.toml``). Not built yet: the pattern bench at ss with CLK high at its minimum.
     - The search path, sections A search and Special cases. Pending row ``case:2``.
   * - 3
     - An NMOS-precharged word that has matched for long starts higher than the replica, which the margin deck's common start hides.
     - Yes, the size is still to be measured
     - In part. The creep was measured on one word, 413 mV at ss, and the PMOS precharge chosen instead starts every line at VDD (Matchline precharge and sense scheme). The search bench records each line's balanced level and its lowest level after a miss at tt, ss, ff and both crossings at 0.84 um (Compare width and search energy, section Starting levels). The margin bench starts each line from its worst history in one run, and on the slice's schematic every line was within 3 mV of VDD at the measured search's edge (Layout of the search path, section Margin bench). On the slice's extraction the full match starts the measured search within 10 mV of VDD at tt and 2 mV at ff, and at ss from 0.39 to 0.97 V, because the first search's SAE pulse runs past the edge, and it kept at least 491 mV in 40 samples (Layout of the search path, section Margin bench on the extracted slice). Not built yet: the 40 samples at tt and ff, and the bench in CI.
     - Matchline precharge and sense scheme; Compare width and search energy; Layout of the search path. Pending row ``case:3``.
   * - 4
     - A miss that never reaches MATCH is printed as the window's end, under 1.2 ns, so the stack fault passes.
     - Yes
     - On the schematic. The search bench prints its 5 ns period for a MATCH that has not fallen when it is read, and counts the bit in ``search.match_errors``, a row of our own with a maximum of 0. Under the compare-stack fault the bench prints 5 ns at every corner with 10 wrong results (``signoff run signoff/tcam16x16.toml``, check faults). The rows hold after extraction only once ``tcam16x16`` is laid out.
     - The search path, section Search bench. Pending row ``case:4``.
   * - 5
     - The 1.68 um floor serves only the planted fault, and a narrower compare device meets the delay with less energy.
     - Yes
     - The search bench on the whole array's schematic chose 0.84 um from sweeps at 0.6, 0.84, 1.26 and 1.68 um, with the extracted cell bench's word setting the room for extraction. The fault is now one eighth of the drawn W/L at W = 0.42 um, and still fails ``search_delay`` (``signoff run signoff/tcam16x16.toml``, check faults). The design change this asked for: the cell bench's row of at least 220 uA of stack current, which came from the 1.68 um budget, is replaced by ``cell_word_miss``, one word's one-bit miss on the extracted cell at ss within the matchline's share of the new delay budget, 355 ps, measured at 336 ps (``signoff sim signoff/tcam16x16.toml cell``).
     - Compare device width; Compare width and search energy.
   * - 6
     - ADDR and the enables pass through while CLK is high, so a change after the edge can write a second word.
     - Yes
     - Not built yet. They are latched like the key, with the write data too, and the pattern bench changes inputs just after their hold time.
     - The search path, section Parts not built yet. Pending row ``case:6``.

Review of the changed plan
--------------------------

A third reading, of the plan as changed for the second review, found three faults, all from the NMOS precharge's creep. We then measured the creep on one word and chose a PMOS precharge to VDD, which has none (Matchline precharge and sense scheme). The benches still start every line from its balanced level and keep the sequences that the findings asked for.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Finding
     - What it found
     - Resolution
     - Test or run that covers it
   * - C1
     - A word that has matched for long starts about 200 mV higher at ss, so its one-bit miss is slower than the width sweep's common start showed.
     - The search bench times the one-bit miss from its balanced level, its DC operating point with the precharge on and the search off. Under the PMOS precharge that level is VDD.
     - The search bench's delay search, 0.880 ns at ss on the schematic at the chosen width of 0.84 um (``signoff run signoff/tcam16x16.toml``), and 0.903 ns at the ss -40 C crossing. The width was chosen on that figure (Compare width and search energy). Not yet after extraction. Pending row ``finding:C1``.
   * - C2
     - After a long run of writes the replica has crept, SAE comes late and the next search's precharge phase is cut short.
     - The cycle proof adds an idle stretch, then a one-bit miss and a full match with CLK high at its minimum, and the match margin starts from the shortest precharge phase.
     - The search bench's cycle proof ran 1 us of non-search cycles, then the two short-clock searches at the measured cycle, with no wrong MATCH at tt, ss and ff on the schematic (rows ``search_match_errors`` and ``search_short_clock``). Under the PMOS precharge no line creeps, so the proof no longer runs the idle stretch. With every leaf cell extracted the proof fails at ss (Layout of the search path, section Search figures after extraction). The margin bench's measured search follows a search whose replica started balanced and comes after the shortest precharge phase that its 3.5 ns period allows. The full match kept at least 709 mV in scratch runs on the slice's schematic, and on the slice's extraction at least 491 mV in 40 samples at ss, where the first search's SAE pulse runs past the measured edge, 883 mV in 16 samples at tt and 1025 mV in 16 at ff (``signoff sim signoff/tcam16x16.toml margin --samples 40`` and ``--samples 16``, outside CI, (Layout of the search path, section Margin bench on the extracted slice)). Not built yet: the 40 samples at tt and ff, and the bench in CI. Pending row ``finding:C2``.
   * - C3
     - At -40 C the creep runs longer and ends higher, so levels recorded only at ss and 100 C start the line too low.
     - The balanced level is the DC operating point at every corner and crossing, and each sample starts from its own corner's levels.
     - In part. The search bench records each line's balanced level and its lowest level after a miss at tt, ss, ff and both crossings (Compare width and search energy, section Starting levels). The margin bench takes every level from the run's own corner, and ran outside CI on the slice's schematic and on its extraction at tt, ss, ff and both crossings (Layout of the search path, sections Margin bench on the extracted slice and Crossings). On the extraction the slow, cold crossing fails at the bench's 3.5 ns period (pending row ``crossing:margin_ss_cold``). Not built yet: the 40 samples at tt and ff, and the bench in CI. Pending row ``finding:C3``.

Review of the extracted search path
-----------------------------------

At the review of the search path's layout, the search bench was run again with every laid-out leaf cell taken from its extraction, and a random draw of extra faults was planted in a copy of the project. The first showed that sign-off had used only ``ml_sense``'s extraction, so the figures we had recorded "with the periphery extracted" were not. With every leaf cell extracted the delay at ss is 1.445 ns, the cycle proof at ss fails, and the energy at tt is 37.65 fJ per bit (Layout of the search path, section Search figures after extraction). The plan was changed for these figures, and one reviewer read the changed plan by hand and found five faults, D1 to D5. The two rows before them are what the review found in the project itself.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Test or run that covers it
   * - E1
     - The search figures given "with the periphery extracted" took only ``ml_sense`` from its extraction. Sign-off puts first the extraction of each laid-out cell that the deck instantiates, ngspice keeps the first of two definitions, and the deck instantiated only the sense stage's trip copy, so every other leaf cell came from the array's schematic.
     - Misleads
     - The search deck holds an idle copy of every leaf cell that it takes from its extraction, so sign-off puts each extraction first. The layout note states the mechanism, and each search figure names the cells it took from their extraction.
     - ``hadal_tiles/definitions.py``, which ``make`` runs after each sign-off run of ``tcam16x16``, fails when the first definition of a laid-out leaf cell in any corner's ``cells.spice`` is not its extraction (``tests/test_definitions.py``, with an ngspice run that shows which of two definitions is simulated). ``tests/test_search_bench.py`` checks that each deck instantiates exactly the leaf cells it names.
   * - E2
     - Doubling the divisor in ``energy_lines`` and writing the deck again passed all 258 unit tests.
     - Misleads
     - A test runs the deck's own energy lines on stand-in supplies, each drawing a known charge in every search of the energy window and ten times as much outside it.
     - ``test_energy_is_each_supply_charge_times_vdd_per_bit`` in ``tests/test_search_bench.py``. Patched copies of ``benches/search_bench.py`` with the divisor doubled or halved, the sign swapped, the matchline and searchline sources swapped, or the window ending one search late each fail it.
   * - D1
     - SAE comes from a copy of the MATCH latch. If the copy holds until changed, SAE never comes back after the first search. If it follows the replica's line, a match's set acting on SAE's level writes 1 into words that missed.
     - Blocks a requirement
     - The copy takes the capture path's timing only, SAE is a self-timed pulse whose end resets the copy, a match's set acts only during the pulse, and precharge starts after it.
     - Not built yet: the circuit change and a cycle proof that counts any MATCH change between searches as an error. Pending row ``finding:D1``.
   * - D2
     - Precharge waited for CLK falling, so with a 50 % clock the release and the restore had to fit in the low half, and the period was at least 4.31 ns whatever the search path did.
     - Blocks a requirement
     - The searchline drivers release at the end of SAE and precharge follows, and only the key and mask latches wait for CLK falling. Release and restore get budgets of their own.
     - In part. The search bench prints release and restore, 646 and 1693 ps at ss with every leaf cell extracted (``signoff sim`` of ``search.sp`` at ss, the deck that ``make signoff`` runs). Not built yet: the circuit change. Pending row ``finding:D2``.
   * - D3
     - The first wiring budgets give a layout that passes every budget and still lands at 1.09 to 1.19 ns.
     - Misleads
     - Each budget is derived from its stage target. Where wiring alone cannot reach a target, the circuit is changed on the schematic first, and control's paths get budgets in picoseconds.
     - In part. The search bench prints each stage with every leaf cell extracted, 325, 264, 421, 159, 123 and 149 ps at ss (``signoff sim`` of ``search.sp`` at ss). Not built yet: the budget file and its check. Pending row ``finding:D3``.
   * - D4
     - The energy gap is about twice what the plan stated, and only the footer of lever 5 reaches 25 fJ, yet the plan closed the delay first.
     - Blocks a requirement
     - Every lever carries its expected saving, and the energy scheme is chosen on a one-word study of the footer before the cells are redrawn for delay.
     - In part. The energy by part with every leaf cell extracted, 37.65 fJ per bit at tt (``signoff sim`` of ``search.sp`` at tt). Not built yet: the energy by net and the footer study. Pending row ``finding:D4``.
   * - D5
     - The 120 margin samples and the three search corners cannot fit CI's 120 CPU-minutes with an extracted deck at a small factor of the schematic's cost.
     - Blocks a requirement
     - A CPU budget for each sign-off job, with each extracted bench at about half of the schematic's cost or less.
     - In part. The CPU time of every sign-off item and the 2-core estimate are in Layout of the search path, section Simulation cost, and CI prints each step's time. The extracted search corner and margin sample are far over their budgets. Pending row ``finding:D5``.
   * - E3
     - Search-active set at power-up with a replica driver latch at 1 stopped the strobe for good.
     - Blocks a requirement
     - The replica driver's latch enables are tied to VDD.
     - Rows ``powerup_key_errors`` and ``powerup_mask_errors``.
