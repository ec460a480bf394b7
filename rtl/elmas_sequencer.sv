// ELMAS sequencer

`timescale 1ns/1ps

module elmas_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip_raw,
    input  logic [3:0] trim,
    output logic       sw_on,
    output logic       sw_full,
    output logic       ramp_hi,
    output logic       phi_az,
    output logic       phi_amp,
    output logic       trip,
    output logic [3:0] code
);

    localparam int ZERO_CLOCKS = 32;
    localparam int RAMP_CLOCKS = 100;
    localparam int OFF_CLOCKS  = 100;

    // Frame positions
    localparam logic [5:0] FRAME_HOLD    = 6'd0;
    localparam logic [5:0] FRAME_AZ_LAST = 6'd4;
    localparam logic [5:0] FRAME_AMP     = 6'd6;

    typedef enum logic [2:0] {
        RESET = 3'd0,
        ZERO  = 3'd1,
        RAMP  = 3'd2,
        ON    = 3'd3,
        OFF   = 3'd4
    } state_t;

    state_t     state, state_next;
    logic [6:0] count;
    logic [5:0] frame, frame_next;
    logic       release_meta, release_sync;
    logic       trip_meta, trip_sync;

    assign code = trim;

    // Synchronise reset release and trip
    // Only release_meta can see rst_n rise inside its recovery window. Every other flop
    // has its reset value at its input until release_sync is high, so the rest of the
    // design leaves reset cleanly two clocks later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
            trip_meta    <= 1'b0;
            trip_sync    <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta;
            trip_meta    <= trip_raw;
            trip_sync    <= trip_meta;
        end
    end

    // Select next state
    // A trip is tested before the clock count, so a trip in the last RAMP clock goes to OFF.
    always_comb begin
        state_next = state;
        case (state)
            RESET: if (release_sync) state_next = ZERO;
            ZERO:  if (count == 7'(ZERO_CLOCKS - 1)) state_next = RAMP;
            RAMP:  if (trip_sync) state_next = OFF;
                   else if (count == 7'(RAMP_CLOCKS - 1)) state_next = ON;
            ON:    if (trip_sync) state_next = OFF;
            OFF:   if (count == 7'(OFF_CLOCKS - 1)) state_next = RAMP;
            default: state_next = RESET;
        endcase
    end

    // Advance the zeroing frame
    // The frame is parked on the last phi_az position during ZERO, so the first frame
    // after ZERO starts with the gap and phi_amp rises one clock after phi_az falls.
    always_comb begin
        if (state_next == RESET)
            frame_next = FRAME_HOLD;
        else if (state_next == ZERO)
            frame_next = FRAME_AZ_LAST;
        else
            frame_next = frame + 6'd1;
    end

    // Register state, counters and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= RESET;
            count   <= '0;
            frame   <= FRAME_HOLD;
            sw_on   <= 1'b0;
            sw_full <= 1'b0;
            ramp_hi <= 1'b0;
            trip    <= 1'b0;
            phi_az  <= 1'b0;
            phi_amp <= 1'b0;
        end else begin
            state <= state_next;
            if (state_next != state)
                count <= '0;
            else if (state == ZERO || state == RAMP || state == OFF)
                count <= count + 7'd1;
            frame   <= frame_next;
            sw_on   <= state_next == RAMP || state_next == ON;
            sw_full <= state_next == ON;
            ramp_hi <= state_next == RAMP;
            trip    <= state_next == OFF;
            phi_az  <= frame_next != FRAME_HOLD && frame_next <= FRAME_AZ_LAST;
            phi_amp <= frame_next >= FRAME_AMP;
        end
    end

endmodule
