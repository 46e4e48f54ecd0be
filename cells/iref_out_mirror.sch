v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_out_mirror: low-voltage cascode NMOS output mirror, 4 outputs x (1 base unit + 4 range units).} -800 -800 0 0 0.4 0.4 {}
T {Every unit is a bottom NMOS (11.5u/4.2u) with its own cascode (16u/2u), a separate instance identical to the reference unit MK0/MN0: the range ratio is a unit count.} -800 -760 0 0 0.25 0.25 {}
T {IREF (2 uA from a PMOS copy of the core mirror) enters at the reference cascode drain; NG is that node through the EN switch (LV cascode connection).} -800 -735 0 0 0.25 0.25 {}
T {ICAS (1 uA, same PMOS copy source) sets NCAS = VGS(cascode) + VDS(bottom target, about 0.3 V). EN low: NG and NCAS pulled to VSS; no switch carries DC current.} -800 -710 0 0 0.25 0.25 {}
C {iopin.sym} -760 -640 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -760 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -760 -580 0 0 {name=p3 lab=IREF}
C {ipin.sym} -760 -550 0 0 {name=p4 lab=ICAS}
C {ipin.sym} -760 -520 0 0 {name=p5 lab=EN}
C {ipin.sym} -760 -490 0 0 {name=p6 lab=ENB}
C {ipin.sym} -760 -460 0 0 {name=p7 lab=RNG}
C {ipin.sym} -760 -430 0 0 {name=p8 lab=RNGB}
C {iopin.sym} -760 -400 0 0 {name=p9 lab=NG}
C {iopin.sym} -760 -370 0 0 {name=p10 lab=NCAS}
C {iopin.sym} -760 -340 0 0 {name=p11 lab=IOUT0}
C {iopin.sym} -760 -310 0 0 {name=p12 lab=IOUT1}
C {iopin.sym} -760 -280 0 0 {name=p13 lab=IOUT2}
C {iopin.sym} -760 -250 0 0 {name=p14 lab=IOUT3}

T {Switches: EN transmission gate IREF to NG, pull-down of NG} -420 -520 0 0 0.25 0.25 {}
T {Transmission gates MSE1/MSE2, MSC1/MSC2, MSR1/MSR2: minimum 0.3u/0.45u. They carry no DC current (gates only), so Ron (4 to 12 kOhm,} -420 -495 0 0 0.2 0.2 {}
T {gm(MN0) x Ron at most 0.3) costs nothing; minimum gate area keeps the VDDIO-level EN and RNG gates from coupling rail ripple into NG.} -420 -475 0 0 0.2 0.2 {}
T {Pull-downs MSE3/MSC3/MSR3/MSR4: 2u/0.5u, gate at VSS-referenced ENB/RNGB, off in operation.} -420 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -400 0 0 {name=MSE1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -420 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -380 -370 0 0 {name=l3 lab=NG}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -400 0 0 {name=MSE2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -370 0 0 {name=l5 lab=NG}
C {lab_pin.sym} -270 -400 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} -230 -430 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} -230 -400 0 0 {name=l8 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -400 0 0 {name=MSE3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l9 lab=NG}
C {lab_pin.sym} -120 -400 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} -80 -370 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -80 -400 0 0 {name=l12 lab=VSS}

T {EN transmission gate ICAS to NCAS, pull-down of NCAS} 30 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -400 0 0 {name=MSC1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -430 0 0 {name=l13 lab=ICAS}
C {lab_pin.sym} 30 -400 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 70 -370 0 0 {name=l15 lab=NCAS}
C {lab_pin.sym} 70 -400 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MSC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l17 lab=NCAS}
C {lab_pin.sym} 180 -400 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 220 -430 0 0 {name=l19 lab=ICAS}
C {lab_pin.sym} 220 -400 0 0 {name=l20 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -400 0 0 {name=MSC3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -430 0 0 {name=l21 lab=NCAS}
C {lab_pin.sym} 330 -400 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 370 -370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 370 -400 0 0 {name=l24 lab=VSS}

T {RNG transmission gate NG to ngr (range-unit gate line), pull-down of ngr} 480 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 0 0 {name=MSR1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l25 lab=NG}
C {lab_pin.sym} 480 -400 0 0 {name=l26 lab=RNG}
C {lab_pin.sym} 520 -370 0 0 {name=l27 lab=ngr}
C {lab_pin.sym} 520 -400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -400 0 0 {name=MSR2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -370 0 0 {name=l29 lab=ngr}
C {lab_pin.sym} 630 -400 0 0 {name=l30 lab=RNGB}
C {lab_pin.sym} 670 -430 0 0 {name=l31 lab=NG}
C {lab_pin.sym} 670 -400 0 0 {name=l32 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MSR3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l33 lab=ngr}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=RNGB}
C {lab_pin.sym} 820 -370 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -400 0 0 {name=l36 lab=VSS}
T {MSR4 2u/0.5u: EN low also holds ngr at VSS, whatever RNG/RNGB are} 780 -300 0 0 0.2 0.2 {}
T {(with RNG = RNGB = 0 ngr would float; junction leakage lifts it to 0.76 V at 125 C).} 780 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -220 0 0 {name=MSR4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 0 {name=l61 lab=ngr}
C {lab_pin.sym} 780 -220 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 820 -190 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 820 -220 0 0 {name=l64 lab=VSS}

T {CNG: 35u x 35u cmim, about 1.8 pF: NG decoupled to VSS;} 930 -520 0 0 0.2 0.2 {}
T {so NG rises after NCAS at EN rise: output overshoot under 4% (up to 4x without it), settling near 2 us.} 930 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -400 0 0 {name=CNG model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -430 0 0 {name=l37 lab=NG}
C {lab_pin.sym} 950 -370 0 0 {name=l38 lab=VSS}
T {wire-load estimate, goes when the block is drawn:} 1150 -520 0 0 0.2 0.2 {}
T {ngr runs past the 16 range units, about 100 um} 1150 -500 0 0 0.2 0.2 {}
C {capa.sym} 1150 -400 0 0 {name=Cw_ngr m=1 value=20f}
C {lab_pin.sym} 1150 -430 0 0 {name=l39 lab=ngr}
C {lab_pin.sym} 1150 -370 0 0 {name=l40 lab=VSS}

T {Reference unit} -420 -230 0 0 0.3 0.3 {}
T {MK0 cascode 16u/2u: 2 uA, gm/Id 17.6 (14.3 at 125 C),} -700 -190 0 0 0.2 0.2 {}
T {Vdsat 0.13 V (0.16 V); L = 2u keeps Rout per unit above 0.7 GOhm and the NCAS gate load small.} -700 -170 0 0 0.2 0.2 {}
T {MN0 bottom 11.5u/4.2u: 2 uA, gm/Id 12.0 (10.2 at ff 125 C),} -700 50 0 0 0.2 0.2 {}
T {Vdsat 0.15 V (0.19 V); W L = 48 um^2 for 3-sigma output matching near 3.2%.} -700 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=MK0 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} -420 -100 0 0 {name=l42 lab=NCAS}
C {lab_pin.sym} -380 -70 0 0 {name=l43 lab=xr}
C {lab_pin.sym} -380 -100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MN0 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l45 lab=xr}
C {lab_pin.sym} -420 0 0 0 {name=l46 lab=NG}
C {lab_pin.sym} -380 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -380 0 0 0 {name=l48 lab=VSS}
C {capa.sym} -380 130 0 0 {name=Cw_xr m=1 value=2f}
C {lab_pin.sym} -380 100 0 0 {name=l49 lab=xr}
C {lab_pin.sym} -380 160 0 0 {name=l50 lab=VSS}

T {Cascode bias} -170 -230 0 0 0.3 0.3 {}
T {MBC 8u/2u: diode, 1 uA = half a cascode at half its width,} -170 -200 0 0 0.2 0.2 {}
T {so its VGS tracks the cascodes' at the same source voltage.} -170 -180 0 0 0.2 0.2 {}
T {MBT 1u/7u: triode under NCAS; VDS 0.24 to 0.38 V = the bottom VDS target} -170 50 0 0 0.2 0.2 {}
T {(Vdsat 0.14 to 0.19 V plus margin; leaves 0.22 V or more for an output cascode at 0.6 V).} -170 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -100 0 0 {name=MBC l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=l51 lab=ICAS}
C {lab_pin.sym} -170 -100 0 0 {name=l52 lab=ICAS}
C {lab_pin.sym} -130 -70 0 0 {name=l53 lab=xb}
C {lab_pin.sym} -130 -100 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 0 0 0 {name=MBT l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=l55 lab=xb}
C {lab_pin.sym} -170 0 0 0 {name=l56 lab=ICAS}
C {lab_pin.sym} -130 30 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} -130 0 0 0 {name=l58 lab=VSS}
C {capa.sym} -130 130 0 0 {name=Cw_xb m=1 value=2f}
C {lab_pin.sym} -130 100 0 0 {name=l59 lab=xb}
C {lab_pin.sym} -130 160 0 0 {name=l60 lab=VSS}
T {Cw_xr, Cw_xb and Cw<k>_<u>: wire-load estimate, goes when the block is drawn (stack midpoint, about 10 um)} -700 200 0 0 0.2 0.2 {}

T {IOUT0: base unit MK0_0/MN0_0 on NG, range units _1 to _4 on ngr; each unit identical to MK0/MN0} 180 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MK0_0 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l0_0_1 lab=IOUT0}
C {lab_pin.sym} 180 -100 0 0 {name=l0_0_2 lab=NCAS}
C {lab_pin.sym} 220 -70 0 0 {name=l0_0_3 lab=x0_0}
C {lab_pin.sym} 220 -100 0 0 {name=l0_0_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN0_0 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0_0_5 lab=x0_0}
C {lab_pin.sym} 180 0 0 0 {name=l0_0_6 lab=NG}
C {lab_pin.sym} 220 30 0 0 {name=l0_0_7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l0_0_8 lab=VSS}
C {capa.sym} 220 130 0 0 {name=Cw0_0 m=1 value=2f}
C {lab_pin.sym} 220 100 0 0 {name=l0_0_9 lab=x0_0}
C {lab_pin.sym} 220 160 0 0 {name=l0_0_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -100 0 0 {name=MK0_1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 0 {name=l0_1_1 lab=IOUT0}
C {lab_pin.sym} 320 -100 0 0 {name=l0_1_2 lab=NCAS}
C {lab_pin.sym} 360 -70 0 0 {name=l0_1_3 lab=x0_1}
C {lab_pin.sym} 360 -100 0 0 {name=l0_1_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MN0_1 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l0_1_5 lab=x0_1}
C {lab_pin.sym} 320 0 0 0 {name=l0_1_6 lab=ngr}
C {lab_pin.sym} 360 30 0 0 {name=l0_1_7 lab=VSS}
C {lab_pin.sym} 360 0 0 0 {name=l0_1_8 lab=VSS}
C {capa.sym} 360 130 0 0 {name=Cw0_1 m=1 value=2f}
C {lab_pin.sym} 360 100 0 0 {name=l0_1_9 lab=x0_1}
C {lab_pin.sym} 360 160 0 0 {name=l0_1_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MK0_2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l0_2_1 lab=IOUT0}
C {lab_pin.sym} 460 -100 0 0 {name=l0_2_2 lab=NCAS}
C {lab_pin.sym} 500 -70 0 0 {name=l0_2_3 lab=x0_2}
C {lab_pin.sym} 500 -100 0 0 {name=l0_2_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN0_2 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l0_2_5 lab=x0_2}
C {lab_pin.sym} 460 0 0 0 {name=l0_2_6 lab=ngr}
C {lab_pin.sym} 500 30 0 0 {name=l0_2_7 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l0_2_8 lab=VSS}
C {capa.sym} 500 130 0 0 {name=Cw0_2 m=1 value=2f}
C {lab_pin.sym} 500 100 0 0 {name=l0_2_9 lab=x0_2}
C {lab_pin.sym} 500 160 0 0 {name=l0_2_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -100 0 0 {name=MK0_3 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 0 {name=l0_3_1 lab=IOUT0}
C {lab_pin.sym} 600 -100 0 0 {name=l0_3_2 lab=NCAS}
C {lab_pin.sym} 640 -70 0 0 {name=l0_3_3 lab=x0_3}
C {lab_pin.sym} 640 -100 0 0 {name=l0_3_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MN0_3 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l0_3_5 lab=x0_3}
C {lab_pin.sym} 600 0 0 0 {name=l0_3_6 lab=ngr}
C {lab_pin.sym} 640 30 0 0 {name=l0_3_7 lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l0_3_8 lab=VSS}
C {capa.sym} 640 130 0 0 {name=Cw0_3 m=1 value=2f}
C {lab_pin.sym} 640 100 0 0 {name=l0_3_9 lab=x0_3}
C {lab_pin.sym} 640 160 0 0 {name=l0_3_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 0 {name=MK0_4 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -130 0 0 {name=l0_4_1 lab=IOUT0}
C {lab_pin.sym} 740 -100 0 0 {name=l0_4_2 lab=NCAS}
C {lab_pin.sym} 780 -70 0 0 {name=l0_4_3 lab=x0_4}
C {lab_pin.sym} 780 -100 0 0 {name=l0_4_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=MN0_4 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l0_4_5 lab=x0_4}
C {lab_pin.sym} 740 0 0 0 {name=l0_4_6 lab=ngr}
C {lab_pin.sym} 780 30 0 0 {name=l0_4_7 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l0_4_8 lab=VSS}
C {capa.sym} 780 130 0 0 {name=Cw0_4 m=1 value=2f}
C {lab_pin.sym} 780 100 0 0 {name=l0_4_9 lab=x0_4}
C {lab_pin.sym} 780 160 0 0 {name=l0_4_10 lab=VSS}

T {IOUT1: base unit MK1_0/MN1_0 on NG, range units _1 to _4 on ngr; each unit identical to MK0/MN0} 940 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=MK1_0 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -130 0 0 {name=l1_0_1 lab=IOUT1}
C {lab_pin.sym} 940 -100 0 0 {name=l1_0_2 lab=NCAS}
C {lab_pin.sym} 980 -70 0 0 {name=l1_0_3 lab=x1_0}
C {lab_pin.sym} 980 -100 0 0 {name=l1_0_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN1_0 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l1_0_5 lab=x1_0}
C {lab_pin.sym} 940 0 0 0 {name=l1_0_6 lab=NG}
C {lab_pin.sym} 980 30 0 0 {name=l1_0_7 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l1_0_8 lab=VSS}
C {capa.sym} 980 130 0 0 {name=Cw1_0 m=1 value=2f}
C {lab_pin.sym} 980 100 0 0 {name=l1_0_9 lab=x1_0}
C {lab_pin.sym} 980 160 0 0 {name=l1_0_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MK1_1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l1_1_1 lab=IOUT1}
C {lab_pin.sym} 1080 -100 0 0 {name=l1_1_2 lab=NCAS}
C {lab_pin.sym} 1120 -70 0 0 {name=l1_1_3 lab=x1_1}
C {lab_pin.sym} 1120 -100 0 0 {name=l1_1_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MN1_1 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l1_1_5 lab=x1_1}
C {lab_pin.sym} 1080 0 0 0 {name=l1_1_6 lab=ngr}
C {lab_pin.sym} 1120 30 0 0 {name=l1_1_7 lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l1_1_8 lab=VSS}
C {capa.sym} 1120 130 0 0 {name=Cw1_1 m=1 value=2f}
C {lab_pin.sym} 1120 100 0 0 {name=l1_1_9 lab=x1_1}
C {lab_pin.sym} 1120 160 0 0 {name=l1_1_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -100 0 0 {name=MK1_2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -130 0 0 {name=l1_2_1 lab=IOUT1}
C {lab_pin.sym} 1220 -100 0 0 {name=l1_2_2 lab=NCAS}
C {lab_pin.sym} 1260 -70 0 0 {name=l1_2_3 lab=x1_2}
C {lab_pin.sym} 1260 -100 0 0 {name=l1_2_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MN1_2 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l1_2_5 lab=x1_2}
C {lab_pin.sym} 1220 0 0 0 {name=l1_2_6 lab=ngr}
C {lab_pin.sym} 1260 30 0 0 {name=l1_2_7 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l1_2_8 lab=VSS}
C {capa.sym} 1260 130 0 0 {name=Cw1_2 m=1 value=2f}
C {lab_pin.sym} 1260 100 0 0 {name=l1_2_9 lab=x1_2}
C {lab_pin.sym} 1260 160 0 0 {name=l1_2_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -100 0 0 {name=MK1_3 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=l1_3_1 lab=IOUT1}
C {lab_pin.sym} 1360 -100 0 0 {name=l1_3_2 lab=NCAS}
C {lab_pin.sym} 1400 -70 0 0 {name=l1_3_3 lab=x1_3}
C {lab_pin.sym} 1400 -100 0 0 {name=l1_3_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MN1_3 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l1_3_5 lab=x1_3}
C {lab_pin.sym} 1360 0 0 0 {name=l1_3_6 lab=ngr}
C {lab_pin.sym} 1400 30 0 0 {name=l1_3_7 lab=VSS}
C {lab_pin.sym} 1400 0 0 0 {name=l1_3_8 lab=VSS}
C {capa.sym} 1400 130 0 0 {name=Cw1_3 m=1 value=2f}
C {lab_pin.sym} 1400 100 0 0 {name=l1_3_9 lab=x1_3}
C {lab_pin.sym} 1400 160 0 0 {name=l1_3_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -100 0 0 {name=MK1_4 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -130 0 0 {name=l1_4_1 lab=IOUT1}
C {lab_pin.sym} 1500 -100 0 0 {name=l1_4_2 lab=NCAS}
C {lab_pin.sym} 1540 -70 0 0 {name=l1_4_3 lab=x1_4}
C {lab_pin.sym} 1540 -100 0 0 {name=l1_4_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=MN1_4 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l1_4_5 lab=x1_4}
C {lab_pin.sym} 1500 0 0 0 {name=l1_4_6 lab=ngr}
C {lab_pin.sym} 1540 30 0 0 {name=l1_4_7 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l1_4_8 lab=VSS}
C {capa.sym} 1540 130 0 0 {name=Cw1_4 m=1 value=2f}
C {lab_pin.sym} 1540 100 0 0 {name=l1_4_9 lab=x1_4}
C {lab_pin.sym} 1540 160 0 0 {name=l1_4_10 lab=VSS}

T {IOUT2: base unit MK2_0/MN2_0 on NG, range units _1 to _4 on ngr; each unit identical to MK0/MN0} 1700 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -100 0 0 {name=MK2_0 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -130 0 0 {name=l2_0_1 lab=IOUT2}
C {lab_pin.sym} 1700 -100 0 0 {name=l2_0_2 lab=NCAS}
C {lab_pin.sym} 1740 -70 0 0 {name=l2_0_3 lab=x2_0}
C {lab_pin.sym} 1740 -100 0 0 {name=l2_0_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 0 0 0 {name=MN2_0 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 0 {name=l2_0_5 lab=x2_0}
C {lab_pin.sym} 1700 0 0 0 {name=l2_0_6 lab=NG}
C {lab_pin.sym} 1740 30 0 0 {name=l2_0_7 lab=VSS}
C {lab_pin.sym} 1740 0 0 0 {name=l2_0_8 lab=VSS}
C {capa.sym} 1740 130 0 0 {name=Cw2_0 m=1 value=2f}
C {lab_pin.sym} 1740 100 0 0 {name=l2_0_9 lab=x2_0}
C {lab_pin.sym} 1740 160 0 0 {name=l2_0_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -100 0 0 {name=MK2_1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -130 0 0 {name=l2_1_1 lab=IOUT2}
C {lab_pin.sym} 1840 -100 0 0 {name=l2_1_2 lab=NCAS}
C {lab_pin.sym} 1880 -70 0 0 {name=l2_1_3 lab=x2_1}
C {lab_pin.sym} 1880 -100 0 0 {name=l2_1_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 0 0 0 {name=MN2_1 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l2_1_5 lab=x2_1}
C {lab_pin.sym} 1840 0 0 0 {name=l2_1_6 lab=ngr}
C {lab_pin.sym} 1880 30 0 0 {name=l2_1_7 lab=VSS}
C {lab_pin.sym} 1880 0 0 0 {name=l2_1_8 lab=VSS}
C {capa.sym} 1880 130 0 0 {name=Cw2_1 m=1 value=2f}
C {lab_pin.sym} 1880 100 0 0 {name=l2_1_9 lab=x2_1}
C {lab_pin.sym} 1880 160 0 0 {name=l2_1_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MK2_2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l2_2_1 lab=IOUT2}
C {lab_pin.sym} 1980 -100 0 0 {name=l2_2_2 lab=NCAS}
C {lab_pin.sym} 2020 -70 0 0 {name=l2_2_3 lab=x2_2}
C {lab_pin.sym} 2020 -100 0 0 {name=l2_2_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN2_2 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l2_2_5 lab=x2_2}
C {lab_pin.sym} 1980 0 0 0 {name=l2_2_6 lab=ngr}
C {lab_pin.sym} 2020 30 0 0 {name=l2_2_7 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l2_2_8 lab=VSS}
C {capa.sym} 2020 130 0 0 {name=Cw2_2 m=1 value=2f}
C {lab_pin.sym} 2020 100 0 0 {name=l2_2_9 lab=x2_2}
C {lab_pin.sym} 2020 160 0 0 {name=l2_2_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -100 0 0 {name=MK2_3 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -130 0 0 {name=l2_3_1 lab=IOUT2}
C {lab_pin.sym} 2120 -100 0 0 {name=l2_3_2 lab=NCAS}
C {lab_pin.sym} 2160 -70 0 0 {name=l2_3_3 lab=x2_3}
C {lab_pin.sym} 2160 -100 0 0 {name=l2_3_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 0 0 0 {name=MN2_3 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l2_3_5 lab=x2_3}
C {lab_pin.sym} 2120 0 0 0 {name=l2_3_6 lab=ngr}
C {lab_pin.sym} 2160 30 0 0 {name=l2_3_7 lab=VSS}
C {lab_pin.sym} 2160 0 0 0 {name=l2_3_8 lab=VSS}
C {capa.sym} 2160 130 0 0 {name=Cw2_3 m=1 value=2f}
C {lab_pin.sym} 2160 100 0 0 {name=l2_3_9 lab=x2_3}
C {lab_pin.sym} 2160 160 0 0 {name=l2_3_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -100 0 0 {name=MK2_4 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l2_4_1 lab=IOUT2}
C {lab_pin.sym} 2260 -100 0 0 {name=l2_4_2 lab=NCAS}
C {lab_pin.sym} 2300 -70 0 0 {name=l2_4_3 lab=x2_4}
C {lab_pin.sym} 2300 -100 0 0 {name=l2_4_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 0 0 0 {name=MN2_4 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l2_4_5 lab=x2_4}
C {lab_pin.sym} 2260 0 0 0 {name=l2_4_6 lab=ngr}
C {lab_pin.sym} 2300 30 0 0 {name=l2_4_7 lab=VSS}
C {lab_pin.sym} 2300 0 0 0 {name=l2_4_8 lab=VSS}
C {capa.sym} 2300 130 0 0 {name=Cw2_4 m=1 value=2f}
C {lab_pin.sym} 2300 100 0 0 {name=l2_4_9 lab=x2_4}
C {lab_pin.sym} 2300 160 0 0 {name=l2_4_10 lab=VSS}

T {IOUT3: base unit MK3_0/MN3_0 on NG, range units _1 to _4 on ngr; each unit identical to MK0/MN0} 2460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -100 0 0 {name=MK3_0 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l3_0_1 lab=IOUT3}
C {lab_pin.sym} 2460 -100 0 0 {name=l3_0_2 lab=NCAS}
C {lab_pin.sym} 2500 -70 0 0 {name=l3_0_3 lab=x3_0}
C {lab_pin.sym} 2500 -100 0 0 {name=l3_0_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 0 0 0 {name=MN3_0 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l3_0_5 lab=x3_0}
C {lab_pin.sym} 2460 0 0 0 {name=l3_0_6 lab=NG}
C {lab_pin.sym} 2500 30 0 0 {name=l3_0_7 lab=VSS}
C {lab_pin.sym} 2500 0 0 0 {name=l3_0_8 lab=VSS}
C {capa.sym} 2500 130 0 0 {name=Cw3_0 m=1 value=2f}
C {lab_pin.sym} 2500 100 0 0 {name=l3_0_9 lab=x3_0}
C {lab_pin.sym} 2500 160 0 0 {name=l3_0_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -100 0 0 {name=MK3_1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 -130 0 0 {name=l3_1_1 lab=IOUT3}
C {lab_pin.sym} 2600 -100 0 0 {name=l3_1_2 lab=NCAS}
C {lab_pin.sym} 2640 -70 0 0 {name=l3_1_3 lab=x3_1}
C {lab_pin.sym} 2640 -100 0 0 {name=l3_1_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 0 0 0 {name=MN3_1 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 0 {name=l3_1_5 lab=x3_1}
C {lab_pin.sym} 2600 0 0 0 {name=l3_1_6 lab=ngr}
C {lab_pin.sym} 2640 30 0 0 {name=l3_1_7 lab=VSS}
C {lab_pin.sym} 2640 0 0 0 {name=l3_1_8 lab=VSS}
C {capa.sym} 2640 130 0 0 {name=Cw3_1 m=1 value=2f}
C {lab_pin.sym} 2640 100 0 0 {name=l3_1_9 lab=x3_1}
C {lab_pin.sym} 2640 160 0 0 {name=l3_1_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -100 0 0 {name=MK3_2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -130 0 0 {name=l3_2_1 lab=IOUT3}
C {lab_pin.sym} 2740 -100 0 0 {name=l3_2_2 lab=NCAS}
C {lab_pin.sym} 2780 -70 0 0 {name=l3_2_3 lab=x3_2}
C {lab_pin.sym} 2780 -100 0 0 {name=l3_2_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 0 0 0 {name=MN3_2 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 0 {name=l3_2_5 lab=x3_2}
C {lab_pin.sym} 2740 0 0 0 {name=l3_2_6 lab=ngr}
C {lab_pin.sym} 2780 30 0 0 {name=l3_2_7 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l3_2_8 lab=VSS}
C {capa.sym} 2780 130 0 0 {name=Cw3_2 m=1 value=2f}
C {lab_pin.sym} 2780 100 0 0 {name=l3_2_9 lab=x3_2}
C {lab_pin.sym} 2780 160 0 0 {name=l3_2_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -100 0 0 {name=MK3_3 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 0 {name=l3_3_1 lab=IOUT3}
C {lab_pin.sym} 2880 -100 0 0 {name=l3_3_2 lab=NCAS}
C {lab_pin.sym} 2920 -70 0 0 {name=l3_3_3 lab=x3_3}
C {lab_pin.sym} 2920 -100 0 0 {name=l3_3_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 0 0 0 {name=MN3_3 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l3_3_5 lab=x3_3}
C {lab_pin.sym} 2880 0 0 0 {name=l3_3_6 lab=ngr}
C {lab_pin.sym} 2920 30 0 0 {name=l3_3_7 lab=VSS}
C {lab_pin.sym} 2920 0 0 0 {name=l3_3_8 lab=VSS}
C {capa.sym} 2920 130 0 0 {name=Cw3_3 m=1 value=2f}
C {lab_pin.sym} 2920 100 0 0 {name=l3_3_9 lab=x3_3}
C {lab_pin.sym} 2920 160 0 0 {name=l3_3_10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -100 0 0 {name=MK3_4 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -130 0 0 {name=l3_4_1 lab=IOUT3}
C {lab_pin.sym} 3020 -100 0 0 {name=l3_4_2 lab=NCAS}
C {lab_pin.sym} 3060 -70 0 0 {name=l3_4_3 lab=x3_4}
C {lab_pin.sym} 3060 -100 0 0 {name=l3_4_4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 0 0 0 {name=MN3_4 l=4.2u w=11.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -30 0 0 {name=l3_4_5 lab=x3_4}
C {lab_pin.sym} 3020 0 0 0 {name=l3_4_6 lab=ngr}
C {lab_pin.sym} 3060 30 0 0 {name=l3_4_7 lab=VSS}
C {lab_pin.sym} 3060 0 0 0 {name=l3_4_8 lab=VSS}
C {capa.sym} 3060 130 0 0 {name=Cw3_4 m=1 value=2f}
C {lab_pin.sym} 3060 100 0 0 {name=l3_4_9 lab=x3_4}
C {lab_pin.sym} 3060 160 0 0 {name=l3_4_10 lab=VSS}
