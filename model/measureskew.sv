// ----------------------------------------------------------------------------
// measureskew.sv    timed real-number model of the skew detector
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module measureskew #(
    // typical corner (tt, 1.80 V, 27 C), from the block runs of the model bench
    parameter real    DQ_RISE_DELAY_PS                  = 169.63,  // DQ pin to converter output, rising edge
    parameter real    DQ_FALL_DELAY_PS                  = 171.88,  // DQ pin to converter output, falling edge
    parameter real    DQS_RISE_DELAY_PS                 = 169.73,  // DQS pin to converter output, rising edge
    parameter real    CORE_FLIP_IN_PHASE_AFTER_LEAD_PS  = 0.55,    // converter-output skew at which the core flips
    parameter real    CORE_FLIP_IN_PHASE_AFTER_LAG_PS   = 0.76,
    parameter real    CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS = 2.34,
    parameter real    CORE_FLIP_OUT_PHASE_AFTER_LAG_PS  = 2.49,
    parameter real    NOISE_SIGMA_PS                    = 1.06,    // timing noise, rms, estimate from .noise
    parameter real    WAKEUP_NS                         = 87.8,    // pd release to the first valid strobe
    parameter real    LATENCY_PS                        = 897.0,   // DQS pin to a settled lead
    parameter integer SEED                              = 1
) (
    input  wire  dq0, dq1, dq2, dq3, dq4, dq5, dq6, dq7,
    input  wire  dqs,
    input  wire  sel0, sel1, sel2,
    input  wire  flip,
    input  wire  pd,
    output logic lead,
    output logic strobe,
    input  wire  vdda, vssa
);

    // ------------------------------------------------------------------------
    // Supply and lane select
    // ------------------------------------------------------------------------

    wire       powered = (vdda === 1'b1) && (vssa === 1'b0);
    wire [7:0] lanes   = {dq7, dq6, dq5, dq4, dq3, dq2, dq1, dq0};
    wire [2:0] lane    = {sel2, sel1, sel0};
    wire       dq      = lanes[lane];

    // ------------------------------------------------------------------------
    // Compared DQ edges
    // ------------------------------------------------------------------------

    // last three edges of the compared sense on the selected lane, newest first
    real    edge_ps [0:2];
    integer edge_count;

    task automatic record_edge();
        edge_ps[2] = edge_ps[1];
        edge_ps[1] = edge_ps[0];
        edge_ps[0] = $realtime;
        if (edge_count < 3) edge_count = edge_count + 1;
    endtask

    always @(posedge dq) if (flip === 1'b0) record_edge();
    always @(negedge dq) if (flip === 1'b1) record_edge();

    always @(flip or lane) edge_count = 0;

    // ------------------------------------------------------------------------
    // Power-down and wake-up
    // ------------------------------------------------------------------------

    real    release_ps;
    integer epoch;              // advances on every power-down, so decisions in flight are dropped
    logic   previous_lead;      // the latch leans toward its previous decision
    integer noise_seed;

    initial begin
        release_ps    = 0.0;
        epoch         = 0;
        previous_lead = 1'b0;
        edge_count    = 0;
        noise_seed    = SEED;
        lead          = pd === 1'b1 ? 1'b0 : 1'bx;
    end

    always @(posedge pd) begin
        epoch         = epoch + 1;
        previous_lead = 1'b0;
        lead          = 1'b0;
    end

    always @(negedge pd) begin
        release_ps = $realtime;
        lead       = 1'bx;
    end

    always @(powered) if (!powered) lead = 1'bx;

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------

    function automatic real front_end_skew_ps(input real strobe_ps, input real dq_ps, input logic falling);
        front_end_skew_ps = (dq_ps + (falling ? DQ_FALL_DELAY_PS : DQ_RISE_DELAY_PS))
                          - (strobe_ps + DQS_RISE_DELAY_PS);
    endfunction

    function automatic real core_flip_ps(input logic out_of_phase, input logic after_lead);
        if (out_of_phase)
            core_flip_ps = after_lead ? CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS : CORE_FLIP_OUT_PHASE_AFTER_LAG_PS;
        else
            core_flip_ps = after_lead ? CORE_FLIP_IN_PHASE_AFTER_LEAD_PS : CORE_FLIP_IN_PHASE_AFTER_LAG_PS;
    endfunction

    task automatic decide(input real strobe_ps, input integer strobe_epoch, input logic valid);
        real    nearest_ps, skew_ps, noise_ps;
        integer index;
        logic   mode, decision;

        #(LATENCY_PS);
        if (strobe_epoch != epoch || pd !== 1'b0 || !powered) return;

        // nearest compared DQ edge to the strobe; with none, the DQ level says which side it lies
        mode = flip;
        nearest_ps = 0.0;
        for (index = 0; index < edge_count; index = index + 1)
            if (index == 0 || (edge_ps[index] - strobe_ps) ** 2 < (nearest_ps - strobe_ps) ** 2)
                nearest_ps = edge_ps[index];
        noise_ps = NOISE_SIGMA_PS * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

        if (mode === 1'bx || mode === 1'bz || ^lane === 1'bx)
            decision = 1'bx;
        else if (edge_count == 0)
            decision = (dq === ~mode);
        else begin
            skew_ps  = front_end_skew_ps(strobe_ps, nearest_ps, mode) + noise_ps;
            decision = skew_ps < core_flip_ps(mode, previous_lead);
        end

        previous_lead = decision === 1'b1;
        if (valid) lead = decision;
    endtask

    always @(posedge dqs) begin
        if (pd === 1'b0 && powered)
            fork
                decide($realtime, epoch, $realtime >= release_ps + WAKEUP_NS * 1.0e3);
            join_none
    end

    // ------------------------------------------------------------------------
    // Strobe clock gate
    // ------------------------------------------------------------------------

    // the enable loads on the second falling DQS edge after release, so strobe starts on a whole pulse
    logic   strobe_enable;
    integer falls_since_release;

    always @(negedge dqs or posedge pd) begin
        if (pd === 1'b1) begin
            strobe_enable       <= 1'b0;
            falls_since_release <= 0;
        end else if (!strobe_enable) begin
            falls_since_release <= falls_since_release + 1;
            if (falls_since_release >= 1) strobe_enable <= 1'b1;
        end
    end

    initial begin
        strobe_enable       = 1'b0;
        falls_since_release = 0;
    end

    assign strobe = !powered ? 1'bx : (pd !== 1'b0 ? 1'b0 : dqs & strobe_enable);

endmodule
