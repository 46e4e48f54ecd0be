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

