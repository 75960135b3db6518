tune_range, attempt 6: keepers 7/3.5 um (kept)
==============================================

The keepers go from 8/4 um to 7/3.5 um, 7/12 of the forward drive, with the forward inverters unchanged at 12/6 um. It costs no power: the ring draws slightly less at the tt trim code. This is the keeper ratio that the drawn core carries.

Runs
----

Schematic, with the estimated wire loads: ``signoff sim signoff/rebtick.toml tune --corner C`` and ``startup --corner C`` on commit 9bf4f4d, with the tt power from a plain ngspice run of the start-up bench's deck (core, buffers and buffer loads).

Drawn core: the tune bench on the extraction of the reworked layout, commit 8d7c47b (merged into the main line as fdb3068), by ``signoff sim signoff/rebtick.toml tune --corner C``, and the start-up bench on the same extraction by ``signoff sim signoff/rebtick.toml startup --corner C --samples 0``. The clean-clone CI run of commit 28d3701 printed the same tune figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted core
   * - T(2) at ss_hot
     - 557.8 ps
     - 656.1 ps
   * - T(61) at ff_cold
     - 511.1 ps
     - 540.6 ps
   * - Code margin at ss_hot / ss_cold / ff_cold
     - -2.59 / -1.18 / 4.41 codes
     - -8.84 / -7.28 / 11.06 codes
   * - Code margin at tt / ff_hot
     - not recorded
     - 13.43 / 20.42 codes
   * - Largest step at tt / ss_cold / ss_hot / ff_cold / ff_hot
     - 2.16 / 2.50 / 2.43 / 1.86 / 1.83 %
     - 2.14 / 2.43 / 2.38 / 1.93 / 1.92 %
   * - Power at tt
     - 4.78 mW (core, buffers and loads, code 20, 497.1 ps)
     - 5.36 mW (whole macro running, capture bench of commit 28d3701)
   * - Slowest start from the sticky states
     - 6.86 ns at ss_cold (tt 3.32, ss_hot 3.67, ff_cold 2.38, ff_hot 3.21)
     - 2.31 ns at ss_cold (tt 1.34, ss_hot 2.00, ff_cold 0.92, ff_hot 1.14)

Result
------

On the schematic the shortfall at both slow corners roughly halves against attempt 5 and the top at ff_cold keeps 4.4 codes. The drawn core adds 27 to 28 fF of never-switched wiring to every phase node, which lengthens every period and widens the spread to 2.41, so the slow corners fall 7.3 and 8.8 codes short while ff_cold keeps 11.1 codes at the top. The largest step at ss_cold, 2.50% on the schematic and 2.43% drawn, leaves no room for weaker keepers.
