* phase_buffer: two inverters between a ring node and its flip-flop loads

.subckt phase_buffer in out vdd vss

* input stage, small so the ring node sees about 4 fF
xp1 mid in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn1 mid in vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* output stage, fanout of three onto two flip-flop inputs and two TSPC clocks
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

.ends phase_buffer
