* Steering clock buffer

.subckt buffer vdd vss in chg chg_b osc

* Restore the comparator output
XN0 p in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 fF load on the comparator output
XP0 p in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x NMOS for a centred trip point
XN1 a p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fan-out of 3 from the input stage
XP1 a p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 2x NMOS

* Drive the pad buffer
XN5 osc p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one buf_1 input and 20 fF of routing in 120 ps
XP5 osc p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x NMOS

* Drive chg_b through two inverters
XN2 b a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same drive as the chg pass gate
XP2 b a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 2x NMOS
XN3 chg_b b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ edges near 45 ps into the switch gates
XP3 chg_b b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x NMOS

* Drive chg through a pass gate and one inverter
* The always-on pass gate stands in for an inverter without inverting, so chg
* and chg_b cross within 20 ps of each other.
XN6 a vdd a2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sized with XN2 for equal path delay
XP6 a vss a2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized with XP2
XN4 chg a2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ equal to XN3 to keep the paths matched
XP4 chg a2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ equal to XP3

.ends buffer
