// ----------------------------------------------------------------------------
// sequencer_garbled.sv    sequencer cut off mid-statement, for test_logic
// ----------------------------------------------------------------------------

module sequencer (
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

    always_ff @(posedge strobe or posedge pd)
        if (pd)
            ready <= 1'b0;
        else
            ready <=
