Pewcap node currents and capacitance with the loop broken at the node

.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/cells/pewcap.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/static_code.spice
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

* Hold the node, move it to start within 100 ns, rest there, then ramp it
* to finish at the given slope. A discharge ramp starts from below too,
* because an operating point above the window failed at ss and -20 C; the
* quick move through the window sets the comparator instead. The DC sweeps
* move vnode itself.
.param hold=0.25 start=0.25 finish=0.5 slope=1e6
.param ramp_start=500n ramp_end={ramp_start + abs(finish - start) / slope}
vnode node_drive 0 dc {hold} pwl(0 {hold} 100n {hold} 200n {start} {ramp_start} {start} {ramp_end} {finish})
rnode node_drive xdut.node 1m
