// ----------------------------------------------------------------------------
// tb_iref_model.sv  self-checking testbench of iref_model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_iref_model;

    localparam real I0     = 2.0e-6;
    localparam real A1     = 2.0e-5;
    localparam real A2     = -5.0e-7;
    localparam real S      = 1.0e-3;
    localparam real G0     = 0.999;
    localparam real G1     = 1.0e-6;
    localparam real G2     = -2.0e-9;
    localparam real R0     = 5.002;
    localparam real R1     = -1.0e-6;
    localparam real R2     = 1.0e-9;
    localparam real T_RAIL = 3.0e-6;
    localparam real T_EN   = 2.0e-6;
    localparam real V_MON  = 2.0;

    real  vddio = 0.0;
    real  vdd   = 0.0;
    real  vss   = 0.0;
    logic en    = 1'b0;
    logic range_hi = 1'b0;
    real  iout [0:3];

    iref_model #(
        .I0(I0), .A1(A1), .A2(A2), .S(S), .G0(G0), .G1(G1), .G2(G2), .R0(R0), .R1(R1), .R2(R2),
        .T_RAIL(T_RAIL), .T_EN(T_EN), .V_MON(V_MON)
    ) dut (
        .VDDIO(vddio), .VDD(vdd), .VSS(vss), .EN(en), .RANGE(range_hi),
        .IOUT0(iout[0]), .IOUT1(iout[1]), .IOUT2(iout[2]), .IOUT3(iout[3])
    );

    integer passed = 0;
    integer failed = 0;
    logic   watch  = 1'b0;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("ok   %s", name);
        end else begin
            failed++;
            $display("MISS %s at %0t: %g %g %g %g", name, $time, iout[0], iout[1], iout[2], iout[3]);
        end
    endtask

    function automatic bit all_off();
        for (int k = 0; k < 4; k++) if (!(iout[k] >= 0.0 && iout[k] < 10.0e-9)) return 0;
        return 1;
    endfunction

    function automatic bit all_near(input real want, input real tol);
        for (int k = 0; k < 4; k++) if (!(iout[k] > want * (1.0 - tol) && iout[k] < want * (1.0 + tol))) return 0;
        return 1;
    endfunction

    function automatic real expected(input real temp, input real rail, input bit high);
        real d;
        d = temp - 27.0;
        return I0 * (1.0 + A1 * d + A2 * d * d) * (1.0 + S * (rail - 3.3))
               * G0 * (1.0 + G1 * d + G2 * d * d) * (high ? R0 * (1.0 + R1 * d + R2 * d * d) : 1.0);
    endfunction

    // rail in 100 mV steps of 10 ns
    task automatic ramp(input real to);
        while (vddio < to - 0.05) begin
            vddio = vddio + 0.1;
            #10;
        end
        while (vddio > to + 0.05) begin
            vddio = vddio - 0.1;
            #10;
        end
        vddio = to;
    endtask

    // no X, Z or NaN on any output once watched; a real NaN fails every comparison
    always @(iout[0] or iout[1] or iout[2] or iout[3] or watch) begin
        if (watch) begin
            for (int k = 0; k < 4; k++) begin
                if (!(iout[k] == iout[k])) begin
                    failed++;
                    $display("MISS not_a_number on IOUT%0d at %0t", k, $time);
                end
            end
        end
    end

    real t_pass;
    real ratio;

    initial begin
        watch = 1'b1;

        // ---------------------------------------------------------------- power-up from the rail
        #100;
        check("off_unpowered", all_off());
        vdd = 1.2;
        en  = 1'b1;
        #100;
        ramp(2.6);
        #5000;
        check("off_below_start", all_off());
        ramp(2.7);
        t_pass = $realtime;
        #(T_RAIL * 1.0e9 - 100);
        check("off_before_rail_delay", all_off());
        #200;
        check("on_after_rail_delay", !all_off());
        ramp(3.3);
        #10;
        check("low_value", all_near(expected(27.0, 3.3, 0), 1.0e-9));

        // ---------------------------------------------------------------- range
        range_hi = 1'b1;
        #10;
        check("high_value", all_near(expected(27.0, 3.3, 1), 1.0e-9));
        ratio = iout[0] / expected(27.0, 3.3, 0);
        check("range_ratio", ratio > R0 - 1.0e-9 && ratio < R0 + 1.0e-9);
        range_hi = 1'b0;
        #10;
        check("back_to_low", all_near(expected(27.0, 3.3, 0), 1.0e-9));

        // ---------------------------------------------------------------- temperature and rail
        dut.temp_c = 125.0;
        #10;
        check("hot_value", all_near(expected(125.0, 3.3, 0), 1.0e-9));
        dut.temp_c = -40.0;
        #10;
        check("cold_value", all_near(expected(-40.0, 3.3, 0), 1.0e-9));
        check("cold_differs", !all_near(expected(27.0, 3.3, 0), 1.0e-6));
        dut.temp_c = 27.0;
        ramp(3.6);
        #10;
        check("rail_3v6", all_near(expected(27.0, 3.6, 0), 1.0e-9));
        ramp(3.3);

        // ---------------------------------------------------------------- enable
        en = 1'b0;
        #1;
        check("off_at_en_low", all_off());
        #10000;
        check("off_while_en_low", all_off());
        en = 1'b1;
        #(T_EN * 1.0e9 - 100);
        check("off_before_en_delay", all_off());
        #200;
        check("on_after_en_delay", all_near(expected(27.0, 3.3, 0), 1.0e-9));

        // a short EN pulse restarts the wait
        en = 1'b0;
        #100;
        en = 1'b1;
        #(T_EN * 1.0e9 / 2.0);
        en = 1'b0;
        #100;
        en = 1'b1;
        #(T_EN * 1.0e9 - 100);
        check("restart_after_en_pulse", all_off());
        #200;
        check("on_after_en_pulse", !all_off());

        // ---------------------------------------------------------------- VDD loss
        vdd = 0.0;
        #1;
        check("off_at_vdd_loss", all_off());
        #5000;
        vdd = 1.2;
        #(T_EN * 1.0e9 - 100);
        check("off_before_vdd_delay", all_off());
        #200;
        check("on_after_vdd_return", !all_off());

        // ---------------------------------------------------------------- rail dips
        ramp(2.3);
        #1000;
        check("runs_above_monitor", all_near(expected(27.0, 2.3, 0), 1.0e-9));
        ramp(1.5);
        check("off_below_monitor", all_off());
        ramp(2.6);
        #10000;
        check("off_until_start", all_off());
        ramp(3.3);
        #(T_RAIL * 1.0e9 - 200);
        check("off_before_rail_return_delay", all_off());
        #300;
        check("on_after_rail_return", all_near(expected(27.0, 3.3, 0), 1.0e-9));

        // ---------------------------------------------------------------- EN unknown
        en = 1'bx;
        #1;
        check("off_at_en_unknown", all_off());
        en = 1'b1;
        #(T_EN * 1.0e9 + 100);
        check("on_after_en_known", !all_off());

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
