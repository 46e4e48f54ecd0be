# tests/cases

Inputs of the project's tests. Every file under the case folders is written by `make_cases.tcl`
beside this file (`tclsh tests/cases/make_cases.tcl`).
The tables carry no comment line, since ngspice's wrdata format has none; the par files say so
in their first line. test_meas.tcl writes a fresh copy into a scratch folder and fails if it
differs from the committed files.

One folder a case, named BENCH_what; the folder is the DIR of `tclsh meas/post.tcl BENCH DIR`.
The signals behind each case and their known answers are described in make_cases.tcl; the
checks themselves are in test_meas.tcl. `tables/` holds inputs for read_table and read_par
alone (a table without a header, a blank line inside, a name three times, a hexadecimal field,
CRLF line ends, a par key given twice). `twopass/` holds the raw files and operating points of
tests/test_twopass.tcl (benches/twopass.tcl). `datasheet/` holds a small configuration and the
report and values of a run of it, for tests/test_datasheet.tcl (meas/datasheet.tcl). `record/`
holds a configuration and its include, with rows that name corners and `at` values and rows that
name none, for tests/test_record.tcl (sweeps/record.tcl).
The netlists `coupling_*.spice` beside this file are written by hand for tests/test_coupling.tcl
(meas/coupling.tcl). Each one's first line gives its known answer.
