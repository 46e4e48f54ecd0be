* coupling_worst_ba: IOUT2 0.1500 fF after IOUT1 0.1200 fF, both within budget
.subckt iref_out_mirror VDDIO VSS EN IOUT0 IOUT1 IOUT2 IOUT3 NG
X0 IOUT3 ngf ngm VSS sg13_hv_nmos w=1u l=1u
Cw0 EN IOUT1 1.2e-16
Cw1 VDDIO IOUT2 1.5e-16
.ends iref_out_mirror
