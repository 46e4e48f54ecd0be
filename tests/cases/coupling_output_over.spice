* coupling_output_over: IOUT3 0.2100 fF over budget, the filter within it
.subckt iref_out_mirror VDDIO VSS EN IOUT0 IOUT1 IOUT2 IOUT3 NG
X0 IOUT3 ngf ngm VSS sg13_hv_nmos w=1u l=1u
Cw0 EN IOUT3 1.1e-16
Cw1 IOUT3 VDDIO 1e-16
Cw2 EN ngf 1e-16
.ends iref_out_mirror
