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
    output logic       fault,
    output logic [3:0] code
);

    localparam int ZERO_CLOCKS = 32;
    localparam int RAMP_CLOCKS = 100;
    localparam int OFF_CLOCKS  = 100;
    localparam int ON_CLOCKS   = 10000;
    localparam int RETRIES     = 3;

    // Frame positions
    localparam logic [5:0] FRAME_HOLD    = 6'd0;
    localparam logic [5:0] FRAME_AZ_LAST = 6'd4;
    localparam logic [5:0] FRAME_AMP     = 6'd6;

    typedef enum logic [2:0] {
        RESET = 3'd0,
        ZERO  = 3'd1,
        RAMP  = 3'd2,
        ON    = 3'd3,
        OFF   = 3'd4,
        FAULT = 3'd5
    } state_t;

    state_t      state, state_next, tripped;
    logic [13:0] count;
    logic [1:0]  retries;
    logic [5:0]  frame, frame_next;
    logic        release_meta, release_sync;
    logic        cut;
    logic        trip_meta, trip_sync;
    logic        sw_on_q, sw_full_q, trip_q;

    assign code = trim;

    // Cut the switch without a clock
    // TRIP_RAW sets the cut flop asynchronously and holds it set while it stays high. The flop
    // is cleared by the clock wherever the switch is off anyway: in OFF, in FAULT, in RESET,
    // because RST_N does not reach it, and in ZERO, where the sense amplifier is zeroing and
    // the comparator's output means nothing (its power-up pulse can last into ZERO). It is not
    // cleared at the start of RAMP, where the synchroniser would still hold the old cut for two
    // clocks and send the fresh RAMP back to OFF.
    always_ff @(posedge clk or posedge trip_raw) begin
        if (trip_raw)
            cut <= 1'b1;
        else if (!(state == RAMP || state == ON))
            cut <= 1'b0;
    end

    // Synchronise reset release and the cut
    // Only release_meta can see rst_n rise inside its recovery window. Every other flop
    // has its reset value at its input until release_sync is high, so the rest of the
    // design leaves reset cleanly two clocks later. The synchroniser samples the cut flop,
    // not TRIP_RAW, so a trip that ends before a clock edge still reaches OFF. It samples the
    // cut only while the switch is commanded on, so a cut cleared in the last clocks of ZERO
    // does not reach the first RAMP.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
            trip_meta    <= 1'b0;
            trip_sync    <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta;
            trip_meta    <= cut & sw_on_q;
            trip_sync    <= trip_meta;
        end
    end

    // Select next state
    // A trip is tested before the clock count, so a trip in the last RAMP clock goes to OFF.
    // The trip after the last retry goes to FAULT, which only RST_N leaves.
    always_comb begin
        state_next = state;
        if (retries == 2'(RETRIES))
            tripped = FAULT;
        else
            tripped = OFF;
        case (state)
            RESET: if (release_sync) state_next = ZERO;
            ZERO:  if (count == 14'(ZERO_CLOCKS - 1)) state_next = RAMP;
            RAMP:  if (trip_sync) state_next = tripped;
                   else if (count == 14'(RAMP_CLOCKS - 1)) state_next = ON;
            ON:    if (trip_sync) state_next = tripped;
            OFF:   if (count == 14'(OFF_CLOCKS - 1)) state_next = RAMP;
            FAULT: state_next = FAULT;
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
    // The count runs in ON too and stops at its last value, where 1 ms of ON without a trip
    // clears the retries.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= RESET;
            count     <= '0;
            retries   <= '0;
            frame     <= FRAME_HOLD;
            sw_on_q   <= 1'b0;
            sw_full_q <= 1'b0;
            ramp_hi   <= 1'b0;
            trip_q    <= 1'b0;
            fault     <= 1'b0;
            phi_az    <= 1'b0;
            phi_amp   <= 1'b0;
        end else begin
            state <= state_next;
            if (state_next != state)
                count <= '0;
            else if (state != ON || count != 14'(ON_CLOCKS - 1))
                count <= count + 14'd1;

            // Count trips, and forget them after 1 ms of ON
            if (state_next == OFF && state != OFF)
                retries <= retries + 2'd1;
            else if (state == ON && state_next == ON && count == 14'(ON_CLOCKS - 1))
                retries <= '0;

            frame     <= frame_next;
            sw_on_q   <= state_next == RAMP || state_next == ON;
            sw_full_q <= state_next == ON;
            ramp_hi   <= state_next == RAMP;
            trip_q    <= state_next == OFF || state_next == FAULT;
            fault     <= state_next == FAULT;
            phi_az    <= frame_next != FRAME_HOLD && frame_next <= FRAME_AZ_LAST;
            phi_amp   <= frame_next >= FRAME_AMP;
        end
    end

    // Gate the switch with the cut
    // TRIP follows a cut of the switch at once. A cut while the switch is off anyway, in
    // RESET or ZERO, does not show on TRIP.
    assign sw_on   = sw_on_q & ~cut;
    assign sw_full = sw_full_q & ~cut;
    assign trip    = trip_q | (cut & sw_on_q);

endmodule
