v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
iref_startup.sch  start-up of the Banba core
------------------------------------------------------------------} -560 -980 0 0 0.3 0.3 {}
C {iopin.sym} -560 -460 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -560 -430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=VA}
C {iopin.sym} -560 -370 0 0 {name=p4 lab=MD_G}
C {iopin.sym} -560 -340 0 0 {name=p5 lab=PG}
C {ipin.sym} -560 -310 0 0 {name=p6 lab=EN}
C {ipin.sym} -560 -280 0 0 {name=p7 lab=ENB}
C {opin.sym} -560 -250 0 0 {name=p8 lab=RST}
T {sense: one core unit into Q3A..Q3H,
V3 = VBE at I / 16 per npn} -380 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -300 0 0 {name=MS3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -330 0 0 {name=l1 lab=VDDIO}
C {lab_pin.sym} -380 -300 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -340 -270 0 0 {name=l3 lab=V3}
C {lab_pin.sym} -340 -300 0 0 {name=l4 lab=VDDIO}
T {comparator: VA against V3, Y high once Q1 conducts;
tail a core unit} -220 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MST l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l5 lab=VDDIO}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=PG}
C {lab_pin.sym} -180 -270 0 0 {name=l7 lab=CT}
C {lab_pin.sym} -180 -300 0 0 {name=l8 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l9 lab=CT}
C {lab_pin.sym} -120 -300 0 0 {name=l10 lab=VA}
C {lab_pin.sym} -80 -270 0 0 {name=l11 lab=D1}
C {lab_pin.sym} -80 -300 0 0 {name=l12 lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 lab=CT}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=V3}
C {lab_pin.sym} 20 -270 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 20 -300 0 0 {name=l16 lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -160 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -190 0 0 {name=l17 lab=D1}
C {lab_pin.sym} -120 -160 0 0 {name=l18 lab=D1}
C {lab_pin.sym} -80 -130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -80 -160 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l21 lab=Y}
C {lab_pin.sym} -20 -160 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 20 -130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l24 lab=VSS}
T {Y held low in reset,
so the latch cannot set} 80 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -160 0 0 {name=MYR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 80 -160 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 120 -130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 -160 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=MYE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 180 -160 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 220 -130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -160 0 0 {name=l32 lab=VSS}
T {latch: KON high = kick on; set by Y, reset by ENB or RST;
weak pull-ups, so Y and the resets win} 380 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MLAP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l33 lab=VDDIO}
C {lab_pin.sym} 380 -300 0 0 {name=l34 lab=KON}
C {lab_pin.sym} 420 -270 0 0 {name=l35 lab=KOFF}
C {lab_pin.sym} 420 -300 0 0 {name=l36 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=MLAN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l37 lab=KOFF}
C {lab_pin.sym} 380 -160 0 0 {name=l38 lab=KON}
C {lab_pin.sym} 420 -130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MLBP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l41 lab=VDDIO}
C {lab_pin.sym} 480 -300 0 0 {name=l42 lab=KOFF}
C {lab_pin.sym} 520 -270 0 0 {name=l43 lab=KON}
C {lab_pin.sym} 520 -300 0 0 {name=l44 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=MLBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 0 {name=l45 lab=KON}
C {lab_pin.sym} 480 -160 0 0 {name=l46 lab=KOFF}
C {lab_pin.sym} 520 -130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 520 -160 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MSET l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l49 lab=KON}
C {lab_pin.sym} 580 -160 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 620 -130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 -160 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -160 0 0 {name=MRE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l53 lab=KOFF}
C {lab_pin.sym} 680 -160 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 720 -130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 -160 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MRR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=l57 lab=KOFF}
C {lab_pin.sym} 780 -160 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 820 -130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 -160 0 0 {name=l60 lab=VSS}
T {presets: the latch wakes with the kick on
after a fast rail edge} 580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -300 0 0 {name=CKON model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l61 lab=VDDIO}
C {lab_pin.sym} 620 -270 0 0 {name=l62 lab=KON}
C {sg13g2_pr/cap_cmim.sym} 720 -300 0 0 {name=CKOFF model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l63 lab=KOFF}
C {lab_pin.sym} 720 -270 0 0 {name=l64 lab=VSS}
T {kick: about 1.5 uA at 2.7 V into MD_G;
MK switched by KOFF at full swing} 980 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MKE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l65 lab=VDDIO}
C {lab_pin.sym} 980 -300 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1020 -270 0 0 {name=l67 lab=KE}
C {lab_pin.sym} 1020 -300 0 0 {name=l68 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -160 0 0 {name=MK l=14u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 0 {name=l69 lab=KE}
C {lab_pin.sym} 980 -160 0 0 {name=l70 lab=KOFF}
C {lab_pin.sym} 1020 -130 0 0 {name=l71 lab=MD_G}
C {lab_pin.sym} 1020 -160 0 0 {name=l72 lab=VDDIO}
T {clamp: a unit of MD as a diode, so the kicked
core runs at 2 x I(MK), about 1.5 x nominal} 1080 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -160 0 0 {name=MRP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 0 {name=l73 lab=MD_G}
C {lab_pin.sym} 1080 -160 0 0 {name=l74 lab=MD_G}
C {lab_pin.sym} 1120 -130 0 0 {name=l75 lab=RS}
C {lab_pin.sym} 1120 -160 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -20 0 0 {name=MRS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 0 {name=l77 lab=RS}
C {lab_pin.sym} 1080 -20 0 0 {name=l78 lab=KON}
C {lab_pin.sym} 1120 10 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 -20 0 0 {name=l80 lab=VSS}
T {EN low: MD_G to VSS, PG to VDDIO} 1180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MEN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l81 lab=MD_G}
C {lab_pin.sym} 1180 -300 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1220 -270 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 -300 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MEN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l85 lab=VDDIO}
C {lab_pin.sym} 1280 -300 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 1320 -270 0 0 {name=l87 lab=PG}
C {lab_pin.sym} 1320 -300 0 0 {name=l88 lab=VDDIO}
C {sg13g2_pr/npn13G2.sym} -360 100 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -340 70 0 0 {name=l89 lab=V3}
C {lab_pin.sym} -380 100 0 0 {name=l90 lab=V3}
C {lab_pin.sym} -340 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} -340 100 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -260 100 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -240 70 0 0 {name=l93 lab=V3}
C {lab_pin.sym} -280 100 0 0 {name=l94 lab=V3}
C {lab_pin.sym} -240 130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} -240 100 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -160 100 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -140 70 0 0 {name=l97 lab=V3}
C {lab_pin.sym} -180 100 0 0 {name=l98 lab=V3}
C {lab_pin.sym} -140 130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} -140 100 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -60 100 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -40 70 0 0 {name=l101 lab=V3}
C {lab_pin.sym} -80 100 0 0 {name=l102 lab=V3}
C {lab_pin.sym} -40 130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} -40 100 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 100 0 0 {name=Q3E model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 60 70 0 0 {name=l105 lab=V3}
C {lab_pin.sym} 20 100 0 0 {name=l106 lab=V3}
C {lab_pin.sym} 60 130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 60 100 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 100 0 0 {name=Q3F model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 160 70 0 0 {name=l109 lab=V3}
C {lab_pin.sym} 120 100 0 0 {name=l110 lab=V3}
C {lab_pin.sym} 160 130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 160 100 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 100 0 0 {name=Q3G model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 260 70 0 0 {name=l113 lab=V3}
C {lab_pin.sym} 220 100 0 0 {name=l114 lab=V3}
C {lab_pin.sym} 260 130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 260 100 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 340 100 0 0 {name=Q3H model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 360 70 0 0 {name=l117 lab=V3}
C {lab_pin.sym} 320 100 0 0 {name=l118 lab=V3}
C {lab_pin.sym} 360 130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l120 lab=VSS}
T {Q3A..Q3H: eight instances, never Nx, so each draws its own area mismatch;
selft=0, since the thermal node stalls the solver at zero current} -380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=CP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l145 lab=VDDIO}
C {lab_pin.sym} 240 330 0 0 {name=l146 lab=STV}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 300 0 0 {name=MU1 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l151 lab=VDDIO}
C {lab_pin.sym} 420 300 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 460 330 0 0 {name=l153 lab=U1}
C {lab_pin.sym} 460 300 0 0 {name=l154 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 300 0 0 {name=MU2 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l155 lab=U1}
C {lab_pin.sym} 520 300 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 560 330 0 0 {name=l157 lab=U2}
C {lab_pin.sym} 560 300 0 0 {name=l158 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MU3 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l159 lab=U2}
C {lab_pin.sym} 620 300 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 660 330 0 0 {name=l161 lab=U3}
C {lab_pin.sym} 660 300 0 0 {name=l162 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 300 0 0 {name=MU4 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l163 lab=U3}
C {lab_pin.sym} 720 300 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 760 330 0 0 {name=l165 lab=STV}
C {lab_pin.sym} 760 300 0 0 {name=l166 lab=VDDIO}
T {re-arm and RST from the core itself: a fixed rail threshold spreads
from about 1.0 V (ff, 125 C) to 2.3 V (ss, -40 C) at nA currents, while
a replica of the OTA input on a core copy tracks its drop-out} -380 200 0 0 0.2 0.2 {}
T {headroom replica: a tail copy at an eighth of MT, its input on V3 at
29 times the OTA pair's density, so that it drops out first; V3 holds
its level while a dipped rail leaves the core at reduced current} -380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 340 0 0 {name=MT2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 310 0 0 {name=l167 lab=VDDIO}
C {lab_pin.sym} -380 340 0 0 {name=l168 lab=PG}
C {lab_pin.sym} -340 370 0 0 {name=l169 lab=T2}
C {lab_pin.sym} -340 340 0 0 {name=l170 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 340 0 0 {name=MP3 l=14u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -240 310 0 0 {name=l171 lab=T2}
C {lab_pin.sym} -280 340 0 0 {name=l172 lab=V3}
C {lab_pin.sym} -240 370 0 0 {name=l173 lab=D3}
C {lab_pin.sym} -240 340 0 0 {name=l174 lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 340 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 310 0 0 {name=l175 lab=D3}
C {lab_pin.sym} -180 340 0 0 {name=l176 lab=D3}
C {lab_pin.sym} -140 370 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} -140 340 0 0 {name=l178 lab=VSS}
T {HB high once the replica carries less than MT3 (0.73 of MT2)} -100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 340 0 0 {name=MT3 l=11u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 310 0 0 {name=l179 lab=VDDIO}
C {lab_pin.sym} -80 340 0 0 {name=l180 lab=PG}
C {lab_pin.sym} -40 370 0 0 {name=l181 lab=HB}
C {lab_pin.sym} -40 340 0 0 {name=l182 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 340 0 0 {name=MN3B l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 310 0 0 {name=l183 lab=HB}
C {lab_pin.sym} 20 340 0 0 {name=l184 lab=D3}
C {lab_pin.sym} 60 370 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 60 340 0 0 {name=l186 lab=VSS}
T {STV high while the core is starved: ten replica
copies against the always-on MU stack} 120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 340 0 0 {name=MN3C l=1.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 310 0 0 {name=l187 lab=STV}
C {lab_pin.sym} 120 340 0 0 {name=l188 lab=D3}
C {lab_pin.sym} 160 370 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 160 340 0 0 {name=l190 lab=VSS}
T {RST = HB or STV} 420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 620 0 0 {name=MO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 590 0 0 {name=l191 lab=VDDIO}
C {lab_pin.sym} 420 620 0 0 {name=l192 lab=HB}
C {lab_pin.sym} 460 650 0 0 {name=l193 lab=O1}
C {lab_pin.sym} 460 620 0 0 {name=l194 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 620 0 0 {name=MO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 590 0 0 {name=l195 lab=O1}
C {lab_pin.sym} 520 620 0 0 {name=l196 lab=STV}
C {lab_pin.sym} 560 650 0 0 {name=l197 lab=OK}
C {lab_pin.sym} 560 620 0 0 {name=l198 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 760 0 0 {name=MO3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 730 0 0 {name=l199 lab=OK}
C {lab_pin.sym} 420 760 0 0 {name=l200 lab=HB}
C {lab_pin.sym} 460 790 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 460 760 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 760 0 0 {name=MO4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 730 0 0 {name=l203 lab=OK}
C {lab_pin.sym} 520 760 0 0 {name=l204 lab=STV}
C {lab_pin.sym} 560 790 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 560 760 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 620 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 590 0 0 {name=l207 lab=VDDIO}
C {lab_pin.sym} 620 620 0 0 {name=l208 lab=OK}
C {lab_pin.sym} 660 650 0 0 {name=l209 lab=RST}
C {lab_pin.sym} 660 620 0 0 {name=l210 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 760 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 730 0 0 {name=l211 lab=RST}
C {lab_pin.sym} 620 760 0 0 {name=l212 lab=OK}
C {lab_pin.sym} 660 790 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 660 760 0 0 {name=l214 lab=VSS}
T {CP: presets STV high on fast rail edges} 200 220 0 0 0.2 0.2 {}
T {hysteresis: MN3D joins MN3B while RST is low,
so RST asserts only below about 0.87 of the release current} -100 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 500 0 0 {name=MHS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 470 0 0 {name=l215 lab=HB}
C {lab_pin.sym} 20 500 0 0 {name=l216 lab=OK}
C {lab_pin.sym} 60 530 0 0 {name=l217 lab=HD}
C {lab_pin.sym} 60 500 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 500 0 0 {name=MN3D l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 470 0 0 {name=l219 lab=HD}
C {lab_pin.sym} 120 500 0 0 {name=l220 lab=D3}
C {lab_pin.sym} 160 530 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 160 500 0 0 {name=l222 lab=VSS}
