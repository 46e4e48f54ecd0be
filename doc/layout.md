# saa_dualrange_iref: the drawn leaves

## 1. Blocks drawn

All six leaf cells are drawn in Magic from Tcl scripts in layout/, one a block, with the kit's
devices: MOS, rppd, rhigh, cap_cmim and dpantenna from Magic's generators for the kit, and the
npn13G2 cell of sg13g2_pr.gds, read with `gds readonly true` so that it keeps its own layers. Every
drawn cell has one VSS, which is also its substrate tie, and its ports labelled on metal at its
edges. The pictures are doc/layout_BLOCK.png (`make pictures`).

The table below gives what each block holds and how it is arranged.

| block | devices | arrangement | area (um^2) |
|---|---|---|---|
| iref_ctat_pair | R2A, R2B: 32 rppd units each (0.5 um x 33.4 um), 2 dummies | one row, ABBA repeated, a dummy at each end, both strings linked on Metal1 and alternating top and bottom; substrate ring | 4508 |
| iref_ota | M1, M2 (two halves of 5 um each), M3, M4, CC (cap_cmim 30 um x 30 um), 4 dummies | pair row D M1a M2a M2b M1b D in one well tied to TAIL; load row D M3 M4 D beside it; CC to the right | 2328 |
| iref_ptat_core | Q1, Q2a to Q2h, 16 dummy npn13G2; R1 (4 rppd units), 2 dummies; 10 PMOS mirror units, 2 dummies; MD1, MD2, 2 dummies | npn 5 x 5 with Q1 at the centre and the eight Q2 around it; R1 beside the array; mirror row D MRa MP0a MAa MBa MT MC MBb MAb MP0b MRb D; driver row D MD1 MD2 D | 4685 |
| iref_startup | Q3A to Q3H, 2 dummy npn13G2; MC1, MC2 and ML1, ML2 as halves, 4 dummies; MU1 to MU4 (0.3 um x 80 um); replica MT2, MP3 (0.3 um x 14 um), MN3 and its copies MN3B, MN3C, MT3; hysteresis leg MN3D (0.3 um x 8 um) and its switch MHS; 23 other MOS; CP, CKON, CKOFF | MU stack at the bottom; npn row D Q3A..Q3H D with the MIM capacitors over it; NMOS row with the comparator pair D MC1a MC2a MC2b MC1b D and its loads likewise, then the latch, the replica's NMOS and the OR gate, with MN3D alone at its end; PMOS row on VDDIO with MP3 in its own well on T2 | 8841 |
| iref_ctrl_ls | MI1 to MI4 (thin oxide, 8 devices); MP1 to MP4, MN1 to MN4 (two 4 um fingers each); detector MD, MPU1 to MPU7 (0.3 um x 40 um), inverters; EN and RANGE gates; CP1, CP2, CD | PMOS row over a gate channel over an NMOS row; thin-oxide inverters in their own well at the VDD edge; pull-up chain folded above the VDDIO strap with the three MIM capacitors over it | 2017 |
| iref_out_mirror | reference unit and 20 output units, every bottom device (11.5 um x 4.2 um) as two 5.75 um halves, each cascode 2 x 8 um x 2 um (2 x 4 um x 2 um on a half unit), 4 dummy units; MCF1 to MCF4 (20 um x 20 um); MBC, MBT; 36 NMOS and 26 PMOS switches, window logic and range switch drive; 40 rppd and 20 rhigh segments of 50 um, 4 dummies; 10 cap_cmim; 3 dpantenna | two mirrored rows of 15 columns at a 7 um pitch around one Metal4 bus band, the reference and base units split between the rows; the filter tier above (string banks, gate capacitors); the window logic below in four rows around two track bands; MIM capacitors over the array, the filter tier and the logic's foot | 22108 |

Areas are those of the lvs check of `signoff run signoff/BLOCK.toml` (extracted layout). The
three blocks drawn last are larger than the plan's estimates, and the assembly's 0.05 mm^2 is to be
checked when it is drawn.
Dummy resistors and transistors have all their terminals on one net (VSS, VDDIO or TAIL), and every
dummy npn13G2 has collector, base and emitter on VSS.

The output mirror is 22,108 um^2 against the plan's 15,000 um^2 (126.5 um x 174.2 um). Its array
takes 121.5 um x 66 um. The filter tier takes 58 um over the full width, because the four NGF gate
capacitors that came with the window timers add about 2,000 um^2 with their rings beside the two
string banks. The window logic carries 236 um of long channels (MIU1, MIU2 and MOStartN of 40 um,
MGN1 and MGN2 of 20 um, eight devices of 8 um to 9 um), so it needs four rows and two track bands,
47 um in all below the array. The range switch drive (ten devices, two of them 8 um long) made
band 1's rows 5 um longer, and the right-hand columns moved out by as much, which added
1,041 um^2.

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

In the start-up, Q3A to Q3H sit in one row between two dummy npn13G2 inside a substrate ring, with
CP, CKOFF and CKON over the row. The MU stack is four abutted 80 um units with its series nodes
joined on Metal2 and its gates on one Metal2 spine. The replica's MT2 and MT3 are drawn at w = 1 um,
because units of 0.5 um and 0.6 um broke M2.b at their ring ties, while MP3 and MN3D are 0.3 um
units like the latch's long PMOS. Gates rise on Metal2 to Metal3 buses above
their row, drains and sources drop on Metal3 to Metal4 buses below it, and Metal2 trunks at both
sides join the buses. The core's pins (VA, PG, MD_G) are on the left, those of the control and the
mirror (EN, ENB, RST) on the right. KON, KOFF and V3 carry labels so that the benches' probes keep
their names in the extraction. D3, the gate of the replica's copies, runs only beside quiet nets
(VSS, VDDIO, V3 and T2), and HB's trunk lies between those of PG and VSS, because D3 beside HB and
RST, and HB beside Y, made RST chatter (doc/failures.md, 78 and 79).

The control is a strip with a PMOS row and an NMOS row facing a Metal3 gate channel. Sources and
drains leave the PMOS row upward into a Metal4 channel under the VDDIO strap and the NMOS row
downward into one above the VSS strap, and Metal5 columns join nets that reach both. The four
thin-oxide inverters have their own VDD well and ring, 1.87 um of p-well from the thick-oxide well.
Like units share guard rings, and unlike neighbours stand 0.45 um apart with their rings joined on
Metal1. VDD, EN and RANGE are on the left edge, the four VDDIO-level outputs on the right.

The output mirror's array has two rows of fifteen columns at a 7 um pitch, mirrored about one
Metal4 band that carries IOUT0 to IOUT3, IREF, NCAS, ncr and VSS. The cascodes face the band and the
bottom devices lie outside them. Row B holds row A turned through the array's centre, so a unit of
an output at column offset o in one row has a unit of the same output at -o in the other, and a
dummy unit ends every row. The reference and the four base units are drawn as two halves, one in
each row, whose sources are joined across the band. Every output's centroid therefore lies at the
array's centre in both directions, in the low range (base unit alone) as in the high range. Every
bottom device is built from 5.75 um halves, two stacked in a whole unit's column, because the
model's narrow-width effect sets a lone half 1.6% apart from one 11.5 um device (doc/failures.md,
88). Each row drops its drains from a different strip of its cascodes, so the two rows' drops never
meet in the band. NGF runs on Metal3 along both rows' outer edges, with VSS and NG outside it, and
the two rows' lines join at the left edge.

The filter tier above the array holds the rppd bank (RN2 from NGF at the left, RN1 to NG at the
right), the rhigh bank (RCR), the gate capacitors MCF1 to MCF4 in a 2 x 2 block with MBP, MSE4, MBC
and MBT below it. The window logic lies below the array. Row X (NG's copies, the hold logic, the
bias and range switches, the range switch drive's NMOS, MA1 and MA2) stands over band 1, and the
windows', gates' and drive's PMOS with MA3 and MA4 under it. Row Y2 (MIU1, MIU2 and two timer inverters) stands over band 2 and row Z (the slow
pull-downs, the start inverter and the plates' antenna diodes) under it. Tracks are packed from the
left, two nets sharing a track where their spans do not meet, and Metal5 links join the nets of both
bands. The bias nets (NG, IREF, ICAS, NCAS, ncr) take band 1's top tracks, with a VSS track between
them and the logic's nets. ncs, which switches within nanoseconds at every range edge, runs with the
logic's nets. ncr, NCAS, ICAS and ncs reach band 1 through Metal3 columns at the right edge, ICAS and
ncs with a VSS column between them, and IREF and NG at the left edge. RCR's two ends run above the
array to their columns with a VSS line between them. bp and ENB rise through columns between VSS
columns to the gates of MBP and MSE4, whose NG and NGF terminals fall straight to the array's outer
lines.

CNG and CNC lie over the array, CNM over the rppd bank, CNF over the gate capacitors and the logic's
plates (CBP, CWS, CWR, CWF, CSO, CID) at the block's foot, over band 2 and the rows beside it,
clear of the bias switches at row Y's left end. The Metal5 links between the bands keep out of
their columns. Each plate has its own Metal5 sheet on VSS, narrower
than 30 um wherever no plate covers it, and each top plate reaches its net through a TopMetal1 tab.
No TopMetal2 is drawn. IOUT0 to IOUT3, VSS, IREF and NG are on the left edge, and EN, ENB, RNG, RNGB,
RST, VDDIO, NCAS and ICAS on the right edge.

Magic writes rppd without EXTBlock (111/0) and rhigh without nSD. layout/finish_gds.tcl adds EXTBlock
over each rppd body's implant and salicide block and nSD over each rhigh body, as the kit's own cells
have them, and writes the final GDS.

## 3. Antennas and coupling

The kit's antenna deck (run_drc.py --antenna_only, `make antenna`) finds no violation on any of the
six blocks. The mirror's timer plates tstart, trise and tfall each carry the circuit's antenna
diode, a dpantenna (p+ in a well on VDDIO, reverse-biased while the plate lies between the rails),
because the kit's dantenna model stalled the whole-circuit transients (doc/failures.md, 56). Every
other plate net of the three new blocks reaches a drain or no gate.

A net that sits at a rail while high carries the rail's ripple as VDDIO does. The mirror's budget
for such nets (design review F4 and W2) is measured by meas/coupling.tcl, `make coupling`, on
signoff's extraction of the mirror. The couplings of the 27 nets listed in COUPLING_NETS of the
Makefile into NGF, ngm and NG, weighted 1, 0.12 and 0.009, must sum to at most 0.2 fF, and each
output may take at most 0.2 fF from them. The table below gives every coupling that enters the sum,
from `make coupling` on the layout of 73e5d2e.

| net | into | coupling (fF) | weight | NGF-equivalent (fF) |
|---|---|---|---|---|
| ENB | NGF | 0.0893 | 1 | 0.0893 |
| bp | NGF | 0.0534 | 1 | 0.0534 |
| rngd | NGF | 0.0029 | 1 | 0.0029 |
| RNG | NGF | 0.0013 | 1 | 0.0013 |
| ENB | NG | 0.9346 | 0.009 | 0.0084 |
| idle | NG | 0.4151 | 0.009 | 0.0037 |
| tstart | NG | 0.3178 | 0.009 | 0.0029 |
| VDDIO | NG | 0.3067 | 0.009 | 0.0028 |
| EN | NG | 0.1988 | 0.009 | 0.0018 |
| trise | NG | 0.1321 | 0.009 | 0.0012 |
| tfall | NG | 0.1321 | 0.009 | 0.0012 |
| start_open | NG | 0.1272 | 0.009 | 0.0011 |
| ten more couplings | NG | 0.1221 | 0.009 | 0.0011 |
| sum | | | | 0.1710 |

No rail-level net couples into ngm, and none comes within Magic's 8 um coupling halo of an output
line, so each output takes 0 fF. ENB's and bp's share comes from MSE4's and MBP's own gates beside
their NGF terminals. Magic couples a MIM plate to every wire under it, its own Metal5 sheet
notwithstanding, so only the bias plates (CNG, CNC) lie over the array, and the logic's plates lie
at the block's foot, more than 20 um from NGF's lower line (doc/failures.md, 89). The range lines couple
little into the bias nets (design review N6). RNG and RNGB put 0.26 fF on NCAS and nothing on ncr or
NG, and range_idle puts 0.35 fF on ncs through MSR5. nsh, between MSR5 and MSR4, is joined on Metal2
inside row X and takes 0.02 fF (doc/failures.md, 90). ncs itself, switched at every range edge, puts
0.06 fF on ncr, 0.24 fF on ICAS and 0.46 fF on NG (doc/failures.md, 95). The delayed range lines
rngd and rngbd put 0.43 fF and 0.87 fF on ncs, 0.28 fF and 0.10 fF on NCAS, and under 0.07 fF on
ICAS and NG. The largest coupling of a
rail-level net into a bias net is ENB's, 1.2 fF onto NCAS and 0.8 fF onto ICAS and onto NG, and ENB
lies at VSS while the IP runs.
PG carries 47.9 fF of wiring inside the start-up as now drawn (22.7 fF of it to VDDIO),
besides the 30 fF that top/iref_top.spice allows for its route (W4).

## 4. Sign-off of each block

Each drawn block has a configuration of kind analog, signoff/BLOCK.toml, at the three corners of
signoff/iref.limits.toml, with its own bench (benches/blk_BLOCK.sp) simulated on the extracted
netlist. The table below gives the results of `signoff run signoff/BLOCK.toml` on the extracted
layout, and the time that each run took on this machine. The output mirror's rows are from its run
on 73e5d2e.

| block | DRC | LVS | row | limit | tt_3v3_27c | ss_2v7_m40c | ff_3v6_125c | run time |
|---|---|---|---|---|---|---|---|---|
| iref_ctat_pair | 0 errors | match | r2_match (R2A against R2B, nominal) | within 0.1% | 0.0000% | 0.0000% | 0.0000% | 9 s |
| iref_ctat_pair | | | r2_match_3sigma (30 samples) | at most 0.6% | 0.459% | | | |
| iref_ota | 0 errors | match | ota_gain (open loop, output at 0.8 V) | at least 40 dB | 49.60 dB | 49.83 dB | 47.52 dB | 10 s |
| iref_ptat_core | 0 errors | match | ptat_current (VA = VB under forced equal currents) | 0.5 to 1.3 uA | 0.805 uA | 0.568 uA | 1.182 uA | 16 s, with the fault |
| iref_ptat_core | | | ptat_current_tt | 0.765 to 0.845 uA | 0.805 uA | | | |
| iref_startup | 0 errors | match | su_release_level (VA - V3 where the kick stops) | -18 to 14 mV | 4.67 mV | 3.45 mV | 7.64 mV | 2.5 min on 2 cores, with 20 samples |
| iref_startup | | | su_release_room, su_release_current | at least 18 mV; at most 90% | 44.41 mV; 59.2% | 29.12 mV; 71.0% | 68.74 mV; 40.8% | |
| iref_startup | | | su_rst_release (rail where RST releases on a slow ramp) | at most 2.5 V | 1.903 V | 2.047 V | 1.689 V | |
| iref_startup | | | su_rst_rise_room, su_rst_fall_room (release and assertion above the OTA's drop-out rail) | at least 0 mV | 268 mV; 141 mV | 259 mV; 159 mV | 269 mV; 114 mV | |
| iref_startup | | | su_rst_hysteresis (release less assertion rail); su_rst_edges (RST's crossings above the drop-out rail) | at least 30 mV; at most 2 | 126.8 mV; 2 | 100.7 mV; 2 | 154.8 mV; 2 | |
| iref_startup | | | su_static (supply current beyond MS3 and MST) | at most 0.5 uA | 0.326 uA | 0.301 uA | 0.320 uA | |
| iref_startup | | | su_release_room_mismatch, su_rst_release_mismatch (20 samples) | at least 0 mV; at most 2.5 V | | 10.76 mV; 2.082 V | | |
| iref_startup | | | su_rst_hysteresis_mismatch, su_rst_edges_mismatch (20 samples) | at least 30 mV; at most 2 | | 91.7 mV; 2 | | |
| iref_ctrl_ls | 0 errors | match | ctrl_levels (outputs from their rails) | at most 27 mV | 0.00001 mV | 0.00001 mV | 0.0017 mV | 25 s |
| iref_ctrl_ls | | | ctrl_vdd_on (VDD at which EN_HV rises) | 0.5 to 0.95 V | 0.731 V | 0.791 V | 0.610 V | |
| iref_out_mirror | 0 errors | match | mirror_low_min, mirror_low_max (outputs over IREF, low range) | 0.985 to 1.015 | 1.00010 | 1.00008 | 0.99989 | 44 s on 3 cores |
| iref_out_mirror | | | mirror_high_min, mirror_high_max (high range) | 4.925 to 5.075 | 5.00051 | 5.00040 | 4.99744 | |
| iref_out_mirror | | | mirror_ratio, mirror_spread_low, mirror_spread_high | 4.99 to 5.01; at most 0.5% | 4.99999; 0% | 4.99997; 0% | 4.99796; 0% | |
| iref_out_mirror | | | mirror_start_window, mirror_rise_window, mirror_fall_window | 8 to 40 us each | 26.14; 20.16; 19.37 us | 29.58; 23.79; 22.83 us | 21.20; 15.52; 14.78 us | |

The output mirror's spread rows are zero by construction, because the extraction holds capacitance
only and the four outputs see the same devices; they would catch a unit wired to the wrong output,
and mismatch is judged by the whole circuit's match rows on the extracted mirror. The start-up's bench
emulates the core and the OTA's input stage on the slow ramps, and prints RST's release only where
RST was asserted as the rail passed the OTA's drop-out rail. It also counts RST's crossings of half the rail
while the rail is above the drop-out rail, which is two (one release, one assertion) where RST is
clean. The control's bench also prints the
gaps between its complementary outputs: RNG_HV and RNGB_HV are break-before-make by 0.9 to 1.3 ns,
while EN_HV and ENB_HV overlap by 14 to 23 ns at each EN edge (design review M4).

The same benches print more figures that no row holds. The R2 strings measure 547.2 kOhm (tt),
596.1 kOhm (ss) and 502.6 kOhm (ff). The OTA's systematic offset at its operating point is -0.50 mV
(tt), -0.15 mV (ss) and -1.15 mV (ff). The core's delta-VBE at 1 uA is 55.06 mV (tt), 42.31 mV (ss)
and 74.25 mV (ff). The schematic gives the same PTAT current within 0.2 nA at each corner
(`signoff sim signoff/iref_ptat_core.toml blk_iref_ptat_core --schematic`). The pex check gives
296 fF of wiring capacitance in the CTAT pair, 74 fF in the OTA, 206 fF in the core, 927 fF in the
start-up, 323 fF in the control and 2432 fF in the output mirror.

## 5. The whole circuit on six extracted leaves

signoff/iref.toml names the six layouts, so every whole-circuit bench simulates their extracted
netlists. signoff's extraction writes each npn13G2 without the schematic's selft=0, and with
self-heating on, the drift bench stopped at 12 us with 'timestep too small' at a Q2 unit. The
dummy npn13G2, every terminal on VSS, stopped the power-up transient at ff and -40 C. The core's
and the start-up's netlists are therefore signoff's extraction with selft=0 added to every npn13G2
and the dummy npn13G2 left out, as the LVS check leaves them out (`make extracted`), given to
signoff through each cell's `extracted` key (doc/failures.md, 32 and 33, and design review W1).
The control and the output mirror are simulated from signoff's own extraction. The op bench picks
the devices it checks by their connections to each block's ports (benches/op.tcl), since
extraction renumbers them and may write a source first.

As each new block was drawn, one whole-circuit bench was run at tt_3v3_27c with that block
extracted and against its schematic. The compact output mirror (b73291f) was run on more benches,
and on rangechange at the three corners, because its range edges had moved the outputs most
(doc/failures.md, 94 and 95). The range benches were run again on 73e5d2e, which adds the range
switch drive (doc/failures.md, 97), with rangechange's edges inside the start window 12 us after EN.
The schematic column has every leaf schematic. The table below gives those runs. The figures of every row at the three corners are
those of CI's `signoff run`, gathered in the README.

| block drawn | run | schematic | extracted |
|---|---|---|---|
| iref_out_mirror | `signoff sim signoff/iref.toml main --corner tt_3v3_27c`, main_low_tt and main_high_tt | 2.0061 uA, 10.031 uA | 2.0052 uA, 10.026 uA |
| iref_out_mirror | `signoff sim signoff/iref.toml psr --corner tt_3v3_27c`, psr_low and psr_high | 55.25 dB, 56.72 dB | 48.80 dB, 51.91 dB |
| iref_out_mirror | `signoff sim signoff/iref.toml startup --corner tt_3v3_27c`, settle on the 1 us ramp at 3.3 V, low and high range; worst of 80 mismatch samples at 2.7 V | not run | 8.09 us, 7.88 us; 8.77 us |
| iref_out_mirror | `signoff sim signoff/iref.toml rangechange --corner tt_3v3_27c`, excursion up and down; settle up and down | 0.58%, 0.33%; 4.99 us, 2.45 us | 1.13%, 0.25%; 5.79 us, 2.81 us |
| iref_out_mirror | the same at ss_2v7_m40c | 0.55%, 0.53%; 7.80 us, 2.57 us | 1.17%, 0.45%; 9.11 us, 2.96 us |
| iref_out_mirror | the same at ff_3v6_125c | not run | 0.98%, 0.02%; 3.10 us, 3.09 us |
| iref_out_mirror, 73e5d2e | `signoff sim signoff/iref.toml rangechange --corner tt_3v3_27c`, worst of rcase 0 to 2, excursion up and down; settle up and down | not run | 0.48%, 0.40%; 5.82 us, 2.83 us |
| iref_out_mirror, 73e5d2e | the same at ss_2v7_m40c | not run | 0.50%, 0.43%; 9.16 us, 2.98 us |
| iref_out_mirror, 73e5d2e | the same at ff_3v6_125c | not run | 0.54%, 0.41%; 3.12 us, 3.11 us |
| iref_out_mirror, 73e5d2e | `signoff sim signoff/iref.toml rangepulse --corner tt_3v3_27c`, excursion; settle | not run | 0.48%; 5.66 us |
| iref_out_mirror, 73e5d2e | `signoff sim signoff/iref.toml enpulse --corner tt_3v3_27c`, overshoot; settle | not run | 0.088%; 12.73 us |
| iref_startup | `signoff sim signoff/iref.toml startup --corner tt_3v3_27c`, settle on the 1 us ramp at 3.3 V, low and high range | 6.273 us, 6.014 us | 6.208 us, 5.950 us |
| iref_ctrl_ls | `signoff sim signoff/iref.toml sequence --corner tt_3v3_27c`, output with VDD lost, 1 us and 100 us ramps | 4.406 nA, 0.370 nA | 4.492 nA, 0.372 nA |

The line, stb and psr benches run twice (benches/twopass.tcl): a power-up transient, then the AC
runs or rail steps from its end, judged only when the operating point agrees with the transient
within 1 mV (design review R2), because ngspice's optran stops at an npn13G2 of the extracted core.

## 6. Planted layout fault

tests/faults/q2_track_short.patch starts the Q2 collector tracks of the npn array one row short, so
the three Q2 units of the bottom row of the ring float. Five of the eight units are left, the ratio
falls to 5:1, and the PTAT current falls by about 23% (ln 5 against ln 8), which also moves the
zero-slope point of the bandgap. The [[fault]] entry in signoff/iref_ptat_core.toml rebuilds the
layout with `make layout`, and the lvs check refuses it (5 npn13G2 groups in the layout, 2 in the
schematic, three floating collector nets).

## 7. Build

The make targets of the layout are listed below.

| target | what it does |
|---|---|
| `make layout` | runs each layout/BLOCK.tcl in Magic and writes build/layout/BLOCK.gds |
| `make extracted` | signoff's extraction of the core and of the start-up with selft=0 on every npn13G2 and without the dummy npn13G2, build/extracted/BLOCK.selft0.spice |
| `make antenna` | the kit's antenna deck on each GDS, build/antenna/BLOCK.log; fails on any violation; part of `make check` |
| `make pictures` | doc/layout_BLOCK.png from each GDS (layout/picture.py, KLayout); the PNGs are generated, never edited |
| `make rules` | LU.b and the wide-metal spacing rules measured by the project's own script (meas/rules.tcl) on each GDS; part of `make check` |
| `make check` | builds the layout, the extraction copies and the antenna logs before `signoff run` on every configuration in signoff/ |
