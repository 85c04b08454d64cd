Pewcap comparator delay against node slope

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4
.include $ROOT/cells/pewcap.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/static_code.spice
.option method=gear reltol=1e-4 trtol=1
* Up to 500 Newton iterations a DC step: at ss, -20 C the walk down passes a
* point near 364.6 mV where the default 50 did not converge, and gmin and
* source stepping then found the latch in its other state
.option itl2=500

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}

* Threshold through its source impedance
vthreshold threshold 0 {vthr}
rthreshold threshold vthr 10k
cthreshold vthr 0 1p

* Ramp the node through 100 Ohm
* The node rests below the window, moves within 20 ns to where the ramp
* starts lead before the upper threshold, rests there for settle and ramps
* on until after past the threshold. It then moves within 20 ns to lead
* before the lower threshold, rests for settle and ramps down the same way.
* Neither move crosses the threshold that it leads to, so the comparator
* keeps its state. The comparator needs about 100 ns to recover from a move:
* a 30 ns rest or a 60 ns lead moved the delay at 0.1 V/us by up to 0.8 ns,
* and 100 ns of each keep it within 0.05 ns of a ramp 80 mV long after a
* 300 ns rest. The ramp values are set per slope.
.param slope=1e6 upper=0.5 lower=0.3 rest=0.15 lead=100n after=40n settle=100n
.param up_from={upper - slope * lead} up_to={upper + slope * after}
.param down_from={lower + slope * lead} down_to={lower - slope * after}
.param up_start={30n + settle} up_end={up_start + lead + after}
.param down_start={up_end + 20n + settle} down_end={down_start + lead + after}
.csparam ramp_stop = {down_end + 5n}
vramp ramp_source 0 dc {rest} pwl(0 {rest} 10n {rest} 30n {up_from} {up_start} {up_from} {up_end} {up_to}
+ {up_end + 20n} {down_from} {down_start} {down_from} {down_end} {down_to})

* With grid_on=1, a DC sweep of vgrid from 0 walks the node from below the
* window to grid_far in grid_up coarse steps, back to grid_near in grid_down
* coarse steps, then on through the trip in fine_step steps. Every walk starts
* below the window, where the latch state is unique, and carries that state
* to the trip.
.param grid_on=0 grid_outside=0.15 grid_far=0.5 grid_near=0.5 grid_up=40 grid_down=1 fine_step=10u
vgrid grid 0 0
bgrid ramp ramp_source v = {grid_on} * ({grid_outside - rest}
+ + min(v(grid), {grid_up}) * {(grid_far - grid_outside) / grid_up}
+ + min(max(v(grid) - {grid_up}, 0), {grid_down}) * {(grid_near - grid_far) / grid_down}
+ + max(v(grid) - {grid_up} - {grid_down}, 0) * {fine_step})
rramp ramp node 100
cnode node 0 15f

* Comparator biased by the mirrors' own icomp copy, loaded by the real buffer.
* The rest of the mirrors only loads the supply here, and leaving it out moved
* no delay by more than 1 ps on the extracted comparator at ff and ss.
XNin ibias ibias 0 0 sg13_lv_nmos w=2.5u l=8u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XNcomp icomp ibias 0 0 sg13_lv_nmos w=2.5u l=8u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
xdut vdd 0 node vthr icomp trip comparator
xload vdd 0 trip chg chg_b osc buffer

.control
set num_threads=1
save v(trip) v(vdd)

* Find the static thresholds, and write the coarse sweeps for the
* datasheet's hysteresis loop
* The coarse sweeps bracket the trips. At 0.1 V/us every 10 uV of threshold
* error is 0.1 ns of delay, so each trip is then found again in 10 uV steps
* over 2 mV around it, reached in 0.5 mV steps from below the window, the
* lower one after a walk up through the upper trip. In 5 mV steps the latch of
* the re-sized comparator jumped state inside the window at ss, -20 C, and in
* 1 and 0.5 mV steps it did so at 364.6 mV, where the operating point failed
* to converge within the default iteration limit.
* Scalars travel between plots as variables.
set wr_singlescale
set wr_vecnames
dc vramp 0.15 0.7 0.5m
wrdata hysteresis_rise.txt v(trip)
let half = v(vdd)[0] / 2
meas dc coarse_upper when v(trip)=$&half rise=1 > /dev/null
set coarse_upper = "$&coarse_upper"
dc vramp 0.7 0.15 -0.5m
wrdata hysteresis_fall.txt v(trip)
let half = v(vdd)[0] / 2
meas dc coarse_lower when v(trip)=$&half fall=1 > /dev/null
set coarse_lower = "$&coarse_lower"

let outside = $coarse_lower - 20m
let near = $coarse_upper - 1m
let up = ceil((near - outside) / 0.5m)
alterparam grid_on = 1
alterparam grid_outside = $&outside
alterparam grid_far = $&near
alterparam grid_near = $&near
alterparam grid_up = $&up
alterparam grid_down = 1
alterparam fine_step = 10u
reset
save v(trip) v(vdd) v(ramp)
let last = up + 1 + 200
dc vgrid 0 $&last 1
let half = v(vdd)[0] / 2
meas dc upper find v(ramp) when v(trip)=$&half rise=1
set upper = "$&upper"
let outside = $coarse_lower - 20m
let far = $coarse_upper + 20m
let near = $coarse_lower + 1m
let up = ceil((far - outside) / 0.5m)
let down = ceil((far - near) / 0.5m)
alterparam grid_outside = $&outside
alterparam grid_far = $&far
alterparam grid_near = $&near
alterparam grid_up = $&up
alterparam grid_down = $&down
alterparam fine_step = -10u
reset
save v(trip) v(vdd) v(ramp)
let last = up + down + 200
dc vgrid 0 $&last 1
let half = v(vdd)[0] / 2
meas dc lower find v(ramp) when v(trip)=$&half fall=1
set lower = "$&lower"
let upper_mv = $upper * 1000
let lower_mv = $lower * 1000
print upper_mv lower_mv
alterparam grid_on = 0
alterparam upper = $upper
alterparam lower = $lower

* Ramp up and down at each slope
* Loop vectors live in the const plot, which every tran plot can see.
setplot const
save v(node) v(chg) v(chg_b) v(vdd)
let slopes = vector(6)
let slopes[0] = 0.1
let slopes[1] = 0.2
let slopes[2] = 0.4
let slopes[3] = 0.7
let slopes[4] = 1.0
let slopes[5] = 1.5
let slow_rise = 0
let slow_fall = 0
let fast_rise = 0
let fast_fall = 0
set labels = ( "0p1" "0p2" "0p4" "0p7" "1p0" "1p5" )
let index = 0
foreach label $labels
  let slope = slopes[index] * 1e6
  alterparam slope = $&slope
  reset
  save v(node) v(chg) v(chg_b) v(vdd)

  * Hold the step at 0.1 ns. A 0.05 ns step moves no delay by more than 0.01 ns.
  tran 0.1n $&ramp_stop 0 0.1n

  * Time each edge from the node crossing its threshold
  * A rise is the node rising through the upper threshold, which drops chg
  * and raises chg_b. A failed measure keeps its old value, so the times are
  * cleared first. The measures print nothing, only the delays below.
  let half = v(vdd)[0] / 2
  let node_up = 0
  let node_down = 0
  let chg_up = 0
  let chg_b_up = 0
  let chg_down = 0
  let chg_b_down = 0
  meas tran node_up when v(node)=$upper rise=1 > /dev/null
  meas tran node_down when v(node)=$lower fall=1 > /dev/null
  meas tran chg_up when v(chg)=$&half fall=1 td=$&node_up > /dev/null
  meas tran chg_b_up when v(chg_b)=$&half rise=1 td=$&node_up > /dev/null
  meas tran chg_down when v(chg)=$&half rise=1 td=$&node_down > /dev/null
  meas tran chg_b_down when v(chg_b)=$&half fall=1 td=$&node_down > /dev/null
  let rise = (chg_up - node_up) * 1e9
  let rise_b = (chg_b_up - node_up) * 1e9
  let fall = (chg_down - node_down) * 1e9
  let fall_b = (chg_b_down - node_down) * 1e9
  if node_up le 0 or node_down le 0 or rise le 0 or rise_b le 0 or fall le 0 or fall_b le 0
    echo "Error: an edge was not found at $label V/us"
  end
  echo "delay_rise_ns_$label = $&rise"
  echo "delay_rise_b_ns_$label = $&rise_b"
  echo "delay_fall_ns_$label = $&fall"
  echo "delay_fall_b_ns_$label = $&fall_b"

  * Keep the slowest and fastest ramps for the difference
  if const.index eq 0
    let const.slow_rise = rise
    let const.slow_fall = fall
  end
  let const.fast_rise = rise
  let const.fast_fall = fall
  let const.index = const.index + 1

  * Free the ramp's plot before the next
  destroy all
end

* Take the slope-dependent part, 0.1 V/us less 1.5 V/us
setplot const
let delay_slope_rise_ns = slow_rise - fast_rise
let delay_slope_fall_ns = slow_fall - fast_fall
print delay_slope_rise_ns delay_slope_fall_ns
.endc
.end
