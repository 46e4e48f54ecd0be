* line: the whole circuit, rail swept 3.6 down to 2.7 V (DC, each point from the last), low range and
* then high range; the outputs sit on their loads' own fixed supply, so they do not move with the
* rail (DR4). Prints (through meas/post.tcl) line_low_pct, line_high_pct ((max - min) / I(3.3 V)) and
* v(va) - v(vb) at 2.7 and 3.6 V (DR8).
.include ../top/iref_top.spice
.include fixture.spice
.csparam vcore_c = {vcore}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
* the rail at the corner's {vdd}; the sweeps below cover 2.7 to 3.6 V at every corner, from 3.6 V down,
* each first point by the transient operating point
Vrail vrail_src 0 {vdd}
Vcore vcore_src 0 {vcore}
Ven en_logic 0 {vcore}
Vrg range_logic 0 0
.include line_sweep.spi
.end
