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

* Average two periods, stop at 0.01 % or at the bounds
set width = 2
set tolerance = 0.01
set most_edges = 40
set bound = 20u
let all_settled = 1

* Run the corner's process and temperature at three supplies
let index = 0
foreach supply 1.08 1.2 1.32
  alterparam vdd = $supply
  reset
  delete all

  * Run to the end of the supply ramp
  stop when time > 1u
  tran 0.5n $bound 0 1n
  let half = $supply / 2
  let low = $supply / 5
  set half = "$&half"
  set low = "$&low"

  * Step from rising edge to rising edge of osc
  * The period is averaged over the last two, and the run stops once that
  * average moves by less than the tolerance from the one a period before.
  let edges = vector($most_edges)
  let count = 0
  let settled = 0
  let period = 0
  let settle = 100
  while count < $most_edges
    delete all
    stop when v(osc) < $low
    resume
    if time[length(time) - 1] > 0.999 * $bound
      break
    end
    delete all
    stop when v(osc) > $half
    resume
    if time[length(time) - 1] > 0.999 * $bound
      break
    end
    meas tran edge_now when v(osc)=$half rise=last
    let edges[count] = edge_now
    let count = count + 1
    if count > $width + 1
      let newest = count - 1
      let oldest = newest - $width
      let period = (edges[newest] - edges[oldest]) / $width * 1e9
      let earlier = (edges[newest - 1] - edges[oldest - 1]) / $width * 1e9
      let settle = abs(period / earlier - 1) * 100
      echo "supply $supply V, edge $&count at $&edge_now s: period $&period ns, change $&settle %"
      if settle < $tolerance
        let settled = 1
        break
      end
    end
  end
  if settled < 0.5
    echo "supply: no settled period at $supply V within $bound"
    let all_settled = 0
  end
  set period_$&index = "$&period"
  set settle_$&index = "$&settle"
  let index = index + 1
end

* Report the settled periods and the slope between the ends
if all_settled > 0.5
  let period_1p08_ns = $period_0
  let period_1p2_ns = $period_1
  let period_1p32_ns = $period_2
  let settle_1p08_pct = $settle_0
  let settle_1p2_pct = $settle_1
  let settle_1p32_pct = $settle_2
  let supply_coefficient_ns_per_v = (period_1p32_ns - period_1p08_ns) / (1.32 - 1.08)
  print period_1p08_ns period_1p2_ns period_1p32_ns supply_coefficient_ns_per_v
  print settle_1p08_pct settle_1p2_pct settle_1p32_pct
end
.endc
.end
