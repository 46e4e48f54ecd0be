# Design failures

Each failure met while designing, with its cause and its fix. Figures are from ngspice runs of the
schematic view (the `signoff sim` bench named, at the corner named), unless a line says otherwise.
A limit still missed after three recorded attempts would be listed here with its attempts numbered
and stay in signoff/pending; no limit is in that state now.

## Whole circuit

1. **Line regulation 2.03% at tt (line bench; limit 0.5%).** Cause: the first start-up sensed Q1's
   current with two npn13G2 whose bases sat on VA and whose collectors ran at VDDIO - VSG, about 2 V,
   above the npn's breakdown near 1.6 V. Their avalanche current flowed into VA and moved the core
   with the rail (VA rose 3.5 mV from 2.7 to 3.6 V while v(va) - v(vb) stayed at 0.21 mV). The
   specification has every npn13G2 diode-connected for this reason. Fix: a diode-referred sense
   (design review DR2): four diode-connected npn13G2 at a copy current, compared with VA by a PMOS
   pair. Line then 0.006% (low) and 0.008% (high) at tt.
2. **Drift 2.3% at tt with R2/R1 = 32/4 (drift bench; limit 3%, plan 1%).** Cause: the ratio came from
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
6. **No DC operating point of the whole circuit (drift, line, stb, psr benches, tt).** Cause: with the
   self-biased loop, two latches and the mirror's switches, Newton, gmin and source stepping and
   ngspice's transient operating point all failed (the transients of main start from zero and were
   never affected). Fix, in the benches only: operating-point guesses (.nodeset) on the loop, the
   latches and the mirror's gate lines, and 10 GOhm from every node to ground (.option rshunt=1e10,
   0.1 nA at 1 V); the line sweep starts at 3.6 V, where its guesses are made. Each of those benches
   still checks that the core has started.

## Output mirror (iref_out_mirror)

7. **Supply rejection 20 to 23 dB at 1 MHz (block bench, first cut).** Cause: 2u / 0.5u switches whose
   VDDIO-level gates coupled rail ripple into NG. Fix: minimum switches (0.3u / 0.45u): 38 to 41 dB
   for the block alone.
8. **Overshoot to 3 to 4.4 times final at EN rise (block bench, first cut).** Cause: NG ran ahead of
   NCAS. Fix: CNG, a 35u x 35u cap_cmim on NG; overshoot under 3%, under 0.7 us more settling.
9. **Outputs at about 11 times nominal with RNG = RNGB = 0 (block bench, ss, 125 C).** Cause: the range
   units' gate line floated and junction leakage lifted it to 0.76 V. Fix: MSR4, a pull-down on that
   line when EN is low.

## Control (iref_ctrl_ls)

10. **EN_HV pulsed to 1.2 to 1.5 V on a 1 us VDDIO ramp with VDD absent (block bench, ss and ff).**
    Cause: the detector's pull-up stack lagged the rail through its channel capacitance. Fix: 20 fF
    from the detector node to VDDIO and an inverter that switches low on its input.
11. **Shifter flipped after the detector released (block bench, ss).** Cause: a weak shifter (NMOS 2u)
    flipped at 0.86 V, after the detector's 0.81 V; EN_HV then pulsed when VDD rose with EN low from
    a wrong latch state. Fix: NMOS 8u, PMOS 0.3u / 6u: flip at 0.72 V.
12. **Latch held mid-rail (1.2 V) when VDDIO rose with VDD absent (block bench).** Fix: 10 fF preset
    capacitors that wake both latches in the off state.
13. **Detector pull-up 205 nA at ff, -40 C, 3.6 V (block bench; aim 0.2 uA).** Fix: seven 0.3u / 40u
    devices in series instead of six: 176 nA.
