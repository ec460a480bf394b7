// ELMAS model threshold search

`timescale 1ns/1ps

module model_threshold_tb;

    // Parameters of the corner, START and RATE of the ramp, CODE and SETTLE
    `include "model_parameters.svh"

    localparam real CLOCK = 100e-9;
    localparam int  FRAME_CLOCKS = 64;
    localparam int  HOLD_CLOCKS = 6;

    real        i_core;
    real        i_ref;
    logic       phi_amp;
    logic       ramp_hi;
    logic [3:0] code;
    real        i_rep;
    real        v_sense;
    real        v_ref;
    logic       trip_raw;
    real        ramp_start;

    elmas_sense_model #(
        .RATIO(RATIO), .DELTA(DELTA), .V_OS(V_OS), .R_ON(R_ON), .TAU(TAU),
        .R_SENSE(R_SENSE), .R_LADDER(R_LADDER), .H_RISE(H_RISE), .H_FALL(H_FALL),
        .T_CMP(T_CMP), .T_FALL(T_FALL)
    ) model (
        .i_core(i_core), .i_ref(i_ref), .phi_amp(phi_amp), .sw_on(1'b1), .ramp_hi(ramp_hi),
        .code(code),
        .i_rep(i_rep), .v_sense(v_sense), .v_ref(v_ref), .trip_raw(trip_raw)
    );

    // Hold the follower for the first clocks of every frame
    initial begin
        phi_amp = 1'b0;
        forever begin
            #(HOLD_CLOCKS * CLOCK * 1e9) phi_amp = 1'b1;
            #((FRAME_CLOCKS - HOLD_CLOCKS) * CLOCK * 1e9) phi_amp = 1'b0;
        end
    end

    // Settle below the threshold, then ramp the core current
    initial begin
        i_ref      = I_REF;
        ramp_hi    = 1'b0;
        code       = CODE;
        i_core     = START;
        ramp_start = SETTLE;
        #(SETTLE * 1e9);
        forever begin
            #1 i_core = START + RATE * ($realtime * 1e-9 - ramp_start);
        end
    end

    // Report the core current at the trip
    // A trip in the ramp's first frame may have been armed before it, so it is no result.
    always @(posedge trip_raw) begin
        if ($realtime * 1e-9 - ramp_start < FRAME_CLOCKS * CLOCK) begin
            $display("error: TRIP_RAW rose %.3f us into the ramp, within its first frame",
                     ($realtime * 1e-9 - ramp_start) * 1e6);
            $fatal(1);
        end
        $display("threshold_ma = %.5f", i_core * 1e3);
        $display("trip_us = %.4f", $realtime * 1e-3);
        $finish;
    end

    // Give up past the end of the ramp
    initial begin
        #((SETTLE + SPAN / RATE) * 1e9);
        $display("error: no trip up to %.3f mA", i_core * 1e3);
        $fatal(1);
    end

endmodule
