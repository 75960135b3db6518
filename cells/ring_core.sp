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
* Keepers are 7/12 of the forward drive, the weakest that keeps a clean start and the
* tune step. At a third the common-mode state (ph k = ph k+4) latches, at a half a slow
* mixed mode outlives 20 ns at tt and ff_hot, and at 0.53 the ss_hot step reaches 2.5%.
xpk0 ph0 ph4 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk0 ph0 ph4 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u
xpk4 ph4 ph0 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk4 ph4 ph0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u
xpk1 ph1 ph5 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk1 ph1 ph5 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u
xpk5 ph5 ph1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk5 ph5 ph1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u
xpk2 ph2 ph6 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk2 ph2 ph6 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u
xpk6 ph6 ph2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk6 ph6 ph2 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u
xpk3 ph3 ph7 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk3 ph3 ph7 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u
xpk7 ph7 ph3 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xnk7 ph7 ph3 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 as=0.9275p ad=0.665p ps=7.37u pd=5.02u

.ends ring_core
