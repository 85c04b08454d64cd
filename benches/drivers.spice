* Pewcap digital drivers

.include sg13g2_stdcell.spice

* Digital supply, kept apart from vdd
vdig vdig 0 {vdd}

* Digital drivers for code and select, each fed through 1 kOhm
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
rselect select_source select 1k
xdrive5 trim5 code5 vdig 0 sg13g2_buf_1
xdrive4 trim4 code4 vdig 0 sg13g2_buf_1
xdrive3 trim3 code3 vdig 0 sg13g2_buf_1
xdrive2 trim2 code2 vdig 0 sg13g2_buf_1
xdrive1 trim1 code1 vdig 0 sg13g2_buf_1
xdrive0 trim0 code0 vdig 0 sg13g2_buf_1
xdrivesel sel_ref select vdig 0 sg13g2_buf_1

* Wire load on each driver input. Without it the time step collapsed at the
* code-5 input when the calibration changed the code at ff on the extracted
* core. Inputs tied straight to their sources stopped the linearity bench at
* ff instead (doc/notes.rst).
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cselect select 0 10f
