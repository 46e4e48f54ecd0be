# saa_dualrange_iref

A bias-current reference for an inference accelerator on IHP SG13G2. It sinks four matched currents
of 2 uA (RANGE = 0) or 10 uA (RANGE = 1) each, from a 2.7 to 3.6 V rail (VDDIO), over a -40 to 125 C
die. The current is set by a current-mode (Banba) bandgap: npn13G2 diodes 1 : 8, R1 and the CTAT pair
built from one rppd unit segment, and a five-transistor OTA that holds VA = VB through an NMOS driver
under a diode-connected PMOS master. A low-voltage cascode output mirror copies it to the outputs.
Its range units are switched at their cascode gates, and every bottom gate sits on a filtered line.
EN and RANGE are core-domain (VDD, 1.2 V) inputs, and a VDD-present detector keeps the IP off
whenever VDD is absent. Every device is the kit's (sg13_hv MOS, npn13G2, rppd, cap_cmim).
Its datasheet is [doc/datasheet.md](doc/datasheet.md).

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

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the electrical characteristics of every row of
signoff/iref.toml (limit, typical, least and greatest over corners and samples, the view and the
run that made each), the typical curves, the application notes and what was and was not verified.
Its table is written by `make datasheet` from the report of a whole `signoff run
signoff/iref.toml`. Rows not met would stand in signoff/pending, which CI prints, and `signoff run`
would end SIGNOFF OPEN while any did; the list is empty.

CI's `.ci/run` on a clean clone of commit 3b5495e ended SIGNOFF PASS on every configuration: all 50
items of signoff/iref.toml met, both planted faults caught, and 546 tests passed, in 20 minutes on
8 cores that other simulations shared. The datasheet's table comes from that run. The drawn blocks
are signed off on their own, each by its configuration of kind analog (`signoff run
signoff/BLOCK.toml`, extracted layout, in the same run), as the table below shows.

| block | DRC | LVS | row | figure | area | wiring |
|---|---|---|---|---|---|---|
| iref_ctat_pair | 0 errors | match | r2_match, R2A against R2B within 0.1%; r2_match_3sigma, at most 0.6% over 30 samples | 0.000%; 0.459% | 4508 um^2 | 296 fF |
| iref_ota | 0 errors | match | ota_gain, at least 40 dB | 47.5 to 49.8 dB | 2328 um^2 | 74 fF |
| iref_ptat_core | 0 errors | match | ptat_current, 0.5 to 1.3 uA; ptat_current_tt, 0.765 to 0.845 uA | 0.568 to 1.182 uA; 0.805 uA | 4685 um^2 | 206 fF |

The project's own measurement of LU.b and wide-metal spacing (`make rules`, same run) gives, at
worst, 2.44 um from an N+ area to its substrate tie (at most 20 um) and a 0.03 um margin on a
wide-metal space (iref_ptat_core), with no violation.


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
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `make datasheet` also needs Python 3 with matplotlib,
which it installs from PyPI into a virtual environment, build/venv.

    make             # netlists from xschem, then the whole circuit at typical (main bench)
    make layout      # the drawn core: Magic scripts in layout/ to build/layout/BLOCK.gds
    make check       # tests, layout, rules, then `signoff run` on every configuration, then signoff/pending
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
| layout/ | Magic scripts of the drawn core, their make rules (layout.mk), the GDS finishing step and the picture generator |
| sweeps/ | the crossings and long Monte Carlo runs (record.tcl, crossings.toml) |
| tests/ | the project's own tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | iref.toml (cells, benches, the project's rows, faults), iref.limits.toml (the specification's locked limits, unchanged), BLOCK.toml for each drawn block, pending |
| doc/ | datasheet.md with its curves (datasheet_*.png), design_review.rst, failures.md, layout.md with the block pictures, crossings.md, montecarlo.md |
