* ----------------------------------------------------------------------------
* stb_circuit.spi  OTA loop broken at the driver gate
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 oo mdg iref_loop
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load

* supplies and controls: DC values for the AC pass, the main bench's power-up for the start
Vrail vrail_src 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 dc {vcore} pwl(0 0 2u {vcore})
Ven en_logic 0 dc {vcore} pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 dc {range_hi * vcore} pwl(0 0 2u {range_hi * vcore})

* Tian probe: Vi from the OTA output to the driver gate, Ii into the OTA output
Vi mdg oo dc 0 ac 1
Ii 0 oo dc 0 ac 0
