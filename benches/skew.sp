Pewcap steering clock skew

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

* Ramp the node through each threshold at 1 V/us, the slope on the reference,
* and move quickly between them
vramp ramp 0 pwl 0 0.2 50n 0.2 72n 0.42 252n 0.6 270n 0.6 292n 0.38 472n 0.2
rramp ramp node 1k

* Real bias, decision and load around the buffer
xmirrors vdd 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense icomp isrc isnk ipark mirrors
xcomparator vdd 0 node vthr icomp trip comparator
xdut vdd 0 trip chg chg_b osc buffer
xsteering vdd 0 isrc isnk node chg chg_b ipark steering
xload osc_pad osc vdig 0 sg13g2_buf_1
cload osc_pad 0 20f

.control
set num_threads=1
save v(chg) v(chg_b) v(vdd)
tran 20p 500n 0 20p
let half = v(vdd)[0] / 2

* Charge ends on the way up, discharge ends on the way down
meas tran chg_fall when v(chg)=$&half fall=1 td=72n
let before = chg_fall - 20n
meas tran chg_b_rise when v(chg_b)=$&half rise=1 td=$&before
meas tran chg_rise when v(chg)=$&half rise=1 td=292n
let before = chg_rise - 20n
meas tran chg_b_fall when v(chg_b)=$&half fall=1 td=$&before

let skew_up_ps = abs(chg_b_rise - chg_fall) * 1e12
let skew_down_ps = abs(chg_b_fall - chg_rise) * 1e12
let skew_ps = max(skew_up_ps, skew_down_ps)
print skew_up_ps skew_down_ps skew_ps
.endc
.end
