Rebtick datasheet
=================

Rebtick is a time-to-digital converter macro on IHP SG13G2 for the high-resolution capture timer of a microcontroller. It timestamps a stop edge, for example a time-of-flight echo, with a 62.5 ps LSB. A four-stage pseudo-differential ring oscillator runs freely near 2 GHz and gives eight phases 62.5 ps apart. The stop edge latches the phases in eight StrongARM flip-flops as a 3-bit fine code, and two TSPC dividers and a 9-bit kit-cell counter give the coarse count. The timestamp is 14 bits, so it wraps every 16384 LSB (1.024 us at 62.5 ps), and the wrap pin lets the microcontroller extend it. The ring runs open-loop. Its period is set once at test by a 6-bit capacitor trim code that the trim search finds, and firmware reads the search's count to know the LSB it got.

Every figure below names the run that made it and says whether it comes from the real-number model, the schematic, or the drawn core's extraction (Magic, capacitance only) with the other blocks as schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - stop
     - in
     - Rising edge captures the time. Must stay high at least 1 ns and low at least 0.35 ns (see Stop and read timing).
   * - code[5:0]
     - in
     - Static trim code from the trim search. Code 0 is the fastest ring, each set bit adds capacitance on all eight phase nodes.
   * - q[7:0]
     - out
     - Captured phases, a cyclic thermometer of four ones. A run of four or five ones starting at bit s gives fine code f = s + 3, a run of three gives s + 2 (modulo 8). Anything else is a bubble.
   * - d[3:0]
     - out
     - Captured count bits c0, c1, c4 and c5. (c1, c0) is a Gray count of the ring periods L (00, 01, 11, 10), and (c5, c4) is the same count retimed half a period later.
   * - a_cap[8:0], b_cap[8:0]
     - out
     - Captured coarse counter A and its shadow register B. B lags A by one in the first half of each count of four periods.
   * - cnt_clk
     - out
     - Ring divided by 16 (A's bit 1) for the trim search, 125 MHz at the target period.
   * - wrap
     - out
     - A's live top bit. It falls once every timestamp wrap.

The captured outputs hold until the next stop. The macro has no reset: the dividers and counter count from any power-up state, and B follows A within one count of four periods.

Decoding a capture
------------------

The timestamp is formed from one capture by these rules, which rtl/timestamp_decode.sv and rebtick/measure.py both apply.

1. f is the fine code from q.
2. L is the Gray count of (d1, d0) when f is 4 to 7, and the Gray count of (d3, d2) plus one, modulo 4, when f is 0 to 3 (c4 and c5 still hold the previous period there).
3. U is b_cap + 1 (modulo 512) when L is 0 or 1, and a_cap when L is 2 or 3.
4. N = 4 U + L, and the timestamp is 8 N + f modulo 16384.

For example, q = 01111000 and d = 0111 (bit 0 first, so ones in q1 to q4), a_cap = 510 and b_cap = 510 give f = 4, L = gray(1, 0) = 3, U = 510, N = 2043 and a timestamp of 16348 (a capture of the capture bench at tt).

The microcontroller counts the falls of wrap as the extension E. A capture whose timestamp bit 13 is 1 while wrap already reads 0 belongs to E - 1, because the wrap came between the stop and the read. This holds when the capture and the pin are read between 4 ns and 480 ns after the stop.

The microcontroller side is rtl/rebtick_logic.sv, synthesisable SystemVerilog that puts trim_search and timestamp_decode under one top. Its three clocks are asynchronous to each other.

.. list-table::
   :header-rows: 1
   :widths: 22 10 58

   * - Port
     - Clock
     - Function
   * - ref_clk, rst_n, start, target[15:0]
     - ref_clk
     - Tester reference, asynchronous reset, search start pulse and target count
   * - cnt_clk
     - own
     - The macro's cnt_clk, up to 250 MHz (code 0 at ff_cold)
   * - code[5:0], count[15:0], done, busy
     - ref_clk
     - Kept code, its count over one window, and status
   * - sys_clk, read
     - sys_clk
     - Bus clock (100 MHz in the flow) and a read pulse, 4 to 480 ns after the stop
   * - wrap, q, d, a_cap, b_cap
     - none
     - The macro's outputs
   * - timestamp[13:0], extended[29:0], bubble
     - sys_clk
     - The decoded capture, its extension by the wrap count (16 bits above the timestamp), and a bubble flag, loaded two sys_clk cycles after the read pulse

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Trim reference (ref_clk)
     - below 50 MHz, 40 MHz in the benches
   * - Corners simulated
     - tt (1.2 V, 27 C), ss with high capacitance at 1.08 V and -40 and 85 C, ff with low capacitance at 1.32 V and -40 and 85 C

Stop and read timing
--------------------

.. list-table::
   :header-rows: 1
   :widths: 24 12 50

   * - Parameter
     - Value
     - Where it comes from
   * - Stop high time
     - at least 1 ns
     - At ss_cold a decision within a few picoseconds of a crossing regenerates slowly, and a stop that falls before it resolves leaves q with its previous value. Two-flip-flop runs in the design notes (offset and memory of the phase flip-flop, schematic) give 8.7 ps of memory at 650 ps, 0.4 ps at 1 ns and none from 1.5 ns. The capture bench holds its stops for 450 ps, shorter than this, and still decodes every stop of its sweep and its boundary pairs 0.1 LSB from each switch. The dnl bench reads the decision inside each flip-flop, which is a stop held until it resolves.
   * - Stop low time
     - at least 0.35 ns
     - The flip-flops precharge while stop is low. The dnl bench uses 350 ps, after which the previous decision moves the next by 0.4 ps at ss_cold and 0.1 ps at ss_hot (design notes).
   * - Stop spacing
     - at least 1.4 ns
     - The sum of the two above and the stop edges.
   * - Decoder outputs after a read pulse
     - 2 sys_clk cycles
     - rebtick_logic takes the wrap pin as it stood at the read edge, through its two-stage synchroniser, and loads timestamp, extended and bubble together two cycles later (20 ns at 100 MHz). Loading them at the read edge would use the pin as it stood 10 to 20 ns earlier and break the 4 ns bound (logic bench, design notes).
   * - Read after the stop
     - 4 ns to 480 ns
     - Below 4 ns, A may still be changing after a wrap (0.9 ns at ss_cold) and the pin sampling needs a synchroniser. Above 480 ns, a stop near the end of a wrap can see the pin rise again: half a wrap is 8192 LSB, 496.7 ns at the shortest LSB that the trim allows (60.625 ps), less the pin's delay and a synchroniser.

Trim procedure
--------------

The ring's period moves by a factor of 2.4 over process, supply and temperature, so each part is trimmed once at test. The tester supplies a reference clock ref_clk and the target count, and trim_search drives the code pins.

trim_search (rtl/trim_search.sv) counts cnt_clk, the ring divided by 16, over a window of WINDOW ref_clk cycles, and finds the code by successive approximation from bit 5. A trial bit is kept when its count is at least the target, that is when the period is at or below 500 ps, since every set bit slows the ring. The bank is binary-weighted and can step back at a carry, so the search then counts the result's neighbours and keeps the code whose count is nearest the target. It sets that code, counts one more window, and latches that count with done, so the count always belongs to the kept code.

.. list-table::
   :header-rows: 1
   :widths: 28 16 50

   * - Setting
     - Value
     - Note
   * - ref_clk
     - 40 MHz
     - any frequency below 50 MHz, with the target scaled to match
   * - Window W
     - 1024 cycles, 25.6 us
     - at least 2,000 counts, so one count resolves 0.03% of the period
   * - Target count
     - 3200
     - W / (16 x 500 ps) = 25.6 us / 8 ns
   * - Wait after each code change
     - 4 cycles, 100 ns
     - plate recovery after clearing bits (below)
   * - Search time
     - about 10,310 cycles, 258 us
     - ten windows, one less when the search ends at code 0 or 63

The tester holds ref_clk running, sets target, pulses start, and waits for done. It then reads code and count, and the code is written into the part's trim storage. The count N gives the part's own LSB, W / (128 N), to one count in N (0.03% at the target). For example, at tt the logic bench kept code 13 with a count of 3206, which gives 62.38 ps.

That LSB holds at the supply and temperature at which the search ran. At a fixed code the period falls by about 1.4% for each 10 mV of supply (kv_per_v of -1.40 per volt, the trim bench's fit at tt on the extracted core in the run named in Results), and moves with temperature by up to 9.18% from -40 to 85 C (lsb_drift, Results). A part run at another supply or temperature than its search's has another LSB, which the latched count does not show.

Clearing a bank bit while its node is high pumps the floating plates below ground, and the period stays long for a short while. On the extracted core at ss_cold a step from code 63 to 0 stays more than 0.05% long for 11.9 ns, and then the period falls slowly by about 0.046% a decade of time as the plates charge back through their off switches (recovery bench, design notes). The search waits 100 ns after every code change, which removes the fast part. The slow part moves a count by about 0.12% after a full clear whatever the wait, which is a tenth of half a bank step.

When the search ends at a bank end, the target is out of the bank's reach. At code 0 the ring is slower than the target even with no capacitance switched in. This happens at ss (1.08 V), where the trim bench gives an LSB of 75.8 ps at ss_cold and 78.3 ps at ss_hot. The macro still captures correctly, and firmware must scale every timestamp by W / (128 N) from the latched count, not by 62.5 ps. At ss_cold the count is 2638, so the LSB is 75.8 ps. A search that ends at code 63 means the ring is faster than the target with every unit switched in, which no simulated corner shows (ff_cold keeps 11 codes at the top). Firmware treats it the same way, by scaling with the measured LSB. In both cases the test program should log the part, because its LSB is outside 62.5 ps within 3%.

Results
-------

Every figure below comes from the clean-clone CI run of commit 1996738 (``.ci/run``, which runs ``signoff run`` on every configuration), except the trim search's, which come from the clean-clone CI runs of commits ed6ea90, where the seeds took their present draw, and f54ba4a, which gave the same figures. "ext." is the drawn core's extraction with the phase buffers, flip-flops, dividers and counter as schematics, and the trim rows run the real-number model fitted by the trim bench to that extraction at each corner.

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 14 44

   * - Row
     - Limit
     - Netlist
     - Worst
     - Other corners
   * - Trimmed LSB (lsb_trimmed)
     - 60.625 to 64.375 ps
     - ext.
     - 78.35 ps at ss_hot, unmet
     - ss_cold 75.82 (unmet), tt 62.13, ff_cold 62.54, ff_hot 62.75
   * - Tuning range (tune_range)
     - at least 2 codes
     - ext.
     - -8.84 codes at ss_hot, out of reach
     - ss_cold -7.28, tt 13.43 (1.2 V, 27 C), ff_cold 11.06, ff_hot 20.42. Typical devices at 1.08 V, at -40 and at 85 C, also miss the two codes, because the target lies near the bank's fast end there.
   * - Monotonic in code (tune_monotonic)
     - 0 reversals
     - ext.
     - 0
     - every corner
   * - Largest step (tune_step)
     - at most 2.5%
     - ext.
     - 2.43% at ss_cold
     - tt 2.14, ss_hot 2.38, ff_cold 1.93, ff_hot 1.92
   * - Step error (step_error)
     - at most 0.25 LSB
     - ext. core, schematic buffers and flip-flops
     - 0.153 LSB, ss_hot sample 28
     - ss_cold 0.147 (sample 28), 30 mismatch samples at each
   * - Step error, stretch (step_error_fine)
     - at most 0.15 LSB
     - same
     - 0.153 LSB, missed in 1 of 60 samples
     - gates nothing
   * - Bubbles, 16 stops across a period (capture_no_bubble)
     - 0
     - whole macro, ext. core
     - 0
     - every corner
   * - Reversals (capture_monotonic)
     - 0
     - same
     - 0
     - every corner
   * - Transfer error, offset removed (capture_error)
     - at most 1 LSB
     - same
     - 0.62 LSB at tt
     - held at tt only
   * - Start-up (startup)
     - at most 20 ns
     - ext.
     - 2.31 ns at ss_cold
     - tt 1.34, ss_hot 2.00, ff_cold 0.92, ff_hot 1.14
   * - Start-up, 30 mismatch samples (startup_mismatch)
     - at most 20 ns
     - ext.
     - 1.59 ns at ss_cold
     -
   * - Trim search on the model, 200 seeds (trim_search)
     - within 1.5%
     - model fitted to ext.
     - 25.35% at ss_hot, unmet
     - ss_cold 21.31 (unmet), tt 0.35, ff_cold 0.50, ff_hot 0.51. The search ends at code 0 at ss. Each seed is the corner's fitted ring with its own unit mismatch in the bank, ring phase and ref_clk offset.
   * - Model against core at the picked code (model_agreement)
     - within 1.5%
     - model and ext.
     - 0.82% at ff_hot
     - tt 0.41, ff_cold 0.51, ss 0 (code 0 is the fit point; at code 63 0.55 at ss_cold, 0.03 at ss_hot)
   * - LSB drift from -40 to 85 C at a fixed code (lsb_drift, stretch)
     - within 10%
     - ext.
     - 9.18% at ff_cold
     - tt 6.13, ss_cold 3.33, ss_hot 3.22, ff_hot 8.37
   * - Search and decoder bench (logic_bench)
     - 0 failures
     - RTL around the model
     - 0
     - 5 fitted parameter sets, 200 reads
   * - Unknown outputs after reset (logic_reset)
     - 0
     - RTL
     - 0
     -
   * - Routed violations (logic_routed)
     - 0
     - routed logic
     - 0
     -
   * - Worst slack, slow and fast, 5% derate (logic_slack)
     - at least 0 ns
     - routed logic
     - +0.102 ns, setup at the slow library
     - hold +0.122 ns at the fast library

The kept code and its count from the logic bench, which firmware reads after the search, are 13 and 3206 at tt, 0 and 2638 at ss_cold, 0 and 2553 at ss_hot, 52 and 3214 at ff_cold, and 43 and 3214 at ff_hot.

At ss (1.08 V) the ring is slower than the target at code 0, so the trimmed LSB, the tuning range and the trim search's landing are out of reach there. The ring's own spread from ss_hot to ff_cold is 2.41 on the drawn core, wider than the 1.98 that the bank can span with its step under 2.5%. The part still converts correctly with its longer LSB, and the capture, dnl and drift benches run there at code 0, with their margins in LSB taken against that LSB (76 to 78 ps). The tuning range's two-code margin also fails at typical devices at 1.08 V, at -40 and at 85 C, because the target lies near the bank's fast end there.

Power and area
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Power at tt, 1.2 V, 27 C, running, no capture in progress
     - 5.36 mW
     - capture bench, whole macro, extracted core (CI run of commit 1996738)
   * - Power with a stop every 1.3 periods
     - 8.16 mW
     - same runs
   * - Core area (ring and banks, drawn)
     - 7,753 um2 (52.5 by 147.8 um)
     - ``make layout`` (layout/core.py)
   * - Trim and decode logic, routed
     - 26,349 um2 of cells, 1,826 cells
     - flow bench, stock OpenROAD flow (CI run of commit 1996738)

The phase buffers, flip-flops, dividers and counter are not drawn yet, so the macro's full area is not known. Each stop costs the stop tree, twelve StrongARM flip-flops and eighteen kit capture registers, so the supply current rises with the stop rate.

Linearity
---------

The code-density record runs on the model (``make linearity``, benches/linearity.py), not in CI. The figures below are from its run on the tree of commit 0132cf3, with the parameter sets that tests/cases holds. It places 40,000 stops at each corner's fitted parameters (tests/cases/model_params_<corner>.txt, fitted by the trim bench on the extracted core), spaced a whole number of periods plus the golden ratio's fraction so that they cover the period evenly, and histograms the fine code. No stop missed a code.

.. list-table:: Code density on the model, 40,000 stops a corner
   :header-rows: 1

   * - Corner
     - Misses
     - Largest DNL
     - Largest INL
   * - tt
     - 0
     - 0.011 LSB
     - 0.011 LSB
   * - ss_cold
     - 0
     - 0.008 LSB
     - 0.011 LSB
   * - ss_hot
     - 0
     - 0.010 LSB
     - 0.011 LSB
   * - ff_cold
     - 0
     - 0.012 LSB
     - 0.011 LSB
   * - ff_hot
     - 0
     - 0.012 LSB
     - 0.012 LSB

The record shows only the phase displacements that the trim bench measured on the extracted core without mismatch (0.37 to 0.87 ps at most). The model carries no flip-flop offset and no mismatch, so the fine-code step error under mismatch comes from the dnl bench (Results).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter below is an estimate from .noise. benches/jitter.py finds a settled falling crossing of ph0 on the extracted core (code 13 at tt, code 0 at ss_cold), holds one ring node's four devices (schematic sizes of ring_core) at the gate voltages seen there with the node at mid-rail, and reads the net current that slews the node and its white noise current at 1 GHz from .op and .noise. Each crossing integrates that noise for about one stage delay (T/8), and the charge it leaves moves the crossing by that charge over the slewing current. Eight crossings make a period. Flicker noise is left out.

.. list-table:: ``signoff sim benches/jitter.toml jitter --corner C`` on commit f7319e2 (extracted core, schematic stage for .noise)
   :header-rows: 1

   * - Corner
     - Period
     - Slewing current
     - Noise current
     - Jitter a crossing
     - Cycle jitter
   * - tt
     - 497.0 ps
     - 2.04 mA
     - 11.6 pA/rtHz
     - 32 fs
     - 89 fs
   * - ss_cold
     - 606.4 ps
     - 1.24 mA
     - 8.1 pA/rtHz
     - 40 fs
     - 113 fs

The white part adds up as the square root of the number of periods between two stops, so an interval of 1 us (about 2000 periods at tt) carries about 4.0 ps (0.064 LSB) rms. The estimate is rough, within perhaps a factor of two, because the integration time and the bias of the noisy devices change through a crossing.

Extracted figures and the merged fingers
----------------------------------------

Magic writes every finger of a transistor as a device of its own. The benches simulate the extraction with each device's fingers merged back into one device with ng fingers (layout/merge_fingers.py), which is how the PCell, the schematic and the kit's model describe it. The kit's model card scales the outer fringe capacitance by 1/ng, so the two forms differ: the drawn core alone at tt and code 0, with 4 fF on each node, runs at 420.5 ps merged and 476.7 ps with one device a finger, 13% slower (plain ngspice runs recorded in the design notes, drawn core section). Every extracted figure in this datasheet uses the merged form. Silicon is expected to follow the model's multi-finger device, but if it followed the split form, every period would be about 13% longer, which the trim absorbs where the bank has range (tt and ff) and which would lengthen the untrimmed LSB at ss further.

Curves
------

.. image:: period_code.png

Period against code at every corner (tune bench, extracted core, from the clean-clone CI run named in Results).

.. image:: step_error.png

Worst fine-code step error of each mismatch sample at ss_cold and ss_hot (dnl bench, extracted core with schematic buffers and flip-flops, from the clean-clone CI run named in Results).

.. image:: startup.png

Start from the alternating common-mode state, the stickiest of the eight start states (start-up bench at tt, extracted core, ``signoff sim signoff/rebtick.toml startup --corner tt --samples 0`` on commit 8ea2f31, deck rerun by doc/plots/curves.py).

.. image:: code_density.png

DNL of each fine code on the model at every corner (``make linearity`` on the parameter sets in tests/cases, drawn by doc/plots/curves.py).

.. image:: core_layout.png
   :width: 35%

The drawn core, 52.5 by 147.8 um (layout/core.py, rendered by ``make plot``).
