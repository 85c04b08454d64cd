* Capacitor selector

.subckt selector vdd vss node sensor refcap sel_ref

* Invert the select
XNI sel_b sel_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static select, minimum drive
XPI sel_b sel_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x NMOS for a centred trip point

* Connect the reference
* Node is the shared inner diffusion of every two-finger device, which halves
* its junction load. Both PMOS sit in one n-well tied to node to remove their
* body effect. A pin driven more than 0.5 V above node forward-biases the
* PMOS junction into that well.
XNR node sel_ref refcap vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ Ron 810 Ohm at ss, -20 C, 0.52 V, L for low leakage
XPR node sel_b refcap node sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ trims Ron at the top, wider adds more well load than it saves

* Connect the sensor
XNS node sel_b sensor vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ equal to XNR so both paths match
XPS node sel_ref sensor node sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ equal to XPR

* Add wire loads
Cw1 sel_b vss 3f
Cw2 sel_ref vss 3f
Cw3 node vss 3f

.ends selector
