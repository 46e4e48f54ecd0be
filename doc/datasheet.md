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
the two ranges is a unit count. The range units are switched at their gates and carry no DC current
in their switches.

The start-up circuit kicks the loop until VA rises above a diode-referred level and then latches
off, so the core never stays in its resistor-only state. EN and RANGE are core-domain inputs
(VDD, 1.2 V). Level shifters carry them to VDDIO, and a VDD-present detector holds the IP off
whenever VDD is absent. Every device is the kit's (sg13_hv MOS, npn13G2, rppd, cap_cmim).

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

The core (iref_ptat_core, iref_ota, iref_ctat_pair) is drawn in Magic. The output mirror, the
start-up and the control cells are schematics.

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
- view: "extracted core" is the drawn core as extracted, with the output mirror, the start-up and the
  control as schematics; "model against the extracted core" is the real-number model compared with
  that circuit;
- run: the run folder under spec/ beside the report.

Rows marked (stretch) are the specification's stretch goals and gate nothing. The table is written
by `make datasheet` from the report named in its first line.

In that run, CI's `.ci/run` on a clean clone of commit 3b5495e, every row was met and the verdict
was PASS.

<!-- generated by `make datasheet` (meas/datasheet.tcl) from a signoff report: do not edit by hand -->
Source: CI's .ci/run on a clean clone of commit 3b5495e (signoff run signoff/iref.toml, 2026-12-25). Verdict: PASS.

| row | limit | unit | typical | least | greatest | worst | view | run | state |
|---|---|---|---|---|---|---|---|---|---|
| main_low_tt | at least 1.94, at most 2.06 | uA | 2.0057 | 2.0057 | 2.0057 | 2.0057 at tt_3v3_27c | extracted core | main/tt_3v3_27c | met |
| main_high_tt | at least 9.7, at most 10.3 | uA | 10.032 | 10.032 | 10.032 | 10.032 at tt_3v3_27c | extracted core | main/tt_3v3_27c | met |
| main_low | at least 1.6, at most 2.4 | uA | 2.0057 | 1.826 | 2.2098 | 2.2098 at ff_3v6_125c | extracted core | main/ff_3v6_125c | met |
| main_high | at least 8, at most 12 | uA | 10.032 | 9.1262 | 11.045 | 11.045 at ff_3v6_125c | extracted core | main/ff_3v6_125c | met |
| main_off | at most 10 | nA | 0.93979 | 0.72414 | 2.0381 | 2.0381 at ff_3v6_125c | extracted core | main/ff_3v6_125c | met |
| drift_low | at most 3 | % | 0.40137 | 0.40137 | 0.51127 | 0.51127 at ss_2v7_m40c | extracted core | drift/ss_2v7_m40c | met |
| drift_high | at most 3 | % | 0.4015 | 0.4015 | 0.547 | 0.547 at ss_2v7_m40c | extracted core | drift/ss_2v7_m40c | met |
| drift_low_stretch (stretch) | at most 1.5 | % | 0.40137 | 0.40137 | 0.51127 | 0.51127 at ss_2v7_m40c | extracted core | drift/ss_2v7_m40c | met |
| drift_high_stretch (stretch) | at most 1.5 | % | 0.4015 | 0.4015 | 0.547 | 0.547 at ss_2v7_m40c | extracted core | drift/ss_2v7_m40c | met |
| line_low | at most 0.5 | % | 0.0056236 | 0.0056236 | 0.0057396 | 0.0057396 at ff_3v6_125c | extracted core | line/ff_3v6_125c | met |
| line_high | at most 0.5 | % | 0.005615 | 0.005615 | 0.0057439 | 0.0057439 at ff_3v6_125c | extracted core | line/ff_3v6_125c | met |
| compliance_low | at most 1 | % | 0.033407 | 0.0181 | 0.084873 | 0.084873 at ss_2v7_m40c | extracted core | compliance/ss_2v7_m40c | met |
| compliance_high | at most 1 | % | 0.04152 | 0.033427 | 0.046122 | 0.046122 at ss_2v7_m40c | extracted core | compliance/ss_2v7_m40c | met |
| ratio | at least 4.95, at most 5.05 |  | 5.002 | 4.9978 | 5.002 | 4.9978 at ss_2v7_m40c | extracted core | ratio/ss_2v7_m40c | met |
| match_out0 | at least -6, at most 6 | % | 3.3536 | -2.8413 | 3.3536 | 3.3536 at tt_3v3_27c, 3sigma of 50 samples | extracted core | mismatch/tt_3v3_27c_sample_1..50 | met |
| match_out1 | at least -6, at most 6 | % | -3.2857 | -3.2857 | 2.7801 | -3.2857 at tt_3v3_27c, 3sigma of 50 samples | extracted core | mismatch/tt_3v3_27c_sample_1..50 | met |
| match_out2 | at least -6, at most 6 | % | -2.9499 | -2.9499 | 2.8097 | -2.9499 at tt_3v3_27c, 3sigma of 50 samples | extracted core | mismatch/tt_3v3_27c_sample_1..50 | met |
| match_out3 | at least -6, at most 6 | % | 3.4628 | -3.3294 | 3.4628 | 3.4628 at tt_3v3_27c, 3sigma of 50 samples | extracted core | mismatch/tt_3v3_27c_sample_1..50 | met |
| settle | at most 20 | us | 6.2919 | 0 | 7.9239 | 7.9239 at ss_2v7_m40c range_hi=0 tramp=1u | extracted core | startup/ss_2v7_m40c_range_hi_0_tramp_1u | met |
| phase_margin | at least 55 | deg | 65.233 | 63.749 | 67.88 | 63.749 at ss_2v7_m40c | extracted core | stb/ss_2v7_m40c | met |
| quiescent | at most 30 | uA | 13.138 | 13.138 | 13.138 | 13.138 at tt_3v3_27c | extracted core | quiescent/tt_3v3_27c | met |
| model_low | at most 1 | % | 0.04188 | 0.027514 | 0.04188 | 0.04188 at tt_3v3_27c | model against the extracted core | model/tt_3v3_27c | met |
| model_high | at most 1 | % | 0.0062176 | 0.0062176 | 0.024867 | 0.024867 at ss_2v7_m40c | model against the extracted core | model/ss_2v7_m40c | met |
| psr_low (stretch) | at least 40 | dB | 49.934 | 47.27 | 52.754 | 47.27 at ff_3v6_125c | extracted core | psr/ff_3v6_125c | met |
| psr_high (stretch) | at least 40 | dB | 47.992 | 44.449 | 52.486 | 44.449 at ff_3v6_125c | extracted core | psr/ff_3v6_125c | met |
| settle_ss_mismatch | at most 20 | us | not run | 0 | 8.3023 | 8.3023 at ss_2v7_m40c range_hi=0 tramp=1u vdd=2.7 sample 4 | extracted core | startup/ss_2v7_m40c_range_hi_0_tramp_1u_vdd_2.7_sample_4 | met |
| settle_ss_3v6 | at most 20 | us | not run | 0 | 7.5106 | 7.5106 at ss_2v7_m40c range_hi=0 tramp=1u vdd=3.6 | extracted core | startup/ss_2v7_m40c_range_hi_0_tramp_1u_vdd_3.6 | met |
| settle_ff_2v7 | at most 20 | us | not run | 0 | 5.3966 | 5.3966 at ff_3v6_125c range_hi=0 tramp=1u vdd=2.7 | extracted core | startup/ff_3v6_125c_range_hi_0_tramp_1u_vdd_2.7 | met |
| dr2_release_margin | at least 1 |  | 3.901 | 3.0896 | 4.6925 | 3.0896 at ss_2v7_m40c | extracted core | loopopen/ss_2v7_m40c | met |
| dr2_release_margin_mismatch | at least 1 |  | not run | 2.1456 | 3.4908 | 2.1456 at ss_2v7_m40c sample 7 | extracted core | loopopen/ss_2v7_m40c_sample_7 | met |
| dr2_release_below_op | at least 0 | % | 31.231 | 17.284 | 50.755 | 17.284 at ss_2v7_m40c | extracted core | loopopen/ss_2v7_m40c | met |
| dip15_back | at most 20 | us | 2.7381 | 0 | 2.7381 | 2.7381 at tt_3v3_27c range_hi=0 | extracted core | raildip/tt_3v3_27c_range_hi_0 | met |
| dip0_back | at most 20 | us | 5.7362 | 3.0952 | 7.2496 | 7.2496 at ss_2v7_m40c range_hi=0 | extracted core | raildip/ss_2v7_m40c_range_hi_0 | met |
| dip15_peak | at most 2 |  | 1.0047 | 1.0001 | 1.0048 | 1.0048 at ss_2v7_m40c range_hi=0 | extracted core | raildip/ss_2v7_m40c_range_hi_0 | met |
| mismatch_mean | at least 1.6, at most 2.4 | uA | 2.0053 | 1.8237 | 2.2589 | 2.2589 at tt_3v3_27c sample 11 | extracted core | mismatch/tt_3v3_27c_sample_11 | met |
| seq_vdd_loss_off | at most 10 | nA | 4.4053 | 0.23744 | 6.6745 | 6.6745 at ff_3v6_125c tramp=1u | extracted core | sequence/ff_3v6_125c_tramp_1u | met |
| seq_vdd_late_off | at most 10 | nA | 0.54845 | 0.057383 | 1.6455 | 1.6455 at ff_3v6_125c tramp=1u | extracted core | sequence/ff_3v6_125c_tramp_1u | met |
| seq_on_vdd_first | at least 1 |  | 1 | 1 | 1 | 1 at tt_3v3_27c tramp=1u | extracted core | sequence/tt_3v3_27c_tramp_1u | met |
| seq_on_vdd_late | at least 1 |  | 1 | 1 | 1 | 1 at tt_3v3_27c tramp=1u | extracted core | sequence/tt_3v3_27c_tramp_1u | met |
| seq_on_en_toggle | at least 1 |  | 1 | 1 | 1 | 1 at tt_3v3_27c tramp=1u | extracted core | sequence/tt_3v3_27c_tramp_1u | met |
| range_up_excursion | at most 10 | % | 0.58868 | 0.54597 | 0.66055 | 0.66055 at ff_3v6_125c | extracted core | rangechange/ff_3v6_125c | met |
| range_down_excursion | at most 10 | % | 0.061789 | 0.024867 | 0.090469 | 0.090469 at ss_2v7_m40c | extracted core | rangechange/ss_2v7_m40c | met |
| range_up_settle | at most 20 | us | 5.2493 | 2.7778 | 8.2362 | 8.2362 at ss_2v7_m40c | extracted core | rangechange/ss_2v7_m40c | met |
| range_down_settle | at most 20 | us | 2.5892 | 2.5892 | 2.9332 | 2.9332 at ff_3v6_125c | extracted core | rangechange/ff_3v6_125c | met |
| en_pulse_settle | at most 20 | us | 6.2895 | 4.6523 | 7.9063 | 7.9063 at ss_2v7_m40c range_hi=0 | extracted core | enpulse/ss_2v7_m40c_range_hi_0 | met |
| dr1_ota_margin | at least 0.2 | V | 0.56047 | 0.34254 | 0.70234 | 0.34254 at ff_3v6_125c | extracted core | op/ff_3v6_125c | met |
| dr1_saturated | at least 0 | mV | 136.36 | 51.372 | 136.36 | 51.372 at ff_3v6_125c | extracted core | op/ff_3v6_125c | met |
| line_held_low | at most 0.5 | % | 0.0056282 | 0.0056243 | 0.0057404 | 0.0057404 at ff_3v6_125c vhold=1.5 | extracted core | line_held/ff_3v6_125c_vhold_1.5 | met |
| line_held_high | at most 0.5 | % | 0.0056123 | 0.0056068 | 0.0057579 | 0.0057579 at ff_3v6_125c vhold=1.5 | extracted core | line_held/ff_3v6_125c_vhold_1.5 | met |
| pm_ss_3v6 | at least 55 | deg | not run | 63.702 | 63.702 | 63.702 at ss_2v7_m40c vdd=3.6 | extracted core | stb/ss_2v7_m40c_vdd_3.6 | met |
| pm_ff_2v7 | at least 55 | deg | not run | 67.876 | 67.876 | 67.876 at ff_3v6_125c vdd=2.7 | extracted core | stb/ff_3v6_125c_vdd_2.7 | met |
| dr1_ota_margin_ff_2v7 | at least 0.2 | V | not run | 0.34058 | 0.34058 | 0.34058 at ff_3v6_125c vdd=2.7 | extracted core | op/ff_3v6_125c_vdd_2.7 | met |
| dr1_saturated_ss_3v6 | at least 0 | mV | not run | 128.78 | 128.78 | 128.78 at ss_2v7_m40c vdd=3.6 | extracted core | op/ss_2v7_m40c_vdd_3.6 | met |
| dr1_saturated_ff_2v7 | at least 0 | mV | not run | 51.386 | 51.386 | 51.386 at ff_3v6_125c vdd=2.7 | extracted core | op/ff_3v6_125c_vdd_2.7 | met |
<!-- end of the generated table -->

## 4. Typical curves

Each curve below is drawn by meas/curves.py from the tables that the benches write in their run
folders. The runs are `signoff sim signoff/iref.toml drift line compliance startup stb psr --corner
CORNER --samples 0` at each of the three corners, on the extracted core with the rest as schematic,
without mismatch (build/datasheet/CORNER).

Figure 1 gives the four-output mean against temperature in each range (drift bench, 13 temperatures,
each from its own power-up). Q2 at every temperature, and Q1 at the hot end, run at a VBE below the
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

The core is drawn as three blocks, each signed off on its own with zero DRC errors and an LVS match
(`signoff run signoff/BLOCK.toml`). The table below gives their areas, and doc/layout.md describes
their construction.

| block | contents | area (um^2) |
|---|---|---|
| iref_ptat_core | Q1 and Q2a to Q2h in a 5 x 5 npn13G2 array with dummies, R1, the PMOS mirror, the driver | 4685 |
| iref_ctat_pair | R2A and R2B, 32 rppd units each, interleaved ABBA | 4508 |
| iref_ota | the input pair as two halves each, the NMOS load, CC (cap_cmim) | 2328 |

The pictures below are made from the GDS by `make pictures` (layout/picture.py, KLayout).

![iref_ptat_core](layout_iref_ptat_core.png)

![iref_ctat_pair](layout_iref_ctat_pair.png)

![iref_ota](layout_iref_ota.png)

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
1% in 20 us from the rail passing 2.7 V again. During a dip to 1.5 V and its recovery no output
rises above twice its value before the dip.

### 6.3 Range and enable changes

RANGE can be changed while the IP runs. Every output reaches its new value within 1% in 20 us, and
leaves the span of its two values by at most 10% on the way. A low pulse of 1 us on EN is recovered
within 1% in 20 us.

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
project's measurement of LU.b and wide-metal spacing, then `signoff run` on every configuration in
signoff/. `signoff run signoff/iref.toml` runs the benches of the whole circuit at the three
corners, with mismatch samples at fixed seeds where a row asks for them, and judges every row of
section 3. Each drawn block is signed off by its own configuration for DRC, LVS and one row on that
block. The verdict of the run behind section 3 stands in the first line of its table. Rows that are
not met yet are listed in signoff/pending, which CI prints, and the run ends SIGNOFF OPEN while any
is listed.

### 7.2 Beyond the sign-off corners

The table below lists the runs made outside CI and where their records are.

| what | run | result | record |
|---|---|---|---|
| crossings: slow and cold at 3.6 V, fast and hot at 2.7 V, rppd against the transistors both ways | `make crossings` (main, op, stb, startup, rangechange at each crossing) | 72 of 72 rows met | doc/crossings.md |
| long Monte Carlo: 200 mismatch samples at tt, 100 start-ups at ss_2v7_m40c on the 1 us ramp, seed 2027 | `make montecarlo` | 9 of 9 rows met; match at most 3.55% (3 sigma), settle at most 8.29 us | doc/montecarlo.md |
| planted fault: the OTA's inputs swapped | [[fault]] in signoff/iref.toml, run by CI | caught by main_low | tests/faults/ota_inputs_swapped.patch |
| planted fault: three Q2 collectors left open in the core's layout | [[fault]] in signoff/iref_ptat_core.toml, run by CI | caught by lvs | tests/faults/q2_track_short.patch |
| planted fault: a diode-connected clamp on the output mirror's input in the top level, which the model's block runs do not see | [[fault]] in signoff/iref.toml, run by CI | caught by model_low (2.5% against 1%, model bench) | tests/faults/mirror_clamp_on_input.patch |

### 7.3 Not run

The following was not run, or gave no figure, in the run behind section 3:
- noise, since no row asks for it;
- VDDIO ramps slower than 100 us, and outputs outside 0.6 to 1.5 V;
- the output mirror, the start-up and the control as drawn layout, since they are not drawn.
