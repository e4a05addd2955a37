// ----------------------------------------------------------------------------
// sequencer.sv    wake-up count and lead majority vote
// ----------------------------------------------------------------------------

// At ss, -40 C, 1.60 V a flop takes 0.9 ns from clock to output and 0.2 to
// 0.4 ns of setup, which leaves about three gates between flops in a 2.5 ns
// strobe period. The controls are therefore registered flags, the window is a
// Johnson counter, the settling a shift register, and the lead tally is split
// in two with a registered carry.

module sequencer #(
    parameter int LANE_SETTLE = 11
) (
    input  wire        strobe,
    input  wire        pd,
    input  wire        lead,
    input  wire  [2:0] sel,
    input  wire        flip,
    output logic       ready,
    output logic       vote,
    output logic       vote_valid,
    output logic [5:0] count
);

    localparam int WAKE_STROBES = 64;
    localparam int HOLD         = LANE_SETTLE - 1;

    if (LANE_SETTLE < 2) begin : settle_check
        $error("LANE_SETTLE must be 2 or more");
    end

    logic [1:0]      release_sync;
    logic [5:0]      wake;
    logic            armed;
    logic            lead_q;
    logic [3:0]      lane_new, lane_old;
    logic            lane_changed;
    logic [HOLD-1:0] hold;
    logic            take, first, last;
    logic [15:0]     position;
    logic [2:0]      low, high, count_low, count_high;
    logic            carry, any_units, closing, reporting;

    // ------------------------------------------------------------------------
    // Release synchroniser
    // ------------------------------------------------------------------------

    // pd clears the control and output flops at once, and its release reaches
    // them through two flops, as an asynchronous reset with a timed release.
    // The counts and the tally have no reset and are loaded before use.
    always_ff @(posedge strobe or posedge pd)
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    wire reset = !release_sync[1];

    // ------------------------------------------------------------------------
    // Wake-up count
    // ------------------------------------------------------------------------

    // wake counts the strobes after the synchroniser, armed rises a strobe
    // ahead of ready, and ready rises on strobe WAKE_STROBES after the release
    always_ff @(posedge strobe or posedge reset)
        if (reset) begin
            wake  <= '0;
            armed <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (!armed)
                wake <= wake + 1'b1;
            armed <= armed || wake == 6'(WAKE_STROBES - 4);
            ready <= armed;
        end

    // ------------------------------------------------------------------------
    // Lane watch
    // ------------------------------------------------------------------------

    // sel and flip pass one register before they are compared, so that a
    // change seen by one flop is seen by all
    always_ff @(posedge strobe or posedge reset)
        if (reset) begin
            lane_new     <= '0;
            lane_old     <= '0;
            lane_changed <= 1'b0;
        end else begin
            lane_new     <= {flip, sel};
            lane_old     <= lane_new;
            lane_changed <= lane_new != lane_old;
        end

    // a lane change fills the hold register, which then drains one strobe at
    // a time, so the first LANE_SETTLE decisions on the new lane are skipped
    wire [HOLD-1:0] hold_next = lane_changed ? '1 : hold >> 1;

    always_ff @(posedge strobe or posedge reset)
        if (reset)
            hold <= '0;
        else
            hold <= hold_next;

    // ------------------------------------------------------------------------
    // Window flags
    // ------------------------------------------------------------------------

    // take: the sample on the coming strobe counts; first and last: it opens
    // or closes a window. Each is set a strobe ahead from the state above.
    always_ff @(posedge strobe or posedge reset)
        if (reset) begin
            take  <= 1'b0;
            first <= 1'b1;
            last  <= 1'b0;
        end else begin
            take  <= armed && lane_new == lane_old && !hold_next[0];
            first <= !take || last;
            last  <= take && position[14] && !position[13];
        end

    // ------------------------------------------------------------------------
    // Window count and lead tally
    // ------------------------------------------------------------------------

    // lead settles 0.78 to 1.15 ns after the strobe that launched it, so it
    // is taken on the next strobe and counted on the one after
    always_ff @(posedge strobe)
        lead_q <= lead;

    // Johnson counter of the samples in the window, 32 states and back to
    // zero after the last; state 30 is the only one with bit 14 set and bit
    // 13 clear
    always_ff @(posedge strobe)
        if (take)
            position <= {position[14:0], !position[15]};
        else
            position <= '0;

    // Lead tally in eights (high) and units (low). The carry out of the units
    // reaches the eights one strobe later. Between windows the tally runs on
    // whatever lead_q holds and is reloaded by the next first sample.
    always_ff @(posedge strobe) begin
        low   <= first ? {2'b00, lead_q} : low + lead_q;
        carry <= !first && lead_q && low == 3'd7;
        high  <= first ? 3'd0 : high + carry;
    end

    // ------------------------------------------------------------------------
    // Count and vote
    // ------------------------------------------------------------------------

    // units on the last sample, eights a strobe later, then both outputs
    always_ff @(posedge strobe) begin
        if (take && last)
            count_low <= low + lead_q;
        if (closing)
            count_high <= high + carry;
        any_units <= count_low != 0;
    end

    always_ff @(posedge strobe or posedge reset)
        if (reset) begin
            closing    <= 1'b0;
            reporting  <= 1'b0;
            count      <= '0;
            vote       <= 1'b0;
            vote_valid <= 1'b0;
        end else begin
            closing    <= take && last;
            reporting  <= closing;
            vote_valid <= reporting;
            if (reporting) begin
                count <= {count_high, count_low};
                // 17 or more: three eights, or two eights and a unit
                vote  <= count_high >= 3'd3 || count_high == 3'd2 && any_units;
            end
        end

endmodule
