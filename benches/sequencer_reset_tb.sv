// ELMAS sequencer reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real CLOCK = 100.0;
    localparam int  RESET_CLOCKS = 5;
    localparam int  LEAST_CLOCKS = 40;
    localparam int  MOST_CLOCKS = 200;
    localparam int  OUTPUTS = 11;
    localparam logic [3:0] TRIM_AT_RELEASE = 4'b1010;

    logic       clk;
    logic       rst_n;
    logic       trip_raw;
    logic [3:0] trim;
    logic       sw_on;
    logic       sw_full;
    logic       ramp_hi;
    logic       phi_az;
    logic       phi_amp;
    logic       trip;
    logic       fault;
    logic [3:0] code;

    logic [OUTPUTS-1:0] sampled_outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    string              names[OUTPUTS] = '{"code[0]", "code[1]", "code[2]", "code[3]", "fault",
                                           "trip", "phi_amp", "phi_az", "ramp_hi", "sw_full",
                                           "sw_on"};
    int                 clocks = 0;
    bit                 zero_seen = 1'b0;
    bit                 ramp_seen = 1'b0;
    int                 count;

    elmas_sequencer dut (
        .clk(clk), .rst_n(rst_n), .trip_raw(trip_raw), .trim(trim),
        .sw_on(sw_on), .sw_full(sw_full), .ramp_hi(ramp_hi), .phi_az(phi_az),
        .phi_amp(phi_amp), .trip(trip), .fault(fault), .code(code)
    );

    assign sampled_outputs = {sw_on, sw_full, ramp_hi, phi_az, phi_amp, trip, fault, code};

    initial begin
        // Hold every input unknown in reset, then run the clock for the last reset clocks
        rst_n = 1'b0;
        clk = 1'bx;
        trip_raw = 1'bx;
        trim = 4'bx;
        #(RESET_CLOCKS * CLOCK);
        clk = 1'b0;
        repeat (2 * RESET_CLOCKS) #(CLOCK / 2) clk = ~clk;

        // Release with known inputs a quarter clock away from the edges
        #(CLOCK / 4);
        $display("releasing reset with TRIM = %b and TRIP_RAW = 0", TRIM_AT_RELEASE);
        rst_n = 1'b1;
        trim = TRIM_AT_RELEASE;
        trip_raw = 1'b0;
        #(CLOCK / 4);
        forever #(CLOCK / 2) clk = ~clk;
    end

    // Sample at both edges of every clock until RAMP, and at least the least number of clocks
    always @(posedge clk or negedge clk) if (rst_n === 1'b1) begin
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (sampled_outputs[bit_index] === 1'bx || sampled_outputs[bit_index] === 1'bz)
                unknown[bit_index] = 1'b1;
        if (clk === 1'b0) begin
            clocks++;
            if (phi_az === 1'b1 && sw_on === 1'b0)
                zero_seen = 1'b1;
            if (zero_seen && sw_on === 1'b1 && ramp_hi === 1'b1)
                ramp_seen = 1'b1;
            if (ramp_seen && clocks >= LEAST_CLOCKS) begin
                count = 0;
                for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                    if (unknown[bit_index]) begin
                        count++;
                        $display("unknown after release: %s", names[bit_index]);
                    end
                $display("sampled %0d clocks, RAMP reached", clocks);
                $display("unknown_outputs = %0d", count);
                $finish;
            end
            if (clocks >= MOST_CLOCKS) begin
                $display("error: no RAMP after ZERO within %0d clocks of the release", MOST_CLOCKS);
                $fatal(1);
            end
        end
    end

endmodule
