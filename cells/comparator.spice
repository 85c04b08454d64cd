* Hysteretic comparator

.subckt comparator vdd vss node vthr icomp out

* Mirror icomp into the tails
xbias icomp icomp vdd vdd sg13_lv_pmos w=60u l=1u ng=6 as=10.6p ad=11.4p ps=62.1u pd=62.3u $ six 10u/1u fingers take the 5 uA, weak inversion keeps Vdsat low
xtail tail icomp vdd vdd sg13_lv_pmos w=600u l=1u ng=60 as=117p ad=114p ps=643.4u pd=622.8u $ 60 fingers of 10u for 50 uA, load mismatch falls as 1/sqrt(I) and the latch speeds up with it
xtail_out otail icomp vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 5 units, 2 uA bounds the output stage current in both states

* Compare node against vthr
* Tie the pair's well to icomp, under the tail node, so its lower threshold
* leaves the tail above its saturation voltage. The source-to-well junction is
* then forward-biased by up to 0.25 V at ss, -20 C (10 fA) and 0.14 V at ss,
* 85 C (57 pA).
xinput_node left node tail icomp sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ sets the window with k, short for little drain capacitance on the latch, W/L 80 leaves the ss tail 60 mV above its Vdsat
xinput_thr right vthr tail icomp sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matches xinput_node

* Load the pair with diodes and the cross-coupled latch
xdiode_left left left vss vss sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ two minimum fingers in strong inversion, 0.2 um long for less capacitance and delay on the latch nodes at a wider window spread
xdiode_right right right vss vss sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ matches xdiode_left
xcross_left left right vss vss sg13_lv_nmos w=2.4u l=0.2u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u $ k = 8 in 16 fingers of the diode's size, to hold the window that the wider pair would narrow
xcross_right right left vss vss sg13_lv_nmos w=2.4u l=0.2u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u $ matches xcross_left

* Read the latch with small gates
xread_left mirror left otail vdd sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ near-minimum gate, under 0.3 fF on the latch node
xread_right stage right otail vdd sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xread_left
xmirror_in mirror mirror vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, it only has to switch the stage
xmirror_out stage mirror vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of xmirror_in

* Drive out
xout_n out stage vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ edges of 0.25 to 0.6 ns into the buffer input
xout_p out stage vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width for mobility

.ends
