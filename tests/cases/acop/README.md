# acop cases

Inputs of tests/test_acop.tcl, typed out by hand: start_*.raw are ASCII raw files of a transient
(two points; the last one has v(xdut.va) = 0.66 V, v(oo) = 0.71 V), op_*.txt one-row operating
points as ngspice's wrdata writes them. start_nan.raw has a NaN at the last point, start_short.raw
lacks the last point's last value, start_novalues.raw has no Values section, op_short.txt a row
shorter than its header.
