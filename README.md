# Rebtick

Rebtick is a time-to-digital converter macro on IHP SG13G2 for the high-resolution capture timer of a microcontroller that timestamps time-of-flight echoes. A four-stage pseudo-differential ring oscillator runs open-loop near 2 GHz and gives eight phases 62.5 ps apart. A stop edge latches the phases in eight StrongARM flip-flops as a 3-bit fine code, and a divider and a kit-cell counter give the coarse count, so the timestamp is 14 bits with a 62.5 ps LSB and wraps every 1.024 us. The ring has no phase-locked loop: its period is set once in production by a 6-bit capacitor trim code.

Every block is hand-written SPICE on the kit's sg13_lv devices (cells/), and the benches are Python scripts driving ngspice (benches/).

## Block diagram

```
             code[5:0] (static trim)
                  |
   +--------------v-------------+  ph0..ph7   +--------------+  bp0..bp7  +---------------------+
   | core: ring_core and one    |------------>| 8 x          |----------->| saff_bank           |--> q[7:0]
   | tune_bank on each node     |  equal load | phase_buffer |  equal load| 8 phase + 4 divider |--> d[3:0]
   +----------------------------+             +--------------+            | StrongARM FF, stop  |
                                                     | bp0, bp4           | tree                |<-- stop
                                                     v                    +---------------------+
                                              +--------------+  c0 c1 c4 c5       |
                                              | tspc_div     |----------->---------+
                                              | /2, /2, and  |  c1                 +------------------------+
                                              | bp4 retimes  |-------------------->| coarse_counter         |--> a_cap[8:0]
                                              +--------------+                     | kit standard cells     |--> b_cap[8:0]
                                                                                   +------------------------+--> cnt_clk
```

| Block | File | Job |
|---|---|---|
| ring_core | cells/ring_core.sp | Four inverting stages with cross-coupled keepers; ph(k+4) is the complement of ph(k) |
| tune_bank | cells/tune_bank.sp (from cells/gen_tune_bank.py) | 6-bit bank of unit cap_cmim capacitors behind nMOS switches, one per phase node |
| core | cells/core.sp | ring_core and its eight banks, the cell that will be drawn |
| phase_buffer | cells/phase_buffer.sp | Two inverters between each ring node and its loads |
| saff, saff_bank | cells/saff.sp, cells/saff_bank.sp | StrongARM flip-flops with output latches and the balanced stop tree |
| tspc_div, tspc_load | cells/tspc_div.sp, cells/tspc_load.sp | TSPC divide-by-two stages, retimed copies, and dummy clock loads |
| coarse_counter | cells/coarse_counter.sp | 9-bit counter A, shadow register B and their capture registers, in kit cells |
| rebtick | cells/rebtick.sp | The macro |

## Results

All figures are from the schematic netlists with estimated wire loads; no layout is extracted yet. They come from three kinds of run of this version's benches: the tune and dnl benches inside a `signoff run` of the whole configuration (the CI run of commit c979b67, stopped by hand after the tune bench and 13 of the 60 dnl samples, because its full length did not fit the session), `signoff sim` of one bench (capture at tt, startup with its 30 samples at ss_cold), and the bench scripts started by hand at one corner with that corner's model sections (marked "by hand").

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| tune_range | at least 2 codes | -4.82 codes | ss_hot (ss_cold -3.25, others 7.7 to 17.8) | CI run of c979b67 | not met, pending |
| tune_monotonic | at most 0 codes | 0 | every corner | CI run of c979b67 | met |
| tune_step | at most 2.5 % | 2.39 % | ss_cold | CI run of c979b67 | met |
| step_error | at most 0.25 LSB | 0.438 LSB (upper bound) | ss_cold sample 4; 11 of 13 samples at or under 0.185 | CI run of c979b67, 13 of 30 samples at ss_cold | not met, pending |
| step_error_fine (stretch) | at most 0.15 LSB | 0.438 LSB (upper bound) | same | same | not met, gates nothing |
| capture_no_bubble | at most 0 captures | 0 | every corner | capture at tt by signoff sim, other corners by hand | met |
| capture_monotonic | at most 0 steps | 0 | every corner | same | met |
| capture_error | at most 1 LSB | 0.25 LSB | tt | signoff sim | met |
| power | at most 8 mW | 7.14 mW | tt | signoff sim | met |
| startup | at most 20 ns | 6.74 ns | ss_cold (tt 1.71, ss_hot 2.84, ff_cold 0.88, ff_hot 1.18) | by hand, one corner each; ss_cold also by signoff sim | met |
| startup_mismatch | at most 20 ns | 1.69 ns | ss_cold sample 2 of 30 | signoff sim | met |
| lsb_drift (stretch) | at most 10 % | 9.50 % | ff_cold (tt 6.41, ff_hot 8.65, ss_cold 3.66, ss_hot 3.54) | by hand, one corner each | met |
| lsb_trimmed, trim_search, model_agreement | | not built | | | pending |
| logic_bench, logic_reset, logic_routed, logic_slack | | not built | | | pending |

The planted fault (every keeper four times too weak) leaves the ring in the common-mode state from at least one initial state, so startup prints the record length and fails at all five corners (23.2 to 28.5 ns, from the patched copy that `signoff run --only faults` builds; that run was stopped before its clean reference run finished).

Rows marked extracted core in the specification still run on the schematic, since the core is not drawn yet. Every row that is not met stands in signoff/pending with its reason, together with the parts not built yet (the real-number model, the trim search and decoder in SystemVerilog, the drawn core, and three of the four planted faults). The trim, logic and flow rows have no bench until those parts land.

## Running it

The whole circuit capturing at typical, printing each capture and its decoded timestamp:

    make capture

The tests, as CI runs them (pytest on the measurement code, then `signoff run` on every configuration in signoff/):

    make check

On an 8-core machine the tune bench and 13 of the 60 dnl samples of that run took 20 minutes. The dnl samples take 4 to 10 CPU-minutes each and the capture runs 13 to 18, so the whole run is expected near 95 minutes; no whole run has finished yet, so its wall time is not recorded.

`signoff` is the project's sign-off tool and must be on the PATH, with ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN, and CI prints that list before the run.

## Benches

Each bench is a Python script under benches/ that writes plain ngspice decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them in the folder that signoff gives it, and prints its figures as `name = value`. The measurement code (edge times, period, fine and combined decode, step widths, start-up) is in rebtick/measure.py, and it and the measurement functions inside the benches have pytest tests under tests/.

| Bench | Circuit | Rows | What it does |
|---|---|---|---|
| tune | core, phase buffers and their loads | tune_range, tune_monotonic, tune_step | all 64 codes up and then down in one transient, worse sweep printed |
| startup | same | startup, startup_mismatch | eight initial states at a corner, the three sticky ones in a mismatch sample |
| drift | same | lsb_drift | trims at the corner, then holds the code at -40 and 85 C |
| capture | the whole macro | capture_no_bubble, capture_monotonic, capture_error, power | trims on the core, then a 16-step sweep and stop pairs on every decode boundary |
| dnl | core, buffers, flip-flops and every buffer load | step_error, step_error_fine | brackets the sixteen flip-flop decisions of one mismatch sample |

benches/blocks/ holds the block benches that each block passed on its own before it joined the macro (flip-flops and capture bank, dividers and counter).

## Documents

- doc/design_review.rst: faults found in the plan and what covers them
- doc/design_notes.rst: design failures met so far, with cause and fix
