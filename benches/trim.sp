Pewcap trim steps of the mirrors

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2 ibias=5u
.include $ROOT/cells/mirrors.spice
.include $ROOT/benches/drivers.spice
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}

xdut vdd 0 ibias trim5 trim4 trim3 trim2 trim1 trim0 sense sense icomp isrc isnk ipark mirrors

* Park the outputs at mid-swing
vsource isrc 0 0.57
vsink isnk 0 0.4
vpark ipark 0 0.65

* Drive the six code bits from one swept code
* A DC sweep of vcode visits the 64 codes in order, each point starting from
* the last one's solution. The half code keeps floor() away from its steps.
vcode code 0 0
bcode5 code5_source 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bcode4 code4_source 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bcode3 code3_source 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode2 code2_source 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode1 code1_source 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode0 code0_source 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
vselect select_source 0 {vdd}

* Load icomp with a copy of the comparator's bias diode
xcomparator_bias icomp icomp vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

.control
set num_threads=1
save i(vsource) i(vsink)

* Step through every code
dc vcode 0 63 1
let source = abs(i(vsource))
let sink = abs(i(vsink))
let index = 0
while index < 64
  let source_now = source[index]
  let sink_now = sink[index]
  echo "code $&index: isrc $&source_now A, isnk $&sink_now A"
  let index = index + 1
end

* Step errors of the period current
let effective = 2 / (1 / source + 1 / sink)
let lsb = (effective[63] - effective[0]) / 63
let steps = effective[1,63] - effective[0,62]
let dnl_lsb = vecmax(abs(steps / lsb - 1))
let lsb_na = lsb * 1e9
let isrc_code0_ua = source[0] * 1e6
let isnk_code0_ua = sink[0] * 1e6
let isrc_code32_ua = source[32] * 1e6
let isnk_code32_ua = sink[32] * 1e6
let isrc_code63_ua = source[63] * 1e6
let isnk_code63_ua = sink[63] * 1e6
print dnl_lsb lsb_na isrc_code0_ua isnk_code0_ua isrc_code32_ua isnk_code32_ua isrc_code63_ua isnk_code63_ua
.endc
.end
