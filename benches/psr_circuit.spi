* ----------------------------------------------------------------------------
* psr_circuit.spi  whole circuit with 1 V of AC on the rail
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.csparam vdd_c = {vdd}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load

* supplies and controls: DC values for the AC pass, the main bench's power-up for the start
Vrail vrail_src 0 dc {vdd} ac 1 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 dc {vcore} pwl(0 0 2u {vcore})
Ven en_logic 0 dc {vcore} pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 dc {range_hi * vcore} pwl(0 0 2u {range_hi * vcore})
