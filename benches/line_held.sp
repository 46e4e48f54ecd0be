* line_held: the line sweeps with every output held at {vhold} (design review DR4)
.include ../top/iref_top.spice
.include fixture.spice
.param vhold=1.5
.csparam vcore_c = {vcore}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Vhold vhold 0 {vhold}
Xl0 out0 vhold bench_hold
Xl1 out1 vhold bench_hold
Xl2 out2 vhold bench_hold
Xl3 out3 vhold bench_hold

Vrail vrail_src 0 {vdd}
Vcore vcore_src 0 {vcore}
Ven en_logic 0 {vcore}
Vrg range_logic 0 0
.include line_sweep.spi
.end
