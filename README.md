# saa_dualrange_iref

A bias-current reference for an inference accelerator on IHP SG13G2. It sinks four matched currents
of 2 uA (RANGE = 0) or 10 uA (RANGE = 1) each, from a 2.7 to 3.6 V rail (VDDIO), over a -40 to 125 C
die. The current is set by a current-mode (Banba) bandgap: npn13G2 diodes 1 : 8, R1 and the CTAT pair
built from one rppd unit segment, and a five-transistor OTA that holds VA = VB through an NMOS driver
under a diode-connected PMOS master. A low-voltage cascode output mirror copies it to the outputs.
Its range units are switched at their cascode gates, and every bottom gate sits on a filtered line.
EN and RANGE are core-domain (VDD, 1.2 V) inputs, and a VDD-present detector keeps the IP off
whenever VDD is absent. Every device is the kit's (sg13_hv and sg13_lv MOS, npn13G2, rppd, rhigh,
cap_cmim, dpantenna). Its datasheet is [doc/datasheet.md](doc/datasheet.md).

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
                                                              rng/rngb break-before-make)
```

All six leaf cells are drawn in Magic, and every whole-circuit row is simulated on their extracted
layouts; doc/layout.md describes them, with their pictures. Their assembly into one layout with its
LEF abstract is not built yet (signoff/pending).

## 2. Results

The table below gives every row of the specification (signoff/iref.limits.toml) with its limit,
its worst figure over the three corners, and over the samples where the row has them, and where
that worst figure fell. Every figure is from CI's `signoff run signoff/iref.toml` on a clean clone
of fab249d, on the extracted layouts of all six leaf cells (the core and the start-up through their
selft=0 copies); the model rows compare the SystemVerilog model with those transistors. The
datasheet, [doc/datasheet.md](doc/datasheet.md), keeps the full table with typical figures, curves
and application notes; its table is still that of CI's run on 3b5495e, with the core extracted and
the other leaves schematic, and is to be rewritten with the assembled IP.

| row | limit | worst | where | status |
|---|---|---|---|---|
| main_low_tt | at least 1.94, at most 2.06 | 2.0053 uA | tt_3v3_27c | met |
| main_high_tt | at least 9.7, at most 10.3 | 10.031 uA | tt_3v3_27c | met |
| main_low | at least 1.6, at most 2.4 | 2.21 uA | ff_3v6_125c | met |
| main_high | at least 8, at most 12 | 11.043 uA | ff_3v6_125c | met |
| main_off | at most 10 | 2.2634 nA | ff_3v6_125c | met |
| drift_low | at most 3 | 0.52235 % | ss_2v7_m40c | met |
| drift_high | at most 3 | 0.57253 % | ss_2v7_m40c | met |
| drift_low_stretch | at most 1.5 | 0.52235 % | ss_2v7_m40c | met (stretch) |
| drift_high_stretch | at most 1.5 | 0.57253 % | ss_2v7_m40c | met (stretch) |
| line_low | at most 0.5 | 0.0071487 % | ss_2v7_m40c | met |
| line_high | at most 0.5 | 0.0073102 % | ss_2v7_m40c | met |
| compliance_low | at most 1 | 0.24248 % | ss_2v7_m40c | met |
| compliance_high | at most 1 | 0.10717 % | tt_3v3_27c | met |
| ratio | at least 4.95, at most 5.05 | 4.9955  | ss_2v7_m40c | met |
| match_out0 | at least -6, at most 6 | 3.9963 % | tt_3v3_27c, 3sigma of 50 samples | met |
| match_out1 | at least -6, at most 6 | 3.7586 % | tt_3v3_27c, 3sigma of 50 samples | met |
| match_out2 | at least -6, at most 6 | 3.2783 % | tt_3v3_27c, 3sigma of 50 samples | met |
| match_out3 | at least -6, at most 6 | -3.193 % | tt_3v3_27c, 3sigma of 50 samples | met |
| settle | at most 20 | 8.0434 us | ss_2v7_m40c range_hi=0 tramp=1u | met |
| phase_margin | at least 55 | 63.648 deg | ss_2v7_m40c | met |
| quiescent | at most 30 | 13.165 uA | tt_3v3_27c | met |
| model_low | at most 1 | 0.081056 % | ss_2v7_m40c | met |
| model_high | at most 1 | 0.043601 % | tt_3v3_27c | met |
| psr_low | at least 40 | 35.729 dB | tt_3v3_27c | missed (stretch) |
| psr_high | at least 40 | 36.824 dB | tt_3v3_27c | missed (stretch) |

The same run met all 50 rows of signoff/iref.toml (the project's rows among them) and caught both
planted faults, so it ended SIGNOFF PASS, in 16 minutes on 8 cores. The two stretch rows psr_low and
psr_high are missed on six extracted leaves, 35.7 to 38.1 dB against 47.0 and 45.4 dB with the output
mirror schematic, and stand in signoff/pending with their cause (doc/failures.md, 63). The list also
holds the start-up's reset at ff, 125 C, and the parts not built yet: the assembled IP with its LEF,
the output noise, the model's timing and the filter bypass's release step.

Each drawn block is signed off on its own by its configuration of kind analog (`signoff run
signoff/BLOCK.toml`, extracted layout, in the same run), as the table below shows. Areas are those of
the LVS check.

| block | DRC | LVS | rows | worst figure | area (um^2) |
|---|---|---|---|---|---|
| iref_ctat_pair | 0 errors | match | r2_match within 0.1%; r2_match_3sigma at most 0.6% | 0.000%; 0.459% | 4508 |
| iref_ota | 0 errors | match | ota_gain at least 40 dB | 47.5 dB | 2328 |
| iref_ptat_core | 0 errors | match | ptat_current 0.5 to 1.3 uA; ptat_current_tt 0.765 to 0.845 uA | 0.568 and 1.182 uA; 0.805 uA | 4685 |
| iref_startup | 0 errors | match | release level -18 to 14 mV; release room at least 18 mV; release current at most 90%; RST release at most 2.5 V; release room with mismatch at least 0 mV | 6.69 mV; 29.05 mV; 70.9%; 2.267 V; 18.49 mV | 6392 |
| iref_ctrl_ls | 0 errors | match | shifted levels within 27 mV of the rails; VDD threshold 0.5 to 0.95 V | 0.0017 mV; 0.610 and 0.791 V | 2017 |
| iref_out_mirror | 0 errors | match | gain 0.985 to 1.015 (low) and 4.925 to 5.075 (high); range ratio 4.99 to 5.01; spread at most 0.5% | 0.99989 and 1.0002; 4.9974 and 5.0006; 4.998; 0% | 26362 |

The kit's antenna deck (`make antenna`, same run) finds no violation on any block. The project's
own measurement of LU.b and wide-metal spacing (`make rules`, same run) gives, at worst, 2.71 um
from an N+ area to its substrate tie (at most 20 um, iref_out_mirror) and a 0.03 um margin on a
wide-metal space (iref_ptat_core and iref_startup), with no violation.

## 3. Pins

The pins of `iref_top` (top/iref_top.spice) are listed below in port order.

| pin | kind | range | function |
|---|---|---|---|
| VDDIO | supply | 2.7 to 3.6 V | the I/O rail, feeds every analog block |
| VDD | supply | 1.08 to 1.32 V | core supply, feeds only the input side of the level shifters |
| VSS | ground | 0 | one ground, tied to the substrate |
| EN | input, VDD levels | 0 / VDD | 1: on; 0: outputs below 10 nA |
| RANGE | input, VDD levels | 0 / VDD | 0: 2 uA an output; 1: 10 uA an output |
| IOUT0..IOUT3 | current sinks | 0.6 to 1.5 V | each to its client's bias input |

## 4. Verification

CI (`.ci/run`) runs `make` on a clean clone, as a new user would, and then `make check`: the
project's own tests, the layout (`make layout`, `make extracted`), the kit's antenna deck on every
drawn block (`make antenna`), the project's rule measurement (`make rules`), then `signoff run` on
every configuration in signoff/ (iref.toml for the whole circuit at its three corners on six
extracted leaves, and one configuration of kind analog for each drawn block), and prints
signoff/pending. The table below lists what else was run and where its record is.

| what | how | record |
|---|---|---|
| crossings: slow and cold at the high rail, fast and hot at the low rail, the passives against the transistors | `make crossings` (main, op, stb, startup, rangechange at each crossing, outside CI, with the core extracted and the other leaves schematic): 72 of 72 rows met; to be rerun on the assembled IP | doc/crossings.md |
| long Monte Carlo: 200 mismatch samples at tt, 100 start-ups at ss_2v7_m40c on the 1 us ramp, under another seed | `make montecarlo` (outside CI, with the core extracted and the other leaves schematic): every row met (match 3.11 to 3.55% at 3 sigma, settle at most 8.29 us over 100 start-ups); to be rerun on the assembled IP | doc/montecarlo.md |
| planted faults: the OTA's inputs swapped (caught by main_low), three Q2 collectors left open in the core's layout (caught by lvs), a diode-connected clamp on the output mirror's input (caught by model_low) | [[fault]] entries run by `signoff run` | tests/faults/ |
| LU.b and wide-metal spacing, measured by the project | `make rules`, part of `make check` | meas/rules.tcl, with its tests |
| antennas, by the kit's deck (run_drc.py --antenna_only) | `make antenna`, part of `make check` | build/antenna/BLOCK.log |
| design review findings DR1 to DR8, R1 to R7, C1 to C5, W1 to W5, M1 to M5 | the benches and rows named in the review table | doc/design_review.rst |
| design failures, cause and fix | | doc/failures.md |

## 5. Use

Tools this project needs, all on the machine: the sign-off command `signoff`, ngspice 45, xschem,
Magic, KLayout (for `make pictures` only), tclsh with tcllib, Icarus Verilog 13 (the model), and the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `make datasheet` also needs Python 3 with matplotlib,
which it installs from PyPI into a virtual environment, build/venv.

    make             # netlists, layout and extraction, then the whole circuit at typical (main bench)
    make layout      # the six leaves: Magic scripts in layout/ to build/layout/BLOCK.gds
    make check       # tests, layout, antennas, rules, `signoff run` on every configuration, signoff/pending
    make crossings   # outside CI: the crossings, written to doc/crossings.md
    make montecarlo  # outside CI: the long Monte Carlo, written to doc/montecarlo.md
    make pictures    # doc/layout_BLOCK.png from the GDS
    make datasheet   # outside CI: doc/datasheet.md's table from a signoff report, and its curves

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
| meas/ | the measurement (Tcl) that turns each run into figures, the rule measurement, and the datasheet's table writer (datasheet.tcl) and curves (curves.py); see meas/README.md |
| model/ | the real-number SystemVerilog model of iref_top, its testbench and the harness of the model bench; see model/README.md |
| layout/ | Magic scripts of the six leaves, their make rules (layout.mk: GDS, extraction copies, antennas, pictures), the GDS finishing step and the picture generator |
| sweeps/ | the crossings and long Monte Carlo runs (record.tcl, crossings.toml) |
| tests/ | the project's own tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | iref.toml (cells, benches, the project's rows, faults), iref.limits.toml (the specification's locked limits, unchanged), BLOCK.toml for each drawn block, pending |
| doc/ | datasheet.md with its curves (datasheet_*.png), design_review.rst, failures.md, layout.md with the block pictures, crossings.md, montecarlo.md |
