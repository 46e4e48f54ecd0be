v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ptat_core: PTAT core of the Banba reference (hand-written).
Q1 (1 unit) at VA; R1 in series with Q2 (8 separate units) at VB; every npn13G2 diode-connected (C = B).
Every npn13G2 is simulated with selft=0: self-heating is below 0.01 K at 1 uA, and the kit's thermal
node stalls the solver at zero current.
PMOS mirror: master MP0 is diode-connected (gate = drain = PG), its current set by the hv NMOS driver MD,
whose gate MD_G is the OTA output: PG = VDDIO - VSG by construction at every rail and temperature (DR1).
All PMOS copies are separate instances of one unit, W/L = 4u/4u, 1 uA each at the 2 uA design point,
so every ratio is a unit count: MA, MB, MR 2 units (2 uA), MT and MC 1 unit (1 uA).} -560 -720 0 0 0.25 0.25 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -560 -450 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -420 0 0 {name=p3 lab=VA}
C {iopin.sym} -560 -390 0 0 {name=p4 lab=VB}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=PG}
C {ipin.sym} -560 -330 0 0 {name=p6 lab=MD_G}
C {opin.sym} -560 -300 0 0 {name=p7 lab=OTA_TAIL}
C {opin.sym} -560 -270 0 0 {name=p8 lab=IREF}
C {opin.sym} -560 -240 0 0 {name=p9 lab=ICAS}
C {ipin.sym} -560 -210 0 0 {name=p10 lab=PGF}
T {MP0a, MP0b: master, 2 units = 2 uA; L = 4u for low CLM and
matching; VSG about 0.85 V at tt, so PG sits 0.85 V below VDDIO} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -500 0 0 {name=MP0a l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 0 {name=l1 lab=PG}
C {lab_pin.sym} -420 -500 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -380 -530 0 0 {name=l3 lab=VDDIO}
C {lab_pin.sym} -380 -500 0 0 {name=l4 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -500 0 0 {name=MP0b l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -470 0 0 {name=l5 lab=PG}
C {lab_pin.sym} -320 -500 0 0 {name=l6 lab=PG}
C {lab_pin.sym} -280 -530 0 0 {name=l7 lab=VDDIO}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=VDDIO}
T {MD1, MD2: hv NMOS driver, 2 units of the OTA load unit (4u/4u),
1 uA each, so VGS(MD) is near the OTA mirror's diode voltage} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=MD1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l9 lab=PG}
C {lab_pin.sym} -420 -300 0 0 {name=l10 lab=MD_G}
C {lab_pin.sym} -380 -270 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -380 -300 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -300 0 0 {name=MD2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l13 lab=PG}
C {lab_pin.sym} -320 -300 0 0 {name=l14 lab=MD_G}
C {lab_pin.sym} -280 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -280 -300 0 0 {name=l16 lab=VSS}
T {MAa, MAb feed VA; MBa, MBb feed VB: 2 units each (2 uA per branch)} -100 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -500 0 0 {name=MAa l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 0 {name=l17 lab=VA}
C {lab_pin.sym} -120 -500 0 0 {name=l18 lab=PG}
C {lab_pin.sym} -80 -530 0 0 {name=l19 lab=VDDIO}
C {lab_pin.sym} -80 -500 0 0 {name=l20 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MAb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l21 lab=VA}
C {lab_pin.sym} -20 -500 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 20 -530 0 0 {name=l23 lab=VDDIO}
C {lab_pin.sym} 20 -500 0 0 {name=l24 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -500 0 0 {name=MBa l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l25 lab=VB}
C {lab_pin.sym} 80 -500 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 120 -530 0 0 {name=l27 lab=VDDIO}
C {lab_pin.sym} 120 -500 0 0 {name=l28 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MBb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l29 lab=VB}
C {lab_pin.sym} 180 -500 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 220 -530 0 0 {name=l31 lab=VDDIO}
C {lab_pin.sym} 220 -500 0 0 {name=l32 lab=VDDIO}
T {MT: OTA tail, 1 unit (1 uA). MRa, MRb: output reference, 2 units (2 uA into IREF).
MC: cascode-bias branch of the output mirror, 1 unit (1 uA into ICAS).
MR and MC sit outside the loop: their gates are PGF, PG filtered outside this block (supply rejection)} 300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l33 lab=OTA_TAIL}
C {lab_pin.sym} 280 -500 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 320 -530 0 0 {name=l35 lab=VDDIO}
C {lab_pin.sym} 320 -500 0 0 {name=l36 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MRa l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l37 lab=IREF}
C {lab_pin.sym} 380 -500 0 0 {name=l38 lab=PGF}
C {lab_pin.sym} 420 -530 0 0 {name=l39 lab=VDDIO}
C {lab_pin.sym} 420 -500 0 0 {name=l40 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=MRb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} 480 -500 0 0 {name=l42 lab=PGF}
C {lab_pin.sym} 520 -530 0 0 {name=l43 lab=VDDIO}
C {lab_pin.sym} 520 -500 0 0 {name=l44 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l45 lab=ICAS}
C {lab_pin.sym} 580 -500 0 0 {name=l46 lab=PGF}
C {lab_pin.sym} 620 -530 0 0 {name=l47 lab=VDDIO}
C {lab_pin.sym} 620 -500 0 0 {name=l48 lab=VDDIO}
T {Q1: 1 unit at VA (about 0.85 uA of the 2 uA; the rest is R2A's CTAT current)} -100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -80 -280 0 0 {name=l49 lab=VA}
C {lab_pin.sym} -120 -250 0 0 {name=l50 lab=VA}
C {lab_pin.sym} -80 -220 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} -80 -250 0 0 {name=l52 lab=VSS}
T {R1: 4 series units of the rppd unit segment (w 0.5u, l 33.4u, about 17.3 kOhm each),
R1 about 69 kOhm: I_PTAT = VT ln(8) / R1, about 0.78 uA at 27 C; the length sets 2.0 uA at tt.
The same unit builds R2A and R2B (32 units each, iref_ctat_pair), so R2/R1 = 8 is a unit count;
the ratio was chosen by the drift bench on the whole circuit (0.40% bow at tt, ends level).} 100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -260 0 0 {name=R1a w=0.5e-6 l=33.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -290 0 0 {name=l53 lab=VB}
C {lab_pin.sym} 100 -230 0 0 {name=l54 lab=r1_1}
C {sg13g2_pr/rppd.sym} 160 -260 0 0 {name=R1b w=0.5e-6 l=33.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -290 0 0 {name=l55 lab=r1_1}
C {lab_pin.sym} 160 -230 0 0 {name=l56 lab=r1_2}
C {sg13g2_pr/rppd.sym} 220 -260 0 0 {name=R1c w=0.5e-6 l=33.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -290 0 0 {name=l57 lab=r1_2}
C {lab_pin.sym} 220 -230 0 0 {name=l58 lab=r1_3}
C {sg13g2_pr/rppd.sym} 280 -260 0 0 {name=R1d w=0.5e-6 l=33.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -290 0 0 {name=l59 lab=r1_3}
C {lab_pin.sym} 280 -230 0 0 {name=l60 lab=Q2C}
T {Q2a..Q2h: 8 separate units (never Nx), diode-connected, in series with R1 at VB} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -80 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 120 -110 0 0 {name=l61 lab=Q2C}
C {lab_pin.sym} 80 -80 0 0 {name=l62 lab=Q2C}
C {lab_pin.sym} 120 -50 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 120 -80 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -80 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -110 0 0 {name=l65 lab=Q2C}
C {lab_pin.sym} 180 -80 0 0 {name=l66 lab=Q2C}
C {lab_pin.sym} 220 -50 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 -80 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -80 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 -110 0 0 {name=l69 lab=Q2C}
C {lab_pin.sym} 280 -80 0 0 {name=l70 lab=Q2C}
C {lab_pin.sym} 320 -50 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 -80 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -80 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -110 0 0 {name=l73 lab=Q2C}
C {lab_pin.sym} 380 -80 0 0 {name=l74 lab=Q2C}
C {lab_pin.sym} 420 -50 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 -80 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 -80 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 -110 0 0 {name=l77 lab=Q2C}
C {lab_pin.sym} 480 -80 0 0 {name=l78 lab=Q2C}
C {lab_pin.sym} 520 -50 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 520 -80 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -80 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -110 0 0 {name=l81 lab=Q2C}
C {lab_pin.sym} 580 -80 0 0 {name=l82 lab=Q2C}
C {lab_pin.sym} 620 -50 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 620 -80 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -80 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 -110 0 0 {name=l85 lab=Q2C}
C {lab_pin.sym} 680 -80 0 0 {name=l86 lab=Q2C}
C {lab_pin.sym} 720 -50 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 720 -80 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 -80 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 -110 0 0 {name=l89 lab=Q2C}
C {lab_pin.sym} 780 -80 0 0 {name=l90 lab=Q2C}
C {lab_pin.sym} 820 -50 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 820 -80 0 0 {name=l92 lab=VSS}
