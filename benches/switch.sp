Steering discharge switch drop

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.include $ROOT/cells/steering.spice
.include $ROOT/cells/buffer.spice
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}

* Switches driven by the buffer, input held high so the discharge path is on
vinput input 0 {vdd}
xbuffer vdd 0 input chg chg_b osc buffer
cosc osc 0 20f

* Node at the bottom of the swing, where the sink has the least headroom
vnode node 0 0.25

* Bench currents at code 63 and the park bias
isink isnk 0 7.4u
isource vdd isrc 7.4u
ipark vdd ipark 1.04u

xdut vdd 0 isrc isnk node chg chg_b ipark steering

.control
set num_threads=1
op

* Report the drop only when the buffer really holds the discharge path on
let drop_mv = (v(node) - v(isnk)) * 1000
let chg_b_v = v(chg_b)
let chg_v = v(chg)
echo "switch: chg_b $&chg_b_v V, chg $&chg_v V, isnk $&v(isnk) V"
if (chg_b_v > 0.9 * v(vdd)) & (chg_v < 0.1 * v(vdd))
  print drop_mv
else
  echo "switch: the buffer does not turn the discharge path on"
end
.endc
.end
