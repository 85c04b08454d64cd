* Fixed code and select

.param code=32 use_reference=1

* Drive levels
vcode5 code5_source 0 {vdd*floor(code/32)}
vcode4 code4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode3 code3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
vselect select_source 0 {vdd*use_reference}
