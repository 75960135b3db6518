* saff: StrongARM sense-amplifier flip-flop with a Nikolic output latch

.subckt saff inp inn clk q qb vdd vss

* tail, wide so the clock edge rather than the tail sets the start of evaluation
xtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* The tail is precharged to vdd. Left floating, it charged through the input pair only in
* subthreshold (0.46 V 450 ps after a decision, 0.91 V after a long idle at ss_cold), and the
* sampling instant moved by several picoseconds with the time since the last stop.
xprt tail clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 3 um for matching (about 9 mV one sigma across the pair) at 3 to 6 fF per input
xina da inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xinb db inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* The inputs swap rail within tens of picoseconds of a decision, which would leave the winning
* side's internal node floating and the outputs hung mid-rail. An always-on short keeps a path to the
* tail. A fifth of the input width costs little gain and speeds the late decisions.
xshort da vdd db vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* regeneration, nmos wider than the pmos because the nmos pair sets the decision time
xnla oa ob da vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xnlb ob oa db vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpla oa ob vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xplb ob oa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* precharge, wide enough that a short clock low time at ss leaves no memory of the last decision
xpra oa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprb ob clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprc da clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprd db clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set and reset inverters, pmos heavy so they trip early on a falling output
xpia sa oa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnia sa oa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpib sb ob vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnib sb ob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output drivers, sized for about 5 fF on q and qb
xpdq q oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xndq q sb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpdqb qb ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xndqb qb sa vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* keeper, minimum so the drivers overpower it
xpkq q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnkq q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpkqb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnkqb qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends saff
