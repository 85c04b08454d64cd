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

* Average two periods, stop at 0.01 % or at the bounds
set width = 2
set tolerance = 0.01
set most_edges = 40
set bound = 20u

* Run to the end of the supply ramp
stop when time > 1u
tran 0.5n $bound 0 1n
let top = v(vdd)[length(v(vdd)) - 1]
let half = top / 2
let low = top / 5
set half = "$&half"
set low = "$&low"

* Step from rising edge to rising edge of osc
* The current of vdd, which feeds the bias source too, is averaged over the
* last two periods. The run stops once both the period and the power of that
* average move by less than the tolerance from the average one period before.
let edges = vector($most_edges)
let energy = vector($most_edges)
let count = 0
let settled = 0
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
  if count > 0
    let previous = edges[count - 1]
    meas tran charge integ i(vdd) from=$&previous to=$&edge_now
    let energy[count] = energy[count - 1] - charge * top
  end
  let count = count + 1
  if count > $width + 1
    let newest = count - 1
    let oldest = newest - $width
    let period_ns = (edges[newest] - edges[oldest]) / $width * 1e9
    let earlier_ns = (edges[newest - 1] - edges[oldest - 1]) / $width * 1e9
    let supply_uw = (energy[newest] - energy[oldest]) / (edges[newest] - edges[oldest]) * 1e6
    let earlier_uw = (energy[newest - 1] - energy[oldest - 1]) / (edges[newest - 1] - edges[oldest - 1]) * 1e6
    let period_settle_pct = abs(period_ns / earlier_ns - 1) * 100
    let supply_settle_pct = abs(supply_uw / earlier_uw - 1) * 100
    echo "edge $&count at $&edge_now s: period $&period_ns ns, power $&supply_uw uW, changes $&period_settle_pct % and $&supply_settle_pct %"
    if period_settle_pct < $tolerance
      if supply_settle_pct < $tolerance
        let settled = 1
        break
      end
    end
  end
end

* Report only settled readings
if settled > 0.5
  print supply_uw period_ns supply_settle_pct period_settle_pct
else
  echo "power: no settled average within $bound"
end
.endc
.end
