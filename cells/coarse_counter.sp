* coarse_counter: 9-bit count of c1 cycles (A), its shadow (B) and their capture registers

.subckt coarse_counter c1b cclk a_cap0 a_cap1 a_cap2 a_cap3 a_cap4 a_cap5 a_cap6 a_cap7 a_cap8
+ b_cap0 b_cap1 b_cap2 b_cap3 b_cap4 b_cap5 b_cap6 b_cap7 b_cap8 cnt_clk wrap vdd vss

* clocks
* a_clk rises when c1 falls and drives nine flip-flop clocks. It takes c1b, the early side of
* the pair, through one buf_4, so A settles about two gate delays sooner than through c1.
* b_clk only has to settle within half a c1 cycle, so inv_2 on a_clk does.
xclka a_clk c1b vdd vss sg13g2_buf_4
xclkb b_clk a_clk vdd vss sg13g2_inv_2

* reset pins held inactive
xtie0 tie0 vdd vss sg13g2_tiehi
xtie1 tie1 vdd vss sg13g2_tiehi

* counter A
xa0 a0 a0n a_clk a0n tie0 vdd vss sg13g2_dfrbp_1
xa1 a1 a_clk na1 tie0 vdd vss sg13g2_dfrbpq_1
xa2 a2 a_clk na2 tie0 vdd vss sg13g2_dfrbpq_1
xa3 a3 a_clk na3 tie0 vdd vss sg13g2_dfrbpq_1
xa4 a4 a_clk na4 tie0 vdd vss sg13g2_dfrbpq_1
xa5 a5 a_clk na5 tie0 vdd vss sg13g2_dfrbpq_1
xa6 a6 a_clk na6 tie0 vdd vss sg13g2_dfrbpq_1
xa7 a7 a_clk na7 tie0 vdd vss sg13g2_dfrbpq_1
xa8 a8 a_clk na8 tie0 vdd vss sg13g2_dfrbpq_1

* carry lookahead, two gate levels at most
xlo a_low a0 a1 a2 a3 vdd vss sg13g2_and4_1
xhi a_high a4 a5 a6 a7 vdd vss sg13g2_and4_1
xt2 t2 a0 a1 vdd vss sg13g2_and2_1
xt3 t3 a0 a1 a2 vdd vss sg13g2_and3_1
xt5 t5 a_low a4 vdd vss sg13g2_and2_1
xt6 t6 a_low a4 a5 vdd vss sg13g2_and3_1
xt7 t7 a_low a4 a5 a6 vdd vss sg13g2_and4_1
xt8 t8 a_low a_high vdd vss sg13g2_and2_1

* next state
xn1 na1 a1 a0 vdd vss sg13g2_xor2_1
xn2 na2 a2 t2 vdd vss sg13g2_xor2_1
xn3 na3 a3 t3 vdd vss sg13g2_xor2_1
xn4 na4 a4 a_low vdd vss sg13g2_xor2_1
xn5 na5 a5 t5 vdd vss sg13g2_xor2_1
xn6 na6 a6 t6 vdd vss sg13g2_xor2_1
xn7 na7 a7 t7 vdd vss sg13g2_xor2_1
xn8 na8 a8 t8 vdd vss sg13g2_xor2_1

* shadow B, loaded half a c1 cycle after A steps
xb0 b0 b_clk a0 tie0 vdd vss sg13g2_dfrbpq_1
xb1 b1 b_clk a1 tie0 vdd vss sg13g2_dfrbpq_1
xb2 b2 b_clk a2 tie0 vdd vss sg13g2_dfrbpq_1
xb3 b3 b_clk a3 tie0 vdd vss sg13g2_dfrbpq_1
xb4 b4 b_clk a4 tie0 vdd vss sg13g2_dfrbpq_1
xb5 b5 b_clk a5 tie0 vdd vss sg13g2_dfrbpq_1
xb6 b6 b_clk a6 tie0 vdd vss sg13g2_dfrbpq_1
xb7 b7 b_clk a7 tie0 vdd vss sg13g2_dfrbpq_1
xb8 b8 b_clk a8 tie0 vdd vss sg13g2_dfrbpq_1

* capture on cclk, which drives the 18 clocks directly
xca0 a_cap0 cclk a0 tie1 vdd vss sg13g2_dfrbpq_1
xca1 a_cap1 cclk a1 tie1 vdd vss sg13g2_dfrbpq_1
xca2 a_cap2 cclk a2 tie1 vdd vss sg13g2_dfrbpq_1
xca3 a_cap3 cclk a3 tie1 vdd vss sg13g2_dfrbpq_1
xca4 a_cap4 cclk a4 tie1 vdd vss sg13g2_dfrbpq_1
xca5 a_cap5 cclk a5 tie1 vdd vss sg13g2_dfrbpq_1
xca6 a_cap6 cclk a6 tie1 vdd vss sg13g2_dfrbpq_1
xca7 a_cap7 cclk a7 tie1 vdd vss sg13g2_dfrbpq_1
xca8 a_cap8 cclk a8 tie1 vdd vss sg13g2_dfrbpq_1
xcb0 b_cap0 cclk b0 tie1 vdd vss sg13g2_dfrbpq_1
xcb1 b_cap1 cclk b1 tie1 vdd vss sg13g2_dfrbpq_1
xcb2 b_cap2 cclk b2 tie1 vdd vss sg13g2_dfrbpq_1
xcb3 b_cap3 cclk b3 tie1 vdd vss sg13g2_dfrbpq_1
xcb4 b_cap4 cclk b4 tie1 vdd vss sg13g2_dfrbpq_1
xcb5 b_cap5 cclk b5 tie1 vdd vss sg13g2_dfrbpq_1
xcb6 b_cap6 cclk b6 tie1 vdd vss sg13g2_dfrbpq_1
xcb7 b_cap7 cclk b7 tie1 vdd vss sg13g2_dfrbpq_1
xcb8 b_cap8 cclk b8 tie1 vdd vss sg13g2_dfrbpq_1

* ring/16 for the slow logic
xcnt cnt_clk a1 vdd vss sg13g2_buf_2

* live top bit of A, whose falls the microcontroller counts
xwrap wrap a8 vdd vss sg13g2_buf_2

.ends coarse_counter
