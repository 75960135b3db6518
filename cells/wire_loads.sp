* wire_loads: estimated routing capacitance, dropped once a block is extracted
* Buffer outputs run about 80 um to their flip-flops and dividers. The phase rails
* are in the drawn core's extraction.

.subckt phase_wires bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vss
cw0 bp0 vss 8f
cw1 bp1 vss 8f
cw2 bp2 vss 8f
cw3 bp3 vss 8f
cw4 bp4 vss 8f
cw5 bp5 vss 8f
cw6 bp6 vss 8f
cw7 bp7 vss 8f
.ends phase_wires
