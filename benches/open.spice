open: pump_core with ideal two-phase clocks from enable, loop open, at the corner's load

* Include the junction models, well sizes and device ratings
.include $ROOT/benches/junctions.spice
.include $ROOT/build/layout/pump_stage.wells.spice
.include $ROOT/build/layout/pump_out.wells.spice
.include $ROOT/build/bench/ratings.spice

* Time the phases as clkgen must: gap and edges a fiftieth of the period each
.param per = {1/fclk}
.param tedge = {per/50}
.param tgap = {per/50}
.param twide = {per/2 - 2*tedge - tgap}

* Start the clocks after two periods, with a swing that ramps over 200 periods
* The ramp stands for clkgen's soft start of the driver supply, which is not built yet.
.param tstart = {2*per}
.param tramp = {200*per}

* Run 1500 periods (15 us)
* The schematic settles within about 20 mV of the end in the last 100 periods, but the extracted
* pump_core is still rising there at ss_120 (the last 10 periods 0.11 to 0.14 V above the
* average). The output is averaged over the last 100 periods and its ripple
* taken over the last 10.
.param tstop = {1500*per}
.param tmeas = {1400*per}
.param tripple = {1490*per}
.param tstep = {per/100}

* Pass the times to .control
.csparam tstop = {tstop}
.csparam tmeas = {tmeas}
.csparam tripple = {tripple}
.csparam tstep = {tstep}
.csparam vdd = {vdd}
.csparam band_vpp_max = {band_vpp_max}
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
.save v(vdd) v(phi1) v(phi2) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6) v(vpp)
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
  echo "open: a cell's pw or nw carries only the bench's diodes (the deep n-well rose at most $&split_least V above the p-well)"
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

* Take the window in which VPP is within the regulated range
* Open loop, VPP climbs past vout_max, where the block never runs, so the ratings are judged only
* while VPP is at most band_vpp_max. The whole run's margins are printed beside them.
let band = v(vpp) le band_vpp_max

* Find each device kind's stress
* The MIM capacitors see their two plates. Every FET's source is the lower of its two channel
* terminals (the higher for a PMOS), as the kit's rule beside the ratings takes it.
let v_mim = abs(v(xcore.n1) - v(phi1))
let v_mim = max(v_mim, abs(v(xcore.n2) - v(phi2)))
let v_mim = max(v_mim, abs(v(xcore.n3) - v(phi1)))
let v_mim = max(v_mim, abs(v(xcore.n4) - v(phi2)))
let v_mim = max(v_mim, abs(v(xcore.n5) - v(phi1)))
let v_mim = max(v_mim, abs(v(xcore.n6) - v(phi2)))
let v_mim = max(v_mim, abs(v(xcore.x6.x) - v(xcore.n5)))
let v_mim = max(v_mim, abs(v(xcore.x6.y) - v(xcore.n6)))
let v_mim = max(v_mim, abs(v(vpp) - v(vdd)))
let v_nvt_vds = abs(v(vdd) - v(xcore.n1))
let v_nvt_vds = max(v_nvt_vds, abs(v(xcore.n1) - v(xcore.n2)))
let v_nvt_vds = max(v_nvt_vds, abs(v(xcore.n2) - v(xcore.n3)))
let v_nvt_vds = max(v_nvt_vds, abs(v(xcore.n3) - v(xcore.n4)))
let v_nvt_vds = max(v_nvt_vds, abs(v(xcore.n4) - v(xcore.n5)))
let v_nvt_source = min(v(vdd), v(xcore.n1))
let v_nvt_source = max(v_nvt_source, min(v(xcore.n1), v(xcore.n2)))
let v_nvt_source = max(v_nvt_source, min(v(xcore.n2), v(xcore.n3)))
let v_nvt_source = max(v_nvt_source, min(v(xcore.n3), v(xcore.n4)))
let v_nvt_source = max(v_nvt_source, min(v(xcore.n4), v(xcore.n5)))
* The stages' MS and MN, and the output stage's MS6, MN6, MD, MDO and boost pair
let v_hvn_vds = abs(v(vdd) - v(xcore.n1))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.n1) - v(xcore.n2)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.n2) - v(xcore.n3)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.n3) - v(xcore.n4)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.n4) - v(xcore.n5)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.x1.gate) - v(vdd)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.x2.gate) - v(xcore.n1)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.x3.gate) - v(xcore.n2)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.x4.gate) - v(xcore.n3)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.x5.gate) - v(xcore.n4)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.n5) - v(xcore.n6)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.x6.ga) - v(xcore.n5)))
let v_hvn_vds = max(v_hvn_vds, abs(v(xcore.n6) - v(vpp)))
let v_hvn_vds = max(v_hvn_vds, abs(v(vpp) - v(xcore.x6.x)))
let v_hvn_vds = max(v_hvn_vds, abs(v(vpp) - v(xcore.x6.y)))
let v_hvn_vgs = v(xcore.x1.gate) - min(v(vdd), v(xcore.n1))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.x2.gate) - min(v(xcore.n1), v(xcore.n2)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.x3.gate) - min(v(xcore.n2), v(xcore.n3)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.x4.gate) - min(v(xcore.n3), v(xcore.n4)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.x5.gate) - min(v(xcore.n4), v(xcore.n5)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n1) - min(v(xcore.x1.gate), v(vdd)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n2) - min(v(xcore.x2.gate), v(xcore.n1)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n3) - min(v(xcore.x3.gate), v(xcore.n2)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n4) - min(v(xcore.x4.gate), v(xcore.n3)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n5) - min(v(xcore.x5.gate), v(xcore.n4)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.x6.ga) - min(v(xcore.n5), v(xcore.n6)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n6) - min(v(xcore.x6.ga), v(xcore.n5)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.x6.y) - min(v(vpp), v(xcore.x6.x)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.x6.x) - min(v(vpp), v(xcore.x6.y)))
* MD and MDO have their gates on their drains, so they reach the VGS rating at half the VDS one.
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n5) - min(v(xcore.n5), v(xcore.n6)))
let v_hvn_vgs = max(v_hvn_vgs, v(xcore.n6) - min(v(xcore.n6), v(vpp)))
* The stages' MP, and the output stage's MP6 and MO
let v_hvp_vds = abs(v(xcore.x1.gate) - v(xcore.n2))
let v_hvp_vds = max(v_hvp_vds, abs(v(xcore.x2.gate) - v(xcore.n3)))
let v_hvp_vds = max(v_hvp_vds, abs(v(xcore.x3.gate) - v(xcore.n4)))
let v_hvp_vds = max(v_hvp_vds, abs(v(xcore.x4.gate) - v(xcore.n5)))
let v_hvp_vds = max(v_hvp_vds, abs(v(xcore.x5.gate) - v(xcore.n6)))
let v_hvp_vds = max(v_hvp_vds, abs(v(xcore.x6.ga) - v(xcore.x6.x)))
let v_hvp_vds = max(v_hvp_vds, abs(v(xcore.n6) - v(vpp)))
let v_hvp_vds = max(v_hvp_vds, abs(v(xcore.x6.x) - v(xcore.x6.y)))
let v_hvp_vgs = v(xcore.n1) - max(v(xcore.x1.gate), v(xcore.n2))
let v_hvp_vgs = min(v_hvp_vgs, v(xcore.n2) - max(v(xcore.x2.gate), v(xcore.n3)))
let v_hvp_vgs = min(v_hvp_vgs, v(xcore.n3) - max(v(xcore.x3.gate), v(xcore.n4)))
let v_hvp_vgs = min(v_hvp_vgs, v(xcore.n4) - max(v(xcore.x4.gate), v(xcore.n5)))
let v_hvp_vgs = min(v_hvp_vgs, v(xcore.n5) - max(v(xcore.x5.gate), v(xcore.n6)))
let v_hvp_vgs = min(v_hvp_vgs, v(xcore.n6) - max(v(xcore.x6.ga), v(xcore.x6.x)))
let v_hvp_vgs = min(v_hvp_vgs, v(xcore.x6.ga) - max(v(xcore.n6), v(vpp)))

* Measure each stress in the band and over the whole run
foreach kind v_mim v_nvt_vds v_nvt_source v_hvn_vds v_hvn_vgs v_hvp_vds
  let {$kind}_band = $kind*band
  meas tran m_$kind max {$kind}_band from=0 to=$&tstop
  meas tran m_{$kind}_open max $kind from=0 to=$&tstop
end
let v_hvp_vgs_band = v_hvp_vgs*band
meas tran m_v_hvp_vgs min v_hvp_vgs_band from=0 to=$&tstop
meas tran m_v_hvp_vgs_open min v_hvp_vgs from=0 to=$&tstop

* Measure each junction kind in steady state
foreach kind pw nw dnw sub native
  meas tran m_steady_$kind max f_$kind from=$&tmeas to=$&tstop
end

* Measure the open-loop output and ripple
meas tran m_vout avg v(vpp) from=$&tmeas to=$&tstop
meas tran m_vmax max v(vpp) from=$&tripple to=$&tstop
meas tran m_vmin min v(vpp) from=$&tripple to=$&tstop

* Scale and print the figures
* Nothing is printed when a well net is not the cell's own, so the run gives no figures.
if well_ok > 0
  let vout_open = m_vout
  let ripple_open_mv = 1e3*(m_vmax - m_vmin)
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
  let mim_margin_open_v = r_mim_v_max - m_v_mim_open
  let nvt_margin_open_v = min(r_nvt_vds_max - m_v_nvt_vds_open, -m_v_nvt_source_open - r_nvt_vbs_min)
  let hvn_margin_open_v = min(r_hvn_vds_max - m_v_hvn_vds_open, r_hvn_vgs_max - m_v_hvn_vgs_open)
  let hvp_margin_open_v = min(-m_v_hvp_vds_open - r_hvp_vds_min, m_v_hvp_vgs_open - r_hvp_vgs_min)
  print vout_open ripple_open_mv
  print fwd_pw_mv fwd_nw_mv fwd_dnw_mv fwd_sub_mv fwd_native_mv body_fwd_mv
  print mim_margin_v nvt_margin_v hvn_margin_v hvp_margin_v
  print mim_margin_open_v nvt_margin_open_v hvn_margin_open_v hvp_margin_open_v
end
.endc
.end
