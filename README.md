# saa_dualrange_iref

A bias-current reference for an inference accelerator on IHP SG13G2: four matched NMOS current
sinks of 2 uA (RANGE = 0) or 10 uA (RANGE = 1) each, from a 2.7 to 3.6 V rail (VDDIO), over a
-40 to 125 C die. The current is set by a current-mode (Banba) bandgap: npn13G2 diodes 1 : 8, R1 and
the CTAT pair from one rppd unit segment, a five-transistor OTA that holds VA = VB through an NMOS
driver and a diode-connected PMOS master, and a low-voltage cascode output mirror with its range
units switched at their cascode gates and every bottom gate on a filtered line. EN and RANGE are core-domain (VDD, 1.2 V) inputs; a VDD-present
detector keeps the IP off whenever VDD is absent. Every device is the kit's (sg13_hv MOS, npn13G2,
rppd, cap_cmim).

## Block diagram

```
VDDIO ──┬──────────────────────┬──────────────────────────┬──────────────────────────┐
        │        PMOS mirror (iref_ptat_core): master MP0 (diode, gate = drain = pg)  │
   iref_startup        MP0     MA      MB      copies ────┼─► OTA tail, start-up sense│
   kicks the loop,      │pg     │       │                 └─► reference 2 uA, cascode bias
   releases once        │       ▼       ▼                              │
   the npn conduct     MD      va      vb                              ▼
        │        (NMOS driver)  │       R1                 iref_out_mirror: ng, ncas
        │               ▲     Q1 x1   Q2 x8  (diodes)      4 outputs x (1 base + 4 range units)
        │               │      R2A     R2B  (iref_ctat_pair)  ──► IOUT0..IOUT3 (sinks)
        └──────────► ota_out   VSS     VSS                             ▲
             iref_ota: in+ = va, in- = vb; CC at ota_out              │ range units' gates
                                                                       │
VDD ── iref_ctrl_ls: EN, RANGE (VDD levels), VDD-present ──► en/enb, rng/rngb (VDDIO levels)
```

Pins of `iref_top` (top/iref_top.spice), in order: VDDIO, VDD, VSS, EN, RANGE, IOUT0..IOUT3.

## Results

Every figure below is from the schematic view (no block is drawn yet), simulated by the sign-off
command's bench runs on this commit's design, `signoff sim signoff/iref.toml BENCH --out build/all_BENCH`
(each row at its own corners and with its own samples), run on 2026-12-25. The row settle_ss_mismatch was not run again after the output mirror gained its gate-line filter; its figure is the first cut's. CI re-runs all of them through `signoff run`. "Limit" is the
specification's, or the project's own row where marked (project).

| row | what | limit | figure (lowest to highest over corners, runs or samples) | corners of the two ends | bench | state |
|---|---|---|---|---|---|---|
| main_low_tt | low-range current, mean of 4, tt | 1.94 to 2.06 uA | 2.006 uA | tt_3v3_27c | main | met |
| main_high_tt | high-range current, mean of 4, tt | 9.7 to 10.3 uA | 10.035 uA | tt_3v3_27c | main | met |
| main_low | low-range current, every corner | 1.6 to 2.4 uA | 1.826 to 2.210 uA | ss / ff | main | met |
| main_high | high-range current, every corner | 8 to 12 uA | 9.128 to 11.048 uA | ss / ff | main | met |
| main_off | sum of 4 outputs, EN low | at most 10 nA | 0.73 to 2.03 nA | ss / ff | main | met |
| drift_low, drift_high | (max - min) / I(27 C), -40 to 125 C | at most 3% (stretch 1.5%) | 0.40 to 0.55% | tt / ss | drift | met, stretch met |
| line_low, line_high | (max - min) / I(3.3 V), 2.7 to 3.6 V | at most 0.5% | 0.0054 to 0.0057% | all | line | met |
| compliance_low, compliance_high | IOUT0 0.6 to 1.5 V at -40, 27, 125 C | at most 1% | 0.025 to 0.088% | tt (low) | compliance | met |
| ratio | high / low range | 4.95 to 5.05 | 4.9985 to 5.0023 | ff / tt | ratio | met |
| match_out0..3 | each output against the mean, 3 sigma, 50 samples | within 6% | 3.06, 3.45, 3.25, 3.24% | tt_3v3_27c | mismatch | met |
| settle | start-up from the rail, 1 us and 100 us ramps | at most 20 us | 0 to 19.74 us | ss (low, 1 us) | startup | met |
| phase_margin | loop phase margin | at least 55 deg | 67.4 deg (tt), 69.6 deg (ff) | tt / ff | stb | open: unmeasured at ss (pending) |
| quiescent | rail current, high range, tt | at most 30 uA | 12.99 uA | tt_3v3_27c | quiescent | met |
| model_low, model_high | model against transistors | within 1% | none |  |  | open: not built (pending) |
| psr_low, psr_high | supply rejection at 1 MHz (stretch) | at least 40 dB | 48.8 to 54.5 dB | ff / tt | psr | stretch met at tt and ff; unmeasured at ss (pending; 57.1 to 57.3 dB there with a transient operating point, doc/failures.md 19) |
| settle_ss_mismatch (project) | start-up, 20 mismatch samples, ss, both ramps | at most 20 us | 0 to 31.97 us, 8 of 40 over | ss_2v7_m40c | startup | open: missed (pending, doc/failures.md 18) |
| mismatch_mean (project) | four-output mean, each of 50 samples | 1.6 to 2.4 uA | 1.844 to 2.148 uA | tt_3v3_27c | mismatch | met |
| seq_vdd_loss_off (project) | sum of 4 outputs after VDD falls, EN high | at most 10 nA | 0.24 to 6.67 nA | ff (1 us) | sequence | open: unmeasured at ff, 100 us (pending, doc/failures.md 24) |
| seq_vdd_late_off (project) | sum of 4 outputs, VDDIO up, VDD absent | at most 10 nA | 0.06 to 1.64 nA | ff (1 us) | sequence | open: unmeasured at ff, 100 us (pending) |
| seq_on_vdd_first, seq_on_vdd_late, seq_on_en_toggle (project) | each output back in 1.6 to 2.4 uA | 1 | 1 in the 5 runs that complete | all | sequence | open: unmeasured at ff, 100 us (pending) |
| dr1_ota_margin (project) | OTA output below tail - VDS(sat) | at least 0.2 V | 0.343 to 0.703 V | ff / ss | op | met |
| dr1_saturated (project) | least VDS - VDS(sat) of saturated devices | above 0 mV | 51.4 to 136.4 mV | ff / tt | op | met |
| range_up_excursion, range_down_excursion (project) | output beyond the span of its two range values, 30 us after each RANGE edge | at most 10% | 0.04 to 0.66% | ff | rangechange | met |
| range_up_settle, range_down_settle (project) | every output within 1% of its new value, from the RANGE edge | at most 20 us | 2.58 to 8.29 us | ss (up) | rangechange | met |
| en_pulse_settle (project) | every output back within 1% after a 1 us EN pulse, both ranges | at most 20 us | 8.79 to 16.09 us | ss (low) | enpulse | met |

Open items (rows not met, parts not built) are listed in signoff/pending, which CI prints.

## Use

Tools this project needs, all on the machine: the sign-off command `signoff`, ngspice 45, xschem,
tclsh with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

    make          # netlists from xschem, then the whole circuit at typical (main bench), printing its figures
    make check    # the project's own tests, then `signoff run` on signoff/iref.toml, then signoff/pending

`make check` is the test command; `.ci/run` installs what it uses and runs it. `signoff run` ends
in one verdict line, and only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is on the pending list. While designing, one bench at one corner:
`make bench-stb CORNER=ff_3v6_125c`, or `signoff sim signoff/iref.toml stb --corner ff_3v6_125c`.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the six leaf cells, one xschem schematic and symbol each; iref_ctat_pair.sch and iref_out_mirror.sch are typed out by gen_ctat_pair.tcl and gen_out_mirror.tcl (`make schematics`) |
| top/iref_top.spice | the hand-written top level: iref_loop (blocks and wire loads) and iref_top |
| benches/ | one plain ngspice deck a bench, and fixture.spice (source impedances, the loads of DR4) |
| meas/ | the measurement (Tcl) that turns each deck's table into figures; see meas/README.md |
| tests/ | tests of the measurement (test_meas.tcl, with inputs in tests/cases/) and of the generated schematic (test_generated.tcl) |
| signoff/ | iref.toml (cells, benches, the project's rows), iref.limits.toml (the specification's locked limits, unchanged), pending |
| doc/ | review.md (the design review's findings and what shows each fixed), failures.md (each design failure, cause and fix) |
| doc/ | design_review.rst (cases of the second review of the plan that held) |
