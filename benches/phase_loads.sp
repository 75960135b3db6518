* phase_loads: what each phase buffer drives in the macro, as gate capacitance
* Two flip-flop inputs (2.9 fF each with the clock low) and two TSPC clock inputs
* (6.8 fF each), from the block benches at tt. The dnl and capture benches use the real blocks.

.subckt phase_loads bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vdd vss
cl0 bp0 vss 20f
cl1 bp1 vss 20f
cl2 bp2 vss 20f
cl3 bp3 vss 20f
cl4 bp4 vss 20f
cl5 bp5 vss 20f
cl6 bp6 vss 20f
cl7 bp7 vss 20f
.ends phase_loads
