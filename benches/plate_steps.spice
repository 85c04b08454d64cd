* Sensor plates opened one at a time by the oscillator's own edges

* Count osc down by four and shift a one through twelve stages, so that
* every four periods one more stage rises. Stage 0 marks the 12 pF point,
* stages 1 to 10 each open one 1 pF plate, and stage 11 ends the run.
.model bridge_in adc_bridge (in_low=0.3 in_high=0.9 rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge (out_low=1.0 out_high=0.0 t_rise=100p t_fall=100p)
.model toggle d_tff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model stage d_dff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model high d_pullup
.model plate_switch sw (vt=0.5 vh=0.1 ron=1 roff=1e12)

* Start shifting once the bias has settled
varm arm_level 0 pwl(0 0 {settle} 0 {settle + 10n} 1.2)
aarm [arm_level osc] [arm osc_d] bridge_in
aone one high
ahalf one osc_d null null half toggle
aquarter one half null null quarter toggle

astep0 arm quarter null null q0 null stage
astep1 q0 quarter null null q1 null stage
astep2 q1 quarter null null q2 null stage
astep3 q2 quarter null null q3 null stage
astep4 q3 quarter null null q4 null stage
astep5 q4 quarter null null q5 null stage
astep6 q5 quarter null null q6 null stage
astep7 q6 quarter null null q7 null stage
astep8 q7 quarter null null q8 null stage
astep9 q8 quarter null null q9 null stage
astep10 q9 quarter null null q10 null stage
astep11 q10 quarter null null q11 null stage
aclosed [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11] [closed0 closed1 closed2 closed3 closed4 closed5 closed6 closed7
+ closed8 closed9 closed10 closed11] bridge_out

* Ten plates behind switches, each closed until its stage rises
splate1 plate plate1 closed1 0 plate_switch
splate2 plate plate2 closed2 0 plate_switch
splate3 plate plate3 closed3 0 plate_switch
splate4 plate plate4 closed4 0 plate_switch
splate5 plate plate5 closed5 0 plate_switch
splate6 plate plate6 closed6 0 plate_switch
splate7 plate plate7 closed7 0 plate_switch
splate8 plate plate8 closed8 0 plate_switch
splate9 plate plate9 closed9 0 plate_switch
splate10 plate plate10 closed10 0 plate_switch
cplate1 plate1 0 1p
cplate2 plate2 0 1p
cplate3 plate3 0 1p
cplate4 plate4 0 1p
cplate5 plate5 0 1p
cplate6 plate6 0 1p
cplate7 plate7 0 1p
cplate8 plate8 0 1p
cplate9 plate9 0 1p
cplate10 plate10 0 1p
