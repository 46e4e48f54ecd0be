# saa_dualrange_iref

A bias-current reference for an inference accelerator on IHP SG13G2. It sinks four matched currents
of 2 uA (RANGE = 0) or 10 uA (RANGE = 1) each, from a 2.7 to 3.6 V rail (VDDIO), over a -40 to 125 C
die. The current is set by a current-mode (Banba) bandgap: npn13G2 diodes 1 : 8, R1 and the CTAT pair
built from one rppd unit segment, and a five-transistor OTA that holds VA = VB through an NMOS driver
under a diode-connected PMOS master. A low-voltage cascode output mirror copies it to the outputs.
Its range units are switched at their cascode gates, and every bottom gate sits on a filtered line.
The filter is bypassed for a window after EN rises, after every RANGE edge and after every rail
event, each window timed by copies of the reference current, and the start-up re-arms its kick
from the core's own state, so the IP comes back from any loss or sag of the rail.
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
of 29c9fad, on the extracted layouts of all six leaf cells (the core and the start-up through their
selft=0 copies); the model rows compare the SystemVerilog model with those transistors. The
datasheet, [doc/datasheet.md](doc/datasheet.md), keeps the full table of the same run with typical
figures, its curves and application notes.

| row | limit | worst | where | status |
|---|---|---|---|---|
| main_low_tt | at least 1.94, at most 2.06 | 2.0052 uA | tt_3v3_27c | met |
| main_high_tt | at least 9.7, at most 10.3 | 10.026 uA | tt_3v3_27c | met |
| main_low | at least 1.6, at most 2.4 | 2.2092 uA | ff_3v6_125c | met |
| main_high | at least 8, at most 12 | 11.041 uA | ff_3v6_125c | met |
| main_off | at most 10 | 2.1822 nA | ff_3v6_125c | met |
| drift_low | at most 3 | 0.56462 % | ss_2v7_m40c | met |
| drift_high | at most 3 | 0.5675 % | ss_2v7_m40c | met |
| drift_low_stretch | at most 1.5 | 0.56462 % | ss_2v7_m40c | met (stretch) |
| drift_high_stretch | at most 1.5 | 0.5675 % | ss_2v7_m40c | met (stretch) |
| line_low | at most 0.5 | 0.0060095 % | ss_2v7_m40c | met |
| line_high | at most 0.5 | 0.0059734 % | ss_2v7_m40c | met |
| compliance_low | at most 1 | 0.15223 % | ss_2v7_m40c | met |
| compliance_high | at most 1 | 0.09547 % | ss_2v7_m40c | met |
| ratio | at least 4.95, at most 5.05 | 4.9971 | ss_2v7_m40c | met |
| match_out0 | at least -6, at most 6 | -3.489 % | tt_3v3_27c, 3sigma of 50 samples | met |
| match_out1 | at least -6, at most 6 | 2.9682 % | tt_3v3_27c, 3sigma of 50 samples | met |
| match_out2 | at least -6, at most 6 | 3.4473 % | tt_3v3_27c, 3sigma of 50 samples | met |
| match_out3 | at least -6, at most 6 | -3.557 % | tt_3v3_27c, 3sigma of 50 samples | met |
| settle | at most 20 | 9.7731 us | ss_2v7_m40c range_hi=0 tramp=1u | met |
| phase_margin | at least 55 | 61.908 deg | ss_2v7_m40c | met |
| quiescent | at most 30 | 13.215 uA | tt_3v3_27c | met |
| model_low | at most 1 | 0.056913 % | ss_2v7_m40c | met |
| model_high | at most 1 | 0.057324 % | ff_3v6_125c | met |
| psr_low | at least 40 | 46.054 dB | ff_3v6_125c | met (stretch) |
| psr_high | at least 40 | 46.999 dB | ff_3v6_125c | met (stretch) |

The same run met all 61 rows of signoff/iref.toml (the project's rows among them) and both stretch
rows, and caught both planted faults, so it ended SIGNOFF PASS. The whole of `.ci/run` took 37
minutes on 8 cores. With the output mirror drawn compactly, supply rejection at 1 MHz is 46.1 to 48.4
dB in the low range and 47.0 to 53.8 dB in the high range, where the first drawn mirror gave 35.7 to
38.1 dB (doc/failures.md, 63). Its worst point between 1 kHz and 10 MHz is 42.4 dB (low range, 141
kHz) and 41.0 dB (high range, 158 kHz), both at ff. The pending list, signoff/pending, holds only the
parts not built yet: the assembled IP with its LEF, the output noise and the model's timing.

The project's rows on events while running were met in the same run at the three corners. The
table below gives their worst figures.

| event | row | worst |
|---|---|---|
| rail dips of 5 us to 1.5 V and to 0 V | every output within 1% of its value again, from the rail passing 2.7 V | 9.15 us |
| rail lost for 1 ms, falling in 10 ns or 300 ns | the same | 7.03 us |
| slow sags to 0.6, 0.8, 1.0 and 1.2 V | the same | 0 us (back before 2.7 V) |
| RANGE edges, settled and inside the start-up's filter bypass | leaving the span of the two ranges' values; settling within 1% | 0.54%; 9.16 us |
| RANGE pulses of 1, 3 and 10 us, both ways | the same | 0.54%; 8.65 us |
| EN low for 20 ns, 50 ns, 200 ns and 1 us | overshoot; settling within 1% | 0.11%; 15.4 us |
| release of the start-up's filter bypass | largest step on any output | 0.18% |
| 50 mismatch samples at tt | each output's own range ratio; the ratio of the sums (3 sigma) | 3.79%; 1.95% |

Each drawn block is signed off on its own by its configuration of kind analog (`signoff run
signoff/BLOCK.toml`, extracted layout, in the same run), as the table below shows. Areas are those of
the LVS check.

| block | DRC | LVS | rows | worst figure | area (um^2) |
|---|---|---|---|---|---|
| iref_ctat_pair | 0 errors | match | r2_match within 0.1%; r2_match_3sigma at most 0.6% | 0.000%; 0.459% | 4508 |
| iref_ota | 0 errors | match | ota_gain at least 40 dB | 47.5 dB | 2328 |
| iref_ptat_core | 0 errors | match | ptat_current 0.5 to 1.3 uA; ptat_current_tt 0.765 to 0.845 uA | 0.568 and 1.182 uA; 0.805 uA | 4685 |
| iref_startup | 0 errors | match | release level -18 to 14 mV; release room at least 18 mV; release current at most 90%; RST release at most 2.5 V; RST above the OTA's drop-out rail on both ramps; RST hysteresis at least 30 mV, two edges; static current at most 0.5 uA; release room and RST release in 20 mismatch samples | 7.64 mV; 29.12 mV; 71.0%; 2.047 V; 259 and 114 mV; 100.7 mV, 2; 0.326 uA; 10.76 mV and 2.082 V | 8841 |
| iref_ctrl_ls | 0 errors | match | shifted levels within 27 mV of the rails; VDD threshold 0.5 to 0.95 V | 0.0017 mV; 0.610 and 0.791 V | 2017 |
| iref_out_mirror | 0 errors | match | gain 0.985 to 1.015 (low) and 4.925 to 5.075 (high); range ratio 4.99 to 5.01; spread at most 0.5%; bypass windows 8 to 40 us | 0.99989 and 1.0001; 4.9974 and 5.0005; 4.998; 0%; 14.8 to 29.6 us | 22108 |

The kit's antenna deck (`make antenna`, same run) finds no violation on any block. The project's
own measurement of LU.b and wide-metal spacing (`make rules`, same run) gives, at worst, 10.44 um
from an N+ area to its substrate tie (at most 20 um) and a 0.010 um margin on a wide-metal space,
both in iref_out_mirror, with no violation. The output mirror's rail-level nets couple 0.171 fF
into its filter, weighted as NGF-equivalent fF (at most 0.2 fF), and none into an output (`make
coupling`, same run). The mirror misses the plan's aim of 15,000 um^2, because its NGF gate
capacitors and the window logic's long channels need rows of their own (doc/layout.md).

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
| the output mirror's coupling budget, every rail-level net into NGF, ngm and NG, weighted 1, 0.12 and 0.009, and into each output | `make coupling`, part of `make check` | meas/coupling.tcl, with its tests; doc/layout.md |
| antennas, by the kit's deck (run_drc.py --antenna_only) | `make antenna`, part of `make check` | build/antenna/BLOCK.log |
| design review findings DR1 to DR8, R1 to R7, C1 to C5, W1 to W5, M1 to M5, N1 to N7, F1 to F5 | the benches and rows named in the review table | doc/design_review.rst |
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
| meas/ | the measurement (Tcl) that turns each run into figures, the rule measurement, the output mirror's coupling budget (coupling.tcl), and the datasheet's table writer (datasheet.tcl) and curves (curves.py); see meas/README.md |
| model/ | the real-number SystemVerilog model of iref_top, its testbench and the harness of the model bench; see model/README.md |
| layout/ | Magic scripts of the six leaves, their make rules (layout.mk: GDS, extraction copies, antennas, pictures), the GDS finishing step and the picture generator |
| sweeps/ | the crossings and long Monte Carlo runs (record.tcl, crossings.toml) |
| tests/ | the project's own tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | iref.toml (cells, benches, the project's rows, faults), iref.limits.toml (the specification's locked limits, unchanged), BLOCK.toml for each drawn block, pending |
| doc/ | datasheet.md with its curves (datasheet_*.png), design_review.rst, failures.md, layout.md with the block pictures, crossings.md, montecarlo.md |
