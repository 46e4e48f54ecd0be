// ----------------------------------------------------------------------------
// iref_model.sv  real-number model of iref_top
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module iref_model #(
    // defaults: the block runs at tt_3v3_27c
    // core current against temperature and rail
    parameter real I0      = 2.00678e-6,
    parameter real A1      = 1.897e-5,
    parameter real A2      = -5.673e-7,
    parameter real S       = 2.33e-5,
    // output mirror: base gain and high-range ratio against temperature
    parameter real G0      = 0.99986,
    parameter real G1      = 6.45e-7,
    parameter real G2      = -7.7e-10,
    parameter real R0      = 4.99976,
    parameter real R1      = -3.18e-7,
    parameter real R2      = -1.39e-8,
    // start-up and supervision
    parameter real T_RAIL  = 1.33e-6,
    parameter real T_EN    = 1.45e-6,
    parameter real V_START = 2.7,
    parameter real V_MON   = 1.68,
    parameter real VDD_ON  = 0.54,
    parameter real I_OFF   = 0.0,
    parameter real TEMP_C  = 27.0
) (
    input  real  VDDIO,
    input  real  VDD,
    input  real  VSS,
    input  logic EN,
    input  logic RANGE,
    output real  IOUT0,
    output real  IOUT1,
    output real  IOUT2,
    output real  IOUT3
);

    // die temperature, set by the testbench
    real temp_c = TEMP_C;

    // ---------------------------------------------------------------- supervision
    logic rail_ok  = 1'b0;
    logic vdd_ok   = 1'b0;
    logic en_ok    = 1'b0;
    logic from_en  = 1'b0;
    logic started  = 1'b0;
    logic ready;

    // The rail monitor starts the core at V_START and holds it down only below V_MON, so a
    // running core rides through rails between the two.
    always @(VDDIO or VSS) begin
        if (VDDIO - VSS >= V_START && !rail_ok) begin
            rail_ok = 1'b1;
            from_en = 1'b0;
        end else if (VDDIO - VSS < V_MON) begin
            rail_ok = 1'b0;
        end
    end

    always @(VDD or VSS) begin
        if (VDD - VSS >= VDD_ON && !vdd_ok) begin
            vdd_ok  = 1'b1;
            from_en = 1'b1;
        end else if (VDD - VSS < VDD_ON) begin
            vdd_ok = 1'b0;
        end
    end

    always @(EN) begin
        en_ok = (EN === 1'b1);
        if (en_ok) from_en = 1'b1;
    end

    assign ready = rail_ok && vdd_ok && en_ok;

    // ---------------------------------------------------------------- start-up delay
    always @(posedge ready) begin : start_wait
        if (from_en) #(T_EN * 1.0e9) started = 1'b1;
        else         #(T_RAIL * 1.0e9) started = 1'b1;
    end

    always @(negedge ready) begin
        disable start_wait;
        started = 1'b0;
    end

    // ---------------------------------------------------------------- output current
    real dt;
    real core;
    real gain;
    real ratio;
    real iout;

    always @* begin
        dt    = temp_c - 27.0;
        core  = I0 * (1.0 + A1 * dt + A2 * dt * dt) * (1.0 + S * (VDDIO - VSS - 3.3));
        gain  = G0 * (1.0 + G1 * dt + G2 * dt * dt);
        ratio = R0 * (1.0 + R1 * dt + R2 * dt * dt);
        if (started && ready)
            iout = core * gain * ((RANGE === 1'b1) ? ratio : 1.0);
        else
            iout = I_OFF;
        IOUT0 = iout;
        IOUT1 = iout;
        IOUT2 = iout;
        IOUT3 = iout;
    end

endmodule
