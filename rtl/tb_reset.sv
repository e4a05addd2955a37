// ----------------------------------------------------------------------------
// tb_reset.sv    unknown-output test of the sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_reset;

    localparam realtime PERIOD    = 2500.0;
    localparam realtime PIN_DELAY = 300.0;

    logic       reference = 1'b0;
    logic       dqs = 1'b0;
    logic       data = 1'b0;
    logic [2:0] lane = 3'd0;
    logic       flip = 1'b0;
    logic       pd;
    real        skew_ps = -20.0;
    wire  [7:0] dq;
    wire        lead, strobe, ready, vote, vote_valid;
    wire  [5:0] count;

    `include "tb_harness.svh"

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int unknown = 0;
    int samples = 0;
    int strobes = 0;
    int lead_unknown = 0;

    task automatic sample(input string when);
        samples++;
        if ($isunknown(ready))      report("ready", when);
        if ($isunknown(vote))       report("vote", when);
        if ($isunknown(vote_valid)) report("vote_valid", when);
        if ($isunknown(count))      report("count", when);
    endtask

    task automatic report(input string name, input string when);
        unknown++;
        if (unknown <= 20)
            $display("UNKNOWN %0.3f ns: %s %s", $realtime / 1000.0, name, when);
    endtask

    always @(negedge pd) strobes = 0;

    always @(posedge strobe) if (pd === 1'b0) begin
        strobes++;
        lead_unknown += $isunknown(lead);
        #1 sample("after a rising strobe");
    end

    always @(negedge strobe) if (pd === 1'b0)
        sample("at a falling strobe");

    // every 250 ps in power-down
    always #250 if (pd === 1'b1)
        sample("in power-down");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic run(input real phase, input int length);
        @(posedge reference);
        #(phase * PERIOD) pd = 1'b0;
        while (strobes < length) begin
            @(negedge strobe);
            if (strobes > 100 && strobes % 37 == 0) begin
                lane = lane + 3'd5;
                flip = ~flip;
            end
            skew_ps = strobes % 11 < 5 ? -20.0 : 20.0;
        end
        #(PERIOD * phase);
        pd = 1'b1;
        #(8 * PERIOD);
    endtask

    // pd rises from x at 1 ps, as at power-up
    initial begin
        #1 pd = 1'b1;
        #(20 * PERIOD);
        run(0.15, 140);
        run(0.5, 70);
        run(0.85, 200);
        run(0.35, 1);
        if (samples < 1000) begin
            $display("only %0d samples were taken", samples);
            $fatal(1, "tb_reset did not run its stimulus");
        end
        $display("lead_unknown_strobes = %0d", lead_unknown);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #(2000 * PERIOD);
        $fatal(1, "tb_reset did not finish: the strobe stalled");
    end

endmodule
