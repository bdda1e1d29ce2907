chain: five pump_stage cells and the output stage pump_out from enable, loop open, at the corner's load

* Include the junction models, well sizes and device ratings
.include $ROOT/benches/junctions.spice
.include $ROOT/build/layout/pump_stage.wells.spice
.include $ROOT/build/bench/ratings.spice

* Include the output stage
* pump_out is not drawn yet, so its schematic netlist stands in both views.
.include $ROOT/build/netlist/pump_out.spice

* Time the phases as in the stage bench
.param per = {1/fclk}
.param tedge = {per/50}
.param tgap = {per/50}
.param twide = {per/2 - 2*tedge - tgap}

* Start the clocks after two periods, with a swing that ramps over 200 periods
* The nodes start from the levels that the native diodes set with the clocks low. The ramp stands
* for clkgen's soft start of the driver supply, which is not built yet.
.param tstart = {2*per}
.param tramp = {200*per}

* Run 1500 periods (15 us)
* With 23 units of output capacitor the output settles with a time constant of about 1.6 us
* (schematic at tt: 5.16 V at 7 us, 5.61 V at 10 us, 5.68 V at 14 us), so the last 100 periods
* sit within a few mV of the end. The enable window runs to 50 periods after the ramp. The output
* is averaged over the last 100 periods and its ripple taken over the last 10.
.param tstop = {1500*per}
.param tenable = {tstart + tramp + 50*per}
.param tmeas = {1400*per}
.param tripple = {1490*per}
.param tstep = {per/100}

* Pass the times to .control
.csparam tstop = {tstop}
.csparam tenable = {tenable}
.csparam tmeas = {tmeas}
.csparam tripple = {tripple}
.csparam tstep = {tstep}
.csparam vdd = {vdd}
.csparam r_mim_v_max = {r_mim_v_max}
.csparam r_nvt_vds_max = {r_nvt_vds_max}
.csparam r_nvt_vbs_min = {r_nvt_vbs_min}
.csparam r_hvn_vds_max = {r_hvn_vds_max}
.csparam r_hvn_vgs_max = {r_hvn_vgs_max}
.csparam r_hvp_vds_min = {r_hvp_vds_min}
.csparam r_hvp_vgs_min = {r_hvp_vgs_min}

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

* Chain five stages and pump_out
x1 vdd n1 n2 phi1 vss pump_stage
x2 n1  n2 n3 phi2 vss pump_stage
x3 n2  n3 n4 phi1 vss pump_stage
x4 n3  n4 n5 phi2 vss pump_stage
x5 n4  n5 n6 phi1 vss pump_stage
x6 n5  n6 phi2 vpp vss pump_out

* Add the well junctions of each stage
* Neither view holds them: the p-well against the deep n-well, and the deep n-well with its n-well
* ring against the substrate.
dpw1 x1.pw x1.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw2 x2.pw x2.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw3 x3.pw x3.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw4 x4.pw x4.nw pw2dn_plain area={pw_area} pj={pw_perim}
dpw5 x5.pw x5.nw pw2dn_plain area={pw_area} pj={pw_perim}
ddn1 vss x1.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn2 vss x2.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn3 vss x3.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn4 vss x4.nw ps2dn_plain area={dnw_area} pj={dnw_perim}
ddn5 vss x5.nw ps2dn_plain area={dnw_area} pj={dnw_perim}

* Load the output from 1 us
* pump_core's output capacitor is not drawn yet, so its MIM units come from the parameter file.
.include $ROOT/build/bench/core.spice
cl vpp 0 {cload}
il vpp 0 pwl(0 0 1u 0 1.01u {iload})

* Save the measured nets
.save v(vdd) v(phi1) v(phi2) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(vpp)
+ v(x1.gate) v(x2.gate) v(x3.gate) v(x4.gate) v(x5.gate)
+ v(x1.pw) v(x2.pw) v(x3.pw) v(x4.pw) v(x5.pw)
+ v(x1.nw) v(x2.nw) v(x3.nw) v(x4.nw) v(x5.nw)
.options method=gear
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* Check that every well net is the stage's own
* A misspelt or unlabelled net would carry only the added diodes and follow its neighbour, so the
* deep n-well would never rise above the p-well. In a working stage it does by about 2 VDD.
let split1 = v(x1.nw) - v(x1.pw)
let split2 = v(x2.nw) - v(x2.pw)
let split3 = v(x3.nw) - v(x3.pw)
let split4 = v(x4.nw) - v(x4.pw)
let split5 = v(x5.nw) - v(x5.pw)
meas tran m_split1 max split1 from=0 to=$&tstop
meas tran m_split2 max split2 from=0 to=$&tstop
meas tran m_split3 max split3 from=0 to=$&tstop
meas tran m_split4 max split4 from=0 to=$&tstop
meas tran m_split5 max split5 from=0 to=$&tstop
let well_ok = 0
let split_least = min(min(min(m_split1, m_split2), min(m_split3, m_split4)), m_split5)
if split_least >= vdd/2
  let well_ok = 1
else
  echo "chain: a stage's pw or nw carries only the bench's diodes (the deep n-well rose at most $&split_least V above the p-well)"
end

* Find the worst forward bias of each kind of junction
* n+ in the p-well (MS, MN, the p-well selectors): PREV, NODE and GATE against PW.
let f_pw = v(x1.pw) - v(vdd)
let f_pw = max(f_pw, v(x1.pw) - v(n1))
let f_pw = max(f_pw, v(x1.pw) - v(x1.gate))
let f_pw = max(f_pw, v(x2.pw) - v(n1))
let f_pw = max(f_pw, v(x2.pw) - v(n2))
let f_pw = max(f_pw, v(x2.pw) - v(x2.gate))
let f_pw = max(f_pw, v(x3.pw) - v(n2))
let f_pw = max(f_pw, v(x3.pw) - v(n3))
let f_pw = max(f_pw, v(x3.pw) - v(x3.gate))
let f_pw = max(f_pw, v(x4.pw) - v(n3))
let f_pw = max(f_pw, v(x4.pw) - v(n4))
let f_pw = max(f_pw, v(x4.pw) - v(x4.gate))
let f_pw = max(f_pw, v(x5.pw) - v(n4))
let f_pw = max(f_pw, v(x5.pw) - v(n5))
let f_pw = max(f_pw, v(x5.pw) - v(x5.gate))
* p+ in the n-well (MP, the n-well selectors): GATE, NODE and NEXT against NW.
let f_nw = v(x1.gate) - v(x1.nw)
let f_nw = max(f_nw, v(n1) - v(x1.nw))
let f_nw = max(f_nw, v(n2) - v(x1.nw))
let f_nw = max(f_nw, v(x2.gate) - v(x2.nw))
let f_nw = max(f_nw, v(n2) - v(x2.nw))
let f_nw = max(f_nw, v(n3) - v(x2.nw))
let f_nw = max(f_nw, v(x3.gate) - v(x3.nw))
let f_nw = max(f_nw, v(n3) - v(x3.nw))
let f_nw = max(f_nw, v(n4) - v(x3.nw))
let f_nw = max(f_nw, v(x4.gate) - v(x4.nw))
let f_nw = max(f_nw, v(n4) - v(x4.nw))
let f_nw = max(f_nw, v(n5) - v(x4.nw))
let f_nw = max(f_nw, v(x5.gate) - v(x5.nw))
let f_nw = max(f_nw, v(n5) - v(x5.nw))
let f_nw = max(f_nw, v(n6) - v(x5.nw))
* The p-well against the deep n-well
let f_dnw = v(x1.pw) - v(x1.nw)
let f_dnw = max(f_dnw, v(x2.pw) - v(x2.nw))
let f_dnw = max(f_dnw, v(x3.pw) - v(x3.nw))
let f_dnw = max(f_dnw, v(x4.pw) - v(x4.nw))
let f_dnw = max(f_dnw, v(x5.pw) - v(x5.nw))
* The substrate against the deep n-well
let f_sub = -v(x1.nw)
let f_sub = max(f_sub, -v(x2.nw))
let f_sub = max(f_sub, -v(x3.nw))
let f_sub = max(f_sub, -v(x4.nw))
let f_sub = max(f_sub, -v(x5.nw))
* The substrate against the native diodes' n+ (MD of each stage, MD and MO of pump_out)
let f_native = -v(n1)
let f_native = max(f_native, -v(n2))
let f_native = max(f_native, -v(n3))
let f_native = max(f_native, -v(n4))
let f_native = max(f_native, -v(n5))
let f_native = max(f_native, -v(n6))
let f_native = max(f_native, -v(vpp))

* Measure each kind from enable and in steady state
foreach kind pw nw dnw sub native
  meas tran m_start_$kind max f_$kind from=0 to=$&tenable
  meas tran m_steady_$kind max f_$kind from=$&tmeas to=$&tstop
end

* Find the worst margin to each device kind's ratings
* The MIM capacitors see NODE against their phase. Every FET's source is the lower of its two
* channel terminals (the higher for MP), as the kit's rule beside the ratings takes it, so a
* native diode's VBS is minus its lower terminal. The switches' worst gate voltage is taken
* against the lower of their drain and source, and their drain-source voltage as a magnitude.
let v_mim = abs(v(n1) - v(phi1))
let v_mim = max(v_mim, abs(v(n2) - v(phi2)))
let v_mim = max(v_mim, abs(v(n3) - v(phi1)))
let v_mim = max(v_mim, abs(v(n4) - v(phi2)))
let v_mim = max(v_mim, abs(v(n5) - v(phi1)))
let v_mim = max(v_mim, abs(v(n6) - v(phi2)))
let v_nvt_vds = abs(v(vdd) - v(n1))
let v_nvt_vds = max(v_nvt_vds, abs(v(n1) - v(n2)))
let v_nvt_vds = max(v_nvt_vds, abs(v(n2) - v(n3)))
let v_nvt_vds = max(v_nvt_vds, abs(v(n3) - v(n4)))
let v_nvt_vds = max(v_nvt_vds, abs(v(n4) - v(n5)))
let v_nvt_vds = max(v_nvt_vds, abs(v(n5) - v(n6)))
let v_nvt_vds = max(v_nvt_vds, abs(v(n6) - v(vpp)))
let v_nvt_source = min(v(vdd), v(n1))
let v_nvt_source = max(v_nvt_source, min(v(n1), v(n2)))
let v_nvt_source = max(v_nvt_source, min(v(n2), v(n3)))
let v_nvt_source = max(v_nvt_source, min(v(n3), v(n4)))
let v_nvt_source = max(v_nvt_source, min(v(n4), v(n5)))
let v_nvt_source = max(v_nvt_source, min(v(n5), v(n6)))
let v_nvt_source = max(v_nvt_source, min(v(n6), v(vpp)))
let v_hvn_vds = abs(v(vdd) - v(n1))
let v_hvn_vds = max(v_hvn_vds, abs(v(n1) - v(n2)))
let v_hvn_vds = max(v_hvn_vds, abs(v(n2) - v(n3)))
let v_hvn_vds = max(v_hvn_vds, abs(v(n3) - v(n4)))
let v_hvn_vds = max(v_hvn_vds, abs(v(n4) - v(n5)))
let v_hvn_vds = max(v_hvn_vds, abs(v(x1.gate) - v(vdd)))
let v_hvn_vds = max(v_hvn_vds, abs(v(x2.gate) - v(n1)))
let v_hvn_vds = max(v_hvn_vds, abs(v(x3.gate) - v(n2)))
let v_hvn_vds = max(v_hvn_vds, abs(v(x4.gate) - v(n3)))
let v_hvn_vds = max(v_hvn_vds, abs(v(x5.gate) - v(n4)))
let v_hvn_vgs = v(x1.gate) - min(v(vdd), v(n1))
let v_hvn_vgs = max(v_hvn_vgs, v(x2.gate) - min(v(n1), v(n2)))
let v_hvn_vgs = max(v_hvn_vgs, v(x3.gate) - min(v(n2), v(n3)))
let v_hvn_vgs = max(v_hvn_vgs, v(x4.gate) - min(v(n3), v(n4)))
let v_hvn_vgs = max(v_hvn_vgs, v(x5.gate) - min(v(n4), v(n5)))
let v_hvn_vgs = max(v_hvn_vgs, v(n1) - min(v(x1.gate), v(vdd)))
let v_hvn_vgs = max(v_hvn_vgs, v(n2) - min(v(x2.gate), v(n1)))
let v_hvn_vgs = max(v_hvn_vgs, v(n3) - min(v(x3.gate), v(n2)))
let v_hvn_vgs = max(v_hvn_vgs, v(n4) - min(v(x4.gate), v(n3)))
let v_hvn_vgs = max(v_hvn_vgs, v(n5) - min(v(x5.gate), v(n4)))
* MP's source is the higher of GATE and NEXT, so its VGS is NODE against that.
let v_hvp_vds = abs(v(x1.gate) - v(n2))
let v_hvp_vds = max(v_hvp_vds, abs(v(x2.gate) - v(n3)))
let v_hvp_vds = max(v_hvp_vds, abs(v(x3.gate) - v(n4)))
let v_hvp_vds = max(v_hvp_vds, abs(v(x4.gate) - v(n5)))
let v_hvp_vds = max(v_hvp_vds, abs(v(x5.gate) - v(n6)))
let v_hvp_vgs = v(n1) - max(v(x1.gate), v(n2))
let v_hvp_vgs = min(v_hvp_vgs, v(n2) - max(v(x2.gate), v(n3)))
let v_hvp_vgs = min(v_hvp_vgs, v(n3) - max(v(x3.gate), v(n4)))
let v_hvp_vgs = min(v_hvp_vgs, v(n4) - max(v(x4.gate), v(n5)))
let v_hvp_vgs = min(v_hvp_vgs, v(n5) - max(v(x5.gate), v(n6)))
meas tran m_v_mim max v_mim from=0 to=$&tstop
meas tran m_v_hvp_vds max v_hvp_vds from=0 to=$&tstop
meas tran m_v_hvp_vgs min v_hvp_vgs from=0 to=$&tstop
meas tran m_v_nvt_vds max v_nvt_vds from=0 to=$&tstop
meas tran m_v_nvt_source max v_nvt_source from=0 to=$&tstop
meas tran m_v_hvn_vds max v_hvn_vds from=0 to=$&tstop
meas tran m_v_hvn_vgs max v_hvn_vgs from=0 to=$&tstop

* Measure the open-loop output and ripple
meas tran m_vout avg v(vpp) from=$&tmeas to=$&tstop
meas tran m_vmax max v(vpp) from=$&tripple to=$&tstop
meas tran m_vmin min v(vpp) from=$&tripple to=$&tstop

* Scale and print the figures
* Nothing is printed when a well net is not the stage's own, so the run gives no figures.
if well_ok > 0
  let vout_open = m_vout
  let ripple_open_mv = 1e3*(m_vmax - m_vmin)
  let start_fwd_pw_mv = 1e3*m_start_pw
  let start_fwd_nw_mv = 1e3*m_start_nw
  let start_fwd_dnw_mv = 1e3*m_start_dnw
  let start_fwd_sub_mv = 1e3*m_start_sub
  let start_fwd_native_mv = 1e3*m_start_native
  let start_fwd_mv = 1e3*max(max(max(m_start_pw, m_start_nw), max(m_start_dnw, m_start_sub)), m_start_native)
  let fwd_pw_mv = 1e3*m_steady_pw
  let fwd_nw_mv = 1e3*m_steady_nw
  let fwd_dnw_mv = 1e3*m_steady_dnw
  let fwd_sub_mv = 1e3*m_steady_sub
  let fwd_native_mv = 1e3*m_steady_native
  let body_fwd_mv = 1e3*max(max(max(m_steady_pw, m_steady_nw), max(m_steady_dnw, m_steady_sub)), m_steady_native)
  let mim_margin_v = r_mim_v_max - m_v_mim
  let nvt_margin_v = min(r_nvt_vds_max - m_v_nvt_vds, -m_v_nvt_source - r_nvt_vbs_min)
  let hvn_margin_v = min(r_hvn_vds_max - m_v_hvn_vds, r_hvn_vgs_max - m_v_hvn_vgs)
  let hvp_margin_v = min(-m_v_hvp_vds - r_hvp_vds_min, m_v_hvp_vgs - r_hvp_vgs_min)
  print vout_open ripple_open_mv
  print start_fwd_pw_mv start_fwd_nw_mv start_fwd_dnw_mv start_fwd_sub_mv start_fwd_native_mv start_fwd_mv
  print fwd_pw_mv fwd_nw_mv fwd_dnw_mv fwd_sub_mv fwd_native_mv body_fwd_mv
  print mim_margin_v nvt_margin_v hvn_margin_v hvp_margin_v
end
.endc
.end
