Rules for the search path and periphery
=======================================

None of the parts below is built yet. The architecture describes each of them, and the second review's cases (issue 5) showed where that description is not enough. We decided those cases by reasoning from the architecture, since there is nothing yet to simulate. This note holds the rules each part must follow when it is designed, with the case that asks for it. Each case stays open on the pending list as ``case:N`` until the part and the check named here exist.

Control
-------

Control makes one search-active signal. A rising CLK edge with SE high sets it, and it clears at the later of CLK falling and SAE. While it is set, the key and mask latches stay closed and the searchline drivers stay enabled. Precharge starts only once it has cleared and the searchlines have fallen (case 2).

This is what makes the architecture's promise in section Search operation hold, that a short CLK high phase delays precharge instead of cutting a search short. If one clock phase gates the drivers, the searchlines fall with CLK, the one-bit miss and the replica stop discharging, SAE never comes and precharge never starts. If the searchlines are held without it, the key latches turn transparent when CLK falls and a new key reaches the searchlines mid-search.

ADDR, SE, WE and RE go through latches like the key's, transparent while CLK is low and closed while it is high (case 6). A user who drives them from flip-flops on the same clock changes them just after the rising edge, and without the latches a new ADDR would move the wordline to a second word while CLK is still high. The Liberty gives setup and hold times for every latched input against the rising edge.

Searchline driver
-----------------

The driver's key and mask latch is closed while search-active is set, and its output stage is enabled by search-active rather than by CLK (case 2). The searchlines therefore fall only after SAE, and a key that changes while CLK is low cannot reach them during a search. When SAE comes late in the low phase the latch opens late, so the minimum CLK-low time that the Liberty publishes includes the time from SAE to search-active clearing.

Matchline precharge
-------------------

An NMOS precharge does not leave the matchline at a fixed level. Once its overdrive is gone it keeps charging the line in subthreshold, by at least 74 mV per decade of time at 100 C, until the word's own leakage balances it. A word that has matched for many searches therefore starts its next search higher than the replica, which discharges on every search and only gets the precharge phase of a minimum-period cycle (case 3).

The precharge's design records, at ss and 100 C, the matchline level after one minimum precharge phase and after 1 us, with the leakage of a word's 32 stacks. The margin bench starts its lines from these levels. If the difference needs a replica ratio above the architecture's 1.5, we change the precharge rather than widen the ratio. A PMOS precharge to VDD cost a tenth more matchline energy in the architecture's schematic study.

Window latch
------------

SAE closes the window only after the slowest real one-bit miss has passed the sense stage and been captured by the latch, in every mismatch sample (case 1). A margin measured on the matchline at the strobe does not show this. With the plan's figures a one-bit miss at ss falls about 2 mV/ps, so the planned 330 mV margin puts the strobe about 165 ps after the word's trip, and that time must hold a sense stage of about 100 ps and the latch's capture. The architecture also says elsewhere that the strobe comes about 300 ps after the slowest real miss. The replica's design settles which of the two holds.

Replica
-------

The replica's SAE path goes through a copy of the word's sense stage and a copy of the window latch's capture path, so that the strobe tracks them across corners and samples (case 1). Its matchline ratio is set by the margin bench from the worst starting levels of case 3, not from a start where every line has settled alike.

Decoder and write driver
------------------------

The decoder takes the latched ADDR and raises a wordline only while CLK is high on a latched WE or RE (case 6). The write drivers take WDATA and WCARE through latches of the same kind. The case names only the address and enables, but a write datum that changes while CLK is high corrupts the word being written in the same way.

Search bench
------------

When a miss does not reach MATCH inside the window, the bench prints the full clock period of its deck as the delay, not the window's end (case 4). At ss the window closes about 865 + 300 ps after the edge, under the 1.2 ns limit, so the window's end would let a word that never discharged in time pass search_delay. The quartered-stack fault would pass with it, since its word reaches the trip 1.64 ns after its searchline rises (Compare device width, section The planted fault). The period of every deck that prints this figure stays well above 1.2 ns, as the faults' 4 ns deck does.

The wrong bit is counted in match_errors, which becomes a row of our own in the sign-off configuration with a maximum of 0. The locked table has no such row.

Margin bench
------------

Each sample also checks the latched MATCH of both words after the strobe. The count of wrong results over the 40 samples is a row of our own with a maximum of 0 (case 1).

Each sample starts the one-bit-miss word at its settled level, as after many matching searches, and the replica at its level after a minimum-period search. The full-match word starts at its level just after a miss, one minimum precharge phase after being discharged, which is the worst start for the match margin (case 3). A common start from the operating point puts every line at the same settled level, and that is the case the replica handles best.

Pattern bench
-------------

Every input changes just after its hold time following each rising edge, so that a missing input latch shows up as a wrong word written or read (case 6). As the design review's finding R8 asks, the bench also runs at ss with CLK high at its published minimum.
