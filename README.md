# Rebtick

Rebtick is a time-to-digital converter macro on IHP SG13G2 for the high-resolution capture timer of a microcontroller that timestamps time-of-flight echoes. A four-stage pseudo-differential ring oscillator runs open-loop near 2 GHz and gives eight phases 62.5 ps apart. A stop edge latches the phases in eight StrongARM flip-flops as a 3-bit fine code, and a divider and a kit-cell counter give the coarse count, so the timestamp is 14 bits with a 62.5 ps LSB and wraps every 1.024 us. The ring has no phase-locked loop: its period is set once in production by a 6-bit capacitor trim code.

Every block is hand-written SPICE on the kit's sg13_lv devices (cells/), and the benches are Python scripts driving ngspice (benches/). The trim search and the timestamp decoder are synthesisable SystemVerilog (rtl/), checked in Icarus around a real-number model of the macro and taken through the kit's stock OpenROAD flow. doc/datasheet.rst is the datasheet, with the trim procedure.

## Block diagram

```
             code[5:0] (static trim)
                  |
   +--------------v-------------+  ph0..ph7   +--------------+  bp0..bp7  +---------------------+
   | core (drawn): ring_core    |------------>| 8 x          |----------->| saff_bank           |--> q[7:0]
   | and one tune_bank on each  |  equal load | phase_buffer |  equal load| 8 phase + 4 divider |--> d[3:0]
   | node                       |             +--------------+            | StrongARM FF, stop  |
   +----------------------------+                    | bp0, bp4           | tree                |<-- stop
                                                     v                    +---------------------+
                                              +--------------+  c0 c1 c4 c5       |
                                              | tspc_div     |----------->---------+
                                              | Gray /4 and  |  c1b                +------------------------+
                                              | retimes      |-------------------->| coarse_counter         |--> a_cap[8:0]
                                              +--------------+                     | kit standard cells     |--> b_cap[8:0]
                                                                                   |                        |--> cnt_clk
                                                                                   +------------------------+--> wrap

   Logic (SystemVerilog): trim_search (ref_clk, cnt_clk -> code, count), timestamp_decode (captures, wrap -> timestamp)
```

| Block | File | Job |
|---|---|---|
| ring_core | cells/ring_core.sp | Four inverting stages with cross-coupled keepers at 7/12 of the forward drive; ph(k+4) is the complement of ph(k) |
| tune_bank | cells/tune_bank.sp (from cells/gen_tune_bank.py) | 6-bit bank of 1.15 um cap_cmim units behind nMOS switches, one per phase node |
| core | cells/core.sp, layout/core.py | ring_core and its eight banks, drawn as one cell and simulated as its extraction |
| phase_buffer | cells/phase_buffer.sp | Two inverters between each ring node and its loads |
| saff, saff_bank | cells/saff.sp, cells/saff_bank.sp | StrongARM flip-flops with output latches, and the balanced stop tree driving one clock net |
| tspc_div, tspc_load | cells/tspc_div.sp, cells/tspc_load.sp | TSPC twisted-ring count (c1, c0) in Gray code, its retimed copies c4 and c5, and dummy clock loads |
| coarse_counter | cells/coarse_counter.sp | 9-bit counter A, shadow register B, their capture registers and the wrap pin, in kit cells |
| rebtick | cells/rebtick.sp | The macro |
| trim_search | rtl/trim_search.sv | Production trim: counts cnt_clk over 1024 ref_clk cycles, successive approximation from bit 5, neighbour compare, then one more window on the kept code, latched with done |
| timestamp_decode, rebtick_logic | rtl/timestamp_decode.sv, rtl/rebtick_logic.sv | The decode of one capture, and the top that adds the wrap extension on a read and holds trim_search |
| rebtick_model | rtl/rebtick_model.sv | Real-number model of ring, dividers, counter and capture, with its parameters fitted by the trim bench |

The macro's pins are vdd, vss, stop and code[5:0] in, and q[7:0], d[3:0], a_cap[8:0], b_cap[8:0], cnt_clk and wrap out. The timestamp is 8 N + f modulo 2^14, where f is the slot of the fine thermometer q and N = 4 (A or B + 1) + L. The decoder reads the count L from c4 and c5 (advanced by one) in slots 0 to 3 and from c0 and c1 in slots 4 to 7, and the upper bits from B + 1 when L is 0 or 1 and from A when L is 2 or 3. The microcontroller counts the falls of wrap as the timestamp's extension, and a capture whose bit 13 is 1 while wrap already reads 0 belongs to the extension before. This holds when the capture and the pin are read between 4 ns and 480 ns after the stop, 480 ns being half a wrap at the shortest LSB that the trim allows (60.625 ps) less the pin's delay and a synchroniser. The stop must stay high for at least 1 ns: at ss_cold a decision within a few picoseconds of a crossing takes that long to reach the flip-flop's output latch, which otherwise keeps its last value (design notes, offset and memory of the phase flip-flop). The Python decode in rebtick/measure.py applies these rules and is what the benches use, and rtl/timestamp_decode.sv applies the same rules (tests/test_decoder_sv.py runs both on the capture bench's captures).

## Drawn core

layout/core.py draws the core from the kit's PCells in 7,753 um2 (52.5 by 147.8 um, core.area_um2 of the clean-clone CI run of commit 206c321). The two halves sit either side of a bus of eight equal phase rails with vss shields between them and grounded dummies at the ends, and one bank column is drawn once and placed eight times. It passes the kit's KLayout DRC deck and Magic and netgen LVS in signoff/core.toml, which also holds the core's own rows core_step and core_step_high_supply. The benches simulate Magic's extraction (capacitance only) with each device's fingers merged back into one device by layout/merge_fingers.py, because the split netlist runs five to seven times slower. Each phase node carries about 39 fF of wiring in the extraction, of which 27 to 28 fF never switches (layout/node_caps.py on the extraction of the committed layout). doc/design_notes.rst gives the node table, the periods at codes 0 and 63 at every corner against the schematic, and the failures met while drawing it.

![Drawn core](doc/core_layout.png)

## Results

Every row of the specification marked "extracted" runs on the drawn core's extraction, with the phase buffers, flip-flops, dividers and counter as schematics with estimated wire loads. The trim rows run the real-number model fitted to that extraction, and the logic rows the SystemVerilog in Icarus and through the OpenROAD flow. The figures come from the clean-clone run of `.ci/run` with an empty HOME on commit 1996738 (the circuits and logic of this version; the dnl and capture benches were made cheaper after it, and the design notes, section CI within two cores, compare their figures in the runs of commits d1b0210 and 9e5ff16 with these), which took 2,951 s on an 8-core machine and ended in SIGNOFF PASS for core and SIGNOFF OPEN for rebtick, with only lsb_trimmed and tune_range open. Every figure matches the run of commit 965477e, which failed only in two fault builds (design notes, two layout builds at once). The rows trim_search, trim_search_met_corners and trim_search_bank come from the clean-clone CI runs of commits ed6ea90, which gave the trim bench's seeds their present draw, and f54ba4a, which gave the same figures. Its other trim figures are those of commit 1996738.

| Row | Limit | Netlist | Worst figure | Where (other corners) | Status |
|---|---|---|---|---|---|
| lsb_trimmed | 60.625 to 64.375 ps | ext. core at the model's code | 78.35 ps | ss_hot (ss_cold 75.82, tt 62.13, ff_cold 62.54, ff_hot 62.75) | unmet at ss, pending |
| lsb_trimmed_met_corners (project row) | 60.625 to 64.375 ps | same | 62.13 to 62.75 ps | tt, ff_cold, ff_hot | met |
| trim_search | within 1.5 % | model fitted to ext. core, 200 seeds, each the corner's fitted ring with its own unit mismatch, ring phase and ref_clk offset | 25.35 % | ss_hot (ss_cold 21.31, tt 0.35, ff_cold 0.50, ff_hot 0.51); the search ends at code 0 at ss | unmet at ss, pending; met at tt, ff_cold and ff_hot |
| trim_search_met_corners (project row) | within 1.5 % | same | 0.51 % | ff_hot (tt 0.35, ff_cold 0.50) | met |
| trim_search_bank (project row) | within 1.5 % | same, 200 seeds with the target inside the bank | 1.17 % | ss_cold (tt 1.02, ss_hot 1.15, ff_cold 0.90, ff_hot 0.87) | met |
| model_agreement | within 1.5 % | model against ext. core | 0.82 % | ff_hot (tt 0.41, ff_cold 0.51, ss 0 at the fit point code 0) | met |
| tune_range | at least 2 codes | ext. core | -8.84 codes | ss_hot (ss_cold -7.28, tt 13.43 at 1.2 V and 27 C, ff_cold 11.06, ff_hot 20.42); typical devices at 1.08 V, at -40 and at 85 C, also miss the two codes, because the target lies near the bank's fast end there | out of reach, pending |
| tune_range_met_corners (project row) | at least 2 codes | ext. core | 11.06 codes | ff_cold (tt 13.43, ff_hot 20.42) | met |
| tune_monotonic | at most 0 codes | ext. core | 0 | every corner | met |
| tune_step | at most 2.5 % | ext. core | 2.43 % | ss_cold (tt 2.14, ss_hot 2.38, ff_cold 1.93, ff_hot 1.92) | met |
| core_step (core) | at most 2.5 % | ext. core | 2.40 % | ss_cold (1.91 to 2.40 over the five corners) | met |
| core_step_high_supply (core) | at most 2.5 % | ext. core | 2.32 % | ss_cold at 1.32 V | met |
| step_error | at most 0.25 LSB | ext. core, schematic buffers and flip-flops | 0.153 LSB | ss_hot sample 28 (ss_cold worst 0.147, sample 28); all 60 samples from 0.036, every bracket within 0.95 ps but one of 1.08 ps (ss_cold sample 8) | met |
| step_error_fine (stretch) | at most 0.15 LSB | same | 0.153 LSB | same; 1 of 60 samples above 0.15 | missed, gates nothing |
| capture_no_bubble | at most 0 captures | whole macro, ext. core | 0 | every corner | met |
| capture_monotonic | at most 0 steps | same | 0 | every corner | met |
| capture_error | at most 1 LSB | same | 0.62 LSB | tt (the other corners print 0.52 to 0.54 and are not judged) | met |
| power | at most 8 mW | same | 5.36 mW | tt, running with no capture in progress (8.16 mW with a stop every 1.3 periods) | met |
| source_margin (project row) | at least 0.75 LSB | same | 0.94 LSB | ff_cold (tt 1.47, ss_cold 1.05, ss_hot 1.30, ff_hot 0.95) | met |
| boundary_bubbles, boundary_reversals (project rows) | at most 0 | same | 0 | every corner | met |
| boundary_placement (project row) | at most 0 stops | same | 0 | every corner | met |
| divider_speed (project row) | at most 0 count errors | ext. core, schematic dividers | 0 | ss_cold, ss_hot, ff_cold | met |
| startup | at most 20 ns | ext. core | 2.31 ns | ss_cold (tt 1.34, ss_hot 2.00, ff_cold 0.92, ff_hot 1.14) | met |
| startup_mismatch | at most 20 ns | ext. core | 1.59 ns | ss_cold, worst of 30 samples | met |
| lsb_drift (stretch) | at most 10 % | ext. core | 9.18 % | ff_cold (tt 6.13, ss_cold 3.33, ss_hot 3.22, ff_hot 8.37) | met, gates nothing |
| logic_bench | at most 0 failed checks | RTL around the model | 0 | five fitted parameter sets and four moved rings each, 200 reads | met |
| logic_reset | at most 0 unknown outputs | RTL | 0 | | met |
| logic_routed | at most 0 violations | routed logic | 0 | | met |
| logic_slack | at least 0 ns | routed logic | +0.102 ns | setup at the slow library (hold +0.122 ns at the fast library) | met |

At ss_cold and ss_hot the ring is slower than the target even at code 0, so the search ends at code 0 there, and the capture, drift and dnl benches run at code 0 with an LSB of 76 to 78 ps, their margins in LSB taken against that LSB. Firmware reads the kept code's count and scales by it (datasheet, trim procedure). The logic bench kept code 13 with a count of 3206 at tt, 0 and 2638 at ss_cold, 0 and 2553 at ss_hot, 52 and 3214 at ff_cold, and 43 and 3214 at ff_hot.

tune_range, lsb_trimmed and trim_search are out of reach at the slow corners. The ring's own spread T(0, ss_hot)/T(0, ff_cold) is 2.41 on the drawn core, while the bank spans 1.98 from code 2 at ss_hot to code 61 at ff_cold with its step held under 2.5%. The lock names the records of three attempts at no extra power (doc/attempts/), and the design notes hold the fit and the keeper attempts 6 to 8 that set today's balance. The three rows stay printed as unmet, and the project rows tune_range_met_corners, lsb_trimmed_met_corners and trim_search_met_corners hold the corners where they are met. tune_range's two-code margin also fails at typical devices at 1.08 V, at -40 and at 85 C, because the target lies near the bank's fast end there.

The planted faults are a ring whose keepers are four times too weak (row startup), a missing via on bank bit 0's switch (the core's LVS), a bank MSB drawn with half its units (row lsb_trimmed_met_corners, caught at ff_cold, where the halved bank trims to 57.4 ps), and the trim search's comparison reversed (row logic_bench). Every row and part not met or not built stands in signoff/pending with its reason, which CI prints before the run.

## Running it

The whole macro capturing at typical, printing each capture with its decoded timestamp and its error against the stop time:

    make capture

This builds the core's layout and extraction and runs benches/capture_tt.sp, a plain ngspice deck of the macro at tt with the trim code of the tt trim (13) written in and 16 stops across one ring period through 100 ohm. From a fresh clone it took 2 min 57 s on one core (commit 76482c7, design notes, capture deck at tt). The deck can be opened and run by hand: signoff supplies the models and cells from benches/capture_tt.toml, and from its run folder ngspice needs SPICE_USERINIT_DIR pointing there and PDK=ihp-sg13g2.

The tests, as CI runs them (the bank netlist, the drawn core and its extraction, pytest, then `signoff run` on every configuration in signoff/):

    make check

Other targets: `make layout` and `make extract` build the core's GDS and extraction under build/, `make plot` redraws doc/core_layout.png, `make logic` runs the Icarus benches of the trim search and decoder, `make flow` the OpenROAD flow of the logic, `make linearity` the code-density record on the model, `make jitter` the jitter estimate from .noise, `make recovery` the plate recovery run at ss_cold, `make curves` the datasheet's curves from a whole signoff run, and `make crossed` each block's shortest bench at the corners beyond the locked ones (results in the design notes).

The clean-clone CI run of commit f54ba4a (`git clone` into an empty folder with ../shared beside it, then `bash .ci/run` with an empty HOME and CI=true) took 2,263 s of wall time on 8 cores: 550 pytest tests passed, SIGNOFF PASS for core, SIGNOFF OPEN for rebtick with only lsb_trimmed, tune_range and trim_search open, and all three planted faults caught. Its benches reported 232.8 CPU-minutes, counted while up to eight runs shared the machine, against 227.3 in the run of commit 9e5ff16 and 338.9 in the run of commit 1996738. The trim bench runs 200 more searches a corner since commit ed6ea90, which added about 4 CPU-minutes to it and 5 to the halved-MSB fault. The run of commit ed6ea90, with the same figures, reported 249.9 CPU-minutes in 2,386 s, 11 of them in the unchanged dnl bench, which is how much the machine moves between runs:

| Bench | Runs | CPU a run (min) | CPU in all (min) | Commit 9e5ff16 (min) | Commit 1996738 (min) |
|---|---|---|---|---|---|
| dnl | 60 | 1.01 to 2.22, 1.68 on average | 100.9 | 100.7 | 188.9 |
| capture | 5 | 6.5 to 9.4 | 39.0 | 41.8 | 64.3 |
| tune | 5 | 3.5 to 6.7 | 24.1 | 23.3 | 20.9 |
| startup | 35 | 0.4 to 1.1 | 19.5 | 20.2 | 22.5 |
| trim | 5 | 2.4 to 3.6 | 14.6 | 10.5 | 10.8 |
| flow | 1 | 7.9 | 7.9 | 9.1 | 9.1 |
| drift | 5 | 0.5 to 0.7 | 2.9 | 3.2 | 3.5 |
| divider | 3 | 0.3 to 0.4 | 1.0 | 1.0 | 1.4 |
| logic | 1 | 0.2 | 0.2 | 0.2 | 0.2 |
| step (signoff/core.toml) | 6 | 0.5 to 0.7 | 3.7 | 4.3 | 3.8 |
| faults: weak keeper, halved MSB, reversed search | 5, 3, 1 | | 8.1, 10.7, 0.2 | 6.8, 5.9, 0.2 | 7.4, 5.9, 0.2 |
| total | | | 232.8 | 227.3 | 338.9 |

A run alone costs about 1.25 times less than with eight sharing the machine (dnl ss_cold samples 1 and 2 at commit a17e397: 291 and 243 CPU-s alone, 342 and 328 in its CI run), so this run is about 186 CPU-minutes counted one run at a time (200 for the run of commit ed6ea90). On 2 cores that is about 93 to 100 minutes of benches, and with the layout, extraction, tests and the last runs finishing one at a time CI needs about 100 to 110 minutes: 2 cores are enough to finish within 120 minutes on this machine, with little to spare, and 1 is not. The logic and flow benches stay within their 2 and 10 CPU-minute budgets. The trim bench took 3.64 and 3.14 CPU-minutes at ff_cold and ff_hot, over its 3, and 3.00, 2.44 and 2.39 at tt, ss_cold and ss_hot, with eight runs sharing the machine (about 1.9 to 2.9 alone). Side by side against commit a17e397 (Design notes, section CI within two cores) the dnl bench took 0.40 and 0.505 of the old CPU a sample in two batches of the same four samples, and the capture bench 0.61 to 0.66 of it at four corners. The dnl bench's stand-ins for the flip-flops' output stages move 7 of the 60 samples' step errors by more than the 0.01 LSB asked against the whole fixture, at most 0.013 LSB, so the item stays open in signoff/pending (ci_two_cores). Earlier runs: the first circuit (commit 683e067) took 3,027 s, the first drawn core (commit 206c321) 3,699 s, commit 28d3701 2,582 s, commit 1996738 2,951 s, commit d1b0210 1,984 s, commit 9e5ff16 2,120 s and commit ed6ea90 2,386 s.

`signoff` is the project's sign-off tool and must be on the PATH, with ngspice 45, KLayout, Magic, netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Benches

Each bench is a Python script under benches/ that writes plain ngspice decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them in the folder that signoff gives it, and prints its figures as `name = value` with the CPU seconds of its run. A deck that a bench wrote can be run again by hand from its run folder with SPICE_USERINIT_DIR pointing there. The measurement code (edge times, period, fine and combined decode, the wrap extension, step widths, start-up) is in rebtick/measure.py, and it and the measurement functions inside the benches have pytest tests under tests/.

| Bench | Circuit | Rows | What it does | CPU a run |
|---|---|---|---|---|
| tune | core, phase buffers and their loads | tune_range, tune_monotonic, tune_step | all 64 codes up and then down in one transient, worse sweep printed | 2.8 to 5.5 min |
| startup | same | startup, startup_mismatch | eight initial states at a corner, the three sticky ones in a mismatch sample; a short record first, lengthened only when the ring has not settled | up to 1 min a corner, 0.4 to 0.6 min a sample |
| drift | same | lsb_drift | trims at the corner, then holds the code at -40 and 85 C | about 1 min |
| capture | the whole macro, run in two decks split at the counter's inputs (the macro with the counter's measured input capacitance, then the counter from the macro's c1b and cclk), merged on one time axis | capture_no_bubble, capture_monotonic, capture_error, power, source_margin, boundary_bubbles, boundary_reversals, boundary_placement | trims on the core, sweeps 16 stops across one period, then stops fired by the ring 0.1 LSB either side of every decode switch and of the wrap | 9 to 14 min |
| dnl | core, buffers, the phase flip-flops' StrongARMs and every buffer load; the flip-flops' output stages, the dummy loads and the counter's clock gates as capacitances measured at the corner, keeping each sample's mismatch (benches/stand_ins.py) | step_error, step_error_fine | one mismatch sample: rounds of stops fired by the ring narrow each of the sixteen flip-flop decisions to a bracket of at most 0.95 ps; also prints how far apart the two flip-flops that judge one crossing decide | 2.5 to 4.2 min |
| divider | a clock through the real phase buffers, the dividers and their flip-flops | divider_speed | clocks the dividers at 0.85 of the corner's own code-0 period | under 1 min |
| trim | core, phase buffers and their loads, then the model | lsb_trimmed, trim_search, model_agreement, lsb_trimmed_met_corners, trim_search_met_corners, trim_search_bank | fits the model to the core at code 0, each single bit, a supply and a temperature step; runs trim_search on the model in Icarus for the fitted ring, 200 seeds about it (its T0, each weight with its units' mismatch, a ring phase and a ref_clk offset) and 200 seeds whose T0 puts the target inside the bank; simulates the core at the code it kept | 2.4 to 3.6 min |
| logic | trim_search, timestamp_decode and rebtick_logic around the model | logic_bench, logic_reset | the search on the five corners' fitted parameter sets and four moved rings each, 200 reads across every decode switch and the wrap at 4 and 480 ns, and the reset test | 0.2 min |
| flow | rebtick_logic | logic_routed, logic_slack | the stock OpenROAD flow, then timing at the slow and fast libraries one at a time with 5% derate | 7.0 to 9.1 min |
| step (signoff/core.toml) | core alone | core_step | the first step and every carry of the bank | about 1 min |

benches/blocks/saff_check.py is the block bench that the flip-flops and capture bank passed before they joined the macro.

## Documents

- doc/datasheet.rst: what the macro does, pins, timing, the trim procedure, results at every corner, power, noise and linearity
- doc/design_review.rst: faults found in the plan, the first circuit and the drawn core, and what covers them
- doc/design_notes.rst: design failures met so far with cause and fix, the ring attempts, the drawn core, the crossed corners, the model, trim and logic, and the CPU of CI
- doc/attempts/: the records of the tuning-range attempts that the lock names
