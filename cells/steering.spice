* Current steering switches

.subckt steering vdd vss isrc isnk node chg chg_b

* Steer the charge current
* Both PMOS share one n-well tied to isrc. With its gate at 0 V the on device
* runs as a source follower, so isrc rests at its Vsg (about 0.57 V at 5.5 uA)
* whether the current goes to node or to vss.
XMP1 node chg_b isrc isrc sg13_lv_pmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ W/L for Vsg 0.57 V at 5.5 uA, long L against DIBL
XMP2 vss chg isrc isrc sg13_lv_pmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ equal to XMP1 so isrc holds in both states

* Steer the discharge current
XMN1 node chg_b isnk vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode drop 15 mV at 7.4 uA, ss, node 0.52 V
XMN2 vdd chg isnk vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks isnk near vdd - 0.6 V, long L for low leakage

* Cancel switch injection
* The dummies are driven by chg, opposite to the node switches, and take back
* most of the gate charge that XMN1 and XMP1 put on node at a reversal.
XMD1 node chg node vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/4 of XMN1, set on the node step at three corners
XMD2 node chg node isrc sg13_lv_pmos w=1.3u l=1u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ half of XMP1, in the isrc well

* Add wire loads
Cw1 isrc vss 2f
Cw2 isnk vss 2f
Cw3 node vss 2f

.ends steering
