Pewcap comparator window from a DC sweep

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4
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

* Sweep source on the sensing node
vnode node 0 0.4

* Comparator biased by the real mirrors, loaded by the real buffer
xmirrors vdd 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense icomp isrc isnk ipark mirrors
xdut vdd 0 node vthr icomp trip comparator
xload vdd 0 trip chg chg_b osc buffer

* Park the mirror outputs where the steering holds them
vsource isrc 0 0.57
vsink isnk 0 0.4
vpark ipark 0 0.65

.control
set num_threads=1
let half = 0

* Sweep up, then down
dc vnode 0.2 0.7 0.5m
let half = v(vdd)[0] / 2
meas dc upper when v(trip)=$&half rise=1
let tail_drop = v(vdd) - v(xdut.tail)
meas dc tail_vsd find tail_drop when v(trip)=$&half rise=1
dc vnode 0.7 0.2 -0.5m
meas dc lower when v(trip)=$&half fall=1

* The upward results stay in the first sweep's plot
let window_mv = (dc1.upper - lower) * 1000
let upper_mv = dc1.upper * 1000
let lower_mv = lower * 1000
let tail_vsd_mv = dc1.tail_vsd * 1000
print window_mv upper_mv lower_mv tail_vsd_mv
.endc
.end
