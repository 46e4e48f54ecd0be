* ----------------------------------------------------------------------------
* line_circuit.spi  whole circuit on its loads, for the rail sweeps
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.csparam vcore_c = {vcore}
.csparam range_c = {range_hi * vcore}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load

* the sweeps run from 3.6 V down at every corner, so the start settles at 3.6 V
Vrail vrail_src 0 dc 3.6 pwl(0 0 1u 0 11u 3.6)
Vcore vcore_src 0 dc {vcore} pwl(0 0 2u {vcore})
Ven en_logic 0 dc {vcore} pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 dc {range_hi * vcore} pwl(0 0 2u {range_hi * vcore})
