* ----------------------------------------------------------------------------
* compliance.sp  output current against output voltage
* ----------------------------------------------------------------------------
* The whole circuit, output out0 held by the bench at 1.5 V and then stepped down to 0.6 V
* in 0.15 V steps, in each range, at -40, 27 and 125 C (slow and hot is no corner of its own: DR3),
* each temperature from its own power-up transient, so that no point leans on a DC solution of the
* self-biased loop (doc/failures.md, 6 and 21); the other outputs on their loads. Each step is held
* 4 us and its current is the mean of its last 2 us. Prints (through meas/post.tcl) comp_low_pct and
* comp_high_pct, the worst |I(V) - I(1.5 V)| / I(1.5 V) over the three temperatures, and each run's
* output resistance.
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Vout0 ld0 0 pwl(0 1.5 40u 1.5
+ 44u 1.5 44.02u 1.35 48u 1.35 48.02u 1.2 52u 1.2 52.02u 1.05 56u 1.05 56.02u 0.9
+ 60u 0.9 60.02u 0.75 64u 0.75 64.02u 0.6 68u 0.6 68.02u 1.5
+ 104u 1.5 104.02u 1.35 108u 1.35 108.02u 1.2 112u 1.2 112.02u 1.05 116u 1.05 116.02u 0.9
+ 120u 0.9 120.02u 0.75 124u 0.75 124.02u 0.6 128u 0.6)
Vs0 ld0 out0 0
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
* as the main bench: VDD (core) up in 2 us, VDDIO up from 1 us to 11 us, EN at 12 us; RANGE high at
* 70 us; low-range steps from 40 us, high-range steps from 100 us
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 70u 0 70.02u {vcore})
.control
save i(vs0) v(ld0) v(xdut.xloop.va) v(xdut.xloop.xsu.kon) v(xdut.xloop.xsu.koff) v(xdut.xloop.xsu.v3)
foreach n 1 2 3
  if $n = 1
    option temp=-40
  end
  if $n = 2
    option temp=27
  end
  if $n = 3
    option temp=125
  end
  tran 20n 128u 0 50n
  let kick = v(xdut.xloop.xsu.kon) - v(xdut.xloop.xsu.koff)
  let sense = v(xdut.xloop.va) - v(xdut.xloop.xsu.v3)
  echo "vout iout kick sense" > compliance_low_{$n}.txt
  echo "vout iout kick sense" > compliance_high_{$n}.txt
  foreach k 0 1 2 3 4 5 6
    let ta = 42e-6 + 4e-6 * $k
    let tb = ta + 2e-6
    meas tran vo avg v(ld0) from=$&ta to=$&tb
    meas tran io avg i(vs0) from=$&ta to=$&tb
    meas tran kk max kick from=$&ta to=$&tb
    meas tran ss min sense from=$&ta to=$&tb
    echo "$&vo $&io $&kk $&ss" >> compliance_low_{$n}.txt
    let ta = 102e-6 + 4e-6 * $k
    let tb = ta + 2e-6
    meas tran vo avg v(ld0) from=$&ta to=$&tb
    meas tran io avg i(vs0) from=$&ta to=$&tb
    meas tran kk max kick from=$&ta to=$&tb
    meas tran ss min sense from=$&ta to=$&tb
    echo "$&vo $&io $&kk $&ss" >> compliance_high_{$n}.txt
  end
  destroy all
end
echo "vref 1.5" > compliance.par
echo "vlo 0.6" >> compliance.par
echo "vhi 1.5" >> compliance.par
.endc
.end
