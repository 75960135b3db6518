* rebtick: the macro, blocks wired together

.subckt rebtick vdd vss stop code0 code1 code2 code3 code4 code5
+ q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3
+ a_cap0 a_cap1 a_cap2 a_cap3 a_cap4 a_cap5 a_cap6 a_cap7 a_cap8
+ b_cap0 b_cap1 b_cap2 b_cap3 b_cap4 b_cap5 b_cap6 b_cap7 b_cap8 cnt_clk wrap

* ring and banks
xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 code0 code1 code2 code3 code4 code5 vdd vss core

* phase buffers
xbuf0 ph0 bp0 vdd vss phase_buffer
xbuf1 ph1 bp1 vdd vss phase_buffer
xbuf2 ph2 bp2 vdd vss phase_buffer
xbuf3 ph3 bp3 vdd vss phase_buffer
xbuf4 ph4 bp4 vdd vss phase_buffer
xbuf5 ph5 bp5 vdd vss phase_buffer
xbuf6 ph6 bp6 vdd vss phase_buffer
xbuf7 ph7 bp7 vdd vss phase_buffer
xbufwires bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vss phase_wires

* dividers on bp0 and bp4, dummy clock loads on the other six
* Each output carries two TSPC clock loads, so every crossing sees the same load.
xdiv bp0 bp4 c0 c0b c1 c1b c4 c4b c5 c5b vdd vss tspc_div
xdummy1a bp1 vdd vss tspc_load
xdummy1b bp1 vdd vss tspc_load
xdummy2a bp2 vdd vss tspc_load
xdummy2b bp2 vdd vss tspc_load
xdummy3a bp3 vdd vss tspc_load
xdummy3b bp3 vdd vss tspc_load
xdummy5a bp5 vdd vss tspc_load
xdummy5b bp5 vdd vss tspc_load
xdummy6a bp6 vdd vss tspc_load
xdummy6b bp6 vdd vss tspc_load
xdummy7a bp7 vdd vss tspc_load
xdummy7b bp7 vdd vss tspc_load

* capture
xcapture bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 c0 c0b c1 c1b c4 c4b c5 c5b stop
+ q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3 cclk vdd vss saff_bank
xcount c1b cclk a_cap0 a_cap1 a_cap2 a_cap3 a_cap4 a_cap5 a_cap6 a_cap7 a_cap8
+ b_cap0 b_cap1 b_cap2 b_cap3 b_cap4 b_cap5 b_cap6 b_cap7 b_cap8 cnt_clk wrap vdd vss coarse_counter

.ends rebtick
