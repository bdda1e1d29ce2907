native_drop: gate-source drop of the native output diode at 5 V of source-body bias
* A one-off estimate of V_last (the last stage's drop, design review DR-03) for
* design/vpp_pump.tcl, until the tool's device tables (issue 4) give it. The device is
* diode-connected, its source held at 5 V over the substrate, and carries the 10 uA load.
* Run: ngspice -b design/native_drop.spice, once per corner section (tt, ss, ff) and temperature.
.param corner_temp = 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp {corner_temp}
vs s 0 5.0
id 0 d 10e-6
xm d d s 0 sky130_fd_pr__nfet_05v0_nvt W=8 L=1
.control
set num_threads=1
op
let v_last_v = v(d) - v(s)
print v_last_v
.endc
.end
