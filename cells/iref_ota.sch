v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ota: five-transistor OTA that forces VA = VB (hand-written).
PMOS input pair (input common mode is VBE(Q1): 0.75 V at -40 C, 0.53 V at 125 C), NMOS mirror load,
tail from the core mirror (MT, 1 uA). Non-inverting input INP = VA on the diode side, inverting INN = VB:
too much core current lifts VB above VA, OUT falls and the driver MD carries less.
OUT sits at VGS(MD), one NMOS VGS above VSS, far below the tail node (VBE + VSG, about 1.4 V at tt).
Compensation: CC from OUT to VSS sets the dominant pole; loop unity gain about 0.8 MHz, below the
VB pole (about 86 kOhm with the pair's gate capacitance), phase margin about 69 deg (stb bench).} -400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -210 0 0 {name=p6 lab=TAIL}
T {M1, M2: input pair, W/L 10u/4u, 0.5 uA each in weak inversion (gm/Id about 22);
40 um^2 each for about 0.7 mV sigma of VT; bulk on TAIL (own n-well) so the
tail node stays low at 2.7 V} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=INP}
C {lab_pin.sym} -180 -330 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=TAIL}
T {M3 (diode), M4: NMOS mirror load, W/L 4u/4u, 0.5 uA each; the same unit as the
driver MD, so OUT = VGS(MD) lies near the diode's VGS and the systematic offset is small} -200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l9 lab=D1}
C {lab_pin.sym} -220 -100 0 0 {name=l10 lab=D1}
C {lab_pin.sym} -180 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -180 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=VSS}
T {CC: cap_cmim 30u x 30u (about 1.35 pF), the dominant pole at OUT, sized by the stb bench} 150 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 200 -70 0 0 {name=l18 lab=VSS}
