* ----------------------------------------------------------------------------
* iref_top.spice  top level of the IP
* ----------------------------------------------------------------------------
* The stb bench instantiates iref_loop and breaks the loop between OTA_OUT and MD_G, so it copies
* no wiring; iref_top ties the two.

.subckt iref_loop VDDIO VDD VSS EN RANGE IOUT0 IOUT1 IOUT2 IOUT3 OTA_OUT MD_G
* control
Xls VDDIO VDD VSS EN RANGE en_hv enb_hv rng_hv rngb_hv iref_ctrl_ls
* Banba core
Xcore VDDIO VSS va vb pg MD_G ota_tail iref icas pg iref_ptat_core
Xctat va vb VSS iref_ctat_pair
Xota VDDIO VSS va vb OTA_OUT ota_tail iref_ota
Xsu VDDIO VSS va MD_G pg en_hv enb_hv rst iref_startup
* output mirror
Xmir VDDIO VSS iref icas en_hv enb_hv rng_hv rngb_hv rst ng ncas IOUT0 IOUT1 IOUT2 IOUT3 iref_out_mirror
* Estimated wire loads of the routes between blocks, about 0.2 fF per um; each drawn block brings
* its own inner wiring in its extraction. PG already carries about 82 fF inside the core, so Cw_pg
* stands for its route to the start-up alone, at that route's 30 fF budget.
Cw_pg pg VSS 30f
Cw_va va VSS 16f
Cw_vb vb VSS 16f
Cw_ota OTA_OUT VSS 8f
Cw_mdg MD_G VSS 8f
Cw_tail ota_tail VSS 6f
Cw_iref iref VSS 20f
Cw_icas icas VSS 20f
Cw_rst rst VSS 20f
Cw_en en_hv VSS 30f
Cw_enb enb_hv VSS 30f
Cw_rng rng_hv VSS 30f
Cw_rngb rngb_hv VSS 30f
Cw_o0 IOUT0 VSS 50f
Cw_o1 IOUT1 VSS 50f
Cw_o2 IOUT2 VSS 50f
Cw_o3 IOUT3 VSS 50f
.ends iref_loop

.subckt iref_top VDDIO VDD VSS EN RANGE IOUT0 IOUT1 IOUT2 IOUT3
* the loop closed: the OTA output drives the driver gate
Xloop VDDIO VDD VSS EN RANGE IOUT0 IOUT1 IOUT2 IOUT3 ota_out ota_out iref_loop
.ends iref_top
