v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_startup: start-up and power-down of the Banba core (hand-written).
Sense (DR2), diode-referred: MS3, a copy of the core's PMOS unit (I_core / 2), feeds Q3A..Q3D, four
diode-connected npn13G2 units, each at I_core / 8, so V3 = VBE(I_core / 8). The comparator MC1/MC2
(PMOS pair, tail MST, another unit copy) compares VA = VBE(Q1) with V3: VA rises above V3 only once
Q1 carries more than 1/8 of the core current, that is only once the npn conduct. In the resistor-only
region VA = I R2 stays below V3 (a logarithm beats a line at small currents), however large the current.
Y (the comparator output, 0 to its tail node) is high once started; MI turns it into Z at the rail.
Kick: while Z is high (Y low: not started, or nothing flowing, held by the weak pull-down MW1..MW4)
and EN is high, MK pulls a few uA out of PG through MKEN, so every PMOS copy conducts.
Release in the kicked state: at about 70% of the nominal current at ss, -40 C.
Running: Y high, Z low; MS3 and MST draw I_core, the weak stacks about 0.2 uA.
EN low: MEN1 holds MD_G at VSS, MEN3 lifts PG to VDDIO, MKEN cuts the kick path: nothing flows.
Every npn13G2 here is diode-connected, far below its breakdown near 1.6 V; each is simulated with
selft=0 (self-heating below 0.01 K at 1 uA, and the kit's thermal node stalls the solver at zero current).} -560 -800 0 0 0.25 0.25 {}
C {iopin.sym} -560 -460 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -560 -430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=VA}
C {iopin.sym} -560 -370 0 0 {name=p4 lab=MD_G}
C {iopin.sym} -560 -340 0 0 {name=p5 lab=PG}
C {ipin.sym} -560 -310 0 0 {name=p6 lab=EN}
C {ipin.sym} -560 -280 0 0 {name=p7 lab=ENB}
T {MS3: copy of the core's PMOS unit (4u/4u, I_core / 2) into Q3} -360 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -300 0 0 {name=MS3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -270 0 0 {name=l1 lab=V3}
C {lab_pin.sym} -380 -300 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -340 -330 0 0 {name=l3 lab=VDDIO}
C {lab_pin.sym} -340 -300 0 0 {name=l4 lab=VDDIO}
T {Q3A..Q3D: 4 separate diode-connected units (never Nx): the 10% area sigma of one unit averages,
and each unit carries I_core / 8} -360 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -360 -100 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -340 -130 0 0 {name=l5 lab=V3}
C {lab_pin.sym} -380 -100 0 0 {name=l6 lab=V3}
C {lab_pin.sym} -340 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -340 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -260 -100 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -240 -130 0 0 {name=l9 lab=V3}
C {lab_pin.sym} -280 -100 0 0 {name=l10 lab=V3}
C {lab_pin.sym} -240 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -240 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -160 -100 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -140 -130 0 0 {name=l13 lab=V3}
C {lab_pin.sym} -180 -100 0 0 {name=l14 lab=V3}
C {lab_pin.sym} -140 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -140 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -60 -100 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -40 -130 0 0 {name=l17 lab=V3}
C {lab_pin.sym} -80 -100 0 0 {name=l18 lab=V3}
C {lab_pin.sym} -40 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -40 -100 0 0 {name=l20 lab=VSS}
T {MST: comparator tail, a unit copy (I_core / 2). MC1 (VA, diode side), MC2 (V3): PMOS pair 4u/2u,
bulk on CT; Y rises when VA > V3. 20 mV or more apart in the running state at -40 C, far above their offset} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MST l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l21 lab=CT}
C {lab_pin.sym} -220 -300 0 0 {name=l22 lab=PG}
C {lab_pin.sym} -180 -330 0 0 {name=l23 lab=VDDIO}
C {lab_pin.sym} -180 -300 0 0 {name=l24 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -270 0 0 {name=l25 lab=D1}
C {lab_pin.sym} -120 -300 0 0 {name=l26 lab=VA}
C {lab_pin.sym} -80 -330 0 0 {name=l27 lab=CT}
C {lab_pin.sym} -80 -300 0 0 {name=l28 lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l29 lab=Y}
C {lab_pin.sym} -20 -300 0 0 {name=l30 lab=V3}
C {lab_pin.sym} 20 -330 0 0 {name=l31 lab=CT}
C {lab_pin.sym} 20 -300 0 0 {name=l32 lab=CT}
T {ML1 (diode), ML2: NMOS mirror load 2u/2u} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l33 lab=D1}
C {lab_pin.sym} 80 -100 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 120 -70 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 120 -100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 180 -100 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 220 -70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l40 lab=VSS}
T {MW1..MW8: weak static pull-down of Y, 8 x (0.3u / 80u) hv NMOS in series, gates at VDDIO,
about 0.12 uA, well under what the comparator sources once started (a quarter of its tail at 20 mV):
Y defaults low (kick) when no current flows, also after a collapse with EN high.
MI: inverter from Y (0 to the tail node, about 1.2 V) to Z, 2u/1u against the weak pull-up MU1..MU4
(4 x (0.3u / 80u) hv PMOS in series, gates at VSS, about 0.1 uA)} 260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MW1 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 280 -300 0 0 {name=l42 lab=VDDIO}
C {lab_pin.sym} 320 -270 0 0 {name=l43 lab=W1}
C {lab_pin.sym} 320 -300 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MW2 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l45 lab=W1}
C {lab_pin.sym} 380 -300 0 0 {name=l46 lab=VDDIO}
C {lab_pin.sym} 420 -270 0 0 {name=l47 lab=W2}
C {lab_pin.sym} 420 -300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MW3 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l49 lab=W2}
C {lab_pin.sym} 480 -300 0 0 {name=l50 lab=VDDIO}
C {lab_pin.sym} 520 -270 0 0 {name=l51 lab=W3}
C {lab_pin.sym} 520 -300 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MW4 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l53 lab=W3}
C {lab_pin.sym} 580 -300 0 0 {name=l54 lab=VDDIO}
C {lab_pin.sym} 620 -270 0 0 {name=l55 lab=W4}
C {lab_pin.sym} 620 -300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MW5 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=lw5a lab=W4}
C {lab_pin.sym} 280 -200 0 0 {name=lw5b lab=VDDIO}
C {lab_pin.sym} 320 -170 0 0 {name=lw5c lab=W5}
C {lab_pin.sym} 320 -200 0 0 {name=lw5d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MW6 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=lw6a lab=W5}
C {lab_pin.sym} 380 -200 0 0 {name=lw6b lab=VDDIO}
C {lab_pin.sym} 420 -170 0 0 {name=lw6c lab=W6}
C {lab_pin.sym} 420 -200 0 0 {name=lw6d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MW7 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=lw7a lab=W6}
C {lab_pin.sym} 480 -200 0 0 {name=lw7b lab=VDDIO}
C {lab_pin.sym} 520 -170 0 0 {name=lw7c lab=W7}
C {lab_pin.sym} 520 -200 0 0 {name=lw7d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MW8 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lw8a lab=W7}
C {lab_pin.sym} 580 -200 0 0 {name=lw8b lab=VDDIO}
C {lab_pin.sym} 620 -170 0 0 {name=lw8c lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=lw8d lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MI l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l77 lab=Z}
C {lab_pin.sym} 680 -300 0 0 {name=l78 lab=Y}
C {lab_pin.sym} 720 -270 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MU1 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l81 lab=U1}
C {lab_pin.sym} 780 -300 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 820 -330 0 0 {name=l83 lab=VDDIO}
C {lab_pin.sym} 820 -300 0 0 {name=l84 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MU2 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l85 lab=U2}
C {lab_pin.sym} 880 -300 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 920 -330 0 0 {name=l87 lab=U1}
C {lab_pin.sym} 920 -300 0 0 {name=l88 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MU3 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l89 lab=U3}
C {lab_pin.sym} 980 -300 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1020 -330 0 0 {name=l91 lab=U2}
C {lab_pin.sym} 1020 -300 0 0 {name=l92 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MU4 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l93 lab=Z}
C {lab_pin.sym} 1080 -300 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1120 -330 0 0 {name=l95 lab=U3}
C {lab_pin.sym} 1120 -300 0 0 {name=l96 lab=VDDIO}
T {MKEN: EN switch of the kick path, 1u/0.5u; MK: kick, 0.3u/40u, about 4 uA out of PG while Z is high
(about the core's own current: a gentle kick, so the copies do not overshoot into the mA range)} 300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=MKEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 300 -100 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 340 -70 0 0 {name=l59 lab=KK}
C {lab_pin.sym} 340 -100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 0 {name=MK l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=l61 lab=KK}
C {lab_pin.sym} 400 -100 0 0 {name=l62 lab=Z}
C {lab_pin.sym} 440 -70 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l64 lab=VSS}
T {MEN1: MD_G to VSS when ENB is high, 1u/0.5u; MEN3: PG to VDDIO when EN is low, 1u/0.5u.
Neither carries current while EN is high.} 500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=MEN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l65 lab=MD_G}
C {lab_pin.sym} 500 -100 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 540 -70 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 540 -100 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -100 0 0 {name=MEN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -70 0 0 {name=l69 lab=PG}
C {lab_pin.sym} 600 -100 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 640 -130 0 0 {name=l71 lab=VDDIO}
C {lab_pin.sym} 640 -100 0 0 {name=l72 lab=VDDIO}
T {Cw1, Cw2, Cw3: wire-load estimates of V3, Y and Z (about 20 um each), go when the block is drawn} 100 0 0 0 0.2 0.2 {}
C {capa.sym} 160 60 0 0 {name=Cw1 value=4f m=1}
C {lab_pin.sym} 160 30 0 0 {name=l73 lab=V3}
C {lab_pin.sym} 160 90 0 0 {name=l74 lab=VSS}
C {capa.sym} 260 60 0 0 {name=Cw2 value=4f m=1}
C {lab_pin.sym} 260 30 0 0 {name=l75 lab=Y}
C {lab_pin.sym} 260 90 0 0 {name=l76 lab=VSS}
C {capa.sym} 360 60 0 0 {name=Cw3 value=4f m=1}
C {lab_pin.sym} 360 30 0 0 {name=l97 lab=Z}
C {lab_pin.sym} 360 90 0 0 {name=l98 lab=VSS}
