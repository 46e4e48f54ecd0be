* coupling_over: weighted sum 0.2500 fF over the 0.2 fF budget, from ngm alone
.subckt iref_out_mirror VDDIO VSS EN IOUT0 IOUT1 IOUT2 IOUT3 NG
X0 IOUT3 ngf ngm VSS sg13_hv_nmos w=1u l=1u
Cw0 EN ngm 1.25f
Cw1 ngm VDDIO 0.83333333f
.ends iref_out_mirror
