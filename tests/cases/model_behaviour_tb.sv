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
    real        held;

    elmas_sense_model #(
        .DELTA(0.0), .V_OS(0.0), .R_ON(0.4), .TAU(100e-9), .R_SENSE(6400.0),
        .R_LADDER(30960.0), .H_RISE(0.02), .H_FALL(0.01), .T_CMP(200e-9)
    ) model (
        .i_core(i_core), .i_ref(10e-6), .phi_amp(phi_amp), .ramp_hi(ramp_hi), .code(code),
        .i_rep(i_rep), .v_sense(v_sense), .v_ref(v_ref), .trip_raw(trip_raw)
    );

    initial begin
        // Settle at 20 mA and read the sense voltage with and without RAMP_HI
        code    = 4'd8;
        ramp_hi = 1'b0;
        phi_amp = 1'b1;
        i_core  = 20e-3;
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
        $finish;
    end

endmodule
