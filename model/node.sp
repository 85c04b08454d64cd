Pewcap node currents and capacitance with the loop broken at the node

.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/cells/pewcap.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/static_code.spice
.param upper=0.5 lower=0.3 rest=0.25 slope=1e6 span=0.2
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}

* Threshold through its source impedance
vthreshold threshold 0 {vthr}
rthreshold threshold vthr 10k
cthreshold vthr 0 1p

* The oscillator, its node held by a source, the sensor pin left open
xdut vdd 0 ibias vthr sensor sel_ref trim5 trim4 trim3 trim2 trim1 trim0 osc pewcap
xload osc_pad osc vdig 0 sg13g2_buf_1
cload osc_pad 0 20f
rpin sensor 0 1e12

* Ramp the node by span from rest after 300 ns, at the given slope. A
* positive span charges, a negative one discharges.
.param ramp_start=300n ramp_end={ramp_start + abs(span) / slope}
vnode node_drive 0 dc {rest} pwl(0 {rest} {ramp_start} {rest} {ramp_end} {rest + span})
rnode node_drive xdut.node 1m
