Pewcap selector resistance, closed and open

.param vdd=1.2 level=0.4
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}

* One selector on the reference, one on the sensor, each node held at level
* and the far side of its closed switch 10 mV lower
xreference vdd 0 node_reference open_sensor refcap_reference vdd selector
vnode_reference node_reference 0 {level}
vfar_reference refcap_reference 0 {level - 10m}
rsensor_open open_sensor 0 1e12

xsensor vdd 0 node_sensor sensor_sensor open_refcap 0 selector
vnode_sensor node_sensor 0 {level}
vfar_sensor sensor_sensor 0 {level - 10m}
rrefcap_open open_refcap 0 1e12

* The same two selections with the far side of the open switch 10 mV lower
* and the closed switch's far side left open, for the open path's resistance
xreference_off vdd 0 node_reference_off far_sensor_off open_refcap_off vdd selector
vnode_reference_off node_reference_off 0 {level}
vfar_sensor_off far_sensor_off 0 {level - 10m}
rrefcap_open_off open_refcap_off 0 1e12

xsensor_off vdd 0 node_sensor_off open_sensor_off far_refcap_off 0 selector
vnode_sensor_off node_sensor_off 0 {level}
vfar_refcap_off far_refcap_off 0 {level - 10m}
rsensor_open_off open_sensor_off 0 1e12
