* Hysteretic comparator

.subckt comparator vdd vss node vthr icomp out

* Mirror icomp into the tails
xbias icomp icomp vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 12 units of 5u/1u take the 5 uA, weak inversion keeps Vdsat low
xtail tail icomp vdd vdd sg13_lv_pmos w=600u l=1u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u $ 120 units for 50 uA, load mismatch falls as 1/sqrt(I) and the latch speeds up with it
xtail_out otail icomp vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 5 units, 2 uA bounds the output stage current in both states

* Compare node against vthr
xinput_node left node tail tail sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ sets the window with k, short for little drain capacitance on the latch, W/L 60 leaves the ss tail 90 mV
xinput_thr right vthr tail tail sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ matches xinput_node

* Load the pair with diodes and the cross-coupled latch
xdiode_left left left vss vss sg13_lv_nmos w=0.3u l=0.4u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ two minimum fingers, strong inversion, so the window sigma goes as 1/(L sqrt(I)) and not with W
xdiode_right right right vss vss sg13_lv_nmos w=0.3u l=0.4u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ matches xdiode_left
xcross_left left right vss vss sg13_lv_nmos w=2.1u l=0.4u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u $ k = 7 in 14 fingers of the diode's size, less latch capacitance than k = 8
xcross_right right left vss vss sg13_lv_nmos w=2.1u l=0.4u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u $ matches xcross_left

* Read the latch with small gates
xread_left mirror left otail vdd sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ near-minimum gate, under 0.3 fF on the latch node
xread_right stage right otail vdd sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xread_left
xmirror_in mirror mirror vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, it only has to switch the stage
xmirror_out stage mirror vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of xmirror_in

* Drive out
xout_n out stage vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ edges of 0.25 to 0.6 ns into the buffer input
xout_p out stage vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for mobility

.ends
