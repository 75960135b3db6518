* Rebtick capturing at tt: sixteen stops across one ring period

* Levels above the leaf cells. signoff supplies the models and the leaf cells, with the core
* as its extraction.
.include ../cells/saff_bank.sp
.include ../cells/tspc_load.sp
.include ../cells/wire_loads.sp
.include ../cells/rebtick.sp

* supply
vsupply vdd 0 {vdd}

* trim code 13
* The capture bench's trim picked code 13 at tt on the extracted core in the run
* `signoff sim signoff/rebtick.toml capture --corner tt --out build/signoff/capture_cases_tt`
* on commit 8ea2f31, and measured a ring period of 497.6 ps in the macro. Each bit is
* driven through 1k, as from a logic gate.
vcode0 codesrc0 0 {vdd}
vcode1 codesrc1 0 0
vcode2 codesrc2 0 {vdd}
vcode3 codesrc3 0 {vdd}
vcode4 codesrc4 0 0
vcode5 codesrc5 0 0
rcode0 codesrc0 code0 1k
rcode1 codesrc1 code1 1k
rcode2 codesrc2 code2 1k
rcode3 codesrc3 code3 1k
rcode4 codesrc4 code4 1k
rcode5 codesrc5 code5 1k

* macro
xmacro vdd 0 stop code0 code1 code2 code3 code4 code5
+ q0 q1 q2 q3 q4 q5 q6 q7 d0 d1 d2 d3
+ a_cap0 a_cap1 a_cap2 a_cap3 a_cap4 a_cap5 a_cap6 a_cap7 a_cap8
+ b_cap0 b_cap1 b_cap2 b_cap3 b_cap4 b_cap5 b_cap6 b_cap7 b_cap8 cnt_clk wrap rebtick

* output loads
cload_q0 q0 0 5f
cload_q1 q1 0 5f
cload_q2 q2 0 5f
cload_q3 q3 0 5f
cload_q4 q4 0 5f
cload_q5 q5 0 5f
cload_q6 q6 0 5f
cload_q7 q7 0 5f
cload_d0 d0 0 5f
cload_d1 d1 0 5f
cload_d2 d2 0 5f
cload_d3 d3 0 5f
cload_a_cap0 a_cap0 0 5f
cload_a_cap1 a_cap1 0 5f
cload_a_cap2 a_cap2 0 5f
cload_a_cap3 a_cap3 0 5f
cload_a_cap4 a_cap4 0 5f
cload_a_cap5 a_cap5 0 5f
cload_a_cap6 a_cap6 0 5f
cload_a_cap7 a_cap7 0 5f
cload_a_cap8 a_cap8 0 5f
cload_b_cap0 b_cap0 0 5f
cload_b_cap1 b_cap1 0 5f
cload_b_cap2 b_cap2 0 5f
cload_b_cap3 b_cap3 0 5f
cload_b_cap4 b_cap4 0 5f
cload_b_cap5 b_cap5 0 5f
cload_b_cap6 b_cap6 0 5f
cload_b_cap7 b_cap7 0 5f
cload_b_cap8 b_cap8 0 5f
cload_cnt_clk cnt_clk 0 5f
cload_wrap wrap 0 5f

* stops
* One stop every 653.1 ps (10.5 LSB of the 497.6 ps period) from 1.1 ns. Each stop lands
* 2.5 LSB later in the period than the one before, so sixteen of them sample the period
* every half LSB. The stop is high for 450 ps, shorter than the 1 ns minimum that the
* datasheet gives at every corner. At tt the flip-flops resolve well within it, because
* their block bench gives clean outputs 110 ps after the clock.
vstop stopsrc 0 pulse(0 {vdd} 1.1n 40p 40p 410p 653.1p)
rstop stopsrc stop 100

* initial state
* The transient starts with uic from the ring running in slot 3 and the dividers at L = 0.
* Every other node starts at ground, as at power-up. The counter is not preset, because
* its flip-flops load their power-up inputs while the clock buffers start, and an .ic on
* their latch nodes does not hold (presets of A = 1 and of B = 511 both came out as 0).
* A starts at 0, and B agrees with it only after its first load at the rise of c1 near
* 1.1 ns. The first stop therefore comes at 1.1 ns and decides in L = 2, where the
* decoder reads A.
.ic v(xmacro.ph0)={vdd} v(xmacro.ph1)={vdd} v(xmacro.ph2)={vdd} v(xmacro.ph3)={vdd}
.ic v(xmacro.ph4)=0 v(xmacro.ph5)=0 v(xmacro.ph6)=0 v(xmacro.ph7)=0
.ic v(xmacro.c0)=0 v(xmacro.c1)=0 v(xmacro.c4)=0 v(xmacro.c5)=0
.ic v(xmacro.c0b)={vdd} v(xmacro.c1b)={vdd} v(xmacro.c4b)={vdd} v(xmacro.c5b)={vdd}
.ic v(xmacro.xdiv.l4)={vdd} v(xmacro.xdiv.l5)={vdd}

.options method=gear reltol=1e-4

* The record ends at 11.54 ns, just before a seventeenth stop would rise, and the last
* capture is read at its end.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(stop) v(xmacro.ph0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(d0) v(d1) v(d2) v(d3)
+ v(a_cap0) v(a_cap1) v(a_cap2) v(a_cap3) v(a_cap4) v(a_cap5) v(a_cap6) v(a_cap7) v(a_cap8)
+ v(b_cap0) v(b_cap1) v(b_cap2) v(b_cap3) v(b_cap4) v(b_cap5) v(b_cap6) v(b_cap7) v(b_cap8)
tran 10p 11.54n uic
wrdata capture_tt.dat v(stop) v(xmacro.ph0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(d0) v(d1) v(d2) v(d3)
+ v(a_cap0) v(a_cap1) v(a_cap2) v(a_cap3) v(a_cap4) v(a_cap5) v(a_cap6) v(a_cap7) v(a_cap8)
+ v(b_cap0) v(b_cap1) v(b_cap2) v(b_cap3) v(b_cap4) v(b_cap5) v(b_cap6) v(b_cap7) v(b_cap8)
quit
.endc

.end
