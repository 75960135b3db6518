* phase_loads: what each phase buffer drives in the macro, as gate capacitance
* Two flip-flop inputs and two TSPC clock inputs per output, taken from the
* block benches at tt; the dnl and capture benches use the real blocks instead.

.subckt phase_loads bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vdd vss
cl0 bp0 vss 12f
cl1 bp1 vss 12f
cl2 bp2 vss 12f
cl3 bp3 vss 12f
cl4 bp4 vss 12f
cl5 bp5 vss 12f
cl6 bp6 vss 12f
cl7 bp7 vss 12f
.ends phase_loads
