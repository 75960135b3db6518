* tspc_div: ring/4 Gray count on bp0 and its half-period copies on bp4

.subckt tspc_div bp0 bp4 c0 c0b c1 c1b c4 c4b c5 c5b vdd vss

* The two flops form a twisted ring, c0 <- not c1 and c1 <- c0, so (c1, c0) counts
* 00, 01, 11, 10 (L = 0..3 in Gray code) with no gate between the flops. A binary count
* put an xor after c0 and missed the 0.85 T(0) clock at ss. Every state is a count
* state, so no reset is needed.

* flop 0, c0b from D = c1b
* stage 1 only has to settle while bp0 is low, so it stays small
xp0d u0 c1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0k x0 bp0 u0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn0d x0 c1b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* stage 2 puts the clock device on top and precharges the stack node v0, so the
* rising edge neither shares charge off y0 nor couples x0 down through xn0x
xp0y y0 bp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn0y y0 bp0 v0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn0x v0 x0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp0v v0 bp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 3 drives c0b and its comparator directly
xp0z c0b y0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn0z c0b y0 w0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn0w w0 bp0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* c0 is the late side of the pair and feeds flop 1, the one path with a gate in it
xp0c c0 c0b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn0c c0 c0b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* long weak keeper holds c0b while bp0 is low; stage 3 overrides it
xp0h c0b c0 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn0h c0b c0 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* flop 1, c1b from D = c0, sized as flop 0
xp1d u1 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1k x1 bp0 u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1d x1 c0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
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

* c4 and c5 come from TSPC latches that are open while bp4 is high. They take the early
* side of each pair (c0b, c1b), which has settled before bp4 rises at every corner, so a
* latch never opens on a moving input.

* latch 4, l4 follows c0b
* Clock devices as wide in total as one flop's, so bp4 carries the load of bp0. The
* clocked pull-down of stage 1 is wide and that of stage 2 narrow, which evens out the
* two edges. The data gates stay small because c0b also has to reach flop 1 in time.
xp4d a4 c0b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn4k a4 bp4 s4 vss sg13_lv_nmos w=4.2u l=0.13u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xn4d s4 c0b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp4a l4 a4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn4j l4 bp4 r4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4a r4 a4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* c4 and c4b both come from inverters after the latch node. The extra inverter holds c4
* at least 0.75 LSB after bp4 at ff_cold, which a single inverter did not.
xp4c c4 l4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4c c4 l4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4h l4 c4 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn4h l4 c4 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp4b c4b c4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4b c4b c4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch 5, l5 follows c1b, sized as latch 4
xp5d a5 c1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn5k a5 bp4 s5 vss sg13_lv_nmos w=4.2u l=0.13u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xn5d s5 c1b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp5a l5 a5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn5j l5 bp4 r5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5a r5 a5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5c c5 l5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5c c5 l5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5h l5 c5 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn5h l5 c5 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp5b c5b c5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5b c5b c5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends tspc_div
