// ----------------------------------------------------------------------------
// tb_harness.svh    pins, model and sequencer of the sequencer benches
// ----------------------------------------------------------------------------

always #(PERIOD / 2) reference = ~reference;

// the compared DQ edge of both modes comes from the rising reference edge
always @(reference) dqs  <= #(PIN_DELAY) reference;
always @(reference) data <= #(PIN_DELAY + skew_ps) reference ^ flip;

for (genvar i = 0; i < 8; i++) begin : lanes
    assign dq[i] = lane == i ? data : ~data;
end

measureskew detector (
    .dq0(dq[0]), .dq1(dq[1]), .dq2(dq[2]), .dq3(dq[3]),
    .dq4(dq[4]), .dq5(dq[5]), .dq6(dq[6]), .dq7(dq[7]),
    .dqs(dqs), .sel0(lane[0]), .sel1(lane[1]), .sel2(lane[2]),
    .flip(flip), .pd(pd), .lead(lead), .strobe(strobe),
    .vdda(1'b1), .vssa(1'b0)
);

sequencer dut (
    .strobe(strobe), .pd(pd), .lead(lead), .sel(lane), .flip(flip),
    .ready(ready), .vote(vote), .vote_valid(vote_valid), .count(count)
);
