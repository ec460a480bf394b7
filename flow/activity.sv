// Sequencer activity in ON

`timescale 1ns/1ps

module elmas_sequencer_activity;

    localparam real PERIOD = 100.0;
    localparam int FRAME_CLOCKS = 64;
    localparam int FRAMES = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trip_raw = 1'b0;
    logic [3:0] trim = 4'd8;
    wire        sw_on, sw_full, ramp_hi, phi_az, phi_amp, trip, fault;
    wire  [3:0] code;
    string      vcd;

    elmas_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("activity: no +vcd= file given");
            $fatal(1);
        end

        // Release reset and let the sequencer reach ON
        #(1.2 * PERIOD) rst_n = 1'b1;
        #(200 * PERIOD);
        if (sw_full !== 1'b1 || trip !== 1'b0) begin
            $display("activity: the sequencer is not in ON after 200 clocks");
            $fatal(1);
        end

        // Record whole zeroing frames in ON
        $display("activity: in ON at %.2f us, recording %0d frames", $realtime / 1000.0, FRAMES);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(FRAMES * FRAME_CLOCKS * PERIOD);
        $dumpflush;
        $display("activity: done at %.2f us", $realtime / 1000.0);
        $finish;
    end

endmodule
