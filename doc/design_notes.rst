Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix. Figures name the run that made them. All figures here are from the schematic (no layout has been extracted yet).

Tuning range: the first spread run
----------------------------------

The first simulation of the project checks the tuning bank against the ring's own spread before anything else is sized. The mark is T(61) at ff_cold of at least 500 ps, T(2) at ss_hot of at most 500 ps, and a step from code 0 to 1 at ss_hot of at most 2.3%. The runs below are single transients of the core with phase buffers loaded by 15 fF (a plain ngspice sweep made while sizing, before the tune bench existed), then the tune bench itself.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ring (forward / keeper, pmos over nmos)
     - S at code 0
     - T(2) ss_hot
     - T(61) ff_cold
     - Step 0 to 1, ss_hot
   * - 1
     - 6/3 um, 2/1 um, one switch per unit
     - 2.39
     - not run (step at tt already 3.8%)
     - not run
     - about 4.5%
   * - 2
     - 12/6 um, 4/2 um
     - 2.30
     - 472 ps
     - 466 ps
     - 2.74%
   * - 3
     - 12/6 um, 6/3 um
     - 2.29
     - 528 ps
     - 495 ps
     - 2.47%
   * - 4
     - 16/8 um, 11/5.5 um
     - 2.26
     - 546 ps
     - 441 ps
     - 1.76%
   * - 5 (kept)
     - 12/6 um, 8/4 um
     - 2.27
     - 574 ps
     - 521 ps
     - 2.30%

The ring's own spread S = T(ss_hot)/T(ff_cold) at code 0 stays between 2.26 and 2.39 for every sizing tried, well above the 2.05 that the bank can cover. With a 2.3% first step at ss_hot, the ff_cold step is only about 0.77 of it (the unit loses 18% from wcs to bcs, and the transistor share of the node moves too), so the reachable ratio between code 2 at ss_hot and code 61 at ff_cold is about 2.0. The mark cannot be met with this ring and bank, and the cause is the spread, not the sizing. Attempt 5 keeps tune_step met at 2.3% and leaves tune_range open at ss_hot, where the ring at code 0 is already slower than the target. The tune bench on attempt 5, run by hand at ss_hot with 20 fF buffer loads (schematic), gives T(0) = 560.6 ps, a 2.24% first step, a worst step of 2.33% and a code margin of -4.8 codes. Rows tune_range stays pending with that figure.

The bank's off residual is set by the switch junction in series with the unit. A small-signal run of one bank at 1 GHz, node biased at 0.6 V, tt, gives 6.64 fF at code 0 and 134.1 fF at code 63, so an off unit leaves 0.105 fF against 2.13 fF on (4.9%, under the tenth that the budget allows). This is a plain ngspice .ac run made while sizing, not a bench; it does not cover the large-signal swing of the floating plates.

Ring balance: attempts 6 to 8
-----------------------------

The tune bench of the first circuit left the target 4.8 codes below code 0 at ss_hot and 3.3 below at ss_cold, with 7.7 codes to spare at the top at ff_cold. The ring is mostly self-loaded, so width buys almost nothing. A fit of T = a + b/w through attempts 4 and 5 (T(2) at ss_hot of 546 ps at 1.33 times the width and 574 ps at the width kept) gives a = 462 ps and b = 112 ps, and reaching 490 ps at code 2 by width alone would take about four times the width and 18 to 20 mW at tt. The levers that cost no power are the keeper ratio and the fixed load on each node, and both slide the whole range rather than widen it. What fixes the reach is the ratio of the bank's span to the ring's spread. With attempt 6 the bank spans T(61)/T(0) = 2.19 at ff_cold and T(2)/T(0) = 1.048 at ss_hot, so it covers a spread of 2.19 / 1.048 = 2.09, while the ring's own spread T(0, ss_hot)/T(0, ff_cold) is 532.2 / 233.0 = 2.28. The slow end can only come within about 9% of the target, whatever the keeper.

Attempts 6 to 8 change only the keepers (forward inverters stay 12/6 um). Every figure below is from `signoff sim signoff/rebtick.toml BENCH --corner C` on the schematic with the estimated wire loads. Power is the core, its buffers and the buffer loads at the tt code nearest 500 ps, from a plain ngspice run of the start-up bench's deck (the whole macro adds about 2.3 mW to this). Start is the slowest of the eight start states.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Keepers (pmos/nmos)
     - T(2) ss_hot
     - T(61) ff_cold
     - Margin ss_hot / ss_cold / ff_cold
     - Largest step tt / ss_cold / ss_hot / ff_cold / ff_hot
     - Power at tt
     - Slowest start
   * - 5 (first circuit)
     - 8/4 um
     - 586.4 ps
     - 526.7 ps
     - -4.82 / -3.25 / 7.73 codes
     - 2.07 / 2.39 / 2.33 / 1.76 / 1.75 % (tt, ss_cold and ff_hot from the CI run of commit 683e067)
     - 4.84 mW (code 18, 501.6 ps)
     - 6.74 ns at ss_cold
   * - 6 (kept)
     - 7/3.5 um
     - 557.8 ps
     - 511.1 ps
     - -2.59 / -1.18 / 4.41 codes
     - 2.16 / 2.50 / 2.43 / 1.86 / 1.83 %
     - 4.78 mW (code 20, 497.1 ps)
     - 6.86 ns at ss_cold (tt 3.32, ss_hot 3.67, ff_cold 2.38, ff_hot 3.21)
   * - 7
     - 6.4/3.2 um
     - 541.2 ps
     - 502.1 ps
     - -1.27 / not run / 2.47 codes
     - not run / not run / 2.50 / 1.92 / not run %
     - 4.73 mW (code 22, 500.8 ps)
     - 14.8 ns at ff_hot (tt 7.57; other corners not run)
   * - 8
     - 7.5/3.75 um
     - not run
     - not run
     - not run / -2.21 / not run codes
     - not run / 2.44 / not run / not run / not run %
     - not run
     - not run

Attempt 7 was stopped once its ss_hot step reached 2.497% against the 2.5% of tune_step and its start from the alternating common-mode state took 14.8 ns at ff_hot, three quarters of the start-up limit. Attempt 8 was run at ss_cold only, to see how much of the step the keeper sets there.

Attempt 6 was kept for the schematic because it roughly halves the shortfall at both slow corners, keeps 4.4 codes at the top at ff_cold and starts within 7 ns everywhere. Its largest step at ss_cold, 2.495%, leaves nothing to the 2.5% limit and is over the plan's 2.4% budget. The drawn core changes this balance (see the drawn core's section), because its wiring adds fixed load to every node, which lengthens every period and shrinks every step.

Simulation time of the bank
---------------------------

The first bank put a separate minimum switch behind each of the 63 units of every node, 504 switches in all. A 6 ns transient of the core at tt (plain ngspice, schematic) then took 34 s, six times the 5.8 s of the same core with one switch per bit, and the tune bench would have needed about 45 CPU-minutes a corner. Every unit still has its own cap_cmim, and bit k now has one switch of 2^k minimum fingers whose shared drain strip is the bit's top-plate node, so each unit still sees one minimum finger on or off. The period moved by 1.7% between the two forms at code 0 (tt), from the wider junction shared along the strip.

Common-mode lock of the ring
----------------------------

With keepers at a third of the forward inverters (4/2 um against 12/6 um), the start-up bench found the ring stuck from the state ph(k) = ph(k+4) with alternating pairs. That state is a fixed point of the eight-inverter single-ended loop, and a keeper weaker than the forward inverter cannot pull a node across. At half strength (6/3 um) the ring left it, but at tt it then ran in a slow mixed mode (803 ps against 578 ps) for about 22 ns before settling, and at ff_hot for more than 34 ns. At two thirds (8/4 um) every sticky state settles within 5.1 ns at tt, ss_cold, ff_hot and ff_cold. These keeper figures come from plain ngspice runs of the loaded core at code 32 (schematic). The price is a period about 12% longer at a given code, which moved the tuning balance of the previous section.

Flip-flop speed at ss_hot
-------------------------

The StrongARM flip-flop was first given a NAND latch on its outputs, which was far too slow into 5 fF, and now drives a latch of inverters, drivers and a weak keeper. Its own block bench (benches/blocks/saff_check.py, schematic) gives clean outputs 127 ps after the clock at tt and 240 ps at ss_hot, against about 150 ps aimed for; larger devices gained only about 10%, with a kit inverter's FO4 near 120 ps there. A decision within 2 ps of a crossing takes up to 400 ps at ss_hot, because the rail-to-rail inputs reverse while the latch is still resolving.

A short clock pulse cut those slow decisions off. With the stop high for 200 ps (250 ps at the flip-flop clock), precharge ended unfinished decisions at ss_hot and the outputs kept their old value, which looked like 15 to 20 ps of hysteresis. The dnl bench's first run at ss_cold showed the same thing as brackets up to 42 ps wide and a step error of 0.62 LSB. Every bench now holds stop high for 450 ps and leaves at least 1.3 periods between stops, and reads the outputs 60 ps after the next stop, before that stop's own result can arrive.

Divider settling
----------------

The budget asks for c0 and c1 settled at their flip-flops within 2 LSB (125 ps) of bp0 at ss_hot. The TSPC dividers settle in 258 to 282 ps there, 162 to 172 ps at tt and 112 to 115 ps at ff_cold (benches/blocks/div_counter_check.py, schematic), because a TSPC stage plus its output inverter is more than two FO4 at ss_hot. The retimed copies c4 and c5 also failed as flip-flops on bp4 at ss 500 ps and ff 190 ps, since c0 can still be moving when bp4 rises. They are now TSPC latches that are open while bp4 is high, so a late c0 simply passes through. The settle time is checked where it matters by the capture bench, whose stops straddle the slot 2/3 switch in all four periods of a c1 cycle at every corner.

The divider alone counts correctly down to a 300 ps ring period at tt, 500 ps at ss_hot and ss_cold, and 190 ps at ff_cold, which leaves little margin at ff_cold code 0 (246 ps).

Operating point of the whole macro
----------------------------------

With the ring phases and the counter's flip-flops preset by .ic, ngspice's operating point for the whole macro failed at ss_hot, ss_cold, ff_cold and ff_hot after about two minutes of gmin and source stepping ("timestep too small" on the ring nodes), while tt converged. The capture bench now starts its transients with uic, so the preset nodes take their .ic values and every other node starts at ground, as at power-up. The core-only benches keep their operating point.

Placing stops on the decode boundaries
--------------------------------------

The first capture bench placed its boundary stops by the time of the stop pin against ph0, and at tt every "slot 2" and "slot 3" stop decoded to slot 4. The stop tree and the flip-flops' own decision time put the sampling instant about 2 LSB after the stop pin edge, and that delay moves with the corner. The bench now runs its 16-step sweep first and reads from it, for every code, the stop phase that gives it. Each boundary test is then a pair of stops at the two adjacent sweep phases, half an LSB apart, that were seen to give the codes on either side. The pair is placed in the periods that the test needs (the major carry of A, then L = 1, 2 and 3), and a pair whose code falls counts as a reversal.

Divider and counter windows in the macro
----------------------------------------

The capture bench prints the latest crossing of c0 or c1 with its complement after bp0 crosses bp4, and the window in which any bit of A changes after a wrap. The figures below are from schematic runs of benches/capture.py started by hand at one corner each, with that corner's model sections, and the tt one from signoff sim:

.. list-table::
   :header-rows: 1

   * - Corner
     - c0/c1 settled after bp0
     - A changes, from the period start
   * - tt
     - 2.03 LSB
     - 8.8 to 10.1 LSB
   * - ss_cold
     - 3.07 LSB
     - 12.9 to 14.6 LSB
   * - ss_hot
     - 2.77 LSB
     - 12.3 to 14.0 LSB
   * - ff_cold
     - 1.39 LSB
     - 6.1 to 6.9 LSB
   * - ff_hot
     - 1.47 LSB
     - 6.5 to 7.2 LSB

The decode switches from c4/c5 to c0/c1 at slot 3 and from B + 1 to A at 16 LSB, so at the slow corners the margins are about 0 and 1.4 LSB, against the 2 LSB that the plan budgets. The boundary pairs still decode correctly at every corner run so far, because each pair sits within half an LSB of its boundary and the comparators decide on the differential crossing. The budget miss is open, and the fix would be to clock the dividers one phase earlier (from bp7 and bp3) with the decode switch moved to match, which needs its own review.

Bracketing the fine-code decisions
----------------------------------

The dnl bench predicts each flip-flop's decision from the crossing of bp(k) with bp(k+4) and the delay from the stop pin to the flip-flop clock, then brackets it with stops 1 ps apart. Three things broke that on its first runs (ss_cold, mismatch sample 3, schematic), and each showed as brackets tens of picoseconds wide and a step error of 0.33 to 0.79 LSB that came from the bench, not the circuit.

- The flip-flops decide about 73 ps after their clock edge at ss, the same for all twelve, so no decision lay within the 1 ps grid. A first run now finds one decision pair on a 10 ps grid and moves every prediction by the delay it shows.
- The ring had not settled 4 ns after its clean start, so the predicted crossings were up to 4 ps uneven. The prediction run now runs 12 ns and averages the last ten periods, and every stop run starts from the ring state it records at a rising edge of ph0 (phases, buffer stages and bank plates).
- Stops placed from a period that was 0.2 ps off slipped 20 ps against the ring over a run of 80 periods. Each run now fits the slip of its stops against their wanted phases and hands the corrected period to the next run.

After these fixes, one sample run by hand (mismatch seed 3, MOS mismatch only, schematic) gives 0.141 LSB at ss_cold and 0.101 LSB at ss_hot, with 144 and 170 stops and about 7 CPU-minutes each. The gap between stops then went from 1.6 to 1.3 periods, to bring the 60 samples of a CI run within its time.

A first batch of the 30 ss_cold samples (signoff sim, dnl, schematic) gave 0.151, 0.069, 0.107 and 0.150 LSB in samples 2, 4, 5 and 6, at about 7 CPU-minutes each. Samples 1, 7 and 8 stopped with a decision more than 12 ps from its prediction, since a sample's own flip-flop offsets move single decisions that far. Run by hand with a search out to 24 ps, sample 8 gave 0.132 LSB (that run left out capacitor mismatch, so it is not the CI's sample 8). A full CI run with that bench was stopped after 16 minutes: three of its first samples gave 0.089, 0.149 and 0.413 LSB, and at 10 to 12 minutes a sample with eight running at once the 60 samples alone would have taken about 85 minutes of the 120 that CI has. The bench now brackets each decision on a 3 ps grid out to 6 ps, then 6 ps steps out to 24 ps and 10 ps steps out to 60 ps for any decision still missing, and it no longer narrows the brackets. Its figure is an upper bound up to about 0.09 LSB high (two bracket widths over the LSB), so step_error stays pending until the narrowing stage can run as a make target outside CI.

Drawn core
----------

The ring and its eight banks are drawn as one cell, core, by layout/core.py from the kit's PCells (nmos, pmos, cmim, ntap1, ptap1). ``make layout`` writes build/layout/core.gds and ``make plot`` renders doc/core_layout.png. Device sizes are constants at the top of the script and must follow cells/ring_core.sp and cells/gen_tune_bank.py.

.. image:: core_layout.png
   :width: 35%

The picture is the drawn layout of commit 8d7c47b, rendered by ``make plot`` (bus in the middle, Metal5 in orange, TopMetal1 in grey).

The cell is two halves around a bus of phase rails. The upper half holds the stages and bank columns of ph0 to ph3, left to right. The lower half is the same cell turned by 180 degrees, so it holds ph7 to ph4 in cell order and ph4 to ph7 left to right. Each column is 10.4 um wide: a ring stage next to the bus (forward and keeper inverters, pmos on the bus side) and beyond it the bank of that stage's own node. One bank column is drawn once and placed eight times.

The bus has nineteen Metal4 lines, 0.2 um wide on a 1 um pitch: a grounded dummy, then a vss shield on either side of every phase rail, and a dummy at the far end. Every rail runs the full 47 um. Each stage sends three Metal3 taps, 0.2 um wide, into the bus (its output, its forward gate and its keeper gate). Every tap crosses the whole bus and ends in one Via3 on its own rail, so each rail has three Via3s and is crossed by the same 21 taps of other phases. The lower half's taps fall midway between the upper half's, 1.73 um apart, and the turn by 180 degrees gives every rail the same kinds of tap neighbour (its complement, and the phases three ahead and three behind). The output tap carries on through the stage to the bank's bottom plates. Metal3 straps at both ends of the bus join the two halves' vdd and vss rails and ground the shields and dummies.

In a bank column the 63 units sit in 17 rows of at most four: eight rows for bit 5, four for bit 4, two for bit 3 and one each for bits 2, 1 and 0. The node in a column is one Metal5 bar for each row, no wider than the bottom plates that the PCell draws for the row's units, and a 0.3 um Metal5 link down the left edge joins the bars. The units of a row share a TopMetal1 strip, the strips of a bit meet in a TopMetal1 spine beside the bars, and a via stack from the spine drops to the bit's switch. The switches stand turned by 90 degrees beside their own rows, so bit 5's 32 fingers sit along its eight rows. Each switch's drains are joined in Metal1 on the gate side, away from its source strips. The code lines run in Metal2 across all four columns of a half, and Metal3 straps at the right join the two halves' lines. The end columns get grounded Metal5 and TopMetal1 where an inner column has its neighbour's Metal5 and spine, so the end nodes see nearly what the inner ones see.

The strips of bits 0 and 1 run on over the node beyond their units, by 4.0 and 0.8 um (STRIP_EXTENSION in layout/core.py). A one-unit or two-unit row carries a whole row's spine, via stack and switch wiring, so its units see more capacitance to ground when off than the units of the full rows do, and a smaller change when switched. The extra strip adds capacitance to the node that makes up the difference, so that every bit changes the period by the same amount for each unit. The lengths were set with the core step bench at ss_cold (below).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ph0 to ph7
     - Metal4
     - left end of each phase rail
   * - code0 to code5
     - Metal2
     - left end of the upper half's code lines
   * - vdd, vss
     - Metal1
     - left end of the upper half's rails

The figures below come from ``signoff run signoff/core.toml --only drc,lvs,pex`` on the layout of commit 8d7c47b (extracted, capacitance only). On the same layout ``signoff run signoff/core.toml --only faults`` caught the missing-via fault by LVS again (72 nets against 64). The weak-keeper fault was not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (core.area_um2)
     - 7,753.3 um2 (52.46 by 147.78 um), against 8,000 budgeted
   * - DRC, kit deck, one thread
     - no error
   * - LVS (Magic and netgen)
     - circuits match uniquely
   * - Wiring capacitance of the whole core (core.wiring_fF)
     - 612 fF

The capacitance on each phase node comes from ``python3 layout/node_caps.py build/extracted/core_merged.spice`` on the same layout. "Bank plates" is the wiring between a node and the top plates of the banks (mostly its own bank's TopMetal1 strips over the Metal5 bars), which adds to each unit when it is switched on. It does not include the MIM capacitors themselves.

.. list-table::
   :header-rows: 1

   * - Node
     - Total (fF)
     - vss
     - vdd
     - Other phases
     - Bank plates
     - Code lines
   * - ph0
     - 39.25
     - 17.88
     - 4.02
     - 5.33
     - 11.01
     - 1.01
   * - ph1
     - 39.30
     - 16.06
     - 4.04
     - 6.18
     - 11.93
     - 1.09
   * - ph2
     - 39.39
     - 16.78
     - 4.00
     - 5.59
     - 11.93
     - 1.09
   * - ph3
     - 39.38
     - 17.53
     - 3.99
     - 4.84
     - 11.93
     - 1.10
   * - ph4
     - 39.09
     - 16.81
     - 4.03
     - 5.23
     - 11.93
     - 1.09
   * - ph5
     - 39.11
     - 16.06
     - 4.04
     - 5.99
     - 11.93
     - 1.09
   * - ph6
     - 39.11
     - 16.06
     - 4.04
     - 5.99
     - 11.93
     - 1.09
   * - ph7
     - 39.45
     - 17.87
     - 4.02
     - 5.33
     - 11.01
     - 1.22

The nodes agree within 0.4 fF. The wiring that is never switched (vss, vdd, other phases and code lines) is 27.2 to 28.4 fF a node, against 30.0 to 31.7 fF on the first layout (commit 2efc031), and the bank-plate wiring fell from 16.9 to 18.1 fF to 11.0 to 11.9 fF. The estimate that the schematic carried was 6 fF a node (subckt core_wires, now removed).

The top plates still carry unequal wiring for each unit, as below for the bank of ph1 (same extraction). The lengthened strips of bits 0 and 1 show up as their larger share to the node.

.. list-table::
   :header-rows: 1

   * - Bit
     - Units
     - Plate wiring a unit (fF)
     - Of it, to the node
   * - 0
     - 1
     - 2.15
     - 0.73
   * - 1
     - 2
     - 1.06
     - 0.27
   * - 2
     - 4
     - 0.74
     - 0.18
   * - 3
     - 8
     - 0.57
     - 0.16
   * - 4
     - 16
     - 0.48
     - 0.16
   * - 5
     - 32
     - 0.42
     - 0.16

Period of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~

On the first layout (commit 2efc031, keepers 8/4 um), the tune bench was run at each corner on the extraction (``signoff sim signoff/rebtick.toml tune --corner C``) and on the schematic (the same with ``--schematic``). The schematic runs have no wire estimate on the phase nodes, since core_wires is gone, and use the 1.15 um unit. The phase buffers are schematic in both. CPU is per run.

.. list-table::
   :header-rows: 1

   * - Corner
     - T(0) schematic
     - T(0) extracted
     - T(63) schematic
     - T(63) extracted
     - Largest step, sch. / ext.
     - Code margin, sch. / ext.
     - Skew at code 32, ext.
     - CPU s, sch. / ext.
   * - tt
     - 339.5 ps
     - 419.2 ps
     - 843.0 ps
     - 941.8 ps
     - 2.22 / 2.27%
     - 20.6 / 9.6
     - 0.56 ps
     - 318 / 350
   * - ss_cold
     - 503.3 ps
     - 641.3 ps
     - 1371.9 ps
     - 1540.1 ps
     - 2.58 / 2.54%
     - -0.3 / -10.4
     - 0.75 ps
     - 495 / 557
   * - ss_hot
     - 521.9 ps
     - 664.2 ps
     - 1413.0 ps
     - 1585.2 ps
     - 2.51 / 2.49%
     - -1.7 / -12.2
     - 1.00 ps
     - 457 / 513
   * - ff_cold
     - 230.5 ps
     - 276.7 ps
     - 525.3 ps
     - 583.7 ps
     - 1.92 / 2.08%
     - 5.4 / 17.5
     - 0.43 ps
     - 329 / 287
   * - ff_hot
     - 253.6 ps
     - 304.9 ps
     - 575.0 ps
     - 638.9 ps
     - 1.89 / 2.01%
     - 14.4 / 26.1
     - 0.45 ps
     - 273 / 271

The extracted core is 20 to 27% slower at code 0 and 11 to 12% slower at code 63. At ss the period at code 0 is already 28 to 33% above the 500 ps target, 10 to 12 codes short, while the fast corners gained margin at the top. The largest step exceeds 2.5% at ss_cold on both views and at ss_hot on the schematic, and is 2.49% at ss_hot extracted. The core bench below finds the largest steps at the carries from codes 1 and 3, not at the first step.

The core alone, with 4 fF on each node for a buffer input, is held by row core_step of signoff/core.toml (benches/core_step.py, the first step and every carry, at most 2.5%). ``signoff sim signoff/core.toml step`` (extracted, 44 to 67 CPU-s a corner) gives a largest step of 2.25% at tt (from code 3), 2.52% at ss_cold (from code 3), 2.46% at ss_hot, 2.03% at ff_cold and 1.99% at ff_hot, so the row misses at ss_cold. The step across the major carry (31 to 32) is the smallest, 1.0 to 1.2%, because the small bits carry more plate wiring for each unit than bit 5 does.

On the reworked layout (commit 8d7c47b, keepers 7/3.5 um) the same bench gives a largest step of 2.40% at ss_cold (2.40% from code 0, 2.40% from code 1, 2.38% from code 3, 46 CPU-s) and 2.35% at ss_hot (from code 1, 43 CPU-s). The first step and the carries from codes 1 and 3 now agree within 0.03 points, so the largest step is set by the size of one unit against the period, not by the carries. At the other corners the largest step is 2.12% at tt (from code 1, 48 CPU-s), 1.91% at ff_cold (from code 1, 64 CPU-s) and 1.91% at ff_hot (from code 3, 55 CPU-s).

The tune bench on the reworked layout (commit 8d7c47b, keepers 7/3.5 um, extracted core with schematic phase buffers) gave the figures below, from ``signoff sim signoff/rebtick.toml tune --corner C --out build/signoff/tune_final_C``. The layout has not changed since that commit. The schematic was not rerun.

.. list-table::
   :header-rows: 1

   * - Corner
     - T(0)
     - T(2)
     - T(61)
     - T(63)
     - Code margin
     - First step
     - Largest step
     - CPU s
   * - tt
     - 394.9 ps
     - 411.8 ps
     - 874.4 ps
     - 888.4 ps
     - 13.4
     - 2.09%
     - 2.14%
     - 325
   * - ss_cold
     - 606.5 ps
     - 636.1 ps
     - 1438.4 ps
     - 1462.6 ps
     - -7.3
     - 2.41%
     - 2.43%
     - 545
   * - ss_hot
     - 626.7 ps
     - 656.1 ps
     - 1476.5 ps
     - 1501.5 ps
     - -8.8
     - 2.29%
     - 2.38%
     - 478
   * - ff_cold
     - 260.4 ps
     - 270.3 ps
     - 540.6 ps
     - 548.8 ps
     - 11.1
     - 1.85%
     - 1.93%
     - 290
   * - ff_hot
     - 286.6 ps
     - 297.1 ps
     - 590.4 ps
     - 599.4 ps
     - 20.4
     - 1.75%
     - 1.92%
     - 237

Against the first layout, T(0) is 5 to 6% shorter at every corner, and the slow corners are 7.3 and 8.8 codes short of the 500 ps target instead of 10.4 and 12.2. Part of that is the lighter keepers, which were changed in the same step. The largest step meets the 2.5% of row tune_step everywhere, but at ss_cold it is 2.43%, above the 2.4% that the plan budgets, with the first step alone at 2.41%. Since the first step and the carries now agree, a smaller step at ss_cold needs either a smaller unit or more fixed load on the node, and the latter costs range. An intermediate layout (commit 870611d, 0.3 um bus lines) gave T(0) of 620.4 ps and a largest step of 2.42% at ss_cold, and 641.1 ps and 2.37% at ss_hot.

Layout failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~~~

- The kit's DRC deck needs 1.30 um2 of MIM per device (MIM.f), and a 1.14 um square is 1.2996 um2. The unit is now a 1.15 um square (cells/gen_tune_bank.py), 1.8% more capacitance. The switch fingers stay at 0.15 um, which the PCell draws with contacts.
- The first floorplan put all eight columns in one row with an 87 um bus and shields 0.3 um from each rail. Its extraction carried 69 to 71 fF on each node, about 28 fF of it the Metal4 sidewall to the shields by Magic's sidewall coefficient. The core is now two halves around a 47 um bus with the shields 0.7 um away.
- With both halves the same way round, the taps of phases 0 to 3 ran next to the phase one behind and those of 4 to 7 did not, so the halves differed by 1.1 fF a node. Turning the lower half by 180 degrees gives every rail the same neighbours.
- Grounded Metal5 strips between the columns, meant to keep one column's plates off the next column's node, added 4.3 to 4.6 fF to every node to save 0.8 fF of coupling (extractions with and without). They were removed, and the end columns have grounded neighbours in their place.
- Running the bottom plates on under the spines moved plate wiring from ground to the node, but gave a 2.6% step at tt at the carry where the plates changed side, and no shorter period (T(0) of the core alone 423.7 ps against 420.9 ps, plain ngspice runs at tt). It was taken out.
- Magic writes every finger as its own transistor (632 against 80 in the schematic), and 8 ns of the loaded core took 45 s against 7 s. layout/merge_fingers.py joins the fingers of each device back into one (same nets and parameters, widths, junctions and finger counts summed) and the unit capacitors of a bit into one instance with m. ``make extract`` writes build/extracted/core_merged.spice, which both configurations give as the core's extracted netlist, and signoff checks that it matches the schematic and keeps Magic's capacitance. Note that the kit's PSP model does not treat four single-finger devices like one four-finger device with the same junctions. A bare ring of cells/ring_core.sp with 60 fF on each node ran 9.5% slower at tt with every device split into its fingers, and the drawn core alone (4 fF a node, tt, code 0) gives 476.7 ps from Magic's netlist against 420.5 ps merged (plain ngspice runs, not a bench). We simulate the merged form, which is how the PCells, the schematic and the kit's own device models describe a multi-finger transistor.
- The planted fault weak_keeper changed only cells/ring_core.sp, which the benches no longer simulate. Its patch now changes the keeper constants in layout/core.py as well, and its build remakes the layout and the extraction.
- On the first layout the extracted bank was not binary. The core step bench at ss_cold (keepers 7/3.5 um) gave 13.6 ps for bit 0 against 15.0 to 15.3 ps a unit for bits 1 to 5, so the carries from codes 1 and 3 were 2.58 and 2.59% against 2.18% for the first step. Bit 0's one unit carries a whole row's spine, via stack and switch wiring, 0.86 fF to ground and other plates against 0.23 fF a unit on bit 5, so it changes less when switched. The extra strip length on bits 0 and 1 (above) brought the per-unit change of every bit within 2% (14.7 to 14.9 ps at ss_cold on commit 8d7c47b), and the largest step to 2.40%. Note that this matches the change per unit, not the wiring itself. The plate wiring a unit is still unequal (table above), and because the trim balances wiring against MIM capacitance, it holds only while the two keep their ratio.
- A Metal5 sheet over the whole column put the node under the fringes of every TopMetal1 strip and under the empty places of the short rows. Cutting it to one bar a row took the bank-plate wiring from 18.1 to 11.4 fF a node, but the core alone at ss_cold (code 0) only went from 623.4 to 622.7 ps. Cutting the sheet made the bits' step per unit smaller, not the period at code 0, because at code 0 that wiring is in series with each plate's small capacitance to ground.
- Narrowing the bus rails and the taps from 0.3 to 0.2 um took 2.1 fF off every node (41.4 to 39.3 fF), and the core alone at ss_cold from 623.4 to 609.6 ps at code 0 (both with the lengthened strips). A 1.2 um bus pitch took off a further 0.5 fF a node for 190 um2 of area and was not kept.
- Most of the remaining vss share is likely the units' own Metal5 bottom plates over the substrate (the PCell encloses each MIM by 0.6 um) and their edges. Cutting the sheet to bars removed a quarter of its area and left the vss share unchanged, which points at the edges. This was not extracted on its own.

Layout fault
~~~~~~~~~~~~

tests/faults/missing_via.patch leaves out the Via1 between bit 0's switch drains and its plate stack. ``signoff run signoff/core.toml --only faults`` caught it by LVS: the layout has 72 nets against 64 in the schematic, with each bank's bit 0 plate and switch drain apart.

The planted fault weak_keeper now draws the keepers at one finger in the layout as well. In ``signoff run signoff/rebtick.toml --only faults`` (extracted) the faulty copy started in 25.97 ns at tt, 29.90 ns at ss_cold, 30.03 ns at ss_hot, 23.72 ns at ff_cold and 24.01 ns at ff_hot, against the 20 ns of row startup (keepers of 8/4 um cut to one finger of 2/1 um). That run was stopped during signoff's own clean run of every spec row, which takes far longer, so signoff did not print a verdict on the fault. The clean core, from ``signoff sim signoff/rebtick.toml startup --samples 0`` (extracted, 139 to 203 CPU-s a corner), starts within 0.87 ns at tt, 2.22 ns at ss_cold, 1.23 ns at ss_hot, 0.53 ns at ff_cold and 0.93 ns at ff_hot. The mismatch row startup_mismatch was not run on the extraction. With the keepers now at 7/3.5 um the patch draws one finger of 1.75/0.875 um in both files. It applies cleanly, but the fault run was not repeated on the reworked layout. The clean reworked core (commit 8d7c47b, extracted) starts within 1.34 ns at tt, 2.31 ns at ss_cold, 2.00 ns at ss_hot, 0.92 ns at ff_cold and 1.14 ns at ff_hot, by ``signoff sim signoff/rebtick.toml startup --corner C --samples 0`` (59 to 93 CPU-s a corner).
