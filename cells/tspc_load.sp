* tspc_load: dummy clock load equal to one divider flop on its clock

.subckt tspc_load clk vdd vss
* the flop's clock gates, 1.4u of pmos and 2.8u of nmos, as gate capacitors
xp vdd clk vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xn vss clk vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 as=0.952p ad=0.532p ps=6.96u pd=3.56u
.ends tspc_load
