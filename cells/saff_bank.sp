* saff_bank: twelve StrongARM flip-flops on one balanced stop tree

.subckt saff_bank bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 c0 c0b c1 c1b c4 c4b c5 c5b stop q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3 cclk vdd vss
xtree stop clk cclk vdd vss stop_tree
xphase bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 clk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss phase_flops

* counter bit flip-flops
xfd0 c0 c0b clk d0 db0 vdd vss saff
xfd1 c1 c1b clk d1 db1 vdd vss saff
xfd2 c4 c4b clk d2 db2 vdd vss saff
xfd3 c5 c5b clk d3 db3 vdd vss saff
.ends saff_bank

* phase flip-flops, bp(k) against bp(k+4)
.subckt phase_flops bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 clk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xff0 bp0 bp4 clk q0 qb0 vdd vss saff
xff1 bp1 bp5 clk q1 qb1 vdd vss saff
xff2 bp2 bp6 clk q2 qb2 vdd vss saff
xff3 bp3 bp7 clk q3 qb3 vdd vss saff
xff4 bp4 bp0 clk q4 qb4 vdd vss saff
xff5 bp5 bp1 clk q5 qb5 vdd vss saff
xff6 bp6 bp2 clk q6 qb6 vdd vss saff
xff7 bp7 bp3 clk q7 qb7 vdd vss saff
.ends phase_flops

.subckt stop_tree stop clk cclk vdd vss
* stop input, the only gate on the pin, fanout of three onto the trunk
xpin stopb stop vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnin stopb stop vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* trunk, fanout of about 2.5 onto five branches
xptrunk trunk stopb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
xntrunk trunk stopb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* Branches and leaves each drive one shared net rather than a leaf per flip-flop. With separate
* leaves, device mismatch alone spread the twelve clocks over 6.4 ps at ss_cold (3.5 ps of it in
* the branches), far beyond the 1.2 ps that a phase flip-flop and its stop path may add. In
* parallel the stages share one edge, so their mismatch moves every clock together.

* branches, four in parallel onto the leaf inputs
xpbr0 branch trunk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xnbr0 branch trunk vss vss sg13_lv_nmos w=3u l=0.13u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u
xpbr1 branch trunk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xnbr1 branch trunk vss vss sg13_lv_nmos w=3u l=0.13u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u
xpbr2 branch trunk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xnbr2 branch trunk vss vss sg13_lv_nmos w=3u l=0.13u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u
xpbr3 branch trunk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xnbr3 branch trunk vss vss sg13_lv_nmos w=3u l=0.13u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u
xpbr4 branch4 trunk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xnbr4 branch4 trunk vss vss sg13_lv_nmos w=3u l=0.13u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u

* leaves, twelve in parallel onto the flip-flop clocks, one for each clock pin
* Each leaf is twice as strong as one clock pin needs, to hold the data-dependent pull of the
* tail device on the clock (inputs crossing during the edge) to a few tenths of a picosecond.
xplf0 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf0 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf1 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf1 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf2 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf2 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf3 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf3 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf4 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf4 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf5 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf5 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf6 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf6 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf7 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf7 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf8 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf8 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf9 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf9 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf10 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf10 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xplf11 clk branch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlf11 clk branch vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* coarse capture clock, as wide as three leaves so its branch matches the others
xpcclk cclk branch4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
xncclk cclk branch4 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

.ends stop_tree
