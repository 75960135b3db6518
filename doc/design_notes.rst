Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix. Figures name the run that made them and say whether they come from the schematic or from the drawn core's extraction. Until the section on the drawn core, every figure is from the schematic with estimated wire loads.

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

On the drawn core the balance moved again. Its wiring adds 27 to 28 fF of unswitched load to every node, so with the same 7/3.5 um keepers T(0) is 606.5 ps at ss_cold, 626.7 ps at ss_hot and 260.4 ps at ff_cold (tune bench, extracted core of the reworked layout, see the drawn core's section). The margins are -7.3 and -8.8 codes at the slow corners and 11.1 codes at the top at ff_cold, and the spread grows to 2.41 because the wiring does not scale with the process. The top at ff_cold would now allow weaker keepers, but the largest step at ss_cold is already 2.43%, so the keepers stay at 7/3.5 um. The next lever is less unswitched wiring, which the drawn core's section records as still open.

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


Narrowing every decision to a picosecond
----------------------------------------

The dnl bench now narrows each of the sixteen decisions until a stop on either side of it lies at most 1 ps from the other. It trims on the two short core runs as before, then runs the fixture for 8 ns from a clean slot. That run records the crossings of bp(k) with bp(k+4), the ring state at the last rising edge of ph0, and six probe stops spread over one slot in phase. Each flip-flop should read the sign of its own input difference at the instant it samples, so the probes give the delay from the stop pin to that instant (285 to 300 ps at ss_cold and ss_hot) without a search. From there the bench works in rounds. A round is one transient from the saved state with a stop for every decision still open: at the prediction first, then 8 ps steps from the nearest side seen, then halving, then thirds once a bracket is near 1 ps. Where the two decisions of one crossing still share a bracket, they share the stop. The bench prints each bracket, the widest one (dnl.widest_bracket_ps), the number of stops and its CPU time.

Several things had to change before the brackets could be trusted:

- Each crossing is looked for within half a period of its expected phase (k/8 of a period after the bp0 crossing), so bp6 against bp2, which falls about a period after the ph0 edge that opens its window, is found in every sample. This failure had left 14 of the 60 samples of the last CI run without a figure.
- A stop within about a picosecond of a decision leaves the StrongARM unresolved for more than 450 ps at ss_cold, because the inputs keep pushing against the latch after they cross. The output latch then keeps its last value, and the old bench read that stale value as a decision. The bench now reads oa and ob inside each flip-flop 15 ps before its clock falls, and counts a flip-flop as decided only when they are half the supply apart. The stop is held high for 800 ps, so that few stops are left unresolved. Reading at a tenth of the supply was tried and gave decisions 2 ps away from those read at half the supply in the same sample, because a small difference can still turn over.
- An unresolved stop lies within a few tenths of a picosecond of its decision, so the next two stops straddle it.
- A stop moves the ring by about 1.5 ps on average, by an amount that depends on where it falls in the cycle. Stops placed from a period therefore drifted by up to 14 ps over a round. Every run starts from the same state, so each round now places its stops on the ph0 edges recorded in the longest round so far. That leaves 0.5 to 1 ps of scatter from the kicks that differ between rounds, and a stop's phase is always measured, never assumed.
- With stops 990 ps apart the flip-flops saw only 234 ps of clock low time. The side that had won the last decision had not recharged through its 0.6 um precharge device by the next clock edge (da at 1.017 V against db at 1.207 V, ss_cold sample 2), and the next decision leaned toward the last one. In that sample flip-flop 3 read 1 at 46.7 ps after a stop that left it at 1, and 0 at 52.4 ps after one that left it at 0. oa and ob then started the next evaluation 44 mV apart. The bench now leaves 450 ps between the end of one stop and the next, which gives 485 ps of low time at the flip-flops, and oa and ob then start within 6 mV of each other (da and db still differ by up to 190 mV where an input edge couples in during the clock edge, as it would in use). A wider da/db precharge in saff would let the flip-flop forget within a short low time, for the capture bench too, but it is not changed here.

The CI run had found the two flip-flops that judge one crossing deciding 9 ps apart in ss_cold sample 7 (flip-flop 1 rising against flip-flop 5 falling). A short run of the fixture with that sample's mismatch (schematic, stops stepped 3 ps across the crossing) put 4.7 ps of it in the stop tree, with clk1 arriving 225.1 ps after the stop pin and clk5 220.4 ps after it. The twelve leaves spread from 220.4 to 226.9 ps and the four branches from 171.2 to 174.7 ps, while the same run without mismatch kept every clock within 0.1 ps. Each tree stage takes about 60 ps at ss_cold, so a few millivolts of threshold mismatch in one branch or leaf moves its clock by a picosecond or more. The four branches now drive one net and the twelve leaves drive one clock net together, with unchanged sizes, so their mismatch moves every clock alike. The flip-flops' own offsets remain. In the last runs below, the pairs of sample 2 still decide 3 to 6 ps apart (flip-flop 0 rising between -151.96 and -150.65 ps against flip-flop 4 falling between -148.55 and -147.25 ps), which is well beyond the 1.2 ps that the budget gives a flip-flop and its stop path. The StrongARM at ss_cold samples its moving inputs over a slow evaluation, so a few millivolts of offset become picoseconds. That is open.

The runs of the new bench so far are all schematic, at one corner and one mismatch sample each. Bench A leaves 150 ps between stops (commit d47bbeb, run by signoff sim with two samples at each slow corner). Bench B leaves 450 ps (the current bench, run by hand from the same header with the seed set, one sample at a time beside one other run).

=====  =========  ======  ===============  ====================  =====  =====
Bench  Corner     Sample  Step error, LSB  Widest bracket, ps    Stops  CPU, s
=====  =========  ======  ===============  ====================  =====  =====
A      ss_cold    1       0.168            2.26                  108    698
A      ss_cold    2       0.146            5.72                  92     622
A      ss_hot     1       0.113            2.18                  85     487
A      ss_hot     2       0.179            2.24                  71     415
B      ss_cold    2       0.117            5.00                  186    1247
B      ss_cold    7       0.143            14.33                 200    1299
=====  =========  ======  ===============  ====================  =====  =====

Neither bench yet brings every decision within 1 ps in its ten rounds, so these step errors are bounds up to a few picoseconds high, and the row stays pending. The brackets that stay wide are those whose stops keep landing in the unresolved zone or on one side of it, because the ring's kicks scatter each stop by 0.5 to 1 ps. Each sample also costs 7 to 22 CPU-minutes against the 2.5 that the plan gives it. Most of that is the fixture itself (about 5 CPU-seconds for each nanosecond simulated, nearly all of it in the PSP model evaluation of some 500 devices) multiplied by a stop every 1.3 ns or more. The dnl bench's time-out is set to 70 minutes, three times the slowest run.

Divider speed at 0.85 of the code-0 period
------------------------------------------

The trim search counts cnt_clk, so the dividers must count at every period the ring can run, with margin. The first dividers were a TSPC toggle for c0 and a second TSPC stage for c1 with D = c1 xor c0. At ss_cold with a 460 ps clock (0.85 of the 540.7 ps code-0 period) c1 stalled. A plain ngspice run of the divider alone (schematic, phase buffers and flip-flop loads, made while sizing) showed why: c0b crossed mid-rail 1.9 to 2.4 LSB after bp0, c0 3.4 to 4.0 LSB, the xor output 5.2 to 5.7 LSB and the first stage of flop 1 7.0 to 7.9 LSB, which is the whole 8 LSB period. An inverter, a two-high xor and a stacked first stage all sat in the one path that had to settle within a period.

The two flops now form a twisted ring (c0 takes c1b, c1 takes c0), so (c1, c0) runs 00, 01, 11, 10 and L is Gray coded. The only gate between the flops is the c0 inverter. c1 still falls when L goes from 3 to 0 and rises from 1 to 2, so A and B are clocked as before, and the decoder turns the Gray pair back into L. Only one of c0 and c1 moves in a period, so a capture that catches a pair as it moves reads either the old or the new count, never a third one. Widening the stage 3 pull-up to 3.5 um was tried first and made things worse (c1 stalled every other period), since it loads stage 2.

The divider bench (benches/blocks/div_counter_check.py) measures the corner's own code-0 period on the loaded core and then clocks the dividers through 1 kohm, a kit inverter and the real phase buffer at 0.85 of it, with wires, both phase flip-flops, the four count flip-flops and the counter's clock buffer as loads. Row divider_speed counts the periods in which (c1, c0) fails to step by one. The copy c4/c5 is checked in the same periods and printed as copy_errors, which no row holds, because the copy only has to keep its margins at the ring's own period (see the capture bench below).

.. list-table:: Divider bench, signoff sim divider, schematic
   :header-rows: 1

   * - Corner
     - Code-0 period
     - Clock (0.85)
     - count_errors
     - copy_errors
     - c0/c1 crossing after bp0
     - Divider power
     - CPU
   * - ss_cold
     - 540.75 ps
     - 459.6 ps
     - 0
     - 11
     - 3.95 LSB of the clock
     - 163 uW
     - 37 s
   * - ss_hot
     - 560.59 ps
     - 476.5 ps
     - 0
     - 4
     - 3.22 LSB
     - 155 uW
     - 42 s
   * - ff_cold
     - 246.19 ps
     - 209.3 ps
     - 0
     - 0
     - 3.16 LSB
     - 567 uW
     - 26 s

At the ss corners and 0.85 of T(0) the latches do not always move c4/c5 within the shorter bp4 high phase, so c4/c5 lag a period there. The runs above load c1b with the counter's clock buffer as it is now (see below). The bench does not find the fastest clock at which the count fails, so the margin below 0.85 is not known.

Retime latches and the decode slots
-----------------------------------

The decoder now reads c0/c1 in slots 4 to 7 and the retimed c4/c5 in slots 0 to 3, where c4/c5 still hold the previous period's L, so it adds one to them modulo 4. c0/c1 must therefore cross after slot 0 starts and before slot 4 starts, and c4/c5 after slot 4 starts and before the next slot 0, each with 0.75 LSB to spare. The latches that make c4 and c5 are open while bp4 is high. They used to take c0 and c1, the late side of each pair, which was still moving when bp4 rose at ss. They now take c0b and c1b, which cross about 2 LSB after bp0 at ss, so a latch never opens on a moving input.

With one inverter after the latch, c4 crossed only 0.83 to 0.92 LSB after slot 4 at ff_cold with a 500 ps clock, which leaves a few picoseconds over the 0.75 LSB. Both c4 and c4b now come from inverters after the latch node, which moved the crossing to 1.15 to 1.20 LSB at ff_cold and to 6.6 to 6.9 LSB after bp0 (1.1 LSB before the next slot 0) at ss_cold with a 540 ps clock. These are plain ngspice runs of the divider alone made while sizing (schematic). The capture bench measures the margins in the macro.

Placing stops 0.1 LSB from a switch
-----------------------------------

The boundary stops sit 0.1 LSB (about 6 ps) either side of each decode switch, so each must be placed to a picosecond or two. Two things made the first placement miss. The phase flip-flops decide a fixed time after the stop edge, which the bench finds from the 16-step sweep: each capture's fine code puts its decision between two measured slot starts, and the stops sit on a vernier so the intersection is about a sixteenth of an LSB wide. The harder part is that every stop kicks the ring. Two runs of the macro without its counter, one with three stops and one with none, put the next bp0 crossing 2.2 ps apart and later ones 0.5 to 1.5 ps apart (plain ngspice, tt, schematic). A before-run placed on the sweep run's crossings, whose stops came at other times, had its first stop decode on the wrong side.

The bench now runs the macro without its counter under the before-run's stops, places the before-run on the crossings that run measured, and places the after-run on the before-run's own crossings. The counter loads only c1 and the capture clock, so it does not move the ring, and the counter-free run costs about a quarter as much. The bench prints the offset of every boundary stop from its switch and the number that decoded on the wrong side.

CPU of the capture bench
------------------------

The kit-cell counter is most of the cost of a macro transient. A 2 ns run of the macro at tt took 39.4 CPU-seconds with the counter and 11.2 without it. A coarser time step (25 ps against 10 ps) changed nothing, since the ring's edges set the step. reltol of 1e-3 in place of 1e-4 ran in 22 s but moved the ring's crossings by 10 ps in 3 ns (0.3% on the period), so it was not taken. These are plain ngspice runs (schematic). The bench now trims, runs the 16-step sweep on the macro, runs the macro once without its counter to time the switches, and runs the two boundary runs, with the carry seven periods in, stops 1.3 periods apart and only the nodes it reads saved. That still takes 11 to 17 CPU-minutes a corner (table below), against the 14 to 22 of the first bench and the 6 that the plan budgets. The three macro runs add up to about 30 ns of the whole circuit, and at 20 to 30 CPU-seconds a nanosecond the counter's cells set the cost. The bench's time-out is 60 minutes.

The decks of ff_cold from the CI run of commit 28d3701, rerun by hand with ngspice's rusage (four at once), took 350 CPU-seconds for the sweep (16.3 ns of the whole macro), 198 and 197 for the before and after runs (9.0 ns each) and 99 for the placement run (16.8 ns of the macro without its counter), so the macro with its counter costs about 22 CPU-seconds a nanosecond, and the six trim runs of the core add about 40. The CI run counted 547 to 844 CPU-seconds a corner against the plan's 360. Each macro run spends its first nanoseconds on the warm-up stop and on reaching the carry that its stops need. The before and after runs each need A's major carry, which a run passes once, so they stay two runs. A sweep of eight steps rather than sixteen would save about a third of the sweep, but it would halve the resolution of the transfer curve behind capture_error. Neither is done.

Clocking A from the early side of c1
------------------------------------

A's margin at the p = 16 switch is the time from A's last change to the instant at which its capture registers sample, which is the capture clock edge less the kit's setup time. The bench takes the setup from the kit's Liberty for sg13g2_dfrbpq_1 at the smallest slews, the larger of rise and fall (191 ps from the slow library at 1.08 V and 125 C, 112 ps typical, 76 ps fast), so at ss_cold it is a bound rather than an estimate. With a_clk made from c1 through inv_1 and buf_4, the capture bench (schematic, ss_cold, run before this change) gave A a margin of -0.15 LSB: A settled 2.7 LSB before the sampling instant, against 2.8 LSB of setup. a_clk now comes from c1b, the early side of the pair, through the buf_4 alone, and b_clk from a_clk through inv_2, which removes the c1 inverter and inv_1 from both clocks. c1b carries 3.5 fF more and c1 2.7 fF less.

Kick-back on the divider pairs
------------------------------

The same ss_cold run gave c4 and c5 margins of 0.47 and 0.27 LSB and c0/c1 edges 0.34 LSB from an open latch, while a run of the macro without its counter and with no stops (plain ngspice, schematic, ss_cold) put c0/c1 at 2.52 to 2.68 LSB after slot 0 and c4/c5 at 6.80 to 6.86 LSB. The difference was kick-back: a flip-flop deciding on a pair pulls it through zero for a few tens of picoseconds, and the bench counted each dip as a crossing. Such a dip cannot mislead the flip-flop that makes it, because that flip-flop has already decided, and no other stop can arrive during it. The bench now counts a crossing only when the pair lies on opposite sides one LSB before and after it.

Power figure
------------

Each stop costs the stop tree, twelve StrongARM flip-flops and eighteen kit capture registers, so the average supply power of a capture run grows with the stop rate. With stops every 1.3 periods the whole macro drew 8.05 mW at tt (capture bench, signoff sim, schematic), against 7.14 mW for the first circuit, whose stops came every 1.5 to 2 periods. The bench now prints power_mw from four whole ring periods that no stop touches, after start-up, and the average with its stops as power_with_stops_mw. At tt these are 5.42 mW and 8.05 mW. The row power reads power_mw, so it judges the macro with its ring, dividers and counter running and no capture in progress.

Wrap pin
--------

wrap is A's bit 8 through a kit buf_2, a pin of coarse_counter and of the macro. The microcontroller counts its falls as the extension E of the 14-bit timestamp. A capture whose bit 13 is set while the pin already reads 0 was taken before the last fall and belongs to E - 1. The rule holds when the capture and the pin are read between 4 ns and 512 ns after the stop, and rebtick.measure.extend_timestamp refuses a read outside those bounds. The capture bench applies the rule to its two stops 0.1 LSB either side of the major carry, reading the pin and counting its falls 4 ns after each stop, and prints the step between the two extended timestamps (wrap_step_lsb, 1 at tt) and the time from the carry period's start to the pin's fall (wrap_fall_ns).

Capture bench at every corner
-----------------------------

The table gives the margin of each decode source at its switch slots, the captures that decoded to no valid code (Bubbles, which include captures with an output still between the rails when read), the boundary pairs whose code fell or did not decode (Reversals), the boundary stops that decoded on the wrong side of their switch, and the CPU of the run. Every figure comes from signoff sim of the capture bench at one corner (schematic), with the bench as it was before margins started at the second rise of c1.

.. list-table:: Capture bench, signoff sim capture, schematic (margins in LSB)
   :header-rows: 1

   * - Corner
     - c0
     - c1
     - c4
     - c5
     - A
     - B
     - Bubbles
     - Reversals
     - Stops off side
     - CPU
   * - tt
     - 1.48
     - 1.63
     - 1.74
     - 1.71
     - 6.18
     - 6.05
     - 0
     - 0
     - 4
     - 14.5 min
   * - ss_cold
     - 0.91
     - 0.62
     - 0.50
     - -1.38
     - 1.34
     - -0.63
     - 0
     - 0
     - 4
     - 12.6 min
   * - ss_hot
     - 1.28
     - 1.01
     - 1.05
     - 0.79
     - 2.00
     - 1.50
     - 2
     - 2
     - 5
     - 11.1 min
   * - ff_cold
     - 0.97
     - 1.11
     - 1.15
     - 1.13
     - 5.18
     - 5.43
     - 0
     - 0
     - 0
     - 16.7 min
   * - ff_hot
     - 0.98
     - 1.15
     - 1.21
     - 1.18
     - 5.49
     - 5.64
     - 0
     - 0
     - 0
     - 15.3 min

At tt every source keeps at least 1.48 LSB, and at ff_cold and ff_hot at least 0.97 LSB, with no bubble or reversal. At tt four slot 4 stops decoded on the wrong side of their switch, within 0.12 LSB of it. At ss_hot the least margin is c5's 0.79 LSB, A keeps 2.00 LSB and B 1.50 LSB, but two stops placed just after the slot 4 switch left q4 at 0.80 V and q0 at 0.89 V when read 60 ps after the next stop, about 0.7 ns later, and they count as bubbles and reversals. At ss_cold the bench reports c5 at -1.38 LSB, B at -0.63 LSB, c1 at 0.62 LSB and c4 at 0.50 LSB, so row source_margin is missed there, although every capture at ss_cold decoded to the expected code. The after-run's deck was rerun by hand (ngspice, schematic, ss_cold) and measured with the bench's own functions. The -1.38 and -0.63 come from start-up: the latches' first copy (c5 at 1.68 ns, 1.38 LSB into slot 0) and B's first load from its preset 300 (12.8 LSB after its period starts). The bench now measures margins only from the second rise of c1 after start-up. Measured that way the same run gives c0 0.95, c1 0.90, c4 0.56, c5 0.06, A 1.34 and B 0.56 LSB, so the miss at ss_cold is real. c4 and c5 cross anywhere from 6.7 to 7.95 LSB after slot 0 in that run, against 6.80 to 6.86 LSB in a run of the macro without its counter and with no stops, and the latest c5 crossing came 0.55 ns after a stop. With stops 1.3 periods apart, each stop's kick-back on the pairs and on bp4 moves the retimed copies by up to a LSB at ss_cold. B's single-bit loads settle 11.6 to 12.0 LSB after their period starts, which against the slow library's 191 ps of setup leaves 0.56 LSB. The other corners were measured from 1.2 ns, before this change, which can only have lowered their figures. In the rerun c1 crosses at most 3.18 LSB after slot 0 once started, inside the 3.25 LSB beyond which the count stages would move one phase earlier. The 0.62 LSB that the bench printed for c1 came from the sweep or before-run, which were not rerun, so whether c1 ever crosses later than 3.25 LSB at ss_cold is not settled.

The placement of the slot 4 stops is off at both ss corners: the spread run narrowed that switch's decision time only from one side, so four or five before-stops landed after their switch. The sides at the slot 0 switches and at the A/B halves straddle as they should.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once, outside CI, at the crossings that the specification's supply and temperature ranges allow beyond the locked corners: ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, ss with capacitors at bcs (1.08 V, 85 C), ff with capacitors at wcs (1.32 V, -40 C), and sf and fs at 1.08 V at both temperatures. benches/crossed.toml holds those corners. The core runs were made on the extraction of the first layout with 7/3.5 um keepers (commit 3da12a6), before the bank's small bits were balanced, and the divider runs on the same core with the divider bench of commit 5b90b16 (``signoff sim benches/crossed.toml BENCH --corner C``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - T(0), T(63)
     - Code margin
     - Largest step
     - Slowest start
   * - ss, 1.32 V, -40 C
     - 390.3, 942.2 ps
     - 12.7
     - 2.52 %
     - 0.89 ns
   * - ff, 1.08 V, 85 C
     - 402.3, 865.2 ps
     - 13.4
     - 2.12 %
     - 1.38 ns
   * - ss, bcs capacitors, 1.08 V, 85 C
     - 638.8, 1403.4 ps
     - -12.1
     - 2.24 %
     - 1.94 ns
   * - ff, wcs capacitors, 1.32 V, -40 C
     - 267.0, 630.8 ps
     - 22.8
     - 2.41 %
     - 1.02 ns

The dividers counted without error at 0.85 of the code-0 period at sf and fs, 1.08 V, -40 and 85 C (divider bench, 0 count errors and 0 copy errors at all four, 34 CPU-s each). The capture bench cannot run at sf and fs, because it reads the counter flip-flops' setup and hold from the kit's Liberty, which has slow, typical and fast libraries only (it stops with 'no Liberty for process sf'). The flip-flops were instead run at sf and fs in the dnl bench without mismatch (``signoff sim benches/crossed.toml dnl --corner C``, reworked core, 232 to 247 CPU-s each). Every decision was found and bracketed, and the step-error bounds were 0.251 LSB at sf, -40 C (a 10 ps bracket), 0.085 at sf, 85 C, 0.087 at fs, -40 C and 0.094 at fs, 85 C. The first is a loose bound from four rounds, not a measured miss, and no row holds a sample without mismatch. Once the StrongARM's tail was precharged and the dnl bench fired its stops from the ring (commit ee475fa, extracted core), the same four runs closed every bracket within 0.94 ps and gave 0.042 LSB at sf, -40 C, 0.055 at sf, 85 C, 0.036 at fs, -40 C and 0.049 at fs, 85 C, at 182 to 220 CPU-s each. The divider runs were not repeated, since the change to the flip-flop adds only a small gate on the clock of each one.

One case failed. At ss with the supply at 1.32 V the largest step was 2.52%, over the 2.5% of tune_step, at the carries from codes 1 and 3: the high supply makes the ring's own capacitance the smallest share of the node, and bit 0 then carried too much plate wiring for its one unit. The cause is the same as the 2.54% that the first layout gave at ss_cold, and the balanced small bits of the reworked layout mend both: on the reworked core the step bench gives 2.32% at this crossing, from code 1 (``signoff sim signoff/core.toml step --corner ss_cold --at vdd=1.32``, extracted, 62 CPU-s), and the tune bench gives a largest step of 2.34% with 14.3 codes of margin (``signoff sim benches/crossed.toml tune --corner ss_high_supply_cold``, 331 CPU-s). The case is kept as row core_step_high_supply of the core's own configuration, the same bench at ss_cold with the supply at 1.32 V.

The drawn core in the CI run
----------------------------

The clean-clone run of ``.ci/run`` on commit 206c321 (3,699 s on 8 cores) was the first to run every bench on the drawn core's extraction. Three things in it changed what the schematic runs had shown, and one bench failure came first.

- The dnl bench now runs four narrowing rounds, because ten rounds cost about 20 CPU-minutes a sample and 60 samples would not fit CI's time. Every sample printed a figure, at 3.6 to 6.8 CPU-minutes each. The widest bracket reached 64 ps in ss_cold sample 17, where a decision was found far from its prediction and four rounds could not close it, and that sample's bound of 0.91 LSB is the row's worst. Three samples are above 0.25 LSB and 20 of the 60 are at or under 0.15 LSB. The bound is loose, so step_error stays pending as not judged.
- The dnl bench's first run on the extraction stopped before any stop: its saved ring state named the bank plates as in the schematic (xbank0.plate0), while the flat extraction calls them xbank0_plate0, and ngspice refused the unknown vector. The bench now saves the extraction's names.
- At ss_cold and ss_hot the extracted ring is slower than the target at code 0 (606 and 627 ps), so the capture bench runs there with an LSB of 76 to 78 ps. The source margins then reach at least 1.03 LSB at ss_cold and 1.32 LSB at ss_hot, where the schematic had given 0.06 LSB for c5 at ss_cold with a 500 ps ring. This comes from the longer LSB and is no fix, so the retime latches must be checked again once the ring reaches 500 ps at ss. The boundary stops left no capture between the rails at any corner.
- At ss_cold seven of the capture bench's stops meant to fall 0.1 LSB before a switch landed after it, so those switches, the wrap among them, were not tested there (wrap step 0 against 1 at the other corners). The before-run's own sampling delay did not fit its captures. The count stands as the project's row boundary_placement, which is pending.

Memory in the flip-flop's tail
------------------------------

The StrongARM's tail node floated between decisions and charged only through the input pair in subthreshold. A plain ngspice run of the dnl fixture (ss_cold, the ring state of mismatch sample 1, extracted core, stops 3 periods apart, 2 ns records) put the tail at 0.91 V after a long idle (the operating point), at 0.46 V 450 ps after the clock of a decision fell and at 0.59 V 3 ns after it. The evaluation then starts from a different tail voltage depending on the time since the last stop, and the sampling instant moved with it. The first stop of a run, 3 ps before the decision of flip-flop 3, read as after it, and a second stop at the same phase in the same run read as before it. In use this is an error of several picoseconds on an echo that follows another within a few nanoseconds, and in the dnl bench it made the first stop of every round disagree with the rest.

The tail is now precharged to vdd by a 1 um pmos on the clock, like oa, ob, da and db. With it (0.5 um in the same run) the tail was back at 0.98 V 224 ps after the clock fell, and the first and second stops at one phase gave the same regeneration waveforms to the millivolt. Every decision moved about 18 ps earlier against the stop, because the tail now discharges from vdd, and that moves all sixteen alike.

The flip-flop's block bench (``python3 benches/blocks/saff_check.py --corner ss_hot``, schematic) then found two more things. Its coarse run put one stop within a fraction of a picosecond of the flip, where the decision was still unresolved when the 450 ps clock fell: q and qb were 0.95 V apart at the 400 ps read and ended 0.94 V apart the other way before the next clock. The bench had allowed an unresolved read only between the clean decisions on either side of the flip, and it now allows a read that turns over there too, and fails it anywhere else. The bench also shows a longer memory of the previous decision than before. The flip moved by 3.0 to 3.2 ps with the flip-flop's previous state (hysteresis), against 1.2 to 1.4 ps with the floating tail (same bench on commit 12f5a1c), and precharge devices twice as wide on da and db (1.2 um) brought it only to 2.7 to 2.8 ps. At tt the same bench passed as before, with clean outputs 110 ps after the clock and 0.1 ps of hysteresis. The memory at ss_hot is not in the tail or in da and db, and it is open. Across the stops of one dnl round it shows as part of the spread between the two flip-flops that judge one crossing.

Stops fired by the ring
-----------------------

Every stop kicks the ring while its flip-flops evaluate. Two plain ngspice runs of one dnl round deck (ss_cold sample 1, extracted core), one with its eight stops and one without, put the ph0 edges 0.5 ps earlier every period while a stop was high, 8.4 ps earlier after 11 ns. The dnl bench placed each round's stops on the ph0 edges of the round before, whose stops had kicked differently, and its first round landed up to 23 ps from the wanted phases (the CI run of commit 206c321 had brackets of up to 64 ps for this reason).

benches/ring_stops.py now fires each stop from the ring itself. A controlled source copies a ring node, which loads the ring with nothing, an ideal line delays it, and a gate passes the one delayed edge that makes the stop. A pulse from a timed source then holds the stop high. Each stop is fired from the latest rising edge of any of the eight phases at least 15 ps before it, so the ring can drift little between edge and stop. In a check on the dnl fixture (ss_cold sample 1) the fired edge landed within 0.03 ps of the wanted phase, and the stop pin crossed mid-rail 0.75 to 0.81 ps later. The phase edges sit up to 0.9 ps off the places that the settling run measured for them once stops are running, so each round fires early by what the earlier rounds measured for the edge that fires it. Firing from the ph0 edge a period before the stop was tried first and missed by up to 1.1 ps, because a running stop changes the period by 0.14%. With 100 ps lines ngspice set a breakpoint at every kink of the delayed wave and ran 27% slower than with a PWL stop, and with the lines' breakpoint tolerances (rel and abs) at 100 it ran no slower.

The same kicks moved the crossings of bp(k) with bp(k+4) by 1.4 to 2.4 ps against ph0 in the periods of the settling run that still had probe stops. The settling run now puts its probes first and reads the crossings over five periods that no stop disturbs. Measuring each stop against the crossing that it judges, in its own run, was also tried. It hides the kicks of earlier stops, but also the kick of the stop itself on the crossing that it samples, which is there in use, and it spread one stop's phase by up to 3 ps from one decision to the next, so it was dropped.

Narrowing by the flip-flops' lean
---------------------------------

A flip-flop left between the rails is no decision. With the stop held for 800 ps, stops within about half a picosecond of some decisions stayed between the rails at ss_cold, up to 1.1 ps wide for flip-flop 6 falling in sample 1, so no bracket could close to 1 ps there. Held for 2 ns, every stop across that decision resolved, and each ended on the side to which its oa and ob had leaned at 600 to 785 ps. The bench now holds the stop for 650 ps and reads a flip-flop whose oa and ob are at least 40 mV apart, and half as far again apart as 200 ps before, as decided on that side. Within about 0.2 ps of a decision the flip-flop still reads as unresolved.

How far a flip-flop leans 200 ps after its clock edge grows almost linearly with the stop's distance from the decision. Over the four samples below it was -24 mV at the decision and 32 mV more for each picosecond out to 12 ps, but the lean at a decision spread from about -100 to +45 mV from one flip-flop to the next, because the inputs keep pushing after they cross. So the bench uses the lean only to step toward a decision. The first round puts one stop at each predicted decision. A decision seen from one side gets one stop 1.1 times as far as its lean puts it, plus 1 ps. A bracket wider than 2.55 ps whose ends lean either way gets one stop where a straight line between the two leans passes through -24 mV, and a bracket of at most 2.55 ps is split in two or three, which leaves at most 0.95 ps whatever the lean says. The bench runs up to eight rounds.

Two samples at ss_cold (``signoff sim signoff/rebtick.toml dnl --corner ss_cold --samples 2`` on commit ee475fa, extracted core, four simulations sharing the machine) closed every one of the sixteen brackets within 0.87 ps, after 63 and 79 stops in five and eight rounds. Their step errors were 0.064 and 0.080 LSB, and they took 194 and 257 CPU-seconds, against the 150 that the plan gives a sample. Two samples at ss_hot with the search one step earlier (commit 076648d) closed within 0.95 ps after 64 and 71 stops (0.055 and 0.093 LSB, 211 and 219 CPU-seconds). Most of the cost is the stops themselves: each takes about 1.2 ns of the fixture at some 2.7 CPU-seconds a nanosecond, and a decision needs three to five of them, because the lean places it only to within a picosecond or two.

The two flip-flops that judge one crossing still decide 0.5 to 5.3 ps apart in those samples (flip-flop 0 rising at -170.7 ps against flip-flop 4 falling at -165.4 ps in sample 2), which is the flip-flops' own offset and beyond the 1.2 ps that the plan gives a flip-flop and its stop path. The later decision of each pair sets the code step, so the step error stays small.

The dnl fixture now carries the four counter flip-flops as their clock loads (the gates of one saff on its clock), because they judge nothing there.

Boundary stops fired by the ring
--------------------------------

The capture bench placed its boundary stops by time, on the slot starts of an earlier run, and every stop kicks the ring, so at ss_cold seven of them landed on the wrong side of their switch (CI run of commit 206c321). With the precharged tail the same bench did worse there: two stops on the wrong side, a boundary pair that stepped down and one capture with a bubble, one stop having landed 0.008 LSB from its switch (``signoff sim signoff/rebtick.toml capture --corner ss_cold`` on commit 6ee55d5, extracted core).

The placement run (the macro without its counter) and both boundary runs now fire their stops from ph0 inside the macro through benches/ring_stops.py, each at a phase of the period it falls in. The placement run spreads ten stops across each switch slot's decision, reaching 0.2 LSB beyond the decision time that the 16-step sweep gives, because the sweep's common time misses a switch slot's own by up to 0.1 LSB and a stop within about 5 ps of a switch is left undecided at ss. It gives each switch slot its delay from stop to decision, and the slot start's phase against ph0 at every count L, which the dividers' loads on bp0 and bp4 move by a few picoseconds. Each boundary stop then goes 0.1 LSB before or after its switch at that phase. The gates and holds of the fired stops are functions of time rather than PWL sources, since every PWL corner is a breakpoint that costs the whole macro extra time steps.

The bench placed every boundary stop 0.092 to 0.110 LSB from its switch and none on the wrong side at tt, ss_cold and ff_cold on commit 43656ee and at ss_hot on commit f58825b, which fires from ph0 through the same lines with shorter delays (``signoff sim signoff/rebtick.toml capture --corner C``, extracted core, runs made while other simulations shared the machine, 584 to 963 CPU-seconds a corner). Bubbles, reversals and their boundary counts were 0, the source margins at least 0.94 LSB (c0 at ff_cold), and the wrap step 1 LSB at every corner run. Two effects still limit the placement to a few picoseconds. The placement runs of commits 64bd0cd, 8453cfb and b828ec5 at ss_cold, sorted by the state that the previous capture left on q0, put the slot 0 switch at 304.1 to 306.1 ps after the stop with q0 at 0 and at 309.9 to 310.5 ps with q0 at 1, which is the flip-flop memory that the block bench shows at ss_hot, inferred here from the runs rather than simulated on its own. And at ss a stop within about 2 to 6 ps of a switch can leave ff0 or ff4 unresolved when its clock falls, so the placement run leaves out captures in which the two disagree. The boundary stops at 0.1 LSB (7.6 ps at ss_cold) clear both.

Offset and memory of the phase flip-flop at ss
----------------------------------------------

The two flip-flops that judge one crossing decided 2.43 ps apart, one sigma, over the 240 pairs at ss_cold and 2.27 ps over those at ss_hot in the CI run of commit f58825b (bracket centres of flip-flop k rising against flip-flop k+4 falling, largest 6.5 ps). That is about 1.7 ps a flip-flop, against the 1.2 ps that the plan gives a flip-flop and its stop path together. Short runs traced where it comes from. They were plain ngspice runs of a two-flip-flop deck written by a script kept outside the project (schematic, ss_cold unless said): the stop tree with the clock load of twelve flip-flops, two phase buffers driven by 70 ps ramps in opposite directions and loaded like bp(k), and two saffs with their inputs swapped, as one pair of the capture bank. The crossing of the two buffer outputs was moved against the stop by bisection to 0.02 ps until the chosen flip-flop's q turned over.

- Without mismatch the pair decided 0.14 ps apart, 77 ps after the clock crossed mid-rail. The flip-flop still weighs its inputs that long after its clock edge at ss_cold, while they swing from rail to rail.
- A 5 mV gate offset on one device at a time moved the flip by 0.12 ps/mV on the input device whose input is falling, 0.10 to 0.11 ps/mV on either nmos of the latch, and 0.01 ps/mV or less on the rising input, the pmos of the latch and the set and reset inverters. With the kit's threshold mismatch for each device's area that is 1.34 ps one sigma a flip-flop from thresholds alone. The rest of the 1.7 ps is the kit's mobility, width and length mismatch, which was not run one device at a time.
- The figure follows from a time offset of about sigma_V (gm/I) W / 4, with W the 80 ps over which the flip-flop integrates its input current at ss_cold: the falling input's device carries nearly all the current for most of that window, and an offset in the latch is weighed against the integral of the inputs' difference. Sizing does not move W. Input pair twice as wide: 1.33 ps. Latch nmos twice as wide: 1.22 ps. Phase buffer output stage twice as wide (steeper inputs): 1.21 ps. Every device of the StrongARM twice as wide, with the wider buffer: 1.12 ps. Without the always-on device between da and db: 0.91 ps, but q then moved by 15.8 ps with the state it started from (q set by an initial condition, one stop), the hung outputs that the device is there to prevent. A second nmos that shorts da to db four inverter delays after the clock, to end the integration early: 1.10 ps. None reaches 1.2 ps for the flip-flop and the stop tree together, and each costs clock load or buffer power. An aperture set by a sampling switch rather than by the integration would, but at 1.08 V and -40 C a transmission gate at mid-rail is barely on. The same deck was then run with the kit's mismatch sections (mos_ss_mismatch at ss_cold, seeds 1 to 20, the stop held 2 ns so that every read is resolved), which also draw mobility, width and length. The two flip-flops of the pair decided 2.25 ps apart one sigma as drawn (2.43 ps in the CI run's 240 pairs), 2.11 ps with every StrongARM device and the buffer's output stage twice as wide, 1.91 ps with the early da/db short, and 2.03 ps with both. With 20 samples each figure is uncertain by about 16%, so none of the three is a measured improvement. The offset stays over its budget and is recorded in the design review. The step error, which the budget serves, is met (0.170 LSB at worst over the 60 samples).

The memory that the block bench and the capture bench's placement runs show is the output latch, not the decision. In the same deck with two stops, the first decided far from any crossing one way or the other and the second swept across the crossing, the flip moved by 8.7 ps at ss_cold and 4.2 ps at ss_hot with the first decision, when the stop was held high for 650 ps and q was read at its end. Taking the output stage away (q read from the set and reset inverters, which precharge every cycle) left 0.00 ps, and with the output stage in place the shift fell with the time the stop stays high: at ss_cold 2.4 ps at 800 ps, 1.1 ps at 900 ps, 0.4 ps at 1 ns and -0.6 ps from 1.5 ns on; at ss_hot 0.1 ps at 800 ps and -0.3 ps from 1 ns on. Near a crossing the latch regenerates slowly at ss_cold, because with 1.08 V its nmos and pmos are both near threshold at the metastable point, and a clock that falls first leaves q with its old value. Smaller output drivers (0.6 um), buffering the pull-ups through one more inverter, three inverters before the output stage, and wider latch pmos all kept 9 to 50 ps at 650 ps, so the cure is time rather than the output stage: the stop must stay high for at least 1 ns, which the datasheet is to state. The decision's own memory is then 0.6 ps or less, and of the opposite sign. The dnl bench reads oa and ob inside each flip-flop rather than q, so its brackets are those of a stop held until the flip-flop resolves. The capture bench holds its stops for 450 ps, less than that minimum, and its boundary stops 0.1 LSB from each switch still decode on the expected side.

CPU of the dnl bench
--------------------

The CI run of commit f58825b spent 96.7 ns of the dnl fixture on a sample on average (87 to 132 ns, the settling run and the rounds), at 2.7 CPU-seconds a nanosecond with eight runs sharing the machine, against 2.5 CPU-minutes a sample in the plan. One round deck of ss_cold sample 1 (8.2 ns), rerun alone by hand with ngspice's rusage, spent 20.0 of its 21.8 analysis seconds loading the matrix, which is evaluating the transistors: the flip-flops are 224 of the fixture's 416. It took 1,455 time points, 26% of them rejected.

What changed in the bench:

- The precharge between stops is 350 ps rather than 450. In the two-flip-flop deck above, with the stop held 1.5 ns, the previous decision moved the next by 1.8 ps after 250 ps of precharge, 0.0 ps after 300, -0.4 ps after 350 and -0.55 ps after 450 at ss_cold, and by 2.9, 0.5, -0.1 and -0.35 ps at ss_hot.
- The first stop of a round comes 0.35 ns after the saved state rather than 0.6 ns.
- The settling run holds its six probes for 300 ps, spaces them by that, and reads the crossings over five periods from two periods after the last probe, 8.7 to 9.1 ns in all rather than 11.5. A rerun of its deck (ss_cold sample 1) put every ring period from the second on within 0.2 ps of the settled 608.8 ps.
- A decision whose bracket is closed on the far side only by a stop of the neighbouring crossing, which leans all the way to a rail, was cut where a straight line between the two leans passes -24 mV, tens of picoseconds from the decision. Such a decision is now stepped to from its near end, as one seen from one side; the leans are used as a line only when both are within 450 mV.
- Stops that look for a decision (seen from one side, or bracketed only wider than 8 ps) go a picosecond beyond where the lean puts it, so two of them within 0.5 ps share one stop.
- A stop that lands unresolved where one already has moves the next pair 0.05 ps further out each time, up to what still closes the bracket, and the bench runs up to ten rounds rather than eight. The 1.11 ps bracket of the CI run (ss_cold sample 14, flip-flop 7 rising) came from three stops in a row that landed unresolved between its ends.

Tried and not kept:

- Holding the stops that only look for a decision for 300 ps rather than 650 (a version of the bench that was not committed). At ss_hot the first round then left flip-flops unresolved up to 5 ps from their decisions, and the fixture time rose: 89 and 89 ns at ss_cold samples 1 and 2, and 82 and 103 ns at ss_hot samples 280001 and 280002 (``signoff sim signoff/rebtick.toml dnl --corner C --samples 2``, with ``--seed 28`` at ss_hot), against 79, 74, 72 and 88 ns for the same samples with every stop held 650 ps.
- Every stop held 550 ps (commit eb2c485 with HOLD changed, not committed; the four samples below): 83, 87, 74 and 78 ns against 87, 74, 76 and 75 ns, because more stops landed unresolved.
- Integration settings, on the round deck above, alone: trapezoidal integration took 13.5 CPU-seconds against 23.1 for gear, reltol 3e-4 15.8 s, trtol 3 27.7 s, a 20 ps step 20.8 s and a 5 ps largest step 19.4 s. Each moved the ring by 2 to 20 ps over the 8 ns against the run as set, and the stop phases against ph0 by up to 0.9 ps, trtol 3 among them, which is the more accurate setting. The bench keeps gear and reltol 1e-4, as every bench does for the kit's MOS models. Its brackets are those of the simulated circuit, whose phases differ between integration settings by up to about a picosecond.

With the changes (commit eb2c485, extracted core, by hand from the CI run's headers and netlists with the seed set, four runs sharing the machine):

============  ===============  ==========  =====  =========  =====
Sample        Step error, LSB  Widest, ps  Stops  Ring, ns   CPU, s
============  ===============  ==========  =====  =========  =====
ss_cold 7     0.070 (0.071)    0.886       58     76         178
ss_cold 14    0.056 (0.054)    0.867       68     87         195
ss_cold 28    0.147 (0.170)    0.888       57     74         175
ss_hot 28     0.153 (0.155)    0.945       57     75         154
============  ===============  ==========  =====  =========  =====

The figures in brackets are the CI run's. The worst sample's step moved by 1.4 ps with the shorter precharge and the new order of stops, within what its memory and the integration settings allow. Eight samples with the final bench averaged 78 ns of the fixture against 96.7 in CI, 19% less, at 154 to 219 CPU-seconds with four runs sharing the machine. That is about 3 CPU-minutes a sample, still over the plan's 2.5.

The second CI run with the drawn core
-------------------------------------

The clean-clone run of ``.ci/run`` on commit f58825b (3,730 s on 8 cores, empty HOME) was the first with the precharged tail and the ring-fired stops in both the dnl and capture benches.

- Every one of the 60 dnl samples printed a figure. 959 of the 960 decisions closed within 0.95 ps, and one (flip-flop 7 rising in ss_cold sample 14) stopped at 1.11 ps when its eight rounds ran out. The worst step error was 0.170 LSB (ss_cold sample 28) and 0.155 LSB at ss_hot (sample 28), so step_error is met and left the pending list. Two samples are above the 0.15 LSB of the stretch row. The samples took 47 to 94 stops and 2.7 to 6.0 CPU-minutes each with eight runs sharing the machine, 258 CPU-minutes in all, against the 150 that the plan gives the 60 of them counted one at a time.
- The capture bench put no boundary stop on the wrong side at any corner, every one 0.093 to 0.110 LSB from its switch, with no bubble or reversal, so boundary_placement left the pending list. The source margins were 0.94 LSB at ff_cold and 0.95 at ff_hot, the least of them, against 0.97 in the run before. The bench took 9.9 to 15.2 CPU-minutes a corner against the 6 that the plan gives it.
- The whole run reported 368 CPU-minutes counted while eight runs shared the machine. Run again on the same commit with at most three other simulations beside them, dnl ss_cold samples 1 and 2 took 218 and 235 CPU-seconds (223 and 310 in CI) and the capture bench at tt 668 (742 in CI), so the run counted one bench at a time is about 280 to 370 CPU-minutes, at or over the plan's 300.

The third CI run with the drawn core
------------------------------------

The clean-clone run of ``.ci/run`` on commit 28d3701 (2,582 s on 8 cores, empty HOME) was the first with the faster dnl bench. Circuits were as in commit f58825b (the drawn core's extraction, with schematic buffers, flip-flops, dividers and counter), and every row outside the dnl bench gave the same figures as that run.

- Every one of the 60 dnl samples printed a figure. The worst step error was 0.153 LSB (ss_hot sample 28) and 0.147 LSB at ss_cold (sample 28, 0.170 in the run before), and one sample is above the 0.15 LSB of the stretch row. 959 of the 960 decisions closed within 0.95 ps. Flip-flop 0 rising in ss_cold sample 8 stopped at 1.08 ps after ten rounds. Its decision lay about 0.1 ps below the stop that closed the bracket from above, and the last five rounds had one stop each, fired from the ph5 edge before, three of which landed unresolved. That edge's stops lagged their source by 1.45 to 1.70 ps in the fuller rounds 0 to 4 and by 2.12 ps in each of rounds 5 to 9, while the bench fires each stop early by the median lag of its edge over the whole sample, so those stops landed about 0.5 ps later than aimed, into the band that the flip-flop leaves unresolved. Branch dnl-lag (commit 52c57e2, not merged, because it has had no whole CI run) fires each stop early by its edge's lag in the latest round in which that edge fired. Run by hand from the CI run's headers and netlists, four runs sharing the machine, it closed ss_cold sample 8 within 0.90 ps in seven rounds and 64 stops (1.08 ps, ten rounds and 69 stops in CI). Samples 14 and 28 at ss_cold and 28 at ss_hot closed within 0.86, 0.88 and 0.95 ps. Their step errors came out as 0.087, 0.063, 0.155 and 0.160 LSB, against 0.077, 0.056, 0.147 and 0.153 in CI. So the figure of one sample moves by up to 0.01 LSB (0.7 ps) with where the stops land, which changes the kicks that each stop sees.
- The two flip-flops that judge one crossing decided up to 5.7 ps apart at ss_cold and 6.7 ps at ss_hot (pair_gap_ps, largest of a sample's eight crossings).
- The dnl bench spent 187 CPU-minutes on its 60 samples (147 to 251 CPU-seconds each, 79.6 ns of the fixture a sample on average at ss_cold and 77.6 at ss_hot) against 258 minutes and 96.7 ns in the run before, with eight runs sharing the machine. The whole run reported 299 CPU-minutes counted that way, against 368.

Every figure below comes from the extracted core (layout/core.py through Magic, fingers merged) with the phase buffers and their loads as schematics, unless it says it comes from the model. "Working tree on top of commit X" means the files of this work uncommitted on top of X. The first trim runs sat on 8ea2f31, the final ones on 07458a3. The commits between them changed no cell, layout or bench that these runs use.

Plate recovery at ss_cold
-------------------------

When a bank bit is cleared while its node is high, its plate is left pumped below ground as the node falls. The bench benches/recovery.py holds the core static at one code from a clean start, steps the code 6 ns in (20 ps edges behind the 1 kohm code resistors) and follows ph0 for 120 ns. benches/recovery.toml holds ss_cold and tt and is run by hand, outside CI.

``signoff sim benches/recovery.toml recovery --corner ss_cold --out build/signoff/model_recovery_ss_cold`` (working tree on top of 8ea2f31, 181 CPU-s, then 150 CPU-s for the rerun that added the tail fit with the same figures):

.. list-table::
   :header-rows: 1

   * - Step
     - Recovery to 0.05 %
     - First-period excess
     - Tail from 20 ns
     - Mean of last 30 periods
     - Static run at the new code
   * - 63 to 0
     - 11.87 ns
     - 0.397 %
     - -0.051 % a decade
     - 606.33 ps
     - 606.48 ps
   * - 31 to 32
     - 0
     - 0.029 %
     - -0.016 % a decade
     - 1039.09 ps
     - 1039.07 ps

The 63 to 0 deck that the bench wrote was then run by hand for 400 ns and for 2 us, with its stop time changed and the plates of banks 0 and 2 saved (ngspice on the deck alone, about 4 and 17 CPU-minutes). The recovery has two parts. A fast one, 0.4 % in the first period, is gone within 2 to 5 ns. After it the period falls with the logarithm of time, 606.89 ps less 0.277 ps for each decade after the step (0.046 % a decade), which fits every period from 50 ns to 2 us within 0.004 ps rms. The slow part is the plates of the nodes that were high at the clear charging back through their off switches in subthreshold: bank 2's plate 5 bottoms at -0.45 V at 15 ns, -0.34 V at 0.4 us and -0.30 V at 2 us, while bank 0's, cleared with its node low, sits at -0.135 V throughout. Against the last 30 periods of each record the 0.05 % recovery is 11.9 ns (120 ns record), 37 ns (400 ns) and 165 ns (2 us). The settled value itself is not reached in any run we can afford. Extrapolating the plate at about 0.05 V a decade to -0.135 V takes some three more decades, into the milliseconds, and about 0.14 % more off the period, which is an estimate and not a simulation.

No wait removes the tail, and the wait hardly changes what it does to a count. By the log fit the mean period over a 25.6 us window differs by 0.03 ps between a 100 ns and a 1.6 us wait, and for a full clear it sits about 0.12 % above the extrapolated end. Clears of fewer units move it less. That is a tenth of half a bank step, so at worst the search keeps a neighbour that lands 0.1 % further out. The search therefore waits 4 ref_clk cycles (100 ns), 20 times the fast part. The model's recovery_pct and recovery_ns are 0.40 and 12, a square stretch over the fast part as the bench measures it, and the slow tail is not modelled.

The bench's wait_cycles figure (1) is twice the measured recovery rounded up to a ref_clk cycle, a floor and not the search's setting.

Real-number model
-----------------

rtl/rebtick_model.sv keeps the ring as a phase in periods, anchored at the last code change, restart or load. A code change that clears a bit stretches the period by recovery_pct until recovery_ns later. A stop reads the phase at stop + sample_delay_ps, forms q from the eight boundaries at k T/8 + e_k, L from the period count less the switch of c0/c1 or c4/c5, A and B from the same count less theirs, and drives them out_delay_ps later. cnt_clk and wrap are A's bits 1 and 8, driven at the instants when A turns even.

The trim bench's Icarus run is dominated by cnt_clk, about 68,000 edges a search, so the edge process was made as cheap as Icarus allows. Three forms were timed on 2.7 ms of ring at 400 ps with this machine loaded by other runs (about 767,000 edges, user time of vvp):

.. list-table::
   :header-rows: 1

   * - Edge process
     - Time
   * - fork of a delay and the retime event, then disable fork, every edge
     - 7.9 s
   * - scheduled assignment with a ticket that drops stale edges, every edge
     - 3.5 to 5.7 s
   * - a loop that sleeps to each edge and adds 8 T, with ticketed events only for edges a retime brings forward
     - 2.3 to 2.7 s

A plain ``always #(half) clk = ~clk`` takes 0.6 s on the same span, so Icarus spends about half a microsecond on each statement of the loop. The last form is kept. The 201 searches of a trim run then take about 45 to 60 CPU-s (the rest of the 79 to 100 CPU-s of a run is the ten or eleven core simulations), and trim_search's own logic is about 40 % of that, from a run of 21 searches with a plain clock in place of the model.

Self-test: ``python3 -m pytest -q tests/test_model.py`` (model_tb.sv under benches/model, parameters tests/cases/model_selftest.txt). It checks the period at codes 0, 33 and 63, cnt_clk's 16 T and wrap's 2048 T, the supply term's sign, the recovery stretch after a clear and none after a set, an edge that a shorter period brings forward, the first edge after a restart, 300 stops across A's switch, B's load and the wrap decoded by rebtick/measure.py to floor(8 phase), a skewed boundary moving one slot, and $fatal on a missing key, a repeated key, an unknown key, a garbled value, a trailing token and a missing file. Verilator lint is in the same test file.

Trim bench
----------

benches/trim.py runs at its corner:

- the core at code 0 with bp0 to bp7 saved, and at each single bit, 5.5 ns each, periods from ph0's rising edges after 1.5 ns, giving T0 and w(k) = T(2^k)/T0 - 1
- code 0 at the supply 0.06 V and the temperature 20 C away from the corner, each toward the middle of the specification's range, giving kv and kt (the first version stepped both ways, and its run at -60 C had not finished after more than 2 CPU-minutes when it was stopped, against 4 s for the others)
- e_k as the mean displacement of each rising crossing of bp(k) over bp(k+4) from k T/8 against boundary 0
- the decode switch positions from the capture bench's table of c0/c1 settling and A's change per corner and from the retime latch runs in the design notes, as the bench's comment says, and the recovery from the run above
- params.txt in its run folder, then one Icarus run of trim_tb.sv with the model and trim_search: the corner's fitted model first, then 200 seeds about that ring and 200 seeds across the whole bank. Every seed scales each weight by 1 + 0.87 % N(0,1)/sqrt(2^k) (the kit's cap_cmim mismatch of 1 % over the square root of the area in um2, for a 1.15 um unit, switches and wiring left out) and draws a ring phase uniform over 2048 periods and a ref_clk offset uniform over 25 ns. The seeds about the ring keep its fitted T0 and give trim_search. The seeds across the bank draw T0 uniform between 500 ps/(1 + sum of their weights) and 500 ps, so the target always lies inside the bank, and give the project row trim_search_bank
- the core at the code the fitted search keeps (reused when it was already simulated), and at code 63, where all six weights add up, as a second check of the model.

``signoff sim signoff/rebtick.toml trim --corner C --out build/signoff/model_trim_C`` (working tree on top of 07458a3, trim_search with WAIT = 4, two runs sharing the machine with other simulations):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Count
     - lsb_ps
     - search across the bank, %
     - model_error_pct
     - at code 63
     - T0
     - w5
     - kv, /V
     - kt, /C
     - CPU
   * - tt
     - 13
     - 3206
     - 62.127
     - 1.020
     - 0.411
     - 0.049
     - 394.9 ps
     - 0.628
     - -1.40
     - 0.00055
     - 92 s
   * - ss_cold
     - 0
     - 2638
     - 75.816
     - 1.166
     - 0
     - 0.546
     - 606.5 ps
     - 0.713
     - -2.21
     - 0.00028
     - 88 s
   * - ss_hot
     - 0
     - 2552
     - 78.346
     - 1.150
     - 0
     - 0.033
     - 626.8 ps
     - 0.702
     - -1.81
     - 0.00021
     - 79 s
   * - ff_cold
     - 52
     - 3214
     - 62.541
     - 0.904
     - 0.512
     - 0.144
     - 260.4 ps
     - 0.556
     - -1.39
     - 0.00070
     - 99 s
   * - ff_hot
     - 43
     - 3214
     - 62.745
     - 0.874
     - 0.822
     - 0.458
     - 286.5 ps
     - 0.545
     - -1.16
     - 0.00077
     - 100 s

lsb_trimmed is met at tt, ff_cold and ff_hot and missed at ss_cold and ss_hot, where the target is out of the bank's reach and the search ends at code 0 (LSB 75.8 and 78.3 ps). model_error_pct is 0 at ss because code 0 is the point the fit is taken at, which is why code 63 is printed as well. model_agreement is met at every corner. The search column is the bench's first draw, whose T0 put the target inside the bank, and is now row trim_search_bank (section Trim search at the slow corners). The largest phase displacement is 0.37 to 0.87 ps. The first round of runs (trim_search with WAIT = 64, before the code 63 check was added) gave the same codes, counts and figures, at 96 to 117 CPU-s.

The model runs 0.4 to 0.8 % short of the extracted core at the kept codes of tt, ff_cold and ff_hot, with each weight fitted from one bit alone, so the search on the model lands 0.3 to 0.6 % away from where the same code puts the core.

Parameter cases
---------------

``python3 benches/save_params.py build/signoff/model_trim_tt build/signoff/model_trim_ss_cold build/signoff/model_trim_ss_hot build/signoff/model_trim_ff_cold build/signoff/model_trim_ff_hot`` wrote tests/cases/model_params_<corner>.txt from the final runs above.

Halved bank MSB
---------------

tests/faults/halved_msb.patch draws bank bit 5 with 16 units and a 16-finger switch in both cells/gen_tune_bank.py (and the generated tune_bank.sp) and layout/core.py. On a copy of the tree without build/ (``patch -p1``, ``make layout extract``, core 52.46 by 121.46 um), ``signoff sim signoff/rebtick.toml trim --corner C --out build/signoff/model_halved_trim_C``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - lsb_ps
     - w5 (clean)
     - T0 (clean)
     - search across the bank, %
     - model_error_pct
     - CPU
   * - ff_cold
     - 63
     - 57.374
     - 0.290 (0.556)
     - 245.9 ps (260.4)
     - 0.923
     - 0.272
     - 121 s
   * - tt
     - 33
     - 62.825
     - 0.327 (0.628)
     - 371.8 ps (394.9)
     - 1.031
     - 0.184
     - 114 s
   * - ff_hot
     - 63
     - 62.597
     - 0.282 (0.545)
     - 270.3 ps (286.5)
     - 0.947
     - 0.263
     - 112 s

The ff_cold row is from the final copy (working tree on top of 07458a3). The tt and ff_hot rows are from the first copy (on top of 8ea2f31, trim_search with WAIT = 64), which gave the same ff_cold figures. The fault is caught at ff_cold only, 3.3 ps under the 60.625 ps limit: the bank tops out at 459.0 ps there. At tt the search reaches the target with bit 5 and bit 0, and at ff_hot code 63 just reaches it. The shorter bank column also takes wiring off every node, so T0 falls by 6 %.

Linearity record
----------------

``python3 benches/linearity.py`` (model, tests/cases/model_params_*.txt from the final runs, 40,000 stops each, spaced a whole number of periods plus the golden ratio's fraction, at least 1.35 ns apart). Results in build/linearity/<corner>.txt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Misses
     - Max DNL
     - Max INL
   * - tt
     - 0
     - 0.0108 LSB
     - 0.0108 LSB
   * - ss_cold
     - 0
     - 0.0082 LSB
     - 0.0106 LSB
   * - ss_hot
     - 0
     - 0.0102 LSB
     - 0.0110 LSB
   * - ff_cold
     - 0
     - 0.0116 LSB
     - 0.0110 LSB
   * - ff_hot
     - 0
     - 0.0122 LSB
     - 0.0122 LSB

These are the phase displacements that the trim bench measured on the extracted core without mismatch, and the model has no flip-flop offset, so the record says nothing about step_error. The first version of the testbench spaced stops by 2.618 periods, which is under the 1 ns stop width at ff_cold, so the delay went negative and the run never ended.

The macro's digital side is three SystemVerilog modules under rtl/. trim_search finds the trim code on the tester, timestamp_decode turns a capture into the 14-bit timestamp, and rebtick_logic puts both under one top with the wrap extension that the microcontroller reads. The three clocks (ref_clk, cnt_clk and sys_clk) are asynchronous to each other, and each has its own reset synchroniser (asserted asynchronously, released on its own clock).

Trim search logic
-----------------

The search counts cnt_clk cycles over WINDOW ref_clk cycles (1024 cycles, 25.6 us at 40 MHz, 3200 counts at 500 ps). It starts at code 32 and keeps each trial bit whose count is at least the target, down to bit 0. The result and then its two neighbours (where they exist) are counted again, and the code whose count is nearest the target is kept, a tie going to the result. The kept code is set, counted once more and that count is latched with done. Every code change is followed by WAIT ref_clk cycles before the gate opens. WAIT is 4 cycles (100 ns), from the plate recovery run at ss_cold (11.9 ns for 63 to 0 on the extracted core).

A search takes ten windows, about 10,310 ref_clk cycles (258 us), and one window less when the result is code 0 or 63. At ss_cold and ss_hot every trial from code 32 down to code 1 is too slow, the result is code 0, and the final window gives firmware the count of code 0 itself.

The count crosses from cnt_clk to ref_clk through a gate. ref_clk holds the gate high for exactly WINDOW cycles. cnt_clk samples it through two flip-flops, clears the counter on the first cycle it sees the gate high, and counts while it stays high. Its own registered copy of the gate goes back to ref_clk through two more flip-flops, and ref_clk reads the counter only after that copy has come back low, so the counter is frozen while it is read. Both ends of the window pass through the same synchroniser, so the count is within one of W / (16 T). A window whose gate never came back (no cnt_clk) reads as zero rather than as the previous window's count.

.. list-table:: trim_search registers that cross clocks
   :header-rows: 1

   * - Register
     - From
     - To
     - How
   * - gate
     - ref_clk
     - cnt_clk
     - two-flop synchroniser (gate_sync)
   * - counting
     - cnt_clk
     - ref_clk
     - two-flop synchroniser (ack_sync)
   * - cycles (16 bits)
     - cnt_clk
     - ref_clk
     - read only while frozen, after ack_sync has fallen

The flow must treat the three clocks as asynchronous groups. The cycles bus is the only multi-bit path between them, and it is static whenever ref_clk reads it.

Capture read and wrap extension
-------------------------------

timestamp_decode is combinational and follows the rule of the Python decode in rebtick/measure.py: the fine slot from the thermometer, L from (c1, c0) in slots 4 to 7 and from (c5, c4) advanced by one in slots 0 to 3, the upper count from B + 1 while L is 0 or 1 and from A otherwise, and a bubble flag for any q that is not a single cyclic run of three to five ones.

rebtick_logic counts the falls of the wrap pin after a two-flop synchroniser into sys_clk. On a read pulse it holds the decoded capture, and two sys_clk cycles later loads timestamp, bubble and extended together. By then the synchroniser shows the pin as it stood at the read edge, and the fall count matches that level. A capture with timestamp bit 13 set while that level is low gets the count less one. Firmware must therefore wait two sys_clk cycles (20 ns at 100 MHz) after the read pulse before it takes the three outputs. Reads may come back to back, because the held capture moves along a two-stage pipeline with the synchroniser.

Tried and not kept: the extension from the synchroniser at the read edge
------------------------------------------------------------------------

A simpler read loads the outputs on the read edge itself, from the synchroniser's output at that edge. That level is the pin as it stood one to two sys_clk cycles (10 to 20 ns) before the read, which breaks the 4 ns lower read bound in two places:

- a stop just after a wrap (timestamp 0) read 4 ns later, before the synchroniser has seen the fall, gets an extension one too low
- a stop just after timestamp 8192, read before the synchroniser has seen the pin rise again, looks as though the pin had already fallen, so it gets an extension one too low as well.

We ran that version by hand for comparison, and the logic bench caught both at every parameter set: bit13_after and wrap_after read at 4 ns failed at all five sets, 10 failures in all (hand run of logic_tb with that version of rebtick_logic.sv, working tree on top of commit 7a9ee1e, the five fitted sets). The two-cycle read above avoids both, because it takes the pin level at the read edge. The upper bound keeps its margin, because a stop at 16383 read at 480 ns with a 60.625 ps LSB sees the pin rise again only about 497 ns after the stop (8,193 LSB plus A's switching delay).

Logic bench
-----------

benches/logic.py compiles and runs two testbenches in Icarus (benches/logic/).

logic_tb places rebtick_logic around rtl/rebtick_model.sv. For every parameter set tests/cases/model_params_<corner>.txt (the five corners must all be there) it runs the search on the fitted ring, then on four rings moved from it so that every branch of the end step decides:

.. list-table:: Search cases for each parameter set
   :header-rows: 1

   * - Case
     - Ring
     - Kept code
   * - (set name)
     - as fitted
     - the result or a neighbour
   * - nearer_above
     - T(20) at 500 ps less 0.75 of the step to code 21
     - 21, the result being 20
   * - nearer_below
     - T(20) at 500 ps less 0.25 of the step
     - 20
   * - step_back
     - w5 half a unit short of w0 to w4 together, T(31) 0.25 of the step back below 500 ps
     - 31, the result being 32
   * - top
     - T(63) at 480 ps
     - 63, with only code 62 beside it

The testbench works out every SAR result that counts within one of W / (16 T) can reach. It passes a search when the kept code is one of those results or their neighbours and lies within 0.5 ps of the nearest of them to 500 ps (the count resolves the period to about 0.1%), and when the latched count is within one of W / (16 T) at the kept code.

It then checks the decoder and the extension against the model's true stop position, floor(8 phase) at the decision instant, with the model's period at 485 ps (LSB 60.625 ps) and its skews at zero. Stops fall 0.2 LSB either side of ten switches: slot 3 to 4 in each of the four L, each step of L (so the B + 1 to A switch between L = 1 and 2 and the A to B + 1 switch at the wrap of L), bit 13 (timestamp 8191 to 8192) and the wrap (16383 to 0). Each stop is read once at 4 ns and once at 480 ns after its edge, which gives 40 reads a set. The expected extension is the testbench's own count of wrap falls at the decision, plus one when the timestamp is below 8192 while the pin is still high.

reset_tb drives every input of rebtick_logic to a known value with all three clocks running, asserts and releases the reset, and then issues a read, a wrap pulse and a search start. It samples all 69 output bits on every clock edge from the reset on, and reports how many bits were ever x or z.

The bench prints failures (failed checks of logic_tb), unknown_outputs, reads_checked, the kept code and count of each fitted set, and cpu_s. A compile or simulation error, a missing set or a transcript with a missing or garbled line ends it non-zero with no figure. tests/test_logic.py covers that parsing.

Hand runs of the two testbenches with a deliberately broken copy of one module (working tree on top of commit 7a9ee1e, the five fitted sets) show what each part catches:

.. list-table::
   :header-rows: 1

   * - Broken copy
     - Result
   * - trim_search without the reset of its count register
     - reset_tb: 16 unknown output bits
   * - trim_search never counting the lower neighbour
     - logic_tb: 5 failures, step_back at every set
   * - timestamp_decode reading B in place of B + 1
     - logic_tb: 100 of 200 reads failed, 20 at every set
   * - timestamp_decode reading c4/c5 without the advance by one
     - logic_tb: 100 of 200 reads failed, 20 at every set
   * - rebtick_logic loading the outputs on the read edge (see above)
     - logic_tb: 10 failures, bit13_after and wrap_after read at 4 ns at every set

Python against SystemVerilog decode
-----------------------------------

tests/test_decoder_sv.py runs rtl/timestamp_decode.sv in Icarus and decode_fields on the captures of tests/cases/captures_tt.txt (34 captures of the capture bench at tt), and on every q pattern with every d for five (A, B) pairs around the carries (20,480 vectors). The two agree on all of them, and the recorded timestamps in the table match decode_fields. With B + 1 read as B, or c4/c5 read without the advance, both tests failed.

Read window in Python
---------------------

WRAP_READ_LATEST in rebtick/measure.py is 480 ns, the datasheet's bound: half a wrap at the shortest LSB that the rows allow (60.625 ps gives 496.6 ns), less the pin's delay and a synchroniser. tests/test_measure.py accepts reads at 4 and 480 ns and refuses 3.99 ns and 480.01 ns.

Reversed search fault
---------------------

tests/faults/search_compare.patch reverses the SAR's comparison, so a trial bit is cleared when its count reaches the target. The search then walks away from the target at every set.

Logic bench figures
-------------------

Every figure below comes from the real-number model with the parameter sets fitted on the extracted core (tests/cases/model_params_<corner>.txt), in Icarus, from the working tree on top of commit 7a9ee1e.

``signoff sim signoff/rebtick.toml logic --out build/signoff/logic_bench`` (row corner tt, the bench has no corners) printed failures = 0, unknown_outputs = 0, reads_checked = 200 and cpu_s = 13.6 (about 14.8 s of wall time alone on the machine).

.. list-table:: Searches on the fitted sets
   :header-rows: 1

   * - Set
     - SAR result
     - Kept code
     - Period at the kept code
     - Count
     - W / (16 T)
   * - tt
     - 13
     - 13
     - 499.063 ps
     - 3206
     - 3206.011
   * - ss_cold
     - 0
     - 0
     - 606.528 ps
     - 2638
     - 2637.965
   * - ss_hot
     - 0
     - 0
     - 626.767 ps
     - 2553
     - 2552.782
   * - ff_cold
     - 52
     - 52
     - 497.762 ps
     - 3214
     - 3214.391
   * - ff_hot
     - 43
     - 43
     - 497.839 ps
     - 3214
     - 3213.893

In the moved rings of every set the kept codes were 21 (nearer_above), 20 (nearer_below), 31 (step_back) and 63 (top), as planned. A search took 10,310 or 10,311 ref_clk cycles where its result had two neighbours, and 9,279 to 9,288 where the result was code 0 or 63.

With tests/faults/search_compare.patch applied to a copy of that tree, the same command (``--out build/signoff/logic_fault`` in the copy) printed failures = 25: all 25 searches kept a wrong code (on the fitted rings code 1 at ff_cold and ff_hot and code 62 at tt, ss_cold and ss_hot), while unknown_outputs stayed 0 and all 200 reads passed.

Not run: the logic on the flow's gate-level netlist (the bench simulates the RTL only), and any check of metastability, which Icarus does not model.

Digital flow of the trim and decode logic
-----------------------------------------

The trim search and the capture decoder (``rebtick_logic`` with ``trim_search`` and
``timestamp_decode``) go through the stock OpenROAD flow of the PDK by one script,
``python3 flow/run.py``. It runs ``make -f $FLOW_HOME/Makefile`` with ``flow/config.mk``,
keeps every work folder under ``build/flow``, and then times the final design
(``6_final.odb`` with the flow's own OpenRCX parasitics in ``6_final.spef``) in one OpenROAD
session for each library, with only that library loaded and a 5% derate, early and late.

Flow settings of the logic
--------------------------

The RTL is read by ``read_slang`` (SYNTH_HDL_FRONTEND = slang). The flow repairs against the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together (CORNERS = slow fast) with a
setup margin of 0.05 ns and a hold margin of 0.1 ns. The clock tree is built with clusters of 8
sinks at most and a buffer distance of 100 um, because the library's fanout limit of 8 holds on
clock nets too. Routing tracks are drawn on the cells' own grid (0.48 um in x, 0.42 um in y on
Metal1 to Metal5), global routing keeps 30% of each layer in reserve, and the fillers (fill_1
and fill_2, no decaps) are placed before detailed routing.

.. list-table:: Clocks and ports
   :header-rows: 1

   * - Clock or port
     - Constraint
   * - cnt_clk
     - 4.0 ns, the ring's fastest (code 0 at ff_cold)
   * - ref_clk
     - 25 ns (40 MHz)
   * - sys_clk
     - 10 ns
   * - all three clocks
     - asynchronous groups, uncertainty 0.2 ns setup and 0.05 ns hold
   * - start, target
     - ref_clk, 5.0 ns max, 0 min
   * - code, count, done, busy
     - ref_clk, 5.0 ns max, 0 min
   * - read
     - sys_clk, 2.0 ns max, 0 min
   * - timestamp, extended, bubble
     - sys_clk, 2.0 ns max, 0 min
   * - q, d, a_cap, b_cap
     - sys_clk, 7.0 ns max, 0 min
   * - rst_n
     - 4.0 ns max delay to the reset synchronisers, no hold check
   * - wrap
     - 10 ns max delay to its synchroniser, no hold check

The capture pins are static from about 1 ns after a stop until the next stop, and a read
comes 4 ns after the stop at the earliest. We therefore time them as sys_clk inputs that
settle 3 ns before the read's edge (7 ns into the 10 ns cycle), which gives the decoder a
real bound rather than leaving it unconstrained.

Flow results
------------

Run: ``signoff sim signoff/rebtick.toml flow --out build/signoff/flow_run`` (bench run at
tt; the script itself times the slow and fast libraries), on the working tree on top of
commit 8ea2f31. The RTL files had the SHA-1 sums 9bc10a70 (rebtick_logic.sv), 33759050
(trim_search.sv) and 309bae5f (timestamp_decode.sv). Figures are from the routed layout with
the flow's OpenRCX parasitics. Two earlier runs of the same bench, with trim_search.sv at two
earlier versions that differed only in a few characters, gave exactly the same figures and
418.5 and 443.6 CPU-s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - violations (detailed router DRC + antenna nets)
     - 0 (0 + 0)
   * - worst slack
     - 0.1017 ns, setup at the slow library, q[6] to the read register held (bit 24 of the flattened pair)
   * - setup slack, slow / fast
     - 0.1017 / 1.7085 ns
   * - hold slack, slow / fast
     - 0.3564 / 0.1221 ns
   * - cells (without fillers)
     - 1826
   * - cell area
     - 26349 um2
   * - CPU of the whole run
     - 434.5 s (detailed routing about 300 s, global routing about 58 s)

The flow's own final report gave the same setup slack (0.1017 ns) and a hold slack of
0.1197 ns against our 0.1221 ns. Both rows, logic_routed and logic_slack, were met in that
run. The worst path is the decoder's cone from the thermometer to the read register, which
has 3 ns at the slow library less 0.2 ns of uncertainty.

Flow failures and runs not kept
-------------------------------

Before the logic existed we shook the flow down on a placeholder with the same ports. With
the stock pin placement the detailed router met four Metal3 spacing violations between the
ref_clk and sys_clk pins and VDD at the left and right edges, where the power ring's via stacks
come down to Metal3 at every row. It needed 17 iterations to clear them, 883 CPU-s for
detailed routing alone and 16 CPU-minutes for the whole flow, over the 10 CPU-minute budget.
With the pins kept to the upper and lower edges (PLACE_PINS_ARGS) the same design routed
clean in five iterations and 118 CPU-s, and the whole script took 228 CPU-s on the placeholder.

Two floorplans were tried on the real logic by hand (``make -f $FLOW_HOME/Makefile`` with
flow/config.mk and the variables below changed on the command line, work folder in /tmp) and not
kept. The figures are from the flow's own final report, not from our script.

.. list-table::
   :header-rows: 1

   * - Change
     - Detailed routing CPU
     - Setup / hold slack
   * - none (CORE_UTILIZATION 40, PLACE_DENSITY 0.60)
     - 290 s
     - 0.102 / 0.120 ns
   * - PLACE_DENSITY 0.45
     - 288 s
     - 0.048 / 0.104 ns
   * - CORE_UTILIZATION 50, PLACE_DENSITY 0.65
     - 328 s
     - -0.024 / 0.096 ns

The router's first iteration meets about 500 violations whatever the density. A single
iteration run by hand on the kept global route left 230, of which 227 were shorts and spacing
on Metal2, where the cells' pins are reached. We kept the first floorplan.
The whole run uses about 73% of its 10 CPU-minute budget, and detailed routing is where that
goes.

Capture deck at tt
------------------

``make capture`` now runs benches/capture_tt.sp, a plain ngspice deck of the whole macro at
tt, through ``signoff sim benches/capture_tt.toml capture_tt --corner tt``. The configuration
is kept out of CI. It lists the macro's leaf cells as the sign-off configuration does, with
the core as its Magic extraction (fingers merged), and the deck includes saff_bank,
tspc_load, wire_loads and rebtick above them. The post script benches/capture_tt_read.py
reads the deck's wrdata file, prints one line per capture and then the figures, and exits
non-zero when a stop is missing, a capture is read too soon after its stop, an output sits
between the rails or a capture is a bubble.

The deck holds trim code 13 on static code pins, the code that the capture bench's trim
picked at tt in ``signoff sim signoff/rebtick.toml capture --corner tt --out
build/signoff/capture_cases_tt`` on commit 8ea2f31. Sixteen stops come every 653.1 ps
(10.5 LSB of a 497.6 ps period) from 1.1 ns, through 100 ohm with 40 ps edges and 450 ps
high. Each lands 2.5 LSB later in the period than the one before, so together they sample
the period every half LSB. The outputs carry 5 fF each, as in the capture bench. Each
capture is read 30 ps before the next stop crosses half the supply (about 623 ps after its
own stop), and the last one at the end of the record, 623 ps after it. The record is
11.54 ns long.

Captures of the deck at tt
--------------------------

Run: ``signoff sim benches/capture_tt.toml capture_tt --corner tt``,
working tree on top of commit 07458a3, extracted core with schematic buffers, flip-flops,
dividers and kit-cell counter. The fresh-copy run below printed exactly the same lines.
The error is the timestamp less the stop time in LSB, with the median of the sixteen taken
out, and the LSB is an eighth of the ring period measured from ph0 over the same record.

========= ======== ==== ===== ===== ========= =========
Stop (ns) q        d    a_cap b_cap Timestamp Error (LSB)
========= ======== ==== ===== ===== ========= =========
1.1208    00011110 1111 0     0     22        -0.199
1.7739    11000011 0101 0     0     33        +0.294
2.4270    11110000 1000 1     0     43        -0.213
3.0801    00011110 1111 1     0     54        +0.280
3.7332    10000111 0101 1     1     64        -0.226
4.3863    11110000 1000 2     1     75        +0.267
5.0394    00111100 1110 2     1     85        -0.240
5.6925    10000111 0101 2     2     96        +0.253
6.3456    11100001 1000 3     2     106       -0.253
6.9987    00111100 1110 3     2     117       +0.240
7.6518    00001111 0101 3     3     127       -0.267
8.3049    11100001 1000 4     3     138       +0.226
8.9580    01111000 1110 4     3     148       -0.280
9.6111    00001111 0101 4     4     159       +0.213
10.2642   11000011 1000 4     4     169       -0.294
10.9173   01111000 1110 5     4     180       +0.199
========= ======== ==== ===== ===== ========= =========

======================== ===========
Figure                   Value
======================== ===========
captures                 16
bubbles                  0
reversals                0
error_lsb (worst)        0.294 LSB
period_ps                497.28 ps
======================== ===========

q and d are printed as q0 to q7 and d0 to d3. Every capture decoded, and the codes rise by
10 or 11 from stop to stop as the 10.5 LSB spacing asks. The worst error is not the
capture_error row's figure and should not be read against it. The stops sit on a half-LSB
grid, so an ideal quantizer already errs by 0.25 LSB either side of the median. The rest
is drift, because the stops are 653.1 ps apart while 10.5 LSB of the measured 497.28 ps
period is 652.7 ps, and the grid slides by about 0.1 LSB over the sixteen stops. The capture
bench places its sweep at sixteenths of an LSB and gives the row's figure.

In the first run (below), the outputs crossed half the supply at most 327 ps after their
stop, q included. The reader refuses a read less than 500 ps after its stop.

Capture deck from a fresh clone
-------------------------------

``git clone`` of commit 76482c7 into an empty folder, then ``time make capture`` there: it built the layout, the bank netlist and the extraction, ran the deck and printed the sixteen lines above unchanged, in 2 min 57 s of wall time and 179 s of CPU (177.1 s user, 1.7 s system) on one core, with the machine otherwise idle. signoff prints only the figures on one line, so the target then prints the post script's log, which holds the capture lines. When the post script fails, ``signoff sim`` exits 1 and names the log to read.

Failures of the capture deck
----------------------------

The counter's preset did not hold
    The first version preset the counter through its latch nodes as the capture bench does
    (A = 1, B = 0, dividers at L = 0) and fired the first stop at 0.6 ns. The first capture
    decoded to 46, 32 LSB (one c1 cycle) late, and gave one reversal (``error_lsb =
    31.585``, a run of the same tree). A short record of the counter showed that
    under the uic start every latch node of the kit flip-flops is kicked when the supply
    steps, and the flip-flops load their inputs while a_clk and b_clk are still between the
    rails. A came out as 0, and a second trial with B = 511 gave B = 0 by 400 ps. B then
    reads one count ahead of A until its first load at the rise of c1, so a capture in L = 0
    or 1 before about 1.1 ns takes B + 1 = 1 for its upper bits. The fix drops the counter's
    .ic and fires the first stop at 1.1 ns, where it decides in L = 2 and the decoder reads
    A. The capture bench presets A = 510 and B = 300 the same way, and whether its preset
    holds was not checked here.

The deck's includes are relative to the deck
    signoff resolves a deck's ``.include`` from the deck's own folder, so the deck includes
    ``../cells/...``. A copy of the deck placed elsewhere needs absolute paths.

What the capture deck leaves out
--------------------------------

The deck runs at tt only and with one trim code written in. It does not measure power, the wrap extension or any decode switch, which stay with the capture bench.

Two layout builds at once
-------------------------

The clean-clone CI run of commit 965477e failed in its faults: the halved-MSB and weak-keeper faults both rebuild the layout, signoff built them at the same time in their own copies of the tree, and both KLayout runs stopped while loading the kit's PCell library ("module 'sg13g2_pycell_lib.ihp.rfnmos_code' has no attribute 'rfnmos'" and "the kit has no PCell pmos"). Every other check of that run passed or stood open as listed. The kit's library preprocesses some of its modules into files of fixed names in the temporary folder (for example /tmp/via_stack_code_pre.py), loads them and deletes them, so two KLayout runs that load the library together can read a file that the other is writing or has just deleted. Eight copies of the tree building the layout at once, three rounds by hand, failed 2 times in 24 with the same messages. The Makefile now gives each tree its own temporary folder for KLayout (build/klayout_tmp), and the same test, four rounds of eight, built all 32 layouts.

CI within two cores
-------------------

CI must finish within 120 minutes on a machine with 2 cores. In the clean-clone CI run of commit 1996738 the dnl and capture benches took 189 and 64 of the 339 CPU-minutes. The aim was to halve the dnl bench's CPU a sample and to cut the capture bench's CPU a corner by a third, each against the same bench at commit a17e397 run side by side on this machine, with no figure of the specification given up. Every figure below comes from runs of the benches on the drawn core's extraction (the dnl and capture benches' own circuits), started by hand with the environment signoff gives a run (a copy of that run's header and netlist), in trees of this project and of commit a17e397 (whose dnl and capture benches and extraction are those of commit 1996738).

Where the CPU goes
~~~~~~~~~~~~~~~~~~

ngspice's ``rusage all`` on one dnl round (round 4 of ss_cold sample 10, from the CI run of commit 1996738): 10.6 s of transient analysis, 9.8 s of it in loading the devices, 0.40 s in factoring and 0.15 s in solving. A capture run (capture_after at tt): 189 s, 164 s of it in loading. So the CPU follows the number of devices times the Newton iterations, and neither the matrix solver nor the number of saved signals matters. Tried and not kept, each on the same deck run twice or together: the KLU solver (45 s against 42 s for dnl round 1, 160 s against 145 s for capture_after), ``bypass=1`` (120 s against 124 s, within the spread of two runs), ``itl4`` of 20 and 50 (the same 2,851 iterations: the rejected steps are truncation-error ones, not Newton failures) and a 20 ps time step for the dnl rounds (253 rejected steps against 199).

Parsing and expanding a dnl fixture deck takes about 0.9 s (0.16 s loading, 0.43 s subcircuit expansion and 0.27 s parsing, a round deck stopped after 1 ps).

The dnl bench
~~~~~~~~~~~~~

Three changes were kept.

1. Stand-ins for what the bench does not judge (benches/stand_ins.py). The bench reads each phase flip-flop inside its StrongARM, so its output stage (12 of its 25 devices: set and reset inverters, drivers and keepers), the 16 tspc_load dummies and the four counter flip-flops' clock gates are each replaced by the capacitance they put on the node they load, measured at the bench's corner by the charge a ramp source delivers (ss_cold: 5.94 fF on each of oa and ob, 5.76 fF for a tspc_load, 13.23 fF for a counter flip-flop's clock gates). The stop tree's twelve leaves and four branches, identical devices in parallel on one net, are each simulated as their first device with m = 12 or 4. Each device that goes keeps its place in the kit's random draws through a resistor whose value draws 24 numbers: an nmos or pmos of any size placed before a probe device moved the probe's delvto exactly as 24 draws did (tt_mismatch, seed 10), and every mismatch sample of the bench checks this again at its own corner before it starts (a probe device's current after real devices and after stand-ins, equal to 1e-9). In the fixture of ss_cold sample 1, the delvto of eight devices, from the last phase buffer through the stop tree's input and coarse-clock leaf to the last flip-flop's precharge, came out identical with and without stand-ins, and that of the first leaf, which stands for twelve, came out smaller by the square root of 12, as the kit scales it.

   CPU of the same deck (round 2 of ss_cold sample 2), three versions run together: 32.9 s with every stand-in, 44.4 s with whole flip-flops but no keepers, 46.6 s with whole flip-flops. Round 2 of ss_cold sample 1 with and without stand-ins (each from its own run, run together): 1.62 s and 2.84 s a simulated nanosecond.

   Against the whole fixture on the same samples, the decisions moved together by up to 5.6 ps (the flip-flops' sampling instant: the output stage loads oa and ob more while it switches than its mean capacitance), which no step error sees, and apart from each other by 0.26 to 0.48 ps rms (largest single move 1.0 ps), against 0.17 to 0.27 ps rms between two runs of one fixture that differ only in the time step. The rest is the dropped devices' own mismatch and the output stage's memory of its last state: the gap between the two flip-flops that judge one crossing moved from 5.67 to 6.69 ps in ss_cold sample 2. Step errors, widest brackets and stops (the side-by-side runs below):

   ============  ========================  ========================  ===========  ===========
   Sample        Step error, whole (LSB)   Step error, now (LSB)     Stops        Widest (ps)
   ============  ========================  ========================  ===========  ===========
   ss_cold 1     0.0646                    0.0638                    60 → 56      0.93
   ss_cold 2     0.0796                    0.0782                    55 → 58      0.94
   ss_hot 1      0.0568                    0.0593                    60 → 51      0.93
   ss_hot 2      0.0795                    0.0830                    64 → 54      0.81
   ============  ========================  ========================  ===========  ===========

   The largest change, 0.0035 LSB, is inside the 0.01 LSB that the step error moves from run to run. With only the keepers of the output stages replaced and the other stand-ins in (a run of ss_cold sample 2), the step error read 0.0815.

2. Rounds at an 8 ps time step in place of 10 ps. Round 4 of ss_cold sample 10: 2,682 iterations in place of 2,851, 105 rejected steps in place of 199. Two samples run together with the 10 ps version: 123.7 s against 134.1 s (ss_cold 2), step errors 0.0855 and 0.0872.

3. At the slow corners the ring is slower than the target at code 0, so the bench first settles the fixture at code 0 and takes that as the trim, without the separate run of the core; it reads the crossings over 3 settled periods in place of 5, and settles at the 8 ps step.

Tried and not kept: holding each stop high for 600, 550 or 500 ps in place of 650 ps. At ss_cold sample 2 more flip-flops were left unresolved and the bench took 65, 68 and 70 stops in place of 58, and more CPU (118 and 122 s against 106 s for 600 and 550 ps).

The capture bench
~~~~~~~~~~~~~~~~~

The counter is 36 kit flip-flops and their logic. A deck of the macro without it took 4.1 ms an iteration against 17.2 ms with it (the sweep at tt, 14,358 and 15,111 iterations, 59 s and 261 s run together). Two changes were kept.

1. Each whole-macro run is split at the counter's two inputs. The macro runs with the counter's measured input capacitance on c1b and cclk in its place (tt: 4.45 and 66.4 fF), then the counter runs alone in a deck of its own from the c1b and cclk that the macro made, replayed through B sources that follow the macro's record within 2 mV, and the two records are merged on the union of their time points, the supply current summed. The counter keeps the presets and the uic start of the whole run. The sweep deck at tt took 59 s for the macro against 261 s whole, run together; the counter's deck of the sweep at ss_hot took 85 s at its 20 ps step and 124 s at 10 ps.

   The macro without the counter ran 0.025% faster at ss_hot (628.26 ps against 628.42 ps; two dnl runs that differ only in their time step differ by up to 0.09% in period), and the sweep's timed stops, 14 ns long, landed up to 5 ps later against the ring. One of them (the ninth) then decided 0.3 ps past the start of slot 3, where no sampling delay common to the other captures fits, and the bench stopped: the whole run's common interval was 4.4 ps wide there (301.1 to 305.5 ps), and the eight phase flip-flops do not decide at one delay after the stop. Commit d1b0210 widened each capture's interval by 1 ps either side to let that run through. That loosened the bench's own check, and the widening was taken out again on the final read of the change: with the changes below, the sweep at ss_hot lands elsewhere and the unwidened interval is wide at every corner (in the CI run of commit d1b0210, with the widening, 3.97 ps at tt and 5.69 to 25.36 ps at the others, so 1.97 ps and more without it). The cause is not removed: a sweep stop that lands within the flip-flops' spread of a slot start still stops the bench with this message, and the sweep's timed stops drift against the ring by a few picoseconds with any change to the macro or to the simulator's steps.

2. The counter's deck steps at up to 20 ps (4,876 iterations for the sweep at ss_hot against 7,354 at 10 ps; 50 and 100 ps gave more rejected steps), the macro's decks at up to 8 ps (ss_cold: 12,751 iterations for the sweep and 13,811 for the placement run against 13,898 and 15,057 at 10 ps), the counter's input loads are measured with both inputs swung at once (18 s in place of 44 s, loads within 1%), and the trim's runs of the core stop at 5 ns in place of 7 ns (the same codes at every corner).

Figures at every corner, whole against split: commit a17e397 against this tree, from the side-by-side runs below (ff_hot: the CI run of commit 1996738 against a run of this tree alone):

============  ==============  ==============  ===============  ============  ========
Corner        error_lsb       source margin   power (mW)       trim code     bubbles,
              (whole → now)   (LSB)                                          reversals
============  ==============  ==============  ===============  ============  ========
tt            0.623 → 0.524   1.467 → 1.468   5.3596 → 5.3591  13            0, 0
ss_cold       0.531 → 0.560   1.051 → 1.016   2.8980 → 2.8987  0             0, 0
ss_hot        0.536 → 0.520   1.298 → 1.260   2.8228 → 2.8237  0             0, 0
ff_cold       0.516 → 0.523   0.943 → 0.941   9.1152 → 9.1167  52            0, 0
ff_hot        0.533 → 0.535   0.948 → 0.949   8.7574 → 8.7610  43            0, 0
============  ==============  ==============  ===============  ============  ========

Boundary bubbles, reversals and wrong sides stay 0 at every corner. error_lsb is the worst of 34 captures' quantisation errors, so a few picoseconds of landing move it by up to 0.1 LSB either way; its row holds it below 1 LSB at tt.

Tried and not kept:

- The tspc_load dummies of the macro as stand-ins: 2% less CPU at tt (780.8 s against 796.0 s, run together), with the figures unchanged to 0.0015 LSB.
- The sweep's stops in the order that comes soonest, which takes 21 periods in place of 25. At ss_hot, stop sweep04 (phase 2.125 LSB) left q3 at 0.445 V when it was read 0.8 ns later: a stop within about a picosecond of a phase flip-flop's decision at ss_hot can leave that output between the rails for longer than a read allows, and the capture reads as a bubble. The order was put back. The bench's own order has not landed a stop there at any corner, and how often the macro meets such a stop in use has not been estimated.

Side by side against commit a17e397
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A worktree of commit a17e397 (its own extraction, identical to this tree's) beside this tree; each pair of runs of one bench, corner and sample started together on this 8-core machine, with the other pairs of its batch and nothing else running. CPU is the bench's own cpu_s (ngspice's user and system time). The figures of these runs are those in the tables above.

dnl, four pairs at once (8 runs). The same code was run in two batches, which disagree by more than the ratio's margin:

============  ============================  ============================
Sample        Batch of 02:58 (new / old s)  Batch of 04:07 (new / old s)
============  ============================  ============================
ss_cold 1     77.4 / 190.9 = 0.41           93.9 / 187.1 = 0.50
ss_cold 2     76.0 / 178.6 = 0.43           106.6 / 181.7 = 0.59
ss_hot 1      68.0 / 175.5 = 0.39           79.4 / 171.7 = 0.46
ss_hot 2      64.8 / 178.1 = 0.36           81.2 / 175.1 = 0.46
all four      286.2 / 723.1 = 0.40          361.2 / 715.6 = 0.505
============  ============================  ============================

The first batch shared the machine with one capture run for its first two minutes. In the second the new runs took more CPU for the same decks while the old ones took about the same, so a single pair moves by a fifth from batch to batch. The halving is met in the first batch and missed by 1% in the second.

capture, four pairs at once (8 runs, and one more run of this tree at ff_hot):

============  ==================  =====
Corner        New / old (s)       Ratio
============  ==================  =====
tt            483.3 / 787.9       0.61
ss_cold       459.1 / 701.8       0.65
ss_hot        414.7 / 633.0       0.66
ff_cold       608.2 / 966.8       0.63
============  ==================  =====

An earlier batch of the same pairs, with the macro at a 10 ps step, read 0.60, 0.67, 0.65 and 0.59.

The clean-clone CI run of commit d1b0210
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``git clone`` of commit d1b0210 into an empty folder with ../shared beside it, then ``bash .ci/run`` with an empty HOME and CI=true, on this 8-core machine: 1,984 s, 546 pytest tests passed, SIGNOFF PASS for core and SIGNOFF OPEN for rebtick with only lsb_trimmed and tune_range open, every fault (3 of 3) caught. Its benches reported 208.9 CPU-minutes against 338.9 in the run of commit 1996738: dnl 92.8 against 188.9 (1.55 against 3.15 a sample, 0.49), capture 40.0 against 64.3 (8.0 against 12.9 a corner, 0.62). The capture figures at every corner are those of the table above.

Against the run of commit 1996738, sample by sample, the dnl bench's step error moved by 0.0001 LSB on average and 0.0062 LSB rms. Seven of the 60 samples moved by more than the 0.01 LSB that the step error moves from run to run, at most 0.0129 LSB (ss_hot sample 19, 0.0804 to 0.0675) and 0.0127 LSB (ss_cold sample 4, 0.1302 to 0.1428). The worst of the 60 went from 0.1526 LSB (ss_hot sample 28) to 0.1577 LSB (ss_cold sample 28), against the row's 0.25 LSB, and three samples now stand above the stretch row's 0.15 LSB, where one did. Two runs of this bench that differ only in their time step differ by 0.0017 LSB (ss_cold sample 2, 8 and 10 ps), so most of this is the stand-ins: the flip-flops' output stages as a fixed capacitance lose their own mismatch and their memory of the last state, which move single decisions by up to a picosecond. Keeping the output stages whole costs about two fifths more CPU in every round (46.6 s against 32.9 s for one deck, above).

The clean-clone CI run of commit 9e5ff16
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 9e5ff16 puts the capture bench's sampling-delay check back as it was and changes nothing else that simulates. Its clean-clone CI run, made as above: 2,120 s, 545 pytest tests passed, SIGNOFF PASS for core, SIGNOFF OPEN for rebtick with only lsb_trimmed and tune_range open, 3 of 3 faults caught, 227.3 CPU-minutes (dnl 100.7, capture 41.8; the unchanged trim and tune benches took 10.5 and 23.3 against 8.2 and 17.9 in the run of commit d1b0210). Every dnl figure is the same as in the run of commit d1b0210. The capture sweep's unwidened sampling-delay intervals: tt 192.7 to 194.7 ps (2.0 ps wide), ss_cold 306.9 to 320.5, ss_hot 292.1 to 315.4, ff_cold 131.6 to 137.7 and ff_hot 137.9 to 141.6 ps. The capture figures are those of the run of commit d1b0210 except ss_hot's least source margin, 1.261 LSB, error_lsb at ss_cold, 0.556, ss_hot, 0.518, ff_cold, 0.522, and ff_hot, 0.537.

Failures met while making the benches cheaper
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flip-flop without its output stage had floating outputs
    The first stand-in flip-flop left q and qb with nothing but the fixture's 5 fF on them.
    ngspice's operating point went into gmin and source stepping and failed. Fix: q and qb are
    held to ground through 1 Gohm inside the stand-in (saff_judged).

A measuring deck with two copies of one device
    The load-measuring deck first used the cells' own device names for the output stage, the
    tspc_load and the counter's clock gates, and ngspice stopped on "device already exists".
    Fix: each part's devices are renamed with the part's name (device_with).

The counter replayed through PWL sources cost as much as before
    The counter's deck at first drove c1b and cclk from PWL sources of the macro's record,
    kept within 1 mV. Every PWL corner is a breakpoint, and the deck for the sweep at tt was
    stopped after more than 1.5 minutes. B sources with pwl() of time, which set no breakpoints,
    took 84 s, and a 20 mV version 93 s (1,532 time points): the steps were capped by the 10 ps
    time step, not set by the inputs. Fix: B sources, kept within 2 mV, and a 20 ps step (the
    sweep's counter deck at ss_hot: 85 s against 124 s at 10 ps).

The macro's and the counter's records started apart
    With the counter at a 20 ps step, its record began at 0.2 ps and the macro's at 0.1 ps. The
    merge first demanded equal first times and stopped at every corner. Fix: the two records may
    start and end up to 1 ps apart (MERGE_SLACK), and the merged record covers the span they share.

Trim search at the slow corners
-------------------------------

The trim bench first judged trim_search on 200 seeds whose T0 was drawn between 500 ps/(1 + sum of the weights) and 500 ps, so the target lay inside the bank at every corner. The corner's own fitted ring was searched as the "fit" row but not judged. At ss_cold and ss_hot that ring is slower than the target even at code 0 (606.5 and 626.8 ps on the model fitted to the extracted core), so the search ends at code 0 and lands 21.3 and 25.4% long, while the bench printed 1.17 and 1.15%.

Fix: the 200 seeds behind trim_search are now drawn about the corner's fitted ring, with its T0, its weights with the units' mismatch, and a ring phase and ref_clk offset as before. The draw across the whole bank stays as project row trim_search_bank, which tries the search logic at every code whatever the corner's ring reaches. trim_search now fails at ss_cold and ss_hot, and project row trim_search_met_corners holds it at tt, ff_cold and ff_hot.

``signoff sim signoff/rebtick.toml trim --corner C --out build/signoff/trim_C`` on the working tree on top of commit 06f1262 (extracted core, five runs at once):

=========  ===============  ============  =================  ======
Corner     Codes kept       trim_search   trim_search_bank   CPU
=========  ===============  ============  =================  ======
tt         13               0.349 %       1.020 %            121 s
ss_cold    0                21.306 %      1.166 %            99 s
ss_hot     0                25.354 %      1.150 %            97 s
ff_cold    52 and 53        0.497 %       0.904 %            134 s
ff_hot     43 and 44        0.507 %       0.874 %            127 s
=========  ===============  ============  =================  ======

Every seed at ss keeps code 0 with the same count, so the 200 landings there are equal. The other figures of the bench (lsb_ps, model_error_pct, the fit) are those of the Trim bench section.

Whether the bank can reach the target at ss was worked through on the fitted model. For the search to land within 1.5% at ss_hot, code 0 must run at 507.5 ps or less there, 19% faster than it does, while code 63 at ff_cold must stay at 492.5 ps or more. The ring's own spread T0(ss_hot)/T0(ff_cold) is 626.8 / 260.4 = 2.41, and the bank spans T(63)/T(0) = 2.11 at ff_cold, so it covers a spread of at most 2.11 x 507.5 / 492.5 = 2.17.

Closing the gap with the bank alone needs 21% more weight in every bit, so that the span at ff_cold reaches 2.34. With the smallest cap_cmim unit kept, that means about a sixth less fixed capacitance on each node (the ring's devices, the buffer's input and the wiring). Every step grows by the same factor, and the largest step at ss_cold (2.43% on the tune bench, clean-clone CI run of commit 1996738) would become about 2.9%, beyond the 2.5% of tune_step. Closing it with the ring means a spread of 2.17 in place of 2.41. That is what the three recorded tune_range attempts and the keeper attempts 6 to 8 address (Ring balance). The keepers slide the range without widening it, and reaching 490 ps at ss_hot by width alone takes about four times the width and 18 to 20 mW at tt, against the 8 mW of the power row. No change to the ring or bank was made, and trim_search stands in signoff/pending as unmet at ss_cold and ss_hot with 21.3 and 25.4%, beside lsb_trimmed and tune_range.

The clean-clone CI run of commit ed6ea90, made as the earlier ones (``git clone`` into an empty folder with ../shared beside it, ``bash .ci/run`` with an empty HOME and CI=true, on this 8-core machine): 2,386 s, 547 pytest tests passed, SIGNOFF PASS for core, SIGNOFF OPEN for rebtick with only lsb_trimmed, tune_range and trim_search open, 3 of 3 faults caught. Its trim figures are those of the table above. Every other figure is that of the run of commit 9e5ff16. The benches reported 249.9 CPU-minutes against 227.3. The trim bench took 14.8 against 10.5 (3.41, 3.11 and 3.10 CPU-minutes at ff_cold, ff_hot and tt, over the 3 that it is allowed, and 2.64 and 2.59 at ss_cold and ss_hot), the halved-MSB fault, which runs it at three corners, 9.6 against 5.9, and the unchanged dnl bench 111.7 against 100.7.

Commit f54ba4a puts the trim bench's search figures in one function with its own tests and changes nothing that simulates. Its clean-clone CI run, made as above: 2,263 s, 550 pytest tests passed, the same verdicts and faults, and every figure equal to those of the run of commit ed6ea90. The benches reported 232.8 CPU-minutes (dnl 100.9, trim 14.6, halved-MSB fault 10.7). The trim bench took 3.64 and 3.14 CPU-minutes at ff_cold and ff_hot, over its 3, and 3.00, 2.44 and 2.39 at tt, ss_cold and ss_hot.
