* dnl_fixture: the macro's ring, buffers and phase flip-flops with every buffer load in place
* The dividers and counter are left out. On bp0 and bp4 their clock inputs are replaced by
* the same dummy stages that load the other six outputs, so each crossing sees the macro's load.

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
xdummy0a bp0 vdd vss tspc_load
xdummy0b bp0 vdd vss tspc_load
xdummy1a bp1 vdd vss tspc_load
xdummy1b bp1 vdd vss tspc_load
xdummy2a bp2 vdd vss tspc_load
xdummy2b bp2 vdd vss tspc_load
xdummy3a bp3 vdd vss tspc_load
xdummy3b bp3 vdd vss tspc_load
xdummy4a bp4 vdd vss tspc_load
xdummy4b bp4 vdd vss tspc_load
xdummy5a bp5 vdd vss tspc_load
xdummy5b bp5 vdd vss tspc_load
xdummy6a bp6 vdd vss tspc_load
xdummy6b bp6 vdd vss tspc_load
xdummy7a bp7 vdd vss tspc_load
xdummy7b bp7 vdd vss tspc_load

* the phase flip-flops on the stop tree, with the four counter flip-flops as their clock loads
xtree stop clk cclk vdd vss stop_tree
xcapture bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 clk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss phase_flops
xcount0 clk vdd vss saff_clock_load
xcount1 clk vdd vss saff_clock_load
xcount2 clk vdd vss saff_clock_load
xcount3 clk vdd vss saff_clock_load
* the counter's eighteen capture clocks
ccclk cclk vss 45f
.ends dnl_fixture

* the clock gates of one saff (tail, and the precharge of oa, ob, da, db and tail)
.subckt saff_clock_load clk vdd vss
xn vss clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp vdd clk vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=5 as=1.43p ad=1.43p ps=11.72u pd=11.72u
.ends saff_clock_load
