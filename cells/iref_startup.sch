v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_startup: start-up and power-down of the Banba core (hand-written).
Sense (DR2): QS1, QS2 (2 npn13G2 units, base on VA) carry twice Q1's current, that is the current of the npn
only, near zero in the resistor-only region however large the resistor current. MPD/MPK copy it into X,
where MNK (gate on MD_G, a copy of the driver) sinks about I_core/8. X is high only once the npn conduct:
2 I_Q1 > I_core/8 + I_W, that is Q1 carrying more than about 6% of the core current.
Kick: while X is low and EN is high, MK lifts MD_G, so MD pulls PG down and every copy conducts.
Release, in the kicked state: at about 70% of the nominal current at ss, -40 C, 55% at ff, 125 C.
In the running state X sits at VDDIO; only the sense branch (MPD, MPK, MNK, MW) draws current, about 2 uA.
EN low: MEN1 holds MD_G at VSS, MEN3 lifts PG to VDDIO, MEN2 holds X low (ready to kick),
MKEN cuts the kick path, so the core is released to zero and nothing flows.} -560 -720 0 0 0.25 0.25 {}
C {iopin.sym} -560 -460 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -560 -430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=VA}
C {iopin.sym} -560 -370 0 0 {name=p4 lab=MD_G}
C {iopin.sym} -560 -340 0 0 {name=p5 lab=PG}
C {ipin.sym} -560 -310 0 0 {name=p6 lab=EN}
C {ipin.sym} -560 -280 0 0 {name=p7 lab=ENB}
T {QS1, QS2: 2 separate units (never Nx), so the 10% area sigma of one unit averages} -360 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -360 -100 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -340 -130 0 0 {name=l1 lab=SC}
C {lab_pin.sym} -380 -100 0 0 {name=l2 lab=VA}
C {lab_pin.sym} -340 -70 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -340 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -260 -100 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -240 -130 0 0 {name=l5 lab=SC}
C {lab_pin.sym} -280 -100 0 0 {name=l6 lab=VA}
C {lab_pin.sym} -240 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -240 -100 0 0 {name=l8 lab=VSS}
T {MPD (diode), MPK: 1:1 PMOS mirror, W/L 4u/4u (the core's PMOS unit); MPD keeps QS
out of saturation (VCE = VDDIO - VSG), so QS draws no extra base current from VA} -360 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -300 0 0 {name=MPD l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -270 0 0 {name=l9 lab=SC}
C {lab_pin.sym} -380 -300 0 0 {name=l10 lab=SC}
C {lab_pin.sym} -340 -330 0 0 {name=l11 lab=VDDIO}
C {lab_pin.sym} -340 -300 0 0 {name=l12 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MPK l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l13 lab=X}
C {lab_pin.sym} -220 -300 0 0 {name=l14 lab=SC}
C {lab_pin.sym} -180 -330 0 0 {name=l15 lab=VDDIO}
C {lab_pin.sym} -180 -300 0 0 {name=l16 lab=VDDIO}
T {MNK: W/L 1u/4u, a quarter of one driver unit (MD is 2 units of 4u/4u), so it sinks about I_core/8} -100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -100 0 0 {name=MNK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=l17 lab=X}
C {lab_pin.sym} -120 -100 0 0 {name=l18 lab=MD_G}
C {lab_pin.sym} -80 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -80 -100 0 0 {name=l20 lab=VSS}
T {MW1..MW4: weak static pull-down of X, 4 x (0.3u / 80u) in series, about 0.3 uA at 3.3 V:
X defaults low (kick) when no current flows, also after a collapse with EN high} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -100 0 0 {name=MW1 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 0 {name=l21 lab=X}
C {lab_pin.sym} 40 -100 0 0 {name=l22 lab=VDDIO}
C {lab_pin.sym} 80 -70 0 0 {name=l23 lab=W1}
C {lab_pin.sym} 80 -100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -100 0 0 {name=MW2 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 0 {name=l25 lab=W1}
C {lab_pin.sym} 140 -100 0 0 {name=l26 lab=VDDIO}
C {lab_pin.sym} 180 -70 0 0 {name=l27 lab=W2}
C {lab_pin.sym} 180 -100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -100 0 0 {name=MW3 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l29 lab=W2}
C {lab_pin.sym} 240 -100 0 0 {name=l30 lab=VDDIO}
C {lab_pin.sym} 280 -70 0 0 {name=l31 lab=W3}
C {lab_pin.sym} 280 -100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -100 0 0 {name=MW4 l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -130 0 0 {name=l33 lab=W3}
C {lab_pin.sym} 340 -100 0 0 {name=l34 lab=VDDIO}
C {lab_pin.sym} 380 -70 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l36 lab=VSS}
T {MKEN: EN-gated switch of the kick path (on when ENB is low); MK: kick, W/L 0.5u/10u,
a few uA into MD_G while X is low, enough to lift MD_G past VGS(MD) in about 1 us} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -300 0 0 {name=MKEN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -270 0 0 {name=l37 lab=KK}
C {lab_pin.sym} 40 -300 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 80 -330 0 0 {name=l39 lab=VDDIO}
C {lab_pin.sym} 80 -300 0 0 {name=l40 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MK l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l41 lab=MD_G}
C {lab_pin.sym} 180 -300 0 0 {name=l42 lab=X}
C {lab_pin.sym} 220 -330 0 0 {name=l43 lab=KK}
C {lab_pin.sym} 220 -300 0 0 {name=l44 lab=VDDIO}
T {MEN1, MEN2: power-down pull-downs of MD_G and X (on when ENB is high), 1u/0.5u;
MEN3: PG to VDDIO when EN is low, 1u/0.5u. None carries current while EN is high.} 340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -300 0 0 {name=MEN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l45 lab=MD_G}
C {lab_pin.sym} 340 -300 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 380 -270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -300 0 0 {name=MEN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l49 lab=X}
C {lab_pin.sym} 440 -300 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 480 -270 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 480 -300 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=MEN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -270 0 0 {name=l53 lab=PG}
C {lab_pin.sym} 540 -300 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 580 -330 0 0 {name=l55 lab=VDDIO}
C {lab_pin.sym} 580 -300 0 0 {name=l56 lab=VDDIO}
T {Cw1, Cw2: wire-load estimates of SC and X (about 20 um each), go when the block is drawn} 40 0 0 0 0.2 0.2 {}
C {capa.sym} 100 60 0 0 {name=Cw1 value=4f m=1}
C {lab_pin.sym} 100 30 0 0 {name=l57 lab=SC}
C {lab_pin.sym} 100 90 0 0 {name=l58 lab=VSS}
C {capa.sym} 200 60 0 0 {name=Cw2 value=4f m=1}
C {lab_pin.sym} 200 30 0 0 {name=l59 lab=X}
C {lab_pin.sym} 200 90 0 0 {name=l60 lab=VSS}
