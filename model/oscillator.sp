Pewcap oscillator period at code 32, on the reference and then the 12 pF sensor

.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4 trtol=1
* A 1e12 Ohm shunt on every node: 1 pA at 1 V, against 6 uA into the node
* and an open selector path of at least 0.6 GOhm. Without it the time step
* collapsed at an upper trip at tt and 85 C ("trouble with node
* xdrive5.net1", inside the driver of a static code line). With it the
* deck finishes at the three corners and at tt, -20 and 85 C; it is not
* shown to remove a cause (doc/notes.rst).
.option rshunt=1e12

* Power up over 1 us, as in the linearity bench
vdd vdd 0 pwl 0 0 1u {vdd}

* Hold code 32, and select the reference until the switch to the sensor.
* Every bias line is within 1 uV of its final value 2 us after power-up
* (benches/settling.sp, extracted mirrors, tt and ss). The reference is read
* from settle_time on, and switch_time leaves room for five reference edges of
* up to 500 ns; at code 32 the reference period is 338 to 361 ns at the three
* corners. A maximum step of 1 ns moves the periods by up to 0.04 % against
* 0.5 ns and leaves about 0.01 % of edge noise, far inside the model's 1 %
* rows.
.param settle_time=2.5u switch_time=5u stop_time=20u max_step=1n
vcode5 code5_source 0 {vdd}
vcode4 code4_source 0 0
vcode3 code3_source 0 0
vcode2 code2_source 0 0
vcode1 code1_source 0 0
vcode0 code0_source 0 0
vselect select_source 0 pwl 0 {vdd} {switch_time} {vdd} {switch_time + 2n} 0

.csparam half = {vdd / 2}
.csparam settle_time = {settle_time}
.csparam switch_time = {switch_time}
.csparam stop_time = {stop_time}
.csparam max_step = {max_step}

.control
set num_threads=1
save v(osc)

* Run up to the switch, then read the reference as two averages of two
* periods. The bias has settled by then, so the change between the two
* averages, which the bench prints, is the time step's jitter.
stop when time > $&switch_time
tran $&max_step $&stop_time 0 $&max_step
let reached = time[length(time) - 1]
if reached ge stop_time
  echo "Error: the transient reached its stop time before the switch"
  quit 1
end
let edge1 = 0
let edge3 = 0
let edge5 = 0
meas tran edge1 when v(osc)=$&half rise=1 td=$&settle_time
meas tran edge3 when v(osc)=$&half rise=3 td=$&settle_time
meas tran edge5 when v(osc)=$&half rise=5 td=$&settle_time
if edge1 le 0 or edge3 le edge1 or edge5 le edge3 or edge5 gt switch_time
  echo "Error: the reference gave fewer than five edges before the switch"
  quit 1
end
let reference_first_ns = (edge3 - edge1) / 2 * 1e9
let reference_last_ns = (edge5 - edge3) / 2 * 1e9
echo "reference $&reference_first_ns $&reference_last_ns"

* Continue until the sensor has given three edges, and estimate its period.
* At 12 pF the period is 2.5 to 2.8 times the reference's, so three edges
* come within nine reference periods.
let estimate_at = switch_time + 9 * reference_last_ns * 1e-9
delete all
stop when time > $&estimate_at
resume
let reached = time[length(time) - 1]
if reached ge stop_time
  echo "Error: the transient reached its stop time before three sensor edges"
  quit 1
end
let sensor1 = 0
let sensor3 = 0
meas tran sensor1 when v(osc)=$&half rise=1 td=$&switch_time
meas tran sensor3 when v(osc)=$&half rise=3 td=$&switch_time
if sensor1 le switch_time or sensor3 le sensor1
  echo "Error: the sensor gave fewer than three edges"
  quit 1
end

* Drop those two periods, then read two single periods and stop
let sensor_estimate = (sensor3 - sensor1) / 2
let read_until = sensor3 + 2.25 * sensor_estimate
delete all
stop when time > $&read_until
resume
let sensor4 = 0
let sensor5 = 0
meas tran sensor4 when v(osc)=$&half rise=4 td=$&switch_time
meas tran sensor5 when v(osc)=$&half rise=5 td=$&switch_time
if sensor4 le sensor3 or sensor5 le sensor4
  echo "Error: the sensor gave fewer than five edges"
  quit 1
end
let sensor_first_ns = (sensor4 - sensor3) * 1e9
let sensor_last_ns = (sensor5 - sensor4) * 1e9
let reached_ns = time[length(time) - 1] * 1e9
echo "sensor $&sensor_first_ns $&sensor_last_ns"
echo "stopped_ns = $&reached_ns"
.endc
.end
