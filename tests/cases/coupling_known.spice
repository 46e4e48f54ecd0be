* coupling_known: weighted sum 0.1280 fF, worst output IOUT0 0.0500 fF
.subckt iref_out_mirror VDDIO VSS EN RST IOUT0 IOUT1 IOUT2 IOUT3 NG
X0 IOUT0 ngf VSS VSS sg13_hv_nmos w=1u l=1u
X1 ngm NG VSS rppd l=50u w=0.5u
Cw0 EN ngf 2e-17
Cw1 ngf EN 0.03f
Cw2 VDDIO ngm 5e-16
Cw3 RST NG 2e-15
Cw4 IREF ngf 3e-15
Cw5 EN VDDIO 4e-15
Cw6 EN IOUT0 5e-17
Cw7 IOUT1 RST 3e-17
Cw8 VDDIO IOUT2 1e-17
Cw9 ngf VSS 1e-14
+
.ends iref_out_mirror
