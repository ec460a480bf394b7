// Sense model behaviour checks

`timescale 1ns/1ps

module model_behaviour_tb;

    real        i_core;
    logic       phi_amp;
    logic       ramp_hi;
    logic [3:0] code;
    real        i_rep;
    real        v_sense;
    real        v_ref;
    logic       trip_raw;
    logic       sw_on;
    real        held;

    // Two more models, one with the slower rise and one with the slower fall
    real        i_delay;
    logic       sw_delay;
    logic       trip_slow_rise;
    logic       trip_slow_fall;
    real        unused_rep [2];
    real        unused_sense [2];
    real        unused_ref [2];
    realtime    changed;
    int         slow_rise_rises = 0;
    int         slow_fall_falls = 0;

    elmas_sense_model #(
        .DELTA(0.0), .V_OS(0.0), .R_ON(0.4), .TAU(100e-9), .R_SENSE(6400.0),
        .R_LADDER(30960.0), .H_RISE(0.02), .H_FALL(0.01), .T_CMP(200e-9), .T_FALL(80e-9)
    ) model (
        .i_core(i_core), .i_ref(10e-6), .phi_amp(phi_amp), .sw_on(sw_on), .ramp_hi(ramp_hi),
        .code(code),
        .i_rep(i_rep), .v_sense(v_sense), .v_ref(v_ref), .trip_raw(trip_raw)
    );

    elmas_sense_model #(
        .DELTA(0.0), .V_OS(0.0), .R_ON(0.4), .TAU(100e-9), .R_SENSE(6400.0),
        .R_LADDER(30960.0), .H_RISE(0.02), .H_FALL(0.01), .T_CMP(200e-9), .T_FALL(50e-9)
    ) slow_rise (
        .i_core(i_delay), .i_ref(10e-6), .phi_amp(1'b1), .sw_on(sw_delay), .ramp_hi(1'b0),
        .code(4'd8),
        .i_rep(unused_rep[0]), .v_sense(unused_sense[0]), .v_ref(unused_ref[0]),
        .trip_raw(trip_slow_rise)
    );

    elmas_sense_model #(
        .DELTA(0.0), .V_OS(0.0), .R_ON(0.4), .TAU(100e-9), .R_SENSE(6400.0),
        .R_LADDER(30960.0), .H_RISE(0.02), .H_FALL(0.01), .T_CMP(50e-9), .T_FALL(200e-9)
    ) slow_fall (
        .i_core(i_delay), .i_ref(10e-6), .phi_amp(1'b1), .sw_on(sw_delay), .ramp_hi(1'b0),
        .code(4'd8),
        .i_rep(unused_rep[1]), .v_sense(unused_sense[1]), .v_ref(unused_ref[1]),
        .trip_raw(trip_slow_fall)
    );

    // Time each output edge from the decision it follows
    realtime slow_rise_decided;
    realtime slow_fall_decided;
    realtime slow_rise_delay;
    realtime slow_fall_delay;

    always @(slow_rise.above) slow_rise_decided = $realtime;
    always @(slow_fall.above) slow_fall_decided = $realtime;
    always @(trip_slow_rise) slow_rise_delay = $realtime - slow_rise_decided;
    always @(trip_slow_fall) slow_fall_delay = $realtime - slow_fall_decided;
    always @(posedge trip_slow_rise) slow_rise_rises++;
    always @(negedge trip_slow_fall) slow_fall_falls++;

    initial begin
        // Settle at 20 mA and read the sense voltage with and without RAMP_HI
        code    = 4'd8;
        ramp_hi = 1'b0;
        phi_amp = 1'b1;
        sw_on   = 1'b1;
        i_core  = 20e-3;
        i_delay = 0.0;
        sw_delay = 1'b1;
        #3000;
        $display("sense_v = %.6f", v_sense);
        $display("reference_v = %.6f", v_ref);
        ramp_hi = 1'b1;
        #1;
        $display("sense_ramp_v = %.6f", v_sense);
        ramp_hi = 1'b0;

        // Hold the replica while PHI_AMP is low
        phi_amp = 1'b0;
        held    = i_rep;
        i_core  = 30e-3;
        #2000;
        $display("held_drift_a = %.3e", i_rep - held);

        // Settle one time constant after PHI_AMP rises
        phi_amp = 1'b1;
        #100;
        $display("settled_share = %.4f", (i_rep - held) / (30e-6 - held));
        #2000;

        // Trip above the rising point, after the delay
        i_core = 42e-3;
        #150;
        $display("trip_before_delay = %0d", trip_raw);
        #1000;
        $display("trip_after_delay = %0d", trip_raw);

        // Stay tripped inside the hysteresis, release below it
        // V_REF is 0.2592 V at code 8, so the points are 41.31 mA rising and 40.10 mA falling.
        i_core = 40.3e-3;
        #3000;
        $display("trip_inside_hysteresis = %0d", trip_raw);
        i_core = 39.7e-3;
        #3000;
        $display("trip_below_fall = %0d", trip_raw);

        // Clamp a reversed replica at zero
        i_core = -5e-3;
        #3000;
        $display("reversed_replica_a = %.3e", i_rep);

        // Drop the replica current with SW_ON, while amplifying and while held
        i_core = 20e-3;
        #3000;
        $display("on_replica_a = %.4e", i_rep);
        sw_on = 1'b0;
        #2;
        $display("cut_replica_a = %.3e", i_rep);
        sw_on = 1'b1;
        #3000;
        phi_amp = 1'b0;
        #100;
        $display("held_replica_a = %.4e", i_rep);
        sw_on = 1'b0;
        #2;
        $display("cut_held_replica_a = %.3e", i_rep);
        sw_on = 1'b1;
        phi_amp = 1'b1;

        // Time both edges of both models, the rise on a step and the fall on the cut
        i_delay = 100e-3;
        #1000;
        $display("slow_rise_rise_ns = %.3f", slow_rise_delay);
        $display("slow_fall_rise_ns = %.3f", slow_fall_delay);
        sw_delay = 1'b0;
        #1000;
        $display("slow_rise_fall_ns = %.3f", slow_rise_delay);
        $display("slow_fall_fall_ns = %.3f", slow_fall_delay);

        // Drop a decision that is undone within the rising delay
        // The cut 100 ns after the decision rises is 150 ns before the slower rise is due.
        slow_rise_rises = 0;
        sw_delay = 1'b1;
        @(posedge slow_rise.above);
        #100 sw_delay = 1'b0;
        #1000;
        $display("short_high_rises = %0d", slow_rise_rises);
        $display("short_high_trip = %0d", trip_slow_rise);

        // Drop a decision that is undone within the falling delay
        // At ten times the threshold the replica passes the rising point 11 ns after the switch
        // turns on again, so the decision is low for about 110 ns of the 200 ns falling delay.
        i_delay = 400e-3;
        sw_delay = 1'b1;
        #1000;
        slow_fall_falls = 0;
        sw_delay = 1'b0;
        changed = $realtime;
        #100 sw_delay = 1'b1;
        @(posedge slow_fall.above);
        $display("short_low_gap_ns = %.3f", $realtime - changed);
        #1000;
        $display("short_low_falls = %0d", slow_fall_falls);
        $display("short_low_trip = %0d", trip_slow_fall);
        $finish;
    end

endmodule
