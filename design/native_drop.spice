native_drop: gate-source drop of the native output diode at 5 V of source-body bias

* Select the corner and temperature
.param corner_temp = 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp {corner_temp}

* Bias the diode at 5 V and the 10 uA load
vs s 0 5.0
id 0 d 10e-6
xm d d s 0 sky130_fd_pr__nfet_05v0_nvt W=8 L=1

* Print the gate-source drop
.control
set num_threads=1
op
let v_last_v = v(d) - v(s)
print v_last_v
.endc
.end
