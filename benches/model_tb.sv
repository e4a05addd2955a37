// ----------------------------------------------------------------------------
// model_tb.sv    strobe pattern for the real-number model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_tb;

    parameter real    DQ_RISE_DELAY_PS                  = 169.63;
    parameter real    DQ_FALL_DELAY_PS                  = 171.88;
    parameter real    DQS_RISE_DELAY_PS                 = 169.73;
    parameter real    CORE_FLIP_IN_PHASE_AFTER_LEAD_PS  = 0.55;
    parameter real    CORE_FLIP_IN_PHASE_AFTER_LAG_PS   = 0.76;
    parameter real    CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS = 2.34;
    parameter real    CORE_FLIP_OUT_PHASE_AFTER_LAG_PS  = 2.49;
    parameter real    NOISE_SIGMA_PS                    = 1.06;
    parameter real    WAKEUP_NS                         = 87.8;
    parameter real    LATENCY_PS                        = 897.0;
    parameter integer SEED                              = 1;

    localparam real    PERIOD_PS   = 2500.0;
    localparam real    RELEASE_PS  = 1000.0;
    localparam integer MOST_STROBES = 8192;

    logic dq7, dqs, pd, flip;
    wire  lead, strobe;

    measureskew #(
        .DQ_RISE_DELAY_PS                  (DQ_RISE_DELAY_PS),
        .DQ_FALL_DELAY_PS                  (DQ_FALL_DELAY_PS),
        .DQS_RISE_DELAY_PS                 (DQS_RISE_DELAY_PS),
        .CORE_FLIP_IN_PHASE_AFTER_LEAD_PS  (CORE_FLIP_IN_PHASE_AFTER_LEAD_PS),
        .CORE_FLIP_IN_PHASE_AFTER_LAG_PS   (CORE_FLIP_IN_PHASE_AFTER_LAG_PS),
        .CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS (CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS),
        .CORE_FLIP_OUT_PHASE_AFTER_LAG_PS  (CORE_FLIP_OUT_PHASE_AFTER_LAG_PS),
        .NOISE_SIGMA_PS                    (NOISE_SIGMA_PS),
        .WAKEUP_NS                         (WAKEUP_NS),
        .LATENCY_PS                        (LATENCY_PS),
        .SEED                              (SEED)
    ) dut (
        .dq0(1'b0), .dq1(1'b0), .dq2(1'b0), .dq3(1'b0), .dq4(1'b0), .dq5(1'b0), .dq6(1'b0), .dq7(dq7),
        .dqs(dqs), .sel0(1'b1), .sel1(1'b1), .sel2(1'b1), .flip(flip), .pd(pd),
        .lead(lead), .strobe(strobe), .vdda(1'b1), .vssa(1'b0)
    );

    // ------------------------------------------------------------------------
    // Pattern, one skew in ps a line
    // ------------------------------------------------------------------------

    real    skews [0:MOST_STROBES-1];
    integer count;
    real    first_ps;
    string  path;

    initial begin
        integer file, mode;
        real    value;

        if (!$value$plusargs("pattern=%s", path) || !$value$plusargs("flip=%d", mode)) begin
            $display("error: +pattern=FILE and +flip=0|1 are needed");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end
        count = 0;
        while (count < MOST_STROBES && $fscanf(file, "%f", value) == 1) begin
            skews[count] = value;
            count = count + 1;
        end
        $fclose(file);
        if (count == 0) begin
            $display("error: %s holds no skew", path);
            $finish;
        end

        flip     = mode[0];
        pd       = 1'b1;
        dqs      = 1'b0;
        dq7      = flip;
        first_ps = RELEASE_PS + WAKEUP_NS * 1.0e3 + PERIOD_PS;
        #(RELEASE_PS) pd = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    initial begin
        integer k;
        #(1);
        for (k = 0; k < count; k = k + 1) begin
            #(first_ps + k * PERIOD_PS - $realtime) dqs = 1'b1;
            #(PERIOD_PS / 2) dqs = 1'b0;
        end
    end

    initial begin
        integer k;
        #(1);
        for (k = 0; k < count; k = k + 1) begin
            #(first_ps + k * PERIOD_PS + skews[k] - $realtime) dq7 = ~flip;
            #(PERIOD_PS / 2) dq7 = flip;
        end
    end

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------

    initial begin
        integer k;
        #(1);
        for (k = 0; k < count; k = k + 1) begin
            #(first_ps + k * PERIOD_PS + LATENCY_PS + 1.0 - $realtime);
            $display("strobe %0d %0.4f %b", k, skews[k], lead);
        end
        #(PERIOD_PS) $finish;
    end

endmodule
