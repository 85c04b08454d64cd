* Hysteretic comparator

.subckt comparator vdd vss node vthr icomp out

* Mirror icomp into the tails
xbias icomp icomp vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 12 units of 5u/1u take the 5 uA, weak inversion keeps Vdsat low
xtail tail icomp vdd vdd sg13_lv_pmos w=300u l=1u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u $ 60 units for 25 uA, latch speed rises with it and the output stage takes the rest of the 30 uA
xtail_out otail icomp vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 5 units, 2 uA bounds the output stage current in both states

* Compare node against vthr
xinput_node left node tail tail sg13_lv_pmos w=8.1u l=0.25u ng=2 as=2.754p ad=1.539p ps=17.56u pd=8.86u $ sets the window with k and leaves the tail 11 mV above Vdsat at ss, short for little drain capacitance per gm
xinput_thr right vthr tail tail sg13_lv_pmos w=8.1u l=0.25u ng=2 as=2.754p ad=1.539p ps=17.56u pd=8.86u $ matches xinput_node

* Load the pair with diodes and the cross-coupled latch
xdiode_left left left vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width for the least latch capacitance, length sets the window sigma near 8 mV
xdiode_right right right vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xdiode_left
xcross_left left right vss vss sg13_lv_nmos w=1.2u l=0.4u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u $ k = 8 fingers of the diode, the smallest k whose window keeps the ss tail headroom
xcross_right right left vss vss sg13_lv_nmos w=1.2u l=0.4u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u $ matches xcross_left

* Read the latch with small gates
xread_left mirror left otail vdd sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ near-minimum gate, under 0.3 fF on the latch node
xread_right stage right otail vdd sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xread_left
xmirror_in mirror mirror vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, it only has to switch the stage
xmirror_out stage mirror vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of xmirror_in

* Drive out
xout_n out stage vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ edges of 0.25 to 0.6 ns into the buffer input
xout_p out stage vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for mobility

* Add estimated routing
cwire_tail tail vss 3f $ wire load
cwire_left left vss 2f $ wire load
cwire_right right vss 2f $ wire load
cwire_otail otail vss 1f $ wire load
cwire_mirror mirror vss 1f $ wire load
cwire_stage stage vss 2f $ wire load

.ends
