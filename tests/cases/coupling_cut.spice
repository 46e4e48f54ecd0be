* coupling_cut: the netlist stops before .ends
.subckt iref_out_mirror VDDIO VSS EN IOUT0 IOUT1 IOUT2 IOUT3 NG
X0 IOUT3 ngf ngm VSS sg13_hv_nmos w=1u l=1u
Cw0 EN ngf 1e-17
