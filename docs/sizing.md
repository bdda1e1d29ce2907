# Sizing of vpp_pump by pumpsize

What `make size` (`tclsh tool/pumpsize.tcl size --spec signoff/vpp_pump.toml --tables
build/tables --out design/vpp_pump.params`) chose and why, and the predictions beside the
schematic simulation. Run: `make size` and `make report-schematic` at commit ce054ad, three CI
corners (tt_27, ss_120, ff_m40); the tables from `make tables` of the same commit.

## Devices (from the tables, at each figure's worst corner)

| choice | figure | tt_27 | ss_120 | ff_m40 | chosen |
|---|---|---|---|---|---|
| transfer switch | R.W (Ohm um) at L 0.5 um, VGS 2.3 V: nfet_g5v0d10v5, p-well at PREV (VSB 0) | 2975 | 4253 | 2209 | this one |
| | pfet_g5v0d10v5 in its own n-well (VSB 0) | 10392 | 13332 | 8086 | |
| | nfet_g5v0d10v5 in the substrate at the fifth stage (VSB 5 V) | 4785 | 7552 | 3219 | |
| diodes (MD, MD6, MO) | nfet_05v0_nvt drop (V) at 5 uA/um, VSB 5 V | 1.008 | 1.005 | 1.000 | the only native 5 V device |
| capacitor | cap_mim_m3_1, 30 x 30 um (pF) | 1.818 | 2.040 | 1.608 | least density at ff_m40 |

## Sizes (design/vpp_pump.params)

| cell | size | rule (worst corner) |
|---|---|---|
| pump_stage | C 30 x 30 um | the binding reach (V_out at 10 uA >= trip + 0.2 V) needs 0.83 pF (ff_m40); the 45 uA stretch rows need 2.25 pF, over one 30 um unit (1.61 pF at ff_m40): not met with one unit a stage |
| pump_stage | MS 4.055/0.5 um | 2 I R_on at 45 uA <= half of row stage_drop's 189 mV: R_on <= 1050 Ohm, R.W 4253 Ohm um (ss_120) |
| pump_stage | MN 8.110/0.5, MP 2.030/0.5, MD 4.055/1.0 um | 2, 0.5 and 1 times MS (design/vpp_pump.tcl: MN must win over MP in the gaps) |
| pump_out | C 30 x 30 um, MD6 and MO 18/1 um | each diode conducts half the period: 2 x 45 uA / 18 um = 5 uA/um |
| pump_core | C_out 10 units of 30 x 30 um | ripple at most 0.7 x 50 mV with two transfers a burst: C_L + C_out 25.97 pF (ss_120) |

The line step (VDD 1.0 V) leaves the pump's open-loop output under the trip point at every CI
corner (4.49 V at 10 uA, ff_m40): the stretch row `line` cannot be met with five stages.

## Prediction beside simulation (schematic, build/report/schematic.md)

| figure | corner | predicted | simulated | error % |
|---|---|---|---|---|
| stage_drop (mV), 45 uA | tt_27 | 42.77 | 37.47 | +14.1 |
| v_out_load (V), 10 uA open loop | tt_27 | 5.819 | 5.440 | +7.0 |
| ripple_open (mV) | tt_27 | 1.987 | 2.550 | -22.1 |
| stage_drop (mV) | ss_120 | 76.49 | 66.20 | +15.5 |
| v_out_load (V) | ss_120 | 5.915 | 5.594 | +5.7 |
| ripple_open (mV) | ss_120 | 1.842 | 3.208 | -42.6 |
| stage_drop (mV) | ff_m40 | 26.67 | 24.23 | +10.1 |
| v_out_load (V) | ff_m40 | 5.749 | 5.266 | +9.2 |
| ripple_open (mV) | ff_m40 | 2.147 | 2.483 | -13.5 |

The open-loop ripple misses by more than 20 % at tt_27 and ss_120, and the open-loop output at
ff_m40 falls 14 mV under the 5.28 V trip although the tool predicts 0.47 V to spare: both are
`miss:` rows in `signoff/pending`. The output model leaves out the charge each stage returns
backwards in the non-overlap gaps (the stage bench's `q_rev_fc`).
