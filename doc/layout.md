# saa_dualrange_iref: the drawn core

## 1. Blocks drawn

Three leaf cells of the core are drawn in Magic from short Tcl scripts in layout/, one a block,
with the kit's devices: MOS, rppd and cap_cmim from Magic's generators for the kit, and the npn13G2
cell of sg13g2_pr.gds, read with `gds readonly true` so that it keeps its own layers. The output
mirror, the start-up and the control cells stay schematic. Every drawn cell has one VSS, which is
also its substrate tie, and its ports labelled on metal in its top cell.

The table below gives what each block holds and how it is arranged.

| block | devices | arrangement | area (um^2) |
|---|---|---|---|
| iref_ctat_pair | R2A, R2B: 32 rppd units each (0.5 um x 33.4 um), 2 dummies | one row, ABBA repeated, a dummy at each end, both strings linked on Metal1 and alternating top and bottom; substrate ring | 4508 |
| iref_ota | M1, M2 (two halves of 5 um each), M3, M4, CC (cap_cmim 30 um x 30 um), 4 dummies | pair row D M1a M2a M2b M1b D in one well tied to TAIL; load row D M3 M4 D beside it; CC to the right | 2328 |
| iref_ptat_core | Q1, Q2a to Q2h, 16 dummy npn13G2; R1 (4 rppd units), 2 dummies; 10 PMOS mirror units, 2 dummies; MD1, MD2, 2 dummies | npn 5 x 5 with Q1 at the centre and the eight Q2 around it; R1 beside the array; mirror row D MRa MP0a MAa MBa MT MC MBb MAb MP0b MRb D; driver row D MD1 MD2 D | 4685 |

Areas are those of the lvs check of `signoff run signoff/BLOCK.toml` (extracted layout).
Dummy resistors and transistors have all their terminals on one net (VSS, VDDIO or TAIL), and every
dummy npn13G2 has collector, base and emitter on VSS.

## 2. Construction

Each MOS unit carries its own guard ring, and units are placed at a 5.4 um pitch at which the rings
of neighbours coincide, so a row shares one well (PMOS) or one substrate tie (NMOS). Drains and
sources leave a unit on Metal3 through a Via2 at the middle of their strips and end on Metal4 buses
below the row. Gate lines are Metal3 buses above the row, fed on Metal2. A row whose drops would meet
those of another row is placed half a pitch off it. In the core, VA and VB run only as far as their
drops reach, each between VSS shields, so that no net of the mirror couples more than 0.8 fF onto
either (PG onto VA, 0.78 fF, in signoff's extraction). The largest coupling left is 2.7 fF from Q2C
onto VA, inside the npn array.

The npn array is abutted at the kit cell's pitch (6.7 um by 7.11 um). In each cell the collector and
base are joined on Metal1 and led to a Metal2 track beside the cell (Q2C, or VA for Q1), and the
emitter pad is joined to the column's VSS track. A ring of substrate ties surrounds the array and
R1, and every point of the array lies within 19.4 um of it (LU.b allows 20 um).

Magic writes rppd without EXTBlock (111/0). layout/finish_gds.tcl adds it over each resistor's
implant and salicide block, as the kit's own rppd cell has it, and writes the final GDS.

## 3. Sign-off of each block

Each drawn block has a configuration of kind analog, signoff/BLOCK.toml, at the three corners of
signoff/iref.limits.toml, with its own bench (benches/blk_BLOCK.sp) simulated on the extracted
netlist. The table below gives the results of `signoff run signoff/BLOCK.toml` on the extracted
layout, and the time that each run took on this machine.

| block | DRC | LVS | row | limit | tt_3v3_27c | ss_2v7_m40c | ff_3v6_125c | run time |
|---|---|---|---|---|---|---|---|---|
| iref_ctat_pair | 0 errors | match | r2_match (R2A against R2B, nominal) | within 0.1% | 0.0000% | 0.0000% | 0.0000% | 9 s |
| iref_ctat_pair | | | r2_match_3sigma (30 samples) | at most 0.6% | 0.459% | | | |
| iref_ota | 0 errors | match | ota_gain (open loop, output at 0.8 V) | at least 40 dB | 49.60 dB | 49.83 dB | 47.52 dB | 10 s |
| iref_ptat_core | 0 errors | match | ptat_current (VA = VB under forced equal currents) | 0.5 to 1.3 uA | 0.805 uA | 0.568 uA | 1.182 uA | 16 s, with the fault |
| iref_ptat_core | | | ptat_current_tt | 0.765 to 0.845 uA | 0.805 uA | | | |

The same benches print more figures that no row holds. The R2 strings measure 547.2 kOhm (tt),
596.1 kOhm (ss) and 502.6 kOhm (ff). The OTA's systematic offset at its operating point is -0.50 mV
(tt), -0.15 mV (ss) and -1.15 mV (ff). The core's delta-VBE at 1 uA is 55.06 mV (tt), 42.31 mV (ss)
and 74.25 mV (ff). The schematic gives the same PTAT current within 0.2 nA at each corner
(`signoff sim signoff/iref_ptat_core.toml blk_iref_ptat_core --schematic`). The pex check gives
296 fF of wiring capacitance in the CTAT pair, 74 fF in the OTA and 206 fF in the core.

## 4. The whole circuit on the extracted core

signoff/iref.toml names the three layouts, so every whole-circuit bench simulates their extracted
netlists. signoff's extraction writes each npn13G2 without the schematic's selft=0, and with
self-heating on, the drift bench stopped at 12 us with 'timestep too small' at a Q2 unit. The
sixteen dummy npn13G2, every terminal on VSS, stopped the power-up transient at ff and -40 C. The
core's netlist is therefore signoff's extraction with selft=0 added to every npn13G2 and the
dummy npn13G2 left out, as the LVS check leaves them out (`make extracted`), given to signoff
through the cell's `extracted` key (doc/failures.md, 32 and 33).

The table below gives the whole-circuit rows run on the extracted core as it now stands, against
the same benches on the schematic (`--schematic`), all on this branch.

| row | corner | limit | extracted core | schematic | bench run |
|---|---|---|---|---|---|
| drift_low | tt_3v3_27c | at most 3% | 0.4006% | 0.4006% | `signoff sim signoff/iref.toml drift --corner tt_3v3_27c` |
| drift_high | tt_3v3_27c | at most 3% | 0.3973% | 0.3969% | the same run |
| drift_low | ff_3v6_125c | at most 3% | 0.4470% | 0.4475% | `signoff sim signoff/iref.toml drift --corner ff_3v6_125c` |
| drift_high | ff_3v6_125c | at most 3% | 0.4673% | 0.4673% | the same run |
| drift_low | ss_2v7_m40c | at most 3% | 0.5444% | 0.5444% | `signoff sim signoff/iref.toml drift --corner ss_2v7_m40c` |
| drift_high | ss_2v7_m40c | at most 3% | 0.5394% | 0.5393% | the same run |
| seq_vdd_loss_off, seq_vdd_late_off | ff_3v6_125c, 1 us ramps | at most 10 nA | 4.65 nA, 0.67 nA | 4.65 nA, 0.67 nA | `signoff sim signoff/iref.toml sequence --corner ff_3v6_125c --at tramp=1u` |
| seq_on_vdd_first, seq_on_vdd_late, seq_on_en_toggle | ff_3v6_125c, 1 us ramps | 1 | 1 | 1 | the same run |
| line_low, line_high | tt_3v3_27c | at most 0.5% | 0.0056% | 0.0056% | `signoff sim signoff/iref.toml line --corner tt_3v3_27c` |
| phase_margin | tt_3v3_27c | at least 55 deg | 65.4 deg | 67.9 deg | `signoff sim signoff/iref.toml stb --corner tt_3v3_27c` |

The line, stb and psr benches once took their operating point from ngspice's optran, which stops
with 'timestep too small' at an npn13G2 on the extracted core, and on the schematic too once the
OTA's input pair is written as two halves of 5 um each. They now run twice (benches/twopass.tcl):
a power-up transient, then the AC runs or rail steps from its end, judged only when the operating
point agrees with the transient within 1 mV (design review R2). The op bench reads the drawn
blocks' device names from the netlist that it is given (benches/op.tcl), since extraction
renumbers them. The figures of every row on the extracted core at the three corners are those of
CI's `signoff run`, gathered in the README.

## 5. Planted layout fault

tests/faults/q2_track_short.patch starts the Q2 collector tracks of the npn array one row short, so
the three Q2 units of the bottom row of the ring float. Five of the eight units are left, the ratio
falls to 5:1, and the PTAT current falls by about 23% (ln 5 against ln 8), which also moves the
zero-slope point of the bandgap. The [[fault]] entry in signoff/iref_ptat_core.toml rebuilds the
layout with `make layout`, and the lvs check refuses it (5 npn13G2 groups in the layout, 2 in the
schematic, three floating collector nets).

## 6. Build

The make targets of the layout are listed below.

| target | what it does |
|---|---|
| `make layout` | runs each layout/BLOCK.tcl in Magic and writes build/layout/BLOCK.gds |
| `make extracted` | signoff's extraction of the core with selft=0 on every npn13G2 and without the dummy npn13G2, build/extracted/iref_ptat_core.selft0.spice |
| `make pictures` | doc/layout_BLOCK.png from each GDS (layout/picture.py, KLayout); the PNGs are generated, never edited |
| `make rules` | LU.b and the wide-metal spacing rules measured by the project's own script (meas/rules.tcl) on each GDS; part of `make check` |
| `make check` | builds the layout and the extracted core before `signoff run` on every configuration in signoff/ |
