Pewcap supply power on the reference

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_code.spice
.option method=gear reltol=1e-4 trtol=1

* Power up over 1 us. The operating point at full supply is the oscillator's
* unstable balance, which a noiseless transient never leaves.
vdd vdd 0 pwl 0 0 1u {vdd}

.control
set num_threads=1
save v(osc) v(vdd) i(vdd)
tran 0.5n 5u 0 1n

* Average the current of vdd, which feeds the bias source too, over four
* whole periods after the start
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran first when v(osc)=$&half rise=1 td=2u
meas tran last when v(osc)=$&half rise=5 td=2u
meas tran charge integ i(vdd) from=$&first to=$&last
let supply_uw = -charge / (last - first) * v(vdd)[length(v(vdd)) - 1] * 1e6
let period_ns = (last - first) / 4 * 1e9
print supply_uw period_ns
.endc
.end
