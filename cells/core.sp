* core: the ring and its eight tuning banks, drawn as one cell

.subckt core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 code0 code1 code2 code3 code4 code5 vdd vss
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_core
xbank0 ph0 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
xbank1 ph1 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
xbank2 ph2 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
xbank3 ph3 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
xbank4 ph4 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
xbank5 ph5 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
xbank6 ph6 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
xbank7 ph7 code0 code1 code2 code3 code4 code5 vdd vss tune_bank
.ends core
