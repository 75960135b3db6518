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
