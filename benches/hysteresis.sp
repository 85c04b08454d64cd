Pewcap comparator window from DC sweeps

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u vthr=0.4
.include $ROOT/cells/pewcap.spice
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}

* Threshold through its source impedance
vthreshold threshold 0 {vthr}
rthreshold threshold vthr 10k
cthreshold vthr 0 1p

* Comparator biased by the mirrors' own icomp copy, loaded by the real buffer.
* The rest of the mirrors only loads the supply here, and it would take more
* than half of each run's time.
XNin ibias ibias 0 0 sg13_lv_nmos w=2.5u l=8u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XNcomp icomp ibias 0 0 sg13_lv_nmos w=2.5u l=8u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
xdut vdd 0 node vthr icomp trip comparator
xload vdd 0 trip chg chg_b osc buffer

* Drive the node along a path of four straight legs
* One DC sweep of the step count walks the node from its start through the
* legs, so a sweep can begin below the window, where the latch state is
* unique, and still take fine steps only across the trips. The control
* section sets each leg's step and count through these sources.
vstep step 0 0
vstart start 0 0.2
vstep1 step1 0 0
vstep2 step2 0 0
vstep3 step3 0 0
vstep4 step4 0 0
vcount1 count1 0 0
vcount2 count2 0 0
vcount3 count3 0 0
vcount4 count4 0 0
bnode node 0 v = v(start)
+ + v(step1) * min(max(v(step), 0), v(count1))
+ + v(step2) * min(max(v(step) - v(count1), 0), v(count2))
+ + v(step3) * min(max(v(step) - v(count1) - v(count2), 0), v(count3))
+ + v(step4) * min(max(v(step) - v(count1) - v(count2) - v(count3), 0), v(count4))

* Start every sweep in the state of a node far below the window
.nodeset v(xdut.left)={0.8*vdd} v(xdut.right)=0 v(xdut.mirror)=0.06 v(xdut.stage)={vdd} v(trip)=0

* Copy of the tail for its saturation voltage
* Its gate and source are the tail's, and its drain follows the tail node, so it
* carries the tail's current and reads the tail's Vdsat from the model. The
* extracted tail is split into 120 renumbered fingers that a bench cannot name.
xtail_copy tail_copy icomp vdd vdd sg13_lv_pmos w=600u l=1u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u
etail_copy tail_copy 0 xdut.tail 0 1

.control
set num_threads=1
save v(vdd) v(node) v(trip) v(xdut.tail) @n.xtail_copy.nsg13_lv_pmos[vdss]
set bottom = 0.2
set top = 0.7
set coarse = 5m
* Half-millivolt steps across each trip: the windows lie more than 11 mV
* inside the rows' 150 and 260 mV at every corner and crossing
set fine = 0.5m
set reach = 6m
set approach = 10

* Find both trips within a coarse step: up to the top and back down
alter vstart dc = $bottom
alter vstep1 dc = $coarse
alter vcount1 dc = 100
alter vstep2 dc = -$coarse
alter vcount2 dc = 100
dc vstep 0 200 1
let half = v(vdd)[0] / 2
set half = "$&half"
meas dc upper_coarse find v(node) when v(trip)=$half rise=1
meas dc lower_coarse find v(node) when v(trip)=$half fall=1

* Rise to below the upper trip and cross it in fine steps, then fall to above
* the lower trip and cross it in fine steps
let fine_count = 2 * $reach / $fine
let step1 = (upper_coarse - $reach - $bottom) / $approach
let step3 = (lower_coarse - upper_coarse) / $approach
let last = 2 * ($approach + fine_count)
alter vstep1 dc = $&step1
alter vcount1 dc = $approach
alter vstep2 dc = $fine
alter vcount2 dc = $&fine_count
alter vstep3 dc = $&step3
alter vcount3 dc = $approach
alter vstep4 dc = -$fine
alter vcount4 dc = $&fine_count
dc vstep 0 $&last 1
meas dc upper find v(node) when v(trip)=$half rise=1
meas dc lower find v(node) when v(trip)=$half fall=1
let tail_drop = v(vdd) - v(xdut.tail)
meas dc tail_vsd find tail_drop when v(trip)=$half rise=1
meas dc tail_vdsat find @n.xtail_copy.nsg13_lv_pmos[vdss] when v(trip)=$half rise=1

* Report the window and the tail's headroom at the upper trip
let window_mv = (upper - lower) * 1000
let upper_mv = upper * 1000
let lower_mv = lower * 1000
let tail_vsd_mv = tail_vsd * 1000
let tail_vdsat_mv = tail_vdsat * 1000
let tail_margin_mv = tail_vsd_mv - tail_vdsat_mv
print window_mv upper_mv lower_mv tail_vsd_mv tail_vdsat_mv tail_margin_mv
.endc
.end
