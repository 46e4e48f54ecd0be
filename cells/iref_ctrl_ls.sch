v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ctrl_ls: EN and RANGE from the VDD (1.08 to 1.32 V) domain to VDDIO (2.7 to 3.6 V) levels, and a VDD-present detector that gates EN (design review DR5).} -600 -300 0 0 0.3 0.3 {}
T {EN_HV = NOR(xb, detb) and ENB_HV = NAND(x, vok): with VDD below the detector's point (0.50 to 0.85 V by corner), det is high, so EN_HV is low and ENB_HV high whatever state the EN latch holds.} -600 -260 0 0 0.25 0.25 {}
T {Static current: shifters and gates 0 (CMOS, latched); only the detector pull-up flows while VDD is present (0.11 uA tt 3.3 V, 0.18 uA at most), none with VDD absent.} -600 -230 0 0 0.25 0.25 {}
C {iopin.sym} -600 -150 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -90 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -60 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -30 0 0 {name=p5 lab=RANGE}
C {opin.sym} -600 0 0 0 {name=p6 lab=EN_HV}
C {opin.sym} -600 30 0 0 {name=p7 lab=ENB_HV}
C {opin.sym} -600 60 0 0 {name=p8 lab=RNG_HV}
C {opin.sym} -600 90 0 0 {name=p9 lab=RNGB_HV}
C {opin.sym} -600 120 0 0 {name=p10 lab=BP_HV}

T {VDD-domain inverters (lv, on VDD). Each input sees one gate; the pair gives the shifter its true and complement drives.} 0 -120 0 0 0.2 0.2 {}
T {L = 0.5u, not minimum: speed is of no use on static controls, and the longer channel cuts the leakage at ff, 125 C.} 0 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=enb_c}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {1u/0.5u: twice the NMOS width for a mid-rail trip} 40 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=enb_c}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {0.5u/0.5u} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=enb_c}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=en_c}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VDD}
T {as MI1P} 340 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=en_c}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=enb_c}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=VSS}
T {as MI1N} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MI3P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=RANGE}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=rngb_c}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VDD}
T {as MI1P} 640 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MI3N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=rngb_c}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=RANGE}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VSS}
T {as MI1N} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MI4P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=rngb_c}
C {lab_pin.sym} 920 30 0 0 {name=l26 lab=rng_c}
C {lab_pin.sym} 920 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VDD}
T {as MI1P} 940 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MI4N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=rng_c}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=rngb_c}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
T {as MI1N} 940 240 0 0 0.15 0.15 {}

T {Level shifters (hv, on VDDIO): x high when EN is high, r high when RANGE is high. No static current in either latched state.} 0 390 0 0 0.2 0.2 {}
T {The NMOS pull-down (8u/0.45u, gate at VDD) must overpower the latched PMOS (0.3u/6u, VSG = VDDIO): the latch flips at VDD = 0.72 V at ss, -40 C, 0.59 V tt, 0.41 V ff, 125 C, below the detector's release at every corner.} 0 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=x}
C {lab_pin.sym} 20 530 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=VDDIO}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VDDIO}
T {0.3u/6u: weak, long, so MN1 wins at VDD = 0.72 V, ss -40 C} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MP2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 320 530 0 0 {name=l38 lab=x}
C {lab_pin.sym} 320 470 0 0 {name=l39 lab=VDDIO}
C {lab_pin.sym} 320 500 0 0 {name=l40 lab=VDDIO}
T {as MP1} 340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l41 lab=xb}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=en_c}
C {lab_pin.sym} 20 730 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l44 lab=VSS}
T {8u/0.45u: minimum L, wide, gate only at VDD: wins over MP1 from VDD = 0.72 V} 40 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=MN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l45 lab=x}
C {lab_pin.sym} 280 700 0 0 {name=l46 lab=enb_c}
C {lab_pin.sym} 320 730 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=l48 lab=VSS}
T {as MN1} 340 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MP3 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l49 lab=r}
C {lab_pin.sym} 620 530 0 0 {name=l50 lab=rb}
C {lab_pin.sym} 620 470 0 0 {name=l51 lab=VDDIO}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=VDDIO}
T {as MP1} 640 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MP4 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l53 lab=rb}
C {lab_pin.sym} 920 530 0 0 {name=l54 lab=r}
C {lab_pin.sym} 920 470 0 0 {name=l55 lab=VDDIO}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=VDDIO}
T {as MP1} 940 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MN3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l57 lab=rb}
C {lab_pin.sym} 580 700 0 0 {name=l58 lab=rng_c}
C {lab_pin.sym} 620 730 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=l60 lab=VSS}
T {as MN1} 640 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=MN4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l61 lab=r}
C {lab_pin.sym} 880 700 0 0 {name=l62 lab=rngb_c}
C {lab_pin.sym} 920 730 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=l64 lab=VSS}
T {as MN1} 940 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CP1 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l65 lab=VDDIO}
C {lab_pin.sym} 1200 530 0 0 {name=l66 lab=xb}
T {10 fF preset: while VDDIO rises with VDD absent, xb follows the rail, so the latch wakes with EN off and never sits at mid-rail} 1220 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CP2 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l67 lab=VDDIO}
C {lab_pin.sym} 1400 630 0 0 {name=l68 lab=rb}
T {10 fF preset: the range latch wakes with RANGE low} 1420 560 0 0 0.15 0.15 {}

T {VDD-present detector (hv, on VDDIO): MD with its gate on VDD against a 0.1 uA pull-up; det high means VDD is absent.} 0 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MD l=3.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l69 lab=det}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 20 1130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l72 lab=VSS}
T {0.3u/3.5u: narrow and long, so that it needs more VDD (0.80 V ss -40 C, 0.74 V tt, 0.62 V ff 125 C) than the shifters need to flip: no glitch on EN_HV while VDD rises with EN low} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPU1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 320 1030 0 0 {name=l74 lab=pu1}
C {lab_pin.sym} 320 970 0 0 {name=l75 lab=VDDIO}
C {lab_pin.sym} 320 1000 0 0 {name=l76 lab=VDDIO}
T {MPU1..7: seven 0.3u/40u in series (280 um of channel), gates at VSS: about 0.11 uA at tt 3.3 V, at most 0.18 uA (ff, -40 C, 3.6 V); split so each is a drawable length} 280 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1000 0 0 {name=MPU2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 520 1030 0 0 {name=l78 lab=pu2}
C {lab_pin.sym} 520 970 0 0 {name=l79 lab=pu1}
C {lab_pin.sym} 520 1000 0 0 {name=l80 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MPU3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1000 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 720 1030 0 0 {name=l82 lab=pu3}
C {lab_pin.sym} 720 970 0 0 {name=l83 lab=pu2}
C {lab_pin.sym} 720 1000 0 0 {name=l84 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MPU4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 920 1030 0 0 {name=l86 lab=pu4}
C {lab_pin.sym} 920 970 0 0 {name=l87 lab=pu3}
C {lab_pin.sym} 920 1000 0 0 {name=l88 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1000 0 0 {name=MPU5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1120 1030 0 0 {name=l90 lab=pu5}
C {lab_pin.sym} 1120 970 0 0 {name=l91 lab=pu4}
C {lab_pin.sym} 1120 1000 0 0 {name=l92 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=MPU6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1320 1030 0 0 {name=l94 lab=pu6}
C {lab_pin.sym} 1320 970 0 0 {name=l95 lab=pu5}
C {lab_pin.sym} 1320 1000 0 0 {name=l96 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1200 0 0 {name=MPU7 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1320 1230 0 0 {name=l186 lab=det}
C {lab_pin.sym} 1320 1170 0 0 {name=l187 lab=pu6}
C {lab_pin.sym} 1320 1200 0 0 {name=l188 lab=VDDIO}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CD model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l97 lab=VDDIO}
C {lab_pin.sym} 1500 1030 0 0 {name=l98 lab=det}
T {20 fF to VDDIO: on a 1 us VDDIO ramp with VDD absent, det rises with the rail (the pull-up stack alone lags by volts and EN_HV would pulse to 1.5 V); any more slows the off-going edge when VDD falls} 1520 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MDIP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l99 lab=det}
C {lab_pin.sym} 20 1330 0 0 {name=l100 lab=vok}
C {lab_pin.sym} 20 1270 0 0 {name=l101 lab=VDDIO}
C {lab_pin.sym} 20 1300 0 0 {name=l102 lab=VDDIO}
T {0.3u/1u against MDIN 0.6u/0.45u: trip skewed low, so a det that lags the rail still reads VDD absent} 40 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MDIN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l103 lab=vok}
C {lab_pin.sym} -20 1500 0 0 {name=l104 lab=det}
C {lab_pin.sym} 20 1530 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=VSS}
T {0.6u/0.45u} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=MD2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l107 lab=vok}
C {lab_pin.sym} 320 1330 0 0 {name=l108 lab=detb}
C {lab_pin.sym} 320 1270 0 0 {name=l109 lab=VDDIO}
C {lab_pin.sym} 320 1300 0 0 {name=l110 lab=VDDIO}
T {1u/0.4u: detb buffers vok for the NOR} 340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MD2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l111 lab=detb}
C {lab_pin.sym} 280 1500 0 0 {name=l112 lab=vok}
C {lab_pin.sym} 320 1530 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 320 1500 0 0 {name=l114 lab=VSS}
T {0.5u/0.45u} 340 1540 0 0 0.15 0.15 {}

T {Output gates (hv, on VDDIO); each drives about 50 fF of line and the switch gates of the output mirror.} 0 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MO1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l115 lab=xb}
C {lab_pin.sym} 20 1830 0 0 {name=l116 lab=o1}
C {lab_pin.sym} 20 1770 0 0 {name=l117 lab=VDDIO}
C {lab_pin.sym} 20 1800 0 0 {name=l118 lab=VDDIO}
T {NOR series PMOS 2u/0.4u: two in series still raise 55 fF in a few ns} 40 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MO2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l119 lab=detb}
C {lab_pin.sym} 20 2030 0 0 {name=l120 lab=EN_HV}
C {lab_pin.sym} 20 1970 0 0 {name=l121 lab=o1}
C {lab_pin.sym} 20 2000 0 0 {name=l122 lab=VDDIO}
T {as MO1P} 40 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MO1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l123 lab=EN_HV}
C {lab_pin.sym} -20 2200 0 0 {name=l124 lab=xb}
C {lab_pin.sym} 20 2230 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l126 lab=VSS}
T {NOR pull-downs 0.5u/0.45u, in parallel} 40 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2200 0 0 {name=MO2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l127 lab=EN_HV}
C {lab_pin.sym} 280 2200 0 0 {name=l128 lab=detb}
C {lab_pin.sym} 320 2230 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 320 2200 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MA1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l131 lab=x}
C {lab_pin.sym} 620 1830 0 0 {name=l132 lab=ENB_HV}
C {lab_pin.sym} 620 1770 0 0 {name=l133 lab=VDDIO}
C {lab_pin.sym} 620 1800 0 0 {name=l134 lab=VDDIO}
T {NAND pull-ups 1u/0.4u, in parallel} 640 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MA2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l135 lab=vok}
C {lab_pin.sym} 920 1830 0 0 {name=l136 lab=ENB_HV}
C {lab_pin.sym} 920 1770 0 0 {name=l137 lab=VDDIO}
C {lab_pin.sym} 920 1800 0 0 {name=l138 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MA1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l139 lab=ENB_HV}
C {lab_pin.sym} 580 2000 0 0 {name=l140 lab=x}
C {lab_pin.sym} 620 2030 0 0 {name=l141 lab=a1}
C {lab_pin.sym} 620 2000 0 0 {name=l142 lab=VSS}
T {NAND series NMOS 1u/0.45u} 640 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MA2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l143 lab=a1}
C {lab_pin.sym} 580 2200 0 0 {name=l144 lab=vok}
C {lab_pin.sym} 620 2230 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 620 2200 0 0 {name=l146 lab=VSS}
T {Range outputs, break-before-make: RNG_HV = NOR(rb, RNGB_HV), RNGB_HV = NOR(r, RNG_HV)} 1200 1700 0 0 0.2 0.2 {}
T {Each rises only after the other has fallen, so the range switches in the output mirror never conduct together.} 1200 1725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MB1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=lt1 lab=VDDIO}
C {lab_pin.sym} 1180 1800 0 0 {name=lt2 lab=rb}
C {lab_pin.sym} 1220 1830 0 0 {name=lt3 lab=b1}
C {lab_pin.sym} 1220 1800 0 0 {name=lt4 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1900 0 0 {name=MB3P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=lt5 lab=b1}
C {lab_pin.sym} 1180 1900 0 0 {name=lt6 lab=RNGB_HV}
C {lab_pin.sym} 1220 1930 0 0 {name=lt7 lab=RNG_HV}
C {lab_pin.sym} 1220 1900 0 0 {name=lt8 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2050 0 0 {name=MB1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2020 0 0 {name=lt9 lab=RNG_HV}
C {lab_pin.sym} 1180 2050 0 0 {name=lt10 lab=rb}
C {lab_pin.sym} 1220 2080 0 0 {name=lt11 lab=VSS}
C {lab_pin.sym} 1220 2050 0 0 {name=lt12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 2050 0 0 {name=MB3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 2020 0 0 {name=lt13 lab=RNG_HV}
C {lab_pin.sym} 1330 2050 0 0 {name=lt14 lab=RNGB_HV}
C {lab_pin.sym} 1370 2080 0 0 {name=lt15 lab=VSS}
C {lab_pin.sym} 1370 2050 0 0 {name=lt16 lab=VSS}
T {series PMOS 2u/0.4u, NMOS 0.5u/0.45u; one NOR per latch node, equal loads} 1240 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=MB2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=lt17 lab=VDDIO}
C {lab_pin.sym} 1480 1800 0 0 {name=lt18 lab=r}
C {lab_pin.sym} 1520 1830 0 0 {name=lt19 lab=b2}
C {lab_pin.sym} 1520 1800 0 0 {name=lt20 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1900 0 0 {name=MB4P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 0 {name=lt21 lab=b2}
C {lab_pin.sym} 1480 1900 0 0 {name=lt22 lab=RNG_HV}
C {lab_pin.sym} 1520 1930 0 0 {name=lt23 lab=RNGB_HV}
C {lab_pin.sym} 1520 1900 0 0 {name=lt24 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2050 0 0 {name=MB2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2020 0 0 {name=lt25 lab=RNGB_HV}
C {lab_pin.sym} 1480 2050 0 0 {name=lt26 lab=r}
C {lab_pin.sym} 1520 2080 0 0 {name=lt27 lab=VSS}
C {lab_pin.sym} 1520 2050 0 0 {name=lt28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 2050 0 0 {name=MB4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 2020 0 0 {name=lt29 lab=RNGB_HV}
C {lab_pin.sym} 1630 2050 0 0 {name=lt30 lab=RNG_HV}
C {lab_pin.sym} 1670 2080 0 0 {name=lt31 lab=VSS}
C {lab_pin.sym} 1670 2050 0 0 {name=lt32 lab=VSS}
T {Filter bypass BP_HV = EN_HV.edb + RNG_HV.rdb + RNGB_HV.rdt: high for a while after EN rises and after every range edge} 0 2400 0 0 0.2 0.2 {}
T {ed lags EN_HV and rd lags RNG_HV through 5.4 MOhm of rhigh into 4.2 pF; MTE empties ed whenever EN is low, so a short EN pulse restarts the timer.} 0 2425 0 0 0.15 0.15 {}
T {Bypass after EN rise about 20 us at tt (14 us ff, 125 C; 33 us ss, -40 C), after a range edge 6 to 19 us; rhigh's own spread sets it, and its} 0 2445 0 0 0.15 0.15 {}
T {negative TC makes it longest where the start-up is slowest.} 0 2465 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 60 2550 0 0 {name=RTE1 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2520 0 0 {name=lt33 lab=EN_HV}
C {lab_pin.sym} 60 2580 0 0 {name=lt34 lab=te_1}
C {sg13g2_pr/rhigh.sym} 120 2550 0 0 {name=RTE2 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2520 0 0 {name=lt35 lab=te_1}
C {lab_pin.sym} 120 2580 0 0 {name=lt36 lab=te_2}
C {sg13g2_pr/rhigh.sym} 180 2550 0 0 {name=RTE3 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 2520 0 0 {name=lt37 lab=te_2}
C {lab_pin.sym} 180 2580 0 0 {name=lt38 lab=te_3}
C {sg13g2_pr/rhigh.sym} 240 2550 0 0 {name=RTE4 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2520 0 0 {name=lt39 lab=te_3}
C {lab_pin.sym} 240 2580 0 0 {name=lt40 lab=ed}
C {sg13g2_pr/cap_cmim.sym} 300 2550 0 0 {name=CTE model=cap_cmim w=53e-6 l=53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2520 0 0 {name=lt41 lab=ed}
C {lab_pin.sym} 300 2580 0 0 {name=lt42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2550 0 0 {name=MTE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2520 0 0 {name=lt43 lab=ed}
C {lab_pin.sym} 380 2550 0 0 {name=lt44 lab=ENB_HV}
C {lab_pin.sym} 420 2580 0 0 {name=lt45 lab=VSS}
C {lab_pin.sym} 420 2550 0 0 {name=lt46 lab=VSS}
C {sg13g2_pr/rhigh.sym} 560 2550 0 0 {name=RTR1 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2520 0 0 {name=lt47 lab=RNG_HV}
C {lab_pin.sym} 560 2580 0 0 {name=lt48 lab=tr_1}
C {sg13g2_pr/rhigh.sym} 620 2550 0 0 {name=RTR2 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2520 0 0 {name=lt49 lab=tr_1}
C {lab_pin.sym} 620 2580 0 0 {name=lt50 lab=tr_2}
C {sg13g2_pr/rhigh.sym} 680 2550 0 0 {name=RTR3 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2520 0 0 {name=lt51 lab=tr_2}
C {lab_pin.sym} 680 2580 0 0 {name=lt52 lab=tr_3}
C {sg13g2_pr/rhigh.sym} 740 2550 0 0 {name=RTR4 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 2520 0 0 {name=lt53 lab=tr_3}
C {lab_pin.sym} 740 2580 0 0 {name=lt54 lab=rd}
C {sg13g2_pr/cap_cmim.sym} 800 2550 0 0 {name=CTR model=cap_cmim w=53e-6 l=53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2520 0 0 {name=lt55 lab=rd}
C {lab_pin.sym} 800 2580 0 0 {name=lt56 lab=VSS}
T {Slow-input inverters: long channels bound the crossing current while ed and rd ramp. MIEP/MIEN trip high (about 0.6 VDDIO) to stretch the EN bypass.} 0 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2750 0 0 {name=MIEP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2720 0 0 {name=lt57 lab=VDDIO}
C {lab_pin.sym} -20 2750 0 0 {name=lt58 lab=ed}
C {lab_pin.sym} 20 2780 0 0 {name=lt59 lab=edb}
C {lab_pin.sym} 20 2750 0 0 {name=lt60 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=MIEN l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=lt61 lab=edb}
C {lab_pin.sym} -20 2900 0 0 {name=lt62 lab=ed}
C {lab_pin.sym} 20 2930 0 0 {name=lt63 lab=VSS}
C {lab_pin.sym} 20 2900 0 0 {name=lt64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2750 0 0 {name=MIRP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2720 0 0 {name=lt65 lab=VDDIO}
C {lab_pin.sym} 180 2750 0 0 {name=lt66 lab=rd}
C {lab_pin.sym} 220 2780 0 0 {name=lt67 lab=rdb}
C {lab_pin.sym} 220 2750 0 0 {name=lt68 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2900 0 0 {name=MIRN l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=lt69 lab=rdb}
C {lab_pin.sym} 180 2900 0 0 {name=lt70 lab=rd}
C {lab_pin.sym} 220 2930 0 0 {name=lt71 lab=VSS}
C {lab_pin.sym} 220 2900 0 0 {name=lt72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2750 0 0 {name=MITP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2720 0 0 {name=lt73 lab=VDDIO}
C {lab_pin.sym} 380 2750 0 0 {name=lt74 lab=rdb}
C {lab_pin.sym} 420 2780 0 0 {name=lt75 lab=rdt}
C {lab_pin.sym} 420 2750 0 0 {name=lt76 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2900 0 0 {name=MITN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2870 0 0 {name=lt77 lab=rdt}
C {lab_pin.sym} 380 2900 0 0 {name=lt78 lab=rdb}
C {lab_pin.sym} 420 2930 0 0 {name=lt79 lab=VSS}
C {lab_pin.sym} 420 2900 0 0 {name=lt80 lab=VSS}
T {AOI222 to bpb, 0.5u/0.45u NMOS, 1u/0.4u PMOS} 600 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2900 0 0 {name=MA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2870 0 0 {name=lt81 lab=bpb}
C {lab_pin.sym} 580 2900 0 0 {name=lt82 lab=EN_HV}
C {lab_pin.sym} 620 2930 0 0 {name=lt83 lab=s1}
C {lab_pin.sym} 620 2900 0 0 {name=lt84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3050 0 0 {name=MA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3020 0 0 {name=lt85 lab=s1}
C {lab_pin.sym} 580 3050 0 0 {name=lt86 lab=edb}
C {lab_pin.sym} 620 3080 0 0 {name=lt87 lab=VSS}
C {lab_pin.sym} 620 3050 0 0 {name=lt88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 2900 0 0 {name=MA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2870 0 0 {name=lt89 lab=bpb}
C {lab_pin.sym} 730 2900 0 0 {name=lt90 lab=RNG_HV}
C {lab_pin.sym} 770 2930 0 0 {name=lt91 lab=s2}
C {lab_pin.sym} 770 2900 0 0 {name=lt92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 3050 0 0 {name=MA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 3020 0 0 {name=lt93 lab=s2}
C {lab_pin.sym} 730 3050 0 0 {name=lt94 lab=rdb}
C {lab_pin.sym} 770 3080 0 0 {name=lt95 lab=VSS}
C {lab_pin.sym} 770 3050 0 0 {name=lt96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2900 0 0 {name=MA5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2870 0 0 {name=lt97 lab=bpb}
C {lab_pin.sym} 880 2900 0 0 {name=lt98 lab=RNGB_HV}
C {lab_pin.sym} 920 2930 0 0 {name=lt99 lab=s3}
C {lab_pin.sym} 920 2900 0 0 {name=lt100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3050 0 0 {name=MA6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3020 0 0 {name=lt101 lab=s3}
C {lab_pin.sym} 880 3050 0 0 {name=lt102 lab=rdt}
C {lab_pin.sym} 920 3080 0 0 {name=lt103 lab=VSS}
C {lab_pin.sym} 920 3050 0 0 {name=lt104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2750 0 0 {name=MA7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2720 0 0 {name=lt105 lab=VDDIO}
C {lab_pin.sym} 580 2750 0 0 {name=lt106 lab=EN_HV}
C {lab_pin.sym} 620 2780 0 0 {name=lt107 lab=p1}
C {lab_pin.sym} 620 2750 0 0 {name=lt108 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 2750 0 0 {name=MA8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 2720 0 0 {name=lt109 lab=VDDIO}
C {lab_pin.sym} 730 2750 0 0 {name=lt110 lab=edb}
C {lab_pin.sym} 770 2780 0 0 {name=lt111 lab=p1}
C {lab_pin.sym} 770 2750 0 0 {name=lt112 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2750 0 0 {name=MA9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2720 0 0 {name=lt113 lab=p1}
C {lab_pin.sym} 880 2750 0 0 {name=lt114 lab=RNG_HV}
C {lab_pin.sym} 920 2780 0 0 {name=lt115 lab=p2}
C {lab_pin.sym} 920 2750 0 0 {name=lt116 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 2750 0 0 {name=MA10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 2720 0 0 {name=lt117 lab=p1}
C {lab_pin.sym} 1030 2750 0 0 {name=lt118 lab=rdb}
C {lab_pin.sym} 1070 2780 0 0 {name=lt119 lab=p2}
C {lab_pin.sym} 1070 2750 0 0 {name=lt120 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2750 0 0 {name=MA11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2720 0 0 {name=lt121 lab=p2}
C {lab_pin.sym} 1180 2750 0 0 {name=lt122 lab=RNGB_HV}
C {lab_pin.sym} 1220 2780 0 0 {name=lt123 lab=bpb}
C {lab_pin.sym} 1220 2750 0 0 {name=lt124 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 2750 0 0 {name=MA12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2720 0 0 {name=lt125 lab=p2}
C {lab_pin.sym} 1330 2750 0 0 {name=lt126 lab=rdt}
C {lab_pin.sym} 1370 2780 0 0 {name=lt127 lab=bpb}
C {lab_pin.sym} 1370 2750 0 0 {name=lt128 lab=VDDIO}
T {BP_HV driver 0.3u/4u: slow edges on the bypass switches keep their charge on NGF small} 1500 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2750 0 0 {name=MBPP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2720 0 0 {name=lt129 lab=VDDIO}
C {lab_pin.sym} 1480 2750 0 0 {name=lt130 lab=bpb}
C {lab_pin.sym} 1520 2780 0 0 {name=lt131 lab=BP_HV}
C {lab_pin.sym} 1520 2750 0 0 {name=lt132 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2900 0 0 {name=MBPN l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2870 0 0 {name=lt133 lab=BP_HV}
C {lab_pin.sym} 1480 2900 0 0 {name=lt134 lab=bpb}
C {lab_pin.sym} 1520 2930 0 0 {name=lt135 lab=VSS}
C {lab_pin.sym} 1520 2900 0 0 {name=lt136 lab=VSS}
T {Wire-load estimates of the timer and gate nodes, about 25 um each} 1700 2400 0 0 0.15 0.15 {}
C {capa.sym} 1700 2550 0 0 {name=Cw_edb value=5f m=1}
C {lab_pin.sym} 1700 2520 0 0 {name=lt137 lab=edb}
C {lab_pin.sym} 1700 2580 0 0 {name=lt138 lab=VSS}
C {capa.sym} 1800 2550 0 0 {name=Cw_rdb value=5f m=1}
C {lab_pin.sym} 1800 2520 0 0 {name=lt139 lab=rdb}
C {lab_pin.sym} 1800 2580 0 0 {name=lt140 lab=VSS}
C {capa.sym} 1900 2550 0 0 {name=Cw_rdt value=5f m=1}
C {lab_pin.sym} 1900 2520 0 0 {name=lt141 lab=rdt}
C {lab_pin.sym} 1900 2580 0 0 {name=lt142 lab=VSS}
C {capa.sym} 2000 2550 0 0 {name=Cw_bpb value=5f m=1}
C {lab_pin.sym} 2000 2520 0 0 {name=lt143 lab=bpb}
C {lab_pin.sym} 2000 2580 0 0 {name=lt144 lab=VSS}
C {capa.sym} 2100 2550 0 0 {name=Cw_p1 value=5f m=1}
C {lab_pin.sym} 2100 2520 0 0 {name=lt145 lab=p1}
C {lab_pin.sym} 2100 2580 0 0 {name=lt146 lab=VSS}
C {capa.sym} 2200 2550 0 0 {name=Cw_p2 value=5f m=1}
C {lab_pin.sym} 2200 2520 0 0 {name=lt147 lab=p2}
C {lab_pin.sym} 2200 2580 0 0 {name=lt148 lab=VSS}
C {capa.sym} 2300 2550 0 0 {name=Cw_s1 value=5f m=1}
C {lab_pin.sym} 2300 2520 0 0 {name=lt149 lab=s1}
C {lab_pin.sym} 2300 2580 0 0 {name=lt150 lab=VSS}
C {capa.sym} 2400 2550 0 0 {name=Cw_s2 value=5f m=1}
C {lab_pin.sym} 2400 2520 0 0 {name=lt151 lab=s2}
C {lab_pin.sym} 2400 2580 0 0 {name=lt152 lab=VSS}
C {capa.sym} 2500 2550 0 0 {name=Cw_s3 value=5f m=1}
C {lab_pin.sym} 2500 2520 0 0 {name=lt153 lab=s3}
C {lab_pin.sym} 2500 2580 0 0 {name=lt154 lab=VSS}
C {capa.sym} 2600 2550 0 0 {name=Cw_b1 value=5f m=1}
C {lab_pin.sym} 2600 2520 0 0 {name=lt155 lab=b1}
C {lab_pin.sym} 2600 2580 0 0 {name=lt156 lab=VSS}
C {capa.sym} 2700 2550 0 0 {name=Cw_b2 value=5f m=1}
C {lab_pin.sym} 2700 2520 0 0 {name=lt157 lab=b2}
C {lab_pin.sym} 2700 2580 0 0 {name=lt158 lab=VSS}

T {Wire-load estimates, go when the block is drawn (about 0.2 fF per um of expected wire)} 2000 -100 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l163 lab=x}
C {lab_pin.sym} 2000 30 0 0 {name=l164 lab=VSS}
C {capa.sym} 2200 0 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l165 lab=xb}
C {lab_pin.sym} 2200 30 0 0 {name=l166 lab=VSS}
C {capa.sym} 2400 0 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l167 lab=r}
C {lab_pin.sym} 2400 30 0 0 {name=l168 lab=VSS}
C {capa.sym} 2600 0 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l169 lab=rb}
C {lab_pin.sym} 2600 30 0 0 {name=l170 lab=VSS}
T {x, xb, r, rb: latch to gates, about 25 um each} 2000 60 0 0 0.15 0.15 {}
C {capa.sym} 2000 200 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l171 lab=det}
C {lab_pin.sym} 2000 230 0 0 {name=l172 lab=VSS}
C {capa.sym} 2200 200 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l173 lab=vok}
C {lab_pin.sym} 2200 230 0 0 {name=l174 lab=VSS}
C {capa.sym} 2400 200 0 0 {name=Cw7 value=3f m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l175 lab=detb}
C {lab_pin.sym} 2400 230 0 0 {name=l176 lab=VSS}
T {det (stack end to MD and the inverter) 25 um; vok, detb 15 um} 2000 260 0 0 0.15 0.15 {}
C {capa.sym} 2000 400 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l177 lab=en_c}
C {lab_pin.sym} 2000 430 0 0 {name=l178 lab=VSS}
C {capa.sym} 2200 400 0 0 {name=Cw9 value=5f m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l179 lab=enb_c}
C {lab_pin.sym} 2200 430 0 0 {name=l180 lab=VSS}
C {capa.sym} 2400 400 0 0 {name=Cw10 value=5f m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l181 lab=rng_c}
C {lab_pin.sym} 2400 430 0 0 {name=l182 lab=VSS}
C {capa.sym} 2600 400 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 2600 370 0 0 {name=l183 lab=rngb_c}
C {lab_pin.sym} 2600 430 0 0 {name=l184 lab=VSS}
T {en_c, enb_c, rng_c, rngb_c: VDD-domain inverters across the well boundary to the shifter pull-downs, about 25 um each} 2000 460 0 0 0.15 0.15 {}
