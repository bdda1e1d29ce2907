stage bench: one pump_stage of vpp_pump, as the fifth stage, in periodic steady state

* Bench the fifth stage
* Its nodes sit highest, so MD (in the substrate) has the most body bias and the deep n-well at
* NEXT the most voltage to the substrate.
.param stage=5

* Time the two phases
* In each gap NODE sits a VDD above PREV and below NEXT, so MN and MP both conduct, and MS, whose
* gate still holds the next node's level, conducts back into PREV until MN has pulled its gate
* down (q_gap_fc). The clkgen non-overlap, not sized yet, must stay within tgap.
.param tper={1/fclk}
.param tedge={0.02*tper}
.param tgap={0.02*tper}
.param twide={tper/2 - 2*tedge - tgap}

* Run long enough for NODE to settle (vms_drop_drift_mv)
.param ncycles=20
.param tstop={ncycles*tper}

* Drive PREV, NEXT and CLK
* Node k of the ideal unloaded pump swings from k*vdd to (k+1)*vdd. The real NEXT sits lower by
* its own stage's drop and droop (tens of mV), so the gate drive of MS is that much too high here.
Vprev PREV 0 PULSE({(stage-1)*vdd} {stage*vdd} 0 {tedge} {tedge} {twide} {tper})
Vnext NEXT 0 PULSE({(stage+1)*vdd} {(stage+2)*vdd} 0 {tedge} {tedge} {twide} {tper})
Vclk CLK 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {twide} {tper})
Vvss VSS 0 0

* Sink the next stage's load
Iload NODE VSS {iload}

* Place the stage
xdut PREV NODE NEXT CLK VSS pump_stage

* Add its well junctions
.include $ROOT/benches/junctions.spice
.include $ROOT/build/layout/pump_stage.wells.spice
dpw xdut.pw xdut.nw pw2dn_plain area={pw_area} pj={pw_perim}
ddn VSS xdut.nw ps2dn_plain area={dnw_area} pj={dnw_perim}

* Start NODE at its end-of-transfer level
.ic v(NODE)={stage*vdd}

* Pass the times to .control
.csparam tper={tper}
.csparam tedge={tedge}
.csparam twide={twide}
.csparam tstop={tstop}
.csparam vdd={vdd}

* Save the measured nets
.save v(PREV) v(NODE) v(NEXT) v(xdut.GATE) v(xdut.PW) v(xdut.NW) i(Vprev) i(Vnext)
.tran {tper/1000} {tstop} 0 {tper/200}

.control
set num_threads=1
run

* Find the last cycle's times
* The transfer ends when PREV starts to fall, and the flat part of the off phase when CLK does.
let t0 = tstop - tper
let t_xfer = t0 + tedge + twide
let t_xfer_before = t_xfer - tper
let t_flat_to = t0 + tper/2 + tedge + twide

* Measure the drop and gate drive
let drop = v(PREV) - v(NODE)
let vgs_on = v(xdut.GATE) - v(NODE)
let vgs_off = v(xdut.GATE) - v(PREV)
meas tran m_drop find drop at=$&t_xfer
meas tran m_drop_before find drop at=$&t_xfer_before
meas tran m_vgs_on find vgs_on at=$&t_xfer
meas tran m_vgs_off find vgs_off at=$&t_flat_to

* Integrate the reverse charge
* All charge into PREV counts from the end of its fall to its next rise, positive into PREV. This
* takes in both gaps, the two NODE edges (whose displacement currents cancel), the discharge of
* the MS gate by MN and the off phase. The PREV edges are left out, because their displacement
* charge is not conduction.
let t_rev_from = t0 + 2*tedge + twide
meas tran m_q_rev integ i(Vprev) from=$&t_rev_from to=$&tstop

* Integrate its part in the gaps
* Every source is flat in the gaps, so this part is conduction only.
let t_gap1_from = t0 + 2*tedge + twide
let t_gap1_to = t0 + tper/2
let t_gap2_from = t0 + tper/2 + 2*tedge + twide
meas tran m_q_gap1 integ i(Vprev) from=$&t_gap1_from to=$&t_gap1_to
meas tran m_q_gap2 integ i(Vprev) from=$&t_gap2_from to=$&tstop

* Integrate the charge from NEXT and PREV
* NEXT supplies the MS gate and what MP passes to MN in the gaps.
meas tran m_q_next integ i(Vnext) from=$&t0 to=$&tstop
meas tran m_q_prev integ i(Vprev) from=$&t0 to=$&tstop

* Check that the well nets are the stage's own
* A misspelt or unlabelled net would carry only the added diodes and follow its neighbour, so the
* deep n-well would never rise above the p-well. In a working stage it does by about 2 VDD.
let split = v(xdut.NW) - v(xdut.PW)
meas tran m_split max split from=$&t0 to=$&tstop
let well_ok = 0
if m_split >= vdd/2
  let well_ok = 1
else
  echo "stage: xdut.pw or xdut.nw carries only the bench's diodes (the deep n-well rose at most $&m_split V above the p-well)"
end

* Find the worst body forward bias
* The p-well (PW) holds MS, MN and its selectors, the deep n-well and MP's n-well (NW) hold MP and
* the n-well selectors.
let fwd_pw = max(max(v(xdut.PW) - v(PREV), v(xdut.PW) - v(NODE)), v(xdut.PW) - v(xdut.GATE))
let fwd_nw = max(max(v(xdut.GATE) - v(xdut.NW), v(NODE) - v(xdut.NW)), v(NEXT) - v(xdut.NW))
let fwd_dnwell = v(xdut.PW) - v(xdut.NW)
meas tran m_fwd_pw max fwd_pw from=$&t0 to=$&tstop
meas tran m_fwd_nw max fwd_nw from=$&t0 to=$&tstop
meas tran m_fwd_dnwell max fwd_dnwell from=$&t0 to=$&tstop

* Scale and print the figures
let vms_drop_mv = 1e3*m_drop
let vms_drop_drift_mv = 1e3*(m_drop - m_drop_before)
let vgs_on_v = m_vgs_on
let vgs_off_v = m_vgs_off
let q_rev_fc = 1e15*m_q_rev
let q_gap_fc = 1e15*(m_q_gap1 + m_q_gap2)
let q_gate_fc = -1e15*m_q_next
let q_prev_fc = -1e15*m_q_prev
let body_fwd_mv = 1e3*max(max(m_fwd_pw, m_fwd_nw), m_fwd_dnwell)
* Print nothing when a well net is not the stage's own, so the run gives no figures
if well_ok > 0
  print vms_drop_mv vms_drop_drift_mv vgs_on_v vgs_off_v q_rev_fc q_gap_fc q_gate_fc q_prev_fc body_fwd_mv
end
.endc
.end
