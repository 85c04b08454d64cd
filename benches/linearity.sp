Pewcap period against sensor capacitance

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=2p
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_code.spice
.param use_reference=0
.option method=gear reltol=1e-4 trtol=1

* Power up over 1 us. The operating point at full supply is the oscillator's
* unstable balance, which a noiseless transient never leaves.
vdd vdd 0 pwl 0 0 1u {vdd}

.control
set num_threads=1
save v(osc) v(vdd) v(xdut.isrc) v(xdut.isnk)
echo "# capacitance period" > periods.txt
let worst_source = 1
let worst_sink = 1
let index = 0

* Sweep 2 to 12 pF in 1 pF steps, rising
while index < 11
  let capacitance = 2e-12 + index * 1e-12
  alterparam csensor = $&capacitance
  reset

  * Let the oscillator start, then run four more periods of the estimated 80 ns/pF
  let estimate = 80e-9 * (capacitance / 1e-12 + 2.3)
  let settle = 2e-6 + 2 * estimate
  let stop = settle + 4.5 * estimate
  let step = 0.5e-9
  tran $&step $&stop 0 $&step

  * Average three whole periods after the start
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran first when v(osc)=$&half rise=1 td=$&settle
  meas tran last when v(osc)=$&half rise=4 td=$&settle
  let period = (last - first) / 3
  echo "$&capacitance $&period" >> periods.txt
  echo "point $&index: $&capacitance F, $&period s"

  * Keep the least headroom of each current source
  let source_drop = v(vdd) - v(xdut.isrc)
  let sink_drop = v(xdut.isnk)
  meas tran source_low min source_drop from=$&first to=$&last
  meas tran sink_low min sink_drop from=$&first to=$&last
  if source_low < worst_source
    let worst_source = source_low
  end
  if sink_low < worst_sink
    let worst_sink = sink_low
  end
  let index = index + 1
end

let source_headroom_mv = worst_source * 1000
let sink_headroom_mv = worst_sink * 1000
print source_headroom_mv sink_headroom_mv
.endc
.end
