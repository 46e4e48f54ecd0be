* coupling_garbled: a capacitor whose value is no number
.subckt iref_out_mirror VDDIO VSS EN IOUT0 IOUT1 IOUT2 IOUT3 NG
X0 IOUT3 ngf ngm VSS sg13_hv_nmos w=1u l=1u
Cw0 EN ngf 1.2x-16
.ends iref_out_mirror
