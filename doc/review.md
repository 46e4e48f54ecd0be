# Review table

Each finding of the design review of the plan (DR1 to DR8, architecture and budgets as revised
after it), what the design does about it, and the bench or test that shows it gone. A bench named
here runs in CI at the three corners of signoff/iref.limits.toml through `signoff run`, on the
schematic view (no block is drawn yet); "outside CI" means a make target whose result is recorded.

| id | finding, in short | what was done | bench or test that shows it |
|---|---|---|---|
| DR1 | a 5T PMOS-input OTA cannot drive PG, which sits near VDDIO - 0.9 V; the loop would saturate | the OTA drives the hv NMOS driver MD (two units); the diode-connected master MP0 sets PG = VDDIO - VSG by construction; inputs in+ = VA (diode side), in- = VB; compensation CC at the OTA output | `op` bench, every corner, held by the project rows `dr1_ota_margin` (ota_margin_v, tail minus output minus VDS(sat) of M2, at least 0.2 V) and `dr1_saturated` (sat_min_mv, the least VDS - VDS(sat) of every device meant to be saturated, above 0); it also prints pg_v, vddio_minus_pg_v and each sat_*_mv; `stb` bench: pm_deg at tt and ff (at ss the bench finds no AC operating point: listed). The crossings ff/125 C/2.7 V and ss/-40 C/3.6 V: not run yet (listed in signoff/pending) |
| DR2 | a start-up released at 40% of nominal leaves the core in the resistor-only region, where it stalls | the release is diode-referred: a core unit feeds eight diode-connected npn13G2, so V3 = VBE(I_core / 16), and a PMOS comparator releases only when VA = VBE(Q1) rises above V3; with the loop open the release comes at 70% of nominal at ss, -40 C, 58% at tt and 40% at ff, 125 C | `loopopen` bench at every corner (the core current forced from 0 to 3.2 uA, about 1.5 times nominal, through MD_G), project rows `dr2_release_margin` (v(va) - v(vb) at release over the OTA's 3-sigma offset, at least 1) and `dr2_release_below_op` (the release below the loop's balance shifted by that offset); `settle_ss_mismatch` (startup bench, 20 mismatch samples at ss_2v7_m40c, both ramps, 2.7 and 3.6 V) and `mismatch_mean` |
| DR3 | the cascode stack needs too much VDS(sat) at 125 C; Rout too low at ff, 125 C | bottom device gm/Id 12 (11.5u / 4.2u, 48 um^2), cascode gm/Id 17 (16u / 2u), Rout 1.0 to 3.9 GOhm per unit at 125 C (block bench) | `compliance` bench: IOUT0 stepped from 1.5 V to 0.6 V at -40, 27 and 125 C inside the deck (each temperature its own power-up transient; VA in each table shows the temperature taken), both ranges, at every corner; prints comp_low_pct, comp_high_pct and each run's rout_*_mohm |
| DR4 | diode loads from VDDIO sit outside 0.6 to 1.5 V and move with the rail | every output feeds a diode-connected hv PMOS (10u / 2u) from VLOAD = 2.0 V, a fixed bench supply (benches/fixture.spice); every bench writes its output voltages and meas/post.tcl prints no figure when one leaves 0.6 to 1.5 V | each bench's vout_* lines; the window check's tests in tests/test_meas.tcl (main_window, ratio_window cases). Line with the outputs held at 0.6 V and at 1.5 V: not run yet (listed) |
| DR5 | VDD falling with EN high leaves the level shifter latched on | a VDD-present detector in the VDDIO domain (hv NMOS on VDD against seven long PMOS) gates the shifter's output: EN_HV = NOR(xb, detb), ENB_HV = NAND(x, vok) | `sequence` bench at 1 us and 100 us ramps, every corner, project rows `seq_vdd_loss_off`, `seq_vdd_late_off` (at most 10 nA) and `seq_on_vdd_first`, `seq_on_vdd_late`, `seq_on_en_toggle` (each output back in main_low's band) |
| DR6 | R2 = 620 kOhm with the kit's VBE misses main_low_tt | R1 = 4 units, R2 = 32 units of one rppd segment (0.5u x 33.4u); R2/R1 = 8 chosen on the drift bench (each temperature its own power-up transient), the unit length setting 2.0 uA at tt; the datasheet will say that hot drift figures extrapolate the npn model | `main` bench at tt (main_low_tt, main_high_tt); `drift` bench at every corner |
| DR7 | the settle measure goes negative or finds nothing at the 100 us ramp | t0 from the ramp (the rail reaching min(2.7 V, vdd) - 1 mV), settle = max(0, last exit - t0), the final value late in the run and checked against main's band | known-answer tests in tests/test_meas.tcl: settled before t0 gives 0; a step at t0 + 5 us gives 5 us; a run that never settles fails; a rail that stops at 2.69 V fails; vdd exactly 2.7 V |
| DR8 | with the OTA on PG, pg moves 0.9 V over the line sweep | solved by DR1: ota_out barely moves | `line` bench prints dvab_low_2v7_mv, dvab_low_3v6_mv, dvab_high_2v7_mv, dvab_high_3v6_mv (v(va) - v(vb), under 0.2 mV planned) |

## Second review of the plan

Cases from a second reading of the plan and the specification. Each was checked by the shortest
run that shows it; each case that held for the plan is also entered, in short, in
doc/design_review.rst.

| case | held for the plan? | what was done | run or row |
|---|---|---|---|
| 1. VDD loss and the power orders are held by no row: main_off only measures EN low with VDD present, so a detector too weak to overcome the latched shifter would pass sign-off | yes: the limits have no sequence figure | project rows at every corner on the sequence bench, both ramps: the largest summed output current after VDD falls with EN high and while VDD is absent at most 10 nA, and each output back within main_low's band after VDD first, VDD late and an EN toggle | rows `seq_vdd_loss_off`, `seq_vdd_late_off`, `seq_on_vdd_first`, `seq_on_vdd_late`, `seq_on_en_toggle` in signoff/iref.toml |

## Review of the first whole circuit: the start-up

The start-up's findings of the review of the first whole circuit (R1, R7) and of the changed plan
(C3, C5), what the design does about each, and the run or row that shows it.

| id | finding, in short | what was done | bench or row |
|---|---|---|---|
| R1 | the kick, pulling PG beside MD, held the core at 89 to 94% of final; settle 18.9 us at ss_2v7_m40c, 32 us in one mismatch sample, 29.9 us at ss, -40 C, 3.6 V | the kick charges MD_G from VDDIO through MK (0.3u / 14u) and never acts on PG; a full-swing latch switches it; Y has no static default that couples to the rail | `startup` at every corner, project rows `settle_ss_3v6`, `settle_ff_2v7` and `settle_ss_mismatch` (both rails) |
| R7 | the rail lost for 10 us returned in 19.1 us at ss; the 10 ns return edge stopped ngspice | the rail monitor re-arms the kick below about 2.2 V (ss, -40 C); the bench draws its edges in 1 ns segments | `raildip` at every corner and both ranges, project rows `dip15_back` and `dip0_back` (at most 20 us) |
| C3 | VA - V3 of 18 mV at -40 C against 4.5 to 6 mV of comparator offset; a sample that never trips keeps the kick on | V3 from eight npn at I / 16 (32.6 mV at ss, -40 C); the release is latched until EN falls or the rail drops; the kick is switched off at full swing (its leakage about 2 fA) | `loopopen` rows `dr2_release_margin`, `dr2_release_below_op`; `settle_ss_mismatch` |
| C5 | in a dip to 1.5 V a starved OTA leaves an unclamped kick driving the core to ten times nominal | a diode-connected unit of MD (MRP) clamps MD_G while the kick is on; a kick held on for good parks the core at 1.0 to 2.0 times nominal | `raildip` row `dip15_peak` (at most twice the value before the dip) |
