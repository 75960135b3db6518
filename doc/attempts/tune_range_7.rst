tune_range, attempt 7: keepers 6.4/3.2 um
=========================================

The keepers go down to 6.4/3.2 um, about 0.53 of the forward drive, with the forward inverters at 12/6 um. It costs no power. The attempt tests how much of the slow end a keeper just above half strength buys before start-up and the step limit give out.

Runs
----

Schematic, with the estimated wire loads: ``signoff sim signoff/rebtick.toml tune --corner C`` at ss_hot and ff_cold and ``startup --corner C`` at tt and ff_hot, on the schematic of attempt 6 with only the keeper sizes changed in cells/ring_core.sp (no commit holds this variant). The tt power comes from a plain ngspice run of the start-up bench's deck. The run was stopped once the step at ss_hot and the start at ff_hot showed the limits below, so ss_cold, tt and ff_hot were not run on the tune bench and ss_cold, ss_hot and ff_cold not on the start-up bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value (schematic)
   * - T(2) at ss_hot
     - 541.2 ps
   * - T(61) at ff_cold
     - 502.1 ps
   * - Code margin at ss_hot / ff_cold
     - -1.27 / 2.47 codes
   * - Largest step at ss_hot / ff_cold
     - 2.50 / 1.92 % (2.497% at ss_hot)
   * - Core, buffers and buffer loads at tt, code 22 (500.8 ps)
     - 4.73 mW
   * - Slowest start from the sticky states
     - 14.8 ns at ff_hot, from the alternating common-mode state (tt 7.57 ns)

Result
------

The slow end comes 1.3 codes closer at ss_hot than with attempt 6, and is still short of code 0. The largest step at ss_hot reaches 2.497% against the 2.5% of tune_step, the top at ff_cold is down to 2.5 codes, and the slowest start takes three quarters of the 20 ns that row startup allows. The keepers went back to 7/3.5 um. A further run at 7.5/3.75 um (ss_cold only, margin -2.21 codes, largest step 2.44%) showed how much of the step the keeper sets there.
