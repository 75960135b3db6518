Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the specification and the plan. They worked cases through on paper (kit Liberty, model cards and PCell data) and nothing was simulated. The table keeps each fault they could show, the fix that went into the plan, and the run or test that covers it now. "Not built yet" means the covering part is on the pending list.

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

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The timestamp wraps every 1.024 us and nothing outside the macro shows the wrap, so stops at 0 and 0.4 us and at 0 and 1.424 us give the same difference.
     - serious
     - A's top bit becomes a free-running pin whose falls the microcontroller counts; a stop whose captured top bit is 1 while the live top bit reads 0 belongs to the previous count.
     - not built yet (pending row wrap_extension)
   * - 16
     - The model's period is one fixed function per corner, so 200 seeds of the trim search follow one path and test about five codes.
     - serious
     - Each seed draws T0 across the tunable range, the bit weights with mismatch, and the reference phase.
     - not built yet (pending row trim_search)
