Pewcap capacitance noise estimate at 12 pF over 16 periods

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/cells/pewcap.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/static_code.spice
.param use_reference=0

* KLU gives wrong .noise results, so use the sparse solver here
.option sparse
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}
ibias vdd ibias dc {ibias} ac 1

* Threshold through its source impedance, whose noise moves both trips
vthreshold threshold 0 {vthr}
rthreshold threshold vthr 10k
cthreshold vthr 0 1p

* Mirrors at code 32, outputs parked at mid-swing
* The current-controlled sources only turn each output current into a
* voltage (1 V per A) for .noise. They sit outside the oscillator.
xmirrors vdd 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense icomp isrc isnk ipark mirrors
vsource isrc 0 0.57
vsink isnk 0 0.4
vpark ipark 0 0.65
hsource source_current 0 vsource 1
hsink sink_current 0 vsink 1

* Comparator held at the threshold, loaded by the buffer
vnode node 0 dc {vthr} ac 1
xcomparator vdd 0 node vthr icomp trip comparator
xload vdd 0 trip chg chg_b osc buffer

.control
set num_threads=1

* Find the window and the mean current
* Scalars travel between plots as variables. A 2 mV step finds the window
* within 1 %, which is enough for this estimate.
dc vnode 0.2 0.7 2m
let half = v(vdd)[0] / 2
meas dc upper when v(trip)=$&half rise=1
set upper = "$&upper"
dc vnode 0.7 0.2 -2m
let half = v(vdd)[0] / 2
meas dc lower when v(trip)=$&half fall=1
set lower = "$&lower"
op
let current = (abs(i(vsource)) + abs(i(vsink))) / 2
set current = "$&current"

* Estimate the period from the capacitance on the node
* Ctot is the sensor, its pin and 0.3 pF inside. Each source drives the node
* half of the time, so its noise is averaged over half of the 16 periods.
let window = $upper - $lower
let ctotal = 12e-12 + 2e-12 + 0.3e-12
let period = 2 * ctotal * window / $current
let span = 16 * period
let on_time = span / 2
set ctotal = "$&ctotal"
set span = "$&span"
set on_time = "$&on_time"
echo "estimate: window $&window V, current $current A, 16 periods $span s"

* Integrate the current noise of the source through the window
noise v(source_current) ibias dec 20 100 1g
setplot previous
let weight = (sin(pi * frequency * $on_time) / (pi * frequency * $on_time))^2
let density = onoise_spectrum^2 * weight
let variance = 0
let index = 0
while index < length(frequency) - 1
  let variance = variance + 0.5 * (frequency[index + 1] - frequency[index]) * (density[index] + density[index + 1])
  let index = index + 1
end
set source_variance = "$&variance"

* Integrate the sink the same way
noise v(sink_current) ibias dec 20 100 1g
setplot previous
let weight = (sin(pi * frequency * $on_time) / (pi * frequency * $on_time))^2
let density = onoise_spectrum^2 * weight
let variance = 0
let index = 0
while index < length(frequency) - 1
  let variance = variance + 0.5 * (frequency[index + 1] - frequency[index]) * (density[index] + density[index + 1])
  let index = index + 1
end
set sink_variance = "$&variance"

* Weight the comparator's input noise by every trip of the window
* A threshold error e at a trip moves the node's turning point by e, so it
* moves every later edge: by +2e/slope at an upper trip and by -2e/slope at a
* lower one, the node's slope being I/Ctot both ways. The window's first and
* last edge move only by their own e/slope. Its time error is therefore
* sum w_j e(t_j) / slope over 33 trips half a period apart, with weights
* 1, -2, 2, ..., -2, 1, and its variance is the input noise density times
* |sum w_j exp(-j 2 pi f t_j)|^2. The weights sum to zero, so noise much
* slower than a period cancels, and white noise counts 126 times e^2.
* The weight repeats every 1/(half period), about 2 MHz, with a mean of 126,
* so it is sampled finely up to 10 MHz, ten points across its narrowest
* feature, and replaced by its mean from 10 to 100 MHz, where the density
* changes little across one repeat.
let half_period = $span / 32
let points = floor(10e6 * 330 * half_period) + 1
set half_period = "$&half_period"
set points = "$&points"
noise v(xcomparator.left,xcomparator.right) vnode lin $points 10k 10meg
setplot previous
let angle = 2 * pi * frequency * $half_period
let cosine_sum = 1 + cos(32 * angle)
let sine_sum = sin(32 * angle)
let sign = -2
let trip = 1
while trip < 32
  let cosine_sum = cosine_sum + sign * cos(trip * angle)
  let sine_sum = sine_sum + sign * sin(trip * angle)
  let sign = -sign
  let trip = trip + 1
end
let density = inoise_spectrum^2
let weighted = density * (cosine_sum^2 + sine_sum^2)
let variance = 0
let plain = 0
let index = 0
while index < length(frequency) - 1
  let width = 0.5 * (frequency[index + 1] - frequency[index])
  let variance = variance + width * (weighted[index] + weighted[index + 1])
  let plain = plain + width * (density[index] + density[index + 1])
  let index = index + 1
end
set low_variance = "$&variance"
set low_plain = "$&plain"
noise v(xcomparator.left,xcomparator.right) vnode dec 20 10meg 100meg
setplot previous
let density = inoise_spectrum^2
let variance = $low_variance
let plain = $low_plain
let index = 0
while index < length(frequency) - 1
  let width = 0.5 * (frequency[index + 1] - frequency[index])
  let variance = variance + 126 * width * (density[index] + density[index + 1])
  let plain = plain + width * (density[index] + density[index + 1])
  let index = index + 1
end
set comparator_variance = "$&variance"
set comparator_plain = "$&plain"

* Turn both into capacitance
* The period moves by half the relative error of each current, and the
* comparator's weighted error moves the window's length at a slope I/Ctot.
let relative_current = 0.5 * sqrt($source_variance + $sink_variance) / $current
let window_time = sqrt($comparator_variance) * $ctotal / $current
let current_noise_ff = $ctotal * relative_current * 1e15
let comparator_noise_ff = $ctotal * window_time / $span * 1e15
let cap_noise_ff = sqrt(current_noise_ff^2 + comparator_noise_ff^2)
let comparator_noise_uv = sqrt($comparator_plain) * 1e6
print comparator_noise_uv current_noise_ff comparator_noise_ff cap_noise_ff
.endc
.end
