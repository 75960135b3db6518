Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the specification and the plan. They worked cases through on paper (kit Liberty, model cards and PCell data) and nothing was simulated. Later rounds read the first circuit and its CI run (from row 15 on) and then the drawn core, its benches and a fresh clone of the project (from row 28 on), and each revision of the plan was read once more by a pass that had no part in it. The table keeps each fault they could show, the fix that went into the plan, and the run or test that covers it now. "Not built yet" means the covering part is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The parity bits c0/c4 captured by kit flip-flops need about 3 LSB of setup at ss_hot, so a stop early in slot 3 keeps the old parity and decodes 8 LSB low. Typical passes.
     - serious
     - c0, c1, c4 and c5 are captured by four more StrongARM flip-flops on the same stop tree.
     - capture bench at every corner, stops in slots 0 to 3 on both parities
   * - 2
     - A coarse count at ring/2 is read while it changes. At the 511 to 0 carry the captured word can be anything, and no A/B split keeps margin across corners.
     - serious
     - A second divide-by-two, so the kit-cell counter runs at ring/4 and the A and B windows lie 16 LSB apart.
     - capture bench stops on both A/B splits with A preset at its major carry
   * - 3
     - B as a second free counter keeps any power-up offset from A. The operating point tends to start both equal, so a bench could pass while silicon fails.
     - serious
     - B is a shadow register loaded from A, and the bench starts B unequal to A.
     - capture bench, B preset unequal to A
   * - 4
     - Tuning range sized at typical cannot reach the target at ff_cold with bcs, and an off unit at a third of the on value leaves a reachable ratio of about 1.4.
     - serious
     - Bank sized at ff_cold with bcs and checked at ss_hot with wcs, off residual at most a tenth of a unit, spread measured first.
     - the first spread run in the design notes; tune bench at every corner
   * - 5
     - Crossings found within T/128 let a 0.30 LSB sample print 0.24 and pass.
     - serious
     - Decisions predicted from the bp(k)/bp(k+4) crossings, then bracketed by stops 1 ps apart, and the step printed from the bracket ends that make it largest.
     - step_errors unit test (0.30 LSB mid-bracket); dnl bench
   * - 6
     - The step-error budget left out the square root of two of a step and the bench error, leaving 3.3 sigma.
     - serious
     - Budget set per step at 3.5 ps one sigma plus 1 ps systematic skew, about 4.2 sigma at 0.25 LSB.
     - dnl bench; tune bench prints the skew at code 32
   * - 7
     - The CI budget added up to about 434 CPU-minutes.
     - serious
     - Cheaper mismatch runs (three sticky start states, predicted dnl brackets, capture trimmed on the core alone).
     - each bench prints its CPU time; the CI wall time is in the README
   * - 8
     - Clearing a bank bit while its node is high drives the floating plates below ground, and the next count window sees a period up to 1% long.
     - minor
     - The trim search waits after each code change. The tune bench sweeps up and down and keeps the worse.
     - tune bench up and down sweep; the search wait is not built yet
   * - 9
     - Twenty kit flip-flops at 1 GHz exceed the counter's power line.
     - minor
     - Counter at ring/4.
     - capture bench power at tt
   * - 10
     - B lags A by one count in L = 0 and 1, so a decoder reading B as it stands is 32 LSB early in every L = 0 period.
     - serious
     - The decoder reads B + 1 when L is 0 or 1 and A when L is 2 or 3.
     - decode unit tests with B = A - 1; capture bench stops at p = 2/3, 15/16 and 31/32 at the major carry
   * - 11
     - The tuning bound was too loose, since a unit loses 17% from wcs to bcs. With S = 2.15 the target needs code 65 at ff_cold.
     - serious
     - Bound corrected to (1 + 61 x 0.83 s)/(1 + 2 s). The plan expects an out-of-reach record for tune_range.
     - the first spread run; tune bench at every corner
   * - 12
     - c1 clocked from c0 settles two TSPC delays after bp0, so a stop early in slot 3 reads new c0 with old c1.
     - serious
     - c1 is clocked from bp0 with D = c1 xor c0, a synchronous 2-bit count.
     - capture bench stops on both sides of the slot 2/3 switch in all four periods of a c1 cycle
   * - 13
     - bp4 carried two TSPC clock loads and the other outputs one, moving the 0/4 crossings by 1.2 to 2.3 ps.
     - serious
     - Every buffer output carries two TSPC clock loads, dummies where no divider is clocked.
     - dnl bench with the macro's loads
   * - 14
     - The dnl upper bound added up to 2 ps to each step.
     - minor
     - A second run narrows each bracket to 0.25 ps.
     - step_errors unit test; dnl bench

Second review: the first circuit
--------------------------------

The first circuit was read as netlists, together with the logs and figures of a clean-clone CI run, and the revised plan was then read once more by a reader who had no part in it. Cases 15 to 21 and 26 come from the circuit and its run, 22 to 25 from the revision. Case 27 was raised separately against the trim bench.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The capture bench put the c0/c1 crossing 3.07 LSB after bp0 at ss_cold while the decoder read them from slot 3 on, which is -0.07 LSB by slot arithmetic. A sweep 0.01 LSB fine still decoded, so the bench's crossing and the slot boundaries were not measured from the same instant.
     - serious
     - c4 and c5 are read in slots 0 to 3 and c0 and c1 in slots 4 to 7. Margins are measured from the instant at which the phase flip-flops change slot and held at 0.75 LSB.
     - capture bench prints every source's margin at every corner, project row source_margin; boundary stops 0.1 LSB either side of each switch
   * - 16
     - The ring's own spread (T(0) of 560.5 ps at ss_hot against 246.2 ps at ff_cold) is wider than the bank can span, so the target sits 4.8 codes below code 0 at ss_hot and the trimmed LSB there is about 12% long.
     - serious
     - Best balance at no extra power (keeper ratio and fixed node load). tune_range is recorded as out of reach from the sizing attempts and the fit, and lsb_trimmed at ss follows once measured.
     - tune bench at every corner; the attempts in the design notes
   * - 17
     - The dnl bench bracketed decisions on a 3 ps grid around their predictions, so a decision that mismatch moved 8 ps gave a 24 ps bracket and a printed 0.438 LSB that belonged to the bench.
     - serious
     - Every decision is narrowed to at most 0.95 ps around where it was found, with stops fired by the ring itself so that they land where they are placed.
     - dnl bench prints its widest bracket; step_errors, ring_stops and narrowing unit tests
   * - 18
     - The two flip-flops that judge one crossing decided 9 ps apart in one ss_cold sample, against 1.2 ps allowed to flip-flop and stop tree together.
     - serious
     - A short run traced 4.7 ps of it to the twelve clock leaves of the stop tree, whose own mismatch spread them over 6.5 ps. The leaves now drive one clock net. The StrongARM's tail, which had kept the time since the last stop, is now precharged to vdd. The rest is the flip-flops' own offset, 2.4 ps one sigma between the two of a pair at ss (about 1.7 ps a flip-flop): at ss_cold the flip-flop weighs its rail-to-rail inputs over some 80 ps after its clock, so a few millivolts of threshold mismatch in the latch or the falling input's device move it by a picosecond. Wider devices, steeper inputs and an early da/db short brought it at best to 1.1 ps from thresholds alone, and with the kit's full mismatch none of them measurably (a pair 1.9 to 2.1 ps apart against 2.25 ps as drawn, 20 seeds each), so the 1.2 ps that the plan gives flip-flop and stop tree is exceeded and stays open; the step error that the budget serves is met. The 3 to 9 ps of memory seen at ss is the output latch keeping its old value when the stop falls before a close decision resolves. With the stop held 1 ns or more the decision's own memory is 0.6 ps or less, and that minimum stop-high time belongs in the datasheet.
     - dnl bench, 30 samples at ss_cold and at ss_hot; two-flip-flop runs in the design notes
   * - 19
     - CI took 50.5 minutes on 8 cores with the drawn core and three faults still to come, and a later machine may have fewer cores.
     - serious
     - A CPU budget per bench (300 CPU-minutes in all) and time-outs of at least three times each bench's own run.
     - every bench prints cpu_s; the README records the CI wall time
   * - 20
     - With no wrap output the microcontroller cannot extend the 14-bit count, so stops at 0 and 0.4 us and at 0 and 1.424 us give the same difference.
     - serious
     - A wrap pin (A's live top bit through a kit buffer) and the extension rule in the decoder.
     - capture bench shows the wrap falling at the major carry; decode unit tests on both sides of a wrap
   * - 21
     - A ring made 17% faster by width costs about four times the width and 18 to 20 mW at tt, because the ring is mostly self-loaded.
     - serious
     - The faster ring and the range group were dropped. Only keeper ratio and fixed node load are traded.
     - the attempts in the design notes; capture bench power
   * - 22
     - The dividers counted down to 500 ps at ss against a code-0 period of 540 ps, so a dropped count during trim would read as a slow ring.
     - serious
     - The dividers count at 0.85 of each corner's code-0 period. The static xor of the binary count stalled at 460 ps at ss_cold, so the two count stages became a twisted ring that counts L in Gray code, and the decoder reads it so.
     - divider bench at ss_cold, ss_hot and ff_cold, project row divider_speed
   * - 23
     - The band rule of the range group picked the wrong band at tt.
     - minor
     - Moot, the range group was dropped.
     - none needed
   * - 24
     - Eight dnl samples at once each ran 1.5 times slower than alone, so the CI time was understated.
     - minor
     - CPU is budgeted one run at a time, with the slowdown stated.
     - every bench prints cpu_s; the README records the CI wall time
   * - 25
     - The wrap pin moves 0.8 to 0.9 ns after the timestamp crosses 8192 or 0 at ss_cold, so a read within 0.6 ns places a stop 1.024 us early.
     - minor
     - The capture and the pin are read no sooner than 4 ns after the stop (and no later than 480 ns, row 35).
     - decode unit tests with reads at both bounds; logic bench reads at 4 ns
   * - 26
     - The dnl bench printed nothing for 14 of 60 samples, because bp6's crossing fell one period after the ph0 edge that opened its window.
     - serious
     - Each crossing is looked for in a window centred on its expected phase.
     - dnl bench, every sample prints a figure
   * - 27
     - The model's period is one fixed function per corner, so 200 seeds of the trim search would follow one path and test about five codes.
     - serious
     - Each seed draws T0 across the tunable range, the bit weights with mismatch, and the reference phase.
     - trim bench, 200 seeds at every corner (row trim_search)
   * - 28
     - From a fresh clone the README's main command, ``make capture``, stopped at once for want of the core's extraction, since no target that simulates the core depended on the layout.
     - serious
     - Every make target that simulates the core builds the layout and extraction first. The main job is a plain ngspice deck of the whole macro at tt that a designer can open and run by hand.
     - a fresh-clone run of ``make capture``, its time in the README
   * - 29
     - An out-of-reach row stays pending as a whole, so its met corners gate nothing. tune_range could fall from 11.1 to 1 code at ff_cold and the run would still end open, and lsb_trimmed behaves the same.
     - serious
     - Project rows hold the same figures at the corners where they are met (tune.code_margin at tt, ff_cold and ff_hot, trim.lsb_ps within 60.625 to 64.375 ps at the same corners).
     - rows tune_range_met_corners and lsb_trimmed_met_corners
   * - 30
     - On a 2-core machine the whole run, with the trim, logic and flow benches and two more faults, would take about 150 minutes against the 120 that CI has.
     - serious
     - The dnl and capture benches' CPU is cut against a reference commit, measured side by side, with no row, sample, corner or bracket resolution given up.
     - not built yet (pending item ci_two_cores)
   * - 31
     - A halved bank MSB patched into the bank's generator alone is never simulated, because the benches simulate the extraction, and LVS would catch it instead of the trim row.
     - serious
     - The patch changes layout/core.py and the generator together, and the fault rebuilds the layout and extraction.
     - the halved-MSB fault run at ff_cold
   * - 32
     - At ss the search ends at code 0 with a 76 to 78 ps LSB, and firmware has no way to know the LSB it got.
     - serious
     - The search's count of the kept code is readable beside the code, and the datasheet gives the scaling W / (128 N) and its resolution.
     - logic bench on the ss_cold and ss_hot parameter sets; trim bench at ss_cold and ss_hot
   * - 33
     - The extraction is simulated with each device's fingers merged into one, while Magic's netlist with one device a finger runs 13% slower (476.7 against 420.5 ps, core alone, tt, code 0).
     - minor
     - Kept, since it is how the PCell and the kit's model describe a device. The datasheet states it with both figures.
     - datasheet, extracted figures and the merged fingers
   * - 34
     - The README asks for a stop held 1 ns while the capture bench holds 450 ps and the dnl bench 650 ps, and the output latch keeps its old value for a close decision at ss_cold.
     - minor
     - The datasheet states the minimum high time, low time and spacing once, with the bench or run behind each.
     - datasheet, stop and read timing
   * - 35
     - The wrap rule's upper read bound of 512 ns assumed a 62.5 ps LSB. At 61.6 ps a stop at 16383 sees the pin rise again 504.7 ns later, and a read after that places the echo one wrap late.
     - serious
     - Reads come no later than 480 ns after the stop, half a wrap at the shortest LSB that the rows allow less the pin's delay and a synchroniser.
     - logic bench reads at 480 ns with a 60.625 ps model and at 4 ns; decode unit tests at both bounds
   * - 36
     - A fault must name a row that passes without it, and lsb_trimmed fails at ss without any fault. The halved MSB moves the trimmed LSB out of its window only at ff_cold.
     - serious
     - The fault names the project row on trim.lsb_ps at the met corners, which include ff_cold.
     - the halved-MSB fault run at ff_cold
   * - 37
     - 200 CPU-minutes cannot be met with the benches as they are, and a budget in CPU-minutes moves with the machine.
     - serious
     - The budget is set as ratios against a reference commit measured side by side on one machine (dnl halved a sample, capture cut by a third a corner), and the README gives the cores that CI needs.
     - not built yet (pending item ci_two_cores)
   * - 38
     - A count register holding the last window read gives code 1's count at ss, because the search never counts code 0, so firmware would scale 2.4% long at ss_cold.
     - serious
     - After the end step the search sets the kept code, waits the plate recovery, counts one more window and latches that count with done.
     - logic bench, count against the kept code's period on every parameter set, code 0 included
   * - 39
     - Two units per LSB, named as a slow-end repair, would double the first step to about 4.5% at ss_cold against the 2.5% of tune_step.
     - serious
     - The levers named for the slow end are a smaller effective unit (two smallest MIMs in series on the low bits) or more of the node's capacitance in the ring.
     - the slow-end work, when it is planned
   * - 40
     - A model or decoder written from a binary description of (c1, c0) would agree with itself while the circuit's twisted ring counts in Gray code, 8 LSB off at L = 2 and 3.
     - minor
     - The model puts out L as the circuit's Gray count and the decoder reads it so.
     - pytest check of the SystemVerilog decoder against the capture bench's captures; logic bench
   * - 41
     - trim_search was judged on seeds that put the target inside the bank, so the ss rings, which end at code 0, 21 to 25% long, went unjudged.
     - serious
     - Seeds drawn about each corner's fitted ring. Unmet at ss, pending.
     - trim bench
   * - 42
     - tune_range's two-code margin also fails for typical devices at 1.08 V, and the latched count gives the LSB only at the search's supply and temperature.
     - minor
     - Both stated in the README, datasheet and pending list.
     - documents
