// ELMAS trip response against overdrive

`timescale 1ns/1ps

module overdrive_tb;

    // Corner parameters, I_REF, CODE, the loads BASE and LEVEL, and the offsets of the steps
    `include "model_parameters.svh"

    localparam real CLOCK = 100.0;
    localparam real RELEASE = 201.0;
    localparam real LIMIT = 8000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        load;
    real        i_core;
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

    real        start;
    real        frame;
    real        step;
    real        offset;
    real        cut_at;
    real        off_at;
    int         cases = 0;

    elmas_sequencer dut (
        .clk(clk), .rst_n(rst_n), .trip_raw(trip_raw), .trim(4'(CODE)),
        .sw_on(sw_on), .sw_full(sw_full), .ramp_hi(ramp_hi), .phi_az(phi_az),
        .phi_amp(phi_amp), .trip(trip), .fault(fault), .code(code)
    );

    elmas_sense_model #(
        .RATIO(RATIO), .DELTA(DELTA), .V_OS(V_OS), .R_ON(R_ON), .TAU(TAU),
        .R_SENSE(R_SENSE), .R_LADDER(R_LADDER), .H_RISE(H_RISE), .H_FALL(H_FALL),
        .T_CMP(T_CMP), .T_FALL(T_FALL)
    ) model (
        .i_core(i_core), .i_ref(I_REF), .phi_amp(phi_amp), .sw_on(sw_on), .ramp_hi(ramp_hi),
        .code(code),
        .i_rep(i_rep), .v_sense(v_sense), .v_ref(v_ref), .trip_raw(trip_raw)
    );

    // Rise at 50 ns and every 100 ns after, as the whole-guard fixture's clock does
    always #(CLOCK / 2) clk = ~clk;

    // Draw the load only while the switch is on
    always @* i_core = sw_on === 1'b1 ? load : 0.0;

    // Note the cut and the synchronised trip
    always @(negedge sw_on) cut_at = $realtime;
    always @(dut.state)
        if (dut.state == dut.OFF || dut.state == dut.FAULT)
            off_at = $realtime;

    function automatic string shown(input real at);
        if (at < 0.0)
            return "none";
        return $sformatf("%.2f", at - step);
    endfunction

    // Step the load at every offset, each after its own reset
    // The reset release lies 201 ns after a falling clock edge, as in the whole-guard fixture,
    // so the frame starts at the same time after the release in both.
    initial begin
        for (int index = 0; index < OFFSET_COUNT; index++) begin
            rst_n = 1'b0;
            load  = BASE;
            @(negedge clk);
            start = $realtime;
            #(RELEASE) rst_n = 1'b1;

            // Find the first frame in ON
            wait (dut.state == dut.ON);
            @(negedge phi_amp);
            frame = $realtime - start;

            // Step and wait for the cut and for OFF
            offset = FIRST_OFFSET + index * OFFSET_SPACING;
            cut_at = -1.0;
            off_at = -1.0;
            #(offset);
            step = $realtime;
            load = LEVEL;
            while ((cut_at < 0.0 || off_at < 0.0) && $realtime - step < LIMIT)
                #(CLOCK);
            $display("response offset_ns=%.1f frame_ns=%.1f cut_ns=%s off_ns=%s",
                     offset, frame, shown(cut_at), shown(off_at));
            cases++;
        end
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
