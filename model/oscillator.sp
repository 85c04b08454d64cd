Pewcap oscillator period at code 32

.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/static_code.spice
.option method=gear reltol=1e-4 trtol=1

* Power up over 1 us, as in the linearity bench
vdd vdd 0 pwl 0 0 1u {vdd}

.control
set num_threads=1
save v(osc) v(vdd)

* Run the reference, then the 12 pF sensor
foreach selected 1 0
  alterparam use_reference = $selected
  reset
  if $selected = 1
    let estimate = 400n
  else
    let estimate = 1.1u
  end
  let settle = 2e-6 + 2 * estimate

  * Leave room for five periods of up to 1.5 us, so that a circuit whose
  * period is far off still gives a figure
  let stop = settle + 8e-6
  tran 0.5n $&stop 0 0.5n

  * Average five whole periods after the start
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran first when v(osc)=$&half rise=1 td=$&settle
  meas tran last when v(osc)=$&half rise=6 td=$&settle
  let period_ns = (last - first) / 5 * 1e9
  echo "oscillator $selected $&period_ns"
end
.endc
.end
