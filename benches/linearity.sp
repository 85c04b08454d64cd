Pewcap period against sensor capacitance

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=2p
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_code.spice
.param use_reference=0
.option method=gear reltol=1e-4 trtol=1

* Power up over 1 us and let the bias settle on 12 pF. The operating point
* at full supply is the oscillator's unstable balance, which a noiseless
* transient never leaves. The bias settles slowest at tt, where isnk is within
* 0.1 % 1.56 us after the ramp starts and every bias line within 1 uV by 2 us
* (benches/settling.sp on the extracted mirrors), so the first step waits
* 2.5 us and its first read period ends two periods later.
vdd vdd 0 pwl 0 0 1u {vdd}
.param settle=2.5u
.include $ROOT/benches/plate_steps.spice

.control
set num_threads=1
save v(osc) v(vdd) v(xdut.isrc) v(xdut.isnk) v(closed0) v(closed1) v(closed2) v(closed3) v(closed4) v(closed5)
+ v(closed6) v(closed7) v(closed8) v(closed9) v(closed10) v(closed11)

* Step from 12 to 2 pF, four periods a point, and stop after the last
stop when v(closed11) < 0.5
tran 0.5n 45u 0 0.5n
meas tran last_step when v(closed11)=0.5 fall=1

* Drop two periods after each step, then read two. Each search starts 10 ns
* after the edge before it, because a search that starts on an edge can return
* that edge.
meas tran supply avg v(vdd) from=2u to=4u
let half = supply / 2
let low = supply / 4
echo "# capacitance period" > periods.txt
let worst_change = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let capacitance = 12e-12 - $index * 1e-12
  meas tran step_at when v(closed$index)=0.5 fall=1
  let edge = step_at
  foreach count 1 2 3 4
    let after_rise = edge + 10e-9
    meas tran low_at when v(osc)=$&low cross=1 td=$&after_rise
    let after_fall = low_at + 10e-9
    meas tran edge when v(osc)=$&half cross=1 td=$&after_fall
    let rise$count = edge
  end
  let second = rise2
  let third = rise3
  let fourth = rise4
  if $index = 0
    let first_read = second
  end
  let period = (fourth - second) / 2
  let change_pct = ((fourth - third) - (third - second)) / period * 100
  if abs(change_pct) > abs(worst_change)
    let worst_change = change_pct
  end
  echo "$&capacitance $&period" >> periods.txt
  echo "point $index: $&capacitance F, $&period s, the second read period $&change_pct % off the first"
end

* Headroom of each current source while the points were read
let source_drop = v(vdd) - v(xdut.isrc)
let sink_drop = v(xdut.isnk)
meas tran source_low min source_drop from=$&first_read to=$&last_step
meas tran sink_low min sink_drop from=$&first_read to=$&last_step
let source_headroom_mv = source_low * 1000
let sink_headroom_mv = sink_low * 1000
let settle_change_pct = abs(worst_change)
print source_headroom_mv sink_headroom_mv settle_change_pct
.endc
.end
