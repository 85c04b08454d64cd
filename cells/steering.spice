* Current steering switches

.subckt steering vdd vss isrc isnk node chg chg_b ipark

* Steer the charge current
* Both PMOS share one n-well tied to isrc. With its gate at 0 V the on device
* runs as a source follower, so isrc rests at its Vsg (about 0.57 V at 5.5 uA)
* whether the current goes to node or to vss.
XMP1 node chg_b isrc isrc sg13_lv_pmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ W/L for Vsg 0.57 V at 5.5 uA, long L against DIBL
XMP2 vss chg isrc isrc sg13_lv_pmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ equal to XMP1 so isrc holds in both states

* Steer the discharge current
XMN1 node chg_b isnk vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode drop 15 mV at 7.4 uA, ss, node 0.52 V
XMN2 park chg isnk vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ minimum L, 10 mV drop at ss and 1.08 V, so the park level hardly moves with the gate drive

* Park isnk at a fixed level
* The 80 fF on isnk share charge with node at every reversal, so isnk must not
* rest at vdd less a Vgs. The follower copies the lower diode of the stack onto
* park, which holds isnk near 0.42 V at ss and -20 C and 0.33 V at ff and 85 C
* at any supply. XMN6 keeps the follower on while XMN2 is open, because a
* floating park stopped the ff transient with a time step too small.
XMN3 vdd ipark park vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ six fingers of XMN4 carry 6.5 uA at code 32, same density
XMN4 ipark ipark stack vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.04 uA, source near park so the body effect matches XMN3
XMN5 stack stack vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the park level, keeps ipark at 0.78 V at ss, -20 C
XMN6 park stack vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of XMN5, 1 uA

* Cancel switch injection
* The dummies are driven by chg, opposite to the node switches, and take back
* most of the gate charge that XMN1 and XMP1 put on node at a reversal.
XMD1 node chg node vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/4 of XMN1, set on the node step at three corners
XMD2 node chg node isrc sg13_lv_pmos w=1.3u l=1u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ half of XMP1, in the isrc well

.ends steering
