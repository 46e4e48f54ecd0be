# iref_model: real-number model of iref_top

`iref_model.sv` is a timed real-number SystemVerilog model of `iref_top` (top/iref_top.spice). It
has the same pins in the same order, and its output current follows the equation below with
parameters taken from block runs at each corner. The model bench (benches/model.tcl) sets those
parameters and compares the model with the whole transistor circuit over -40 to 125 C.

## 1. Pins

The pins are listed below in port order.

| pin | type | function |
|---|---|---|
| VDDIO | input real, V | I/O rail; sets the line term and the rail monitor |
| VDD | input real, V | core supply; the IP is off below `VDD_ON` |
| VSS | input real, V | ground; every supply is taken against it |
| EN | input logic | 1: on; 0, X or Z: outputs at `I_OFF` |
| RANGE | input logic | 0: low range; 1: high range |
| IOUT0..IOUT3 | output real, A | the four sink currents, equal in the model |

The die temperature is not a pin. It is the real variable `temp_c` inside the model, set at
elaboration from the parameter `TEMP_C` and changed by a testbench as `dut.temp_c = 125.0`.

## 2. Operation

While the IP runs, each output carries

    I = I0 (1 + A1 dT + A2 dT^2) (1 + S (VDDIO - 3.3)) G0 (1 + G1 dT + G2 dT^2) R

with dT = temp_c - 27 C, R = 1 in the low range and R = R0 (1 + R1 dT + R2 dT^2) in the high
range. The first two factors are the core's current into the output mirror, the third is the
mirror's gain from its input to one output, and R is the range ratio.

The IP is ready when EN is high, VDD is at least `VDD_ON` and the rail monitor is armed. The
monitor arms when VDDIO rises through `V_START` (2.7 V) and disarms only when VDDIO falls below
`V_MON`, so a running IP rides through rails between the two. When the IP becomes ready, the
outputs stay at `I_OFF` for `T_RAIL` if the rail was the last condition met, or for `T_EN` if EN
or VDD was, and then step to their value. The wait restarts whenever readiness is lost before it
ends. The outputs fall to `I_OFF` as soon as readiness is lost.

## 3. Parameters

The parameters and their sources are listed below. Their defaults in iref_model.sv are the
values at tt_3v3_27c, and `TEMP_C` is 27 C by default.

| parameter | meaning | set from |
|---|---|---|
| I0, A1, A2 | core current at 27 C and 3.3 V, its linear and quadratic temperature terms | core run: least-squares fit over the five temperatures |
| S | relative change of the core current per volt of rail | core run: mean over temperature of the change from 3.3 V to the corner's rail (3.6 V at tt) |
| G0, G1, G2 | mirror gain, one output over the input, and its temperature terms | mirror run, low range |
| R0, R1, R2 | range ratio, high over low, and its temperature terms | mirror run |
| T_RAIL | start-up delay from the rail passing min(2.7 V, rail) to within 1% of final | start-up run |
| T_EN | start-up delay from EN rising to within 1% of final | start-up run |
| V_MON | rail at which the rail monitor asserts RST on a falling rail | start-up run |
| V_START | 2.7 V, the specification's start of the rail | fixed |
| VDD_ON | 0.54 V, half the lowest VDD; the VDD-present detector is in no block run, so this is the model's own threshold | fixed |
| I_OFF | 0 A, the off current (the circuit stays below 10 nA) | fixed |

The block runs are made by the model bench at the corner that it is given, as the table below
shows. None of them contains the whole circuit, and none of the parameters is fitted to the
whole-circuit runs that the model is compared with.

| run | circuit | stimulus | gives |
|---|---|---|---|
| mirror | iref_out_mirror alone, outputs on the benches' loads (benches/fixture.spice) | ideal 2 uA into IREF and 1 uA into ICAS, EN high, op at -40, 0, 27, 80 and 125 C in each range | G, R; the input voltages of IREF and ICAS |
| core | iref_ptat_core, iref_ctat_pair, iref_ota and iref_startup, joined and wire-loaded as in iref_top | a power-up transient at each temperature, rail at 3.3 V, then at the second rail; IREF and ICAS held at the mirror run's input voltages | I0, A1, A2, S |
| start-up | as the core run, at the corner's temperature | rail up in 1 us, EN low for 5 us, rail down to 0 V over 30 us | T_RAIL, T_EN, V_MON |

The values at each corner are listed below (`signoff sim signoff/iref.toml model --corner
CORNER`, file model.par in the run folder).

| parameter | tt_3v3_27c | ss_2v7_m40c | ff_3v6_125c |
|---|---|---|---|
| I0 | 2.00678 uA | 1.83487 uA | 2.22078 uA |
| A1 | 1.897e-5 /K | 3.489e-5 /K | 9.10e-6 /K |
| A2 | -5.673e-7 /K^2 | -5.625e-7 /K^2 | -5.765e-7 /K^2 |
| S | 2.33e-5 /V | -3.00e-4 /V | 9.92e-5 /V |
| G0 | 0.99986 | 0.99977 | 0.99995 |
| R0 | 4.99976 | 4.99971 | 4.99987 |
| T_RAIL | 1.33 us | 1.53 us | 1.37 us |
| T_EN | 1.45 us | 1.78 us | 1.47 us |
| V_MON | 1.68 V | 2.18 V | 0.88 V |

The start-up delays are those of the core alone. The whole circuit settles later (up to 9.77 us,
README section 2, row settle), because the output mirror's filtered gate line follows the core.
The model does not carry that tail.

## 4. Model bench

The bench runs the three block runs, then the model in Icarus (`iverilog -g2012`, `vvp`) through
`iref_model_run.sv` at the corner's VDDIO and VDD, and the whole circuit at the same five
temperatures, each from its own power-up transient as benches/drift.sp runs it. It prints the
parameters and the two figures below, and exits 1 with no figure when a simulation fails, a table
is missing or garbled, the core has not started, or an output leaves 0.6 to 1.5 V.

| figure | meaning |
|---|---|
| err_low_pct | largest 100 \|I_model - I_circuit\| / I_circuit over the five temperatures and four outputs, low range |
| err_high_pct | the same in the high range |

The figures at each corner are listed below, with the bench's run time on one core of a shared
machine (`signoff sim signoff/iref.toml model --corner CORNER`, extraction included).

| corner | err_low_pct | err_high_pct | run time |
|---|---|---|---|
| tt_3v3_27c | 0.0419 | 0.0062 | 87 s |
| ss_2v7_m40c | 0.0324 | 0.0249 | 81 s and 151 s in two runs |
| ff_3v6_125c | 0.0275 | 0.0085 | 81 s |

The planted fault tests/faults/mirror_clamp_on_input.patch adds a power-down clamp on the output
mirror's input in iref_top with its gate on its own drain, so it sits diode-connected beside the
mirror's input device. The block runs do not contain it and give the same parameters as without
it, while the circuit loses about 2.5% of its current. The table below lists the bench's figures
with the fault (`signoff run signoff/iref.toml --only faults`, from the fault's own runs), and the
whole circuit's currents in those runs, which stay inside main's bands.

| corner | err_low_pct | err_high_pct | low, high at the corner's temperature |
|---|---|---|---|
| tt_3v3_27c | 2.518 | 2.500 | 1.961 uA, 9.808 uA (main_low_tt at least 1.94, main_high_tt at least 9.7) |
| ss_2v7_m40c | 2.547 | 2.537 | 1.788 uA, 8.938 uA |
| ff_3v6_125c | 2.494 | 2.489 | 2.156 uA, 10.777 uA |

## 5. Use

    signoff sim signoff/iref.toml model --corner tt_3v3_27c     # the model bench at one corner
    tclsh tests/test_model.tcl                                  # the bench's measurement
    tclsh tests/test_model_tb.tcl                               # the model's own testbench

tb_iref_model.sv checks enable and disable, both ranges and their ratio, the delays from the rail
and from EN, a restart after a short EN pulse, VDD loss, rail dips above and below `V_MON`, EN
unknown, and that no output is X, Z or NaN. Its last line is `N passed, N failed`, and
tests/test_model_tb.tcl runs it for `make test`.
