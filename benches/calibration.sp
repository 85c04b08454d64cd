Pewcap start-up calibration with its logic

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4 rsensor=1k cpin=2p csensor=12p fclk=100e6
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4 trtol=1

* Power up over 1 us. The operating point at full supply is the oscillator's
* unstable balance, which a noiseless transient never leaves.
vdd vdd 0 pwl 0 0 1u {vdd}

* The logic's clock, generated on the digital side. An analog clock source
* through an input bridge put two breakpoints in every 10 ns period, and the
* time step collapsed in two of five mismatch samples (doc/notes.rst).
vclockcontrol clock_control 0 1
aclock clock_control clock_d clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* Reset released at supply-good while the bias still settles
vreset reset 0 pwl 0 0 1u 0 1.0001u {vdd}

* Logic inputs: reset, the pad side of osc, and sense, held low
vsense sense 0 0
ainputs [reset osc_pad sense] [reset_d osc_d sense_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Hold the logic's outputs 2.5 ns, longer than the 1 ns maximum step. An output
* change then never lies more than the delay behind the end of a step, so
* d_cosim never cuts a step back. With the 1 ns default the time step collapsed
* at two corners.
alogic [clock_d reset_d osc_d sense_d] [done_d select_d code5_d code4_d code3_d code2_d code1_d code0_d] calibration
.model calibration d_cosim simulation="$ROOT/build/cosim/pewcap_cal_cosim.so" delay=2.5n

* Logic outputs to the stdcell drivers, and cal_done to a node for timing
adrive [select_d code5_d code4_d code3_d code2_d code1_d code0_d done_d] [select_source code5_source code4_source code3_source code2_source code1_source code0_source done] to_drivers
.model to_drivers dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Half the supply, for the stop condition
vhalf half 0 {vdd/2}

.control
set num_threads=1

* Yield the cores to the linearity runs, the longest of the sign-off, so
* that they do not run on alone after the calibration runs (doc/notes.rst)
shell sh $ROOT/tools/yield_cpu.sh 5
save v(osc) v(vdd) v(half) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sel_ref)

* Run to cal_done, then 1.5 us on, room for the third rising edge of osc
* after it at periods of up to 480 ns. Counting the edges with stop
* conditions lost one at tt and ff on the extracted core. A 1 ns maximum
* step: with 2 ns the time step collapsed at the logic's edges on the
* extracted core.
stop when v(done) > v(half)
tran 1n 36u 0 1n
let until = time[length(time) - 1] + 1.5e-6
delete all
stop when time > $&until
resume
let half = v(vdd)[length(v(vdd)) - 1] / 2

* Reference period at the reset code while the bias settles. The logic waits
* eight rising edges of osc after reset release, then counts the next four.
let index = 1
while index <= 8
  let next = index + 1
  meas tran edge_start when v(osc)=$&half rise=$&index td=1u
  meas tran edge_end when v(osc)=$&half rise=$&next td=1u
  let warmup_period_ns = (edge_end - edge_start) * 1e9
  echo "warmup_ns_$&index = $&warmup_period_ns"
  let index = index + 1
end
meas tran edge_start when v(osc)=$&half rise=1 td=1u
meas tran edge_end when v(osc)=$&half rise=2 td=1u
let first_period_ns = (edge_end - edge_start) * 1e9

* Settled reference period at the reset code, inside the first trial's count
meas tran untrimmed_first when v(osc)=$&half rise=9 td=1u
meas tran untrimmed_last when v(osc)=$&half rise=11 td=1u
let untrimmed_ns = (untrimmed_last - untrimmed_first) / 2 * 1e9
let first_period_error_pct = (first_period_ns / untrimmed_ns - 1) * 100

* Calibration time from reset release
meas tran done_at when v(done)=$&half rise=1
let cal_time_us = (done_at - 1e-6) * 1e6

* Reference period after calibration, past the partial period in which the
* last code arrived
meas tran held_first when v(osc)=$&half rise=1 td=$&done_at
meas tran held_last when v(osc)=$&half rise=3 td=$&done_at
let period_ns = (held_last - held_first) / 2 * 1e9

* Held code, read at the analog pins
let end = length(v(vdd)) - 1
let code = (v(trim5)[end] gt half) * 32 + (v(trim4)[end] gt half) * 16 + (v(trim3)[end] gt half) * 8
let code = code + (v(trim2)[end] gt half) * 4 + (v(trim1)[end] gt half) * 2 + (v(trim0)[end] gt half)
print first_period_ns first_period_error_pct untrimmed_ns cal_time_us period_ns code
.endc
.end
