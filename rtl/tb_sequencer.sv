// ----------------------------------------------------------------------------
// tb_sequencer.sv    self-checking sequencer bench around the detector model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_sequencer;

    localparam realtime PERIOD       = 2500.0;
    localparam realtime PIN_DELAY    = 300.0;
    localparam int      WAKE_STROBES = 64;
    localparam int      WINDOW       = 32;
    localparam int      MAJORITY     = 17;
    localparam int      LANE_SETTLE  = 11;
    localparam int      LATENCY      = 4;
    localparam int      HISTORY      = 4096;

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    logic       reference = 1'b0;
    logic       dqs = 1'b0;
    logic       data = 1'b0;
    logic [2:0] lane = 3'd0;
    logic       flip = 1'b0;
    logic       pd;
    real        skew_ps = 20.0;
    wire  [7:0] dq;
    wire        lead, strobe, ready, vote, vote_valid;
    wire  [5:0] count;

    `include "tb_harness.svh"

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    int      failures = 0;
    int      votes = 0;
    int      strobes = 0;
    int      next_vote = WAKE_STROBES + WINDOW + LATENCY - 2;
    logic    lead_seen [HISTORY];
    logic [3:0] lane_seen [HISTORY];
    real     skew_seen [HISTORY];
    realtime release_time;
    real     ready_ns, ready_ns_min = 1.0e9, ready_ns_max = 0.0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.3f ns, strobe %0d: %s", $realtime / 1000.0, strobes, what);
    endtask

    always @(negedge pd) begin
        release_time = $realtime;
        strobes      = 0;
        next_vote    = WAKE_STROBES + WINDOW + LATENCY - 2;
    end

    // Lead taken at strobe n is the decision of strobe n - 1. A vote reported
    // at strobe n covers the decisions n - LATENCY - WINDOW + 1 to n - LATENCY,
    // and the first of them is the LANE_SETTLE-th on its lane or later.
    always @(posedge strobe) if (!pd) begin
        strobes++;
        if (strobes >= HISTORY) begin
            fail("history overflow");
            $finish;
        end
        lead_seen[strobes] = lead;
        lane_seen[strobes] = {flip, lane};
        skew_seen[strobes] = skew_ps;
        if (strobes > 1 && lane_seen[strobes] != lane_seen[strobes - 1])
            next_vote = max(WAKE_STROBES + WINDOW + LATENCY - 2, strobes + LANE_SETTLE + WINDOW + LATENCY - 1);
    end

    function automatic int max(input int a, input int b);
        return a > b ? a : b;
    endfunction

    always @(negedge strobe) if (!pd) begin
        if (ready !== (strobes >= WAKE_STROBES))
            fail($sformatf("ready = %b", ready));
        if (vote_valid !== (strobes == next_vote))
            fail($sformatf("vote_valid = %b, next vote expected at strobe %0d", vote_valid, next_vote));
        if (strobes == next_vote) begin
            check_vote(strobes);
            next_vote += WINDOW;
        end
    end

    // ready is held low for at least 64 periods of DQS after the release
    always @(posedge ready) begin
        ready_ns = ($realtime - release_time) / 1000.0;
        if (ready_ns < WAKE_STROBES * PERIOD / 1000.0)
            fail($sformatf("ready rose %0.3f ns after release", ready_ns));
        ready_ns_min = ready_ns < ready_ns_min ? ready_ns : ready_ns_min;
        ready_ns_max = ready_ns > ready_ns_max ? ready_ns : ready_ns_max;
    end

    task automatic check_vote(input int at);
        int first = at - LATENCY - WINDOW + 1, last = at - LATENCY;
        int leads = 0, negative = 0, full_scale = 1, same = 1;
        votes++;
        for (int j = first; j <= last; j++) begin
            leads      += lead_seen[j + 1] === 1'b1;
            negative   += skew_seen[j] < 0.0;
            full_scale &= skew_seen[j] >= 20.0 || skew_seen[j] <= -20.0;
            same       &= skew_seen[j] == skew_seen[last];
        end
        for (int j = first - LANE_SETTLE; j < last; j++)
            if (lane_seen[j] != lane_seen[last])
                fail($sformatf("vote mixes lanes: decision %0d on %h, decision %0d on %h",
                               j, lane_seen[j], last, lane_seen[last]));
        if (count !== 6'(leads))
            fail($sformatf("count = %0d, leads seen = %0d", count, leads));
        if (vote !== (count >= MAJORITY))
            fail($sformatf("vote = %b with count = %0d", vote, count));
        if (full_scale && count !== 6'(negative))
            fail($sformatf("count = %0d at 20 ps, negative skews = %0d", count, negative));
        if (same && (skew_seen[last] >= 5.0 || skew_seen[last] <= -5.0)
            && vote !== (skew_seen[last] < 0.0))
            fail($sformatf("vote = %b at %0.1f ps", vote, skew_seen[last]));
        $display("vote %0d at strobe %0d: lane %0d, flip %0d, skew %0.1f to %0.1f ps, count %0d, vote %b",
                 votes, at, lane_seen[last][2:0], lane_seen[last][3], skew_seen[first], skew_seen[last],
                 count, vote);
    endtask

    // outputs in power-down
    always @(reference) if (pd === 1'b1 && $realtime > 0)
        if ({ready, vote, vote_valid, count} !== 9'd0)
            fail($sformatf("outputs %b %b %b %0d in power-down", ready, vote, vote_valid, count));

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // A window of pattern_leads decisions at -20 ps and the rest at +20 ps. The
    // leads open one window and close the next, so a window read one strobe
    // early or late counts one more or one less.
    int pattern_leads = -1;

    always @(negedge strobe) if (!pd && pattern_leads >= 0) begin : pattern
        int decision, start, place;
        decision = strobes + 1;
        start    = decision <= next_vote - LATENCY ? next_vote - LATENCY - WINDOW + 1 : next_vote - LATENCY + 1;
        place    = (start / WINDOW) % 2 ? WINDOW - 1 - (decision - start) : decision - start;
        skew_ps  = place < pattern_leads ? -20.0 : 20.0;
    end

    // steps wait a little past the falling edge, so the checks of that edge come first
    task automatic strobes_to(input int n);
        while (strobes < n) @(negedge strobe);
        #10;
    endtask

    task automatic release_at(input real phase);
        @(posedge reference);
        #(phase * PERIOD) pd = 1'b0;
    endtask

    task automatic power_down(input realtime hold);
        pd = 1'b1;
        #(hold);
    endtask

    // a change at a falling strobe edge, half a period before the next decision,
    // and the wait until the strobe that sees it
    task automatic select(input int new_lane, input logic new_flip, input real new_skew);
        @(negedge strobe);
        #10;
        lane    = 3'(new_lane);
        flip    = new_flip;
        skew_ps = new_skew;
        @(posedge strobe);
        #10;
    endtask

    task automatic windows(input int n);
        strobes_to(next_vote + (n - 1) * WINDOW);
    endtask

    real phases [5] = '{0.05, 0.3, 0.55, 0.8, 0.97};

    // pd rises from x at 1 ps, so the asynchronous reset sees an edge
    initial begin
        #1 pd = 1'b1;
        #(20 * PERIOD);

        // ready after release at five phases of DQS
        foreach (phases[i]) begin
            skew_ps = i % 2 ? -20.0 : 20.0;
            release_at(phases[i]);
            windows(1);
            power_down(10 * PERIOD);
        end

        // power-down in the middle of a vote
        skew_ps = -20.0;
        release_at(0.4);
        strobes_to(WAKE_STROBES + WINDOW + 20);
        #(PERIOD * 0.3);
        power_down(12 * PERIOD);
        skew_ps = 20.0;
        release_at(0.6);
        windows(1);

        // lane and mode changes in the middle of a window
        strobes_to(next_vote + 14);
        select(7, 1'b0, -20.0);
        windows(2);
        strobes_to(next_vote + 20);
        select(7, 1'b1, 20.0);
        windows(1);
        strobes_to(next_vote + 3);
        select(3, 1'b1, -20.0);
        windows(1);

        // majority at 16 and 17 leads
        select(7, 1'b0, 20.0);
        windows(1);
        pattern_leads = 17;
        windows(2);
        pattern_leads = 16;
        windows(2);
        pattern_leads = -1;

        // +5, -5 and 0 ps with the model noise, in both modes
        skew_ps = -5.0;
        windows(2);
        skew_ps = 5.0;
        windows(2);
        skew_ps = 0.0;
        windows(4);
        select(0, 1'b1, 5.0);
        windows(2);
        skew_ps = -5.0;
        windows(2);
        skew_ps = 0.0;
        windows(4);

        power_down(4 * PERIOD);
        if (votes < 30)
            fail($sformatf("only %0d votes were checked", votes));
        $display("votes_checked = %0d", votes);
        $display("ready_ns_min = %0.3f", ready_ns_min);
        $display("ready_ns_max = %0.3f", ready_ns_max);
        $display("failures = %0d", failures);
        $finish;
    end

    // a stalled strobe must not hang the bench
    initial begin
        #(4000 * PERIOD);
        fail("time-out: the stimulus did not finish");
        $display("failures = %0d", failures);
        $fatal(1, "tb_sequencer did not finish");
    end

endmodule
