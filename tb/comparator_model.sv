`timescale 1fs/1fs

module comparator_model #(
    parameter logic [1:0] START = 2'bxx
) (
    input  logic       strobe,
    input  logic       select,
    input  logic [1:0] vddio_pair,
    input  logic [1:0] vdd_pair,
    output logic       above_high_boundary,
    output logic       above_low_boundary
);

    localparam longint DECISION_FS = 1_500_000;

    // the SR latch keeps its last decision, so the pair reads stale until the next strobe
    initial {above_high_boundary, above_low_boundary} = START;

    always @(posedge strobe)
        {above_high_boundary, above_low_boundary} <= #(DECISION_FS)
            select === 1'b1 ? vdd_pair : select === 1'b0 ? vddio_pair : 2'bxx;

endmodule
