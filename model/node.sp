Pewcap node currents and capacitance with the loop broken at the node

.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/cells/pewcap.spice
.include $ROOT/benches/drivers.spice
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

* Code and select, and the supply for the control section's code sources
.include $ROOT/benches/static_code.spice
.csparam supply = {vdd}

* Hold the node, move it to level within 20 ns, rest there, move it to start
* within 20 ns, rest again, then ramp it to finish at the given slope. A
* discharge ramp starts from below too, because an operating point above the
* window failed at ss and -20 C; the move to level above the window sets the
* comparator instead. The DC sweeps move vnode.
.param hold=0.25 level=0.25 start=0.25 finish=0.5 slope=1e6 level_rest=10n start_rest=10n
.param level_at=30n start_at={level_at + level_rest + 20n} ramp_start={start_at + start_rest}
.param ramp_end={ramp_start + abs(finish - start) / slope}
vnode node_drive 0 dc {hold} pwl(0 {hold} 10n {hold} {level_at} {level} {level_at + level_rest} {level}
+ {start_at} {start} {ramp_start} {start} {ramp_end} {finish})
rnode node_drive xdut.node 1m
