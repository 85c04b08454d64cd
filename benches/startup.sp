Pewcap start-up from a supply ramp

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_code.spice
.option method=gear reltol=1e-4 trtol=1

* Ramp the supply over 1 us from 0 V
vdd vdd 0 pwl 0 0 1u {vdd}

* Edge levels for the stop conditions
vhalf half 0 {vdd/2}
vlow low 0 {vdd/5}

.control
set num_threads=1
save v(osc) v(vdd) v(half) v(low)

* Run to the third rising edge of osc
* The run is bounded 5 us past the 90 % point at 0.9 us plus a margin, so a
* start-up up to the limit still gives a figure.
set bound = 7u
stop when v(osc) > v(half)
tran 0.5n $bound 0 1n
let edge = 1
while edge < 3
  delete all
  stop when v(osc) < v(low)
  resume
  delete all
  stop when v(osc) > v(half)
  resume
  let edge = edge + 1
end

* Time from 90 % supply to the third rising edge of osc
let level = 0.9 * v(vdd)[length(v(vdd)) - 1]
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran supply_up when v(vdd)=$&level rise=1
meas tran third_edge when v(osc)=$&half rise=3
let startup_us = (third_edge - supply_up) * 1e6
print startup_us
.endc
.end
