* Bias mirrors and trim array

.subckt mirrors vdd vss ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense_fb icomp isrc isnk ipark

* Mirror ibias
XNin ibias ibias vss vss sg13_lv_nmos w=2.5u l=8u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u $ five 0.5/8 fingers, strong inversion so the copies carry little Vds error
XNcomp icomp ibias vss vss sg13_lv_nmos w=2.5u l=8u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u $ 1:1, 5 uA to the comparator
XNref pref ibias vss vss sg13_lv_nmos w=2.08u l=8u ng=4 as=0.551p ad=0.395p ps=5.24u pd=3.6u $ four 0.52/8 fingers, 4.16 uA into the array reference, sets code 32 to about 385 ns at tt
XNbpd vbpd ibias vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger, 1 uA for the array cascode bias

* Bias the array cascodes
* The stack copies a unit cascode at the array current density on top of a
* narrow device, so every unit drain sits 0.16 to 0.20 V below vdd. That leaves
* the isrc cascodes saturated with the pin at 0.7 V and vdd at 1.08 V.
XPbpd vbpd_s vbpd vdd vdd sg13_lv_pmos w=1u l=2.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ length sets the unit Vsd, 20 to 25 mV above Vdsat at all corners
XPbpd_c vbpd vbpd vbpd_s vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 cascode units at 1 uA, same density as the array cascodes

* Set the array unit
* The reference carries four times the array's 16-unit share, so its gm
* settles the pref line, some 200 unit gates, soon after power-up.
XPref pref_s pref vdd vdd sg13_lv_pmos w=32u l=6u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u $ 64 unit fingers at 4.16 uA, one unit is 65 nA
XPref_c pref vbpd pref_s vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 64 cascode units, 4 um fingers, holds the reference at the unit Vsd

* Add the fixed part of isrc
XPfix fix_s pref vdd vdd sg13_lv_pmos w=29u l=6u ng=58 as=5.66p ad=5.51p ps=52.64u pd=51.04u $ 58 units
XPfix_half fix_s pref vdd vdd sg13_lv_pmos w=0.25u l=6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ half unit, fixed part is 58.5 units or 0.65 Inom
XPfix_c isrc vbpd fix_s vdd sg13_lv_pmos w=14.6u l=0.5u ng=4 as=3.869p ad=2.774p ps=24.02u pd=16.12u $ 0.25 um per unit, weak inversion for a low Vdsat

* Build the binary bits
* Units are 0.5/6 fingers, long enough for a 0.14 LSB sigma on the 31 to 32
* step. Bits are widened, never multiplied, and each draws its own mismatch.
* The cascodes hold the unit drains still when a bit moves, which keeps code
* changes off the pref line.
XPbit0 bit0_s pref vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 unit
XPbit0_c bit0 vbpd bit0_s vdd sg13_lv_pmos w=0.25u l=0.5u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ 0.25 um per unit
XPbit1 bit1_s pref vdd vdd sg13_lv_pmos w=1u l=6u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 2 units
XPbit1_c bit1 vbpd bit1_s vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 um per unit
XPbit2 bit2_s pref vdd vdd sg13_lv_pmos w=2u l=6u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u $ 4 units
XPbit2_c bit2 vbpd bit2_s vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.25 um per unit
XPbit3 bit3_s pref vdd vdd sg13_lv_pmos w=4u l=6u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ 8 units
XPbit3_c bit3 vbpd bit3_s vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25 um per unit
XPbit4 bit4_s pref vdd vdd sg13_lv_pmos w=8u l=6u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 units
XPbit4_c bit4 vbpd bit4_s vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 um per unit
XPbit5 bit5_s pref vdd vdd sg13_lv_pmos w=16u l=6u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ 32 units
XPbit5_c bit5 vbpd bit5_s vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 0.25 um per unit, 4 um fingers

* Steer the bits
* A set bit goes to isrc, a cleared bit into the isnk pin, where it cancels part
* of the fixed sink current. Both outputs therefore follow the code with the same
* unit steps, and the only nodes that move with the code are the bit drains of a
* few fF. The isnk side needs the PMOS as well, because at ss the NMOS alone
* cannot pass bit 5 with the pin at 0.55 V.
XPon0 isrc en0_b bit0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum length and small, little gate charge into the pins
XNoff0 isnk en0_b bit0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes low pin voltages
XPoff0 isnk en0 bit0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes high pin voltages
XPon1 isrc en1_b bit1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPon0
XNoff1 isnk en1_b bit1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNoff0
XPoff1 isnk en1 bit1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPoff0
XPon2 isrc en2_b bit2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPon0
XNoff2 isnk en2_b bit2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNoff0
XPoff2 isnk en2 bit2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPoff0
XPon3 isrc en3_b bit3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPon0
XNoff3 isnk en3_b bit3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNoff0
XPoff3 isnk en3 bit3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPoff0
XPon4 isrc en4_b bit4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPon0
XNoff4 isnk en4_b bit4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNoff0
XPoff4 isnk en4 bit4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPoff0
XPon5 isrc en5_b bit5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPon0, 2 uA in triode
XNoff5 isnk en5_b bit5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNoff0
XPoff5 isnk en5 bit5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XPoff0

* Buffer the trim inputs
XNinv0a en0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv0a en0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv0b en0 en0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv0b en0 en0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv1a en1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv1a en1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv1b en1 en1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv1b en1 en1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv2a en2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv2a en2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv2b en2 en2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv2b en2 en2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv3a en3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv3a en3_b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv3b en3 en3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv3b en3 en3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv4a en4_b trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv4a en4_b trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv4b en4 en4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv4b en4 en4_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv5a en5_b trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv5a en5_b trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv5b en5 en5_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv5b en5 en5_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Copy the array total into the sink replica
* The replica is three of the nine sink fingers and gets a third of the array
* total (40.5 units). The follower drops the sink gate below the sense node to
* keep the replica cascode saturated at ff and 85 C, where the sink Vgs is only
* 0.19 V.
XPsref sref_s pref vdd vdd sg13_lv_pmos w=20u l=6u ng=40 as=3.95p ad=3.8p ps=36.8u pd=35.2u $ 40 units
XPsref_half sref_s pref vdd vdd sg13_lv_pmos w=0.25u l=6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ half unit, 40.5 units = 121.5 / 3
XPsref_c sense vbpd sref_s vdd sg13_lv_pmos w=10.2u l=0.5u ng=3 as=2.448p ad=2.448p ps=15.04u pd=15.04u $ 0.25 um per unit, 3.4 um fingers
XNrep rep_s nsink_g vss vss sg13_lv_nmos w=12u l=5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ three sink fingers, 60 um2 keeps the isrc/isnk sigma near 1.7 %
XNrep_c sense vbn rep_s vss sg13_lv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ three cascode fingers, replica drain at the sink Vds
* The follower gate is the sense_fb port, tied to sense outside the cell. It is
* the loop's break point for the stability testbench.
XNfollow vdd sense_fb nsink_g vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ moderate inversion, shifts down by 0.29 to 0.41 V
XNload nsink_g nsink_g vss vss sg13_lv_nmos w=5u l=1.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ diode load, its gm puts the sink gate pole well above the loop crossover
* Use an NMOS capacitor, because sense rests at 0.73 V at ss, too close to vdd
* for a PMOS one to stay inverted.
XNcap vss sense vss vss sg13_lv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ about 1 pF, phase margin 67 to 70 degrees at the three corners

* Sink the fixed current
* The sink carries a fixed 121.5 units from a gate that never moves with the
* code. isnk is that current less the cleared bits.
XNsink sink_s nsink_g vss vss sg13_lv_nmos w=36u l=5u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ nine 4/5 fingers, weak inversion, long against DIBL at a 0.12 to 0.17 V Vds
XNsink_c isnk vbn sink_s vss sg13_lv_nmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u $ W/L 45, weak inversion, holds isnk within 0.4 % down to a 0.26 V pin

* Bias the NMOS cascodes
XPbn vbn pref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 uA, fast enough to settle vbn at power-up
XNbn vbn vbn vss vss sg13_lv_nmos w=2.4u l=8u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ sets the sink Vds to 0.12 V at ss and 0.17 V at ff 85 C

* Feed the park bias of the steering
XPpark park_s pref vdd vdd sg13_lv_pmos w=8u l=6u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 units, 1.04 uA
XPpark_c ipark vbpd park_s vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 cascode units

.ends mirrors
