* Bench fixture around iref_top, shared by the whole-circuit benches (included by each deck).
* The deck itself instantiates the IP and defines the sources: vrail_src (the rail), vcore_src (the core supply VDD),
* en_logic and range_logic (the core-domain register states, 0 / {vcore}).
*
* Rails: each through 1 Ohm of supply wiring.
Rrail vrail_src VDDIO 1
Rcore vcore_src VDD 1
*
* EN and RANGE: each from a core-domain buffer (two sg13_lv inverters on VDD, so the pin falls with
* VDD), through 5 kOhm of routing and 20 fF at the pin: a real source impedance with real edges.
Xben en_logic en_drv VDD 0 bench_buf
Ren en_drv EN 5k
Cen EN 0 20f
Xbrg range_logic rg_drv VDD 0 bench_buf
Rrg rg_drv RANGE 5k
Crg RANGE 0 20f
*
* The loads (DR4): each output feeds its next stage, bench_load (below); the deck instantiates the
* IP and one bench_load per output that it does not drive itself.
Vload vload 0 2.0
*
.subckt bench_load OUT VLOAD
* the next stage: a diode-connected hv PMOS (10u / 2u, a bias mirror's input) from VLOAD, a fixed
* bench supply that does not move with the rail; with 2 to 10 uA the node sits near 0.8 to 1.3 V
* at every corner. Vs is the ammeter: i(v.xl0.vs) is the output's sink current, positive.
Vs ld OUT 0
XPL ld ld VLOAD VLOAD sg13_hv_pmos w=10u l=2u ng=1 m=1
.ends bench_load
*
.subckt bench_buf IN OUT VDD VSS
* two core-domain inverters (sg13_lv, 1.2 V): the driver of a register output
XN1 mid IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 mid IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN2 OUT mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 OUT mid VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends bench_buf
*
.subckt bench_hold OUT VHOLD
* an output held at a fixed voltage (design review DR4); Vs is the ammeter, as in bench_load
Vs VHOLD OUT 0
.ends bench_hold
