# pump_stage: one charge-transfer stage

Wu–Chang stage (architecture 1): MIM pumping capacitor, transfer switch MS (`nfet_g5v0d10v5` in
a deep n-well, p-well at the previous node), auxiliary pair MN/MP, native diode MD. Choices and
reasons: `design/vpp_pump.tcl`; sizes: `design/vpp_pump.params` (set by hand until the sizing
tool writes them): C 30 x 30 um (1.8 pF), MS 4/0.5, MN 8/0.5, MP 2/0.5, MD 4/1.0 um.

## Layout
From `layout/pump_stage.tcl` (Magic), devices under the capacitor. Run: `make layout` and
`signoff run signoff/vpp_pump.toml` at commit e30d32c.

| figure | value |
|---|---|
| width | 31.860 um |
| height | 31.965 um |
| area | 1018.4 um2 |
| DRC (KLayout deck, Magic full), LVS, extraction | pass |
| wiring capacitance (extracted) | 143.7 fF |

## Stage bench (`benches/stage.spice`), extracted, 45 uA average
The fifth stage, with ideal previous and next nodes and clock at `{fclk}` and `{vdd}` swing,
non-overlap of a fiftieth of the period. Run: `signoff run signoff/vpp_pump.toml` at commit
e30d32c (values from its `spec/values.csv` and run logs).

| figure | row bound | tt_27 | ss_120 | ff_m40 |
|---|---|---|---|---|
| vms_drop_mv (forward drop at the end of transfer) | at most 189 | 46.9 | 81.1 | 29.9 |
| vgs_on_v (MS gate drive at the end of transfer) | | 2.45 | 2.48 | 2.43 |
| vgs_off_v (MS gate to PREV in the off phase) | | -0.0001 | -0.0001 | -0.0001 |
| q_rev_fc (charge back into PREV while MS should be off) | at most 75 (stretch, unmet) | 130.7 | 120.8 | 141.4 |
| q_gap_fc (its part in the non-overlap gaps) | | 108.0 | 93.1 | 120.2 |
| q_gate_fc (charge per cycle from NEXT, MS's gate) | | 50.9 | 53.4 | 49.0 |
| body_fwd_mv (worst body/well forward bias) | at most 300 (stretch, unmet) | 285.9 | 278.5 | 313.7 |

On the schematic at tt (`make bench-stage`, same commit): vms_drop_mv 38.2, q_rev_fc 57.6,
body_fwd_mv 253.4; the extracted junction and wiring capacitance roughly doubles the gap's
backward conduction.

## Start-up (`benches/start.spice`), five stages from enable, extracted
| figure | row bound | tt_27 | ss_120 | ff_m40 |
|---|---|---|---|---|
| body_fwd_mv | at most 300 (stretch, unmet) | 1506.9 | 1495.9 | 1496.6 |

The open rows and their reasons are in `signoff/pending`; issue 7's case 1 in
`doc/design_review.rst`.
