* dnl_fixture: the macro's ring, buffers and phase flip-flops with every buffer load in place
* The dividers and counter are left out. On bp0 and bp4 their clock inputs are replaced by
* the same dummy stages that load the other six outputs, so each crossing sees the macro's load.
* The bench judges the flip-flops inside their StrongARMs, so the parts it does not judge (the
* flip-flops' output stages, the dummy stages and the counter's clock gates) are stand-ins that
* benches/stand_ins.py writes for each run: the capacitance each puts on its input, measured at
* the corner, and the kit's mismatch draws of each device, so every other device keeps its own.
* The stop tree's parallel leaves and branches are simulated as one device each (stop_tree_merged).

.subckt dnl_fixture vdd vss stop code0 code1 code2 code3 code4 code5 q0 q1 q2 q3 q4 q5 q6 q7
xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 code0 code1 code2 code3 code4 code5 vdd vss core
xbuf0 ph0 bp0 vdd vss phase_buffer
xbuf1 ph1 bp1 vdd vss phase_buffer
xbuf2 ph2 bp2 vdd vss phase_buffer
xbuf3 ph3 bp3 vdd vss phase_buffer
xbuf4 ph4 bp4 vdd vss phase_buffer
xbuf5 ph5 bp5 vdd vss phase_buffer
xbuf6 ph6 bp6 vdd vss phase_buffer
xbuf7 ph7 bp7 vdd vss phase_buffer
xbufwires bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vss phase_wires
xdummy0a bp0 vdd vss tspc_load_stand_in
xdummy0b bp0 vdd vss tspc_load_stand_in
xdummy1a bp1 vdd vss tspc_load_stand_in
xdummy1b bp1 vdd vss tspc_load_stand_in
xdummy2a bp2 vdd vss tspc_load_stand_in
xdummy2b bp2 vdd vss tspc_load_stand_in
xdummy3a bp3 vdd vss tspc_load_stand_in
xdummy3b bp3 vdd vss tspc_load_stand_in
xdummy4a bp4 vdd vss tspc_load_stand_in
xdummy4b bp4 vdd vss tspc_load_stand_in
xdummy5a bp5 vdd vss tspc_load_stand_in
xdummy5b bp5 vdd vss tspc_load_stand_in
xdummy6a bp6 vdd vss tspc_load_stand_in
xdummy6b bp6 vdd vss tspc_load_stand_in
xdummy7a bp7 vdd vss tspc_load_stand_in
xdummy7b bp7 vdd vss tspc_load_stand_in

* the phase flip-flops on the stop tree, with the four counter flip-flops as their clock loads
xtree stop clk cclk vdd vss stop_tree_merged
xcapture bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 clk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss phase_flops_judged
xcount0 clk vdd vss saff_clock_stand_in
xcount1 clk vdd vss saff_clock_stand_in
xcount2 clk vdd vss saff_clock_stand_in
xcount3 clk vdd vss saff_clock_stand_in
* the counter's eighteen capture clocks
ccclk cclk vss 45f
.ends dnl_fixture

* the clock gates of one saff (tail, and the precharge of oa, ob, da, db and tail), from which
* the stand-in is measured
.subckt saff_clock_load clk vdd vss
xn vss clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp vdd clk vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=5 as=1.43p ad=1.43p ps=11.72u pd=11.72u
.ends saff_clock_load
