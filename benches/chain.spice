chain: five pump_stage cells and the output stage pump_out, loop open, at the corner's load
* The open-loop output and its ripple, against the tool's prediction (pumpsize simulate). The
* regulation loop is open: both phases run every cycle. VDD, the two phases, the load and the
* output capacitor's stand-in are the bench's ideal sources and elements; the cells are the
* schematic netlists (or extracted ones). {cout} is pump_core's output capacitor, which is not
* drawn yet: the tool passes its value from the parameter file.
* The phases as in the stage bench: edges and non-overlap gaps a fiftieth of the period.
.param per = {1/fclk}
.param tedge = {per/50}
.param tgap = {per/50}
.param twide = {per/2 - 2*tedge - tgap}
* The output settles with the time constant 6 C_total / (f C) (about 0.6 us); 700 periods
* (7 us) leave it well settled; the output over the last 100, its ripple over the last 10.
.param tstop = {700*per}
.param tmeas = {600*per}
.param tripple = {690*per}
.param tstep = {per/100}
.csparam tstop = {tstop}
.csparam tmeas = {tmeas}
.csparam tripple = {tripple}
.csparam tstep = {tstep}
vdd vdd 0 {vdd}
vss vss 0 0
* Each phase through 10 Ohm: a voltage source straight onto three pumping capacitors made the
* time step collapse at some corners (trouble with vp2's branch at ff_m40 and ss_120). 10 Ohm
* into about 5.5 pF is 55 ps, a quarter of the edge.
vp1 phi1s 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {twide} {per})
vp2 phi2s 0 pulse(0 {vdd} {per/2 + tgap} {tedge} {tedge} {twide} {per})
rp1 phi1s phi1 10
rp2 phi2s phi2 10
x1 vdd n1 n2 phi1 vss pump_stage
x2 n1  n2 n3 phi2 vss pump_stage
x3 n2  n3 n4 phi1 vss pump_stage
x4 n3  n4 n5 phi2 vss pump_stage
x5 n4  n5 n6 phi1 vss pump_stage
x6 n5  n6 phi2 vpp vss pump_out
cout vpp 0 {cout}
cl vpp 0 {cload}
il vpp 0 {iload}
.save v(vpp)
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
meas tran m_vout avg v(vpp) from=$&tmeas to=$&tstop
meas tran m_vmax max v(vpp) from=$&tripple to=$&tstop
meas tran m_vmin min v(vpp) from=$&tripple to=$&tstop
let vout_open = m_vout
let ripple_open_mv = 1e3*(m_vmax - m_vmin)
print vout_open ripple_open_mv
.endc
.end
