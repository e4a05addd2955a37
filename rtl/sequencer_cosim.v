// ----------------------------------------------------------------------------
// sequencer_cosim.v    synthesised sequencer on two vectors for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes the first element of each bracketed node list as the top bit
module sequencer_cosim (
    input  wire [6:0] pins,
    output wire [8:0] outputs
);

    sequencer core (
        .strobe     (pins[6]),
        .pd         (pins[5]),
        .lead       (pins[4]),
        .sel        (pins[3:1]),
        .flip       (pins[0]),
        .ready      (outputs[8]),
        .vote       (outputs[7]),
        .vote_valid (outputs[6]),
        .count      (outputs[5:0])
    );

endmodule
