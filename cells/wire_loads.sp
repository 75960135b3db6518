* wire_loads: estimated routing capacitance, dropped once a block is extracted
* Phase rails are about 60 um of Metal2 with shields (0.1 fF/um); buffer outputs
* run about 80 um to their flip-flops and dividers.

.subckt core_wires ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss
cw0 ph0 vss 6f
cw1 ph1 vss 6f
cw2 ph2 vss 6f
cw3 ph3 vss 6f
cw4 ph4 vss 6f
cw5 ph5 vss 6f
cw6 ph6 vss 6f
cw7 ph7 vss 6f
.ends core_wires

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
