start: pump_core from enable through the ramp of the clock swing, loop open, at the corner's load

* Include the junction models and well sizes
.include $ROOT/benches/junctions.spice
.include $ROOT/build/layout/pump_stage.wells.spice
.include $ROOT/build/layout/pump_out.wells.spice

* Time the phases as clkgen must: gap and edges a fiftieth of the period each
.param per = {1/fclk}
.param tedge = {per/50}
.param tgap = {per/50}
.param twide = {per/2 - 2*tedge - tgap}

* Start the clocks after two periods, with a swing that ramps over 200 periods
* The ramp stands for clkgen's soft start of the driver supply, which is not built yet.
.param tstart = {2*per}
.param tramp = {200*per}

* Run to 50 periods after the ramp, and at least 252 periods
.param tstop = {max(tstart + tramp + 50*per, 252*per)}
.param tstep = {per/100}

* Pass the times to .control
.csparam tstop = {tstop}
.csparam tstep = {tstep}
.csparam vdd = {vdd}

* Drive the supply
vdd vdd 0 {vdd}
vss vss 0 0

* Drive each phase through 10 Ohm
* 10 Ohm into about 11 pF of pumping capacitors is 0.11 ns, half the edge.
vr1 raw1 0 pulse(0 {vdd} {tstart + tgap} {tedge} {tedge} {twide} {per})
vr2 raw2 0 pulse(0 {vdd} {tstart + per/2 + tgap} {tedge} {tedge} {twide} {per})
b1 phi1s 0 v = {v(raw1)*min(1, max(0, (time - tstart)/tramp))}
b2 phi2s 0 v = {v(raw2)*min(1, max(0, (time - tstart)/tramp))}
rp1 phi1s phi1 10
rp2 phi2s phi2 10

* Place the pump
xcore vdd phi1 phi2 vpp vss pump_core

* Add the well junctions
* Neither view holds them: each p-well against its deep n-well, and each deep n-well with its
* n-well ring against the substrate. The output stage's second p-well is VPP itself.
dpw1 xcore.x1.pw xcore.x1.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw2 xcore.x2.pw xcore.x2.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw3 xcore.x3.pw xcore.x3.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw4 xcore.x4.pw xcore.x4.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw5 xcore.x5.pw xcore.x5.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw6 xcore.x6.pw xcore.x6.nw pw2dn_plain area={out_pw_area} pj={out_pw_perim}
dpwx vpp xcore.x6.nw pw2dn_plain area={out_pwx_area} pj={out_pwx_perim}
ddn1 vss xcore.x1.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn2 vss xcore.x2.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn3 vss xcore.x3.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn4 vss xcore.x4.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn5 vss xcore.x5.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn6 vss xcore.x6.nw ps2dn_plain area={out_dnw_area} pj={out_dnw_perim}

* Load the output from 1 us
cl vpp 0 {cload}
il vpp 0 pwl(0 0 1u 0 1.01u {iload})

* Save the measured nets
.save v(vdd) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6) v(vpp)
+ v(xcore.x1.gate) v(xcore.x2.gate) v(xcore.x3.gate) v(xcore.x4.gate) v(xcore.x5.gate)
+ v(xcore.x1.pw) v(xcore.x2.pw) v(xcore.x3.pw) v(xcore.x4.pw) v(xcore.x5.pw) v(xcore.x6.pw)
+ v(xcore.x1.nw) v(xcore.x2.nw) v(xcore.x3.nw) v(xcore.x4.nw) v(xcore.x5.nw) v(xcore.x6.nw)
+ v(xcore.x6.ga) v(xcore.x6.x) v(xcore.x6.y)
.options method=gear
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* Check that every well net is the cell's own
* A misspelt or unlabelled net would carry only the added diodes and follow its neighbour, so the
* deep n-well would never rise above the p-well. In a working stage it does by about 2 VDD.
let split1 = v(xcore.x1.nw) - v(xcore.x1.pw)
meas tran m_split1 max split1 from=0 to=$&tstop
let split2 = v(xcore.x2.nw) - v(xcore.x2.pw)
meas tran m_split2 max split2 from=0 to=$&tstop
let split3 = v(xcore.x3.nw) - v(xcore.x3.pw)
meas tran m_split3 max split3 from=0 to=$&tstop
let split4 = v(xcore.x4.nw) - v(xcore.x4.pw)
meas tran m_split4 max split4 from=0 to=$&tstop
let split5 = v(xcore.x5.nw) - v(xcore.x5.pw)
meas tran m_split5 max split5 from=0 to=$&tstop
let split6 = v(xcore.x6.nw) - v(xcore.x6.pw)
meas tran m_split6 max split6 from=0 to=$&tstop
* The output stage's NW, misnamed, would float up to VPP through the diode of its second p-well,
* so it must also rise above VPP. In a working stage X and Y lift it by about VDD.
let split7 = v(xcore.x6.nw) - v(vpp)
meas tran m_split7 max split7 from=0 to=$&tstop
let well_ok = 0
let split_least = min(min(min(m_split1, m_split2), min(m_split3, m_split4)), min(min(m_split5, m_split6), m_split7))
if split_least >= vdd/2
  let well_ok = 1
else
  echo "start: a cell's pw or nw carries only the bench's diodes (the deep n-well rose at most $&split_least V above the p-well)"
end

* Find the forward bias of each kind of junction
* n+ in a p-well (MS, MN, the p-well selectors; in the output stage also MD, MDO and the boost
* pair, whose p-well is VPP): each n+ net against its p-well.
let f_pw = v(xcore.x1.pw) - v(vdd)
let f_pw = max(f_pw, v(xcore.x1.pw) - v(xcore.n1))
let f_pw = max(f_pw, v(xcore.x1.pw) - v(xcore.x1.gate))
let f_pw = max(f_pw, v(xcore.x2.pw) - v(xcore.n1))
let f_pw = max(f_pw, v(xcore.x2.pw) - v(xcore.n2))
let f_pw = max(f_pw, v(xcore.x2.pw) - v(xcore.x2.gate))
let f_pw = max(f_pw, v(xcore.x3.pw) - v(xcore.n2))
let f_pw = max(f_pw, v(xcore.x3.pw) - v(xcore.n3))
let f_pw = max(f_pw, v(xcore.x3.pw) - v(xcore.x3.gate))
let f_pw = max(f_pw, v(xcore.x4.pw) - v(xcore.n3))
let f_pw = max(f_pw, v(xcore.x4.pw) - v(xcore.n4))
let f_pw = max(f_pw, v(xcore.x4.pw) - v(xcore.x4.gate))
let f_pw = max(f_pw, v(xcore.x5.pw) - v(xcore.n4))
let f_pw = max(f_pw, v(xcore.x5.pw) - v(xcore.n5))
let f_pw = max(f_pw, v(xcore.x5.pw) - v(xcore.x5.gate))
let f_pw = max(f_pw, v(xcore.x6.pw) - v(xcore.n5))
let f_pw = max(f_pw, v(xcore.x6.pw) - v(xcore.n6))
let f_pw = max(f_pw, v(xcore.x6.pw) - v(xcore.x6.ga))
let f_pw = max(f_pw, v(xcore.x6.pw) - v(vpp))
let f_pw = max(f_pw, v(vpp) - v(xcore.x6.x))
let f_pw = max(f_pw, v(vpp) - v(xcore.x6.y))
* p+ in an n-well (MP, the n-well selectors; in the output stage MP, MO and its selectors)
let f_nw = v(xcore.x1.gate) - v(xcore.x1.nw)
let f_nw = max(f_nw, v(xcore.n1) - v(xcore.x1.nw))
let f_nw = max(f_nw, v(xcore.n2) - v(xcore.x1.nw))
let f_nw = max(f_nw, v(xcore.x2.gate) - v(xcore.x2.nw))
let f_nw = max(f_nw, v(xcore.n2) - v(xcore.x2.nw))
let f_nw = max(f_nw, v(xcore.n3) - v(xcore.x2.nw))
let f_nw = max(f_nw, v(xcore.x3.gate) - v(xcore.x3.nw))
let f_nw = max(f_nw, v(xcore.n3) - v(xcore.x3.nw))
let f_nw = max(f_nw, v(xcore.n4) - v(xcore.x3.nw))
let f_nw = max(f_nw, v(xcore.x4.gate) - v(xcore.x4.nw))
let f_nw = max(f_nw, v(xcore.n4) - v(xcore.x4.nw))
let f_nw = max(f_nw, v(xcore.n5) - v(xcore.x4.nw))
let f_nw = max(f_nw, v(xcore.x5.gate) - v(xcore.x5.nw))
let f_nw = max(f_nw, v(xcore.n5) - v(xcore.x5.nw))
let f_nw = max(f_nw, v(xcore.n6) - v(xcore.x5.nw))
let f_nw = max(f_nw, v(xcore.x6.ga) - v(xcore.x6.nw))
let f_nw = max(f_nw, v(xcore.x6.x) - v(xcore.x6.nw))
let f_nw = max(f_nw, v(xcore.x6.y) - v(xcore.x6.nw))
let f_nw = max(f_nw, v(xcore.n6) - v(xcore.x6.nw))
let f_nw = max(f_nw, v(vpp) - v(xcore.x6.nw))
* Each p-well against its deep n-well
let f_dnw = v(xcore.x1.pw) - v(xcore.x1.nw)
let f_dnw = max(f_dnw, v(xcore.x2.pw) - v(xcore.x2.nw))
let f_dnw = max(f_dnw, v(xcore.x3.pw) - v(xcore.x3.nw))
let f_dnw = max(f_dnw, v(xcore.x4.pw) - v(xcore.x4.nw))
let f_dnw = max(f_dnw, v(xcore.x5.pw) - v(xcore.x5.nw))
let f_dnw = max(f_dnw, v(xcore.x6.pw) - v(xcore.x6.nw))
let f_dnw = max(f_dnw, v(vpp) - v(xcore.x6.nw))
* The substrate against each deep n-well
let f_sub = -v(xcore.x1.nw)
let f_sub = max(f_sub, -v(xcore.x2.nw))
let f_sub = max(f_sub, -v(xcore.x3.nw))
let f_sub = max(f_sub, -v(xcore.x4.nw))
let f_sub = max(f_sub, -v(xcore.x5.nw))
let f_sub = max(f_sub, -v(xcore.x6.nw))
* The substrate against the stages' native diodes' n+
let f_native = -v(xcore.n1)
let f_native = max(f_native, -v(xcore.n2))
let f_native = max(f_native, -v(xcore.n3))
let f_native = max(f_native, -v(xcore.n4))
let f_native = max(f_native, -v(xcore.n5))

* Measure each kind from enable
foreach kind pw nw dnw sub native
  meas tran m_start_$kind max f_$kind from=0 to=$&tstop
end

* Read VPP at the run's last point
* A find at tstop can fall just past the last point, which rounding leaves a hair short of it.
let m_vout = v(vpp)[length(v(vpp)) - 1]

* Scale and print the figures
* Nothing is printed when a well net is not the cell's own, so the run gives no figures.
if well_ok > 0
  let vout_start = m_vout
  let start_fwd_pw_mv = 1e3*m_start_pw
  let start_fwd_nw_mv = 1e3*m_start_nw
  let start_fwd_dnw_mv = 1e3*m_start_dnw
  let start_fwd_sub_mv = 1e3*m_start_sub
  let start_fwd_native_mv = 1e3*m_start_native
  let start_fwd_mv = 1e3*max(max(max(m_start_pw, m_start_nw), max(m_start_dnw, m_start_sub)), m_start_native)
  print vout_start
  print start_fwd_pw_mv start_fwd_nw_mv start_fwd_dnw_mv start_fwd_sub_mv start_fwd_native_mv start_fwd_mv
end
.endc
.end
