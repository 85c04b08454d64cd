Pewcap reference period against supply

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
save v(osc) v(vdd)

* Run the corner's process and temperature at three supplies
let index = 0
foreach supply 1.08 1.2 1.32
  alterparam vdd = $supply
  reset
  tran 0.5n 6u 0 1n

  * Average eight whole periods after the start
  let top = v(vdd)[length(v(vdd)) - 1]
  let half = top / 2
  meas tran first when v(osc)=$&half rise=1 td=2u
  meas tran last when v(osc)=$&half rise=9 td=2u
  let period = (last - first) / 8 * 1e9
  set period_$&index = "$&period"
  echo "supply $&top V: period $&period ns"
  let index = index + 1
end

* Report the periods and the slope between the ends
let period_1p08_ns = $period_0
let period_1p2_ns = $period_1
let period_1p32_ns = $period_2
let supply_coefficient_ns_per_v = (period_1p32_ns - period_1p08_ns) / (1.32 - 1.08)
print period_1p08_ns period_1p2_ns period_1p32_ns supply_coefficient_ns_per_v
.endc
.end
