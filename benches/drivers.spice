* Pewcap digital drivers

.include sg13g2_stdcell.spice

* Digital supply, kept apart from vdd
vdig vdig 0 {vdd}

* Digital drivers for code and select, each input tied to its source. A 1 kOhm
* feed with 10 fF on the input left a node with a 10 ps time constant, and
* the time step collapsed there ("trouble with node code5") in the calibration
* at tt and ff and in the model's transistor oscillator at ff on the extracted
* core. Tied inputs carry those runs, but the linearity run at ff stops with
* "Timestep too small" at 28.95 us (doc/notes.rst).
vcodewire5 code5_source code5 0
vcodewire4 code4_source code4 0
vcodewire3 code3_source code3 0
vcodewire2 code2_source code2 0
vcodewire1 code1_source code1 0
vcodewire0 code0_source code0 0
vselectwire select_source select 0
xdrive5 trim5 code5 vdig 0 sg13g2_buf_1
xdrive4 trim4 code4 vdig 0 sg13g2_buf_1
xdrive3 trim3 code3 vdig 0 sg13g2_buf_1
xdrive2 trim2 code2 vdig 0 sg13g2_buf_1
xdrive1 trim1 code1 vdig 0 sg13g2_buf_1
xdrive0 trim0 code0 vdig 0 sg13g2_buf_1
xdrivesel sel_ref select vdig 0 sg13g2_buf_1
