# pump_stage: one charge-transfer stage

Wu–Chang stage (architecture 1): MIM pumping capacitor, transfer switch MS (`nfet_g5v0d10v5` in
a deep n-well, p-well at the previous node), auxiliary pair MN/MP, native diode MD. Choices and
reasons: `design/vpp_pump.tcl`; sizes: `design/vpp_pump.params`, written by `make size`
(`docs/sizing.md`): C 30 x 30 um (1.82 pF at tt), MS 4.055/0.5, MN 8.110/0.5, MP 2.030/0.5,
MD 4.055/1.0 um.

## Layout
From `layout/pump_stage.tcl` (Magic), devices under the capacitor. Run: `make test` (its
`signoff run signoff/vpp_pump.toml`) at commit ce054ad.

| figure | value |
|---|---|
| width | 31.860 um |
| height | 31.965 um |
| area | 1018.4 um2 |
| DRC (KLayout deck, Magic full), LVS, extraction | pass |

## Stage bench (`benches/stage.spice`), extracted, 45 uA average
The fifth stage, with ideal previous and next nodes and clock at `{fclk}` and `{vdd}` swing,
non-overlap of a fiftieth of the period. Run: `signoff run signoff/vpp_pump.toml` of `make test`
at commit ce054ad (values from its `spec/values.csv` and run logs).

| figure | row bound | tt_27 | ss_120 | ff_m40 |
|---|---|---|---|---|
| vms_drop_mv (forward drop at the end of transfer) | at most 189 | 59.0 | 94.4 | 39.5 |
| vgs_on_v (MS gate drive at the end of transfer) | | 2.46 | 2.50 | 2.44 |
| vgs_off_v (MS gate to PREV in the off phase) | | -0.0001 | -0.0001 | -0.0001 |
| q_rev_fc (charge back into PREV while MS should be off) | at most 75 (stretch, unmet) | 140.3 | 128.2 | 149.3 |
| q_gap_fc (its part in the non-overlap gaps) | | 111.0 | 94.8 | 123.2 |
| q_gate_fc (charge per cycle from NEXT, MS's gate) | | 51.4 | 53.8 | 49.3 |
| body_fwd_mv (worst body/well forward bias) | at most 300 (stretch, unmet) | 297.0 | 292.1 | 319.9 |

With the hand sizes before (MS 4.0, MN 8.0, MP 2.0, MD 4.0 um; commit e30d32c) the drop was
46.9 / 81.1 / 29.9 mV. The wider MS drops more once extracted because its source and drain
columns hold an even number of contacts (12 against 11): Magic's resistance extraction ties each
terminal to its column at the middle of the gate's edge, where an even column has no cut, and
adds about 65 Ohm of diffusion on each side (signoff extract at ms_w 4.000 and 4.055, this
session; both GDS files, read back, hold full contact columns and straps). The drawing keeps
every contact the kit's generator gives; the sign-off figure is the one above.

## Start-up (`benches/start.spice`), five stages from enable, extracted
| figure | row bound | tt_27 | ss_120 | ff_m40 |
|---|---|---|---|---|
| body_fwd_mv | at most 300 (stretch, unmet) | 1527.8 | 1520.2 | 1514.7 |

The open rows and their reasons are in `signoff/pending`; issue 7's case 1 in
`doc/design_review.rst`.
