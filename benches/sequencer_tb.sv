// ELMAS sequencer bench

`timescale 1ns/1ps

module sequencer_tb;

    // Parameters of the corner, I_REF and CODE
    `include "model_parameters.svh"

    localparam real CLOCK = 100.0;
    localparam int  ZERO_CLOCKS = 32;
    localparam int  RAMP_CLOCKS = 100;
    localparam int  OFF_CLOCKS = 100;
    localparam int  FRAME_CLOCKS = 64;
    localparam int  AZ_CLOCKS = 4;
    localparam int  HOLD_CLOCKS = 6;
    localparam int  RELEASE_EDGES = 3;
    localparam int  TRIP_EDGES = 3;
    localparam real SLACK = 2.0;
    localparam real RUN_LIMIT = 20e6;

    // Loads as shares of the settled threshold
    localparam real NORMAL_SHARE = 0.5;
    localparam real OVER_SHARE = 1.5;
    localparam real SHORT_SHARE = 4.0;

    typedef enum int {RESET, ZERO, RAMP, ON, OFF, ILLEGAL} observed_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] trim;
    real        load;
    real        i_core;
    real        i_ref;
    logic       sw_on;
    logic       sw_full;
    logic       ramp_hi;
    logic       phi_az;
    logic       phi_amp;
    logic       trip;
    logic [3:0] code;
    real        i_rep;
    real        v_sense;
    real        v_ref;
    logic       trip_raw;

    int        checks = 0;
    int        failures = 0;
    real       threshold;
    real       normal_load;
    real       over_load;
    real       short_load;
    observed_t observed = RESET;
    observed_t previous_state = RESET;
    int        run_clocks = 0;
    int        previous_run = 0;
    int        release_edges = 0;
    bit        reset_seen = 1'b1;
    bit        full_seen = 1'b0;
    event      sampled;

    elmas_sequencer dut (
        .clk(clk), .rst_n(rst_n), .trip_raw(trip_raw), .trim(trim),
        .sw_on(sw_on), .sw_full(sw_full), .ramp_hi(ramp_hi), .phi_az(phi_az),
        .phi_amp(phi_amp), .trip(trip), .code(code)
    );

    elmas_sense_model #(
        .RATIO(RATIO), .DELTA(DELTA), .V_OS(V_OS), .R_ON(R_ON), .TAU(TAU),
        .R_SENSE(R_SENSE), .R_LADDER(R_LADDER), .H_RISE(H_RISE), .H_FALL(H_FALL),
        .T_CMP(T_CMP)
    ) model (
        .i_core(i_core), .i_ref(i_ref), .phi_amp(phi_amp), .ramp_hi(ramp_hi), .code(code),
        .i_rep(i_rep), .v_sense(v_sense), .v_ref(v_ref), .trip_raw(trip_raw)
    );

    always #(CLOCK / 2) clk = ~clk;

    // Draw the load only while the switch is on
    always @* i_core = sw_on === 1'b1 ? load : 0.0;

    // Count and report checks
    task automatic check(input bit ok, input string name);
        checks++;
        if (!ok) begin
            failures++;
            $display("check failed: %s at %.1f ns", name, $realtime);
        end
    endtask

    function automatic string state_name(input observed_t state);
        case (state)
            RESET:   return "reset";
            ZERO:    return "zero";
            RAMP:    return "ramp";
            ON:      return "on";
            OFF:     return "off";
            default: return "illegal";
        endcase
    endfunction

    // Replica current at the rising trip point, halved sense resistor under RAMP_HI
    function automatic real replica_trip(input bit ramp);
        return v_ref * (1.0 + H_RISE) / (ramp ? R_SENSE / 2.0 : R_SENSE);
    endfunction

    // Replica current that a core current settles to
    function automatic real replica(input real core);
        real settled;
        settled = (core / RATIO + V_OS / (RATIO * R_ON)) / (1.0 + DELTA);
        return settled > 0.0 ? settled : 0.0;
    endfunction

    // Time for the settling replica current to pass a level, in ns
    function automatic real settle_ns(input real from, input real to, input real level);
        return TAU * $ln((to - from) / (to - level)) * 1e9;
    endfunction

    // Name the state from the outputs
    function automatic observed_t observe();
        if ({sw_on, sw_full, ramp_hi, trip} === 4'b0001) return OFF;
        if ({sw_on, sw_full, ramp_hi, trip} === 4'b1100) return ON;
        if ({sw_on, sw_full, ramp_hi, trip} === 4'b1010) return RAMP;
        if ({sw_on, sw_full, ramp_hi, trip, phi_az, phi_amp} === 6'b000010) return ZERO;
        if ({sw_on, sw_full, ramp_hi, trip, phi_az, phi_amp} === 6'b000000) return RESET;
        return ILLEGAL;
    endfunction

    // Judge each change of state
    task automatic transition(input observed_t from, input observed_t to, input int clocks);
        string name;
        name = {state_name(from), "_to_", state_name(to)};
        case (to)
            RESET:   check(reset_seen, {name, "_only_by_reset"});
            ZERO:    check(from == RESET && release_edges == RELEASE_EDGES,
                           {name, "_at_third_edge_after_release"});
            RAMP:    check((from == ZERO && clocks == ZERO_CLOCKS)
                           || (from == OFF && clocks == OFF_CLOCKS), {name, "_after_its_clocks"});
            ON:      check(from == RAMP && clocks == RAMP_CLOCKS, {name, "_after_its_clocks"});
            OFF:     check(from == RAMP || from == ON, name);
            default: check(1'b0, {name, "_outputs"});
        endcase
        check(code === trim, "code_follows_trim");
    endtask

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_edges <= 0;
        else
            release_edges <= release_edges + 1;

    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge sw_full) full_seen = 1'b1;

    // Sample the outputs in the middle of every clock
    int frame_sample = -1;
    int since_fall = 0;
    bit frame_known = 1'b0;
    bit frame_ok;
    bit amp_due = 1'b0;
    bit last_az = 1'b0;
    bit last_amp = 1'b0;

    always @(negedge clk) begin : sample_outputs
        observed_t now;
        now = observe();
        if (now != observed) begin
            transition(observed, now, run_clocks);
            previous_state = observed;
            previous_run = run_clocks;
            run_clocks = 1;
        end else begin
            run_clocks++;
        end
        observed = now;

        // Follow the zeroing frame from each PHI_AMP fall
        since_fall++;
        if (reset_seen || !rst_n) begin
            frame_sample = -1;
            frame_known = 1'b0;
            amp_due = 1'b0;
        end else begin
            if (amp_due)
                check(phi_amp === 1'b1, "phi_amp_rises_one_clock_after_phi_az_falls");
            amp_due = last_az && phi_az === 1'b0;
            if (last_amp && phi_amp === 1'b0) begin
                if (frame_known)
                    check(since_fall == FRAME_CLOCKS, "frame_of_64_clocks");
                frame_known = 1'b1;
                since_fall = 0;
                frame_sample = 0;
                frame_ok = 1'b1;
            end
            if (frame_sample >= 0) begin
                if (phi_az !== (frame_sample >= 1 && frame_sample <= AZ_CLOCKS)
                    || phi_amp !== (frame_sample >= HOLD_CLOCKS))
                    frame_ok = 1'b0;
                if (frame_sample == HOLD_CLOCKS) begin
                    check(frame_ok, "frame_phases");
                    frame_sample = -1;
                end else begin
                    frame_sample++;
                end
            end
        end
        last_az = phi_az === 1'b1;
        last_amp = phi_amp === 1'b1;
        reset_seen = !rst_n;
        -> sampled;
    end

    // Keep a clock of gap between the phases at every edge
    real az_fell = -1e9;
    real amp_fell = -1e9;
    real az_rose;
    real amp_rose;

    always @(negedge phi_az) az_fell = $realtime;
    always @(negedge phi_amp) amp_fell = $realtime;

    always @(posedge phi_amp) begin
        amp_rose = $realtime;
        #0.01;
        check(phi_az !== 1'b1, "phases_never_both_high");
        check(amp_rose - az_fell >= CLOCK - SLACK, "gap_from_phi_az_fall_to_phi_amp_rise");
    end

    always @(posedge phi_az) begin
        az_rose = $realtime;
        #0.01;
        check(phi_amp !== 1'b1, "phases_never_both_high");
        check(az_rose - amp_fell >= CLOCK - SLACK, "gap_from_phi_amp_fall_to_phi_az_rise");
    end

    // Scenario steps
    task automatic wait_state(input observed_t target, input int limit, input string name);
        int clocks;
        clocks = 0;
        while (observed != target && clocks < limit) begin
            @(sampled);
            clocks++;
        end
        check(observed == target, name);
    endtask

    task automatic stay(input observed_t target, input int clocks, input string name);
        bit held;
        held = 1'b1;
        repeat (clocks) begin
            @(sampled);
            if (observed != target)
                held = 1'b0;
        end
        check(held, name);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #30 rst_n = 1'b1;
    endtask

    task automatic assert_reset(input string name);
        @(posedge clk);
        #30 rst_n = 1'b0;
        #1;
        check({sw_on, sw_full, ramp_hi, phi_az, phi_amp, trip} === 6'b0, {name, "_outputs_at_once"});
        repeat (2) @(sampled);
        check(observed == RESET && code === trim, {name, "_outputs_held"});
    endtask

    task automatic start_cleanly(input string name);
        release_reset();
        wait_state(ZERO, RELEASE_EDGES + 1, {name, "_reaches_zero"});
        wait_state(RAMP, ZERO_CLOCKS + 1, {name, "_reaches_ramp"});
        wait_state(ON, RAMP_CLOCKS + 1, {name, "_reaches_on"});
        stay(ON, 50, {name, "_stays_on"});
    endtask

    // Step the load in ON and time the trip against the model's delays
    task automatic trip_in_on(input real level, input string name);
        real start;
        real settle;
        real fastest;
        real slowest;
        @(posedge clk);
        #37;
        settle = settle_ns(i_rep, replica(level), replica_trip(1'b0));
        fastest = settle + T_CMP * 1e9 + (TRIP_EDGES - 1) * CLOCK - SLACK;
        slowest = HOLD_CLOCKS * CLOCK + settle + T_CMP * 1e9 + TRIP_EDGES * CLOCK + SLACK;
        start = $realtime;
        load = level;
        while (trip !== 1'b1 && $realtime - start < slowest + 10 * CLOCK)
            #1;
        check(trip === 1'b1 && sw_on === 1'b0 && sw_full === 1'b0, {name, "_switch_off"});
        check($realtime - start >= fastest && $realtime - start <= slowest, {name, "_response"});
        $display("  trip %.0f ns after the step to %.2f mA, bound %.0f ns to %.0f ns",
                 $realtime - start, level * 1e3, fastest, slowest);
    endtask

    // Place the trip in the last RAMP clock
    // Time the step so that TRIP_RAW rises 97.5 clocks after RAMP begins. The synchronised trip
    // then first reads high while the count is at its last value.
    task automatic trip_in_last_ramp_clock();
        real ramp_edge;
        real target;
        real delay;
        real step;
        real start;
        wait_state(RAMP, RELEASE_EDGES + ZERO_CLOCKS + 2, "last_ramp_clock_reaches_ramp");
        ramp_edge = $realtime - CLOCK / 2;
        full_seen = 1'b0;
        target = ramp_edge + (RAMP_CLOCKS - 3) * CLOCK + CLOCK / 2;
        repeat (RAMP_CLOCKS - 20) @(sampled);
        delay = settle_ns(i_rep, replica(short_load), replica_trip(1'b1)) + T_CMP * 1e9;
        step = target - delay;
        check(step > $realtime && phi_amp === 1'b1, "last_ramp_clock_step_placed");
        if (step > $realtime)
            #(step - $realtime);
        load = short_load;
        start = $realtime;
        while (trip_raw !== 1'b1 && $realtime - start < 20 * CLOCK)
            #1;
        check($realtime > target - CLOCK / 2 && $realtime < target + CLOCK / 2
              && phi_amp === 1'b1, "last_ramp_clock_trip_raw_placed");
        $display("  TRIP_RAW rose %.1f clocks after RAMP began, aimed at %.1f",
                 ($realtime - ramp_edge) / CLOCK, (target - ramp_edge) / CLOCK);
        wait_state(OFF, 10, "last_ramp_clock_reaches_off");
        check(previous_state == RAMP && previous_run == RAMP_CLOCKS && !full_seen,
              "last_ramp_clock_trip_ends_in_off");
    endtask

    initial begin
        rst_n = 1'b0;
        trim = 4'(CODE);
        i_ref = I_REF;
        load = 0.0;
        #1;
        threshold = RATIO * (1.0 + DELTA) * replica_trip(1'b0) - V_OS / R_ON;
        normal_load = NORMAL_SHARE * threshold;
        over_load = OVER_SHARE * threshold;
        short_load = SHORT_SHARE * threshold;
        load = normal_load;
        $display("threshold_ma = %.6f", threshold * 1e3);
        $display("code %0d, settled threshold %.3f mA, loads %.2f, %.2f and %.2f mA",
                 CODE, threshold * 1e3, normal_load * 1e3, over_load * 1e3, short_load * 1e3);
        repeat (5) @(posedge clk);

        $display("normal sequence from reset");
        start_cleanly("power_up");
        stay(ON, 150, "on_holds_at_normal_load");

        $display("trip in ON");
        trip_in_on(over_load, "trip_in_on");
        load = normal_load;

        $display("hold-off and restart");
        wait_state(RAMP, OFF_CLOCKS + 1, "hold_off_ends_in_ramp");
        check(previous_state == OFF && previous_run == OFF_CLOCKS, "hold_off_of_100_clocks");
        wait_state(ON, RAMP_CLOCKS + 1, "restart_reaches_on");
        stay(ON, 100, "restart_stays_on");

        $display("retry into a persisting overcurrent");
        trip_in_on(over_load, "persisting_trip_in_on");
        repeat (2) begin
            wait_state(RAMP, OFF_CLOCKS + 1, "persisting_retry_reaches_ramp");
            wait_state(OFF, RAMP_CLOCKS + 20, "persisting_retry_ends_in_off");
        end

        $display("retry into a short");
        load = short_load;
        full_seen = 1'b0;
        repeat (2) begin
            wait_state(RAMP, OFF_CLOCKS + 1, "short_retry_reaches_ramp");
            wait_state(OFF, RAMP_CLOCKS, "short_retry_ends_in_off");
            check(previous_state == RAMP, "short_retry_leaves_ramp_for_off");
        end
        check(!full_seen, "short_retry_never_full");
        load = normal_load;
        wait_state(RAMP, OFF_CLOCKS + 1, "recovery_reaches_ramp");
        wait_state(ON, RAMP_CLOCKS + 1, "recovery_reaches_on");

        $display("trip in the last RAMP clock");
        assert_reset("before_last_ramp_clock");
        release_reset();
        trip_in_last_ramp_clock();
        load = normal_load;
        wait_state(RAMP, OFF_CLOCKS + 1, "after_last_ramp_clock_reaches_ramp");
        wait_state(ON, RAMP_CLOCKS + 1, "after_last_ramp_clock_reaches_on");

        $display("missing IREF");
        assert_reset("before_missing_iref");
        i_ref = 0.0;
        full_seen = 1'b0;
        release_reset();
        wait_state(RAMP, RELEASE_EDGES + ZERO_CLOCKS + 2, "missing_iref_reaches_ramp");
        wait_state(OFF, RAMP_CLOCKS, "missing_iref_ends_in_off");
        repeat (3) begin
            wait_state(RAMP, OFF_CLOCKS + 1, "missing_iref_retry_reaches_ramp");
            wait_state(OFF, RAMP_CLOCKS, "missing_iref_retry_ends_in_off");
        end
        check(!full_seen, "missing_iref_never_full");
        i_ref = I_REF;

        $display("reset in every state");
        assert_reset("reset_after_missing_iref");
        release_reset();
        @(sampled);
        check(observed == RESET, "still_in_reset_one_clock_after_release");
        assert_reset("reset_in_reset");
        start_cleanly("after_reset_in_reset");

        assert_reset("before_reset_in_zero");
        release_reset();
        wait_state(ZERO, RELEASE_EDGES + 1, "reaches_zero_for_reset");
        repeat (10) @(sampled);
        assert_reset("reset_in_zero");
        start_cleanly("after_reset_in_zero");

        assert_reset("before_reset_in_ramp");
        release_reset();
        wait_state(RAMP, RELEASE_EDGES + ZERO_CLOCKS + 2, "reaches_ramp_for_reset");
        repeat (50) @(sampled);
        assert_reset("reset_in_ramp");
        start_cleanly("after_reset_in_ramp");

        assert_reset("reset_in_on");
        start_cleanly("after_reset_in_on");

        trip_in_on(over_load, "trip_before_reset_in_off");
        load = normal_load;
        repeat (50) @(sampled);
        check(observed == OFF, "in_off_for_reset");
        assert_reset("reset_in_off");
        start_cleanly("after_reset_in_off");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(RUN_LIMIT);
        check(1'b0, "run_limit");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
