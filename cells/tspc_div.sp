* tspc_div: ring/2 and ring/4 TSPC dividers with their half-period copies

.subckt tspc_div bp0 bp4 c0 c0b c1 c1b c4 c4b c5 c5b vdd vss

* Every state of (c1, c0) is a count state, so the dividers need no reset.

* flop 0, c0 = ring/2, data straight from c0b
* stage 1 only has to settle while bp0 is low, so it stays small
xp0d u0 c0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0k x0 bp0 u0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn0d x0 c0b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* stage 2 puts the clock device on top and precharges the stack node v0, so the
* rising edge neither shares charge off y0 nor couples x0 down through xn0x
xp0y y0 bp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn0y y0 bp0 v0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn0x v0 x0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp0v v0 bp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 3 drives c0b and its comparator directly, wide enough to slew about 14 fF
* inside the 95 ps high phase of bp0 at ff_cold
xp0z c0b y0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn0z c0b y0 w0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn0w w0 bp0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* c0 inverter sized for 5 fF plus the xor and latch inputs
xp0c c0 c0b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn0c c0 c0b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* long weak keeper holds c0b while bp0 is low; stage 3 overrides it
xp0h c0b c0 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn0h c0b c0 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* flop 1, c1 toggles when c0 is high, sized as flop 0
xp1d u1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1k x1 bp0 u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1d x1 d1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xp1y y1 bp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1y y1 bp0 v1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn1x v1 x1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp1v v1 bp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1z c1b y1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn1z c1b y1 w1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn1w w1 bp0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xp1c c1 c1b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn1c c1 c1b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1h c1b c1 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1h c1b c1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* c4 and c5 come from TSPC latches that are open while bp4 is high. c0 can settle
* as late as 250 ps after bp0 at ss_hot, too close to bp4 for a flip-flop's setup,
* and a latch simply passes a late c0 on. c0 never moves while bp4 is high.

* latch 4, c4 follows c0
* clock devices widened so each latch loads bp4 like one flop loads bp0
xp4d a4 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4k a4 bp4 s4 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xn4d s4 c0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp4a c4 a4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4j c4 bp4 r4 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xn4a r4 a4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output inverter for 5 fF, keeper as in the flops
xp4c c4b c4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4c c4b c4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4h c4 c4b vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn4h c4 c4b vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch 5, c5 follows c1, sized as latch 4
xp5d a5 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5k a5 bp4 s5 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xn5d s5 c1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp5a c5 a5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5j c5 bp4 r5 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xn5a r5 a5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp5c c5b c5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5c c5b c5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5h c5 c5b vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn5h c5 c5b vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* d1 = c1 xor c0, static CMOS on both rails of each bit
* two-high stacks at about twice minimum, it has most of a period to settle
xpxa t1 c1b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xpxb d1 c0 t1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xpxc t2 c1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xpxd d1 c0b t2 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xnxa d1 c1 t3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnxb t3 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnxc d1 c1b t4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnxd t4 c0b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends tspc_div
