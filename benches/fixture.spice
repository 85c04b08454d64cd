* Pewcap bench fixture

.include $ROOT/cells/pewcap.spice
.include $ROOT/benches/drivers.spice

* Bias current, drawn from vdd and ramped with it as the chip's bias block does
ibias vdd ibias pwl 0 0 1u {ibias}

* Threshold through its source impedance
vthreshold threshold 0 {vthr}
rthreshold threshold vthr 10k
cthreshold vthr 0 1p

* Sensor: series resistance, plate and pin parasitic
rsensor sensor plate {rsensor}
csensor plate 0 {csensor}
cpin sensor 0 {cpin}

* Output load: a pad buffer's input and its wire
xload osc_pad osc vdig 0 sg13g2_buf_1
cload osc_pad 0 20f

xdut vdd 0 ibias vthr sensor sel_ref trim5 trim4 trim3 trim2 trim1 trim0 osc pewcap
