Pewcap sink replica loop gain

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

* Break the loop at the follower gate
* The probe source carries the DC tie, so the operating point stays closed.
* Voltage and current are injected in turn (Middlebrook's double injection),
* which keeps the real loads on both sides of the break.
vprobe sense_fb sense dc 0 ac 1
iprobe 0 sense_fb dc 0 ac 0
xmirrors vdd 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense_fb icomp isrc isnk ipark mirrors

* Park the outputs at mid-swing
vsource isrc 0 0.57
vsink isnk 0 0.4
vpark ipark 0 0.65

* Load icomp with the comparator, its node held below the window
vnode node 0 0.3
xcomparator vdd 0 node vthr icomp trip comparator
xload vdd 0 trip chg chg_b osc buffer

.control
set num_threads=1
save v(sense) v(sense_fb) i(vprobe)

* Inject voltage
ac dec 20 10 1g
let voltage_ratio = -v(sense) / v(sense_fb)

* Inject current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let current_ratio = i(vprobe) / (1 - i(vprobe))

* Combine both into the loop gain
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=$&crossover
let phase_margin_deg = 180 + crossover_phase
let unity_gain_mhz = crossover / 1e6
let loop_gain_db = loop_db[0]
print loop_gain_db unity_gain_mhz phase_margin_deg
.endc
.end
