// ----------------------------------------------------------------------------
// iref_model_run.sv  model over temperature for benches/model.tcl
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module iref_model_run;

    parameter real I0      = 2.00678e-6;
    parameter real A1      = 1.897e-5;
    parameter real A2      = -5.673e-7;
    parameter real S       = 2.33e-5;
    parameter real G0      = 0.99986;
    parameter real G1      = 6.45e-7;
    parameter real G2      = -7.7e-10;
    parameter real R0      = 4.99976;
    parameter real R1      = -3.18e-7;
    parameter real R2      = -1.39e-8;
    parameter real T_RAIL  = 1.33e-6;
    parameter real T_EN    = 1.45e-6;
    parameter real V_MON   = 1.68;
    parameter real VDDIO_V = 3.3;
    parameter real VDD_V   = 1.2;

    real  vddio = 0.0;
    real  vdd   = 0.0;
    real  vss   = 0.0;
    logic en    = 1'b0;
    logic range_hi = 1'b0;
    real  iout [0:3];

    iref_model #(
        .I0(I0), .A1(A1), .A2(A2), .S(S),
        .G0(G0), .G1(G1), .G2(G2), .R0(R0), .R1(R1), .R2(R2),
        .T_RAIL(T_RAIL), .T_EN(T_EN), .V_MON(V_MON)
    ) dut (
        .VDDIO(vddio), .VDD(vdd), .VSS(vss), .EN(en), .RANGE(range_hi),
        .IOUT0(iout[0]), .IOUT1(iout[1]), .IOUT2(iout[2]), .IOUT3(iout[3])
    );

    integer temps_file;
    integer out_file;
    integer count;
    real    temp;
    real    low [0:3];

    initial begin
        temps_file = $fopen("model_temps.txt", "r");
        out_file   = $fopen("model.txt", "w");
        if (temps_file == 0 || out_file == 0) $fatal(1, "cannot open model_temps.txt or model.txt");
        $fdisplay(out_file, "temp il0 il1 il2 il3 ih0 ih1 ih2 ih3");

        // power-up as the whole-circuit bench: VDD, then the rail, then EN
        #1000 vdd = VDD_V;
        #1000 vddio = VDDIO_V;
        #1000 en = 1'b1;
        #((T_RAIL + T_EN) * 1.0e9 + 10000);

        count = $fscanf(temps_file, "%f", temp);
        while (count == 1) begin
            dut.temp_c = temp;
            range_hi = 1'b0;
            #100;
            for (int k = 0; k < 4; k++) low[k] = iout[k];
            range_hi = 1'b1;
            #100;
            $fdisplay(out_file, "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e",
                      temp, low[0], low[1], low[2], low[3], iout[0], iout[1], iout[2], iout[3]);
            count = $fscanf(temps_file, "%f", temp);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
