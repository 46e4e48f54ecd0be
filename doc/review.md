# Review table

Each finding of the design review of the plan (DR1 to DR8, architecture and budgets as revised
after it), what the design does about it, and the bench or test that shows it gone. A bench named
here runs in CI at the three corners of signoff/iref.limits.toml through `signoff run`, on the
schematic view (no block is drawn yet); "outside CI" means a make target whose result is recorded.

| id | finding, in short | what was done | bench or test that shows it |
|---|---|---|---|
| DR1 | a 5T PMOS-input OTA cannot drive PG, which sits near VDDIO - 0.9 V; the loop would saturate | the OTA drives the hv NMOS driver MD (two units); the diode-connected master MP0 sets PG = VDDIO - VSG by construction; inputs in+ = VA (diode side), in- = VB; compensation CC at the OTA output | `op` bench, every corner, held by the project rows `dr1_ota_margin` (ota_margin_v, tail minus output minus VDS(sat) of M2, at least 0.2 V) and `dr1_saturated` (sat_min_mv, the least VDS - VDS(sat) of every device meant to be saturated, above 0); it also prints pg_v, vddio_minus_pg_v and each sat_*_mv; `stb` bench: pm_deg at tt and ff (at ss the bench finds no AC operating point: listed). The crossings ff/125 C/2.7 V and ss/-40 C/3.6 V: not run yet (listed in signoff/pending) |
| DR2 | a start-up released at 40% of nominal leaves the core in the resistor-only region, where it stalls | the release is diode-referred: four diode-connected npn13G2 at I_core / 2 make V3 = VBE(I_core / 8); a PMOS comparator releases only when VA = VBE(Q1) rises above V3, i.e. when Q1 carries more than 1/8 of the core current (about 70% of nominal at ss, -40 C, in the kicked state) | project rows `settle_ss_mismatch` (startup bench with 20 mismatch samples at ss_2v7_m40c, both ramps) and `mismatch_mean` (the four-output mean of every mismatch sample in 1.6 to 2.4 uA). The loop-open DC bench forcing the core current 0 to 120%: not built yet (listed) |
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

## Review of the first whole circuit: output mirror and control

The findings of the review of the first whole circuit that fall to the output mirror and the
control, with the changes of the plan's own review that apply to them.

| id | finding, in short | what was done | bench or row that shows it |
|---|---|---|---|
| R3 | supply rejection 9 to 11 dB at 1 MHz | every output's bottom gate on NGF, filtered from NG by two rppd sections (about 520 kOhm and 2.4 pF each), NCAS decoupled; PG and PGF untouched (doc/failures.md, 19) | `psr` bench, stretch rows psr_low and psr_high at tt and ff; at ss a scratch copy with a transient operating point until the bench has one |
| R6 | a range change drops every output to near zero and peaks at 15 uA | range units switched at their cascode gates through a 2.7 MOhm ramp, bottom gates always on NGF; break-before-make range outputs; the filter bypassed for 6 to 19 us after each edge | `rangechange` bench, every corner, project rows range_up_excursion, range_down_excursion (at most 10%), range_up_settle, range_down_settle (at most 20 us) |
| C1 | a capacitor on PG costs 30 deg of phase margin | nothing on PG; a filtered PGF was tried and also loads PG (51.6 deg at 26 kOhm), so PGF stays tied to PG | `stb` bench |
| C2 | range units that take their gate charge from the gate line pull every output to 5% | the range units never switch their bottom gates; NCAS holds the cascode gates' charge through the ramp resistor and 2.4 pF | `rangechange` bench |
| C4 | a MOS resistor in the filter couples the rail | the filter is rppd and cmim only; its bypass switches are NMOS with their gates at VSS while it filters | `psr` bench |
| - | the filter's time constant (about 7 us) would set every start | the bypass is held on until the reference line has run about 20 us | `startup` bench (settle row), `enpulse` bench (project row en_pulse_settle, at most 20 us after a 1 us EN pulse, both ranges) |
