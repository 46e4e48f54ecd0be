# saa_dualrange_iref

A bias-current reference for an inference accelerator on IHP SG13G2: four matched NMOS current
sinks of 2 uA (RANGE = 0) or 10 uA (RANGE = 1) each, from a 2.7 to 3.6 V rail (VDDIO), over a
-40 to 125 C die. The current is set by a current-mode (Banba) bandgap: npn13G2 diodes 1 : 8, R1 and
the CTAT pair from one rppd unit segment, a five-transistor OTA that holds VA = VB through an NMOS
driver and a diode-connected PMOS master, and a low-voltage cascode output mirror with its range
units switched at their gates. EN and RANGE are core-domain (VDD, 1.2 V) inputs; a VDD-present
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

Every figure below is from the schematic view (the drawn core's own figures, and drift at typical on
it, are in doc/layout.md), simulated by the sign-off
command's bench runs on this commit's design, `signoff sim signoff/iref.toml BENCH --out build/all_BENCH`
(each row at its own corners and with its own samples), run on 2026-12-25. CI re-runs all of them through `signoff run`. "Limit" is the
specification's, or the project's own row where marked (project).

| row | what | limit | figure (lowest to highest over corners, runs or samples) | corners of the two ends | bench | state |
|---|---|---|---|---|---|---|
| main_low_tt | low-range current, mean of 4, tt | 1.94 to 2.06 uA | 2.007 uA | tt_3v3_27c | main | met |
| main_high_tt | high-range current, mean of 4, tt | 9.7 to 10.3 uA | 10.035 uA | tt_3v3_27c | main | met |
| main_low | low-range current, every corner | 1.6 to 2.4 uA | 1.826 to 2.211 uA | ss / ff | main | met |
| main_high | high-range current, every corner | 8 to 12 uA | 9.130 to 11.054 uA | ss / ff | main | met |
| main_off | sum of 4 outputs, EN low | at most 10 nA | 0.73 to 2.03 nA | ss / ff | main | met |
| drift_low, drift_high | (max - min) / I(27 C), -40 to 125 C | at most 3% (stretch 1.5%) | 0.40 to 0.54% | tt / ss | drift | met, stretch met |
| line_low, line_high | (max - min) / I(3.3 V), 2.7 to 3.6 V | at most 0.5% | 0.0055 to 0.0057% | all | line | met |
| compliance_low, compliance_high | IOUT0 0.6 to 1.5 V at -40, 27, 125 C | at most 1% | 0.034 to 0.063% | ss (low) | compliance | met |
| ratio | high / low range | 4.95 to 5.05 | 4.9985 to 4.9996 | ff / ss | ratio | met |
| match_out0..3 | each output against the mean, 3 sigma, 50 samples | within 6% | 3.14, 3.35, 3.48, 3.54% | tt_3v3_27c | mismatch | met |
| settle | start-up from the rail, 1 us and 100 us ramps | at most 20 us | 0 to 2.94 us | ss (high, 1 us) | startup | met |
| phase_margin | loop phase margin | at least 55 deg | 67.6 deg (tt), 69.9 deg (ff) | tt / ff | stb | open: unmeasured at ss (pending) |
| quiescent | rail current, high range, tt | at most 30 uA | 12.54 uA | tt_3v3_27c | quiescent | met |
| model_low, model_high | model against transistors | within 1% | none |  |  | open: not built (pending) |
| psr_low, psr_high | supply rejection at 1 MHz (stretch) | at least 40 dB | 8.5 to 11.5 dB | ff / tt | psr | stretch missed; unmeasured at ss (pending) |
| settle_ss_mismatch (project) | start-up, 20 mismatch samples, ss, both ramps, 2.7 and 3.6 V | at most 20 us | 0 to 2.08 us | ss_2v7_m40c | startup | met |
| settle_ss_3v6, settle_ff_2v7 (project) | start-up at the crossings ss, -40 C, 3.6 V and ff, 125 C, 2.7 V, both ramps and ranges | at most 20 us | 0 to 2.61 us | ss (high, 1 us) | startup | met |
| dr2_release_margin (project) | v(va) - v(vb) at the start-up's release over the OTA's 3-sigma offset (8.0 mV), loop open | at least 1 | 3.09 to 4.69 | ss / ff | loopopen | met |
| dr2_release_margin_mismatch (project) | dr2_release_margin in each of 10 mismatch samples | at least 1 | 2.18 to 3.64 | ss_2v7_m40c | loopopen | met |
| dr2_release_below_op (project) | lowest operating current (3-sigma offset) minus the release, % of nominal | at least 0 % | 22.2 to 52.7 % | ss / ff | loopopen | met |
| dip15_back, dip0_back (project) | every output back within 1% after a 5 us dip to 1.5 V or 0 V, from the rail passing 2.7 V | at most 20 us | 0.68 to 3.23 us | ss (high, 0 V) | raildip | met |
| dip15_peak (project) | largest output over its value before a 5 us dip to 1.5 V | at most 2 | 1.12 to 1.46 | tt (low) | raildip | met |
| mismatch_mean (project) | four-output mean, each of 50 samples | 1.6 to 2.4 uA | 1.871 to 2.203 uA | tt_3v3_27c | mismatch | met |
| seq_vdd_loss_off (project) | sum of 4 outputs after VDD falls, EN high | at most 10 nA | 0.18 to 4.65 nA | ff (1 us) | sequence | met |
| seq_vdd_late_off (project) | sum of 4 outputs, VDDIO up, VDD absent | at most 10 nA | 0.04 to 1.47 nA | ff (100 us) | sequence | met |
| seq_on_vdd_first, seq_on_vdd_late, seq_on_en_toggle (project) | each output back in 1.6 to 2.4 uA | 1 | 1 in all 6 runs | all | sequence | met |
| dr1_ota_margin (project) | OTA output below tail - VDS(sat) | at least 0.2 V | 0.343 to 0.703 V | ff / ss | op | met |
| dr1_saturated (project) | least VDS - VDS(sat) of saturated devices | above 0 mV | 51.3 to 136.4 mV | ff / ss | op | met |

Open items (rows not met, parts not built) are listed in signoff/pending, which CI prints.

## Use

Tools this project needs, all on the machine: the sign-off command `signoff`, ngspice 45, xschem,
tclsh with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

    make          # netlists from xschem, then the whole circuit at typical (main bench), printing its figures
    make layout   # the drawn core: Magic scripts in layout/ to build/layout/BLOCK.gds
    make check    # the project's own tests, the layout, then `signoff run` on every configuration in signoff/, then signoff/pending

`make check` is the test command; `.ci/run` installs what it uses and runs it. `signoff run` ends
in one verdict line, and only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is on the pending list. While designing, one bench at one corner:
`make bench-stb CORNER=ff_3v6_125c`, or `signoff sim signoff/iref.toml stb --corner ff_3v6_125c`.

## Layout of the project

| folder | what |
|---|---|
| cells/ | the six leaf cells, one xschem schematic and symbol each; iref_ctat_pair.sch is typed out by gen_ctat_pair.tcl (`make schematics`) |
| top/iref_top.spice | the hand-written top level: iref_loop (blocks and wire loads) and iref_top |
| benches/ | one plain ngspice deck a bench, and fixture.spice (source impedances, the loads of DR4) |
| meas/ | the measurement (Tcl) that turns each deck's table into figures; see meas/README.md |
| layout/ | Magic scripts of the drawn core (iref_ctat_pair, iref_ota, iref_ptat_core), their make rules (layout.mk), the GDS finishing step and the picture generator |
| tests/ | tests of the measurement (test_meas.tcl, with inputs in tests/cases/) and of the generated schematic (test_generated.tcl); planted faults in tests/faults/ |
| signoff/ | iref.toml (cells, benches, the project's rows), iref.limits.toml (the specification's locked limits, unchanged), pending |
| doc/ | review.md (the design review's findings and what shows each fixed), failures.md (each design failure, cause and fix) |
| doc/ | design_review.rst (cases of the second review of the plan that held) |
| doc/ | layout.md (the drawn core, its sign-off and its pictures layout_BLOCK.png, generated by `make pictures`) |
