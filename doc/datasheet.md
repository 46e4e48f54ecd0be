# saa_dualrange_iref datasheet

## 1. Description

saa_dualrange_iref is a bias-current reference for IHP SG13G2. It sinks four matched currents of
2 uA (RANGE low) or 10 uA (RANGE high) on IOUT0 to IOUT3, from a 2.7 to 3.6 V rail (VDDIO), over a
die temperature of -40 to 125 C, without trim.

The current is set by a current-mode bandgap of the Banba type. Two diode-connected npn13G2 at 1 : 8
and the rppd resistor R1 make a PTAT current, and the CTAT pair (R2A and R2B, from the same rppd
unit) adds VBE / R2, so the sum is nearly flat with temperature. A five-transistor OTA holds VA equal
to VB through an NMOS driver under a diode-connected PMOS master, whose copies feed the core, the OTA
tail, the start-up sense and the 2 uA reference. A low-voltage cascode NMOS mirror copies the
reference to the four outputs, each built from one base unit and four range units, so the ratio of
the two ranges is a unit count. The range units are switched at their cascode gates, and every
bottom gate sits on a filtered line. The filter is bypassed for a window after EN rises, after
every RANGE edge and after every rail event, each window timed by copies of the reference current.

The start-up circuit kicks the loop until VA rises above a diode-referred level and then latches
off, so the core never stays in its resistor-only state. It re-arms the kick from the core's own
state, so the IP comes back from any loss or sag of the rail without a toggle of EN. EN and RANGE
are core-domain inputs (VDD, 1.2 V). Level shifters carry them to VDDIO, and a VDD-present detector
holds the IP off whenever VDD is absent. Every device is the kit's (sg13_hv and sg13_lv MOS,
npn13G2, rppd, rhigh, cap_cmim, dpantenna).

The block diagram below shows the six leaf cells and their nets.

```
VDDIO ──┬──────────────────────┬──────────────────────────┬──────────────────────────┐
        │        PMOS mirror (iref_ptat_core): master MP0 (diode, gate = drain = pg)  │
   iref_startup        MP0     MA      MB      copies ────┼─► OTA tail, start-up sense│
   charges MD_G         │pg     │       │                 └─► reference 2 uA, cascode bias
   until VA > V3,       │       ▼       ▼                              │
   latched off         MD      va      vb                              ▼
        │        (NMOS driver)  │       R1                 iref_out_mirror: ng -> ngf (filter), ncas
        │               ▲     Q1 x1   Q2 x8  (diodes)      4 outputs x (1 base + 4 range units)
        │               │      R2A     R2B  (iref_ctat_pair)  ──► IOUT0..IOUT3 (sinks)
        └──────────► md_g = ota_out                                    ▲
             iref_ota: in+ = va, in- = vb; CC at ota_out              │ range units' cascode gates
                                                                       │
VDD ── iref_ctrl_ls: EN, RANGE (VDD levels), VDD-present ──► en/enb, rng/rngb (VDDIO levels,
                                                              break-before-make)
```

All six leaf cells are drawn in Magic, and every whole-circuit figure of this datasheet is simulated
on their extracted layouts.

## 2. Pins

The pins of `iref_top` (top/iref_top.spice) are listed below in port order.

| pin | kind | range | function |
|---|---|---|---|
| VDDIO | supply | 2.7 to 3.6 V | I/O rail, feeds every analog block |
| VDD | supply | 1.08 to 1.32 V | core supply, feeds only the input side of the level shifters |
| VSS | ground | 0 V | one ground, tied to the substrate |
| EN | input, VDD levels | 0 or VDD | high: on; low: outputs off, below 10 nA in sum |
| RANGE | input, VDD levels | 0 or VDD | low: 2 uA an output; high: 10 uA an output |
| IOUT0..IOUT3 | current sinks | 0.6 to 1.5 V | each to the bias input of its client |

## 3. Electrical characteristics

The operating conditions below hold for every figure of this section.

| condition | range | sign-off corners |
|---|---|---|
| VDDIO | 2.7 to 3.6 V | tt_3v3_27c (3.3 V), ss_2v7_m40c (2.7 V), ff_3v6_125c (3.6 V) |
| VDD | 1.08 to 1.32 V | 1.2 V (tt), 1.08 V (ss), 1.32 V (ff) |
| die temperature | -40 to 125 C | 27 C (tt), -40 C (ss), 125 C (ff) |
| process | tt, ss, ff MOS; wcs and bcs rppd, MIM and npn13G2 | typical, slow with wcs passives, fast with bcs passives |
| output voltage | 0.6 to 1.5 V | each output on a diode-connected PMOS from a fixed 2.0 V supply |
| VDDIO ramp | 1 us and 100 us from 0 V | both, at every corner |

The table below gives every row of the specification and every row that the project adds, as
measured by one whole `signoff run signoff/iref.toml`. Its columns are the following:
- typical: the figure at tt_3v3_27c (the worst of its conditions there where the row has several,
  the mean of its samples where it runs only with mismatch), or "not run" for a row held at other
  corners;
- least, greatest: over every corner, condition and mismatch sample that the row runs (a 3sigma row
  gives the mean minus and plus three sigma);
- worst: the figure nearest its limit and where it was measured;
- view: "six extracted leaves" is the whole circuit with all six leaf cells as extracted from their
  layouts; "model against the six extracted leaves" is the real-number model compared with that
  circuit;
- run: the run folder under spec/ beside the report.

Rows marked (stretch) are the specification's stretch goals and gate nothing. The table is written
by `make datasheet` from the report named in its first line.

<!-- generated by `make datasheet` (meas/datasheet.tcl) from a signoff report: do not edit by hand -->
Source: CI's .ci/run on a clean clone of commit 29c9fad (signoff run signoff/iref.toml, 2026-12-26). Verdict: PASS.

| row | limit | unit | typical | least | greatest | worst | view | run | state |
|---|---|---|---|---|---|---|---|---|---|
| main_low_tt | at least 1.94, at most 2.06 | uA | 2.0052 | 2.0052 | 2.0052 | 2.0052 at tt_3v3_27c | six extracted leaves | main/tt_3v3_27c | met |
| main_high_tt | at least 9.7, at most 10.3 | uA | 10.026 | 10.026 | 10.026 | 10.026 at tt_3v3_27c | six extracted leaves | main/tt_3v3_27c | met |
| main_low | at least 1.6, at most 2.4 | uA | 2.0052 | 1.8252 | 2.2092 | 2.2092 at ff_3v6_125c | six extracted leaves | main/ff_3v6_125c | met |
| main_high | at least 8, at most 12 | uA | 10.026 | 9.1209 | 11.041 | 11.041 at ff_3v6_125c | six extracted leaves | main/ff_3v6_125c | met |
| main_off | at most 10 | nA | 1.0678 | 0.79055 | 2.1822 | 2.1822 at ff_3v6_125c | six extracted leaves | main/ff_3v6_125c | met |
| drift_low | at most 3 | % | 0.41791 | 0.41791 | 0.56462 | 0.56462 at ss_2v7_m40c | six extracted leaves | drift/ss_2v7_m40c | met |
| drift_high | at most 3 | % | 0.42003 | 0.42003 | 0.5675 | 0.5675 at ss_2v7_m40c | six extracted leaves | drift/ss_2v7_m40c | met |
| drift_low_stretch (stretch) | at most 1.5 | % | 0.41791 | 0.41791 | 0.56462 | 0.56462 at ss_2v7_m40c | six extracted leaves | drift/ss_2v7_m40c | met |
| drift_high_stretch (stretch) | at most 1.5 | % | 0.42003 | 0.42003 | 0.5675 | 0.5675 at ss_2v7_m40c | six extracted leaves | drift/ss_2v7_m40c | met |
| line_low | at most 0.5 | % | 0.005876 | 0.0054997 | 0.0060095 | 0.0060095 at ss_2v7_m40c | six extracted leaves | line/ss_2v7_m40c | met |
| line_high | at most 0.5 | % | 0.0058441 | 0.005507 | 0.0059734 | 0.0059734 at ss_2v7_m40c | six extracted leaves | line/ss_2v7_m40c | met |
| compliance_low | at most 1 | % | 0.10907 | 0.033948 | 0.15223 | 0.15223 at ss_2v7_m40c | six extracted leaves | compliance/ss_2v7_m40c | met |
| compliance_high | at most 1 | % | 0.063277 | 0.042494 | 0.09547 | 0.09547 at ss_2v7_m40c | six extracted leaves | compliance/ss_2v7_m40c | met |
| ratio | at least 4.95, at most 5.05 |  | 4.9999 | 4.9971 | 4.9999 | 4.9971 at ss_2v7_m40c | six extracted leaves | ratio/ss_2v7_m40c | met |
| match_out0 | at least -6, at most 6 | % | -3.489 | -3.489 | 3.1043 | -3.489 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| match_out1 | at least -6, at most 6 | % | 2.9682 | -2.5545 | 2.9682 | 2.9682 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| match_out2 | at least -6, at most 6 | % | 3.4473 | -3.3045 | 3.4473 | 3.4473 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| match_out3 | at least -6, at most 6 | % | -3.557 | -3.557 | 3.3853 | -3.557 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| settle | at most 20 | us | 8.029 | 0 | 9.7731 | 9.7731 at ss_2v7_m40c range_hi=0 tramp=1u | six extracted leaves | startup/ss_2v7_m40c_range_hi_0_tramp_1u | met |
| phase_margin | at least 55 | deg | 63.517 | 61.908 | 66.388 | 61.908 at ss_2v7_m40c | six extracted leaves | stb/ss_2v7_m40c | met |
| quiescent | at most 30 | uA | 13.215 | 13.215 | 13.215 | 13.215 at tt_3v3_27c | six extracted leaves | quiescent/tt_3v3_27c | met |
| model_low | at most 1 | % | 0.034045 | 0.017055 | 0.056913 | 0.056913 at ss_2v7_m40c | model against the six extracted leaves | model/ss_2v7_m40c | met |
| model_high | at most 1 | % | 0.008958 | 0.008958 | 0.057324 | 0.057324 at ff_3v6_125c | model against the six extracted leaves | model/ff_3v6_125c | met |
| psr_low (stretch) | at least 40 | dB | 46.848 | 46.054 | 48.39 | 46.054 at ff_3v6_125c | six extracted leaves | psr/ff_3v6_125c | met |
| psr_high (stretch) | at least 40 | dB | 49.91 | 47 | 53.791 | 47 at ff_3v6_125c | six extracted leaves | psr/ff_3v6_125c | met |
| settle_ss_mismatch | at most 20 | us | not run | 0 | 10.163 | 10.163 at ss_2v7_m40c range_hi=0 tramp=1u vdd=2.7 sample 13 | six extracted leaves | startup/ss_2v7_m40c_range_hi_0_tramp_1u_vdd_2.7_sample_13 | met |
| settle_ss_3v6 | at most 20 | us | not run | 0 | 9.2617 | 9.2617 at ss_2v7_m40c range_hi=0 tramp=1u vdd=3.6 | six extracted leaves | startup/ss_2v7_m40c_range_hi_0_tramp_1u_vdd_3.6 | met |
| settle_ff_2v7 | at most 20 | us | not run | 0 | 7.2716 | 7.2716 at ff_3v6_125c range_hi=0 tramp=1u vdd=2.7 | six extracted leaves | startup/ff_3v6_125c_range_hi_0_tramp_1u_vdd_2.7 | met |
| dr2_release_margin | at least 1 |  | 3.9861 | 3.0752 | 5.0726 | 3.0752 at ss_2v7_m40c | six extracted leaves | loopopen/ss_2v7_m40c | met |
| dr2_release_margin_mismatch | at least 1 |  | not run | 2.6139 | 3.7104 | 2.6139 at ss_2v7_m40c sample 4 | six extracted leaves | loopopen/ss_2v7_m40c_sample_4 | met |
| dr2_release_below_op | at least 0 | % | 30.887 | 17.94 | 48.573 | 17.94 at ss_2v7_m40c | six extracted leaves | loopopen/ss_2v7_m40c | met |
| dip15_back | at most 20 | us | 2.5379 | 2.4792 | 3.908 | 3.908 at ss_2v7_m40c range_hi=0 | six extracted leaves | raildip/ss_2v7_m40c_range_hi_0 | met |
| dip0_back | at most 20 | us | 7.5704 | 6.2884 | 9.1466 | 9.1466 at ss_2v7_m40c range_hi=0 | six extracted leaves | raildip/ss_2v7_m40c_range_hi_0 | met |
| dip15_peak | at most 2 |  | 1.061 | 1.0038 | 1.3638 | 1.3638 at ss_2v7_m40c range_hi=1 | six extracted leaves | raildip/ss_2v7_m40c_range_hi_1 | met |
| mismatch_mean | at least 1.6, at most 2.4 | uA | 2.0021 | 1.8364 | 2.22 | 2.22 at tt_3v3_27c sample 17 | six extracted leaves | mismatch/tt_3v3_27c_sample_17 | met |
| seq_vdd_loss_off | at most 10 | nA | 5.0892 | 0.26714 | 7.6951 | 7.6951 at ff_3v6_125c tramp=1u | six extracted leaves | sequence/ff_3v6_125c_tramp_1u | met |
| seq_vdd_late_off | at most 10 | nA | 0.6042 | 0.061525 | 1.6555 | 1.6555 at ff_3v6_125c tramp=1u | six extracted leaves | sequence/ff_3v6_125c_tramp_1u | met |
| seq_on_vdd_first | at least 1 |  | 1 | 1 | 1 | 1 at tt_3v3_27c tramp=1u | six extracted leaves | sequence/tt_3v3_27c_tramp_1u | met |
| seq_on_vdd_late | at least 1 |  | 1 | 1 | 1 | 1 at tt_3v3_27c tramp=1u | six extracted leaves | sequence/tt_3v3_27c_tramp_1u | met |
| seq_on_en_toggle | at least 1 |  | 1 | 1 | 1 | 1 at tt_3v3_27c tramp=1u | six extracted leaves | sequence/tt_3v3_27c_tramp_1u | met |
| range_up_excursion | at most 10 | % | 0.48246 | 0.34901 | 0.53545 | 0.53545 at ff_3v6_125c rcase=0 | six extracted leaves | rangechange/ff_3v6_125c_rcase_0 | met |
| range_down_excursion | at most 10 | % | 0.39673 | 0.14903 | 0.4341 | 0.4341 at ss_2v7_m40c rcase=1 | six extracted leaves | rangechange/ss_2v7_m40c_rcase_1 | met |
| range_up_settle | at most 20 | us | 5.8223 | 3.0882 | 9.1613 | 9.1613 at ss_2v7_m40c rcase=1 | six extracted leaves | rangechange/ss_2v7_m40c_rcase_1 | met |
| range_down_settle | at most 20 | us | 2.8266 | 2.8243 | 3.1101 | 3.1101 at ff_3v6_125c rcase=2 | six extracted leaves | rangechange/ff_3v6_125c_rcase_2 | met |
| range_pulse_excursion | at most 10 | % | 0.4834 | 0.43373 | 0.53699 | 0.53699 at ff_3v6_125c polarity=0 | six extracted leaves | rangepulse/ff_3v6_125c_polarity_0 | met |
| range_pulse_settle | at most 20 | us | 5.6567 | 2.5727 | 8.6541 | 8.6541 at ss_2v7_m40c polarity=1 | six extracted leaves | rangepulse/ss_2v7_m40c_polarity_1 | met |
| en_pulse_settle | at most 20 | us | 12.73 | 6.1987 | 15.358 | 15.358 at ss_2v7_m40c range_hi=0 tpulse=20n | six extracted leaves | enpulse/ss_2v7_m40c_range_hi_0_tpulse_20n | met |
| en_pulse_overshoot | at most 10 | % | 0.088157 | 0.085185 | 0.10677 | 0.10677 at ff_3v6_125c range_hi=0 tpulse=1u | six extracted leaves | enpulse/ff_3v6_125c_range_hi_0_tpulse_1u | met |
| bypass_release_step | at most 0.5 | % | 0.1459 | 0.087407 | 0.17852 | 0.17852 at ss_2v7_m40c range_hi=1 tramp=100u | six extracted leaves | startup/ss_2v7_m40c_range_hi_1_tramp_100u | met |
| railloss_back | at most 20 | us | 6.465 | 6.42 | 7.0344 | 7.0344 at ss_2v7_m40c tfall=300n | six extracted leaves | railloss/ss_2v7_m40c_tfall_300n | met |
| brownout_back | at most 20 | us | 0 | 0 | 0 | 0 at tt_3v3_27c vlow=0.6 | six extracted leaves | brownout/tt_3v3_27c_vlow_0.6 | met |
| ratio_match_out0 | at least -6, at most 6 | % | -3.7092 | -3.7092 | 3.6865 | -3.7092 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| ratio_match_out1 | at least -6, at most 6 | % | -3.6616 | -3.6616 | 3.0808 | -3.6616 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| ratio_match_out2 | at least -6, at most 6 | % | -3.7885 | -3.7885 | 3.426 | -3.7885 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| ratio_match_out3 | at least -6, at most 6 | % | -3.3073 | -3.3073 | 3.2046 | -3.3073 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| ratio_match_sum | at least -3, at most 3 | % | -1.9536 | -1.9536 | 1.6668 | -1.9536 at tt_3v3_27c, 3sigma of 50 samples | six extracted leaves | mismatch/tt_3v3_27c_sample_1..50 | met |
| dr1_ota_margin | at least 0.2 | V | 0.56047 | 0.34254 | 0.70234 | 0.34254 at ff_3v6_125c | six extracted leaves | op/ff_3v6_125c | met |
| dr1_saturated | at least 0 | mV | 135.77 | 52.855 | 135.77 | 52.855 at ff_3v6_125c | six extracted leaves | op/ff_3v6_125c | met |
| line_held_low | at most 0.5 | % | 0.0058788 | 0.0055031 | 0.0060114 | 0.0060114 at ss_2v7_m40c vhold=1.5 | six extracted leaves | line_held/ss_2v7_m40c_vhold_1.5 | met |
| line_held_high | at most 0.5 | % | 0.0058463 | 0.0055048 | 0.0059819 | 0.0059819 at ss_2v7_m40c vhold=0.6 | six extracted leaves | line_held/ss_2v7_m40c_vhold_0.6 | met |
| pm_ss_3v6 | at least 55 | deg | not run | 61.854 | 61.854 | 61.854 at ss_2v7_m40c vdd=3.6 | six extracted leaves | stb/ss_2v7_m40c_vdd_3.6 | met |
| pm_ff_2v7 | at least 55 | deg | not run | 66.386 | 66.386 | 66.386 at ff_3v6_125c vdd=2.7 | six extracted leaves | stb/ff_3v6_125c_vdd_2.7 | met |
| dr1_ota_margin_ff_2v7 | at least 0.2 | V | not run | 0.34058 | 0.34058 | 0.34058 at ff_3v6_125c vdd=2.7 | six extracted leaves | op/ff_3v6_125c_vdd_2.7 | met |
| dr1_saturated_ss_3v6 | at least 0 | mV | not run | 128.34 | 128.34 | 128.34 at ss_2v7_m40c vdd=3.6 | six extracted leaves | op/ss_2v7_m40c_vdd_3.6 | met |
| dr1_saturated_ff_2v7 | at least 0 | mV | not run | 52.868 | 52.868 | 52.868 at ff_3v6_125c vdd=2.7 | six extracted leaves | op/ff_3v6_125c_vdd_2.7 | met |
<!-- end of the generated table -->

In that run, CI's `.ci/run` on a clean clone of commit 29c9fad, every row and both stretch rows
were met, both planted faults were caught, and the verdict was SIGNOFF PASS.

## 4. Typical curves

Each curve below is drawn by meas/curves.py from the tables that the benches write in their run
folders. The runs are `signoff sim signoff/iref.toml drift line compliance startup stb psr --corner
CORNER --samples 0` at each of the three corners, on the six extracted leaves of commit 29c9fad,
without mismatch (build/datasheet/CORNER).

Figure 1 gives the four-output mean against temperature in each range (drift bench, 13 temperatures,
each from its own power-up, each range read after the filter bypass window of its last edge has
closed). Q2 at every temperature, and Q1 at the hot end, run at a VBE below the
range that the npn13G2 model card was fitted on (0.65 to 0.96 V), so these curves lean on the kit's
model beyond its fit.

![Output current against temperature](datasheet_temperature.png)

Figure 2 gives the change of the four-output mean from its value at 3.3 V over the rail (line bench,
the rail stepped from 3.6 V down to 2.7 V in 50 mV steps after a settled transient).

![Output current against the rail](datasheet_rail.png)

Figure 3 gives the change of the IOUT0 current from its value at 1.5 V against the output voltage,
at -40, 27 and 125 C at each corner (compliance bench, 0.15 V steps, each held 4 us).

![Output current against output voltage](datasheet_compliance.png)

Figure 4 gives the four-output mean, over its final value, from the rail passing 2.7 V, for the
1 us and the 100 us ramps in both ranges (startup bench, at each corner's own rail). With the 100 us
ramp the outputs have settled before the rail reaches 2.7 V.

![Start-up from the rail ramp](datasheet_startup.png)

Figure 5 gives the loop gain of the OTA loop, broken between the OTA output and the driver gate
(stb bench, Tian's method, RANGE high).

![Loop gain](datasheet_loop.png)

Figure 6 gives the supply rejection of IOUT0, (dV/V) / (dI/I), in each range (psr bench, AC about a
settled transient). The stretch rows psr_low and psr_high read it at 1 MHz.

![Supply rejection](datasheet_psr.png)

## 5. Layout

The IP is drawn as six blocks, each signed off on its own with zero DRC errors and an LVS match
(`signoff run signoff/BLOCK.toml`). The table below gives their areas, those of the LVS check, and
doc/layout.md describes their construction. Their assembly into one layout is not drawn yet.

| block | contents | area (um^2) |
|---|---|---|
| iref_ptat_core | Q1 and Q2a to Q2h in a 5 x 5 npn13G2 array with dummies, R1, the PMOS mirror, the driver | 4685 |
| iref_ctat_pair | R2A and R2B, 32 rppd units each, interleaved ABBA | 4508 |
| iref_ota | the input pair as two halves each, the NMOS load, CC (cap_cmim) | 2328 |
| iref_startup | the V3 diodes (eight npn13G2), the comparator, the kick latch, the replica monitor of RST | 8841 |
| iref_ctrl_ls | the level shifters of EN and RANGE, the VDD-present detector | 2017 |
| iref_out_mirror | the reference and 20 output units in two mirrored rows in common centroid, the filter, the window logic | 22108 |

The pictures below are made from the GDS by `make pictures` (layout/picture.py, KLayout).

![iref_ptat_core](layout_iref_ptat_core.png)

![iref_ctat_pair](layout_iref_ctat_pair.png)

![iref_ota](layout_iref_ota.png)

![iref_startup](layout_iref_startup.png)

![iref_ctrl_ls](layout_iref_ctrl_ls.png)

![iref_out_mirror](layout_iref_out_mirror.png)

## 6. Application notes

### 6.1 Power-up

VDDIO and VDD can come up in either order (rows seq_on_vdd_first and seq_on_vdd_late). While VDD
is absent the VDD-present detector holds EN low inside the IP, so the outputs stay off (below 10 nA
in sum) whatever EN was. The outputs settle within 1% of their final value in 20 us from VDDIO
passing 2.7 V, for ramps of 1 us to 100 us. EN can be toggled while the rail is still rising
(seq_on_en_toggle). Slower ramps were not simulated.

### 6.2 Loss of VDD and rail dips

When VDD falls with EN high, the detector turns the IP off and the outputs fall below 10 nA in sum
(seq_vdd_loss_off). With VDDIO up, a VDD that arrives late starts the IP as at power-up
(seq_vdd_late_off, seq_on_vdd_late). A dip of VDDIO to 1.5 V or to 0 V for 5 us is recovered within
1% in 20 us from the rail passing 2.7 V again, and so is a loss of the rail for 1 ms or a slow sag
to 0.6 to 1.2 V, with EN held high throughout. During a dip to 1.5 V and its recovery no output
rises above twice its value before the dip.

### 6.3 Range and enable changes

RANGE can be changed while the IP runs. Every output reaches its new value within 1% in 20 us, and
leaves the span of its two values by at most 10% on the way, also for RANGE pulses of 1 to 10 us and
for an edge inside the start-up's filter bypass window. A low pulse on EN of 20 ns to 1 us is
recovered within 1% in 20 us, with an overshoot of at most 10%.

### 6.4 Loads and compliance

Each output is the drain of an NMOS cascode and sinks current from its client. The client must keep
the output between 0.6 and 1.5 V, where the current stays within 1% of its value at 1.5 V. Every
figure of this datasheet was measured with each output on a diode-connected hv PMOS (10 um / 2 um)
from a fixed 2.0 V supply, or held at a fixed voltage. Every bench loads all four outputs, so an
unused output should be given a load that holds it in that window.

### 6.5 What must not be done

- Do not let an output leave 0.6 to 1.5 V in operation. The output stack is sized to stay
  saturated down to 0.6 V and no lower, and above 1.5 V no figure was measured.
- Do not drive EN or RANGE above VDD. They are core-domain inputs, and every bench drives them
  through two core-domain inverters.
- Do not expect current while VDD is absent. The IP is held off then, by design.

## 7. Verification

### 7.1 Sign-off

CI runs `make check` on every change: the project's own tests, the layout and its extraction, the
kit's antenna deck on every drawn block, the project's measurement of LU.b and wide-metal spacing
and of the output mirror's coupling budget, then `signoff run` on every configuration in
signoff/. `signoff run signoff/iref.toml` runs the benches of the whole circuit at the three
corners, with mismatch samples at fixed seeds where a row asks for them, and judges every row of
section 3. Each drawn block is signed off by its own configuration for DRC, LVS and its own rows on
that block. The verdict of the run behind section 3 stands in the first line of its table. Rows
that are not met yet are listed in signoff/pending, which CI prints, and the run ends SIGNOFF OPEN
while any is listed.

### 7.2 Beyond the sign-off corners

The table below lists the runs made outside CI and where their records are. The crossings and the
long Monte Carlo ran on earlier circuits (commits 22992cb and f07d980), with the core extracted and
the other leaves schematic, and are to be rerun on the assembled IP.

| what | run | result | record |
|---|---|---|---|
| crossings: slow and cold at 3.6 V, fast and hot at 2.7 V, rppd against the transistors both ways | `make crossings` (main, op, stb, startup, rangechange at each crossing) | 72 of 72 rows met | doc/crossings.md |
| long Monte Carlo: 200 mismatch samples at tt, 100 start-ups at ss_2v7_m40c on the 1 us ramp, seed 2027 | `make montecarlo` | 9 of 9 rows met; match at most 3.55% (3 sigma), settle at most 8.29 us | doc/montecarlo.md |
| planted fault: the OTA's inputs swapped | [[fault]] in signoff/iref.toml, run by CI | caught by main_low | tests/faults/ota_inputs_swapped.patch |
| planted fault: three Q2 collectors left open in the core's layout | [[fault]] in signoff/iref_ptat_core.toml, run by CI | caught by lvs | tests/faults/q2_track_short.patch |
| planted fault: a diode-connected clamp on the output mirror's input in the top level, which the model's block runs do not see | [[fault]] in signoff/iref.toml, run by CI | caught by model_low (2.5% against 1%, model bench) | tests/faults/mirror_clamp_on_input.patch |

### 7.3 Not run

The following was not run, or gave no figure, in the run behind section 3:
- noise: its bench and row are not built yet (signoff/pending);
- VDDIO ramps slower than 100 us, and outputs outside 0.6 to 1.5 V;
- the six leaves assembled into one layout, which is not drawn yet (signoff/pending).
