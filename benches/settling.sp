Pewcap sink settling after power-up and a code step

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4
.include $ROOT/cells/pewcap.spice
.include $ROOT/benches/drivers.spice
.option method=gear reltol=1e-4 trtol=1

* Power up over 1 us
vdd vdd 0 pwl 0 0 1u {vdd}
ibias vdd ibias pwl 0 0 1u {ibias}

* Step the code from 31 to 32 at 6 us, with 100 ps edges
vcode5 code5_source 0 pwl 0 0 6u 0 6.0001u {vdd}
vcode4 code4_source 0 pwl 0 {vdd} 6u {vdd} 6.0001u 0
vcode3 code3_source 0 pwl 0 {vdd} 6u {vdd} 6.0001u 0
vcode2 code2_source 0 pwl 0 {vdd} 6u {vdd} 6.0001u 0
vcode1 code1_source 0 pwl 0 {vdd} 6u {vdd} 6.0001u 0
vcode0 code0_source 0 pwl 0 {vdd} 6u {vdd} 6.0001u 0
vselect select_source 0 {vdd}

xmirrors vdd 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense icomp isrc isnk ipark mirrors

* Park the outputs at mid-swing
vsource isrc 0 0.57
vsink isnk 0 0.4
vpark ipark 0 0.65

* Threshold through its source impedance
vthreshold threshold 0 {vthr}
rthreshold threshold vthr 10k
cthreshold vthr 0 1p

* Load icomp with the comparator, its node held below the window
vnode node 0 0.3
xcomparator vdd 0 node vthr icomp trip comparator
xload vdd 0 trip chg chg_b osc buffer

.control
set num_threads=1
save i(vsink) v(xmirrors.pref) v(xmirrors.vbpd) v(xmirrors.vbn) v(xmirrors.nsink_g) v(icomp)
tran 1n 11u 0 2n
let sink = -i(vsink)

* Take each final value over the last 0.5 us before the next event
meas tran powered avg sink from=5.49u to=5.99u
meas tran stepped avg sink from=10.5u to=11u

* Settle after the supply ramp, timed from its end at 1 us
let ramp_error = abs(sink / powered - 1)
meas tran ramp_settled when ramp_error=1e-3 cross=LAST from=1u to=5.99u
* The peak is sought up to 0.1 us before the window ends, so that a dip after
* it always has a span to be sought in
meas tran ramp_peak max sink from=1u to=5.89u
meas tran ramp_peak_at max_at sink from=1u to=5.89u
meas tran ramp_dip min sink from=$&ramp_peak_at to=5.99u
let ramp_settle_us = (ramp_settled - 1e-6) * 1e6
let ramp_overshoot_pct = (ramp_peak / powered - 1) * 100
let ramp_undershoot_pct = (1 - ramp_dip / powered) * 100

* Settle after the code step
* The switch edges put a short glitch of charge into the held pin, so the
* overshoot from 10 ns after the edge is printed as well. Any ringing of the
* replica loop would show there.
let step_error = abs(sink / stepped - 1)
meas tran step_settled when step_error=1e-3 cross=LAST from=6u to=11u
meas tran step_peak max sink from=6u to=11u
meas tran step_late_peak max sink from=6.01u to=10.9u
meas tran step_late_peak_at max_at sink from=6.01u to=10.9u
meas tran step_late_dip min sink from=$&step_late_peak_at to=11u
let step_settle_ns = (step_settled - 6e-6) * 1e9
let step_overshoot_pct = (step_peak / stepped - 1) * 100
let step_late_overshoot_pct = (step_late_peak / stepped - 1) * 100
let step_late_undershoot_pct = (1 - step_late_dip / stepped) * 100
let step_na = (stepped - powered) * 1e9
let isnk_code32_ua = stepped * 1e6
* Time constant of each bias line after the ramp, from its distance to the
* final value at 2 and 3 us
foreach line xmirrors.pref xmirrors.vbpd xmirrors.vbn xmirrors.nsink_g icomp
  meas tran final avg v($line) from=5.49u to=5.99u
  meas tran early find v($line) at=2u
  meas tran late find v($line) at=3u
  let early_uv = (early - final) * 1e6
  let late_uv = (late - final) * 1e6
  let decay = 0
  if abs(late_uv) > 1
    let decay = early_uv / late_uv
  end
  if decay > 1
    let tau_us = 1 / ln(decay)
    echo "bias line $line: $&early_uv uV at 2 us, $&late_uv uV at 3 us, time constant $&tau_us us"
  else
    echo "bias line $line: $&early_uv uV at 2 us, $&late_uv uV at 3 us, within 1 uV by 3 us"
  end
end
print ramp_settle_us ramp_overshoot_pct ramp_undershoot_pct
print step_settle_ns step_overshoot_pct step_late_overshoot_pct step_late_undershoot_pct step_na isnk_code32_ua
.endc
.end
