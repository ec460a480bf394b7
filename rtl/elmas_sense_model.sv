// ELMAS sense path and trip model

`timescale 1ns/1ps

module elmas_sense_model #(
    parameter real RATIO        = 1000.0,   // main fingers per replica finger, N
    parameter real DELTA        = 0.0,      // replica ratio error at equal drain voltages
    parameter real V_OS         = 0.0,      // residual offset, V(VCORE) - V(VREP), in V
    parameter real R_ON         = 0.4,      // switch resistance, in ohm
    parameter real TAU          = 100e-9,   // sense loop time constant, in s
    parameter real R_SENSE      = 6.43e3,   // sense resistor, in ohm
    parameter real R_LADDER     = 30.7e3,   // whole reference ladder, in ohm
    parameter real H_RISE       = 0.016,    // rising trip point above V_REF, share of V_REF
    parameter real H_FALL       = 0.016,    // falling trip point below V_REF, share of V_REF
    parameter real T_CMP        = 150e-9,   // comparator rising delay, in s
    parameter real T_FALL       = 80e-9,    // comparator falling delay, in s
    parameter real STEP         = 1e-9      // integration step, in s
) (
    input  real        i_core,
    input  real        i_ref,
    input  logic       phi_amp,
    input  logic       sw_on,
    input  logic       ramp_hi,
    input  logic [3:0] code,
    output real        i_rep,
    output real        v_sense,
    output real        v_ref,
    output logic       trip_raw
);

    localparam int LADDER_UNITS = 43;
    localparam int TAP_BASE     = 28;

    real  i_target;
    logic above;

    initial begin
        i_rep    = 0.0;
        above    = 1'b0;
        trip_raw = 1'b0;
    end

    // Replica current the loop settles to
    // The follower only sources current, so the replica never runs backwards.
    always @* begin
        i_target = i_core / (RATIO * (1.0 + DELTA)) + V_OS / (RATIO * R_ON * (1.0 + DELTA));
        if (i_target < 0.0)
            i_target = 0.0;
    end

    // Settle with the loop, hold while PHI_AMP is low
    // The replica shares the switch's gate, so it turns off with SW_ON whatever the loop holds.
    always #(STEP * 1e9) begin
        if (sw_on !== 1'b1)
            i_rep = 0.0;
        else if (phi_amp)
            i_rep = i_rep + (i_target - i_rep) * (1.0 - $exp(-STEP / TAU));
    end

    // Sense and reference voltages
    always @* begin
        v_sense = i_rep * (ramp_hi ? R_SENSE / 2.0 : R_SENSE);
        v_ref   = i_ref * R_LADDER * (TAP_BASE + code) / LADDER_UNITS;
    end

    // Compare with hysteresis
    always @* begin
        if (!above && v_sense > v_ref * (1.0 + H_RISE))
            above = 1'b1;
        else if (above && v_sense < v_ref * (1.0 - H_FALL))
            above = 1'b0;
    end

    // Delay the decision, rising by T_CMP and falling by T_FALL
    // A change that is undone before its delay has run is dropped, as in the comparator, so the
    // unequal delays can never deliver the two edges of a short pulse in reverse order.
    always begin
        wait (above !== trip_raw);
        fork : pending
            #((above ? T_CMP : T_FALL) * 1e9) trip_raw = above;
            @(above);
        join_any
        disable pending;
    end

endmodule
