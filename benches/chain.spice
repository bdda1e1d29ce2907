chain: five pump_stage cells and the output stage pump_out, loop open, at the corner's load

* Time the phases as in the stage bench
.param per = {1/fclk}
.param tedge = {per/50}
.param tgap = {per/50}
.param twide = {per/2 - 2*tedge - tgap}

* Run 700 periods (7 us), well past the settling time constant 6 C_total / (f C) of about
* 0.6 us. The output is averaged over the last 100 periods and its ripple taken over the last 10.
.param tstop = {700*per}
.param tmeas = {600*per}
.param tripple = {690*per}
.param tstep = {per/100}

* Pass the times to .control
.csparam tstop = {tstop}
.csparam tmeas = {tmeas}
.csparam tripple = {tripple}
.csparam tstep = {tstep}

* Drive the supply
vdd vdd 0 {vdd}
vss vss 0 0

* Drive each phase through 10 Ohm
* A voltage source straight onto three pumping capacitors made the time step collapse at some
* corners (at the vp2 branch at ff_m40 and ss_120). 10 Ohm into about 5.5 pF is 55 ps, a
* quarter of the edge.
vp1 phi1s 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {twide} {per})
vp2 phi2s 0 pulse(0 {vdd} {per/2 + tgap} {tedge} {tedge} {twide} {per})
rp1 phi1s phi1 10
rp2 phi2s phi2 10

* Chain five stages and pump_out
x1 vdd n1 n2 phi1 vss pump_stage
x2 n1  n2 n3 phi2 vss pump_stage
x3 n2  n3 n4 phi1 vss pump_stage
x4 n3  n4 n5 phi2 vss pump_stage
x5 n4  n5 n6 phi1 vss pump_stage
x6 n5  n6 phi2 vpp vss pump_out

* Load the output
* pump_core's output capacitor is not drawn yet, so the tool passes cout from the parameter file.
cout vpp 0 {cout}
cl vpp 0 {cload}
il vpp 0 {iload}

* Save the output only
.save v(vpp)
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* Measure the open-loop output and ripple
meas tran m_vout avg v(vpp) from=$&tmeas to=$&tstop
meas tran m_vmax max v(vpp) from=$&tripple to=$&tstop
meas tran m_vmin min v(vpp) from=$&tripple to=$&tstop
let vout_open = m_vout
let ripple_open_mv = 1e3*(m_vmax - m_vmin)
print vout_open ripple_open_mv
.endc
.end
