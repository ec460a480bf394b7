// ELMAS sequencer bench

`timescale 1ns/1ps

module sequencer_tb;

    // Parameters of the corner, I_REF and CODE
    `include "model_parameters.svh"

    localparam real CLOCK = 100.0;
    localparam int  ZERO_CLOCKS = 32;
    localparam int  RAMP_CLOCKS = 100;
    localparam int  OFF_CLOCKS = 100;
    localparam int  ON_CLOCKS = 10000;
    localparam int  RETRIES = 3;
    localparam int  FRAME_CLOCKS = 64;
    localparam int  AZ_CLOCKS = 4;
    localparam int  HOLD_CLOCKS = 6;
    localparam int  RELEASE_EDGES = 3;
    localparam int  TRIP_EDGES = 3;
    localparam real SLACK = 2.0;
    localparam real CUT_DELAY = 10.0;
    localparam real STEP_OFFSET = 37.0;
    localparam int  STAY_CLOCKS = 50;
    localparam int  PULSE_LEAD = 10;
    localparam int  STOPPED_CLOCKS = 30;
    localparam int  FAULT_FRAMES = 20;

    // Loads as shares of the settled threshold
    localparam real NORMAL_SHARE = 0.5;
    localparam real OVER_SHARE = 1.5;
    localparam real SHORT_SHARE = 4.0;

    // ON between trips that must not clear the retries, and ON that must
    localparam int  SHORT_ON_CLOCKS = 6000;
    localparam int  LONG_ON_CLOCKS = 11000;

    // Forced TRIP_RAW pulses, from a rising clock edge
    real pulse_offsets [4] = '{10.0, 40.0, 60.0, 95.0};
    real pulse_widths [3] = '{10.0, 50.0, 90.0};

    typedef enum int {RESET, ZERO, RAMP, ON, CUT, OFF, FAULT, ILLEGAL} observed_t;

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
    logic       fault;
    logic [3:0] code;
    real        i_rep;
    real        v_sense;
    real        v_ref;
    logic       trip_raw;
    logic       forced_raw = 1'b0;
    wire        trip_in = trip_raw | forced_raw;

    int        checks = 0;
    int        failures = 0;
    real       threshold;
    real       normal_load;
    real       over_load;
    real       short_load;
    observed_t observed = RESET;
    observed_t previous_state = RESET;
    observed_t cut_origin = RESET;
    int        state_clocks = 0;
    int        previous_run = 0;
    int        ramp_run = 0;
    int        release_edges = 0;
    int        cut_edges = 1000;
    int        trips = 0;
    int        frames = 0;
    int        sw_on_rises = 0;
    bit        reset_seen = 1'b1;
    bit        full_seen = 1'b0;
    bit        raw_rose = 1'b0;
    real       raw_rose_at = -1e9;
    event      sampled;

    elmas_sequencer dut (
        .clk(clk), .rst_n(rst_n), .trip_raw(trip_in), .trim(trim),
        .sw_on(sw_on), .sw_full(sw_full), .ramp_hi(ramp_hi), .phi_az(phi_az),
        .phi_amp(phi_amp), .trip(trip), .fault(fault), .code(code)
    );

    elmas_sense_model #(
        .RATIO(RATIO), .DELTA(DELTA), .V_OS(V_OS), .R_ON(R_ON), .TAU(TAU),
        .R_SENSE(R_SENSE), .R_LADDER(R_LADDER), .H_RISE(H_RISE), .H_FALL(H_FALL),
        .T_CMP(T_CMP)
    ) model (
        .i_core(i_core), .i_ref(i_ref), .phi_amp(phi_amp), .sw_on(sw_on), .ramp_hi(ramp_hi),
        .code(code),
        .i_rep(i_rep), .v_sense(v_sense), .v_ref(v_ref), .trip_raw(trip_raw)
    );

    // Clock that the cases can stop at either level
    // The clock keeps its grid while stopped, so it restarts in phase.
    bit  clock_running = 1'b1;
    real stopped_at;

    always begin
        #(CLOCK / 2);
        if (clock_running)
            clk = ~clk;
    end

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
            CUT:     return "cut";
            OFF:     return "off";
            FAULT:   return "fault";
            default: return "illegal";
        endcase
    endfunction

    // Stop a run that outlasts its cases
    // Every wait of the cases adds its own limit in clocks, stopped clocks included, so the
    // run limit is the sum over the sequence.
    int run_limit = 0;
    int run_clocks = 0;

    task automatic plan(input int clocks);
        run_limit += clocks;
    endtask

    always #(CLOCK) begin
        run_clocks++;
        if (run_clocks > run_limit) begin
            check(1'b0, "run_limit");
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
            $finish;
        end
    end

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

    // Time from a point in a frame until the follower has settled for a span, in ns
    // The replica is frozen while PHI_AMP is low, in frame positions 0 to 5.
    function automatic real amp_span(input int position, input real into, input real span);
        real elapsed;
        real left;
        int  at;
        elapsed = 0.0;
        left = span;
        at = position;
        for (int clock = 0; clock < 100 * FRAME_CLOCKS; clock++) begin
            if (at >= HOLD_CLOCKS) begin
                if (left <= CLOCK - into)
                    return elapsed + left;
                left -= CLOCK - into;
            end
            elapsed += CLOCK - into;
            into = 0.0;
            at = (at + 1) % FRAME_CLOCKS;
        end
        return elapsed;
    endfunction

    // Name the state from the outputs
    // A TRIP_RAW pulse in ZERO is ignored, so TRIP stays low there.
    function automatic observed_t observe();
        logic [4:0] drive;
        drive = {sw_on, sw_full, ramp_hi, trip, fault};
        if (drive === 5'b10100) return RAMP;
        if (drive === 5'b11000) return ON;
        if (drive === 5'b00110) return CUT;
        if (drive === 5'b00010) return OFF;
        if (drive === 5'b00011) return FAULT;
        if ({drive, phi_az, phi_amp} === 7'b0000010) return ZERO;
        if ({drive, phi_az, phi_amp} === 7'b0000000) return RESET;
        return ILLEGAL;
    endfunction

    // Judge each change of state
    // CUT is RAMP or ON with the switch already cut. It ends at the third rising edge after
    // TRIP_RAW, or after three clocks of RAMP when TRIP_RAW was still high at the last edge of
    // ZERO or OFF, because the synchroniser samples the cut only once the switch is on. The bench
    // counts the trips as the sequencer should: reset and 1 ms of ON clear them.
    task automatic transition(input observed_t from, input observed_t to, input int clocks);
        string name;
        bit    held;
        name = {state_name(from), "_to_", state_name(to)};
        held = cut_origin == ZERO || cut_origin == OFF;
        case (to)
            RESET:   begin
                         check(reset_seen, {name, "_only_by_reset"});
                         trips = 0;
                     end
            ZERO:    begin
                         check(from == RESET && release_edges == RELEASE_EDGES,
                               {name, "_at_third_edge_after_release"});
                     end
            RAMP:    check((from == ZERO && clocks == ZERO_CLOCKS)
                           || (from == OFF && clocks == OFF_CLOCKS), {name, "_after_its_clocks"});
            ON:      check(from == RAMP && clocks == RAMP_CLOCKS, {name, "_after_its_clocks"});
            CUT:     begin
                         check(((from == RAMP || from == ON) && raw_rose)
                               || (from == ZERO && clocks == ZERO_CLOCKS)
                               || (from == OFF && clocks == OFF_CLOCKS), {name, "_by_trip_raw"});
                         cut_origin = from;
                     end
            OFF, FAULT: begin
                         check(from == CUT && (held ? clocks == TRIP_EDGES : cut_edges == TRIP_EDGES),
                               {name, "_at_third_edge_after_the_cut"});
                         if (to == OFF)
                             check(trips < RETRIES, {name, "_before_the_fourth_trip"});
                         else
                             check(trips == RETRIES, {name, "_on_the_fourth_trip"});
                         if (to == OFF)
                             trips++;
                     end
            default: check(1'b0, {name, "_outputs"});
        endcase
        if (from == FAULT)
            check(to == RESET, {name, "_fault_left_only_by_reset"});
        if (from == RAMP)
            ramp_run = clocks;
        check(code === trim, "code_follows_trim");
    endtask

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_edges <= 0;
        else
            release_edges <= release_edges + 1;

    always @(posedge clk) cut_edges++;
    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge sw_full) full_seen = 1'b1;
    always @(posedge sw_on) sw_on_rises++;

    // Check the cut at every rise of TRIP_RAW
    always @(posedge trip_in) begin
        raw_rose_at = $realtime;
        raw_rose = 1'b1;
        cut_edges = 0;
        #(CUT_DELAY);
        check(sw_on === 1'b0 && sw_full === 1'b0, "switch_cut_by_trip_raw");
        if (observed == ZERO)
            check(trip === 1'b0, "trip_low_for_trip_raw_in_zero");
        else if (rst_n === 1'b1 && observed != RESET)
            check(trip === 1'b1, "trip_with_the_cut");
    end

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

        // The switch off with TRIP after ON stays RAMP or ON until the third edge
        if (now == OFF && cut_edges < TRIP_EDGES
            && (observed == ON || (observed == CUT && cut_origin == ON)))
            now = CUT;
        if (now != observed) begin
            transition(observed, now, state_clocks);
            previous_state = observed;
            previous_run = state_clocks;
            state_clocks = 1;
        end else begin
            state_clocks++;
        end
        observed = now;
        raw_rose = 1'b0;

        // Forget the trips after 1 ms of ON
        if (observed == ON && state_clocks == ON_CLOCKS)
            trips = 0;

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
                frames++;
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

    // Wait for samples, edges and events, each within its own limit
    task automatic pass_clocks(input int clocks);
        plan(clocks);
        repeat (clocks) @(sampled);
    endtask

    task automatic next_edge();
        plan(1);
        @(posedge clk);
    endtask

    task automatic wait_state(input observed_t target, input int limit, input string name);
        int clocks;
        plan(limit);
        clocks = 0;
        while (observed != target && clocks < limit) begin
            @(sampled);
            clocks++;
        end
        check(observed == target, name);
    endtask

    task automatic stay(input observed_t target, input int clocks, input string name);
        bit held;
        plan(clocks);
        held = 1'b1;
        repeat (clocks) begin
            @(sampled);
            if (observed != target)
                held = 1'b0;
        end
        check(held, name);
    endtask

    task automatic wait_cut(input real limit);
        plan($rtoi($ceil(limit / CLOCK)) + 1);
        if (sw_on === 1'b1)
            fork
                @(negedge sw_on);
                #(limit);
            join_any
        disable fork;
    endtask

    task automatic wait_raw_fall(input real limit);
        plan($rtoi($ceil(limit / CLOCK)) + 1);
        if (trip_raw === 1'b1)
            fork
                @(negedge trip_raw);
                #(limit);
            join_any
        disable fork;
    endtask

    // Stop the clock just after an edge, and start it again a set number of clocks later
    task automatic stop_clock(input bit high);
        plan(1);
        if (high)
            @(posedge clk);
        else
            @(negedge clk);
        clock_running = 1'b0;
        stopped_at = $realtime;
    endtask

    task automatic start_clock();
        plan(STOPPED_CLOCKS + 1);
        #(stopped_at + STOPPED_CLOCKS * CLOCK + CLOCK / 4 - $realtime);
        clock_running = 1'b1;
    endtask

    task automatic pulse_trip_raw(input real width);
        forced_raw = 1'b1;
        #(width);
        forced_raw = 1'b0;
    endtask

    // Reset steps
    task automatic release_reset();
        next_edge();
        #30 rst_n = 1'b1;
    endtask

    task automatic assert_reset(input string name);
        next_edge();
        #30 rst_n = 1'b0;
        #1;
        check({sw_on, sw_full, ramp_hi, phi_az, phi_amp, trip, fault} === 7'b0,
              {name, "_outputs_at_once"});
        pass_clocks(2);
        check(observed == RESET && code === trim, {name, "_outputs_held"});
    endtask

    task automatic start_cleanly(input string name);
        release_reset();
        wait_state(ZERO, RELEASE_EDGES + 1, {name, "_reaches_zero"});
        wait_state(RAMP, ZERO_CLOCKS + 1, {name, "_reaches_ramp"});
        wait_state(ON, RAMP_CLOCKS + 1, {name, "_reaches_on"});
        stay(ON, STAY_CLOCKS, {name, "_stays_on"});
    endtask

    task automatic restart(input string name);
        assert_reset({"before_", name});
        start_cleanly(name);
    endtask

    // Step the load in ON and time the cut against the model's delays
    // The step lands 37 ns after a rising edge. The exact figure follows the replica's
    // settling through the held clocks of the frame, and the bound holds at any position.
    task automatic trip_in_on(input real level, input string name);
        real step;
        real settle;
        real predicted;
        real fastest;
        real slowest;
        real response;
        int  position;
        next_edge();
        #(STEP_OFFSET);
        position = (since_fall + 1) % FRAME_CLOCKS;
        settle = settle_ns(i_rep, replica(level), replica_trip(1'b0));
        predicted = amp_span(position, STEP_OFFSET, settle) + T_CMP * 1e9;
        fastest = settle + T_CMP * 1e9 - SLACK;
        slowest = HOLD_CLOCKS * CLOCK + settle + T_CMP * 1e9 + SLACK;
        step = $realtime;
        load = level;
        wait_cut(slowest + 10 * CLOCK);
        response = $realtime - step;
        check(sw_on === 1'b0 && sw_full === 1'b0 && trip === 1'b1, {name, "_switch_cut"});
        check(raw_rose_at >= step && $realtime - raw_rose_at <= CUT_DELAY,
              {name, "_cut_with_trip_raw"});
        check(response >= fastest && response <= slowest, {name, "_response"});
        check(frame_known && response >= predicted - SLACK && response <= predicted + SLACK,
              {name, "_at_its_frame_position"});
        $display("  cut %.1f ns after the step to %.2f mA at frame position %0d, predicted %.1f ns, bound %.0f ns to %.0f ns",
                 response, level * 1e3, position, predicted, fastest, slowest);
    endtask

    // Trip in ON, then hold off and restart
    task automatic trip_and_restart(input string name);
        trip_in_on(over_load, name);
        load = normal_load;
        wait_state(RAMP, TRIP_EDGES + OFF_CLOCKS + 1, {name, "_reaches_ramp"});
        wait_state(ON, RAMP_CLOCKS + 1, {name, "_reaches_on"});
    endtask

    // Trip in ON for the fourth time
    task automatic trip_to_fault(input string name);
        trip_in_on(over_load, name);
        load = normal_load;
        wait_state(FAULT, TRIP_EDGES + 1, {name, "_ends_in_fault"});
    endtask

    // Place the trip in the last RAMP clock
    // Time the step so that TRIP_RAW rises 97.5 clocks after RAMP begins. The synchronised cut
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
        pass_clocks(RAMP_CLOCKS - 20);
        delay = settle_ns(i_rep, replica(short_load), replica_trip(1'b1)) + T_CMP * 1e9;
        step = target - delay;
        check(step > $realtime && phi_amp === 1'b1, "last_ramp_clock_step_placed");
        plan(2 * 20);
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
        check(previous_state == CUT && cut_origin == RAMP && ramp_run + previous_run == RAMP_CLOCKS
              && !full_seen, "last_ramp_clock_cut_in_ramp");
        load = normal_load;
        wait_state(RAMP, OFF_CLOCKS + 1, "after_last_ramp_clock_reaches_ramp");
        check(previous_state == OFF && previous_run == OFF_CLOCKS, "last_ramp_clock_trip_ends_in_off");
        wait_state(ON, RAMP_CLOCKS + 1, "after_last_ramp_clock_reaches_on");
    endtask

    // Cut RAMP or ON with a forced TRIP_RAW pulse, with the clock running or stopped
    // The case starts a few clocks into the state and follows the sequencer to OFF and back
    // to the state, or to FAULT on the fourth trip.
    task automatic pulse_case(input observed_t where, input bit stopped, input bit high,
                              input real offset, input real width, input bit last,
                              input string name);
        string edge_name;
        string clock_name;
        edge_name = high ? "rising" : "falling";
        clock_name = stopped ? ", clock stopped" : "";
        $display("  TRIP_RAW pulse of %.0f ns in %s, %.0f ns after a %s edge%s", width,
                 state_name(where), offset, edge_name, clock_name);
        pass_clocks(PULSE_LEAD);
        if (stopped) begin
            stop_clock(high);
            #(offset);
            pulse_trip_raw(width);
            #(CLOCK);
            check(sw_on === 1'b0 && sw_full === 1'b0 && trip === 1'b1, {name, "_cut_held_while_stopped"});
            start_clock();
        end else begin
            if (high)
                next_edge();
            else begin
                plan(1);
                @(negedge clk);
            end
            #(offset);
            pulse_trip_raw(width);
        end
        if (last) begin
            wait_state(FAULT, TRIP_EDGES + 1, {name, "_ends_in_fault"});
        end else begin
            wait_state(OFF, TRIP_EDGES + 1, {name, "_reaches_off"});
            wait_state(RAMP, OFF_CLOCKS + 1, {name, "_retry_reaches_ramp"});
            if (where == ON)
                wait_state(ON, RAMP_CLOCKS + 1, {name, "_retry_reaches_on"});
        end
    endtask

    // Reach RAMP or ON from reset
    task automatic start_in(input observed_t where, input string name);
        assert_reset({"before_", name});
        release_reset();
        wait_state(RAMP, RELEASE_EDGES + ZERO_CLOCKS + 2, {name, "_reaches_ramp"});
        if (where == ON)
            wait_state(ON, RAMP_CLOCKS + 1, {name, "_reaches_on"});
    endtask

    // Trip the model with the clock stopped while PHI_AMP is high
    // The cut turns the replica off, so TRIP_RAW falls again before the clock runs.
    task automatic model_trip_stopped(input real level, input string name);
        real step;
        plan(FRAME_CLOCKS);
        while (!(phi_amp === 1'b1 && since_fall >= HOLD_CLOCKS && since_fall < FRAME_CLOCKS - 20))
            @(sampled);
        stop_clock(1'b1);
        #(STEP_OFFSET);
        step = $realtime;
        load = level;
        wait_cut(STOPPED_CLOCKS * CLOCK / 2);
        check(sw_on === 1'b0 && raw_rose_at >= step && $realtime - raw_rose_at <= CUT_DELAY,
              {name, "_cut_with_trip_raw"});
        wait_raw_fall(STOPPED_CLOCKS * CLOCK / 4);
        check(trip_raw === 1'b0 && trip === 1'b1 && sw_on === 1'b0, {name, "_trip_raw_fell_while_stopped"});
        $display("  cut %.1f ns after the step, TRIP_RAW high for %.1f ns, clock stopped",
                 raw_rose_at - step, $realtime - raw_rose_at);
        load = normal_load;
        start_clock();
    endtask

    initial begin
        plan(10);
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
        wait_raw_fall(2 * CLOCK);
        $display("  TRIP_RAW high for %.1f ns", $realtime - raw_rose_at);

        $display("hold-off and restart");
        wait_state(RAMP, TRIP_EDGES + OFF_CLOCKS + 1, "hold_off_ends_in_ramp");
        check(previous_state == OFF && previous_run == OFF_CLOCKS, "hold_off_of_100_clocks");
        wait_state(ON, RAMP_CLOCKS + 1, "restart_reaches_on");
        stay(ON, 100, "restart_stays_on");

        // The pulse lies between a rising and a falling edge, so no edge sees TRIP_RAW high
        $display("TRIP_RAW pulse shorter than a clock");
        pulse_case(ON, 1'b0, 1'b1, 10.0, 30.0, 1'b0, "short_trip_raw_pulse");
        stay(ON, 100, "short_trip_raw_pulse_stays_on");

        $display("four trips into a persisting overcurrent");
        restart("persisting");
        trip_in_on(over_load, "persisting_trip_in_on");
        for (int retry = 1; retry <= RETRIES; retry++) begin
            wait_state(RAMP, TRIP_EDGES + OFF_CLOCKS + 1, "persisting_retry_reaches_ramp");
            wait_state(ON, RAMP_CLOCKS + 1, "persisting_retry_reaches_on");
            wait_state(CUT, 3, "persisting_retry_cut");
            if (retry < RETRIES)
                wait_state(OFF, TRIP_EDGES + 1, "persisting_retry_ends_in_off");
            else
                wait_state(FAULT, TRIP_EDGES + 1, "persisting_last_retry_ends_in_fault");
        end
        check(observed == FAULT && previous_state == CUT && cut_origin == ON,
              "persisting_fourth_trip_ends_in_fault");

        $display("FAULT held until RST_N");
        load = normal_load;
        frames = 0;
        stay(FAULT, FAULT_FRAMES * FRAME_CLOCKS, "fault_held");
        check(frames == FAULT_FRAMES, "frame_runs_in_fault");
        $display("  trip in FAULT with the clock stopped");
        stop_clock(1'b0);
        #(CLOCK / 3);
        pulse_trip_raw(50.0);
        #(CLOCK);
        check(sw_on === 1'b0 && trip === 1'b1 && fault === 1'b1, "trip_in_fault_cut_held");
        start_clock();
        stay(FAULT, FRAME_CLOCKS, "fault_held_after_trip_in_fault");
        assert_reset("reset_in_fault");
        start_cleanly("after_fault");

        $display("retry into a short");
        full_seen = 1'b0;
        trip_in_on(short_load, "short_trip_in_on");
        repeat (2) begin
            wait_state(RAMP, TRIP_EDGES + OFF_CLOCKS + 1, "short_retry_reaches_ramp");
            wait_state(OFF, RAMP_CLOCKS, "short_retry_ends_in_off");
            check(previous_state == CUT && cut_origin == RAMP, "short_retry_cut_in_ramp");
        end
        check(!full_seen, "short_retry_never_full");
        load = normal_load;
        wait_state(RAMP, OFF_CLOCKS + 1, "recovery_reaches_ramp");
        wait_state(ON, RAMP_CLOCKS + 1, "recovery_reaches_on");

        $display("trip in the last RAMP clock");
        assert_reset("before_last_ramp_clock");
        release_reset();
        trip_in_last_ramp_clock();

        // TRIP_RAW stays high without IREF, so the cut holds through every retry
        $display("missing IREF");
        assert_reset("before_missing_iref");
        i_ref = 0.0;
        full_seen = 1'b0;
        sw_on_rises = 0;
        release_reset();
        wait_state(RAMP, RELEASE_EDGES + ZERO_CLOCKS + 2, "missing_iref_reaches_ramp");
        wait_state(OFF, RAMP_CLOCKS, "missing_iref_ends_in_off");
        repeat (RETRIES - 1) begin
            wait_state(CUT, OFF_CLOCKS + 1, "missing_iref_retry_cut");
            wait_state(OFF, TRIP_EDGES + 1, "missing_iref_retry_ends_in_off");
        end
        wait_state(CUT, OFF_CLOCKS + 1, "missing_iref_last_retry_cut");
        wait_state(FAULT, TRIP_EDGES + 1, "missing_iref_ends_in_fault");
        check(!full_seen && sw_on_rises == 1, "missing_iref_switch_on_once");
        i_ref = I_REF;
        stay(FAULT, FRAME_CLOCKS, "missing_iref_fault_held");

        $display("retries cleared by 1 ms of ON");
        restart("long_on");
        repeat (RETRIES) trip_and_restart("long_on_first_trips");
        stay(ON, LONG_ON_CLOCKS, "long_on_holds");
        repeat (RETRIES) trip_and_restart("long_on_later_trips");
        trip_to_fault("long_on_fourth_later_trip");

        $display("ON count restarted by every trip");
        restart("short_on");
        repeat (2) begin
            trip_and_restart("short_on_trip");
            stay(ON, SHORT_ON_CLOCKS, "short_on_holds");
        end
        trip_and_restart("short_on_third_trip");
        trip_to_fault("short_on_fourth_trip");

        $display("trip in ON at every frame position");
        for (int position = 0; position < FRAME_CLOCKS; position++) begin
            restart("frame_position");
            plan(FRAME_CLOCKS);
            while (since_fall != (position + FRAME_CLOCKS - 1) % FRAME_CLOCKS)
                @(sampled);
            trip_in_on(over_load, "frame_position_trip");
            load = normal_load;
            wait_state(RAMP, TRIP_EDGES + OFF_CLOCKS + 1, "frame_position_hold_off_ends");
            check(previous_state == OFF && previous_run == OFF_CLOCKS, "frame_position_hold_off");
        end

        $display("TRIP_RAW pulses in RAMP and ON");
        for (int where = RAMP; where <= ON; where++) begin
            foreach (pulse_offsets[offset]) begin
                foreach (pulse_widths[width]) begin
                    int index;
                    index = offset * 3 + width;
                    if (index % (RETRIES + 1) == 0)
                        start_in(observed_t'(where), {state_name(observed_t'(where)), "_pulses"});
                    pulse_case(observed_t'(where), 1'b0, 1'b1, pulse_offsets[offset],
                               pulse_widths[width], index % (RETRIES + 1) == RETRIES,
                               {state_name(observed_t'(where)), "_pulse"});
                end
            end
        end

        $display("TRIP_RAW pulses with the clock stopped");
        for (int where = RAMP; where <= ON; where++) begin
            start_in(observed_t'(where), "stopped_pulses");
            pulse_case(observed_t'(where), 1'b1, 1'b1, 30.0, 10.0, 1'b0, "stopped_pulse");
            pulse_case(observed_t'(where), 1'b1, 1'b0, 30.0, 90.0, 1'b0, "stopped_pulse");
            pulse_case(observed_t'(where), 1'b1, 1'b1, 60.0, 90.0, 1'b0, "stopped_pulse");
            pulse_case(observed_t'(where), 1'b1, 1'b0, 60.0, 10.0, 1'b1, "stopped_pulse");
        end

        $display("trip in every state with the clock stopped");
        $display("  in RESET");
        assert_reset("before_stopped_trip_in_reset");
        stop_clock(1'b1);
        #(CLOCK / 3);
        pulse_trip_raw(50.0);
        check({sw_on, sw_full, trip, fault} === 4'b0, "stopped_trip_in_reset_outputs_held");
        start_clock();
        pass_clocks(2);
        start_cleanly("after_stopped_trip_in_reset");

        $display("  in ZERO");
        assert_reset("before_stopped_trip_in_zero");
        release_reset();
        wait_state(ZERO, RELEASE_EDGES + 1, "stopped_trip_reaches_zero");
        pass_clocks(10);
        stop_clock(1'b0);
        #(CLOCK / 3);
        pulse_trip_raw(50.0);
        #(CLOCK);
        check(sw_on === 1'b0 && sw_full === 1'b0 && trip === 1'b0 && phi_az === 1'b1,
              "stopped_trip_in_zero_ignored");
        start_clock();
        wait_state(RAMP, ZERO_CLOCKS, "stopped_trip_in_zero_ramp_follows");
        check(previous_state == ZERO, "stopped_trip_in_zero_no_cut");

        $display("  in RAMP");
        model_trip_stopped(short_load, "stopped_trip_in_ramp");
        wait_state(OFF, TRIP_EDGES + 1, "stopped_trip_in_ramp_reaches_off");
        check(previous_state == CUT && cut_origin == RAMP, "stopped_trip_in_ramp_cut_in_ramp");
        wait_state(RAMP, OFF_CLOCKS + 1, "stopped_trip_in_ramp_retry_reaches_ramp");
        wait_state(ON, RAMP_CLOCKS + 1, "stopped_trip_in_ramp_retry_reaches_on");

        $display("  in ON");
        model_trip_stopped(over_load, "stopped_trip_in_on");
        wait_state(OFF, TRIP_EDGES + 1, "stopped_trip_in_on_reaches_off");
        wait_state(RAMP, OFF_CLOCKS + 1, "stopped_trip_in_on_retry_reaches_ramp");
        check(previous_state == OFF && previous_run == OFF_CLOCKS, "stopped_trip_in_on_hold_off");
        wait_state(ON, RAMP_CLOCKS + 1, "stopped_trip_in_on_retry_reaches_on");

        $display("  in OFF");
        restart("stopped_trip_in_off");
        trip_in_on(over_load, "stopped_trip_in_off_first_trip");
        load = normal_load;
        wait_state(OFF, TRIP_EDGES + 1, "stopped_trip_in_off_reaches_off");
        pass_clocks(OFF_CLOCKS / 2);
        stop_clock(1'b1);
        #(CLOCK / 3);
        pulse_trip_raw(50.0);
        #(CLOCK);
        check(sw_on === 1'b0 && trip === 1'b1, "stopped_trip_in_off_cut_held");
        start_clock();
        wait_state(RAMP, OFF_CLOCKS, "stopped_trip_in_off_retry_reaches_ramp");
        check(previous_state == OFF && previous_run == OFF_CLOCKS, "stopped_trip_in_off_hold_off");
        wait_state(ON, RAMP_CLOCKS + 1, "stopped_trip_in_off_retry_reaches_on");

        $display("reset in every state");
        assert_reset("reset_in_on");
        release_reset();
        pass_clocks(1);
        check(observed == RESET, "still_in_reset_one_clock_after_release");
        assert_reset("reset_in_reset");
        start_cleanly("after_reset_in_reset");

        assert_reset("before_reset_in_zero");
        release_reset();
        wait_state(ZERO, RELEASE_EDGES + 1, "reaches_zero_for_reset");
        pass_clocks(10);
        assert_reset("reset_in_zero");
        start_cleanly("after_reset_in_zero");

        assert_reset("before_reset_in_ramp");
        release_reset();
        wait_state(RAMP, RELEASE_EDGES + ZERO_CLOCKS + 2, "reaches_ramp_for_reset");
        pass_clocks(50);
        assert_reset("reset_in_ramp");
        start_cleanly("after_reset_in_ramp");

        trip_in_on(over_load, "trip_before_reset_in_off");
        load = normal_load;
        pass_clocks(50);
        check(observed == OFF, "in_off_for_reset");
        assert_reset("reset_in_off");
        start_cleanly("after_reset_in_off");

        $display("run of %0d clocks, limit %0d from the cases", run_clocks, run_limit);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
