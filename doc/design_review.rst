Design review
=============

The plan of saa_dualrange_iref and its first whole circuit were reviewed by working concrete
cases through them at the worst corner, with real loads and parasitics. Every fault that a
reviewer could show is listed below with its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Benches named here run in CI at the three corners
of signoff/iref.limits.toml through ``signoff run``, on the extracted layouts of all six leaf
cells. "Outside CI" means a make target whose result is recorded in doc/.

1. Review of the plan
---------------------

The first review read the plan before any circuit. Table 1 lists its findings.

.. list-table:: Table 1. Findings on the plan
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A 5T PMOS-input OTA cannot drive PG, which sits near VDDIO - 0.9 V: the loop saturates at
       tt and ff above about 2.4 V.
     - blocks main, line, drift and stb
     - The OTA drives an hv NMOS driver MD under a diode-connected master MP0, so PG = VDDIO - VSG
       by construction; inputs in+ = VA, in- = VB; CC at the OTA output.
     - ``op`` at every corner and at the crossings ss, -40 C, 3.6 V and ff, 125 C, 2.7 V (rows
       dr1_ota_margin, dr1_saturated and their crossing rows); ``stb`` at every corner and both
       crossings (phase_margin, pm_ss_3v6, pm_ff_2v7).
   * - DR2
     - Released at 40% of nominal at ss, -40 C, the core stays in the resistor-only region, where
       the OTA sees less than its own offset and the loop stalls.
     - blocks main at ss
     - Diode-referred release: eight npn13G2 at I/16 make V3, and the comparator releases only once
       VA = VBE(Q1) rises above it; latched until EN falls or the rail drops.
     - ``loopopen`` at every corner (dr2_release_margin, dr2_release_below_op) and with 10
       mismatch samples at ss (dr2_release_margin_mismatch); ``startup`` with 20 mismatch samples
       at ss at both rails (settle_ss_mismatch); ``mismatch`` (mismatch_mean).
   * - DR3
     - At ff, 125 C and 0.6 V the output stack needs 0.62 V of VDS(sat) and Rout of 45 MOhm spends
       the whole 1% row.
     - blocks compliance
     - Bottom device at gm/Id 12 (11.5u / 4.2u), cascode at gm/Id 17 (16u / 2u).
     - ``compliance`` at -40, 27 and 125 C inside the deck at every corner (compliance_low,
       compliance_high).
   * - DR4
     - Diode loads from VDDIO hold the outputs at 1.7 to 2.9 V and move with the rail, so line
       measures Rout and quiescent counts delivered current.
     - benches measure the wrong thing
     - Each output feeds a diode-connected PMOS from a fixed 2.0 V bench supply; every bench prints
       no figure when an output leaves 0.6 to 1.5 V.
     - The window check of meas/post.tcl and its tests; ``line_held`` with every output held at
       0.6 V and at 1.5 V (line_held_low, line_held_high; unmeasured at ss with 0.6 V, pending);
       ``model``, whose mirror run and whole-circuit runs put the outputs on the same loads and
       apply the same window.
   * - DR5
     - VDD falling with EN high leaves the level shifter latched on; the outputs go on sinking.
     - outputs on with VDD absent
     - A VDD-present detector in the VDDIO domain gates the shifter's outputs.
     - ``sequence`` at both ramps (seq_vdd_loss_off, seq_vdd_late_off, seq_on_vdd_first,
       seq_on_vdd_late, seq_on_en_toggle; unmeasured at ff on the 100 us ramps, pending).
   * - DR6
     - R2 = 620 kOhm with the kit's VBE gives 1.86 uA at tt.
     - blocks main_low_tt
     - R1 = 4 and R2 = 32 units of one rppd segment, the unit length setting 2.0 uA.
     - ``main`` at tt (main_low_tt, main_high_tt); ``drift`` at every corner.
   * - DR7
     - With the 100 us ramp the core settles before the rail passes 2.7 V and the settle measure
       goes negative or finds nothing.
     - settle unmeasured
     - t0 from the ramp, settle = max(0, last exit - t0), the final value checked against main's
       band.
     - Known-answer tests of the settle measurement in tests/test_meas.tcl.
   * - DR8
     - With the OTA on PG, PG moves 0.9 V over the line sweep and the OTA's finite gain leaves
       0.66% of line error.
     - blocks line
     - Solved by DR1: the OTA output barely moves.
     - ``line`` prints v(va) - v(vb) at 2.7 and 3.6 V.

2. Second review of the plan
----------------------------

A second reading of the plan found one case that held for the plan but that no row watched. Table
2 lists it.

.. list-table:: Table 2. Case of the second review
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - main_off only measures EN low with VDD present, so a detector too weak to overcome the
       latched shifter would pass sign-off.
     - fault not caught
     - Project rows on the sequence bench hold the off-state current after VDD loss and while VDD
       is absent, and the on state after each power order.
     - ``sequence`` at every corner and both ramps (the DR5 rows).

3. Review of the first whole circuit
------------------------------------

The first whole circuit was run at the corners and crossings, with mismatch under other seeds
and in real use (rail dips, mode changes, slow rails). Table 3 lists what failed.

.. list-table:: Table 3. Findings on the first whole circuit
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The kick pulled PG beside MD and held the core at 89 to 94% of final, so release came late:
       18.9 us at ss_2v7_m40c, 32 us in one mismatch sample, 29.9 us at ss, -40 C, 3.6 V.
     - blocks settle
     - The kick charges MD_G from VDDIO through a weak PMOS, clamped by a replica of MD, and never
       acts on PG; a full-swing latch switches it.
     - ``startup`` at every corner, both ramps and ranges (settle), at the crossings (settle_ss_3v6,
       settle_ff_2v7) and with mismatch (settle_ss_mismatch).
   * - R2
     - ngspice's transient operating point stops at Q1 at ss_2v7_m40c, so phase_margin had no value
       there.
     - blocks phase_margin
     - stb, psr and the line benches run twice: a transient start, then the AC run or rail steps
       from its end with .nodeset, judged only when the operating point agrees within 1 mV at
       VA, VB, PG and the OTA output (benches/twopass.tcl).
     - ``stb`` and ``psr`` at every corner and both crossings; tests/test_twopass.tcl.
   * - R3
     - Supply rejection 9.2 dB at 1 MHz at tt in the low range: PG carries about 30 fF against
       MP0's 13 uS, so the copies' VSG ripples by 16 mV per volt of rail, and NG adds 8.7 mV/V.
     - stretch row missed
     - Every output's bottom gate sits on NGF, filtered from NG by two rppd and cmim sections
       (about 520 kOhm and 2.4 pF each); NCAS is decoupled; PG is untouched. The filter is
       bypassed while the core starts (about 20 us), for 6 to 19 us after each RANGE edge and
       for about 24 us after a rail dip that the rail monitor sees (R7).
     - ``psr`` at every corner (psr_low, psr_high, stretch): 44.4 to 52.8 dB.
   * - R4
     - A core stalled in the resistor-only region (VA = VB = 0.506 V, 0.849 uA) passed the benches'
       VA window, and line and compliance held no current band.
     - a broken circuit could pass
     - Every bench judges "started" from the start-up itself (kick latched off, VA above V3) and
       holds main's band; no figure otherwise.
     - The stalled core's table and its neighbours in tests/cases (main_stalled, main_kickon,
       ratio_band, line_stalled, line_band, compliance_band, twopass start_stalled).
   * - R5
     - The crossings that the specification's ranges allow had not been run.
     - corners not closed
     - ``make crossings`` and ``make montecarlo``, outside CI; the crossings of DR1 and R1 are rows
       in CI.
     - doc/crossings.md and doc/montecarlo.md.
   * - R6
     - RANGE switched while running: rng_hv and rngb_hv overlap for about 10 ns and short NG, so
       every output drops near zero for 0.5 us, and high to low peaks at 15 uA.
     - glitch at every range change
     - The range units are switched at their cascode gates through a 2.7 MOhm ramp, their bottom
       gates always on NGF; the range outputs of the control are break-before-make.
     - ``rangechange`` at every corner (range_up_excursion, range_down_excursion, at most 10%;
       range_up_settle, range_down_settle, at most 20 us); ``enpulse`` (en_pulse_settle, at most
       20 us after EN pulsed low for 1 us).
   * - R7
     - The rail lost for 10 us came back 19.1 us after it passed 2.7 V again at ss; the 10 ns
       return edge stopped ngspice.
     - margin, and benches that stop
     - Fixed with R1. The rail monitor re-arms the kick and closes the output mirror's filter
       bypass, since a dip to 1.5 V that the reference rides out would otherwise leave NGF to
       recover through the filter (26.5 us at tt). Benches draw fast edges in 1 ns segments, and
       the rail-dip bench holds a breakpoint grid over each return and the 200 ns after it.
     - ``raildip`` at every corner, both ranges (dip15_back, dip0_back, dip15_peak).

4. Review of the changed plan
-----------------------------

The fixes of Table 3 were reviewed by hand calculation before they were built. Table 4 lists the
faults of the fixes themselves.

.. list-table:: Table 4. Findings on the changed plan
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - 5 pF from PG to VDDIO moves PG's pole inside the loop's crossover and costs about 30 deg of
       phase margin.
     - blocks phase_margin
     - Nothing is put on PG. A filtered gate line for MR and MC (PGF) was tried and loads PG
       too (51.6 deg with 26 kOhm), so PGF stays tied to PG and the filter sits on the NMOS side.
     - ``stb`` at every corner and both crossings; ``psr``.
   * - C2
     - At make, the sixteen range gates take about 1 pC from the outputs' gate line and pull every
       output to about 5%.
     - blocks the range-change rows
     - The range units never switch their bottom gates; NCAS, decoupled by 2.4 pF, gives the
       cascode gates their charge through the ramp resistor.
     - ``rangechange`` at every corner.
   * - C3
     - VA - V3 of 18 mV at -40 C against 4.5 to 6 mV of comparator offset; a sample that never trips
       leaves the kick on and parks the core near 3.1 uA.
     - risk at ss and with mismatch
     - V3 from eight npn at I/16 (32.6 mV at ss, -40 C); release latched; kick switched at full
       swing.
     - ``loopopen`` (dr2_release_margin and its mismatch row); ``startup`` with mismatch.
   * - C4
     - A MOS resistor in the gate-line filter couples about 75 mV/V of rail onto the line.
     - stretch row
     - The filter is rppd and cap_cmim only; its bypass switches are NMOS whose gates sit at VSS
       while it filters.
     - ``psr`` at every corner.
   * - C5
     - In a dip to 1.5 V the starved OTA leaves an unclamped kick that drives the core to ten
       times nominal.
     - risk for the rail-dip rows
     - The kick is clamped by a diode-connected unit of MD while it is on.
     - ``raildip`` (dip15_peak, at most twice the value before the dip).

5. Review of the plan for the whole IP drawn
--------------------------------------------

The plan for drawing the output mirror, the start-up and the control, and for assembling the whole
IP, was reviewed by reading the netlists, the drawn core's scripts and extraction, the
configurations and the kit's rule files, with hand calculation and no simulation. Table 5 lists its
findings. W2 on the assembly and W5 belong to the assembled IP and stand in signoff/pending until it
is built.

.. list-table:: Table 5. Findings on the plan for the whole IP drawn
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - Once the start-up is drawn, signoff's extraction keeps its all-VSS dummy npn13G2 and drops
       selft=0, which stalls the whole-circuit transients. The assembled IP's flat netlist renames
       xloop.xsu.kon to xloop_xsu_kon, so main and startup lose the kick probe and print no figure.
     - blocks every row once drawn
     - The start-up is simulated from the selft=0 copy of its extraction with the dummies dropped,
       through its extracted key, as the core is (``make extracted``). The assembled IP's benches
       are to take the probe prefix as a parameter (pending, iref_top_layout).
     - Every row of signoff/iref.toml at the three corners on six extracted leaves.
   * - W2
     - Each fF from VDDIO into an output costs 6.3 nA/V at 1 MHz against the 6.1 nA/V that 40 dB
       allows in the low range. A 20 um run of an output beside a VDDIO strap takes psr_low to
       about 32 dB, and a TopMetal2 VDDIO line over CNF's plate to about 28 dB.
     - stretch row lost
     - In the mirror, no VDDIO metal over the filter plates, no TopMetal2, and each output's track
       between VSS and its own units, for at most 0.2 fF from VDDIO into each output and into NGF.
       The assembly keeps the same budget for its routes (pending, iref_top_layout).
     - ``psr`` at every corner on six extracted leaves (psr_low, psr_high). With the first drawn
       mirror they were missed, 35.7 to 38.1 dB, because lines at the rail when high couple into
       the filter nets as VDDIO does (Table 6, M5). With the compact mirror and one budget for
       every rail-level net (Table 8, F4) they are met, 46.1 to 53.8 dB, and no rail-level net
       couples into an output (doc/layout.md, section 3).
   * - W3
     - rd joins CTR's TopMetal1 plate and the rhigh string to the gates of MIRP and MIRN with no
       diffusion, an antenna ratio near 1,160 against 200 (Ant.b). signoff does not check antennas.
     - risk at fabrication
     - A kit antenna diode on every net that joins a plate or a long string to a gate with no
       drain: rd, and ed as well, in the output mirror. They are dpantenna, p+ in a well on VDDIO,
       because the kit's dantenna model stalled the whole-circuit transients at those nodes
       (doc/failures.md, 56). Every other plate net of the drawn blocks reaches a drain or
       no gate. With the window timers that replaced rd and ed, the three timer plates (tstart,
       trise, tfall) carry the same diodes.
     - ``make antenna`` (the kit's run_drc.py --antenna_only on each drawn block, part of ``make
       check``): zero violations on the six leaves.
   * - W4
     - PG carries about 82 fF inside the drawn core before any route, and the plan's 50 fF for PG's
       wiring and Cw_pg's 20 fF counted the core twice.
     - budget wrong
     - Cw_pg in top/iref_top.spice stands for PG's route to the start-up alone, at 30 fF.
     - ``stb`` at every corner on six extracted leaves (phase_margin).
   * - W5
     - The model's start-up delay, taken as the start-up and mirror's settle from 2.7 V, compares a
       number with itself on the 1 us ramp. On the 100 us ramp the transistors settle before
       2.7 V, because the rail monitor releases near 1.7 V.
     - model timing wrong
     - The model's start rail from the start-up's block run (su_rst_release: 1.82 V at tt, 2.27 V
       at ss; at ff, 125 C RST never asserts on a slow ramp, pending startup_reset_ff_hot), its
       delay measured from that crossing with the mirror, and its VDD threshold from the control's
       block run (ctrl_vdd_on: 0.61 to 0.79 V). The model's use of them is pending, model_timing.
     - The start-up's and the control's block rows at the three corners; the model bench's settle
       figures at both ramps (pending, model_timing).

6. Review of main with the specification met
--------------------------------------------

A review of main, once every row was met on the extracted core, found the faults M1 to M3 of
Table 6. M4 and M5 were found while the control and the output mirror were drawn.

.. list-table:: Table 6. Findings on main
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - On a fresh clone, ``make`` stopped with no file build/extracted/iref_ptat_core.selft0.spice,
       because the default target built the netlists only. ``make bench-NAME`` failed the same way.
     - the first command fails
     - ``make`` and ``make bench-NAME`` build the layout and its extraction first.
     - .ci/run runs ``make`` on its clean clone before ``make check`` and fails when it prints no
       main figures.
   * - M2
     - The long Monte Carlo record printed crossing rows under conditions that the run had
       overridden (settle_ss_3v6 at 2.7 V, settle_ff_2v7 at ss).
     - record wrong
     - sweeps/record.tcl lists only the rows whose own corners and conditions the run holds, and
       names the rest with the condition overridden.
     - tests/test_record.tcl; the records are rerun on the assembled IP (next step).
   * - M3
     - The filter bypass's release puts a spike of about 0.5% and 0.3 us on every output, 33 us
       (tt) to 44 us (ss) after power-up.
     - inside the 1% settle band on the schematic
     - The first drawn mirror made it worse (+0.84% and -0.61% at ss, 3.6 V, out of the band,
       doc/failures.md, 57). The bypass logic's tracks were moved away from the filter nets, which
       brought it to +0.70% and -0.17% there. With the window timers of Table 7 (N2) and the
       compact mirror the step is 0.18% at worst; which change took it down was not separated.
     - ``startup`` at every corner (settle, on the 1% band, and bypass_release_step, at most
       0.5%, printed as late_step_pct).
   * - M4
     - Found while drawing the control: EN_HV and ENB_HV are both high for 14 to 23 ns at each EN
       edge on the extracted control (7 to 15 ns on its schematic), because ENB_HV waits for the
       weak 0.3u/6u pull-up to raise x. The range pair is break-before-make by 1 ns.
     - no row lost
     - None in this step. For those nanoseconds the mirror's input switch and its gate clamp
       conduct together and the start-up's kick is held reset, which the enable rows see.
     - ``sequence`` and ``enpulse`` at every corner; the overlap is printed by blk_iref_ctrl_ls.
   * - M5
     - Found with the drawn mirror: psr_low falls from 47.0 dB to 35.7 dB at tt. W2's budget counts
       VDDIO alone, but every line at the rail when high (EN, RNG, RNGB, the bypass logic) carries
       the rail's ripple, and each couples 0.1 to 0.6 fF onto NG, NGF or ngm.
     - stretch rows lost
     - The compact mirror (Table 8, F4 and F5): every rail-level line counted in one budget of
       NGF-equivalent fF, the logic's plates and lines kept away from the filter (doc/failures.md,
       63, 89 and 101).
     - ``psr`` at every corner on six extracted leaves: 46.1 to 53.8 dB in CI's run on 62bc8ad.

7. Review of main with six leaves drawn
---------------------------------------

Main with all six leaves drawn was read as a design review and run on its extracted leaves with
decks of real use kept apart from the project. Table 7 lists its findings. Each case was then
built into a project bench, which reproduced it on that main before the repair (doc/failures.md,
81 and 82).

.. list-table:: Table 7. Findings on main with six leaves drawn
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - N1
     - A RANGE edge while the start-up's bypass is on meets MSR4's short across RCR, so the range
       cascode gates switch in tens of ns. RANGE 1 to 0 five us after EN rises dips every output
       16 to 43% below its new value.
     - glitch beyond the excursion rows' 10%
     - Every RANGE edge restarts a full bypass window (N2's fix), and RCR is shorted by two
       switches in series: MSR4, released slowly at the start window's end, and MSR5, which opens
       within nanoseconds of any RANGE edge, so a range edge inside the start window ramps the
       range cascode gates through RCR.
     - ``rangechange`` cases 1 and 2 (a RANGE edge 12 us after EN, each direction) at every corner
       under range_up_excursion, range_down_excursion, range_up_settle and range_down_settle.
   * - N2
     - A RANGE pulse shorter than the range timer gets no bypass on its second edge, and an EN low
       pulse of 50 ns overshoots every output by 59 to 87% for 5 to 7 us.
     - glitch, settle near its limit
     - Three level-held window timers replace the rhigh timers: each plate (0.25 pF) is held at
       VDDIO while its level holds (the start plate while EN is low, RST is high or NG is below its
       run level; the rise plate while RNG is low; the fall plate while RNG is high) and is emptied
       by a copy of MN0 once released. Every edge, a second one inside a window included, starts a
       full window, and a plate recharges within 20 ns, so EN's reset is complete inside its
       shortest pulse.
     - ``rangepulse`` (pulses of 1, 3 and 10 us both ways: range_pulse_excursion,
       range_pulse_settle) and ``enpulse`` (EN low for 20 ns, 50 ns, 200 ns and 1 us in both
       ranges: en_pulse_settle, en_pulse_overshoot) at every corner.
   * - N3
     - VDDIO to 0 V for 1 ms with EN high and VDD present, back in 300 ns: at tt every output stays
       off for good, because the kick latch wakes with the kick off and only RST or ENB re-arm it.
     - dead IP until EN toggles
     - The kick is re-armed from the core's own state: RST asserts while a replica of the OTA's
       input stage on a core copy loses its headroom (HB) or while ten replica copies lose to an
       always-on stack, the core being starved (STV), and RST resets the latch to "kick on".
     - ``railloss`` (the rail falling in 10 ns and in 300 ns) at every corner, railloss_back.
   * - N4
     - Each output's high-to-low ratio spreads about 3.2% at 3 sigma under mismatch and the ratio of
       the sums about 1.6%, which no row held and the datasheet did not give.
     - datasheet silent
     - None in the circuit: the ratio row stays nominal, as the specification words it.
     - ``mismatch`` prints each output's ratio and that of the sums in its 50 samples at tt
       (ratio_match_out0 to ratio_match_out3 at most 6%, ratio_match_sum at most 3%, at 3 sigma).
   * - N5
     - su_rst_release read 0 V at ff, 125 C, where RST never asserted, and its row passed on it.
     - a check passed on a missing event
     - The block bench prints the release rail only when RST was seen asserted as the rail passed
       the OTA's drop-out rail; rows also hold RST's room above that rail on both ramps, its
       hysteresis and its edge count.
     - The start-up's block configuration at every corner.
   * - N6
     - The range excursion rows rose from 0.66% to 3.47% (up) and 2.88% (down) with the drawn
       mirror: a range step overshoots the high range by about 0.27 uA for a few us.
     - margin lost
     - The range lines kept away from the bias nets in the compact mirror: RNG and RNGB put
       0.26 fF on NCAS and none on ncr or NG (doc/layout.md, section 3).
     - ``rangechange`` at every corner; the mirror's coupling measured by ``make coupling``.
   * - N7
     - drift read the low range while the start window's bypass was still up at ss, cold: 11%
       below the settled figure.
     - figure understated
     - None in the circuit.
     - ``drift`` reads each range after its window; no figure where bp is up.

8. Review of the repair plan
----------------------------

The repairs of Table 7 were reviewed by reading and hand calculation before they were built.
Table 8 lists the findings, each fixed in the repair as built.

.. list-table:: Table 8. Findings on the repair plan
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - RST from a Schmitt trigger whose pull-up is gated by P, two PMOS diode drops below the
       rail: at ss, -40 C that pull-up fights a pull-down that is on, and at ff, 125 C it sits at
       threshold, so RST neither asserts at ff nor stays off at ss.
     - high
     - No Schmitt trigger and no rail-referred monitor: RST = HB or STV. HB compares two copies of
       the core's own current, and STV sets ten copies against an always-on stack, which wins only
       while the core is starved. The replica's input is V3, which keeps its level while the
       core runs starved in a dip, and a switched leg gives HB its hysteresis, so RST releases
       once (doc/failures.md, 74 to 79).
     - The start-up's block rows at every corner; ``brownout`` (slow sags to 0.6, 0.8, 1.0 and
       1.2 V: brownout_back) and ``railloss`` at every corner.
   * - F2
     - Dropping RCR with the timers would repeat the range collapse of failure item 11 on every
       RANGE 0 to 1 edge.
     - high if followed
     - RCR stays; only the rhigh timers RTE and RTR and their plates go.
     - ``rangechange`` at every corner.
   * - F3
     - A timer charged by a copy and emptied by a switch times one RANGE edge only; at RANGE 1 to 0
       the range units' channel charge comes from NGF, outputs 7 to 17% low for 17 to 23 us.
     - medium-high
     - Both RANGE edges are timed, each by its own plate held at the other range's level and
       emptied by a copy of NG.
     - ``rangechange`` and ``rangepulse`` at every corner.
   * - F4
     - A coupling budget in plain fF per node sums in phase to 0.37 fF at NGF, psr about 42 dB.
     - medium (stretch rows)
     - The budget in NGF-equivalent fF over every rail-level net, measured from the mirror's
       extraction by meas/coupling.tcl (``make coupling``): 0.171 fF of 0.2 fF, and no output within
       Magic's coupling halo of a rail-level net.
     - ``psr`` at every corner on six extracted leaves (psr_low and psr_high, 46.1 to 53.8 dB in
       CI's run on 62bc8ad); ``make coupling`` on the mirror's extraction, part of ``make check``.
   * - F5
     - The mirror's width is set by its one-row array, so the whole IP would come to about
       0.0505 mm^2.
     - medium (area)
     - Two mirrored rows of split units around one bus band, the filter tier above and the
       window logic below: 22,108 um^2. The aim of 15,000 um^2 is missed, because the NGF gate
       capacitors and the window logic's long channels need their own rows (doc/failures.md, 93).
     - The mirror's area from its lvs check (doc/layout.md).
