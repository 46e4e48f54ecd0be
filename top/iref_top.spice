* ----------------------------------------------------------------------------
* iref_top.spice  top level of the IP
* ----------------------------------------------------------------------------
* Top level (hand-written SPICE).
* Two levels: iref_loop holds the six leaf blocks and the estimated wire loads of the nets between
* them, with the OTA output (OTA_OUT) and the driver gate (MD_G) as two ports; iref_top ties them.
* The stb bench instantiates iref_loop and breaks the loop between those two ports, so it copies no
* wiring. Leaf blocks are xschem schematics in cells/, netlisted by `make netlist`.
*
* Pins of iref_top (architecture.md, "Pins of iref_top"):
*   VDDIO  2.7 to 3.6 V I/O rail, feeds every analog block
*   VDD    1.08 to 1.32 V core supply, feeds only the input side of the level shifters
*   VSS    ground, tied to the substrate
*   EN     VDD-level input, 1 = on; 0 = power-down, outputs below 10 nA, start-up held off
*   RANGE  VDD-level input, 0 = 2 uA, 1 = 10 uA per output
*   IOUT0..IOUT3  current sinks, 0.6 to 1.5 V

.subckt iref_loop VDDIO VDD VSS EN RANGE IOUT0 IOUT1 IOUT2 IOUT3 OTA_OUT MD_G
* control: VDD-level EN and RANGE to VDDIO levels, gated by the VDD-present detector (DR5)
Xls VDDIO VDD VSS EN RANGE en_hv enb_hv rng_hv rngb_hv iref_ctrl_ls
* Banba core: PTAT core with its PMOS mirror, CTAT pair, OTA, start-up
Xcore VDDIO VSS va vb pg MD_G ota_tail iref icas pg iref_ptat_core
Xctat va vb VSS iref_ctat_pair
Xota VDDIO VSS va vb OTA_OUT ota_tail iref_ota
Xsu VDDIO VSS va MD_G pg en_hv enb_hv rst iref_startup
* low-voltage cascode output mirror, four outputs, range units switched at their cascode gates,
* every bottom gate on a filtered line that the mirror bypasses at start, on range edges and
* while the start-up's rail monitor (rst) is asserted
Xmir VDDIO VSS iref icas en_hv enb_hv rng_hv rngb_hv rst ng ncas IOUT0 IOUT1 IOUT2 IOUT3 iref_out_mirror
* Estimated wire loads of the nets between blocks (about 0.2 fF per um of route; they go when
* the level is drawn). pg runs to every PMOS copy (about 100 um); va and vb join the core, the CTAT
* pair, the OTA and the start-up sense (about 80 um); ota_out and md_g join the OTA, the driver and the
* start-up (about 40 um each side); iref, icas and rst cross to the output mirror (about 100 um);
* ng and ncas run along the twenty output units (about 150 um); the control lines about 150 um;
* each output runs to the edge of the block (about 250 um).
Cw_pg pg VSS 20f
Cw_va va VSS 16f
Cw_vb vb VSS 16f
Cw_ota OTA_OUT VSS 8f
Cw_mdg MD_G VSS 8f
Cw_tail ota_tail VSS 6f
Cw_iref iref VSS 20f
Cw_icas icas VSS 20f
Cw_rst rst VSS 20f
Cw_ng ng VSS 30f
Cw_ncas ncas VSS 30f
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
