stage bench: one pump_stage of vpp_pump, as the fifth stage, in periodic steady state
* signoff supplies the models, the temperature, the cell and the params vdd, iload, cload, fclk
* and vref. PREV and NEXT are ideal sources on the transfer phase, CLK on the other, and an
* ideal sink takes iload from NODE, so MS carries iload on average once NODE has settled.

* The fifth stage: its nodes sit highest, so MD (in the substrate) has the most body bias and
* the deep n-well at NEXT the most voltage to the substrate.
.param stage=5

* Two non-overlapping phases of one period; edges and gaps as fractions of it. In each gap
* NODE sits a VDD above PREV and below NEXT, so MN and MP both conduct and MS, whose gate still
* holds the next node's level, conducts back into PREV until MN has pulled its gate down
* (q_gap_fc). clkgen is not sized yet: its non-overlap must stay within this bench's tgap.
.param tper={1/fclk}
.param tedge={0.02*tper}
.param tgap={0.02*tper}
.param twide={tper/2 - 2*tedge - tgap}
* NODE settles from its .ic within a few cycles; vms_drop_drift_mv shows that it has.
.param ncycles=20
.param tstop={ncycles*tper}

* Levels of the ideal unloaded pump: node k swings from k*vdd to (k+1)*vdd. PREV (node 4) and
* NEXT (node 6, the next node) rise together; NODE's bottom plate rises on the other phase.
* The real NEXT sits lower by its own stage's drop and droop (tens of mV), so MS's gate drive
* here is that much too high.
Vprev PREV 0 PULSE({(stage-1)*vdd} {stage*vdd} 0 {tedge} {tedge} {twide} {tper})
Vnext NEXT 0 PULSE({(stage+1)*vdd} {(stage+2)*vdd} 0 {tedge} {tedge} {twide} {tper})
Vclk CLK 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {twide} {tper})
Vvss VSS 0 0
* What the next stage would take from NODE, as a DC sink.
Iload NODE VSS {iload}

xdut PREV NODE NEXT CLK VSS pump_stage

* A transfer leaves NODE near stage*vdd, its steady level at the end of the transfer phase.
.ic v(NODE)={stage*vdd}

* Times of the last cycle, for the measures below.
.csparam tper={tper}
.csparam tedge={tedge}
.csparam twide={twide}
.csparam tstop={tstop}

.save v(PREV) v(NODE) v(NEXT) v(xdut.GATE) i(Vprev) i(Vnext)
.tran {tper/1000} {tstop} 0 {tper/200}

.control
set num_threads=1
run
* the last cycle runs from t0 to tstop; the transfer phase ends when PREV starts to fall
let t0 = tstop - tper
let t_xfer = t0 + tedge + twide
let t_xfer_before = t_xfer - tper
* the end of the off phase's flat part: CLK starts to fall
let t_flat_to = t0 + tper/2 + tedge + twide

let drop = v(PREV) - v(NODE)
let vgs_on = v(xdut.GATE) - v(NODE)
let vgs_off = v(xdut.GATE) - v(PREV)
meas tran m_drop find drop at=$&t_xfer
meas tran m_drop_before find drop at=$&t_xfer_before
meas tran m_vgs_on find vgs_on at=$&t_xfer
meas tran m_vgs_off find vgs_off at=$&t_flat_to
* Reverse charge: all that flows back into PREV while MS should be off, from the end of PREV's
* fall to the start of its next rise (both gaps, NODE's two edges, whose displacement currents
* cancel, MN's discharge of MS's gate, and the off phase); positive is into PREV. PREV's own
* edges are left out: their displacement charge is not conduction.
let t_rev_from = t0 + 2*tedge + twide
meas tran m_q_rev integ i(Vprev) from=$&t_rev_from to=$&tstop
* The part of it that flows in the gaps, when all sources are flat: NODE sits a VDD above PREV
* and below NEXT, MN and MP both conduct, and MS conducts from NODE back into PREV until MN has
* pulled its gate down. This is conduction, not displacement.
let t_gap1_from = t0 + 2*tedge + twide
let t_gap1_to = t0 + tper/2
let t_gap2_from = t0 + tper/2 + 2*tedge + twide
meas tran m_q_gap1 integ i(Vprev) from=$&t_gap1_from to=$&t_gap1_to
meas tran m_q_gap2 integ i(Vprev) from=$&t_gap2_from to=$&tstop
* charge per cycle drawn from NEXT (MS's gate, and what MP passes to MN in the gaps) and from PREV
meas tran m_q_next integ i(Vnext) from=$&t0 to=$&tstop
meas tran m_q_prev integ i(Vprev) from=$&t0 to=$&tstop

* Body junctions: p-well at PREV against MS's source (NODE) and MN's drain (GATE), MP's drain
* (GATE) against its n-well at NEXT, and the p-well against the deep n-well at NEXT.
let fwd_ms_source = v(PREV) - v(NODE)
let fwd_mn_drain = v(PREV) - v(xdut.GATE)
let fwd_mp_drain = v(xdut.GATE) - v(NEXT)
let fwd_dnwell = v(PREV) - v(NEXT)
meas tran m_fwd_ms_source max fwd_ms_source from=$&t0 to=$&tstop
meas tran m_fwd_mn_drain max fwd_mn_drain from=$&t0 to=$&tstop
meas tran m_fwd_mp_drain max fwd_mp_drain from=$&t0 to=$&tstop
meas tran m_fwd_dnwell max fwd_dnwell from=$&t0 to=$&tstop
let fwd_a = (m_fwd_ms_source + m_fwd_mn_drain + abs(m_fwd_ms_source - m_fwd_mn_drain))/2
let fwd_b = (m_fwd_mp_drain + m_fwd_dnwell + abs(m_fwd_mp_drain - m_fwd_dnwell))/2

let vms_drop_mv = 1e3*m_drop
let vms_drop_drift_mv = 1e3*(m_drop - m_drop_before)
let vgs_on_v = m_vgs_on
let vgs_off_v = m_vgs_off
let q_rev_fc = 1e15*m_q_rev
let q_gap_fc = 1e15*(m_q_gap1 + m_q_gap2)
let q_gate_fc = -1e15*m_q_next
let q_prev_fc = -1e15*m_q_prev
let body_fwd_mv = 1e3*(fwd_a + fwd_b + abs(fwd_a - fwd_b))/2
print vms_drop_mv vms_drop_drift_mv vgs_on_v vgs_off_v q_rev_fc q_gap_fc q_gate_fc q_prev_fc body_fwd_mv
.endc
.end
