tune_range, attempt 5: keepers 8/4 um
=====================================

The forward inverters are 12/6 um (pmos/nmos) and the cross-coupled keepers 8/4 um, two thirds of the forward drive. This is the first circuit, with the estimated wire loads of the schematic (6 fF a phase node). Nothing else changed against attempt 4 but the ring width, which went back from 16/8 um to 12/6 um because the wider ring gained only 4.9% at ss_hot.

Runs
----

The tune, capture and start-up benches in the clean-clone CI run of commit 683e067 (schematic), and ``signoff sim signoff/rebtick.toml tune --corner C`` on the same circuit for the corners that the CI log left out. The first spread run (a plain ngspice sweep with 15 fF buffer loads, schematic) gave the T(2) and T(61) of the design notes' first table, 574 and 521 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value (schematic)
   * - T(2) at ss_hot
     - 586.4 ps
   * - T(61) at ff_cold
     - 526.7 ps
   * - Code margin at ss_hot / ss_cold / ff_cold
     - -4.82 / -3.25 / 7.73 codes
   * - Largest step at tt / ss_cold / ss_hot / ff_cold / ff_hot
     - 2.07 / 2.39 / 2.33 / 1.76 / 1.75 %
   * - Core, buffers and buffer loads at tt, code 18 (501.6 ps)
     - 4.84 mW
   * - Slowest start from the sticky states
     - 6.74 ns at ss_cold

Result
------

The bottom of the bank stays out of reach at both slow corners. The ring's own spread T(0, ss_hot)/T(0, ff_cold) of 2.27 is wider than the 2.0 to 2.03 that the bank spans between code 2 at ss_hot and code 61 at ff_cold with its step under 2.5%. The top at ff_cold keeps 7.7 codes, which the next attempts trade for speed at ss.
