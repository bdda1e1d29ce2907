start: five pump_stage cells from enable, worst forward bias of any body or well junction

* Time the phases
.param per = {1/fclk}
.param tedge = {per/20}
.param tgap = {per/20}

* Start the clocks after two periods
* The nodes start from the operating point that the native diodes set with the clocks low,
* because the first edges after enable are where the junctions are most likely to forward-bias.
.param tstart = {2*per}

* Run the enable transient and the first microsecond of pumping
.param tstop = {150*per}
.param tlate = {100*per}
.param tstep = {per/200}
.param tmax = {per/50}

* Pass the times to .control
.csparam tstop = {tstop}
.csparam tlate = {tlate}
.csparam tstep = {tstep}
.csparam tmax = {tmax}

* Drive the supply and phases
vdd vdd 0 {vdd}
vss vss 0 0
vp1 phi1 0 pulse(0 {vdd} {tstart+tgap} {tedge} {tedge} {per/2-2*tgap-tedge} {per})
vp2 phi2 0 pulse(0 {vdd} {tstart+per/2+tgap} {tedge} {tedge} {per/2-2*tgap-tedge} {per})

* Chain five stages
x1 vdd n1 n2 phi1 vss pump_stage
x2 n1  n2 n3 phi2 vss pump_stage
x3 n2  n3 n4 phi1 vss pump_stage
x4 n3  n4 n5 phi2 vss pump_stage
x5 n4  n5 n6 phi1 vss pump_stage

* Stand in for the output stage
* A native diode pair with a pumping capacitor on phi2 is bench stimulus only, not part of any cell.
xc6 n6 phi2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xmd6 n5 n5 n6 vss sky130_fd_pr__nfet_05v0_nvt L=1 W=4
xmo6 n6 n6 vpp vss sky130_fd_pr__nfet_05v0_nvt L=1 W=8

* Load the output
cl vpp 0 {cload}
il vpp 0 {iload}

* Save the measured nets
.save v(vdd) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(vpp)
+ v(x1.GATE) v(x2.GATE) v(x3.GATE) v(x4.GATE) v(x5.GATE)
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tmax

* Find the worst junction forward bias
* Each stage has five junctions: the p-well at PREV against the MS source (NODE), the MN drain
* (GATE) and the deep n-well (NEXT), the MP drain (GATE) against its n-well (NEXT), and the
* native diode's n+ (NODE) against the substrate.
let f1 = max(max(max(v(vdd)-v(n1), v(vdd)-v(x1.GATE)), max(v(x1.GATE)-v(n2), v(vdd)-v(n2))), -v(n1))
let f2 = max(max(max(v(n1)-v(n2), v(n1)-v(x2.GATE)), max(v(x2.GATE)-v(n3), v(n1)-v(n3))), -v(n2))
let f3 = max(max(max(v(n2)-v(n3), v(n2)-v(x3.GATE)), max(v(x3.GATE)-v(n4), v(n2)-v(n4))), -v(n3))
let f4 = max(max(max(v(n3)-v(n4), v(n3)-v(x4.GATE)), max(v(x4.GATE)-v(n5), v(n3)-v(n5))), -v(n4))
let f5 = max(max(max(v(n4)-v(n5), v(n4)-v(x5.GATE)), max(v(x5.GATE)-v(n6), v(n4)-v(n6))), -v(n5))
let fall = max(max(max(f1, f2), max(f3, f4)), f5)

* Measure the whole run and its late part
meas tran fwd_all max fall from=0 to=$&tstop
meas tran fwd_late max fall from=$&tlate to=$&tstop
meas tran vpp_end avg v(vpp) from=$&tlate to=$&tstop

* Scale and print the figures
let body_fwd_mv = fwd_all*1000
let body_fwd_late_mv = fwd_late*1000
print body_fwd_mv body_fwd_late_mv vpp_end
.endc
.end
