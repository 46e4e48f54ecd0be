# saa_dualrange_iref

A bias-current reference for an inference accelerator on IHP SG13G2. It sinks four matched currents
of 2 uA (RANGE = 0) or 10 uA (RANGE = 1) each, from a 2.7 to 3.6 V rail (VDDIO), over a -40 to 125 C
die. The current is set by a current-mode (Banba) bandgap: npn13G2 diodes 1 : 8, R1 and the CTAT pair
built from one rppd unit segment, and a five-transistor OTA that holds VA = VB through an NMOS driver
under a diode-connected PMOS master. A low-voltage cascode output mirror copies it to the outputs.
Its range units are switched at their cascode gates, and every bottom gate sits on a filtered line.
EN and RANGE are core-domain (VDD, 1.2 V) inputs, and a VDD-present detector keeps the IP off
whenever VDD is absent. Every device is the kit's (sg13_hv MOS, npn13G2, rppd, cap_cmim).

## 1. Block diagram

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

The core (iref_ptat_core, iref_ota, iref_ctat_pair) is drawn in Magic; doc/layout.md describes it,
with its pictures. The output mirror, the start-up and the control stay schematic.

## 2. Pins

The pins of `iref_top` (top/iref_top.spice) are listed below in port order.

| pin | kind | range | function |
|---|---|---|---|
| VDDIO | supply | 2.7 to 3.6 V | the I/O rail, feeds every analog block |
| VDD | supply | 1.08 to 1.32 V | core supply, feeds only the input side of the level shifters |
| VSS | ground | 0 | one ground, tied to the substrate |
| EN | input, VDD levels | 0 / VDD | 1: on; 0: outputs below 10 nA |
| RANGE | input, VDD levels | 0 / VDD | 0: 2 uA an output; 1: 10 uA an output |
| IOUT0..IOUT3 | current sinks | 0.6 to 1.5 V | each to its client's bias input |

## 3. Results

Every figure below comes from CI's `.ci/run` on a clean clone of this project on 2026-12-25
(`signoff run signoff/iref.toml`, each row at its own corners, crossings and samples), except the
three rail-dip rows, which come from `signoff sim signoff/iref.toml raildip` at each corner after
the fixes of doc/failures.md, items 38 and 39. The core (iref_ptat_core, iref_ota, iref_ctat_pair)
is simulated as its extracted layout, and the output mirror, the start-up and the control as
schematics; signoff's own wording calls such rows "on the schematic" because part of the circuit is.
The rows without "(project)" in signoff/iref.toml are the specification's; the others are the
project's own. Rows not met stand in signoff/pending, which CI prints, and `signoff run` ends
SIGNOFF OPEN while they do.

| row | figure (worst, limit, spread over corners, runs or samples) | state |
|---|---|---|
| main_low_tt | 2.005932 uA (at least 1.94, at most 2.06) at tt_3v3_27c | met |
| main_high_tt | 10.03514 uA (at least 9.7, at most 10.3) at tt_3v3_27c | met |
| main_low | 2.210201 uA (at least 1.6, at most 2.4) at ff_3v6_125c; 3 values from 1.826 to 2.2102 | met |
| main_high | 11.0471 uA (at least 8, at most 12) at ff_3v6_125c; 3 values from 9.1294 to 11.047 | met |
| main_off | 2.034877 nA (at most 10) at ff_3v6_125c; 3 values from 0.72474 to 2.0349 | met |
| drift_low | 0.5145255 % (at most 3) at ss_2v7_m40c; 3 values from 0.40679 to 0.51453 | met |
| drift_high | 0.5411639 % (at most 3) at ss_2v7_m40c; 3 values from 0.39571 to 0.54116 | met |
| line_low | 0.0056% (tt), 0.0057% (ff), at most 0.5%; unmeasured at ss_2v7_m40c, where the high-range sweep stops | open (pending) |
| line_high | 0.0056% (tt), 0.0057% (ff), at most 0.5%; unmeasured at ss_2v7_m40c, as line_low | open (pending) |
| compliance_low | 0.06789833 % (at most 1) at ss_2v7_m40c; 3 values from 0.019879 to 0.067898 | met |
| compliance_high | 0.04008306 % (at most 1) at ss_2v7_m40c; 3 values from 0.032514 to 0.040083 | met |
| ratio | 5.002733 (at least 4.95, at most 5.05) at tt_3v3_27c; 3 values from 4.9982 to 5.0027 | met |
| match_out0 | -3.103789 % (at least -6, at most 6) at tt_3v3_27c, 3sigma of 50 samples; 2 values from -3.1038 to 2.9674 | met |
| match_out1 | -3.418467 % (at least -6, at most 6) at tt_3v3_27c, 3sigma of 50 samples; 2 values from -3.4185 to 3.259 | met |
| match_out2 | 3.25834 % (at least -6, at most 6) at tt_3v3_27c, 3sigma of 50 samples; 2 values from -2.8644 to 3.2583 | met |
| match_out3 | -3.670094 % (at least -6, at most 6) at tt_3v3_27c, 3sigma of 50 samples; 2 values from -3.6701 to 3.572 | met |
| settle | 7.975724 us (at most 20) at ss_2v7_m40c range_hi=0 tramp=1u; 12 values from 0 to 7.9757 | met |
| phase_margin | 63.74883 deg (at least 55) at ss_2v7_m40c; 3 values from 63.749 to 67.88 | met |
| quiescent | 13.13666 uA (at most 30) at tt_3v3_27c | met |
| model_low | 0.04188 % (at most 1) at tt_3v3_27c; 3 values from 0.027514 to 0.04188 (`signoff sim signoff/iref.toml model` at each corner) | met |
| model_high | 0.024867 % (at most 1) at ss_2v7_m40c; 3 values from 0.0062176 to 0.024867 (as model_low) | met |
| settle_ss_mismatch | 8.34869 us (at most 20) at ss_2v7_m40c range_hi=0 tramp=1u vdd=2.7 sample 4; 80 values from 0 to 8.3487 | met |
| settle_ss_3v6 | 7.56176 us (at most 20) at ss_2v7_m40c range_hi=0 tramp=1u vdd=3.6; 4 values from 0 to 7.5618 | met |
| settle_ff_2v7 | 5.407944 us (at most 20) at ff_3v6_125c range_hi=0 tramp=1u vdd=2.7; 4 values from 0 to 5.4079 | met |
| dr2_release_margin | 3.089153 (at least 1) at ss_2v7_m40c; 3 values from 3.0892 to 4.6926 | met |
| dr2_release_margin_mismatch | 2.143586 (at least 1) at ss_2v7_m40c sample 7; 10 values from 2.1436 to 3.4904 | met |
| dr2_release_below_op | 17.30733 % (at least 0) at ss_2v7_m40c; 3 values from 17.307 to 50.762 | met |
| dip15_back | 2.715 us (at most 20) at tt_3v3_27c range_hi=0; 6 values from 0 to 2.715 | met |
| dip0_back | 7.274 us (at most 20) at ss_2v7_m40c range_hi=0; 6 values from 3.236 to 7.274 | met |
| dip15_peak | 1.0052 (at most 2) at tt_3v3_27c range_hi=0; 6 values from 1.0001 to 1.0052 | met |
| mismatch_mean | 2.21682 uA (at least 1.6, at most 2.4) at tt_3v3_27c sample 11; 50 values from 1.8141 to 2.2168 | met |
| seq_vdd_loss_off | 0.24 to 6.67 nA in five runs, at most 10 nA; unmeasured at ff on the 100 us ramps, where the run stops | open (pending) |
| seq_vdd_late_off | 0.06 to 1.64 nA in five runs, at most 10 nA; unmeasured at ff on the 100 us ramps | open (pending) |
| seq_on_vdd_first | 1 in five runs, at least 1; unmeasured at ff on the 100 us ramps | open (pending) |
| seq_on_vdd_late | 1 in five runs, at least 1; unmeasured at ff on the 100 us ramps | open (pending) |
| seq_on_en_toggle | 1 in five runs, at least 1; unmeasured at ff on the 100 us ramps | open (pending) |
| range_up_excursion | 0.6623453 % (at most 10) at ff_3v6_125c; 3 values from 0.5566 to 0.66235 | met |
| range_down_excursion | 0.129056 % (at most 10) at ss_2v7_m40c; 3 values from 0.038192 to 0.12906 | met |
| range_up_settle | 8.283782 us (at most 20) at ss_2v7_m40c; 3 values from 2.781 to 8.2838 | met |
| range_down_settle | 2.921077 us (at most 20) at ff_3v6_125c; 3 values from 2.5838 to 2.9211 | met |
| en_pulse_settle | 7.921063 us (at most 20) at ss_2v7_m40c range_hi=0; 6 values from 4.6639 to 7.9211 | met |
| dr1_ota_margin | 0.34254 V (at least 0.2) at ff_3v6_125c; 3 values from 0.34254 to 0.70234 | met |
| dr1_saturated | 51.3678 mV (at least 0) at ff_3v6_125c; 3 values from 51.368 to 136.36 | met |
| line_held_low | 0.0056% to 0.0057% in five runs, at most 0.5%; unmeasured at ss_2v7_m40c with 0.6 V held | open (pending) |
| line_held_high | 0.0056% to 0.0057% in five runs, at most 0.5%; unmeasured at ss_2v7_m40c with 0.6 V held | open (pending) |
| pm_ss_3v6 | 63.70186 deg (at least 55) at ss_2v7_m40c vdd=3.6 | met |
| pm_ff_2v7 | 67.87545 deg (at least 55) at ff_3v6_125c vdd=2.7 | met |
| dr1_ota_margin_ff_2v7 | 0.340578 V (at least 0.2) at ff_3v6_125c vdd=2.7 | met |
| dr1_saturated_ss_3v6 | 128.78 mV (at least 0) at ss_2v7_m40c vdd=3.6 | met |
| dr1_saturated_ff_2v7 | 51.3812 mV (at least 0) at ff_3v6_125c vdd=2.7 | met |
| drift_low_stretch, drift_high_stretch | 0.515% and 0.541% at ss_2v7_m40c, at most 1.5% (stretch) | met |
| psr_low | 47.3 dB at ff_3v6_125c, at least 40 dB (stretch); 47.3 to 52.8 dB | met |
| psr_high | 44.4 dB at ff_3v6_125c, at least 40 dB (stretch); 44.4 to 52.5 dB | met |

The drawn blocks are signed off on their own, each by its configuration of kind analog
(`signoff run signoff/BLOCK.toml`, extracted layout, in the same CI run), as the table below shows.

| block | DRC | LVS | row | figure | area | wiring |
|---|---|---|---|---|---|---|
| iref_ctat_pair | 0 errors | match | r2_match, R2A against R2B within 0.1%; r2_match_3sigma, at most 0.6% over 30 samples | 0.000%; 0.459% | 4508 um^2 | 296 fF |
| iref_ota | 0 errors | match | ota_gain, at least 40 dB | 47.5 to 49.8 dB | 2328 um^2 | 74 fF |
| iref_ptat_core | 0 errors | match | ptat_current, 0.5 to 1.3 uA; ptat_current_tt, 0.765 to 0.845 uA | 0.568 to 1.182 uA; 0.805 uA | 4685 um^2 | 206 fF |

The project's own measurement of LU.b and wide-metal spacing (`make rules`, same run) gives, at
worst, 2.44 um from an N+ area to its substrate tie (at most 20 um) and a 0.03 um margin on a
wide-metal space (iref_ptat_core), with no violation. CI took 62 minutes on 8 cores, over the
30 minutes aimed at; the 80 start-up runs with mismatch and the sequence runs at ss take most of it.


## 4. Verification

CI runs `make check` on every landing: the project's own tests, the layout (`make layout`, `make
extracted`), the project's rule measurement (`make rules`), then `signoff run` on every
configuration in signoff/ (iref.toml for the whole circuit at its three corners, with the core
extracted, and one configuration of kind analog for each drawn block), and prints signoff/pending.
The table below lists what else was run and where its record is.

| what | how | record |
|---|---|---|
| crossings: slow and cold at the high rail, fast and hot at the low rail, the passives against the transistors | `make crossings` (main, op, stb, startup, rangechange at each crossing, outside CI): 72 of 72 rows met | doc/crossings.md |
| long Monte Carlo: 200 mismatch samples at tt, 100 start-ups at ss_2v7_m40c on the 1 us ramp, under another seed | `make montecarlo` (outside CI, on the extracted core): every row met (match 3.11 to 3.55% at 3 sigma, settle at most 8.29 us over 100 start-ups) | doc/montecarlo.md |
| planted faults: the OTA's inputs swapped (caught by main_low), three Q2 collectors left open in the core's layout (caught by lvs), a diode-connected clamp on the output mirror's input (caught by model_low) | [[fault]] entries run by `signoff run` | tests/faults/ |
| LU.b and wide-metal spacing, measured by the project | `make rules`, part of `make check` | meas/rules.tcl, with its tests |
| design review findings DR1 to DR8, R1 to R7, C1 to C5 | the benches and rows named in the review table | doc/design_review.rst |
| design failures, cause and fix | | doc/failures.md |

## 5. Use

Tools this project needs, all on the machine: the sign-off command `signoff`, ngspice 45, xschem,
Magic, KLayout (for `make pictures` only), tclsh with tcllib, Icarus Verilog 13 (the model), and the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

    make             # netlists from xschem, then the whole circuit at typical (main bench)
    make layout      # the drawn core: Magic scripts in layout/ to build/layout/BLOCK.gds
    make check       # tests, layout, rules, then `signoff run` on every configuration, then signoff/pending
    make crossings   # outside CI: the crossings, written to doc/crossings.md
    make montecarlo  # outside CI: the long Monte Carlo, written to doc/montecarlo.md
    make pictures    # doc/layout_BLOCK.png from the GDS

`make check` is the test command, and `.ci/run` installs what it uses and runs it. `signoff run`
ends in one verdict line, and only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed is on the pending list, signoff/pending, which CI prints. While designing, one bench
at one corner: `make bench-stb CORNER=ff_3v6_125c`, or `signoff sim signoff/iref.toml stb --corner
ff_3v6_125c` (add `--schematic` to simulate the drawn blocks as schematics).

## 6. Files

The folders of the project are listed below.

| folder | contents |
|---|---|
| cells/ | the six leaf cells, one xschem schematic and symbol each; iref_ctat_pair.sch and iref_out_mirror.sch are typed out by gen_ctat_pair.tcl and gen_out_mirror.tcl (`make schematics`) |
| top/iref_top.spice | the hand-written top level: iref_loop (blocks and wire loads) and iref_top |
| benches/ | the benches: plain ngspice decks, the two-pass runner twopass.tcl (stb, psr, line, line_held), op.tcl, the model bench model.tcl, fixture.spice (source impedances and loads) |
| meas/ | the measurement (Tcl) that turns each run into figures, and the rule measurement; see meas/README.md |
| model/ | the real-number SystemVerilog model of iref_top, its testbench and the harness of the model bench; see model/README.md |
| layout/ | Magic scripts of the drawn core, their make rules (layout.mk), the GDS finishing step and the picture generator |
| sweeps/ | the crossings and long Monte Carlo runs (record.tcl, crossings.toml) |
| tests/ | the project's own tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | iref.toml (cells, benches, the project's rows, faults), iref.limits.toml (the specification's locked limits, unchanged), BLOCK.toml for each drawn block, pending |
| doc/ | design_review.rst, failures.md, layout.md with the block pictures, crossings.md, montecarlo.md |
