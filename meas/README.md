# meas: the benches' measurements

`iref_meas.tcl` is the library (Tcl 8.6, `namespace iref_meas`, `package provide iref_meas 1.0`);
`post.tcl` runs after each bench deck:

    tclsh meas/post.tcl BENCH DIR

It reads `DIR/BENCH.txt`, written by ngspice `wrdata` with `set wr_singlescale` and
`set wr_vecnames` (a header of column names, one row of numbers a point; a complex vector is two
adjacent columns of one name, read as `NAME.re` and `NAME.im`), and `DIR/BENCH.par` (`key value`
lines, `#` comments). Column names match exactly, or else regardless of case. It prints each figure
as `name = number` in the unit that its name ends in (`_ua` uA, `_na` nA, `_v` V, `_mv` mV,
`_pct` %, `_us` us, `_khz` kHz, `_deg` deg, `_db` dB, `_mohm` MOhm; `ratio`, `_ratio` and `_ok` have no unit).

Checks (design review DR4 and R4), at each sample and both ends of each window used, or at each
point of a sweep:
- window: every output voltage named below lies within `win_lo..win_hi`;
- started: the start-up's kick is latched off, `kick` = v(kon) - v(koff) below -1 V, and VA lies
  above the start-up's sense, `sense` = v(va) - v(v3) above 0 (a core stalled in the resistor-only
  region sits at VA = VB = 0.5 V, inside any window on VA alone);
- band: the four-output mean lies within main's band for its range, 1.6 to 2.4 uA (low) or 8 to
  12 uA (high); in compliance, the swept output itself. main alone skips this check, since its
  rows hold that band themselves.

A failed check prints one line `window: ... : no figure`, `not started: ... : no figure` or
`band: ... : no figure` (no
` = ` in it), and that state's figures are left out; the other states and the diagnostics are
still printed, and the exit status is 0. Any bad input (a missing file, an empty table, a header
without rows, a row of the wrong length, a field that is not a number, nan and inf included, a
missing column or par key, a window or sweep that the data does not cover) prints one line on
stderr and no figure, and exits 1. A wrong command line exits 2.

| BENCH | reads: columns; par keys | prints |
|---|---|---|
| main | time iout0..3 vout0..3 kick sense; t_low_a t_low_b t_high_a t_high_b t_off_a t_off_b win_lo win_hi | `ilow_ua`, `ihigh_ua` (mean of the four window averages), `ioff_na` (sum of the four averages over the off window, unchecked); diagnostics `vout_low_min_v` `vout_low_max_v` `vout_high_min_v` `vout_high_max_v` (extremes of the four vout window averages) |
| ratio | as main, without t_off_* | `ratio` = sum of the four high averages / sum of the four low averages; both windows checked |
| quiescent | time irail iout0..3 vout0..3 kick sense; t_a t_b win_lo win_hi | `iq_ua` (average of irail, the current drawn from the rail); diagnostics `vout_min_v` `vout_max_v` |
| mismatch | time iout0..3 vout0..3 kick sense; t_a t_b t_high_a t_high_b win_lo win_hi | `dev0_pct`..`dev3_pct` = 100 (I_k - m) / m, `mean_ua` = m, m the mean of the four low-range averages; from the high window too, `ratio0_dev_pct`..`ratio3_dev_pct` = 100 (H_k / I_k / 5 - 1), `ratio_sum` = sum H / sum I and `ratio_sum_dev_pct` = 100 (ratio_sum / 5 - 1) |
| drift | temp (or ngspice's `temp-sweep`) il0..3 ih0..3 vl0..3 vh0..3 kick_l kick_h sense_l sense_h bp_l bp_h; tref win_lo win_hi bp_max | `drift_low_pct`, `drift_high_pct` (span of the four-output mean against tref), `ilow_ref_ua`, `ihigh_ref_ua` (at tref); no figure of a range where bp, the output mirror's filter bypass, exceeds bp_max in its reading window at any temperature |
| line | vdd il0..3 ih0..3 vl0..3 vh0..3 kick_l kick_h sense_l sense_h dv_l dv_h; vref win_lo win_hi | `line_low_pct`, `line_high_pct` (span against vref), `dvab_low_2v7_mv` `dvab_low_3v6_mv` `dvab_high_2v7_mv` `dvab_high_3v6_mv` (dv at 2.7 and 3.6 V); a rail value that the sweep does not reach leaves its pair out with a note line |
| compliance | `compliance_low_N.txt` and `compliance_high_N.txt`, N = 1..K without gaps, at least one of each: vout iout kick sense; vref vlo vhi | `comp_low_pct`, `comp_high_pct` (worst comp_pct over the range's tables), `rout_low_N_mohm`, `rout_high_N_mohm` = (vhi - vlo) / (i(vhi) - i(vlo)); no window check |
| startup | time vrail iout0..3; vdd band_pct tf_a tf_b final_min final_max step_after | `settle_us`, the worst of the four outputs' settle, and `final_ua`, the mean of their final values (an analog figure that shows mismatch acting where every sample settles before t0); `late_step_pct`, the largest \|y - final\| / final of any output from step_after past its first sample inside the band to tf_b (the filter bypass's release); exits 1 when a final value lies outside final_min..final_max (main's band), on "never settles" or "rail never reaches", or when a step window would start at or after tf_b |
| stb | frequency, T as a complex pair; no par file | `pm_deg`, `gm_db` (or the line `gain margin: phase never reaches -180 deg`), `ugf_khz` |
| psr | `psr_low.txt`, `psr_high.txt`: frequency, iout as a complex pair; vdd idc_low idc_high fpsr | `psr_low_db`, `psr_high_db` = 20 log10((1/vdd) / (\|iout(fpsr)\| / idc)), \|iout\| interpolated in log f; `psr_low_worst_db`, `psr_high_worst_db` and `psr_low_worst_khz`, `psr_high_worst_khz`, the same at the sweep's point of largest \|iout\| |
| raildip | time vrail iout0..3; vdd band_pct ref_window final_min final_max, and lines `dip NAME ta tc` | for each dip and output k: `NAME_backk_us`, from the rail passing min(2.7 V, vdd) again to the last exit from band_pct of the average over [ta - ref_window, ta], and `NAME_peakk_ua`, the largest current over [ta, tc]; `NAME_back_us` (the worst) and `NAME_peak_ratio` (the largest peak over its output's value before the dip, no unit); exits 1 when a value before the dip lies outside final_min..final_max, an output is still outside its band at tc, or the rail does not fall and return |
| loopopen | time vrail iout0..3 va vb v3 koff; vdd offset3s_mv t_sweep | `release_pct`: the mean output current where koff first rises through vdd / 2, against its value where va - vb last falls through 0 (the loop's balance); `oplow_pct`, the same where va - vb last falls through offset3s_mv; `release_room_pct` = oplow_pct - release_pct; `dvab_release_mv` and `vav3_release_mv` (va - vb and va - v3 at release); `margin_ratio` = dvab_release_mv / offset3s_mv, signed, no unit; `offset3s_mv`; `inom_ua`; exits 1 when koff never rises or rises before t_sweep, or the sweep does not reach the balance after the offset |
| sequence | time iout0..3; lines `off NAME ta tb` and `on NAME ta tb lo hi` (other `key value` lines ignored) | `NAME_na`: largest \|sum of the four\| over [ta, tb] (samples and both ends); `NAME_ok` 1 when each output's average lies in [lo, hi], else 0, and `NAME_ua`, the mean of the four |
| rangechange | time iout0..3 vout0..3; t_up t_down low_a low_b high_a high_b end_a end_b low_min low_max high_min high_max band_pct win_lo win_hi | `rc_up_exc_pct`, `rc_down_exc_pct`: the worst `excursion_pct` of the four outputs from the edge to the next steady window, against each output's own averages before and after; `rc_up_settle_us`, `rc_down_settle_us`: the worst `settle_from` the edge to the end of the next window, towards that window's average; exits 1 when a window's average lies outside main's band for its range |
| enpulse | time iout0..3 vout0..3; t_rise pre_a pre_b t_end band_pct win_lo win_hi i_min i_max | `en_settle_us`: the worst `settle_from` t_rise to t_end towards each output's average over [pre_a, pre_b]; `en_pre_ua`, the mean of those averages; `en_over_pct`, the largest 100 (y - average) / average over [t_rise, t_end], never below 0; exits 1 when an average lies outside i_min..i_max |
| rangepulse | time iout0..3 vout0..3; other_a other_b pre_window band_pct win_lo win_hi low_min low_max high_min high_max base_high, and lines `pulse LEAD TRAIL NEXT` | `rp_exc_pct`: the worst `excursion_pct` of any output from a pulse's lead to its next event, against the span of its average over [LEAD - pre_window, LEAD] (the base range) and over [other_a, other_b] (the other range); `rp_settle_us`: the worst `settle_from` TRAIL to NEXT towards the base average; exits 1 when an average lies outside main's band for its range, or on a pulse line out of time order or without three numbers |
| brownout, railloss | as raildip, from BENCH.txt and BENCH.par | as raildip |

## The library's procedures

| procedure | returns |
|---|---|
| `read_table path` | dict column -> list (a complex pair as NAME.re, NAME.im) |
| `read_par path`, `read_par_rows path` | dict key -> number; list of lines as lists of fields |
| `col table name ?where?`, `par pars key ?where?` | a column, a par value, or an error naming what is missing |
| `interp xs ys x` | linear interpolation, xs rising or falling |
| `avg_window ts ys ta tb` | trapezoid average over [ta, tb], ends interpolated |
| `window_points ts ys ta tb` | {t y} at ta, at every sample inside and at tb |
| `span_pct xs ys xref` | 100 (max y - min y) / \|y(xref)\| |
| `comp_pct vs is vref vlo vhi` | 100 max \|i(v) - i(vref)\| / \|i(vref)\| over vlo..vhi, ends interpolated |
| `worst values`, `in_window values lo hi` | the largest; 1 if all lie in [lo, hi] |
| `settle ts rail ys vdd band_pct tfa tfb` | design review DR7: t0 where the rail first reaches min(2.7, vdd) - 1 mV; final value the average over [tfa, tfb]; max(0, last re-entry into the band - t0) |
| `rail_return ts rail vdd ta tc` | the first time in [ta, tc] that the rail, having fallen below min(2.7, vdd) - 1 mV, reaches it again |
| `recover ts rail ys vdd band_pct tw ta tc` | dict back_s peak ref of one dip: ref the average over [ta - tw, ta]; back_s from rail_return to the last exit from the band, never below 0; peak the largest y over [ta, tc] |
| `last_fall ts ys level ?ta?`, `first_rise ts ys level ?ta?` | the last fall of y through level, or its first rise, at or after ta, interpolated |
| `settle_from ts ys t0 yref band_pct tb` | max(0, last exit of y from band_pct of yref over [t0, tb] - t0); y at tb outside the band fails ("never settles") |
| `excursion_pct ts ys ta tb lo hi` | 100 max(0, (y - hi) / hi, (lo - y) / lo) over [ta, tb], samples and both ends |
| `phase_margin fs tre tim` | dict pm_deg gm_db ugf_hz; the smallest 180 + phase over all crossings of \|T\| = 1 (log f, dB interpolation); gm_db at the first -180 deg of the unwrapped phase, or `none` |

Where these differ from a literal reading of the bench list:
- The ends of a window or sweep may lie outside the data by 1e-9 of its span (a sweep to 3.6 V
  written as 3.5999999999); anything further is an error.
- span_pct divides by \|y(xref)\|, so a current of either sign gives a positive span.
- phase_margin refuses a loop whose phase at the lowest frequency lies beyond +-90 deg: T(0) must
  be real and positive, so positive feedback at DC (phase +180 deg) is an error, never a margin.
  The stb sweep must start below the loop's dominant pole.
- drift and compliance write, for each point, the worst kick (the largest) and the worst sense
  (the smallest) over that point's window; drift also writes the largest bp there.
- compliance tables must be numbered 1..K without a gap: a missing table is a run that did not
  finish, and fails.
- main and quiescent print their vout diagnostics even when a check withholds the currents: they
  are what shows why.

Tests: `tclsh tests/test_meas.tcl` from the project root (inputs in tests/cases/).

## Other measurement scripts

The scripts below measure outside post.tcl. Each has its own known-answer tests, run by `make test`.

| script | what it measures | tests |
|---|---|---|
| `rules.tcl FILE.gds ...` | LU.b (the farthest point of any N+ area outside a well from its nearest substrate tie, at most 20 um) and the wide-metal spacing rules (0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to 5 beside one wider than 0.39 um, over a run above 1 um; 0.6 um where width and run pass 10 um; 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um), on each drawn block's GDS (`make rules`); exits 1 on a violation, 2 on a file it can't read | tests/test_rules.tcl, on layouts typed out by tests/cases/rule_layouts.tcl |
| `gds.tcl` | GDSII reading and writing, used by rules.tcl, layout/finish_gds.tcl and the rule layouts | through tests/test_rules.tcl |
| `../benches/twopass.tcl BENCH` | stb, psr, line and line_held: a power-up transient, then the AC runs or rail steps from its end, judged when the operating point agrees within 1 mV at VA, VB, PG and the OTA output, and the core has started within main's band | tests/test_twopass.tcl |
| `../benches/op.tcl` | the op bench's device lists, read from the netlist signoff hands over | tests/test_op.tcl |

## The datasheet

`datasheet.tcl` writes the electrical characteristics of doc/datasheet.md (`make datasheet`):

    tclsh meas/datasheet.tcl REPORT CONFIG DOC ?SOURCE?

It reads the rows of CONFIG (signoff/iref.toml and the file it includes, in signoff's order), the
state of each row in REPORT (a signoff report.json: the spec check's items, and its notes for the
stretch rows) and every value in spec/values.csv beside REPORT. Each row gets its limit, the worst
of its values at tt_3v3_27c, the least and greatest of all its values, the worst by the margin to
its nearer limit, the view and the run folder of that worst value, and its state. A row with no
value is listed as not measured with the report's reason, or its pending reason. The table replaces
the lines between the two marker comments of DOC. A missing or garbled report or values file, a row
that the report lacks, a value that is not a number, a row of values.csv that CONFIG lacks, or a
limit that differs from the one the report judged stops it with one line on stderr, DOC unchanged.
Its tests are tests/test_datasheet.tcl.

`curves.py` draws doc/datasheet_*.png with matplotlib from the run folders of `signoff sim` at the
three corners (build/datasheet/CORNER/spec/BENCH/...): drift.txt, line.txt,
compliance_{low,high}_N.txt, startup.txt with startup.par, stb.txt, psr_{low,high}.txt with their
.par files. A missing table leaves its curve out and is named in the script's output. Each
figure's foot line names the circuit, read from the first line of each netlist in the runs'
netlists/ folders (six extracted leaves, or which cells were extracted and which schematic); a
runs folder without netlists, or corners that simulated different circuits, stops it.
