# Design failures

Each failure met while designing, with its cause and its fix. Figures are from ngspice runs of the
schematic view (the `signoff sim` bench named, at the corner named), unless a line says otherwise.
A limit still missed after three recorded attempts is listed here with its attempts numbered and
stays in signoff/pending. No limit of the specification is in that state; one fault of the
start-up's rail monitor is (items 64 to 66). The stretch rows psr_low and psr_high are missed on six
extracted leaves after one attempt (item 63).

## Whole circuit

1. **Line regulation 2.03% at tt (line bench; limit 0.5%).** Cause: the first start-up sensed Q1's
   current with two npn13G2 whose bases sat on VA and whose collectors ran at VDDIO - VSG, about 2 V,
   above the npn's breakdown near 1.6 V. Their avalanche current flowed into VA and moved the core
   with the rail (VA rose 3.5 mV from 2.7 to 3.6 V while v(va) - v(vb) stayed at 0.21 mV). The
   specification has every npn13G2 diode-connected for this reason. Fix: a diode-referred sense
   (design review DR2): four diode-connected npn13G2 at a copy current, compared with VA by a PMOS
   pair. Line then 0.006% (low) and 0.008% (high) at tt.
2. **Drift 2.3% at tt with R2/R1 = 32/4 (drift bench as a DC sweep, whose figures item 23 found
   unsound; limit 3%, plan 1%).** Cause: the ratio came from
   a forced-current core (equal ideal currents, 0.4% bow); in the whole circuit the current still rose
   with temperature by about 0.75% per R2 unit. Fix: R2 = 29 units (R2/R1 = 7.25) and the unit length
   35.5 um to put the current back at 2.0 uA; drift then 0.50% (low) and 0.22% (high) at tt.
3. **Start-up that stayed dead (scratch transient at tt).** Cause: the first start-up had no static
   default on its sense node; with EN already high when the rail ramped, the node coupled high and
   the kick never came. Fix: a weak static device (four 0.3u / 80u in series) that sets the default.
4. **Kick too strong, then too weak (mismatch and sequence benches, tt).** Cause, first: the kick
   device pulled PG hard enough to drive the PMOS copies into the mA range; ngspice stopped with
   'timestep too small' at Q1 and Q3. Cause, second: a gentle kick device driven straight from the
   comparator output only saw the comparator's tail node, about 1.2 V (a five-transistor stage's
   output cannot rise above its tail: the same limit as DR1), and one mismatch sample stayed at
   0.1 uA. Fix: an inverter MI turns the comparator output into a rail-to-rail signal Z, and the kick
   is a 0.3u / 40u device, about 4 uA, the order of the core's own current.
5. **Solver stall at zero npn current (mismatch sample 2 and sequence at 1 us ramps, tt).** Cause: the
   kit's npn13G2 has self-heating on (selft=1); its thermal node stalls ngspice when a diode-connected
   unit carries no current (a known trap of the kit's model: it stalls at zero current or cold). Fix: every npn13G2 instance is
   simulated with selft=0; at 1 uA and 0.7 V the self-heating is 0.7 uW x 11 kK/W, under 0.01 K.
6. **No DC operating point of the whole circuit (drift, line, compliance, stb, psr benches).** Cause:
   with the self-biased loop, two latches and the mirror's switches, Newton, gmin and source stepping
   all fail. Attempt 1: operating-point guesses (.nodeset) and 10 GOhm from every node to ground;
   it held at tt only. Attempt 2: ngspice's transient operating point (optran, 100 us with the
   supplies on): line, stb and psr hold at tt and ff, but at ss_2v7_m40c the transient stops at Q1
   with 'timestep too small' and NaN node voltages, with and without a supply ramp, a 10 or 20 ns
   step, or vntol 10 uV (scratch runs of the stb deck). Attempt 3: drift and compliance no longer
   need a DC solution: each temperature is its own power-up transient, as in the main bench
   (items 21 and 22), and both run at every corner. Fix: stb, psr and line run twice
   (benches/twopass.tcl): the main bench's power-up transient, then the same circuit with .nodeset
   from the transient's last point, whose operating point agrees with the transient within 1 mV at
   VA, VB, PG and the OTA output before the AC runs or DC sweeps are judged. Phase margin at
   ss_2v7_m40c is then 66.4 deg on the schematic
   (`signoff sim signoff/iref.toml stb --corner ss_2v7_m40c`).

## Output mirror (iref_out_mirror)

7. **Supply rejection 20 to 23 dB at 1 MHz (block bench, first cut).** Cause: 2u / 0.5u switches whose
   VDDIO-level gates coupled rail ripple into NG. Fix: minimum switches (0.3u / 0.45u): 38 to 41 dB
   for the block alone.
8. **Overshoot to 3 to 4.4 times final at EN rise (block bench, first cut).** Cause: NG ran ahead of
   NCAS. Fix: CNG, a 35u x 35u cap_cmim on NG; overshoot under 3%, under 0.7 us more settling.
9. **Outputs at about 11 times nominal with RNG = RNGB = 0 (block bench, ss, 125 C).** Cause: the range
   units' gate line floated and junction leakage lifted it to 0.76 V. Fix: MSR4, a pull-down on that
   line when EN is low.

10. **Supply rejection 9.2 dB (low) and 11.5 dB (high) at 1 MHz, tt (psr bench; stretch row 40 dB).**
    Cause: PG ripples against the rail by 21 mV/V at 1 MHz (its 30 fF to ground against MP0's gm),
    so the reference copy MR modulates IREF and NG follows at 7.5 to 10.7 mV/V; every output gate sat
    on NG. Attempt 1: a PGF line filtered from PG (rppd, cmim to VDDIO) for MR and MC. The resistor's
    own capacitance to the substrate and the wire load hold PGF to ground, so with 1.35 pF the line
    rippled at 45 mV/V, worse than PG; with 15 pF the floor fell to 2.7 mV/V, but the 26 to 106 kOhm
    that settles it in time loads PG and cut the loop to 511 kHz, and to 51.6 deg of phase margin at
    26 kOhm (stb, scratch copy at tt; limit 55 deg). PGF stays tied to PG in the top level. Attempt 2:
    one rppd section (265 kOhm, 5.4 pF) from NG to the outputs' gate line NGF: 36.5 dB (low) at tt,
    31.4 dB at ff. Attempt 3 (kept): two rppd sections of about 520 kOhm with 2.4 pF each, the twenty
    bottom gates on NGF, NCAS decoupled: 54.5 dB (low) and 52.6 dB (high) at tt_3v3_27c, 51.7 and 48.8 dB
    at ff_3v6_125c (`signoff sim signoff/iref.toml psr --corner CORNER`), 57.3 and 57.1 dB at
    ss_2v7_m40c (a scratch copy of the
    psr deck whose operating point is a .nodeset from an 80 us transient of the same circuit; it
    matches the transient within 0.1 mV and gives 54.34 dB at tt, as the bench does). rppd rather than
    rhigh, because rhigh's spread over the corners (about 0.6 to 1.45 of typical) would move the
    figure by about 8 dB a section.
11. **Range change collapsed every output (scratch rangechange deck, tt).** With the range units
    switched at their cascode gates, so that their bottom gates never take charge from the gate line,
    the sixteen cascode gates drew about 1.1 pC from NCAS at make: NCAS fell to 0.29 V, the outputs
    to 0.04 uA, and NG overshot to 0.82 V (21.5 uA at the end of the edge). At break, the fast pull-down
    turned the units off at once and their bottom channels took their charge back from NG: 24 mV down,
    1.57 uA on every output. rng_hv and rngb_hv also overlapped, which shorted NCAS to VSS through the
    pass and pull-down switches. Fix: break-before-make range outputs (item 19), 2.7 MOhm of rhigh
    between the switches and the cascode-gate line ncr, so that ncr ramps over several us both ways,
    and a 2.4 pF cmim on NCAS: excursion 0.58% (up) and 0.08% (down), settling 5.3 us (up) and 2.6 us
    (down) at tt
    (`signoff sim signoff/iref.toml rangechange --corner tt_3v3_27c`).
12. **The gate-line filter set the settling (scratch rangechange deck, tt, then startup bench).**
    Cause: the filter's time constant, about 7 us with the bottom gates, left the outputs 2.5% low
    20 us after EN and put 10 us on every start. Attempt 1: bypass switches across both sections,
    on for a fixed time after EN rises: met at the 1 us ramps, but on the 100 us ramp EN_HV rises with
    the rail long before the core starts, the bypass had expired, and settle was 24.4 us at tt
    (`signoff sim signoff/iref.toml startup --corner tt_3v3_27c`). Fix: the timer is held empty while
    NG is below its run level (MRUN, a copy of the reference at 0.36 ratio, against a 0.05 uA
    pull-up), so the bypass lasts until about 20 us after the reference runs; the range ramp
    resistor is shorted during that time. Settle then 0 us on the 100 us ramps and 14.4 us (low),
    14.2 us (high) on the 1 us ramps at tt, against 12.9 and 13.1 us before the filter; 19.7 and
    19.6 us at ss_2v7_m40c against 18.9 and 19.0 us (startup bench, --samples 0). The extra time is
    NG's slew: in bypass the reference's 2 uA charges the filter's capacitors and the twenty gates.
13. **Transient stopped with 'timestep too small' at Q1 as EN rose (scratch rangechange deck, ss).**
    Cause: the first timer logic had no load on its inner nodes, so its edges took sub-ps steps while
    Q1 sat cold at zero current. Fix: the wire-load estimates of every logic node (5 fF) and a slow
    0.3u / 4u driver for the bypass line. A trial without CNG (1.8 pF on NG) stopped the same way at
    the bypass release at ss (startup bench, high range), so CNG stays. A release in a few ns also
    stopped the line bench's transient operating point at Q1 at ss_2v7_m40c, where the first cut
    passed; the bypass line now falls over about 2 us (0.3u / 40u into 1 pF), and the line bench runs
    there again (`signoff sim signoff/iref.toml line --corner ss_2v7_m40c`, 0.0057%).
    The fast edge of the start-up bypass line bpe stopped the drift bench (ff_3v6_125c, at 65 C) and
    the sequence bench (tt_3v3_27c, 100 us ramps) the same way at EN rise; its driver is now
    0.3u / 4u and 0.5u / 4u, and both run.

14. **Sequence bench stopped at Q1 at ff_3v6_125c on the 100 us ramps (`signoff sim
    signoff/iref.toml sequence --corner ff_3v6_125c`), with the first cut's start-up.**
    ngspice stops with 'timestep too small' at Q1 at 662 us, while VDD returns with the core off and
    Q1 at zero current (the fragility of item 21); the first cut ran there. With the first cut's
    range inverters in place of the break-before-make NORs the run completes, and with weaker
    feedback devices in the NORs (2u / 2u) it completes too, but the 1 us ramp at the same corner
    then stops at 94.7 us. Both ramps run at tt_3v3_27c and ss_2v7_m40c, and the 1 us ramp at ff.
    With the new start-up (item 24) and the core as first drawn the run completed (1.60 nA and
    1.47 nA off; `signoff sim signoff/iref.toml sequence --corner ff_3v6_125c --at tramp=100u`, on a
    build of the core from before its VA and VB shields, item 34). On the current core, in CI's
    `signoff run`, it stopped again at 662 us at a Q2 unit. Cause, from a scratch copy that saved
    every node: at 662.45 us VDD (0.626 V) crosses the VDD-present detector's threshold, EN_HV rises
    to 3.59 V within about 50 ns before the core has started, and with 100 ns steps ngspice cannot
    follow Q2 through that edge. Under Sparse, a 10 ns step limit (8.9 minutes a run) and
    breakpoint windows over the ramps and the detector's band (3 to 8 minutes a run) both carried
    the runs through; neither was kept. Fix: KLU with rshunt (item 41); every
    ramp then runs through at the three corners, off at most 6.67 nA (`.ci/run` on a clean clone of
    7430df4, which also ran the sequence bench at ss_2v7_m40c in under 4 minutes, against 15).

## Control (iref_ctrl_ls)

15. **EN_HV pulsed to 1.2 to 1.5 V on a 1 us VDDIO ramp with VDD absent (block bench, ss and ff).**
    Cause: the detector's pull-up stack lagged the rail through its channel capacitance. Fix: 20 fF
    from the detector node to VDDIO and an inverter that switches low on its input.
16. **Shifter flipped after the detector released (block bench, ss).** Cause: a weak shifter (NMOS 2u)
    flipped at 0.86 V, after the detector's 0.81 V; EN_HV then pulsed when VDD rose with EN low from
    a wrong latch state. Fix: NMOS 8u, PMOS 0.3u / 6u: flip at 0.72 V.
17. **Latch held mid-rail (1.2 V) when VDDIO rose with VDD absent (block bench).** Fix: 10 fF preset
    capacitors that wake both latches in the off state.
18. **Detector pull-up 205 nA at ff, -40 C, 3.6 V (block bench; aim 0.2 uA).** Fix: seven 0.3u / 40u
    devices in series instead of six: 176 nA.
19. **rng_hv and rngb_hv high together for about 10 ns at every range edge (review finding R6).**
    Cause: each range output was a plain inverter on one latch node. Fix: cross-coupled NORs,
    RNG_HV = NOR(rb, RNGB_HV) and RNGB_HV = NOR(r, RNG_HV), so each rises only after the other has
    fallen; the mirror's pass switch and pull-down never conduct together.

## Start-up and solver (whole circuit, continued)

20. **Start-up slow to release at -40 C (startup bench, ss_2v7_m40c).** Cause: the weak static
    pull-down of the comparator output Y (four 0.3u / 80u in series), which sets the kick's default,
    was too strong against the comparator at -40 C. Fix: eight 0.3u / 80u in series (about 0.12 uA)
    and the inverter MI at 2u / 1u; settle then 18.9 us (low) and 19.0 us (high) at ss_2v7_m40c on
    the 1 us ramp, against 20 us (`signoff sim signoff/iref.toml startup --corner ss_2v7_m40c`,
    schematic, --samples 0).
21. **Transient stopped with 'timestep too small' at Q1 (sequence bench, 1 us ramps).** Cause: VDDIO
    returning in 1 us with VDD absent and the core off, Q1 near zero bias; the kit's VBIC npn13G2
    rejects every step there. Attempt 1: gmin 10 pS (tt passed, ff did not, and it added 3 nA of
    junction current to the off-state figure). Attempt 2: more Newton iterations per step
    (itl4 = 200) and vntol 10 uV (below reltol x 0.65 V at every analog node): tt and ss passed,
    ff did not; a pull-down on VA while disabled did not help either (scratch runs, not kept).
    Fix: the largest time step of the sequence bench is tramp / 100 (10 ns) on the 1 us ramps and
    100 ns on the 100 us ramps; all three corners complete, both ramps. The sign-off options keep
    itl4 = 200 and vntol = 1e-5.
22. **The compliance bench ran all three of its temperatures at the corner's (compliance bench).**
    Cause: the deck set `temp` as a control-language variable (`set temp = -40`), which does not
    reach the circuit; its three tables differed only through the DC sweeps' history. Fix: the bench
    sets the circuit temperature (`option temp=-40`) and runs each temperature as its own power-up
    transient, stepping out0 from 1.5 V to 0.6 V in 0.15 V steps; VA in each table (0.747 V at -40 C,
    0.659 V at 27 C, 0.524 V at 125 C, tt) shows the temperature taken.
23. **Drift 2.18% at tt, falling with temperature (drift bench as transients; limit 3%, stretch
    1.5%).** Cause: R2/R1 = 29/4 had been chosen on the DC drift sweep, whose points each started
    from the last and did not all hold a started core; with each temperature started afresh the
    current fell by 2.2% from -40 to 125 C. Fix: R2 = 32 units (R2/R1 = 8) and the unit length
    33.4 um to keep 2.0 uA: drift 0.40% (low) and 0.40% (high) at tt, 0.54% at ss_2v7_m40c and
    0.45% at ff_3v6_125c, the bow's two ends level (a 31-unit trial gave 0.81%).
24. **Start-up with mismatch at ss and -40 C: 8 of 40 samples over 20 us (project row
    settle_ss_mismatch, startup bench, 20 samples at ss_2v7_m40c, both ramps; worst 32.0 us, sample 1,
    1 us ramp, low range).** Cause, read from the nominal run's waveforms: the rail's 1 us ramp
    coupled the comparator output Y up to 1.1 V through the gates of its weak pull-down stack (gates
    on VDDIO), and the 0.12 uA pull-down needed about 4 us to bring it back below the inverter's
    threshold before the kick started. The kick then pulled PG beside the driver MD and held the core
    at 89 to 94% of its final current. The OTA saw 6 to 22 mV and its output crept into CC at 0.035
    to 0.064 V/us until MD took over. The OTA was not slewing (1.35 pF x 0.8 V / 1 uA is 1.1 us): the
    kick beside MD held the core short of its operating point, and the comparator released only as
    the loop came into balance. At the crossing ss, -40 C, 3.6 V the nominal settle was 29.9 us.
    Attempt 1: item 20 (eight pull-down devices, MI 2u / 1u): nominal 18.9 us. Attempt 2: OTA tail
    two units (2 uA) and CC 21u x 21u, taken for a slew limit: 12.4 us nominal and 18.0 us for
    sample 1, but phase margin 37 deg at tt (stb bench; limit 55), rejected. Attempt 3: OTA tail two
    units with CC 30u x 30u: 14.9 us nominal and 27.2 us for sample 1, phase margin 57.5 deg at tt;
    rejected for the phase-margin spare. Runs of attempts 2 and 3: scratch copies of the startup
    bench's ss_2v7_m40c decks with the changed netlists.
    Attempt 4 (the fix, OTA and CC unchanged): the kick no longer acts on PG. While the latch says
    "kick on" and EN is high, a weak PMOS MK (0.3u / 14u, about 1.5 uA at 2.7 V) charges MD_G, and a
    diode-connected unit of MD (MRP, switched by MRS) clamps it, so MD itself brings the core up and
    carries about twice the kick's current. A kick held on for good (MSET's gate grounded in a
    scratch copy) parks the core at 1.0 to 2.0 times nominal (ff at 2.7 V to ss at 3.6 V), with the
    OTA pulling against it. V3 comes from
    eight npn at I / 16 (VA - V3 32.6 mV at ss, -40 C, where four at I / 8 gave 18 mV). Y no longer
    carries a static default: it is held low by RST or ENB, and it sets a latch whose output KOFF
    switches the kick at full VDDIO swing until EN falls or a rail monitor (RST) sees VDDIO below
    about 2.2 V (ss, -40 C). Settle then 1.4 to 2.9 us at every corner (1 us ramp; 0 on the 100 us ramp), 1.7 to 2.6 us at
    the crossings,
    and 1.94 to 2.08 us (2.7 V) and 1.63 to 1.76 us (3.6 V) over the 20 samples at ss_2v7_m40c
    (`signoff sim signoff/iref.toml startup --corner ss_2v7_m40c`, schematic, 20 samples; the other
    corners with `--samples 0`). Phase margin 67.6 deg at tt and 69.9 deg at ff (stb bench).
25. **Rail-dip bench stopped with 'timestep too small' at Q1 (raildip bench, 10 ns rail edges).**
    Cause: with a 10 ns step limit the return edges went through in a few large steps, and the
    kit's VBIC npn13G2 rejected every step as Q1 came back from near zero bias (tt and ff at the
    1.5 V dip's return; ss, high range, 80 ns after the 0 V dip's return). Attempt 1: the step limit
    at 2 ns over the whole run, which ran several times longer and was dropped. Fix: each edge is
    drawn in ten 1 ns segments and the first microsecond after each return holds corners of growing
    spacing; every corner is a breakpoint, so ngspice keeps its step small there. All six runs
    (three corners, both ranges) complete.
26. **The settle row with mismatch was judged "not measured" (startup bench, 20 samples at
    ss_2v7_m40c, 100 us ramp).** Cause: with the new start-up every sample has settled before the
    rail reaches 2.7 V, so settle_us is 0 in all 20 and the sign-off command found nothing that
    shows the samples differ. Fix: the startup measurement also prints final_ua, the mean of the
    four final values (1.716 to 1.987 uA over the samples at ss_2v7_m40c).

## Layout

Failures met while drawing the core in Magic (layout/*.tcl) and simulating it. Items 27 to 31 were
found by the drc or lvs check of `signoff run signoff/BLOCK.toml`, and their fixes are in the
scripts; items 32 to 34 were found by whole-circuit benches on the extracted core.

27. **Metal2 area (M2.d) at every rppd head (iref_ctat_pair, drc).** Cause: Magic's rppd generator
    adds a Metal2 pad with a Via1 on each head by default, 0.133 um^2 against the 0.144 um^2 minimum.
    Fix: the unit segment is generated with 'vias 0'; the strings are linked on Metal1 only.
28. **Contact enclosure in the substrate ring (Cnt.c, Cnt.g2; iref_ctat_pair, drc).** Cause: the ring
    was painted as a contact area (psc) exactly as wide as its diffusion, and Magic places the cuts
    at the edge of that area, leaving less than 0.07 um of Activ and 0.09 um of pSD around them.
    Fix: the ring is psd 1.0 um wide with a psc strip 0.4 um wide inside it.
29. **pSD enclosure of the gate (pSD.i, pSD.j; iref_ota, drc).** Cause: with the gate contact dropped
    on one side (topc 0 or botc 0), the generator pulls the guard ring in, so the ring's implant lies
    closer than 0.4 um to the thick-oxide gate. Fix: both gate contacts kept; drains and sources
    leave each device on Metal3 through a Via2 at the middle of their strips.
30. **Contact and Metal1 spacing between guard rings (Cnt.b, M1.b; iref_ota, drc).** Cause: units
    placed at 5.7 um put two rings side by side with their cuts closer than 0.18 um. Fix: a 5.4 um
    pitch, at which neighbouring rings coincide and the row shares one ring.
31. **D1 shorted to OUT (iref_ota, lvs).** Cause: the load row sat on the pair's grid, so the Metal3
    drop of a pair drain (to OUT) and that of a load drain (to D1) had the same x and overlapped
    between the two buses. Fix: the load row is placed half a pitch off the pair, and the core's
    driver row likewise.
32. **Drift stopped at 12 us with 'timestep too small' at a Q2 unit (drift bench, tt_3v3_27c,
    extracted core).** Cause: signoff's extraction writes each npn13G2 without the schematic's
    selft=0, so the kit's self-heating network came back, and its thermal node stalls ngspice as in
    item 5. Fix: `make extracted` copies signoff's extraction with selft=0 on every npn13G2, and
    signoff/iref.toml gives that copy as the core's extracted netlist. Drift then 0.4006% (low) and
    0.3973% (high) at tt, against 0.4006% and 0.3969% on the schematic (`signoff sim
    signoff/iref.toml drift --corner tt_3v3_27c`, with and without `--schematic`).
33. **Power-up transient stopped at 3.5 us at -40 C (drift bench, ff_3v6_125c, extracted core).**
    Cause: the sixteen dummy npn13G2, collector, base, emitter and substrate all on VSS, have inner
    nodes that no bias defines; at ff and -40 C their conductances are so small that ngspice's step
    fell to 6e-20 s. The same transient with the dummies left out of the netlist ran through.
    Fix: the extracted copy drops every npn13G2 whose four terminals are on one net, as the LVS
    check does; the dummies stay drawn.
34. **Power-up transient stopped at 95 us when the rail came back (sequence bench, ff_3v6_125c,
    1 us ramps, extracted core).** Cause: the Metal4 buses of VA and VB ran the whole 77 um of the
    mirror row beside PG and OTA_TAIL, coupling 8.6 fF from PG onto VA, 7.8 fF from OTA_TAIL onto
    VB and 7.9 fF between VA and VB; the rail's 1 us return kicked both nodes and ngspice's step
    fell to 1e-20 s at a Q2 unit. The same run with those coupling capacitors taken out of the
    netlist ran through. Fix: VA and VB run only as far as their drops reach, each between VSS
    shields; the largest coupling from another net onto either is now 0.78 fF (PG onto VA), and the
    run passes every sequence row there.

## Benches on the extracted core

35. **Line, stb and psr unmeasured on the extracted core (line, stb, psr benches, every corner).**
    Cause: ngspice's transient operating point (optran) stops with 'timestep too small' at an
    npn13G2 once the core is extracted, and on the schematic once the OTA pair is written as two
    halves. Fix: the two-pass benches of item 6. Line on the extracted core is then 0.0056% at
    tt_3v3_27c and phase margin 65.4 deg (`signoff sim signoff/iref.toml line stb --corner
    tt_3v3_27c`).
36. **DR1 rows unmeasured on the extracted core (op bench).** Cause: the bench read VDS(sat) by the
    schematic's device names (@n.xdut.xloop.xota.xm2...), and the extraction renumbers devices.
    Fix: benches/op.tcl reads the core's and the OTA's device names from the netlist that signoff
    hands over, every MOS whose drain and source differ, and M2 as the PMOS with its gate on INN;
    dr1_ota_margin 0.560 V and dr1_saturated 136.4 mV at tt_3v3_27c on the extracted core
    (`signoff sim signoff/iref.toml op --corner tt_3v3_27c`).
37. **Line sweep stopped at 3.5 V at ss_2v7_m40c (line and line_held benches, high range, CI's
    `signoff run`).** Cause, read from the log: the high-range DC sweep from 3.6 V steps to 3.55 V
    and stops with 'timestep too small' at a Q2 unit of the extracted core at 3.5 V; the low-range
    sweep and the other corners complete, and the outputs held at 1.5 V complete at ss too. Nothing
    happens in the circuit there (scratch sweeps in 25 to 5 mV steps complete, and the current
    changes by 0.0002% from 3.55 to 3.5 V): the kit's OSDI MOS models get no gmin, so a node held
    only by off channels sees about 1 fS, and the loop has a second DC solution with the core off.
    Under Sparse, 10 mV steps met a singular matrix at RCR, and a scratch 10 mV sweep with rshunt
    fell onto the off solution (the bench's started check refuses such a table); a rail stepped in
    a transient (5 us ramps, 45 us holds) agreed with the DC sweep within 1.1e-5% of the current.
    Attempt with KLU and rshunt (item 41): both ranges swept the whole rail at ss_2v7_m40c in CI's
    run on 7430df4, but in the run on 42f9efe the low-range sweep with the outputs held at 1.5 V
    fell onto the off solution at 3.55 V (VA - V3 = -300 mV, 21 pA an output), and the started
    check gave no figure. Fix: the rail stepped in a transient (benches/line_rail.ctl, 50 mV steps,
    each a 5 us ramp and a 45 us hold, read at the end of its hold), which keeps the core on the
    branch it started on: line 0.0057% in both ranges at ss_2v7_m40c, on the loads and held at
    0.6 V and 1.5 V (`signoff sim signoff/iref.toml line line_held --corner ss_2v7_m40c`).
38. **Back within 1% 26.5 us after a dip to 1.5 V at tt_3v3_27c (raildip bench, project row
    dip15_back, limit 20 us; CI's `signoff run`).** Cause, read from the waveforms of a scratch copy
    of the bench (low range): the reference does not stop in the dip. NG sags from 0.683 V to 0.597
    V, which keeps MRUN on, so idle stays at 13 mV and the bypass timer ed stays charged at 2.27 V.
    The bypass therefore stays open and NGF falls only to 0.651 V through the filter. After the
    return NG is back within 2 mV in 1 us, while NGF climbs back at the filter's pace: every output
    at 1.29 uA 1 us after the return, 1.90 uA after 15 us and 1.98 uA after 25 us. The start-up's
    rail monitor did see the dip (RST at 1.64 V from 1 us into it). At ff_3v6_125c the core runs
    through the dip unchanged (VA 0.520 V) with RST low. At ss_2v7_m40c the dip at 40 us still falls
    inside the start-up's own bypass (ed at 1.52 V, bp high), which hid the fault there (3.2 us). A
    scratch copy with both dips 30 us later, after the bypass has opened, takes 30.2 us at ss.
    Attempt 1 (kept): RST leaves the start-up as a port and drives MTE3, a third pull-down on ed
    beside those of ENB and idle, so a dip that asserts the rail monitor closes the bypass as a
    start does. NGF then follows NG down in the dip and back after it, and the bypass opens again
    about 24 us after the return with no step in the outputs. Back within 1% in 2.71 us (low) and
    2.63 us (high) at tt_3v3_27c, 2.58 and 2.52 us at ss_2v7_m40c and 0 us at ff_3v6_125c; after the
    0 V dip 5.76 and 3.83 us at tt, 7.27 and 5.21 us at ss and 4.72 and 3.24 us at ff; peak 1.005
    times the value before the dip at most (`signoff sim signoff/iref.toml raildip --corner CORNER`,
    with the grid of item 39), and 2.53 us at ss in the scratch copy with the later dips. At
    tt_3v3_27c the main, startup, rangechange, enpulse and psr benches give the figures of the
    design before the change within 0.001 us, 0.001% and 0.001 dB, and the sequence bench meets its
    five rows there. The bench's dips then moved to 70 and 120 us, after the bypass has opened at
    every corner, so the row exercises this path at ss too: 2.50 us (low) and 2.44 us (high) at
    ss_2v7_m40c (`signoff sim signoff/iref.toml raildip --corner ss_2v7_m40c`, KLU of item 41).
39. **Rail-dip runs stopped at ff_3v6_125c (raildip bench, both ranges, CI's `signoff run`).**
    Cause, read from the waveforms of scratch copies that save every node: on each 10 ns return of
    the rail, the inner nodes of the weak long-channel stacks swing far outside the rails. On the
    return from 0 V, the rail monitor's pull-down stack (0.3u / 80u devices, gates on VDDIO) reaches
    19.5 V, its pull-up stack (gates on VSS) -20.1 V, the VDD detector's pull-up stack in
    iref_ctrl_ls (0.3u / 40u) -13.7 V and the mirror's idle pull-up -7.2 V, and on the return from
    1.5 V they reach 12.1 V and -9.2 V. The kit's PSP model is quasi-static, so the channel charge
    of a gate up to 80 um long is drawn at once from an inner node that holds a few fF, which
    overstates such swings on a 10 ns edge. The nodes relax over the next 100 ns, and Newton fails
    there: at 95.118 us in the low range, between the bench's corners at 95.100 and 95.150 us (the
    node named is VDDIO, where every displacement current returns), and at 45.0165 us inside the 1.5
    V return in the high range (named at a Q2 unit). The edge is part of the row, so the bench's
    step was changed rather than the circuit. Attempt 1: both returns drawn in 0.25 ns segments; the
    high range then ran through, and the low range still stopped at 95.118 us. Attempt 2: 1 ns
    segments with corners every 2 ns for 200 ns after each return; the low range ran through, and
    the high range stopped at 45.0165 us. Runs of attempts 1 and 2: scratch copies of the bench's
    ff_3v6_125c decks before item 38's fix. Attempt 3 (kept): both, drawn as four grid sources that
    drive nothing (0.25 ns over each return, 2 ns for the 200 ns after it). A first grid of PULSE
    sources with zero width stopped at 45.0165 us again in both ranges, because ngspice 45 sets only
    the first corner of such a pulse; the grid pulses have a width of one spacing. Both ranges then
    run through at ff_3v6_125c, the run holds about 6% more time points, and the tt_3v3_27c figures
    move by less than 0.01 us (`signoff sim signoff/iref.toml raildip --corner ff_3v6_125c`).
40. **stb unmeasured at the crossing ff, 125 C, 3.6 V with wcs passives (`make crossings`,
    doc/crossings.md).** Cause, read from the log: the start pass of benches/twopass.tcl warns
    'singular matrix: check node xdut.xmir.te_3' (the output mirror's range timer, a node between
    rhigh and cmim), and the runner refuses any log with that warning. The node lies between two
    rhigh segments and touches nothing else; a Newton guess at the all-zero operating point pushed
    it to kilovolts, where the rhigh model's current no longer changes. Under Sparse, starting with
    gmin stepping (`.options noopiter`) removed the warning (70.5 deg at the crossing) and was not
    kept. Fix: rshunt of item 41,
    which gives every such node a path to ground of 1 Tohm; the start pass then runs without the
    warning, and phase margin is met there (doc/crossings.md, `make crossings` on KLU with rshunt).

## Run time of the sign-off

41. **CI took 62 minutes (`.ci/run` on a clean clone, commit d966163; aim 30).** Cause, read from
    ngspice's `rusage all` on a startup run at ss_2v7_m40c: this ngspice defaults to Sparse 1.3, and
    48 s of the run's 66 s went to factoring the extracted core's 2249 equations. Attempt 1: a
    larger time-step limit (200 ns against 50 ns) and a shorter tail: 52 s and 42 s, figures
    unchanged. Attempt 2: `.options klu`: 13 s, settle 7.93 us against 7.98 us; but the compliance
    bench hung at -40 C after KLU called node xdut.xloop.xmir.cr_1 singular (Sparse runs that
    temperature in 93 s), and three of about 200 runs of `signoff run` stopped with 'timestep too
    small' at a Q2 unit (startup at ss_2v7_m40c, 3.6 V, sample 1; sequence at tt_3v3_27c on the
    1 us ramps; raildip at ff_3v6_125c in the high range). Fix: KLU with rshunt = 1 Tohm at every
    node (signoff/iref.toml, benches/twopass.tcl, benches/op.tcl); all four of those runs then
    complete (compliance's first temperature in 27 s, within 0.02% of Sparse's currents; the
    shunts alone move the main bench's outputs by -0.014% in the low range and -0.028% in the
    high range at tt_3v3_27c, scratch copies of its deck with and without rshunt), and
    `.ci/run` on a clean clone of 7430df4 took 16 minutes on a shared machine. The raildip bench
    then dropped its 10 ns step limit for the 50 ns of the other benches, its corners and grid
    kept: 1.1 minutes a run at ff_3v6_125c, figures within 0.09 us of the 10 ns runs (dip0_back 4.71
    against 4.72 us at ff, dip15_back 2.50 against 2.50 us at ss; `signoff sim signoff/iref.toml
    raildip --corner CORNER`). Also
    found: benches/twopass.tcl wrote its .spiceinit with 'set' and 'num_threads=1' on two lines, so
    its runs took ngspice's default of two threads; it now writes one line, with a test.
42. **Two of 300 Monte Carlo samples stopped at a Q2 unit in start-up (`make montecarlo` on KLU with
    rshunt, commit 490f089).** Sample 20270197 of the mismatch bench at tt_3v3_27c stopped with
    'timestep too small' at 12.0 us, and sample 20270037 of the startup bench at ss_2v7_m40c at
    6.05 us, both at the first Q2 unit while the core comes up. Each run completes under Sparse, with
    trtol 3 (about 10% slower) or with abstol 0.1 pA (about 8% slower), and the figures agree within
    0.01% (dev0_pct 1.302149 in both; settle 8.1097 us against 8.1097 us under Sparse; scratch copies
    of the two decks). rshunt 10 pS also carried the start-up, but moved its settle from 8.11 to
    7.86 us, so it was not taken. Fix: abstol = 1e-13 with KLU and rshunt (signoff/iref.toml,
    benches/twopass.tcl, benches/op.tcl). CI's next run (`.ci/run` on a clean clone of 42f9efe)
    then stopped the sequence bench at tt_3v3_27c on the 100 us ramps at 765.0 us, EN's falling
    edge, again at the first Q2 unit, and the run fails the same way under Sparse, with gmin 0.1 pS
    or with abstol 0.01 pA. It completes with trtol 3 or with chgtol below the default 10 fC, which
    lets the step control see the small charges of a core that stops (0.37 nA and 0.079 nA off,
    1 fC; scratch copies of the deck). Fix: chgtol = 1e-15 (1 fC) with the options above; main at
    tt takes about 18% longer, and the two samples above still complete. The datasheet's drift run
    at tt_3v3_27c (`make datasheet`) then stopped at -40 C at 12.0 us, EN's rising edge, once more
    at the first Q2 unit; chgtol 0.1 fC and itl3 50 did not carry it, while trtol 3, gmin 10 pS and
    trapezoidal integration did. gmin 10 pS alone (without abstol and chgtol) failed the sequence
    and mismatch decks again. Fix: trtol = 3 with the options above, under which all four decks
    that had stopped (drift at -40 C, sequence on the 100 us ramps, mismatch sample 20270197,
    start-up sample 20270037) complete (scratch copies of each). Each of these stops came at an
    edge that starts or stops the core, and each option only moved them, so the record is kept.

## Model bench

43. **The core's block run refused for 'singular matrix: check node q.xsu.xq3h.qnpn13g2#collector'
    (benches/model.tcl at tt_3v3_27c, first cut, on the header and netlist of a signoff run).**
    Cause, read from the log: the warning came at the initial transient solution of the third
    temperature, with the rail at 0 V and IREF and ICAS held at the mirror's input voltages
    (0.68 V and 1.00 V) by fixed sources, so the reference copies' drains sat above a dead rail.
    Attempt 1 (kept): the two load sources scaled with the rail below 3.3 V; the warning stayed.
    Fix: each power-up transient starts with uic from all nodes at 0 V, the state of a dead rail,
    so the operating point that found the node singular is not solved. The core current at 27 C
    is 2.00682 uA before and after, and the run takes 12 s for five temperatures.
44. **No rail-monitor threshold at ff_3v6_125c (`signoff sim signoff/iref.toml model --corner
    ff_3v6_125c`: 'first_rise: never rises through 0').** Cause: the start-up run let the rail fall
    only to 1.0 V, and at 125 C the core still ran at 1.2 V while RST had risen to 66 mV at 1.04 V.
    Fix: the rail falls to 0 V over 30 us; the monitor asserts at 0.88 V at ff, 1.68 V at tt.

## Leaf layouts: start-up, control and output mirror

Each block was judged by its own configuration (`signoff run signoff/BLOCK.toml`: DRC and LVS of
its layout and its rows on its extraction), by the kit's antenna deck (`make antenna`) and by the
project's rule measurement (`make rules`).

45. **Contact bars on shared guard rings (iref_ctrl_ls, DRC: CntB.a1, CntB.b, CntB.b2, CntB.h1).**
   Cause: units of unlike width were made to share a ring, and each generator cell centres its ring
   contacts on its own height, so the shared side held two offset contact rows that merged. Fix:
   only like units share a ring; unlike neighbours stand 0.45 um apart, where wells and thick oxide
   still merge, with their rings joined on Metal1.
46. **Small metal pieces (all three blocks, DRC: M1.d to M4.d, up to 81 places a rule).** Cause: a
   0.3 um wide unit has one contact a terminal with 0.063 um^2 of Metal1, and unused gate stubs,
   single Via2 pads and some via stacks carried less than the minimum area. Fix: terminal metal grown
   along the channel clear of the gate, stubs and pads grown outward, a 0.5 um tab on every via
   stack, no track shorter than 0.6 um.
47. **Gate contact near the strips of narrow devices (iref_out_mirror, DRC: M1.b).** Cause: Magic's
   MOS generator leaves the gate contact's Metal1 0.168 um diagonally from the source and drain
   strips of a 0.3 um device. Fix: the generator's gate_to_polycont set to 0.28 um.
48. **Drops from two rows in one column (iref_ctrl_ls and iref_out_mirror, DRC: M2.b, M3.b, V2.b,
   M2.a).** Cause: a drop from the PMOS row and one from the NMOS row fell at the same x, and two gate
   drops of a pair each had a Via2 0.35 to 0.5 um apart. Fix: the upper row comes down on Metal2 to
   Via2 and Via3 stacks placed clear of the lower drops (the mirror's script picks the PMOS row's
   start where every stack fits, the control's packs its tracks so that no two runs of different
   nets come closer than the rule), and one Via2 serves a pair's two gate drops.
49. **TopVia1 enclosure at the MIM top plates (all three blocks, DRC: TV1.d).** Cause: a 2 um
   TopMetal1 tab enclosed its TopVia1 by 0.19 to 0.2 um (rule 0.42 um). Fix: a 2.6 um tab, or a
   smaller via.
50. **Well and implant spacing (DRC: NW.e1 in iref_out_mirror, pSD.b in iref_startup).** Cause: the
   mirror's PMOS row well enclosed the thick-oxide n+ ring by 0.4 um, and the kit's npn13G2 cell
   carries pSD 3.78 um above its centre, 0.15 um from the start-up's substrate ring. Fix: the well
   1.0 um beyond the ring, the ring's inner edge raised to 4.4 um.
51. **Shorts and opens at LVS (iref_startup and iref_out_mirror).** VDDIO shorted to VSS, because the
   MW stack's ring tie landed on MW1's gate pad, which is on VDDIO; VA and EN unmatched, because
   their labels overhung 0.4 um trunk stubs; the mirror's upper MIM sheet floating, because its via
   stack sat outside the sheet; NG split in two after a reroute. Fix: the tie beyond the gate pads,
   trunks at least 1.2 um long with the label inside, the stack on the rppd ring under the sheet, one
   Metal3 column from NG's pin to its track.
52. **rhigh read back as rppd, and a folded rhigh as one shorted device (iref_out_mirror, LVS).**
   Cause: Magic writes rhigh without nSD, which the kit's rhigh cell carries, and it extracted the
   generator's snake form as one device with both ends on one net. Fix: layout/finish_gds.tcl adds
   nSD over every rhigh body, and the strings are 50 um segments linked on Metal1, which the LVS check
   merges as series resistors.
53. **Wide-metal spacing at a 0.62 um bus pitch (iref_startup, `make rules`).** The kit's DRC was
   clean, but 0.4 um lines at that pitch break the wide-metal rule that the project measures. Fix:
   buses and trunks 0.38 um wide at a 0.6 um pitch.
54. **VDDIO and the filter lines onto NGF (iref_out_mirror, pex of signoff's extraction; W2 allows
   0.2 fF from VDDIO).** First cut: 2.41 fF from VDDIO, 21.9 fF from NG and 17.7 fF from ngm onto
   NGF. Cause: the NG and NGF lines ran side by side for 160 um, the two rppd strings' runs lay
   adjacent for 125 um, and the NGF run passed over the PMOS row's rings. Fix: NG, VSS and NGF in
   that order with VSS lines between the filter nets, the rppd strings moved to the left. Then
   0.059 fF from VDDIO, 1.25 fF from NG and 0.34 fF from ngm, and 0 fF from VDDIO into each output.
55. **Whole-circuit main stalled at the range edge with the drawn mirror (`signoff sim
   signoff/iref.toml main --corner tt_3v3_27c`, killed at 30 minutes).** Cause, read from copies of
   the deck: steps of 0.05 to 0.2 ps at bp at 50.62 us, with 7 fF from bp onto bpb, whose tracks were
   adjacent; with those couplings tied to VSS in a copy it ran through. Fix: bp's track moved between
   RST and VDDIO, away from bpb and bpeb.
56. **Whole-circuit main stalled at the timer nodes (the same run, after the fix above).** It then
   stopped at 16.5 us with ed ramping, and, with every coupling capacitor of the mirror tied to VSS in
   a copy, with 'timestep too small' at 90.05 us at the inner node of ed's antenna diode. Cause: the
   kit's dantenna model (0.7 us of transit time behind 0.36 MOhm); the copy without the two diodes ran
   in 37 s, and one with ed's diode alone removed still stalled at rd's, at 50.58 us. Fix: both
   antenna diodes are the kit's dpantenna, p+ in a well on VDDIO, reverse-biased while rd and ed lie
   between the rails (a copy ran in 23 s). The kit's antenna deck finds no violation, and main at
   tt_3v3_27c on six extracted leaves takes 35 s: 2.0005 uA and 10.030 uA, against 2.0057 uA and
   10.032 uA with the schematic mirror.
57. **settle_ss_3v6 42.6 us and settle_ss_mismatch 53.0 us (limit 20 us; CI's `signoff run` on
   c07b0f6, six extracted leaves, ss_2v7_m40c at 3.6 V, low range, 1 us ramp).** The filter bypass's
   release, 48 us after power-up, put a step of +0.84% and then -0.61% on every output, against
   0.5% on the schematic, and the 1% band was left at 48.4 us; 19 of 80 mismatch samples failed.
   Cause, found by tying groups of the mirror's coupling capacitors to VSS in copies of the deck:
   the bypass logic's lines (bp, bpe, bpb, bpeb) alone account for it (+0.12% and -0.14% without
   their coupling), the largest being 2.0 fF from bpe onto ngm, whose tracks ran 140 um in parallel
   with nothing between them. Fix: the bypass logic's tracks moved to the top of the track band,
   beside RST and VDDIO, which takes bpe onto ngm to 0 and the four lines' coupling into the filter,
   bias and output nets from 7.6 fF to 5.6 fF. The same deck then gives +0.70% and -0.17% and a
   settle of 7.59 us. VDDIO onto NGF rises from 0.059 fF to 0.153 fF, inside W2's 0.2 fF.
58. **Magic's extraction ran for about 16 minutes inside signoff's lvs check (iref_out_mirror, first
   cut with shorts).** It was stopped. After the DRC fixes it takes 2 s; the cause was not found.
59. **'timestep too small' at vok (blk_iref_ctrl_ls at tt_3v3_27c, first cut).** Cause: VDD falling
   through the detector's threshold under ngspice's default options. Fix: the block configuration
   carries the whole circuit's solver options.
60. **No release found at ss (blk_iref_startup, first cut).** Cause: the DC sweep's first operating
   point left the kick latch off, so it never released on the sweep. Fix: a slow current ramp after
   an ENB reset, started from all nodes at 0 V (uic), the state of a dead rail, since no operating
   point of the monitor at a 0 V rail converges.
61. **The rule measurement took 11.7 minutes on the six blocks (`make rules`, 678 s on
   iref_out_mirror).** Cause: meas/rules.tcl measured every sample point of every N+ area against
   every substrate tie (239,000 points and 1,656 ties in the mirror) and every wide line against
   every other. Fix: rectangles sorted into 5 um buckets, each search widened only until it is
   decided; the six blocks take 4.4 s with the same figures to the last digit, and tests cover a
   neighbour in the next bucket.

62. **line, stb, psr, op and model gave no figure at ss_2v7_m40c (CI's `signoff run` on c07b0f6, six
    extracted leaves).** Each of their power-up decks logged 'singular matrix' at a PSP device's
    inner node (the core's x8, then the mirror's x42) in the operating point at a 0 V rail, which
    those benches take as an error; dynamic gmin stepping failed and true gmin stepping completed.
    With any one of the three new blocks as schematic the warning went away. Fix: those power-up
    transients start from all nodes at 0 V (uic), the state of a dead rail, as the model's block
    runs already did (item 43). op, stb and model then complete at ss_2v7_m40c with every row met
    (`signoff sim signoff/iref.toml op, stb, model --corner ss_2v7_m40c`).

63. **psr_low 35.7 dB and psr_high 36.8 dB at tt_3v3_27c (stretch rows, at least 40 dB; CI's
    `signoff run` on fab249d, six extracted leaves; 37.1/38.1 dB at ss, 35.8/37.3 dB at ff).** With
    the output mirror schematic the same bench gives 47.0/45.4 dB, with the start-up or the control
    schematic it stays at 36 dB. Cause, found by tying groups of the mirror's coupling capacitors to
    VSS in copies of the psr run (benches/twopass.tcl on the run's netlist), which gives 50.3/46.7 dB
    with all of them tied, 36.4/38.4 dB with VDDIO's own alone, and 41.7/44.2 dB with those between
    the filter nets (NG, NGF, ngm) and
    the lines that sit at the rail when high (EN, RNG, RNGB, bp, bpb, bpe, bpeb, rdb, rdt). Those are
    0.1 to 0.6 fF each, from drops and string-end columns that cross the track band,
    and a line at the rail carries the rail's ripple as VDDIO does, while W2's budget counted VDDIO
    alone. Attempt 1: bp's track moved from beside VDDIO to between EN and ENB, taking VDDIO onto bp
    from 13.6 fF to below 0.2 fF: 35.73/36.83 dB, no change, not kept. The rows stay open
    (signoff/pending, psr_six_leaves); the next attempt is to cross the track band with the filter
    nets on Metal2 under a Metal3 VSS cover, with every rail-level line counted in W2's budget.

## Start-up's rail monitor

64. **RST never asserts at ff_3v6_125c on a slow rising rail (blk_iref_startup, `signoff sim
    signoff/iref_startup.toml blk_iref_startup --corner ff_3v6_125c`, extracted start-up).** RST's
    highest level once the rail is above 0.5 V is 3.0% of the rail, against 96.9% at tt, so the
    release figure there reads 0 V. The schematic does the same. Cause, read from the waveforms of
    a scratch deck with the block alone: at 125 C and ff the diode pair MP1, MP2 conducts from a
    0.7 V rail, P sits at 0.27 V, and MRN (1u/1u) leaks more at that gate voltage than the MU stack
    (0.3u/320u in four units) can source. On a falling rail it still asserts, at 0.88 V (item 44).
    Attempt 1 (as drawn, MRN 1u/1u): rail at release 1.80 V (tt), 2.27 V (ss), none at ff (schematic,
    scratch deck on a 500 us ramp).
65. **Attempt 2, MRN 0.3u/6u (schematic, the same scratch deck).** RST reaches 0.71 V on a 1.0 V
    rail at ff, so it asserts, and releases between 1.01 and 1.15 V. The release moves to between
    1.98 and 2.11 V at tt and between 2.38 and 2.48 V at ss (samples every 0.11 to 0.14 V of rail),
    at the block row's 2.5 V and 0.2 V below the lowest rail, and RST's low level at 2.7 V and ss
    rises to 30 mV. Not kept.
66. **Attempt 3, MRN 0.3u/10u (schematic, the same scratch deck).** RST asserts at ff between 0.86
    and 1.15 V; the release at ss moves to between 2.48 and 2.59 V, over the block row's 2.5 V. Not
    kept. A longer or narrower MRN buys the assertion at ff only with the release at ss, because one
    device sets both, so the monitor stays as drawn and the item stays open (signoff/pending,
    startup_reset_ff_hot). The latch and the timers are reset by ENB there, and the whole
    circuit's startup, sequence and raildip rows are met at ff.

## Start-up re-armed from the core

67. **A headroom stack against a rail-fed reference asserted RST far below the OTA's drop-out
    (scratch copy of blk_iref_startup with the start-up as a hand-written subcircuit, schematic,
    ngspice on build/scratch/blk_tt.sp).** The stack was a 0.3u/80u PMOS diode over an npn13G2
    diode, limited by NMOS sinks mirrored from the MU stack, and a copy of twice the stack's
    current against one sink. At tt RST released at 1.83 V on the rising rail and asserted only at
    1.09 V on the falling rail, and at ff_3v6_125c it never asserted on the falling rail. Cause: the
    long PMOS is in strong inversion, so the stack's current and the MU stack's both grow with the
    square of the rail, and their ratio moves by a third over 0.7 V of rail. Not kept.
68. **Weak-inversion stacks spread too far over the corners (DC sweeps of the rail in scratch decks,
    schematic).** A wide PMOS diode, an npn13G2 and an NMOS diode reach a quarter of the MU stack's
    current at 1.54 V (tt) and 2.04 V (ss, -40 C), and below 0.8 V at ff, 125 C, where every junction
    at a few nA is near 0.3 V. Two PMOS diodes and an NMOS diode do the same. The OTA's drop-out
    rail, at microamps, spreads from 1.79 V (ss) to 1.42 V (ff). Next attempt: a replica of the OTA's
    input stage running on a copy of the core's own current, item 69.
69. **The replica on a core copy released below the drop-out rail at tt and ff with MP3 at
    0.5u/4u (scratch block bench, schematic, three corners).** MT2 (an eighth of MT) feeds MP3 with
    its gate on VA, and HB rises once the replica carries less than MT3 (0.73 of MT2). The OTA's
    input stage, emulated on the same rail, reaches 95% of its tail current at 1.636 V (tt), 1.788 V
    (ss) and 1.421 V (ff); RST asserted on the falling rail at 1.615 V (tt) and 1.341 V (ff), and
    released at 1.407 V (ff). Fix: MP3 longer, so that the replica drops out first: with 0.5u/13u
    RST releases at 1.87, 2.03 and 1.64 V and asserts 160 to 200 mV above the drop-out rail.
70. **'timestep too small' at the emulated core's PG (scratch block bench at tt, schematic).** A
    hysteresis branch, a 0.3u/24u copy of PG switched onto HB by the NOR's output, snapped HB as RST
    turned, and the run stopped on the falling rail at 784 us; ngspice's default options stopped it
    at 288 us without the branch. With the whole circuit's solver options and a 0.3u/48u branch it
    ran, with 40 to 50 mV of hysteresis. The branch was left out, since it needs a 48 um device that
    the PMOS row has no room for, and on the extracted layout RST still asserts 98 to 122 mV below
    where it releases (item 72). The block configuration now carries the whole circuit's solver
    options.
71. **M2.b at the replica's narrow units, and HB shorted to VDDIO (`signoff run
    signoff/iref_startup.toml --only drc,lvs`, first cut of the layout).** HB met VDDIO because
    the Metal2 that ties MT2's source to the shared ring bar, drawn for 0.5 um units, reached MT3's
    drain pad; MT2 was flipped. DRC then found 13 M2.b places at the 0.5 um units, and 24 when they
    were drawn at 0.6 um. Fix: MT2, MT3 and MP3 at w = 1 um with the same W/L (1u/8u, 1u/11u and
    1u/26u), drawn as the other 1 um units. The block grows to 9566 um^2 (from 6392 um^2).
72. **Items 64 to 66 are mended (`signoff run signoff/iref_startup.toml`, extracted start-up, three
    corners and 20 samples at ss_2v7_m40c).** RST now follows the core's headroom and asserts on
    both ramps at every corner. It releases at 1.885 V (tt), 2.042 V (ss) and 1.653 V (ff), 2.089 V at
    worst over the samples, 250, 255 and 233 mV above the emulated OTA's drop-out rail, and asserts
    on the falling rail 135, 156 and 111 mV above it. The start-up draws 0.33 uA at most beyond its
    two sense copies. startup_reset_ff_hot leaves signoff/pending.
73. **su_release_room_mismatch fell from 18.49 mV to 10.13 mV (the same run, sample 4 of 20 at
    ss_2v7_m40c, limit at least 0 mV).** The nominal rows barely moved: release level 5.65, 3.99 and
    8.47 mV, release room 43.4, 28.6 and 67.9 mV, release current 59.2, 71.0 and 40.8% (tt, ss, ff),
    against 5.00, 3.52, 6.69 mV, 44.1, 29.1, 69.7 mV and 59.2, 70.9, 40.6% before. The comparator,
    its loads and the sense diodes are drawn as before. The likely cause is that the fourteen new
    devices change the order of the mismatch draws, so the 20 samples are another draw, but this
    was not checked. The next step is to rerun both versions with the same `--seed` and more
    samples and compare the spread of the room, not its worst sample.

Whole-circuit checks of the re-armed start-up were made in scratch decks modelled on
benches/raildip.sp, with signoff's extracted netlists of the other five leaves and the start-up's
schematic at its first sizing (MT2, MT3 and MP3 at w = 0.5 um, with the W/L drawn later, and a
0.3u/48u hysteresis branch that the drawn circuit leaves out). The table below gives the mean output
current at the end of each recovery, low range.

| event | tt_3v3_27c | ss_2v7_m40c | ff_3v6_125c |
|---|---|---|---|
| before any event | 2.0062 uA | 1.8243 uA | 2.2096 uA |
| VDDIO to 0 V in 10 ns, 1 ms at 0 V, back in 300 ns | 2.0058 uA | 1.8245 uA | 2.2093 uA |
| slow dips to 0.6, 0.8, 1.0, 1.2 and 1.5 V (100 us down, 50 us held, 500 us up) | 2.0057 uA each | 1.8242 uA each | 2.2093 uA each |

The same 1 ms drop with the start-up as it was left every output at 4.7e-5 uA at tt, as review item
N3 found, while a fall of 300 ns in the same deck did not reproduce it (the difference was not
traced). In the slow dips at ff RST stayed low while the rail was held at 0.6 to 1.2 V, which was not
traced either; the outputs still came back.

74. **dip15_back missed at tt and ss after the re-arm (`signoff sim signoff/iref.toml raildip --corner
    C`, six extracted leaves).** Every output came back within 1% only 27.8 us (low range) and
    25.7 us (high range) after a 5 us dip to 1.5 V at tt, and 32.8 and 30.5 us at ss, against 20 us;
    ff met it with 1.84 us. Cause, probed in a scratch copy of the tt run: in the dip the core keeps
    running at reduced current (VA falls from 0.66 V to 0.37 V, PG sits at 0.71 V), so the replica,
    whose input follows VA, keeps its headroom, HB stays low, and STV stays low because the core is
    not starved. RST never asserts, the mirror's filter bypass is not restarted, and NGF creeps back
    through the filter after the return. The two-PMOS monitor had asserted RST in this dip.
75. **Attempt 1, MP3's gate moved from VA to V3 (scratch copy of the same run, start-up schematic,
    tt, low range).** V3 keeps its level while the core runs at reduced current, so RST asserted
    0.27 us into the dip. It released again at 72.8 us with the rail still at 1.5 V, asserted once
    more at the return and released 0.6 us later. On the block bench the release and the assertion
    rails were 1.782 V and 1.763 V, 19 mV apart. The same change on the extracted start-up had shown
    RST chattering for about 0.4 us after the return, and the kick pushing every output to 1.77 times
    its value. Next attempt: hysteresis on HB.
76. **Attempt 2, hysteresis on HB (scratch block bench, start-up schematic, three corners).** A
    1u/48u copy of PG switched onto HB while RST is high gave 107 mV of hysteresis at tt, but it moves
    the release to 0.89 of MT2's current, close enough to MT2 itself that the MN3, MN3B mismatch
    could leave RST asserted at a full rail, and the PMOS row has no room for it. Hysteresis on the
    other side, MN3D beside MN3B while RST is low, lowers the assertion instead: at 1u/4u the fall room
    at tt was -57 mV, at 1u/12u 32 mV, and at 0.3u/8u it was 83 mV at tt but 18 mV at ff. Fix: MN3D at
    0.3u/8u with MP3 lengthened to 1u/36u, so that the replica drops out at a higher rail. The fall
    room at ff rose to 100 mV and the hysteresis was 53 mV (ss) to 94 mV (ff).
77. **RST toggled in the held 1.5 V dip at ff (scratch copy of the raildip run, start-up schematic,
    MP3 1u/36u).** It asserted and released three times, with a period of 1.75 us. Cause: there the
    rail is just above the OTA's drop-out rail (1.42 V), and the kick's clamp lowers the core's
    current, which gives the replica back its headroom. With MP3 at 1u/46u RST asserted once and
    released once in the dip, but the block bench at ss stopped with 'timestep too small' at Q3A at
    396 us, on the rising ramp at the release. The same MP3 without MN3D ran, so the likely cause is
    the replica's snap reaching V3 through MP3's 46 um^2 gate, but this was not checked further. Fix:
    MP3 at 0.3u/14u, about the same W/L with a fourteenth of the gate area. It ran at all three
    corners, RST asserts once in the ff dip and the edge at the return is clean.
78. **RST chattered after the return on the extracted start-up (`signoff sim signoff/iref.toml
    raildip --corner tt_3v3_27c`, with probes in a scratch copy).** The rows were met (2.15 us back,
    peak 1.71 in the high range), but RST changed state four times in 0.23 us after the return while
    HB sat between 1.2 and 1.4 V. Cause: D3 ran beside HB in two channels and in the left trunks
    (42 fF) and beside RST (11 fF), so each edge of RST or HB moved MN3B's gate. With those two
    capacitors removed from the netlist RST was clean. Fix: D3 placed between quiet nets in every
    channel (between VSS and VDDIO, beside V3, and beside T2 and VDDIO) and its trunk between VSS
    and V3. D3 now holds 1.8 fF to HB and none to RST.
79. **RST chattered on the falling ramp of the block bench (`signoff sim signoff/iref_startup.toml
    blk_iref_startup --corner tt_3v3_27c`, extracted, new row su_rst_edges).** RST crossed half the
    rail four times at 1.778 V. Cause: as RST rose it pulled Y low through MYR, and Y's trunk beside
    HB's (6.2 fF) kicked HB back under the OR gate's threshold. Fix: HB's trunk between PG and VSS
    (2.2 fF to Y). Two edges at every corner and in all 20 samples at ss.
80. **Whole-circuit figures with the mended start-up (`signoff sim signoff/iref.toml BENCH --corner
    C`, six extracted leaves, nominal runs).** The table below gives the rail-dip rows, worst of the
    two ranges.

    | row | limit | tt_3v3_27c | ss_2v7_m40c | ff_3v6_125c |
    |---|---|---|---|---|
    | dip15_back | at most 20 us | 2.157 us | 2.974 us | 2.301 us |
    | dip0_back | at most 20 us | 5.811 us | 7.306 us | 4.758 us |
    | dip15_peak | at most 2 | 1.294 | 1.491 | 1.166 |

    In the low range, probed in scratch copies of those runs, RST asserts 0.89 us (tt), 1.03 us (ss)
    and 0.84 us (ff) into the 1.5 V dip, and at the return from 0 V, and falls once each time. At ff
    it falls while the rail is still held at 1.5 V, above the OTA's drop-out rail there. startup
    (settle 6.30, 8.00 and 5.39 us at worst), railloss (5.05, 5.70 and 4.82 us), and at tt brownout,
    sequence, loopopen and main meet their rows. At ss, settle_ss_mismatch is met over its 80 runs
    (8.28 us at worst) and dr2_release_margin_mismatch over its 10 samples (2.61 at worst).
    bypass_release_step is missed at every corner (0.64% at tt, 0.66% at ss, 0.60% at ff, limit
    0.5%), but the start-up as it was gives the same 0.642% in a scratch copy of the tt run (low
    range, 1 us ramp), so the step is the mirror's release and not this change. The enpulse bench
    with a 20 ns EN pulse now comes back, within 10.9 us (tt) and 13.4 us (ss), but overshoots by
    20.7% and 30.2% in the high range, against en_pulse_overshoot's 10%, and that overshoot belongs
    to the output mirror.
## Benches of range, EN and rail events

81. **The new benches reproduce N1, N2 and N3 on main as the six leaves were first drawn
    (`signoff sim signoff/iref.toml rangechange rangepulse enpulse railloss brownout` at the three
    corners, six extracted leaves, commit 0b166fe).** A RANGE edge 8 us after EN, inside the
    start-up's filter bypass, leaves the outputs' span by 43.2%, 48.9% and 31.9% going up and by
    16.5%, 17.9% and 15.6% going down (tt, ss, ff; range_up_excursion and range_down_excursion
    allow 10%). RANGE pulses of 1, 3 and 10 us leave it by 12.9%, 12.5% and 14.8% and settle in
    22.2, 27.1 and 20.1 us (range_pulse_excursion at most 10%, range_pulse_settle at most 20 us).
    An EN low pulse of 50 ns overshoots the high range by 19.6% (tt) and 28.8% (ss), and one of
    20 ns by 10.1% at ff (en_pulse_overshoot at most 10%). The rail lost for 1 ms after a 10 ns
    fall leaves every output below 0.1 nA at tt (railloss_back prints no figure), while a 300 ns
    fall recovers in 5.1 us; at ss and ff both recover in 5.9 and 4.9 us. Slow sags to 0.6 to
    1.2 V recover before the rail passes 2.7 V again at every corner.
82. **An EN low pulse of 20 ns left the IP off at tt and ss (the same runs, tpulse=20n).** Every
    output stayed below 0.2 nA after EN returned, in both ranges, so en_pulse_settle had no
    figure. The cause was not traced with probes. The kick latch, which only RST or ENB re-armed,
    is the likely one, because with the start-up re-armed from the core (items 67 to 73) the
    outputs are back in 12.3 us at tt (`signoff sim signoff/iref.toml enpulse --corner tt_3v3_27c`
    on 05d3e86).

## Output mirror bypass windows

83. **Settle 19.8 us at tt_3v3_27c (startup bench, low range, 1 us ramp; 20.8 us at 3.6 V), first
    cut of the level-held timers (`signoff sim signoff/iref.toml main startup --corner tt_3v3_27c
    --schematic --samples 0`, every block schematic).** Every output jumped 2.7% above its value for
    about 0.5 ns as the start window closed, 20 us after the reference started. Cause: the gate of
    MSR4 was driven by a 0.3u/4u NMOS into nothing but that gate, so it fell in about 1 ns, and the
    edge reached the outputs through ncr and the range cascodes' overlap capacitance. Fix: that gate
    falls over about 0.5 us (0.3u/40u into CSO, 10 x 10 um): settle 7.89 us, release step 0.045%.
84. **A RANGE 1 to 0 edge 5 us after EN dipped every output 29% below its new value (scratch deck
    modelled on benches/rangechange.sp, tt_3v3_27c, every block schematic).** ncr fell in under
    0.5 us rather than along RCR. Cause: with the slow release of item 83, MSR4 stayed on for about
    0.3 us after MSR2 had pulled ncs to VSS, and ncr emptied through it. Fix: RCR's short is two
    switches in series, MSR5 on range_idle, which opens within a few ns of any range edge, and MSR4
    on start_open, which releases slowly at the end of the start window: dip 1.95%, back within 1%
    3.19 us after the edge.
85. **range_down_settle 20.42 us at ss_2v7_m40c (limit 20; `signoff sim signoff/iref.toml main startup
    rangechange enpulse raildip psr ratio quiescent --corner ss_2v7_m40c --schematic --samples 0`).**
    Every output dipped 1.6% for about 50 ns, 20.4 us after the edge, as the range window closed.
    Cause: MSR5 sat next to ncr, and its fast turn-on put charge on the range cascode gates, although
    MSR4 was off. Fix: MSR5 on the ncs side of the pair, where MSR1 or MSR2 holds the node, and MSR4
    on the ncr side: 2.57 us, and the down excursion from 1.65% to 0.53%.
86. **dip15_back 10.9 us at ff_3v6_125c (raildip, low range, same command at that corner), where the
    drawn design gave 0 us.** The start window opened inside the dip to 1.5 V, with RST low. Cause:
    the 10 ns fall of the rail dumped the channel charge of the idle pull-up (MIU1, MIU2, 0.3u/40u)
    onto idle, 0.85 V for about 30 ns, which the hold logic took for a stopped reference. The start
    plate was recharged to the dipped rail only, so the window closed again as the rail returned,
    and NGF kept the level that NG had at the return: 2.4% high, then back at the filter's pace.
    Fix: CID, 8 x 8 um of MIM from idle to VSS: the bypass stays off in that dip, dip15_back 0 us at
    ff and 2.93 us at ss, and the 100 us ramps still settle at once (startup and raildip at both
    corners, same command).
87. **A RANGE 1 to 0 edge 5 us after EN dipped every output 28.9% below its new value again (the
    scratch deck of item 84, tt_3v3_27c, every block schematic), after item 86.** No range window
    opened. Cause: the range plates were emptied while the start plate was held, to keep a range
    level that rises with the rail from opening a range window. With CID, idle falls about 2 us
    later as the reference starts, so the hold still held 5 us after EN, the edge opened no window,
    and MSR4 and MSR5 switched ncr with ncs in tens of ns. Fix: the range plates are held by their
    range level alone (MXR, MXF, MWR2, MWF2 and the hold inverter removed). Both plates start empty
    with a dead rail, so a range level that rises with the rail still opens no window, and an edge
    at any time opens a full one: dip 1.97%, back within 1% 3.22 us after the edge, and every bench
    of item 85 at tt_3v3_27c within 0.002 us, 0.001% and 0.001 dB of the figures before.

## Compact output mirror

88. **mirror_high_max 5.0776 at ss_2v7_m40c and mirror_ratio 5.061 to 5.077 (at most 5.075; 4.99
    to 5.01; `signoff run signoff/iref_out_mirror.toml`, extracted, first two-row layout).** The
    reference and base units were drawn as two 5.75 um halves, one in each row, and the range units
    as whole 11.5 um devices. The low range gave 1.0000, the high range 5.06 to 5.08. Cause: the
    model's narrow-width effect sets a 5.75 um half about 1.6% apart from one 11.5 um device of the
    same total width. Fix: every bottom device drawn as 5.75 um halves, two stacked in a range
    unit's column. The same run then gives ratios of 4.998 to 5.000 at the three corners and passes,
    and the array grows by 2 um.
89. **Rail-level coupling of 0.80 NGF-equivalent fF against 0.2 fF, and bp into the outputs 0.11 to
    0.15 fF (`make coupling`, extracted, first layout that passed LVS).** The logic's MIM plates
    (CBP, CWS, CWR, CWF, CSO) lay over the array's lower half. A copy of the layout with each plate
    cut from its net and labelled, extracted by Magic, showed each plate coupling 0.03 to 0.16 fF
    into NGF and up to 0.2 fF into an output, because Magic couples a MIM plate to the wires under
    it although its own Metal5 sheet lies between. Attempt 1: the plates over row X of the logic,
    5 um below the array, 0.54 fF. Attempt 2: the plates' tops 8.5 um from NGF's lower line, beyond
    Magic's 8 um halo, 0.18 fF, and 0.17 fF with NGF's switches beside the right-hand columns. The
    remaining 0.14 fF is ENB and bp at MSE4's and MBP's own gates. A gate contact 0.6 um from the
    channel on both did not lower it (0.137 and 0.078 fF with the longer gate stubs), not kept.
90. **range_down_settle 17.3 us and range_down_excursion 2.62% (`signoff sim signoff/iref.toml
    rangechange --corner tt_3v3_27c`, six leaves extracted; 2.44 us and 0.96% with every block
    schematic).** The mirror's extraction put 31 fF onto ICAS (ENB 15.3 fF, bp 13.9 fF), 32 fF onto
    IREF (VDDIO 15.8 fF, EN 14.7 fF) and 22 fF onto NCAS, from their pin tracks running beside the
    logic's tracks to the right edge. Fix: the bias nets on band 1's top tracks behind a VSS track,
    IREF down the left edge, the NCAS and ICAS pins on stubs from their columns, a VSS column beside
    ncs. ICAS, IREF and NCAS then take 2.5, 2.1 and 3.2 fF, and the same run on d073659 gives
    0.60% and 1.62% of excursion and 5.79 us and 18.77 us of settling. The settle figure comes from a
    glitch of -1.35% lasting about 10 ns 18 us after the edge, where range_idle closes MSR5 at the
    window's end and nsh's charge meets ncr; the schematic shows the same glitch at -0.84%.
    Attempt 2: nsh joined between MSR4 and MSR5 on Metal2 inside row X, off the tracks, its
    coupling from 0.43 fF to 0.03 fF. The same run on 317de54 gives a glitch of -0.40% and a settle
    of 2.80 us, while the edges' excursions rise to 1.60% (up) and 2.15% (down), inside the rows'
    10%; kept. At ss the glitch reaches the 1% band again (item 94).
91. **Slt.c.M5, Metal5 wider than 30 um without slits (the drc check of `signoff run
    signoff/iref_out_mirror.toml`).** One VSS sheet under all plates left bare stretches 33 um to
    37 um wide between them. Fix: a sheet for each plate, bare Metal5 kept narrower than 30 um.
92. **Shorts found by the lvs check while drawing, each mended before any simulation.** Row B's
    drain drop of the last range unit landed beyond the end of IOUT1's line. The right-hand columns
    that fall through band 1 met drops of the row below (s2 onto ncr), so band 1's rows now end
    short of the columns. After MBC left row X, the timers' plate sheets overlapped band 1's Metal5
    links (bp onto VSS), so the plates are now placed from the NGF keep-out. The ICAS column crossed
    ncs's run above the array and now turns to Metal4 below it.
93. **Area 22,545 um^2 against the aim of 15,000 um^2 (lvs check of `signoff run
    signoff/iref_out_mirror.toml`, d073659).** The first two-row layout gave 22,236 um^2. Cause: the
    four NGF gate capacitors (about 2,000 um^2 with rings), the window logic's 220 um of long
    channels in four rows around two track bands, and the 8.5 um keep-out of the logic's plates
    (doc/layout.md, 1). MBC and MBT beside the gate capacitors, a track pitch of 0.7 um and nsh off
    the tracks brought it to 22,460 um^2 (317de54). Attempt 2: the logic's plates at the block's
    foot over band 2, the Metal5 links kept out of their columns, and row X 5 um under the array:
    20,811 um^2 (da5cee3), with the rail-level coupling at 0.166 fF (row X 3 um under the array gave
    20,567 um^2 and 0.206 fF, not kept). The circuit's change of items 86 and 87 (CID added, four
    window devices removed) gives 21,067 um^2 on b73291f, band 2 taking three more tracks. Next
    attempt: the long devices stacked as the control's pull-up chain is.
94. **range_down_settle 24.36 us at ss_2v7_m40c (at most 20 us; `signoff sim signoff/iref.toml
    rangechange --corner ss_2v7_m40c`, six leaves extracted, 317de54), and 20.42 us with every block
    schematic.** The output leaves the 1% band last at the glitch of item 90, -0.94% to -1.0% on
    the four outputs 24.4 us after the down edge. The extracted plates carry more capacitance than
    the schematic's, which lengthens the window, and the schematic's glitch crosses the band as
    well, so the miss is the circuit's: closing MSR5 at the window's end puts nsh's charge on ncr.
    At ff_3v6_125c the same bench gives 3.09 us (down) and 3.08 us (up), at ss 9.11 us (up). With
    the logic's plates moved to the block's foot (da5cee3, item 93) the glitch stays inside the band:
    2.92 us at ss, 2.79 us at tt and 3.09 us at ff, the schematic's 20.42 us at ss
    notwithstanding. The circuit's own change of item 85 (MSR4 and MSR5 swapped) mends the glitch
    at its source.
95. **range_up_excursion 2.40% and range_down_excursion 2.11% (`signoff sim signoff/iref.toml
    rangechange --corner tt_3v3_27c`, six leaves extracted, e259861, after merging the circuit of
    items 86 and 87), against 0.58% and 0.33% with every leaf schematic.** A copy of
    signoff/iref.toml with the mirror alone schematic gave 0.58% and 0.33%, so the mirror's
    extraction made the difference, a spike about 30 ns after each range edge. Cause: ncs, which MSR1
    and MSR2 switch within nanoseconds, ran beside ncr for 45 um between RCR and the right-hand
    columns (10.2 fF), beside ICAS down those columns (5.2 fF), and among the bias tracks of band 1.
    Attempt 1: a VSS line between RCR's two ends and a VSS column between ICAS and ncs, 1.39% and
    1.12%. Attempt 2: ncs moved from the bias tracks to the logic's, 1.13% and 0.25% (b73291f), ncs
    now coupling 0.06 fF into ncr and 0.24 fF into ICAS. The same bench gives 1.17% and 0.45% at
    ss_2v7_m40c and 0.98% and 0.02% at ff_3v6_125c (0.55% and 0.53% at ss with every leaf
    schematic). The rows allow 10%; the up edge stays above the 1% aim of design review N6 at tt
    and ss.
96. **range_up_excursion 22.4% at rcase=1 and range_down_excursion 7.15% at rcase=2 (`signoff sim
    signoff/iref.toml rangechange --corner tt_3v3_27c`, six leaves extracted, d637c37).** The same
    bench gives 26.0% and 0.81% at ss_2v7_m40c and 17.0% and 5.83% at ff_3v6_125c. A copy of the
    rcase=1 run with a 1 ns step and probes on the mirror's nets showed the race. RNG passes MSR1's
    threshold at 20.030 us and ncs reaches 0.94 V within 2 ns, while range_idle only falls below
    0.8 V at 20.032 us. With start_open still high, NCAS charges ncr to 85 mV through MSR5 and MSR4
    in that time, NCAS falls from 1.003 V to 0.95 V, and every output drops from 1.98 uA to 1.67 uA
    for about 10 ns. At the down edge MSR2 pulls ncr from 1.00 V to 0.89 V in the same way. Next
    attempt: MSR1 and MSR2 driven from delayed copies of RNG and RNGB, each a minimum inverter
    followed by a 0.3u/8u PMOS and 0.5u/0.45u NMOS inverter with a 2u/2u NMOS gate capacitor on its
    output. The switches then turn on about 10 ns after the edge and over a few ns, and turn off
    at once. The extracted netlist with these eight devices added by hand (without their wiring)
    gives up and down excursions of 0.85% and 0.25% (rcase 0), 2.06% and 0.25% (rcase 1) and 0.85%
    and 0.28% (rcase 2) at tt, at most 8.52% and 0.71% at ss, and at most 0.92% and 0.11% at ff.
    At rcase=1 the outputs are still 1.39% (tt) and 8.17% (ss) below their low-range value when
    the edge comes, which is most of that figure. Two variants were worse at rcase 0, tt. A sharp
    second stage (1u/0.4u PMOS) stepped ncs in under 1 ns (3.09%). A delay on turn-on alone left ncs
    floating for 12 ns, pulled to -0.36 V by fall_done through 7.8 fF (1.52%). The schematic and
    the layout do not carry the delay yet.
97. **M1.b, Metal1 space 0.18 um, 16 markers at the range switch drive's two 0.3u/0.4u PMOS (drc
    check of `signoff run signoff/iref_out_mirror.toml -j 3`, first layout of the drive of item
    96).** The Metal1 pad that lengthens a narrow device's strips came within 0.175 um of the gate
    contact's pad, which reaches further towards the strips on a 0.4 um gate. Attempt 1: that pad
    shortened on gates under 0.45 um, DRC clean, but see item 98. Fix: the first inverters' PMOS
    (MDR1, MDB1) drawn at 0.3u/0.45u, as MSE2 is, so the row needs no special case.
98. **Timestep too small at 218.5 us, then at 119.35 us (spec check of the same command,
    tt_3v3_27c, after each change of item 97).** ngspice named the dpantenna on tstart, then the one
    on tfall, each time as fall_done or rise_done crossed its inverter's threshold at the end of a
    range window. The first layout of the drive, with the DRC error, had run at the three corners,
    so the bench is sensitive to small changes of the extracted capacitance. A copy of the failing
    deck ran to its end with any one of three changes: the tfall diode removed, the new nets'
    coupling capacitors removed, or MSR1 and MSR2 gated from RNG and RNGB again. Cause not found.
    Fix: the drive's NMOS reordered in row X (MDR2 to MDR5 ahead of MDB2 to MDB5), after which the
    check passes at the three corners. The stall may come back with another small change to the
    window logic's layout.
99. **The drive of item 96 drawn (73e5d2e): range_up_excursion 0.48%, 0.50% and 0.54% and
    range_down_excursion 0.40%, 0.43% and 0.41% at tt_3v3_27c, ss_2v7_m40c and ff_3v6_125c,
    worst of rcase 0 to 2 (`signoff sim signoff/iref.toml rangechange --corner C -j 3`, six leaves
    extracted, edges in the start window 12 us after EN).** The drive is MDR1 to MDR5 on RNG and
    MDB1 to MDB5 on RNGB, ten devices. Its NMOS and MA1, MA2 stand in row X and its PMOS at row Y's
    end, so the right-hand columns moved 5 um out and the block grew from 21,067 um^2 to
    22,108 um^2. In the block's own bench at tt (20 ns input edges) rngd and rngbd rise 15 ns to
    16 ns after RNG or RNGB and fall within 3 ns, and range_idle has fallen 12 ns to 14 ns before
    either switch turns on. The drc, lvs and spec checks of `signoff run
    signoff/iref_out_mirror.toml -j 3` pass (ratio 4.99999, 4.99997 and 4.99796), `make coupling`
    gives 0.171 NGF-equivalent fF with rngm, rngd, rngbm and rngbd added to its list and 0 fF into
    the outputs, and `make antenna` and `make rules` find nothing. At tt, rangepulse gives 0.48% and
    5.66 us, and enpulse 0.088% and 12.73 us. The settle rows move by at most 0.05 us (at most
    9.16 us, at ss). Not run: the other whole-circuit benches, the schematic column and mismatch.
100. **dip15_back gave no figure at ff_3v6_125c (`signoff sim signoff/iref.toml raildip --corner
    ff_3v6_125c`, six extracted leaves, the compact mirror with the re-armed start-up, 6885a06).**
    Every output was still 1.8% low 45 us after the 1.5 V dip. Cause, probed in a scratch copy of
    the run: at ff RST asserts 0.8 us into the dip and releases 3.2 us later with the rail still at
    1.5 V, above the OTA's drop-out rail there. The start plate CWS, held to the rail while RST was
    high, sat at 1.5 V on a plate returned to VSS, so when the rail came back to 3.6 V it lay below
    its inverter's threshold, the start window ended at once and NGF crept back through the
    unbypassed filter. Fix: CWS returns to VDDIO (its Metal5 sheet on a VDDIO track of band 2), so
    a rail step carries the held plate with it. The same run then gives 3.32 us (dip15_back),
    6.58 us (dip0_back) and a peak ratio of 1.017; `signoff run signoff/iref_out_mirror.toml` passes
    and `make coupling` is unchanged at 0.168 fF (before the range switch drive of item 99 added
    its nets to the list).
101. **psr_low and psr_high met again on six extracted leaves (CI's `signoff run
    signoff/iref.toml` on a clean clone of 62bc8ad).** They give 46.85/49.91 dB (tt), 48.39/53.79 dB
    (ss) and 46.05/47.00 dB (ff), against 35.7 to 38.1 dB with the first drawn mirror (item 63). The
    fix is the compact mirror's plan of items 88 to 95: the logic's plates away from the filter,
    NGF's switches beside the right-hand columns, every rail-level net counted in one budget of
    NGF-equivalent fF (0.171 fF of 0.2, `make coupling`), and the NGF gate capacitors of the window
    timer circuit. The worst point between 1 kHz and 10 MHz is 42.4 dB (low range, 141 kHz) and
    41.0 dB (high range, 158 kHz), both at ff.
