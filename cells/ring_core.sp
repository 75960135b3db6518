* ring_core: four-stage pseudo-differential ring, eight phases
* Node ph(j) is driven from ph(j+3 mod 8), so rising edges run ph0..ph7, T/8 apart,
* and ph(k+4) is the complement of ph(k). The stage 0 inverters close the loop across.

.subckt ring_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* forward inverters, ph(j) = not ph(j+3)
* 12u/6u in four fingers: one bank unit is then a 2.3% step at ss_hot
xpf0 ph0 ph3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf0 ph0 ph3 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xpf1 ph1 ph4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf1 ph1 ph4 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xpf2 ph2 ph5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf2 ph2 ph5 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xpf3 ph3 ph6 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf3 ph3 ph6 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xpf4 ph4 ph7 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf4 ph4 ph7 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xpf5 ph5 ph0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf5 ph5 ph0 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xpf6 ph6 ph1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf6 ph6 ph1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
xpf7 ph7 ph2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xnf7 ph7 ph2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* cross-coupled keepers across ph(k), ph(k+4)
* Keepers are two thirds of the forward drive. At a third the common-mode state
* (ph k = ph k+4) latches, and at a half a slow mixed mode outlives 20 ns at tt and ff_hot.
xpk0 ph0 ph4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk0 ph0 ph4 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpk4 ph4 ph0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk4 ph4 ph0 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpk1 ph1 ph5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk1 ph1 ph5 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpk5 ph5 ph1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk5 ph5 ph1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpk2 ph2 ph6 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk2 ph2 ph6 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpk6 ph6 ph2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk6 ph6 ph2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpk3 ph3 ph7 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk3 ph3 ph7 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpk7 ph7 ph3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xnk7 ph7 ph3 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

.ends ring_core
